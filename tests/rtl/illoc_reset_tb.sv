// Reset test for unknown outputs
`timescale 1ns / 1ps

module illoc_reset_tb;

    localparam int RESET_CYCLES = 10;
    localparam int RUN_CYCLES   = 600;

    logic       clk_ref = 1'b0;
    logic       rst_n   = 1'b1;
    logic       fb      = 1'b0;
    logic       lo      = 1'b0;
    logic       hi      = 1'b1;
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
    logic       cal;
    logic [2:0] cs;
    logic       oe;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       warn;

    int errors = 0;

    illoc_ctrl dut (.*);

    // 50 MHz reference and an unrelated fb
    always #10 clk_ref = ~clk_ref;
    always #3.7 fb = ~fb;

    // The comparators outside the window from the start and unrelated to clk_ref: hi held, lo
    // in bursts longer than the trip count. The logic never locks here, so warn must stay low.
    always #1517.3 lo = ~lo;

    task automatic check_known(input string when);
        if ($isunknown({pd, band, ic, rt, m, ph, cal, cs, oe, lock, lol, cal_fail, warn})) begin
            $display("FAIL: unknown output %s at %0d ns: pd=%b band=%b ic=%b rt=%b m=%b ph=%b cal=%b cs=%b oe=%b lock=%b lol=%b cal_fail=%b warn=%b",
                     when, $time, pd, band, ic, rt, m, ph, cal, cs, oe, lock, lol, cal_fail, warn);
            errors++;
        end
        if (warn !== 1'b0 || lock !== 1'b0) begin
            $display("FAIL: warn %b, lock %b %s at %0d ns, where the loop never locks", warn, lock, when, $time);
            errors++;
        end
        if (oe !== 1'b0 && (pd !== 1'b0 || cal !== 1'b0)) begin
            $display("FAIL: oe %b with pd %b, cal %b %s at %0d ns", oe, pd, cal, when, $time);
            errors++;
        end
        if ($isunknown(rdata)) begin
            $display("FAIL: unknown rdata %s at %0d ns, addr %0d: %b", when, $time, addr, rdata);
            errors++;
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
        check_known("after a write");
    endtask

    task automatic expect_reset_value(input string name, input int actual, input int expected);
        if (actual != expected) begin
            $display("FAIL: %s is %0d in reset, expected %0d", name, actual, expected);
            errors++;
        end
    endtask

    initial begin
        // Reset held, from a falling edge as a power-on reset gives
        #1 rst_n = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk_ref);
        #5;
        expect_reset_value("pd", pd, 1);
        expect_reset_value("cal", cal, 1);
        expect_reset_value("band", band, 1);
        expect_reset_value("ic", ic, 2);
        expect_reset_value("rt", rt, 1);
        expect_reset_value("cs", cs, 4);
        expect_reset_value("m", m, 8);
        expect_reset_value("ph", ph, 0);
        expect_reset_value("oe", oe, 0);
        expect_reset_value("lock", lock, 0);
        expect_reset_value("lol", lol, 0);
        expect_reset_value("cal_fail", cal_fail, 0);
        expect_reset_value("warn", warn, 0);

        // Every address read in reset
        for (int a = 0; a < 16; a++) begin
            addr = 4'(a);
            #0.5;
            check_known("in reset");
        end

        // Release away from a reference edge
        @(negedge clk_ref);
        rst_n = 1'b1;

        // The fractional mode selected with a word of 10.3, so that the modulator runs if the
        // loop is ever closed
        write(4'd11, 8'd10);
        write(4'd12, 8'h4d);
        write(4'd13, 8'h4c);
        write(4'd10, 8'h01);

        // Run, reading one address a cycle
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk_ref);
            addr = 4'(cycle % 16);
            #1;
            check_known("after reset");
            @(posedge clk_ref);
            #1;
            check_known("after reset");
        end

        // Power-down by enable = 0, with the gate held closed
        @(negedge clk_ref);
        addr  = 4'd0;
        wdata = 8'h04;
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
        for (int cycle = 0; cycle < 20; cycle++) begin
            @(posedge clk_ref);
            #1;
            check_known("in power-down");
            if (cycle >= 1 && (pd !== 1'b1 || oe !== 1'b0)) begin
                $display("FAIL: pd %b, oe %b %0d cycles after enable = 0", pd, oe, cycle);
                errors++;
            end
        end
        addr = 4'd8;
        #1;
        if (rdata !== 8'd0) begin
            $display("FAIL: output register reads 0x%02h in power-down", rdata);
            errors++;
        end
        addr = 4'd9;
        #1;
        if (rdata[1:0] !== 2'b00) begin
            $display("FAIL: window register reads 0x%02h, a trip without lock", rdata);
            errors++;
        end

        if (errors != 0) $fatal(1, "reset test: %0d failures", errors);
        $display("reset test: pass, %0d cycles after reset with no unknown output", RUN_CYCLES);
        $finish;
    end

endmodule
