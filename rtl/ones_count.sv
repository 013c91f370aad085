// Number of set bits, summed by a balanced tree of two half-width counts
module ones_count #(
    parameter int WIDTH = 80,
    parameter int COUNT_BITS = $clog2(WIDTH + 1)
) (
    input  logic [WIDTH-1:0]      bits,
    output logic [COUNT_BITS-1:0] count
);

    localparam int LOW_WIDTH = WIDTH / 2;

    if (WIDTH == 1) begin : single
        assign count = COUNT_BITS'(bits);
    end else begin : halves
        logic [COUNT_BITS-1:0] low_count;
        logic [COUNT_BITS-1:0] high_count;

        ones_count #(.WIDTH(LOW_WIDTH), .COUNT_BITS(COUNT_BITS)) low (
            .bits(bits[LOW_WIDTH-1:0]), .count(low_count)
        );
        ones_count #(.WIDTH(WIDTH - LOW_WIDTH), .COUNT_BITS(COUNT_BITS)) high (
            .bits(bits[WIDTH-1:LOW_WIDTH]), .count(high_count)
        );

        assign count = low_count + high_count;
    end

endmodule
