// PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), 80 bits a word in time order. Bit n of the
// stream is bit n-7 xor bit n-6 (PRBS7) or bit n-31 xor bit n-28 (PRBS31), the recurrence of
// rxlane.prbs, and history keeps the last 31 bits sent. The generator holds still while enable is
// low. An inserted error flips bit 0 of one word on its way out and leaves the history clean.
module prbs_generator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        prbs31,
    input  logic        insert_error,
    output logic [79:0] word
);

    logic [30:0] history;
    logic [79:0] next_word;

    // History bits that add up to stream bit n, the last word's bits being bits 0 to 30
    function automatic logic [30:0] history_mask(input int n, input logic long_pattern);
        logic [111*31-1:0] masks;
        masks = '0;
        for (int m = 0; m < 111; m++)
            if (m < 31)
                masks[31*m +: 31] = 31'd1 << m;
            else if (long_pattern)
                masks[31*m +: 31] = masks[31*(m-31) +: 31] ^ masks[31*(m-28) +: 31];
            else
                masks[31*m +: 31] = masks[31*(m-7) +: 31] ^ masks[31*(m-6) +: 31];
        return masks[31*n +: 31];
    endfunction

    // Each new bit straight from the history, so no bit of the word waits on another
    for (genvar n = 0; n < 80; n++) begin : recurrence
        localparam logic [30:0] SHORT_MASK = history_mask(n + 31, 1'b0);
        localparam logic [30:0] LONG_MASK = history_mask(n + 31, 1'b1);
        assign next_word[n] = ^(history & (prbs31 ? LONG_MASK : SHORT_MASK));
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            history <= '1;
            word <= '0;
        end else if (enable) begin
            history <= next_word[79:49];
            word <= next_word ^ {79'd0, insert_error};
        end

endmodule
