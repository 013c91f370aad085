// Lock indicator of the CDR. Over each window of 256 words it adds up the transitions seen and
// the net vote (early minus late). A window is good when at least a quarter of its voting edge
// samples (18 a word) saw a transition and the net vote is within a quarter of them. Two good
// windows in a row set lock, one bad window clears it, and it stays clear while the CDR is stopped.
module lock_detect #(
    parameter int WINDOW_WORDS = 256,
    parameter int LEAST_TRANSITIONS = 1152
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       run,
    input  logic [4:0] early_count,
    input  logic [4:0] late_count,
    output logic       lock
);

    logic [$clog2(WINDOW_WORDS)-1:0] word_index;
    logic [12:0]        transitions;
    logic signed [13:0] net_vote;
    logic [12:0]        net_size;
    logic               good;
    logic               last_good;

    assign net_size = net_vote < 0 ? 13'(-net_vote) : 13'(net_vote);
    assign good = transitions >= LEAST_TRANSITIONS && {net_size, 2'b00} <= {2'b00, transitions};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            word_index <= '0;
            transitions <= '0;
            net_vote <= '0;
            last_good <= 1'b0;
            lock <= 1'b0;
        end else if (!run) begin
            word_index <= '0;
            transitions <= '0;
            net_vote <= '0;
            last_good <= 1'b0;
            lock <= 1'b0;
        end else if (word_index == WINDOW_WORDS - 1) begin
            word_index <= '0;
            transitions <= '0;
            net_vote <= '0;
            last_good <= good;
            lock <= good && last_good;
        end else begin
            word_index <= word_index + 1'b1;
            transitions <= transitions + {8'd0, early_count} + {8'd0, late_count};
            net_vote <= net_vote + $signed({9'd0, early_count}) - $signed({9'd0, late_count});
        end

endmodule
