// Calibration sequencer, lock detection and register block of the Illoc PLL.
// After reset the sequencer powers the loop up with the pump's buffer holding vctrl at a vcal tap,
// picks a band and the two taps that bracket the target by counting divider edges against the
// reference, and measures the local oscillator gain over the taps whose chord is centred nearest
// the lock level to choose the pump code and filter trim. The band kept is the one whose lock level,
// estimated from its count at the middle tap and its slope, lies nearest the middle of the control
// window. It then closes the loop from the tap nearest the lock level, watches the slip between fb
// and the reference to declare lock, opens the output gate (oe) while locked, and restarts when
// lock is lost. While locked, the window monitor's comparators (lo, hi) are watched as well, and
// with retrack set a level held outside the window restarts calibration before lock is lost.
// In the fractional mode calibration aims at N_int + F / 2^16, and a MASH modulator in the fb
// domain gives the divider its modulus and phase step every fb cycle while the loop is closed.
module illoc_ctrl #(
    parameter int unsigned STEP2           = 128,
    parameter int unsigned BAND_SETTLE     = 4,
    parameter int unsigned BAND_COUNT      = 24,
    parameter int unsigned LOCATE_SETTLE   = 16,
    parameter int unsigned LOCATE_COUNT    = 32,
    parameter int unsigned GAIN_SETTLE     = 16,
    parameter int unsigned GAIN_COUNT      = 256,
    parameter int unsigned ACQUIRE_TIMEOUT = 500,
    parameter int unsigned LOCK_COUNT      = 128,
    parameter int unsigned LOCK_SLIP       = 1,
    parameter int unsigned LOSS_SLIP       = 2,
    parameter int unsigned RETRY_HOLD      = 1024,
    parameter int unsigned RETRY_LIMIT     = 3,
    parameter int unsigned TRIP_COUNT      = 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       lo,
    input  logic       hi,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       pd,
    output logic [1:0] band,
    output logic [2:0] ic,
    output logic [1:0] rt,
    output logic [3:0] m,
    output logic [3:0] ph,
    output logic       cal,
    output logic [2:0] cs,
    output logic       oe,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       warn
);

    // Widths
    localparam int unsigned GAIN_HALF = GAIN_COUNT / 2;
    localparam int unsigned WINDOW_MAX =
        (GAIN_HALF >= LOCATE_COUNT && GAIN_HALF >= BAND_COUNT) ? GAIN_HALF :
        (LOCATE_COUNT >= BAND_COUNT) ? LOCATE_COUNT : BAND_COUNT;
    localparam int unsigned SETTLE_MAX =
        (GAIN_SETTLE >= LOCATE_SETTLE && GAIN_SETTLE >= BAND_SETTLE) ? GAIN_SETTLE :
        (LOCATE_SETTLE >= BAND_SETTLE) ? LOCATE_SETTLE : BAND_SETTLE;
    localparam int WINDOW_BITS = $clog2((WINDOW_MAX >= SETTLE_MAX ? WINDOW_MAX : SETTLE_MAX) + 1);

    localparam int unsigned TIMER_MAX =
        (RETRY_HOLD >= ACQUIRE_TIMEOUT && RETRY_HOLD >= STEP2) ? RETRY_HOLD :
        (ACQUIRE_TIMEOUT >= STEP2) ? ACQUIRE_TIMEOUT : STEP2;
    localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);
    localparam int RETRY_BITS = RETRY_LIMIT > 1 ? $clog2(RETRY_LIMIT + 1) : 1;

    // Register map
    localparam logic [3:0] ADDR_CONTROL    = 4'd0;
    localparam logic [3:0] ADDR_DIVIDE     = 4'd1;
    localparam logic [3:0] ADDR_STATUS     = 4'd2;
    localparam logic [3:0] ADDR_CODES      = 4'd3;
    localparam logic [3:0] ADDR_OVERRIDE   = 4'd4;
    localparam logic [3:0] ADDR_COUNT_LOW  = 4'd5;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'd6;
    localparam logic [3:0] ADDR_DC         = 4'd7;
    localparam logic [3:0] ADDR_OUTPUT     = 4'd8;
    localparam logic [3:0] ADDR_WINDOW     = 4'd9;
    localparam logic [3:0] ADDR_FRACTIONAL = 4'd10;
    localparam logic [3:0] ADDR_WORD_INT   = 4'd11;
    localparam logic [3:0] ADDR_WORD_LOW   = 4'd12;
    localparam logic [3:0] ADDR_WORD_HIGH  = 4'd13;

    // Codes out of reset
    localparam logic [1:0] DEFAULT_BAND = 2'd1;
    localparam logic [2:0] DEFAULT_K    = 3'd2;
    localparam logic [1:0] DEFAULT_RT   = 2'd1;
    localparam logic [2:0] MIDDLE_TAP   = 3'd4;
    localparam logic [3:0] DEFAULT_INT  = 4'd12;

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        START       = 4'd1,
        BAND_SEARCH = 4'd2,
        LOCATE      = 4'd3,
        GAIN        = 4'd4,
        TRIM        = 4'd5,
        ACQUIRE     = 4'd6,
        LOCKED      = 4'd7,
        UNLOCKED    = 4'd8,
        FAILED      = 4'd9
    } state_t;

    typedef enum logic [1:0] {
        DECIDE = 2'd0,
        MIDDLE = 2'd1,
        OUTER  = 2'd2
    } locate_step_t;

    typedef enum logic [2:0] {
        FIRST_LOW   = 3'd0,
        FIRST_HIGH  = 3'd1,
        BELOW       = 3'd2,
        ABOVE       = 3'd3,
        SECOND_HIGH = 3'd4,
        SECOND_LOW  = 3'd5
    } gain_step_t;

    if (GAIN_COUNT % 2 != 0) begin : gain_count_check
        $error("illoc_ctrl: GAIN_COUNT must be even, it is counted in two halves");
    end

