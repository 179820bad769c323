// Window monitor: lo and hi onto clk_ref, the trip count and the sticky window bits
module illoc_window_trip #(
    parameter int unsigned TRIP_COUNT = 64
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic lo,
    input  logic hi,
    input  logic armed,
    input  logic clear_lo,
    input  logic clear_hi,
    output logic lo_level,
    output logic hi_level,
    output logic tripped,
    output logic win_lo,
    output logic win_hi,
    output logic warn
);

    localparam int COUNT_BITS = $clog2(TRIP_COUNT);

    if (TRIP_COUNT < 2) begin : trip_count_check
        $error("illoc_window_trip: TRIP_COUNT must be 2 or more");
    end

    logic [1:0]            lo_sync;
    logic [1:0]            hi_sync;
    logic                  outside;
    logic [COUNT_BITS-1:0] outside_count;
    logic                  win_lo_next;
    logic                  win_hi_next;

    // Synchronisers
    // lo and hi come from continuous-time comparators at any phase of clk_ref.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lo_sync <= 2'b00;
            hi_sync <= 2'b00;
        end else begin
            lo_sync <= {lo_sync[0], lo};
            hi_sync <= {hi_sync[0], hi};
        end
    end

    assign lo_level = lo_sync[1];
    assign hi_level = hi_sync[1];
    assign outside  = lo_level || hi_level;

    // Consecutive cycles outside while armed. The count holds the cycles before this one, so the
    // trip stands from the last of TRIP_COUNT cycles until the level comes back inside.
    assign tripped = armed && outside && outside_count == COUNT_BITS'(TRIP_COUNT - 1);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)                  outside_count <= '0;
        else if (!armed || !outside) outside_count <= '0;
        else if (!tripped)           outside_count <= outside_count + 1'b1;
    end

    // Sticky bits
    // A trip that stands wins over a clear, so a bit clears only once the level is back inside.
    assign win_lo_next = (tripped && lo_level) || (win_lo && !clear_lo);
    assign win_hi_next = (tripped && hi_level) || (win_hi && !clear_hi);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            win_lo <= 1'b0;
            win_hi <= 1'b0;
            warn   <= 1'b0;
        end else begin
            win_lo <= win_lo_next;
            win_hi <= win_hi_next;
            warn   <= win_lo_next || win_hi_next;
        end
    end

endmodule
