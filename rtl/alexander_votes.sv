// Alexander phase detector over one word. An edge sample between two unequal data bits votes
// early when it equals the bit before it (the edge clock has not reached the transition yet, so
// the phase code must rise) and late when it equals the bit after it. Both counts are registered.
// The two edges whose bits come with the next word arrive tied to no transition, so 18 edges vote.
module alexander_votes (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [19:0] edge_sample,
    input  logic [19:0] bit_before,
    input  logic [19:0] bit_after,
    output logic [4:0]  early_count,
    output logic [4:0]  late_count
);

    logic [19:0] transition;
    logic [19:0] early;
    logic [19:0] late;
    logic [4:0]  early_ones;
    logic [4:0]  late_ones;

    assign transition = bit_before ^ bit_after;
    assign early = transition & ~(edge_sample ^ bit_before);
    assign late = transition & ~(edge_sample ^ bit_after);
    ones_count #(.WIDTH(20)) early_counter (.bits(early), .count(early_ones));
    ones_count #(.WIDTH(20)) late_counter (.bits(late), .count(late_ones));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            early_count <= '0;
            late_count <= '0;
        end else begin
            early_count <= early_ones;
            late_count <= late_ones;
        end

endmodule
