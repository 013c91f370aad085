// Carries a bus between two clock domains as a consistent snapshot, refreshed over and over. The
// source loads a holding register and toggles request. The destination copies the holding register
// once the synchronised request differs from its acknowledge and then returns acknowledge, so the
// holding register never changes while it is sampled. A round takes about three cycles of each clock.
module handshake_sync #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clock,
    input  logic             source_reset_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             destination_clock,
    input  logic             destination_reset_n,
    output logic [WIDTH-1:0] destination_data
);

    logic             request;
    logic             request_synced;
    logic             acknowledge;
    logic             acknowledge_synced;
    logic [WIDTH-1:0] hold;

    // source side
    bit_sync acknowledge_sync (
        .clock(source_clock), .reset_n(source_reset_n),
        .level(acknowledge), .synced(acknowledge_synced)
    );

    always_ff @(posedge source_clock or negedge source_reset_n)
        if (!source_reset_n) begin
            hold <= RESET_VALUE;
            request <= 1'b0;
        end else if (acknowledge_synced == request) begin
            hold <= source_data;
            request <= ~request;
        end

    // destination side
    bit_sync request_sync (
        .clock(destination_clock), .reset_n(destination_reset_n),
        .level(request), .synced(request_synced)
    );

    always_ff @(posedge destination_clock or negedge destination_reset_n)
        if (!destination_reset_n) begin
            destination_data <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_synced != acknowledge) begin
            destination_data <= hold;
            acknowledge <= request_synced;
        end

endmodule
