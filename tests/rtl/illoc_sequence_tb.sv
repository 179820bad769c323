// Calibration, lock and relock against a behavioural ring and loop
`timescale 1ns / 1ps

module illoc_sequence_tb;

`include "illoc_trim_table.svh"

    // Sequencer states as the status register shows them
    localparam int IDLE        = 0;
    localparam int START       = 1;
    localparam int BAND_SEARCH = 2;
    localparam int LOCATE      = 3;
    localparam int GAIN        = 4;
    localparam int TRIM        = 5;
    localparam int ACQUIRE     = 6;
    localparam int LOCKED      = 7;
    localparam int UNLOCKED    = 8;
    localparam int FAILED      = 9;

    // The behavioural loop pulls fb onto the reference this many cycles after cal falls
    localparam int PULL_IN_CYCLES = 100;

    // Lock from reset must come within 30 us
    localparam int LOCK_LIMIT_CYCLES = 1500;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       fb      = 1'b0;
    logic       lo      = 1'b0;
    logic       hi      = 1'b0;
    logic [3:0] addr    = 4'd0;
    logic [7:0] wdata   = 8'd0;
    logic       we      = 1'b0;
    logic [7:0] rdata;
    logic       pd;
    logic [1:0] band;
    logic [2:0] ic;
    logic [1:0] rt;
    logic [3:0] m;
    logic [3:0] ph;
    logic [2:0] s;
    logic       cal;
    logic [2:0] cs;
    logic       oe;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       warn;

    illoc_ctrl dut (.*);

    // The swallow count as it was, from the integer modulus
    assign s = m[2:0];

    always #10 clk_ref = ~clk_ref;

    // Ring frequency in MHz at each band and vcal tap
    real tap_mhz [0:3][0:7];
    bit  ring_flat     = 1'b0;
    bit  loop_can_lock = 1'b1;
    int  skip_pulses   = 0;

    // Behavioural loop
    bit       aligned     = 1'b0;
    logic [2:0] aligned_s = 3'd0;
    int       loop_cycles = 0;
    real      half_period_ns;

    int errors = 0;
    int cycle  = 0;

    function automatic real ring_mhz();
        return ring_flat ? tap_mhz[band][4] : tap_mhz[band][cs];
    endfunction

    always @(posedge clk_ref) cycle++;

    always @(negedge clk_ref) begin
        if (pd || cal) begin
            aligned     = 1'b0;
            loop_cycles = 0;
        end else begin
            if (aligned && s != aligned_s) begin
                aligned     = 1'b0;
                loop_cycles = 0;
            end
            loop_cycles++;
            if (!aligned && loop_can_lock && loop_cycles >= PULL_IN_CYCLES) begin
                aligned   = 1'b1;
                aligned_s = s;
            end
        end
    end

    initial begin
        forever begin
            if (pd !== 1'b0) begin
                fb = 1'b0;
                #0.5;
            end else if (aligned) begin
                @(posedge clk_ref);
                #0.1;
                if (skip_pulses > 0) begin
                    skip_pulses--;
                end else begin
                    fb = 1'b1;
                    #5 fb = 1'b0;
                end
            end else begin
                half_period_ns = (8 + s) * 500.0 / ring_mhz();
                fb = 1'b1;
                #(half_period_ns) fb = 1'b0;
                #(half_period_ns);
            end
        end
    end

    // Outputs against the state of the cycle before. We sample the state mid-cycle, clear of the
    // race with the design's own registers at the rising edge. oe is high only when the state was
    // LOCKED and is still, because a loss, a restart and enable = 0 all leave LOCKED on the edge
    // that closes the gate.
    int previous_state;
    int oe_cycles = 0;

    always @(negedge clk_ref) begin
        previous_state = dut.state;
        @(posedge clk_ref);
        #1;
        if (rst_n) begin
            if (oe !== (previous_state == LOCKED && dut.state == LOCKED)) begin
                $display("FAIL: oe %b from state %0d to %0d at cycle %0d", oe, previous_state, dut.state, cycle);
                errors++;
            end
            if (oe === 1'b1) oe_cycles++;
            if (cal !== !(previous_state == ACQUIRE || previous_state == LOCKED || previous_state == UNLOCKED)) begin
                $display("FAIL: cal %b after state %0d at cycle %0d", cal, previous_state, cycle);
                errors++;
            end
            if (pd !== (previous_state == IDLE || previous_state == FAILED)) begin
                $display("FAIL: pd %b after state %0d at cycle %0d", pd, previous_state, cycle);
                errors++;
            end
            if (lock !== (previous_state == LOCKED)) begin
                $display("FAIL: lock %b after state %0d at cycle %0d", lock, previous_state, cycle);
                errors++;
            end
        end
    end

    // Helpers
    task automatic check(input bit condition, input string message);
        if (!condition) begin
            $display("FAIL: %s (cycle %0d, state %0d)", message, cycle, dut.state);
            errors++;
        end
    endtask

    task automatic bus_write(input logic [3:0] where, input logic [7:0] value);
        @(negedge clk_ref);
        addr  = where;
        wdata = value;
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic bus_read(input logic [3:0] where, output logic [7:0] value);
        @(negedge clk_ref);
        addr = where;
        #1 value = rdata;
    endtask

    task automatic wait_state(input int target, input int limit, output int waited);
        waited = 0;
        @(negedge clk_ref);
        while (dut.state != target && waited < limit) begin
            @(negedge clk_ref);
            waited++;
        end
        check(dut.state == target, $sformatf("state %0d not reached within %0d cycles", target, limit));
    endtask

    // rst_n falls at 1 ns at the earliest, so that the fb-domain flops see the edge while the
    // ring is still in power-down
    task automatic reset_dut();
        #1 rst_n      = 1'b0;
        ring_flat     = 1'b0;
        loop_can_lock = 1'b1;
        skip_pulses   = 0;
        we            = 1'b0;
        lo            = 1'b0;
        hi            = 1'b0;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        rst_n = 1'b1;
        cycle = 0;
    endtask

    // Bands spread around mid-window, frequency linear in vctrl = tap / 8 vdd
    task automatic linear_curves(input real mid0, input real mid1, input real mid2, input real mid3,
                                 input real slope);
        real mids [0:3];
        mids[0] = mid0;
        mids[1] = mid1;
        mids[2] = mid2;
        mids[3] = mid3;
        for (int b = 0; b < 4; b++)
            for (int t = 0; t < 8; t++)
                tap_mhz[b][t] = mids[b] * (1.0 + slope * (t / 8.0 - 0.5));
    endtask

    task automatic expect_trim(input int n);
        int bin;
        real x;
        x   = dut.dc * 8.0 / n;
        bin = -1;
        for (int i = 0; i < TRIM_BINS; i++)
            if (x >= TRIM_EDGE[i*12 +: 12] / 4.0) bin = i;
        check(bin >= 0, $sformatf("dc %0d at N %0d is below the table", dut.dc, n));
        if (bin >= 0) begin
            check(ic == TRIM_K[bin*3 +: 3], $sformatf("k %0d, expected %0d for dc %0d", ic, TRIM_K[bin*3 +: 3], dut.dc));
            check(rt == TRIM_RT[bin*2 +: 2], $sformatf("rt %0d, expected %0d for dc %0d", rt, TRIM_RT[bin*2 +: 2], dut.dc));
        end
    endtask

    task automatic expect_dc(input real f_low, input real f_high);
        real expected;
        expected = (f_high - f_low) * 256 * 20e-3 / 8;
        check(dut.dc >= expected - 2 && dut.dc <= expected + 2,
              $sformatf("dc %0d, expected about %0.1f", dut.dc, expected));
    endtask

    // Lock from reset, in the given band and tap
    task automatic expect_lock_at(input logic [1:0] want_band, input logic [2:0] want_cs);
        int waited;
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        $display("  locked %0d cycles after reset (%0.1f us), band %0d, cs %0d, dc %0d", cycle, cycle * 0.02, band, cs, dut.dc);
        check(band == want_band, $sformatf("band %0d, expected %0d", band, want_band));
        check(cs == want_cs, $sformatf("cs %0d, expected %0d", cs, want_cs));
    endtask

    // dc against the slope of the ring's curve at the lock level, given in MHz a tap step
    task automatic expect_local_gain(input real mhz_per_tap, input real tolerance);
        real local_dc;
        local_dc = mhz_per_tap * 256 * 20e-3 / 8;
        check(dut.dc >= local_dc * (1.0 - tolerance) && dut.dc <= local_dc * (1.0 + tolerance),
              $sformatf("dc %0d, the local slope gives %0.1f", dut.dc, local_dc));
    endtask

    // Cases
    task automatic case_nominal();
        int waited;
        logic [7:0] value;
        $display("case: nominal calibration at N = 12");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        // Band 2 counts 39 against 36, so the search goes down and brackets 3 and 4
        expect_lock_at(2'd2, 3'd3);
        check(dut.target_word[18:16] == 3'd4, "target S is the register's 4");
        check(s == 3'd4, $sformatf("s %0d, expected 4", s));
        expect_dc(tap_mhz[2][3], tap_mhz[2][4]);
        expect_trim(12);

        bus_read(4'd2, value);
        check(value == {4'(LOCKED), 4'b1001}, $sformatf("status 0x%02h, expected 0x79", value));
        bus_read(4'd3, value);
        check(value == {1'b0, rt, ic, band}, "codes read back what is applied");
        bus_read(4'd7, value);
        check(value == 8'(dut.dc), "dc reads back");
        repeat (300) @(posedge clk_ref);
        check(lock && !lol, "lock held for 300 cycles");
    endtask

    task automatic case_band_move();
        int waited;
        $display("case: the nearest band cannot reach the target, the next band up can");
        linear_curves(400, 580, 700, 950, 1.2);
        tap_mhz[1][2] = 560; tap_mhz[1][3] = 570; tap_mhz[1][4] = 580; tap_mhz[1][5] = 585; tap_mhz[1][6] = 590;
        tap_mhz[2][2] = 560; tap_mhz[2][3] = 620; tap_mhz[2][4] = 700; tap_mhz[2][5] = 780; tap_mhz[2][6] = 860;
        reset_dut();

        wait_state(LOCATE, 400, waited);
        #1 check(dut.cal_band == 2'd1, $sformatf("band search took band %0d, expected 1", dut.cal_band));
        expect_lock_at(2'd2, 3'd2);
        expect_dc(tap_mhz[2][2], tap_mhz[2][3]);
        expect_trim(12);
    endtask

    task automatic case_no_band();
        int waited;
        logic [7:0] value;
        $display("case: no band reaches 600 MHz, then a restart with a faster ring");
        linear_curves(200, 300, 400, 500, 0.4);
        reset_dut();

        wait_state(FAILED, LOCK_LIMIT_CYCLES, waited);
        repeat (2) @(posedge clk_ref);
        #1 check(cal_fail && pd && cal && !lock, "cal_fail holds pd and cal");
        check(dut.cal_band == 2'd3, "the search ended in the top band");
        repeat (200) @(posedge clk_ref);
        #1 check(dut.state == FAILED && cal_fail, "cal_fail holds until restart");

        linear_curves(300, 450, 650, 900, 1.2);
        bus_write(4'd0, 8'h07);
        #1 check(dut.state == IDLE, "restart goes to step 1");
        bus_read(4'd0, value);
        check(value == 8'h05, $sformatf("control reads 0x%02h, restart must read 0", value));
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        check(!cal_fail, "restart clears cal_fail");
    endtask

    task automatic case_dead_ring();
        int waited;
        $display("case: the ring stops responding to vctrl before the gain count");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        wait_state(GAIN, LOCK_LIMIT_CYCLES, waited);
        ring_flat = 1'b1;
        wait_state(TRIM, 700, waited);
        #1 check(dut.gain_dc >= -1 && dut.gain_dc <= 1, $sformatf("dc %0d on a flat ring", dut.gain_dc));
        @(posedge clk_ref);
        #1 check(dut.state == FAILED, "a dead ring fails in the trim step");
        check(dut.dc == dut.gain_dc, "dc register holds the failed count");
        @(posedge clk_ref);
        #1 check(cal_fail && pd && cal, "cal_fail holds pd and cal");
    endtask

    task automatic case_acquire_timeout();
        int waited;
        int entered;
        $display("case: the loop never pulls in");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();
        loop_can_lock = 1'b0;

        wait_state(ACQUIRE, LOCK_LIMIT_CYCLES, waited);
        entered = cycle;
        wait_state(FAILED, 600, waited);
        check(cycle - entered == 500, $sformatf("failed %0d cycles after acquire began, expected 500", cycle - entered));
        check(!lock, "never locked");
    endtask

    task automatic case_relock_limit();
        int waited;
        logic [7:0] value;
        $display("case: four losses of lock in a row, lol never cleared");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        for (int loss = 1; loss <= 4; loss++) begin
            wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
            repeat (50) @(posedge clk_ref);
            skip_pulses = 2;
            wait_state(loss < 4 ? START : FAILED, 20, waited);
            check(lol, "lol set by the loss");
            check(dut.retries == 2'(loss < 4 ? loss : 3), $sformatf("retries %0d after loss %0d", dut.retries, loss));
        end
        repeat (2) @(posedge clk_ref);
        #1 check(cal_fail, "the fourth loss sets cal_fail");
        bus_read(4'd2, value);
        check(value == {4'(FAILED), 4'b0110}, $sformatf("status 0x%02h, expected 0x96", value));

        bus_write(4'd2, 8'h02);
        bus_read(4'd2, value);
        check(value[1] == 1'b0, "lol cleared by writing 1");
    endtask

    task automatic case_relock_held();
        int waited;
        $display("case: losses after lock held for 1100 cycles keep relocking");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        for (int loss = 1; loss <= 5; loss++) begin
            wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
            repeat (1100) @(posedge clk_ref);
            #1 check(dut.retries == 0, "retries cleared after 1024 cycles in lock");
            skip_pulses = 3;
            wait_state(START, 20, waited);
        end
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        check(!cal_fail, "no cal_fail");
    endtask

    task automatic case_no_relock();
        int waited;
        logic [7:0] value;
        $display("case: loss of lock with relock off");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();
        bus_write(4'd0, 8'h01);

        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        repeat (20) @(posedge clk_ref);
        skip_pulses = 2;
        wait_state(UNLOCKED, 20, waited);
        repeat (300) @(posedge clk_ref);
        #1 check(dut.state == UNLOCKED && !lock && lol && !cal && !pd && !cal_fail,
                 "loop stays closed, unlocked");
        bus_read(4'd2, value);
        check(value == {4'(UNLOCKED), 4'b1010}, $sformatf("status 0x%02h, expected 0x8a", value));
        bus_write(4'd2, 8'h02);
        #1 check(!lol, "lol cleared");
    endtask

    task automatic case_registers();
        int waited;
        logic [7:0] value;
        $display("case: divide register, override and enable");
        linear_curves(200, 330, 450, 620, 1.2);
        reset_dut();

        bus_write(4'd0, 8'h04);
        repeat (5) @(posedge clk_ref);
        #1 check(dut.state == IDLE && pd && cal, "enable 0 holds step 1");

        bus_write(4'd1, 8'h05);
        bus_read(4'd1, value);
        check(value == 8'h04, "S = 5 refused");
        bus_write(4'd1, 8'h07);
        bus_read(4'd1, value);
        check(value == 8'h04, "S = 7 refused");
        bus_write(4'd1, 8'h00);
        bus_read(4'd1, value);
        check(value == 8'h00, "S = 0 taken");

        bus_write(4'd0, 8'h05);
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        check(s == 3'd0 && dut.target_word[19:16] == 4'd8, "calibrated and locked at N = 8");
        $display("  locked at N = 8 in band %0d, cs %0d, dc %0d", band, cs, dut.dc);
        expect_trim(8);

        bus_write(4'd4, {1'b0, 2'd3, 3'd6, 2'd0});
        bus_write(4'd0, 8'h0d);
        @(posedge clk_ref);
        #1 check(band == 2'd0 && ic == 3'd6 && rt == 2'd3, "override codes applied");
        bus_read(4'd3, value);
        check(value == {1'b0, 2'd3, 3'd6, 2'd0}, "codes read back the override");
        bus_read(4'd4, value);
        check(value == {1'b0, 2'd3, 3'd6, 2'd0}, "override register reads back");
        bus_write(4'd0, 8'h05);
        @(posedge clk_ref);
        #1 check(band == dut.cal_band && ic == dut.cal_k, "calibrated codes back");
    endtask

    task automatic case_divide_while_locked();
        int waited;
        $display("case: S written while locked");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        bus_write(4'd1, 8'h02);
        @(posedge clk_ref);
        #1 check(s == 3'd2, "s follows the register at once");
        wait_state(START, 100, waited);
        check(lol, "the change of N slipped the loop");
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        check(s == 3'd2 && dut.target_word[19:16] == 4'd10, "relocked at N = 10");
        // 500 MHz lies 0.26 of a step under tap 5, and the counts pass the quarter-step test by one
        check(band == 2'd1 && cs == 3'd5, $sformatf("band %0d cs %0d, expected band 1 cs 5", band, cs));
        expect_dc(tap_mhz[1][4], tap_mhz[1][5]);
        expect_trim(10);
    endtask

    task automatic case_band_gap();
        int waited;
        $display("case: the target falls in a gap between two bands");
        linear_curves(400, 580, 700, 950, 1.2);
        tap_mhz[1][2] = 560; tap_mhz[1][3] = 570; tap_mhz[1][4] = 580; tap_mhz[1][5] = 585; tap_mhz[1][6] = 590;
        tap_mhz[2][2] = 610; tap_mhz[2][3] = 640; tap_mhz[2][4] = 700; tap_mhz[2][5] = 780; tap_mhz[2][6] = 860;
        reset_dut();

        // After the move up, band 2 searches down and must not return to band 1
        wait_state(FAILED, LOCK_LIMIT_CYCLES, waited);
        check(dut.cal_band == 2'd2, $sformatf("failed in band %0d, expected 2", dut.cal_band));

        // The same gap met from above, where band 2 is nearest and moves down to band 1
        linear_curves(400, 540, 625, 950, 1.2);
        tap_mhz[1][2] = 480; tap_mhz[1][3] = 510; tap_mhz[1][4] = 540; tap_mhz[1][5] = 565; tap_mhz[1][6] = 585;
        tap_mhz[2][2] = 616; tap_mhz[2][3] = 620; tap_mhz[2][4] = 625; tap_mhz[2][5] = 680; tap_mhz[2][6] = 740;
        reset_dut();
        wait_state(LOCATE, 400, waited);
        check(dut.cal_band == 2'd2, $sformatf("band search took band %0d, expected 2", dut.cal_band));
        wait_state(FAILED, LOCK_LIMIT_CYCLES, waited);
        check(dut.cal_band == 2'd1, $sformatf("failed in band %0d, expected 1", dut.cal_band));
    endtask

    task automatic case_count_margin();
        int waited;
        $display("case: taps within one count of the target");

        // Band 2's tap 2 runs 0.8% over the target and reads 48 or 49 against 48, which does not
        // place the target above it, so the search moves down to band 1.
        linear_curves(400, 540, 620, 950, 1.2);
        tap_mhz[1][4] = 540; tap_mhz[1][5] = 580; tap_mhz[1][6] = 640;
        tap_mhz[2][2] = 605; tap_mhz[2][3] = 625; tap_mhz[2][4] = 620;
        reset_dut();
        wait_state(LOCATE, 400, waited);
        #1 check(dut.cal_band == 2'd2, $sformatf("band search took band %0d, expected 2", dut.cal_band));
        expect_lock_at(2'd1, 3'd5);
        expect_dc(tap_mhz[1][5], tap_mhz[1][6]);
        expect_trim(12);

        // Band 1 flattens out within one count under the target from tap 5 on, so neither tap 5
        // nor tap 6 brackets it and band 2 is taken.
        linear_curves(400, 580, 700, 950, 1.2);
        tap_mhz[1][4] = 580; tap_mhz[1][5] = 597; tap_mhz[1][6] = 599;
        tap_mhz[2][2] = 560; tap_mhz[2][3] = 620; tap_mhz[2][4] = 700;
        reset_dut();
        expect_lock_at(2'd2, 3'd2);
        expect_dc(tap_mhz[2][2], tap_mhz[2][3]);

        // With no band above, a top tap exactly on the target still brackets it
        linear_curves(150, 250, 350, 510, 1.2);
        tap_mhz[3][5] = 560; tap_mhz[3][6] = 600;
        reset_dut();
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        check(band == 2'd3, $sformatf("band %0d, expected 3", band));
        check(cs == 3'd5, $sformatf("cs %0d, expected 5", cs));
        expect_dc(tap_mhz[3][5], tap_mhz[3][6]);
    endtask

    // Lock in the given band and tap, with dc within 15% of the slope there
    task automatic expect_lock_on_tap(input logic [1:0] want_band, input logic [2:0] want_cs,
                                      input real mhz_per_tap, input int n);
        expect_lock_at(want_band, want_cs);
        expect_local_gain(mhz_per_tap, 0.15);
        expect_trim(n);
    endtask

    task automatic case_level_on_tap();
        $display("case: lock levels on a tap where the band bends");

        // Band 0 of the tt parameter set at N = 10, with tap 5 on the target. The curve's slope
        // there is 410 MHz/V, 61.5 MHz a step, against 68.8 below the tap and 46 above it.
        linear_curves(300, 450, 650, 900, 1.2);
        tap_mhz[0][2] = 281.7; tap_mhz[0][3] = 355.0; tap_mhz[0][4] = 431.2; tap_mhz[0][5] = 500.0;
        tap_mhz[0][6] = 546.0;
        tap_mhz[1][4] = 612.8;
        reset_dut();
        bus_write(4'd1, 8'h02);
        expect_lock_on_tap(2'd0, 3'd5, 61.5, 10);

        // A parabola through the target at tap 5, slope 60 MHz a step there, so that either
        // chord beside the tap is 25% off
        linear_curves(350, 500, 800, 1000, 1.2);
        tap_mhz[1][2] = 285; tap_mhz[1][3] = 420; tap_mhz[1][4] = 525; tap_mhz[1][5] = 600; tap_mhz[1][6] = 645;
        reset_dut();
        expect_lock_on_tap(2'd1, 3'd5, 60.0, 12);

        // The same parabola searched down, through tap 3, with the chord taken over taps 2 and 4
        linear_curves(300, 450, 650, 1000, 1.2);
        tap_mhz[2][2] = 525; tap_mhz[2][3] = 600; tap_mhz[2][4] = 645; tap_mhz[2][5] = 660; tap_mhz[2][6] = 645;
        reset_dut();
        expect_lock_on_tap(2'd2, 3'd3, 60.0, 12);
    endtask

    // Tap-4 counts of 34 and 38 against 36, with the steps either side of the middle of the
    // ss parameter set at N = 12 (bands 2 and 3 scaled to those counts). Band 2's level lies 0.081
    // vdd above the middle on its chord and band 3's 0.074 below, so band 3 is kept.
    task automatic case_band_tie();
        int waited;
        $display("case: a tie of counts at the middle tap goes to the level nearer the middle");
        linear_curves(370, 505, 567, 633.2, 1.2);
        tap_mhz[2][3] = 567 - 56.4; tap_mhz[2][5] = 567 + 50.8; tap_mhz[2][6] = 567 + 83.3;
        tap_mhz[3][2] = 633.2 - 111.0; tap_mhz[3][3] = 633.2 - 56.0; tap_mhz[3][5] = 633.2 + 50.8;
        reset_dut();

        wait_state(LOCATE, 400, waited);
        #1 check(dut.band_count[2] == 34 && dut.band_count[3] == 38,
                 $sformatf("bands 2 and 3 counted %0d and %0d, expected 34 and 38", dut.band_count[2], dut.band_count[3]));
        check(dut.cal_band == 2'd3, $sformatf("band search took band %0d, expected 3", dut.cal_band));
        expect_lock_at(2'd3, 3'd3);
        expect_dc(tap_mhz[3][3], tap_mhz[3][4]);
        expect_trim(12);

        // One count nearer in band 2 keeps band 2, whatever the steps
        linear_curves(370, 505, 584, 633.2, 1.2);
        tap_mhz[2][5] = 584 + 50.8; tap_mhz[2][6] = 584 + 83.3;
        reset_dut();
        wait_state(LOCATE, 400, waited);
        #1 check(dut.band_count[2] == 35 && dut.band_count[3] == 38,
                 $sformatf("bands 2 and 3 counted %0d and %0d, expected 35 and 38", dut.band_count[2], dut.band_count[3]));
        check(dut.cal_band == 2'd2, $sformatf("band search took band %0d, expected 2", dut.cal_band));
        expect_lock_at(2'd2, 3'd4);
    endtask

    task automatic case_top_band();
        int waited;
        $display("case: a slow ring, top band, target between the middle and outer taps above");
        linear_curves(150, 250, 350, 510, 1.2);
        reset_dut();

        wait_state(LOCATE, 400, waited);
        check(dut.cal_band == 2'd3, $sformatf("band search took band %0d, expected 3", dut.cal_band));

        expect_lock_at(2'd3, 3'd5);
        expect_dc(tap_mhz[3][5], tap_mhz[3][6]);
        expect_trim(12);
    endtask

    task automatic case_lock_count();
        int waited;
        int rezeroed;
        $display("case: a slip of 2 during acquisition restarts the lock count, and slips of 1 are kept");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        wait_state(ACQUIRE, LOCK_LIMIT_CYCLES, waited);
        while (!aligned) @(negedge clk_ref);
        repeat (60) @(negedge clk_ref);
        skip_pulses = 2;
        rezeroed = cycle;
        wait_state(LOCKED, 300, waited);
        $display("  locked %0d cycles after the slip", cycle - rezeroed);
        check(cycle - rezeroed >= 133 && cycle - rezeroed <= 134,
              $sformatf("lock %0d cycles after the slip, expected 128 plus the crossing's delay and its two registers",
                        cycle - rezeroed));

        // A slip of -1 since lock keeps it, and a second -1 loses it
        bus_write(4'd0, 8'h01);
        repeat (20) @(negedge clk_ref);
        skip_pulses = 1;
        repeat (200) @(negedge clk_ref);
        check(dut.state == LOCKED && lock, "a slip of 1 keeps lock");
        skip_pulses = 1;
        wait_state(UNLOCKED, 10, waited);
        check(lol, "a total slip of 2 since lock is a loss");
    endtask

    // The count phase's timer, or what it will start from once the settle ends
    function automatic int gain_cycles_left();
        case (dut.window.phase)
            1:       return dut.window.timer + dut.GAIN_COUNT / 2;
            2:       return dut.window.timer;
            default: return -1;
        endcase
    endfunction

    task automatic case_restart_mid_window();
        int waited;
        $display("case: restarts during the gain count, one of them as that window ends");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        // The restart lands 129 cycles before the last gain window would have ended at one of
        // these offsets, so the old window's end meets the band search's first start.
        for (int offset = 120; offset <= 140; offset += 2) begin
            while (!(dut.state == GAIN && dut.gain_step == 5 && gain_cycles_left() == offset))
                @(negedge clk_ref);
            bus_write(4'd0, 8'h07);
            wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
            check(band == 2'd2 && cs == 3'd3, $sformatf("band %0d cs %0d after a restart at %0d, expected band 2 cs 3",
                                                        band, cs, offset));
            check(dut.band_count[0] >= 17 && dut.band_count[0] <= 19,
                  $sformatf("band 0 counted %0d after a restart at %0d, expected 18", dut.band_count[0], offset));
            bus_write(4'd0, 8'h07);
        end
    endtask

    // The window register and warn after the trip count
    task automatic expect_window(input logic [1:0] bits, input string when);
        logic [7:0] value;
        bus_read(4'd9, value);
        check(value[1:0] == bits && warn == |bits,
              $sformatf("window bits %b and warn %b %s, expected %b", value[1:0], warn, when, bits));
    endtask

    // Hold a comparator level from a falling edge for the given number of cycles
    task automatic hold_level(input bit high_side, input int cycles);
        @(negedge clk_ref);
        if (high_side) hi = 1'b1; else lo = 1'b1;
        repeat (cycles) @(negedge clk_ref);
        if (high_side) hi = 1'b0; else lo = 1'b0;
    endtask

    task automatic case_window_trip();
        int waited;
        int set_at;
        logic [7:0] value;
        $display("case: the window monitor without retrack");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();

        // Both levels outside through calibration, where vctrl sits on the comparators' taps
        lo = 1'b1;
        hi = 1'b1;
        wait_state(ACQUIRE, LOCK_LIMIT_CYCLES, waited);
        lo = 1'b0;
        hi = 1'b0;
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        expect_window(2'b00, "after calibrating with both levels outside");

        // 63 cycles outside is a burst, 64 a trip
        hold_level(1'b0, 63);
        repeat (10) @(negedge clk_ref);
        expect_window(2'b00, "after 63 cycles with lo");
        set_at = cycle;
        fork
            hold_level(1'b1, 64);
            do begin
                @(posedge clk_ref);
                #1;
            end while (!warn && cycle - set_at < 80);
        join
        check(warn && cycle - set_at == 67,
              $sformatf("warn %b %0d edges after hi, expected at 67: one to the burst, two to synchronise, 64 outside",
                        warn, cycle - set_at));
        repeat (20) @(negedge clk_ref);
        check(dut.state == LOCKED && lock && oe && !lol, "a trip without retrack leaves the loop locked with oe high");
        expect_window(2'b10, "after 64 cycles with hi");
        bus_write(4'd9, 8'h02);
        expect_window(2'b00, "after a clear of win_hi");

        // A clear holds only once the level is back inside
        @(negedge clk_ref);
        hi = 1'b1;
        repeat (80) @(negedge clk_ref);
        expect_window(2'b10, "while hi stays outside");
        bus_write(4'd9, 8'h03);
        expect_window(2'b10, "after a clear with hi still outside");
        hi = 1'b0;
        repeat (4) @(negedge clk_ref);
        bus_read(4'd9, value);
        check(value == 8'h02, $sformatf("window register 0x%02h with hi back inside, expected 0x02", value));
        bus_write(4'd9, 8'h01);
        expect_window(2'b10, "after a clear of win_lo alone");
        bus_write(4'd9, 8'h02);
        expect_window(2'b00, "after a clear of win_hi");
        check(dut.state == LOCKED && dut.retries == 0, "no restart without retrack");
    endtask

    task automatic case_retrack();
        int waited;
        logic [7:0] value;
        $display("case: retrack on a trip, and a level resting outside");
        linear_curves(300, 450, 650, 900, 1.2);
        reset_dut();
        bus_write(4'd0, 8'h15);
        bus_read(4'd0, value);
        check(value == 8'h15, $sformatf("control reads 0x%02h, expected 0x15", value));

        // A trip restarts at step 2 with oe dropped on the same edge, before any slip
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        @(negedge clk_ref);
        lo = 1'b1;
        wait_state(START, 80, waited);
        check(!oe && dut.retries == 1, "the retrack drops oe with the state and counts a restart");
        check(warn, "warn set by the trip");
        @(posedge clk_ref);
        #1 check(!lock && !lol, "lock falls a cycle later, and no loss is seen");
        lo = 1'b0;
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        bus_read(4'd9, value);
        check(value == 8'h01, $sformatf("window register 0x%02h after relock, expected 0x01", value));

        // Lock held past the restarts' hold clears the count, as for a relock
        repeat (1100) @(posedge clk_ref);
        #1 check(dut.retries == 0, "retries cleared after 1024 cycles in lock");

        // A level resting past a threshold trips after every lock: three restarts, then FAILED
        @(negedge clk_ref);
        hi = 1'b1;
        for (int trip = 1; trip <= 4; trip++) begin
            wait_state(trip < 4 ? START : FAILED, 80, waited);
            check(!lol, "no loss of lock");
            if (trip < 4) wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        end
        repeat (2) @(posedge clk_ref);
        #1 check(cal_fail && !oe && !lock, "the fourth trip sets cal_fail");
        hi = 1'b0;

        // With relock off, a retrack still restarts
        bus_write(4'd0, 8'h13);
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        @(negedge clk_ref);
        hi = 1'b1;
        wait_state(START, 80, waited);
        hi = 1'b0;
        wait_state(LOCKED, LOCK_LIMIT_CYCLES, waited);
        check(!cal_fail, "relocked after a retrack with relock off");
    endtask

    initial begin
        case_nominal();
        case_band_move();
        case_band_gap();
        case_top_band();
        case_band_tie();
        case_count_margin();
        case_level_on_tap();
        case_lock_count();
        case_no_band();
        case_dead_ring();
        case_acquire_timeout();
        case_relock_limit();
        case_relock_held();
        case_no_relock();
        case_registers();
        case_restart_mid_window();
        case_divide_while_locked();
        case_window_trip();
        case_retrack();

        check(oe_cycles > 1000, $sformatf("oe was high for %0d cycles in all", oe_cycles));

        if (errors != 0) $fatal(1, "sequence test: %0d failures", errors);
        $display("sequence test: pass");
        $finish;
    end

endmodule
