// Two-flop synchroniser
module bit_sync (
    input  logic clock,
    input  logic reset_n,
    input  logic level,
    output logic synced
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            stage <= 1'b0;
            synced <= 1'b0;
        end else begin
            stage <= level;
            synced <= stage;
        end

endmodule