`include "illoc_band_table.svh"

    if ($bits(BAND_WEIGHT) != 64) begin : band_table_check
        $error("illoc_ctrl: BAND_WEIGHT must hold 8 weights of 8 bits");
    end

    // Registers
    logic       enable;
    logic       relock;
    logic       retrack;
    logic       override_enable;
    logic [2:0] divide_s;
    logic [1:0] override_band;
    logic [2:0] override_k;
    logic [1:0] override_rt;
    logic       restart;
    logic       lol_clear;
    logic       win_lo_clear;
    logic       win_hi_clear;
    logic       refused_clear;
    logic       unused_wdata;
    logic       fractional_mode;
    logic       refused;
    logic [3:0] word_int;
    logic [15:0] word_fraction;
    logic [3:0] staged_int;
    logic [7:0] staged_low;
    logic [15:0] written_fraction;
    logic [19:0] written_scaled;
    logic       word_allowed;
    logic       word_pending;
    logic       run;
    logic [3:0] integer_m;

    // Sequencer
    state_t                 state;
    logic [TIMER_BITS-1:0]  timer;
    logic [1:0]             cal_band;
    logic [2:0]             cal_k;
    logic [1:0]             cal_rt;
    logic [2:0]             tap;
    logic [19:0]            target_word;
    logic [7:0]             target_sixteenths;
    logic [3:0][11:0]       band_count;
    logic [1:0]             best_band;
    logic [17:0]            best_distance;
    locate_step_t           locate_step;
    logic                   locate_up;
    logic                   moved_up;
    logic                   moved_down;
    logic [2:0]             low_tap;
    logic [2:0]             lock_tap;
    gain_step_t             gain_step;
    logic [11:0]            sum_low;
    logic [11:0]            sum_high;
    logic [11:0]            sum_next;
    logic signed [12:0]     gain_dc;
    logic signed [12:0]     dc;
    logic [RETRY_BITS-1:0]  retries;
    logic                   cal_done;

    // Measurement
    logic [11:0]            fb_count;
    logic                   window_run;
    logic                   window_start;
    logic [WINDOW_BITS-1:0] window_settle;
    logic [WINDOW_BITS-1:0] window_length;
    logic                   window_done;
    logic [11:0]            window_count;
    logic [31:0]            band_target;
    logic [31:0]            locate_target;
    logic [31:0]            gain_target;
    logic [31:0]            quarter_above_low;
    logic [31:0]            quarter_below_high;
    logic                   near_low;
    logic                   near_high;
    logic [31:0]            window_scaled;
    logic [31:0]            band_error;
    logic [15:0]            band_error_eighths;
    logic [9:0]             band_error_capped;
    logic                   band_above;
    logic [7:0]             band_weight;
    logic [17:0]            band_distance;
    logic                   band_closer;
    logic                   target_above;
    logic                   target_reached;
    logic                   target_passed;
    logic                   band_beyond;
    logic                   trim_dead;
    logic [2:0]             trim_k;
    logic [1:0]             trim_rt;
    logic                   lock_found;
    logic                   lock_lost;
    logic                   lo_level;
    logic                   hi_level;
    logic                   window_tripped;
    logic                   retrack_trip;
    logic                   win_lo;
    logic                   win_hi;
    logic [7:0]             dc_reading;
    logic [7:0]             count_low_byte;
    logic [7:0]             count_high_byte;
    logic [7:0]             word_low_byte;
    logic [7:0]             word_high_byte;

    // Divider edge count
    illoc_fb_counter fb_counter (
        .fb      (fb),
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .count   (fb_count)
    );

    // Count windows
    assign window_run = state == BAND_SEARCH || state == LOCATE || state == GAIN;

    always_comb begin
        case (state)
            BAND_SEARCH: begin
                window_settle = WINDOW_BITS'(BAND_SETTLE);
                window_length = WINDOW_BITS'(BAND_COUNT);
            end
            LOCATE: begin
                window_settle = WINDOW_BITS'(LOCATE_SETTLE);
                window_length = WINDOW_BITS'(LOCATE_COUNT);
            end
            default: begin
                window_settle = WINDOW_BITS'(GAIN_SETTLE);
                window_length = WINDOW_BITS'(GAIN_HALF);
            end
        endcase
    end

    illoc_count_window #(
        .TIMER_BITS (WINDOW_BITS)
    ) window (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .run           (window_run),
        .start         (window_start),
        .settle_cycles (window_settle),
        .count_cycles  (window_length),
        .fb_count      (fb_count),
        .done          (window_done),
        .count         (window_count)
    );

    // Counts against the target
    // A window of W reference cycles at N expects W N / 8 edges, so we compare 8 x count with
    // W N and keep every target exact whatever the window lengths. N carries 16 fraction bits
    // (target_word), so both sides are scaled by 2^16.
    assign band_target   = 32'(BAND_COUNT) * 32'(target_word);
    assign locate_target = 32'(LOCATE_COUNT) * 32'(target_word);
    assign window_scaled = {1'b0, window_count, 19'd0};

    assign band_error         = window_scaled >= band_target ? window_scaled - band_target
                                                             : band_target - window_scaled;
    assign band_error_eighths = band_error[31:16] + 16'(|band_error[15:0]);

    // Distance of the band's lock level from the middle tap
    // The error over the band's step on the side the level lies on, as the product with a weight
    // inversely proportional to that step. The curves bend over above the middle, so a step above
    // is about 8% smaller than one below, and a count tie goes to the level below the middle.
    // An error beyond 127 counts is capped, which no band that can lock comes near.
    assign band_above        = window_scaled < band_target;
    assign band_error_capped = band_error_eighths > 16'd1023 ? 10'd1023 : band_error_eighths[9:0];
    assign band_weight       = BAND_WEIGHT[{cal_band, band_above} * 8 +: 8];
    assign band_distance     = 18'(band_error_capped) * 18'(band_weight);
    assign band_closer       = cal_band == 2'd0 || band_distance < best_distance;

    assign target_above   = {1'b0, band_count[cal_band], 19'd0} < band_target;
    assign target_reached = locate_up ? window_scaled >= locate_target
                                      : window_scaled <= locate_target;

    // A count within one of the target cannot tell a tap on it from one just short of it, so a
    // tap brackets the target only a whole count past it. The outer tap of the last band the
    // search may use is the exception, where reaching the target is enough.
    assign target_passed = locate_up ? window_scaled >= locate_target + 32'h80000
                                     : window_scaled + 32'h80000 <= locate_target;
    assign band_beyond   = locate_up ? cal_band != 2'd3 && !moved_down
                                     : cal_band != 2'd0 && !moved_up;

    // Lock level against the bracket
    // sum_low and window_count hold the first half counts at taps j and j + 1 when FIRST_HIGH ends.
    // 3 c_j + c_j+1 is four times the count a quarter of a step above tap j, so the lock level lies
    // within a quarter of a step of tap j, or below it, when that exceeds GAIN_HALF N / 2. Where the
    // slope changes steadily along the curve, a quarter of a step is where the chord beside the tap
    // and the chord over the taps either side of it miss the local slope by the same amount.
    assign gain_target        = 32'(GAIN_HALF / 2) * 32'(target_word);
    assign quarter_above_low  = {(16'(sum_low) * 16'd3 + 16'(window_count)), 16'd0};
    assign quarter_below_high = {(16'(window_count) * 16'd3 + 16'(sum_low)), 16'd0};
    assign near_low           = quarter_above_low > gain_target && low_tap != 3'd2;
    assign near_high          = quarter_below_high < gain_target && low_tap != 3'd5;

    assign sum_next = (gain_step == SECOND_HIGH ? sum_high : sum_low) + window_count;
    assign gain_dc  = $signed({1'b0, sum_high}) - $signed({1'b0, sum_low});

    // Trim lookup
    // The table's bins are several percent apart, so N to the nearest sixteenth is enough.
    assign target_sixteenths = target_word[19:12] + 8'(target_word[11]);

    illoc_trim trim (
        .dc       (gain_dc),
        .divide_n (target_sixteenths),
        .dead     (trim_dead),
        .k        (trim_k),
        .rt       (trim_rt)
    );

    // Lock detector
    illoc_lock_detect #(
        .LOCK_COUNT (LOCK_COUNT),
        .LOCK_SLIP  (LOCK_SLIP),
        .LOSS_SLIP  (LOSS_SLIP)
    ) lock_detect (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .armed    (state == ACQUIRE),
        .locked   (state == LOCKED),
        .fb_count (fb_count),
        .found    (lock_found),
        .lost     (lock_lost)
    );

    // Window monitor
    // vctrl is forced to taps 2 and 6 during calibration, which are the comparators' own
    // thresholds, so the monitor counts only while locked.
    illoc_window_trip #(
        .TRIP_COUNT (TRIP_COUNT)
    ) window_trip (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .lo       (lo),
        .hi       (hi),
        .armed    (state == LOCKED),
        .clear_lo (win_lo_clear),
        .clear_hi (win_hi_clear),
        .lo_level (lo_level),
        .hi_level (hi_level),
        .tripped  (window_tripped),
        .win_lo   (win_lo),
        .win_hi   (win_hi),
        .warn     (warn)
    );

    assign retrack_trip = retrack && window_tripped;

    // Register writes
    assign restart      = we && addr == ADDR_CONTROL && wdata[1];
    assign lol_clear    = we && addr == ADDR_STATUS && wdata[1];
    assign win_lo_clear = we && addr == ADDR_WINDOW && wdata[0];
    assign win_hi_clear = we && addr == ADDR_WINDOW && wdata[1];
    assign refused_clear = we && addr == ADDR_FRACTIONAL && wdata[1];
    assign unused_wdata = wdata[7];

    // Fractional word
    // A write of F's high byte takes the staged N_int and low byte with it. Every cycle length
    // the modulator can give (10 N + floor(10 F / 2^16) - 1 to + 2 tenths while 10 F mod 2^16 is
    // not 0) must divide by 7 to 15. With N_int from 7 to 14 only N_int = 7 with F from 1 to
    // 6553 can ask for 6, and such a word is refused as a whole.
    assign written_fraction = {wdata, staged_low};
    assign written_scaled   = {1'b0, written_fraction, 3'b000} + {3'b000, written_fraction, 1'b0};
    assign word_allowed     = staged_int >= 4'd7 && staged_int <= 4'd14
                            && !(staged_int == 4'd7 && written_scaled[19:16] == 4'd0
                                 && written_scaled[15:0] != 16'd0);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            relock          <= 1'b1;
            retrack         <= 1'b0;
            override_enable <= 1'b0;
            divide_s        <= 3'd4;
            override_band   <= DEFAULT_BAND;
            override_k      <= DEFAULT_K;
            override_rt     <= DEFAULT_RT;
            lol             <= 1'b0;
            fractional_mode <= 1'b0;
            refused         <= 1'b0;
            word_int        <= DEFAULT_INT;
            word_fraction   <= '0;
            staged_int      <= DEFAULT_INT;
            staged_low      <= '0;
        end else begin
            if (we && addr == ADDR_CONTROL) begin
                enable          <= wdata[0];
                relock          <= wdata[2];
                override_enable <= wdata[3];
                retrack         <= wdata[4];
            end

            // S of 5 to 7 would ask the divider for N = 13 to 15, which it cannot make
            if (we && addr == ADDR_DIVIDE && wdata[2:0] <= 3'd4) divide_s <= wdata[2:0];

            if (we && addr == ADDR_OVERRIDE) begin
                override_band <= wdata[1:0];
                override_k    <= wdata[4:2];
                override_rt   <= wdata[6:5];
            end

            // A loss in the same cycle as the clear wins, so no event goes unseen
            if (lock_lost)      lol <= 1'b1;
            else if (lol_clear) lol <= 1'b0;

            if (we && addr == ADDR_FRACTIONAL) fractional_mode <= wdata[0];
            if (we && addr == ADDR_WORD_INT)   staged_int <= wdata[3:0];
            if (we && addr == ADDR_WORD_LOW)   staged_low <= wdata;

            if (we && addr == ADDR_WORD_HIGH) begin
                if (word_allowed) begin
                    word_int      <= staged_int;
                    word_fraction <= written_fraction;
                end
                refused <= !word_allowed;
            end else if (refused_clear) begin
                refused <= 1'b0;
            end
        end
    end

    // Register reads
    assign dc_reading = dc < 0         ? 8'd0 :
                        dc > 13'sd255  ? 8'd255 : 8'(dc);
    assign count_low_byte  = window_count[7:0];
    assign count_high_byte = {4'b0000, window_count[11:8]};
    assign word_low_byte   = word_fraction[7:0];
    assign word_high_byte  = word_fraction[15:8];

    always_comb begin
        case (addr)
            ADDR_CONTROL:    rdata = {3'b000, retrack, override_enable, relock, 1'b0, enable};
            ADDR_DIVIDE:     rdata = {5'b00000, divide_s};
            ADDR_STATUS:     rdata = {state, cal_done, cal_fail, lol, lock};
            ADDR_CODES:      rdata = {1'b0, rt, ic, band};
            ADDR_OVERRIDE:   rdata = {1'b0, override_rt, override_k, override_band};
            ADDR_COUNT_LOW:  rdata = count_low_byte;
            ADDR_COUNT_HIGH: rdata = count_high_byte;
            ADDR_DC:         rdata = dc_reading;
            ADDR_OUTPUT:     rdata = {7'b0000000, oe};
            ADDR_WINDOW:     rdata = {4'b0000, hi_level, lo_level, win_hi, win_lo};
            ADDR_FRACTIONAL: rdata = {4'b0000, run, word_pending, refused, fractional_mode};
            ADDR_WORD_INT:   rdata = {4'b0000, word_int};
            ADDR_WORD_LOW:   rdata = word_low_byte;
            ADDR_WORD_HIGH:  rdata = word_high_byte;
            default:         rdata = 8'd0;
        endcase
    end

    // Sequencer
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            cal_band      <= DEFAULT_BAND;
            cal_k         <= DEFAULT_K;
            cal_rt        <= DEFAULT_RT;
            tap           <= MIDDLE_TAP;
            target_word   <= {DEFAULT_INT, 16'd0};
            band_count    <= '0;
            best_band     <= '0;
            best_distance <= '0;
            locate_step   <= DECIDE;
            locate_up     <= 1'b0;
            moved_up      <= 1'b0;
            moved_down    <= 1'b0;
            low_tap       <= MIDDLE_TAP;
            lock_tap      <= MIDDLE_TAP;
            gain_step     <= FIRST_LOW;
            sum_low       <= '0;
            sum_high      <= '0;
            dc            <= '0;
            retries       <= '0;
            cal_done      <= 1'b0;
            window_start  <= 1'b0;
        end else begin
            window_start <= 1'b0;

            if (restart || !enable) begin
                state    <= IDLE;
                cal_band <= DEFAULT_BAND;
                cal_k    <= DEFAULT_K;
                cal_rt   <= DEFAULT_RT;
                tap      <= MIDDLE_TAP;
                retries  <= '0;
                cal_done <= 1'b0;
            end else begin
                case (state)
                    // Power-down
                    IDLE: begin
                        state <= START;
                        timer <= TIMER_BITS'(STEP2 - 1);
                    end

                    // Bias start and vctrl settling
                    START:
                        if (timer == 0) begin
                            state        <= BAND_SEARCH;
                            target_word  <= fractional_mode ? {word_int, word_fraction}
                                                            : {1'b1, divide_s, 16'd0};
                            cal_band     <= 2'd0;
                            window_start <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    // Nearest band at the middle tap
                    BAND_SEARCH:
                        if (window_done) begin
                            band_count[cal_band] <= window_count;
                            if (band_closer) begin
                                best_band     <= cal_band;
                                best_distance <= band_distance;
                            end

                            if (cal_band == 2'd3) begin
                                state       <= LOCATE;
                                locate_step <= DECIDE;
                                cal_band    <= band_closer ? 2'd3 : best_band;
                                moved_up    <= 1'b0;
                                moved_down  <= 1'b0;
                            end else begin
                                cal_band     <= cal_band + 2'd1;
                                window_start <= 1'b1;
                            end
                        end

                    // Taps that bracket the target
                    LOCATE:
                        case (locate_step)
                            DECIDE: begin
                                locate_up    <= target_above;
                                tap          <= target_above ? 3'd5 : 3'd3;
                                locate_step  <= MIDDLE;
                                window_start <= 1'b1;
                            end

                            MIDDLE:
                                if (window_done) begin
                                    if (target_passed) begin
                                        state        <= GAIN;
                                        low_tap      <= locate_up ? 3'd4 : 3'd3;
                                        tap          <= locate_up ? 3'd4 : 3'd3;
                                        gain_step    <= FIRST_LOW;
                                        window_start <= 1'b1;
                                    end else begin
                                        tap          <= locate_up ? 3'd6 : 3'd2;
                                        locate_step  <= OUTER;
                                        window_start <= 1'b1;
                                    end
                                end

                            // Bands are only ever left one way, so a search cannot swing
                            // between two neighbours.
                            OUTER:
                                if (window_done) begin
                                    if (target_passed || (target_reached && !band_beyond)) begin
                                        state        <= GAIN;
                                        low_tap      <= locate_up ? 3'd5 : 3'd2;
                                        tap          <= locate_up ? 3'd5 : 3'd2;
                                        gain_step    <= FIRST_LOW;
                                        window_start <= 1'b1;
                                    end else if (band_beyond) begin
                                        cal_band    <= locate_up ? cal_band + 2'd1 : cal_band - 2'd1;
                                        moved_up    <= moved_up || locate_up;
                                        moved_down  <= moved_down || !locate_up;
                                        locate_step <= DECIDE;
                                    end else begin
                                        state <= FAILED;
                                    end
                                end

                            default: state <= FAILED;
                        endcase

                    // Local gain
                    // Every window counts half of GAIN_COUNT. A chord over two steps counted in
                    // one half at each end gives the same dc as one step counted in both halves,
                    // so the trim reads either.
                    GAIN:
                        if (window_done) begin
                            case (gain_step)
                                FIRST_LOW: begin
                                    sum_low      <= window_count;
                                    tap          <= low_tap + 3'd1;
                                    gain_step    <= FIRST_HIGH;
                                    window_start <= 1'b1;
                                end

                                // A chord beside a tap the lock level sits on would miss the
                                // slope where a band bends, so such a level is measured over the
                                // taps either side of it.
                                FIRST_HIGH: begin
                                    sum_high     <= window_count;
                                    window_start <= 1'b1;
                                    if (near_low) begin
                                        tap       <= low_tap - 3'd1;
                                        lock_tap  <= low_tap;
                                        gain_step <= BELOW;
                                    end else if (near_high) begin
                                        tap       <= low_tap + 3'd2;
                                        lock_tap  <= low_tap + 3'd1;
                                        gain_step <= ABOVE;
                                    end else begin
                                        lock_tap  <= low_tap;
                                        gain_step <= SECOND_HIGH;
                                    end
                                end

                                BELOW: begin
                                    state   <= TRIM;
                                    sum_low <= window_count;
                                end

                                ABOVE: begin
                                    state    <= TRIM;
                                    sum_high <= window_count;
                                end

                                SECOND_HIGH: begin
                                    sum_high     <= sum_next;
                                    tap          <= low_tap;
                                    gain_step    <= SECOND_LOW;
                                    window_start <= 1'b1;
                                end

                                SECOND_LOW: begin
                                    state   <= TRIM;
                                    sum_low <= sum_next;
                                end

                                default: state <= FAILED;
                            endcase
                        end

                    // Trim
                    TRIM: begin
                        dc <= gain_dc;
                        if (trim_dead) begin
                            state <= FAILED;
                        end else begin
                            state  <= ACQUIRE;
                            cal_k  <= trim_k;
                            cal_rt <= trim_rt;
                            tap    <= lock_tap;
                            timer  <= TIMER_BITS'(ACQUIRE_TIMEOUT - 1);
                        end
                    end

                    // Loop closed from the tap nearest the lock level
                    ACQUIRE:
                        if (lock_found) begin
                            state    <= LOCKED;
                            cal_done <= 1'b1;
                            timer    <= TIMER_BITS'(RETRY_HOLD - 1);
                        end else if (timer == 0) begin
                            state <= FAILED;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    // A retrack restarts as a relock does and counts toward the same limit, so a
                    // level resting past a comparator's threshold ends in FAILED.
                    LOCKED:
                        if (lock_lost || retrack_trip) begin
                            if (lock_lost && !relock) begin
                                state <= UNLOCKED;
                            end else if (retries == RETRY_BITS'(RETRY_LIMIT)) begin
                                state    <= FAILED;
                                cal_done <= 1'b0;
                            end else begin
                                state    <= START;
                                timer    <= TIMER_BITS'(STEP2 - 1);
                                tap      <= MIDDLE_TAP;
                                retries  <= retries + 1'b1;
                                cal_done <= 1'b0;
                            end
                        end else if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            retries <= '0;
                        end

                    // UNLOCKED and FAILED wait for a restart
                    default: ;
                endcase
            end
        end
    end

    // Outputs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            pd       <= 1'b1;
            cal      <= 1'b1;
            band     <= DEFAULT_BAND;
            ic       <= DEFAULT_K;
            rt       <= DEFAULT_RT;
            cs       <= MIDDLE_TAP;
            integer_m <= 4'd8;
            run       <= 1'b0;
            oe       <= 1'b0;
            lock     <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            pd       <= state == IDLE || state == FAILED;
            cal      <= !(state == ACQUIRE || state == LOCKED || state == UNLOCKED);
            band     <= override_enable ? override_band : cal_band;
            ic       <= override_enable ? override_k : cal_k;
            rt       <= override_enable ? override_rt : cal_rt;
            cs       <= tap;
            lock     <= state == LOCKED;
            cal_fail <= state == FAILED;

            // The gate closes on the edge that sees a loss, a retrack or a restart, a cycle ahead of lock
            oe <= state == LOCKED && !lock_lost && !retrack_trip && !restart && enable;

            // In the fractional mode the loop closes at N_int until the modulator takes over
            case (state)
                ACQUIRE:          integer_m <= target_word[19:16];
                LOCKED, UNLOCKED: integer_m <= {1'b1, divide_s};
                default:          integer_m <= 4'd8;
            endcase

            // The modulator runs while the loop is closed in the fractional mode. It starts only
            // once the fb side holds the word in force, and keeps running through a new word.
            run <= fractional_mode && (state == ACQUIRE || state == LOCKED || state == UNLOCKED)
                && (run || !word_pending);
        end
    end

    // Divider modulus and phase
    illoc_frac fraction (
        .clk_ref       (clk_ref),
        .rst_n         (rst_n),
        .fb            (fb),
        .word_int      (word_int),
        .word_fraction (word_fraction),
        .run           (run),
        .integer_m     (integer_m),
        .pending       (word_pending),
        .m             (m),
        .ph            (ph)
    );

endmodule
