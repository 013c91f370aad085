// Bring-up sequencer on REFCLK. After reset it waits 3.2 ms for VTERM to settle, then trims the
// offsets with CAL high, acquires the CDR and checks the PRBS for a fixed time, ending in DONE or
// in the failure it met. Every step has a time-out on REFCLK, and from the trim on a watchdog
// window that finds CLK250 missing or off frequency ends it in FAIL_CLOCK, so a dead lane clock
// never hangs it. A restart repeats the bring-up from the trim once VTERM has settled.
module sequencer #(
    parameter int VTERM_CYCLES = 320_000,
    parameter int CAL_SETTLE_CYCLES = 200,
    parameter int TRIM_TIMEOUT_CYCLES = 5_000,
    parameter int ACQUIRE_TIMEOUT_CYCLES = 10_000,
    parameter int CHECK_CYCLES = 4_000
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        clock_ok,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic        lock,
    input  logic [15:0] errors,
    output logic [3:0]  state,
    output logic        cal,
    output logic        trim_run,
    output logic        cdr_run,
    output logic        clear_errors
);

    localparam logic [3:0] WAIT_VTERM = 4'd0;
    localparam logic [3:0] TRIM = 4'd1;
    localparam logic [3:0] ACQUIRE = 4'd2;
    localparam logic [3:0] CHECK = 4'd3;
    localparam logic [3:0] DONE = 4'd4;
    localparam logic [3:0] FAIL_CLOCK = 4'd8;
    localparam logic [3:0] FAIL_TRIM = 4'd9;
    localparam logic [3:0] FAIL_LOCK = 4'd10;
    localparam logic [3:0] FAIL_PRBS = 4'd11;

    logic [18:0] timer;
    logic        vterm_settled;
    logic        running;

    assign running = state == TRIM || state == ACQUIRE || state == CHECK || state == DONE;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            state <= WAIT_VTERM;
            timer <= '0;
            vterm_settled <= 1'b0;
            cal <= 1'b0;
            trim_run <= 1'b0;
            cdr_run <= 1'b0;
            clear_errors <= 1'b0;
        end else begin
            clear_errors <= 1'b0;
            timer <= timer + 19'd1;

            if (restart && vterm_settled) begin
                state <= TRIM;
                timer <= '0;
                cal <= 1'b1;
                trim_run <= 1'b0;
                cdr_run <= 1'b0;
            end else if (running && !clock_ok) begin
                state <= FAIL_CLOCK;
                cal <= 1'b0;
                trim_run <= 1'b0;
                cdr_run <= 1'b0;
            end else
                case (state)

                    WAIT_VTERM:
                        if (timer == VTERM_CYCLES - 1) begin
                            vterm_settled <= 1'b1;
                            timer <= '0;
                            if (clock_ok) begin
                                state <= TRIM;
                                cal <= 1'b1;
                            end else
                                state <= FAIL_CLOCK;
                        end

                    // CAL settles before the loops start, and their verdict counts only while they run
                    TRIM:
                        if (timer == CAL_SETTLE_CYCLES - 1)
                            trim_run <= 1'b1;
                        else if (trim_run && trim_fail || timer == TRIM_TIMEOUT_CYCLES - 1) begin
                            state <= FAIL_TRIM;
                            cal <= 1'b0;
                            trim_run <= 1'b0;
                        end else if (trim_run && trim_done) begin
                            state <= ACQUIRE;
                            timer <= '0;
                            cal <= 1'b0;
                            trim_run <= 1'b0;
                            cdr_run <= 1'b1;
                        end

                    ACQUIRE:
                        if (lock) begin
                            state <= CHECK;
                            timer <= '0;
                            clear_errors <= 1'b1;
                        end else if (timer == ACQUIRE_TIMEOUT_CYCLES - 1) begin
                            state <= FAIL_LOCK;
                            cdr_run <= 1'b0;
                        end

                    CHECK:
                        if (timer == CHECK_CYCLES - 1) begin
                            if (errors == 16'd0)
                                state <= DONE;
                            else
                                state <= FAIL_PRBS;
                        end

                    default:
                        timer <= timer;

                endcase
        end

endmodule
