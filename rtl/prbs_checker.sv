// Self-synchronising PRBS7 or PRBS31 checker on the 80-bit word. Each bit is predicted from the
// bits received before it, so the checker needs no seed, and one bit in error shows as three
// (itself and the two bits it predicts). Zeros satisfy both recurrences, so a word of 80 zeros
// counts as 80 errors. The count saturates at 65535 and clears on request.
module prbs_checker (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        prbs31,
    input  logic        clear,
    input  logic [79:0] word,
    output logic [15:0] errors
);

    logic [30:0]  history;
    logic [110:0] stream;
    logic [79:0]  predicted;
    logic [79:0]  wrong;
    logic [79:0]  mismatch;
    logic [6:0]   mismatch_ones;
    logic [6:0]   mismatch_count;
    logic [16:0]  errors_sum;

    // prediction from the bits before
    assign stream = {word, history};
    for (genvar n = 31; n < 111; n++) begin : recurrence
        assign predicted[n - 31] = prbs31 ? stream[n - 31] ^ stream[n - 28] : stream[n - 7] ^ stream[n - 6];
    end
    assign wrong = (word == '0) ? '1 : word ^ predicted;
    ones_count #(.WIDTH(80)) mismatch_counter (.bits(mismatch), .count(mismatch_ones));

    // compare, count, accumulate
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            history <= '1;
            mismatch <= '0;
            mismatch_count <= '0;
        end else begin
            history <= word[79:49];
            mismatch <= wrong;
            mismatch_count <= mismatch_ones;
        end

    assign errors_sum = {1'b0, errors} + {10'd0, mismatch_count};

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n)
            errors <= '0;
        else if (clear)
            errors <= '0;
        else
            errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];

endmodule
