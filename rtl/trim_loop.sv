// Offset trim of one sampler under CAL. Over each count window it adds up the ones the sampler
// decided, and at the window's end steps its 5-bit code by one towards balance. A code above 15
// favours zeros, so too many ones raise the code. The loop is done after three reversals (a tie
// counts as one), and fails if it is at code 0 or 31 and still wants to go on.
module trim_loop #(
    parameter int BITS_PER_WORD = 40,
    parameter int COUNT_WORDS = 16,
    parameter int REVERSALS = 3
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       accumulate,
    input  logic       decide,
    input  logic [5:0] ones,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    localparam int HALF = BITS_PER_WORD * COUNT_WORDS / 2;

    logic [10:0] ones_total;
    logic [1:0]  reversal_count;
    logic        stepped;
    logic        last_up;
    logic        want_up;
    logic        want_down;
    logic        reversal;

    assign want_up = ones_total > HALF;
    assign want_down = ones_total < HALF;
    assign reversal = !(want_up || want_down) || (stepped && (last_up != want_up));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            code <= 5'd16;
            ones_total <= '0;
            reversal_count <= '0;
            stepped <= 1'b0;
            last_up <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (start) begin
            code <= 5'd16;
            ones_total <= '0;
            reversal_count <= '0;
            stepped <= 1'b0;
            last_up <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (decide) begin
            ones_total <= '0;
            if (!done && !fail) begin

                // step towards balance
                if (want_up) begin
                    if (code == 5'd31)
                        fail <= 1'b1;
                    else
                        code <= code + 5'd1;
                end else if (want_down) begin
                    if (code == 5'd0)
                        fail <= 1'b1;
                    else
                        code <= code - 5'd1;
                end
                if (want_up || want_down) begin
                    stepped <= 1'b1;
                    last_up <= want_up;
                end

                // reversals
                if (reversal) begin
                    reversal_count <= reversal_count + 2'd1;
                    if (reversal_count == REVERSALS - 1)
                        done <= 1'b1;
                end
            end
        end else if (accumulate)
            ones_total <= ones_total + {5'd0, ones};

endmodule
