// Settle, then count divider edges over a window of reference cycles
module illoc_count_window #(
    parameter int TIMER_BITS = 9
) (
    input  logic                  clk_ref,
    input  logic                  rst_n,
    input  logic                  run,
    input  logic                  start,
    input  logic [TIMER_BITS-1:0] settle_cycles,
    input  logic [TIMER_BITS-1:0] count_cycles,
    input  logic [11:0]           fb_count,
    output logic                  done,
    output logic [11:0]           count
);

    typedef enum logic [1:0] {
        READY  = 2'd0,
        SETTLE = 2'd1,
        COUNT  = 2'd2
    } phase_t;

    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic [11:0]           origin;

    // A window left running by a restart is dropped while run is low, so that its done pulse
    // can never be taken for the next measurement's.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= READY;
            timer  <= '0;
            origin <= '0;
            count  <= '0;
            done   <= 1'b0;
        end else begin
            done <= 1'b0;

            if (!run) begin
                phase <= READY;
            end else if (start) begin
                // One cycle past settle_cycles, because fb_count is registered a cycle after its
                // sample. The edges counted then start settle_cycles after the new code.
                phase <= SETTLE;
                timer <= settle_cycles;
            end else begin
                case (phase)
                    SETTLE:
                        if (timer == 0) begin
                            phase  <= COUNT;
                            timer  <= count_cycles - 1'b1;
                            origin <= fb_count;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    COUNT:
                        if (timer == 0) begin
                            phase <= READY;
                            count <= fb_count - origin;
                            done  <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    default: ;
                endcase
            end
        end
    end

endmodule
