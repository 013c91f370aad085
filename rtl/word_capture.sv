// Captures D and E on CLK250's rising edge, in the middle of the lane's 4 ns window, and pairs
// two lane words into the 80-bit word of the 125 MHz word clock. The word clock is CLK250 divided
// by two on its falling edge, so the word register loads 2 ns after the later lane word was
// captured and the capture path never races the divided clock.
module word_capture (
    input  logic        lane_clock,
    input  logic        lane_reset_n,
    input  logic [39:0] lane_data,
    input  logic [9:0]  lane_edge,
    output logic        word_clock,
    output logic [79:0] word_data,
    output logic [19:0] word_edge
);

    logic [39:0] captured_data;
    logic [9:0]  captured_edge;
    logic [39:0] earlier_data;
    logic [9:0]  earlier_edge;
    logic [79:0] ordered_data;
    logic [19:0] ordered_edge;

    // capture and the lane word before it
    always_ff @(posedge lane_clock) begin
        captured_data <= lane_data;
        captured_edge <= lane_edge;
        earlier_data <= captured_data;
        earlier_edge <= captured_edge;
    end

    // word clock
    always_ff @(negedge lane_clock or negedge lane_reset_n)
        if (!lane_reset_n)
            word_clock <= 1'b0;
        else
            word_clock <= ~word_clock;

    // 1:2 stage in time order
    word_order order (
        .early_data(earlier_data), .early_edge(earlier_edge),
        .late_data(captured_data), .late_edge(captured_edge),
        .data(ordered_data), .edge_sample(ordered_edge)
    );

    always_ff @(posedge word_clock) begin
        word_data <= ordered_data;
        word_edge <= ordered_edge;
    end

endmodule
