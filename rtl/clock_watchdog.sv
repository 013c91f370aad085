// Counts CLK250's rising edges in a fixed REFCLK window and flags a clock that is missing or off
// frequency. A Gray counter on CLK250 crosses into REFCLK through two-flop synchronisers, one bit
// changing at a time, and the REFCLK side adds up its advance every cycle. With a 640 ns window
// we expect 160 edges, and clock_ok holds the verdict of the last full window.
module clock_watchdog #(
    parameter int WINDOW_CYCLES = 64,
    parameter int LOWEST_COUNT = 144,
    parameter int HIGHEST_COUNT = 176
) (
    input  logic       lane_clock,
    input  logic       lane_reset_n,
    input  logic       reference_clock,
    input  logic       reference_reset_n,
    output logic       clock_ok,
    output logic [9:0] edge_count
);

    logic [3:0] lane_binary;
    logic [3:0] lane_gray;
    logic [3:0] gray_stage;
    logic [3:0] gray_synced;
    logic [3:0] seen_binary;
    logic [3:0] last_binary;
    logic [3:0] advance;
    logic [9:0] window_count;
    logic [9:0] window_total;
    logic [$clog2(WINDOW_CYCLES)-1:0] window_cycle;

    // Gray counter on CLK250
    always_ff @(posedge lane_clock or negedge lane_reset_n)
        if (!lane_reset_n) begin
            lane_binary <= '0;
            lane_gray <= '0;
        end else begin
            lane_binary <= lane_binary + 4'd1;
            lane_gray <= (lane_binary + 4'd1) ^ ((lane_binary + 4'd1) >> 1);
        end

    // into REFCLK
    always_ff @(posedge reference_clock or negedge reference_reset_n)
        if (!reference_reset_n) begin
            gray_stage <= '0;
            gray_synced <= '0;
        end else begin
            gray_stage <= lane_gray;
            gray_synced <= gray_stage;
        end

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        logic [3:0] binary;
        binary[3] = gray[3];
        for (int index = 2; index >= 0; index--)
            binary[index] = binary[index + 1] ^ gray[index];
        return binary;
    endfunction

    assign seen_binary = gray_to_binary(gray_synced);

    assign advance = seen_binary - last_binary;
    assign window_total = window_count + {6'd0, advance};

    // window count and verdict
    always_ff @(posedge reference_clock or negedge reference_reset_n)
        if (!reference_reset_n) begin
            last_binary <= '0;
            window_cycle <= '0;
            window_count <= '0;
            edge_count <= '0;
            clock_ok <= 1'b0;
        end else begin
            last_binary <= seen_binary;
            if (window_cycle == WINDOW_CYCLES - 1) begin
                window_cycle <= '0;
                window_count <= '0;
                edge_count <= window_total;
                clock_ok <= window_total >= LOWEST_COUNT && window_total <= HIGHEST_COUNT;
            end else begin
                window_cycle <= window_cycle + 1'b1;
                window_count <= window_count + advance;
            end
        end

endmodule
