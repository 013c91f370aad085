// The four offset-trim loops (D0, D1, E0, E1) and the window they share. While run is high each
// window waits SETTLE_WORDS for the last step to come back through the rotator pins, the lane and
// the capture, then counts ones for COUNT_WORDS, then every loop decides at once. D0 takes the
// even bits of the word and D1 the odd ones.
module offset_trim #(
    parameter int SETTLE_WORDS = 8,
    parameter int COUNT_WORDS = 16
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        run,
    input  logic [79:0] word_data,
    input  logic [9:0]  e0_samples,
    input  logic [9:0]  e1_samples,
    output logic [4:0]  trim_d0,
    output logic [4:0]  trim_d1,
    output logic [4:0]  trim_e0,
    output logic [4:0]  trim_e1,
    output logic        done,
    output logic        fail
);

    localparam int WINDOW_WORDS = SETTLE_WORDS + COUNT_WORDS;

    logic       running;
    logic       start;
    logic [$clog2(WINDOW_WORDS)-1:0] word_index;
    logic       accumulate;
    logic       decide;
    logic [5:0] ones_d0;
    logic [5:0] ones_d1;
    logic [5:0] ones_e0;
    logic [5:0] ones_e1;
    logic [3:0] loop_done;
    logic [3:0] loop_fail;
    logic [39:0] even_bits;
    logic [39:0] odd_bits;
    logic [5:0]  word_ones_d0;
    logic [5:0]  word_ones_d1;
    logic [3:0]  word_ones_e0;
    logic [3:0]  word_ones_e1;

    for (genvar n = 0; n < 40; n++) begin : split
        assign even_bits[n] = word_data[2 * n];
        assign odd_bits[n] = word_data[2 * n + 1];
    end

    // ones of each sampler, one word
    ones_count #(.WIDTH(40)) d0_counter (.bits(even_bits), .count(word_ones_d0));
    ones_count #(.WIDTH(40)) d1_counter (.bits(odd_bits), .count(word_ones_d1));
    ones_count #(.WIDTH(10)) e0_counter (.bits(e0_samples), .count(word_ones_e0));
    ones_count #(.WIDTH(10)) e1_counter (.bits(e1_samples), .count(word_ones_e1));

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            ones_d0 <= '0;
            ones_d1 <= '0;
            ones_e0 <= '0;
            ones_e1 <= '0;
        end else begin
            ones_d0 <= word_ones_d0;
            ones_d1 <= word_ones_d1;
            ones_e0 <= {2'd0, word_ones_e0};
            ones_e1 <= {2'd0, word_ones_e1};
        end

    // window
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            running <= 1'b0;
            word_index <= '0;
        end else begin
            running <= run;
            if (!run || word_index == WINDOW_WORDS - 1)
                word_index <= '0;
            else
                word_index <= word_index + 1'b1;
        end

    assign start = run && !running;
    assign accumulate = running && word_index >= SETTLE_WORDS;
    assign decide = running && word_index == 0;

    // loops
    trim_loop #(.BITS_PER_WORD(40), .COUNT_WORDS(COUNT_WORDS)) loop_d0 (
        .clock(clock), .reset_n(reset_n), .start(start), .accumulate(accumulate), .decide(decide), .ones(ones_d0),
        .code(trim_d0), .done(loop_done[0]), .fail(loop_fail[0])
    );
    trim_loop #(.BITS_PER_WORD(40), .COUNT_WORDS(COUNT_WORDS)) loop_d1 (
        .clock(clock), .reset_n(reset_n), .start(start), .accumulate(accumulate), .decide(decide), .ones(ones_d1),
        .code(trim_d1), .done(loop_done[1]), .fail(loop_fail[1])
    );
    trim_loop #(.BITS_PER_WORD(10), .COUNT_WORDS(COUNT_WORDS)) loop_e0 (
        .clock(clock), .reset_n(reset_n), .start(start), .accumulate(accumulate), .decide(decide), .ones(ones_e0),
        .code(trim_e0), .done(loop_done[2]), .fail(loop_fail[2])
    );
    trim_loop #(.BITS_PER_WORD(10), .COUNT_WORDS(COUNT_WORDS)) loop_e1 (
        .clock(clock), .reset_n(reset_n), .start(start), .accumulate(accumulate), .decide(decide), .ones(ones_e1),
        .code(trim_e1), .done(loop_done[3]), .fail(loop_fail[3])
    );

    // Status clears while run is low, so a new run never sees the last one's verdict.
    assign done = running && (&loop_done);
    assign fail = running && (|loop_fail);

endmodule
