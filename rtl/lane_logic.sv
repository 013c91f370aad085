// Logic behind the receiver lane. The word domain (CLK250 captured, then the 125 MHz word clock
// divided from it) holds the offset-trim loops, the bang-bang CDR and the PRBS generator and
// checker. The REFCLK domain holds the APB registers, the CLK250 watchdog and the bring-up
// sequencer, so a missing lane clock still leaves the sequencer running. The two meet only
// through two handshake crossings, one for controls and one for status.
module lane_logic (
    input  logic        REFCLK,
    input  logic        RESET_N,

    // APB on REFCLK
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    // lane
    input  logic        CLK250,
    input  logic [39:0] D,
    input  logic [9:0]  E,
    output logic        CAL,
    output logic [1:0]  CTLE,
    output logic [4:0]  TRIM_D0,
    output logic [4:0]  TRIM_D1,
    output logic [4:0]  TRIM_E0,
    output logic [4:0]  TRIM_E1,
    output logic [14:0] PID_TH,
    output logic [1:0]  PID_POL,
    output logic [14:0] PIE_TH,
    output logic [1:0]  PIE_POL
);

    localparam int CONTROL_WIDTH = 23;
    localparam int STATUS_WIDTH = 62;
    localparam logic [CONTROL_WIDTH-1:0] CONTROL_RESET = {6'd0, 9'd154, 8'd128};
    localparam logic [STATUS_WIDTH-1:0] STATUS_RESET = {5'd16, 5'd16, 5'd16, 5'd16, 42'd0};

    // resets
    logic reference_reset_n;
    logic lane_reset_n;
    logic word_reset_n;
    logic word_clock;

    reset_sync reference_reset (.clock(REFCLK), .reset_n(RESET_N), .sync_reset_n(reference_reset_n));
    reset_sync lane_reset (.clock(CLK250), .reset_n(RESET_N), .sync_reset_n(lane_reset_n));
    reset_sync word_reset (.clock(word_clock), .reset_n(RESET_N), .sync_reset_n(word_reset_n));

    // REFCLK domain
    logic        restart;
    logic        prbs31;
    logic        loopback;
    logic        insert_error;
    logic        register_clear;
    logic        sequencer_clear;
    logic [1:0]  ctle;
    logic [8:0]  kp;
    logic [7:0]  ki;
    logic [3:0]  state;
    logic        trim_run;
    logic        cdr_run;
    logic        clock_ok;
    logic [9:0]  clock_count;
    logic        insert_toggle;
    logic        clear_toggle;
    logic [STATUS_WIDTH-1:0] status;
    logic [4:0]  status_trim_d0;
    logic [4:0]  status_trim_d1;
    logic [4:0]  status_trim_e0;
    logic [4:0]  status_trim_e1;
    logic        status_trim_done;
    logic        status_trim_fail;
    logic        status_lock;
    logic [5:0]  status_code;
    logic signed [16:0] status_integral;
    logic [15:0] status_errors;

    assign {status_trim_d0, status_trim_d1, status_trim_e0, status_trim_e1, status_trim_done,
            status_trim_fail, status_lock, status_code, status_integral, status_errors} = status;

    registers register_block (
        .clock(REFCLK), .reset_n(reference_reset_n),
        .psel(PSEL), .penable(PENABLE), .pwrite(PWRITE), .paddr(PADDR), .pwdata(PWDATA),
        .prdata(PRDATA), .pready(PREADY), .pslverr(PSLVERR),
        .restart(restart), .prbs31(prbs31), .loopback(loopback), .insert_error(insert_error),
        .clear_errors(register_clear), .ctle(ctle), .kp(kp), .ki(ki),
        .state(state), .clock_ok(clock_ok), .lock(status_lock), .trim_done(status_trim_done),
        .trim_fail(status_trim_fail), .errors(status_errors),
        .trim_d0(status_trim_d0), .trim_d1(status_trim_d1), .trim_e0(status_trim_e0),
        .trim_e1(status_trim_e1), .phase_code(status_code), .integral(status_integral),
        .clock_count(clock_count)
    );

    assign CTLE = ctle;

    clock_watchdog watchdog (
        .lane_clock(CLK250), .lane_reset_n(lane_reset_n),
        .reference_clock(REFCLK), .reference_reset_n(reference_reset_n),
        .clock_ok(clock_ok), .edge_count(clock_count)
    );

    sequencer bring_up (
        .clock(REFCLK), .reset_n(reference_reset_n), .restart(restart), .clock_ok(clock_ok),
        .trim_done(status_trim_done), .trim_fail(status_trim_fail), .lock(status_lock),
        .errors(status_errors), .state(state), .cal(CAL), .trim_run(trim_run), .cdr_run(cdr_run),
        .clear_errors(sequencer_clear)
    );

    // pulses become toggles to cross
    always_ff @(posedge REFCLK or negedge reference_reset_n)
        if (!reference_reset_n) begin
            insert_toggle <= 1'b0;
            clear_toggle <= 1'b0;
        end else begin
            insert_toggle <= insert_toggle ^ insert_error;
            clear_toggle <= clear_toggle ^ (register_clear || sequencer_clear);
        end

    // crossings
    logic [CONTROL_WIDTH-1:0] control;
    logic        word_trim_run;
    logic        word_cdr_run;
    logic        word_prbs31;
    logic        word_loopback;
    logic        word_insert_toggle;
    logic        word_clear_toggle;
    logic [8:0]  word_kp;
    logic [7:0]  word_ki;
    logic [STATUS_WIDTH-1:0] word_status;

    handshake_sync #(.WIDTH(CONTROL_WIDTH), .RESET_VALUE(CONTROL_RESET)) control_crossing (
        .source_clock(REFCLK), .source_reset_n(reference_reset_n),
        .source_data({trim_run, cdr_run, prbs31, loopback, insert_toggle, clear_toggle, kp, ki}),
        .destination_clock(word_clock), .destination_reset_n(word_reset_n),
        .destination_data(control)
    );

    assign {word_trim_run, word_cdr_run, word_prbs31, word_loopback, word_insert_toggle,
            word_clear_toggle, word_kp, word_ki} = control;

    handshake_sync #(.WIDTH(STATUS_WIDTH), .RESET_VALUE(STATUS_RESET)) status_crossing (
        .source_clock(word_clock), .source_reset_n(word_reset_n), .source_data(word_status),
        .destination_clock(REFCLK), .destination_reset_n(reference_reset_n),
        .destination_data(status)
    );

    // word domain
    logic [79:0] word_data;
    logic [19:0] word_edge;
    logic [19:0] bit_before;
    logic [19:0] bit_after;
    logic [9:0]  e0_samples;
    logic [9:0]  e1_samples;
    logic        insert_seen;
    logic        clear_seen;
    logic        insert_pulse;
    logic        clear_pulse;
    logic        trim_done;
    logic        trim_fail;
    logic [4:0]  early_count;
    logic [4:0]  late_count;
    logic [5:0]  code;
    logic signed [16:0] integral;
    logic        lock;
    logic [79:0] generated_word;
    logic [15:0] errors;

    word_capture capture (
        .lane_clock(CLK250), .lane_reset_n(lane_reset_n), .lane_data(D), .lane_edge(E),
        .word_clock(word_clock), .word_data(word_data), .word_edge(word_edge)
    );

    edge_map edges (
        .data(word_data), .edge_sample(word_edge), .bit_before(bit_before), .bit_after(bit_after),
        .e0_samples(e0_samples), .e1_samples(e1_samples)
    );

    always_ff @(posedge word_clock or negedge word_reset_n)
        if (!word_reset_n) begin
            insert_seen <= 1'b0;
            clear_seen <= 1'b0;
        end else begin
            insert_seen <= word_insert_toggle;
            clear_seen <= word_clear_toggle;
        end

    assign insert_pulse = word_insert_toggle != insert_seen;
    assign clear_pulse = word_clear_toggle != clear_seen;

    offset_trim trim (
        .clock(word_clock), .reset_n(word_reset_n), .run(word_trim_run), .word_data(word_data),
        .e0_samples(e0_samples), .e1_samples(e1_samples),
        .trim_d0(TRIM_D0), .trim_d1(TRIM_D1), .trim_e0(TRIM_E0), .trim_e1(TRIM_E1),
        .done(trim_done), .fail(trim_fail)
    );

    alexander_votes votes (
        .clock(word_clock), .reset_n(word_reset_n), .edge_sample(word_edge),
        .bit_before(bit_before), .bit_after(bit_after),
        .early_count(early_count), .late_count(late_count)
    );

    cdr_filter filter (
        .clock(word_clock), .reset_n(word_reset_n), .run(word_cdr_run),
        .early_count(early_count), .late_count(late_count), .kp(word_kp), .ki(word_ki),
        .code(code), .integral(integral),
        .data_thermometer(PID_TH), .data_polarity(PID_POL),
        .edge_thermometer(PIE_TH), .edge_polarity(PIE_POL)
    );

    lock_detect lock_detector (
        .clock(word_clock), .reset_n(word_reset_n), .run(word_cdr_run),
        .early_count(early_count), .late_count(late_count), .lock(lock)
    );

    prbs_generator generator (
        .clock(word_clock), .reset_n(word_reset_n), .enable(word_loopback), .prbs31(word_prbs31),
        .insert_error(insert_pulse), .word(generated_word)
    );

    prbs_checker pattern_check (
        .clock(word_clock), .reset_n(word_reset_n), .prbs31(word_prbs31), .clear(clear_pulse),
        .word(word_loopback ? generated_word : word_data), .errors(errors)
    );

    assign word_status = {TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1, trim_done, trim_fail, lock, code,
                          integral, errors};

endmodule
