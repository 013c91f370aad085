// APB register block on REFCLK. Reads return in the access phase with no wait state, and an
// address outside the map answers PSLVERR. RESTART and INSERT_ERROR are single-cycle pulses, and
// a write of any value to PRBS_ERRORS clears the count.
module registers (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // controls
    output logic        restart,
    output logic        prbs31,
    output logic        loopback,
    output logic        insert_error,
    output logic        clear_errors,
    output logic [1:0]  ctle,
    output logic [8:0]  kp,
    output logic [7:0]  ki,

    // status
    input  logic [3:0]  state,
    input  logic        clock_ok,
    input  logic        lock,
    input  logic        trim_done,
    input  logic        trim_fail,
    input  logic [15:0] errors,
    input  logic [4:0]  trim_d0,
    input  logic [4:0]  trim_d1,
    input  logic [4:0]  trim_e0,
    input  logic [4:0]  trim_e1,
    input  logic [5:0]  phase_code,
    input  logic signed [16:0] integral,
    input  logic [9:0]  clock_count
);

    localparam logic [7:0] CONTROL = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] PRBS_ERRORS = 8'h08;
    localparam logic [7:0] TRIM = 8'h0c;
    localparam logic [7:0] PHASE = 8'h10;
    localparam logic [7:0] INTEGRAL = 8'h14;
    localparam logic [7:0] CDR_GAIN = 8'h18;
    localparam logic [7:0] CLOCK_COUNT = 8'h1c;

    logic        setup;
    logic        write;
    logic [31:0] read_value;
    logic        mapped;
    logic [31:0] integral_word;

    assign setup = psel && !penable;
    assign write = psel && penable && pwrite;
    assign pready = 1'b1;
    assign integral_word = 32'(integral);

    // read multiplexer
    always_comb begin
        mapped = 1'b1;
        case (paddr)
            CONTROL:     read_value = {26'd0, ctle, 1'b0, loopback, prbs31, 1'b0};
            STATUS:      read_value = {24'd0, trim_fail, trim_done, lock, clock_ok, state};
            PRBS_ERRORS: read_value = {16'd0, errors};
            TRIM:        read_value = {3'd0, trim_e1, 3'd0, trim_e0, 3'd0, trim_d1, 3'd0, trim_d0};
            PHASE:       read_value = {26'd0, phase_code};
            INTEGRAL:    read_value = integral_word;
            CDR_GAIN:    read_value = {8'd0, ki, 7'd0, kp};
            CLOCK_COUNT: read_value = {22'd0, clock_count};
            default: begin
                read_value = '0;
                mapped = 1'b0;
            end
        endcase
    end

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            prdata <= '0;
            pslverr <= 1'b0;
        end else if (setup) begin
            prdata <= pwrite ? 32'd0 : read_value;
            pslverr <= !mapped;
        end else if (!psel) begin
            prdata <= '0;
            pslverr <= 1'b0;
        end

    // writes
    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) begin
            restart <= 1'b0;
            insert_error <= 1'b0;
            clear_errors <= 1'b0;
            prbs31 <= 1'b0;
            loopback <= 1'b0;
            ctle <= 2'd3;
            kp <= 9'd154;
            ki <= 8'd128;
        end else begin
            restart <= write && paddr == CONTROL && pwdata[0];
            insert_error <= write && paddr == CONTROL && pwdata[3];
            clear_errors <= write && paddr == PRBS_ERRORS;
            if (write && paddr == CONTROL) begin
                prbs31 <= pwdata[1];
                loopback <= pwdata[2];
                ctle <= pwdata[5:4];
            end
            if (write && paddr == CDR_GAIN) begin
                kp <= pwdata[8:0];
                ki <= pwdata[23:16];
            end
        end

endmodule
