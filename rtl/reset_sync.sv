// Reset asserted at once, released on the second clock edge after reset_n rises
module reset_sync (
    input  logic clock,
    input  logic reset_n,
    output logic sync_reset_n
);

    logic stage;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            stage <= 1'b0;
            sync_reset_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            sync_reset_n <= stage;
        end

endmodule
