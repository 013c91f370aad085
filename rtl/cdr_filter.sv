// Second-order bang-bang loop filter and the rotator pin register. The sign of the word's votes
// adds a proportional step (kp, in 1/256 code) and the integral (steps of ki, in 1/65536 code)
// to a phase accumulator of 6 integer and 16 fractional bits. A word's move is limited to one
// code, so the integer code steps by at most one a word and wraps from 63 to 0. The pins load the
// decoded next code at the accumulator's edge, so each is a flip-flop and a code step toggles one.
module cdr_filter (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        run,
    input  logic [4:0]  early_count,
    input  logic [4:0]  late_count,
    input  logic [8:0]  kp,
    input  logic [7:0]  ki,
    output logic [5:0]  code,
    output logic signed [16:0] integral,
    output logic [14:0] data_thermometer,
    output logic [1:0]  data_polarity,
    output logic [14:0] edge_thermometer,
    output logic [1:0]  edge_polarity
);

    localparam logic signed [16:0] INTEGRAL_LIMIT = 17'sd49152;
    localparam logic signed [18:0] STEP_LIMIT = 19'sd65536;

    logic [21:0]        phase;
    logic signed [1:0]  vote;
    logic signed [17:0] integral_sum;
    logic signed [16:0] integral_next;
    logic signed [18:0] step_sum;
    logic signed [18:0] step;
    logic [21:0]        phase_next;
    logic [5:0]         code_next;
    logic [16:0]        data_bits_next;
    logic [16:0]        edge_bits_next;

    // Phase code to thermometer and polarity, as in the datasheet's phase code table
    function automatic logic [16:0] rotator_bits(input logic [5:0] phase_code);
        logic [1:0]  quadrant;
        logic [3:0]  position;
        logic [14:0] thermometer;
        quadrant = phase_code[5:4];
        position = phase_code[3:0];
        for (int index = 0; index < 15; index++)
            thermometer[index] = quadrant[0] ? (index >= position) : (index < position);
        return {quadrant[1], quadrant[1] ^ quadrant[0], thermometer};
    endfunction

    assign vote = (early_count > late_count) ? 2'sd1 : (early_count < late_count) ? -2'sd1 : 2'sd0;

    // integral, held within its limit
    assign integral_sum = integral + vote * $signed({10'd0, ki});
    assign integral_next = integral_sum > INTEGRAL_LIMIT ? INTEGRAL_LIMIT
                         : integral_sum < -INTEGRAL_LIMIT ? -INTEGRAL_LIMIT
                         : integral_sum[16:0];

    // proportional and integral step, at most one code
    assign step_sum = vote * $signed({2'd0, kp, 8'd0}) + integral;
    assign step = step_sum > STEP_LIMIT ? STEP_LIMIT : step_sum < -STEP_LIMIT ? -STEP_LIMIT : step_sum;
    assign phase_next = phase + {{3{step[18]}}, step};
    assign code_next = phase_next[21:16];
    assign data_bits_next = rotator_bits(code_next);
    assign edge_bits_next = rotator_bits(code_next + 6'd16);

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            phase <= '0;
            integral <= '0;
            {edge_polarity, edge_thermometer} <= rotator_bits(6'd16);
            {data_polarity, data_thermometer} <= rotator_bits(6'd0);
        end else if (!run)
            integral <= '0;
        else begin
            phase <= phase_next;
            integral <= integral_next;
            {data_polarity, data_thermometer} <= data_bits_next;
            {edge_polarity, edge_thermometer} <= edge_bits_next;
        end

    assign code = phase[21:16];

endmodule
