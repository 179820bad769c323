// Slip between divider edges and reference cycles, for lock and loss of lock
module illoc_lock_detect #(
    parameter int unsigned LOCK_COUNT = 128,
    parameter int unsigned LOCK_SLIP  = 1,
    parameter int unsigned LOSS_SLIP  = 2
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               armed,
    input  logic               locked,
    input  logic [11:0]        fb_count,
    output logic               found,
    output logic               lost
);

    localparam int STEADY_BITS = $clog2(LOCK_COUNT + 1);

    logic [11:0]            reference_count;
    logic [11:0]            phase;
    logic [11:0]            last_phase;
    logic [11:0]            phase_origin;
    logic [11:0]            next_origin;
    logic signed [11:0]     slip;
    logic [11:0]            magnitude;
    logic                   in_window;
    logic                   rezero;
    logic [STEADY_BITS-1:0] steady;

    // Both counters wrap at 4096, so the slip stays exact for as long as lock is held.
    assign phase = fb_count - reference_count;

    // The slip is registered, so it trails the phase by a cycle. A re-zero therefore takes the
    // origin from last_phase, the phase that the slip in hand was measured on.
    assign magnitude   = slip[11] ? 12'(-slip) : 12'(slip);
    assign in_window   = magnitude <= 12'(LOCK_SLIP);
    assign found       = armed && in_window && steady == STEADY_BITS'(LOCK_COUNT - 1);
    assign lost        = locked && magnitude >= 12'(LOSS_SLIP);
    assign rezero      = (!armed && !locked) || (armed && !in_window) || found || lost;
    assign next_origin = rezero ? last_phase : phase_origin;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            reference_count <= '0;
            last_phase      <= '0;
            phase_origin    <= '0;
            slip            <= '0;
            steady          <= '0;
        end else begin
            reference_count <= reference_count + 12'd1;
            last_phase      <= phase;
            phase_origin    <= next_origin;
            slip            <= $signed(phase - next_origin);

            if (rezero)     steady <= '0;
            else if (armed) steady <= steady + 1'b1;
        end
    end

endmodule
