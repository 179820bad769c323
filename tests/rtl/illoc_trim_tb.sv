// Trim lookup against the bin rule, every N and a sweep of dc
`timescale 1ns / 1ps

module illoc_trim_tb;

`include "illoc_trim_table.svh"

    logic signed [12:0] dc;
    logic [7:0]         divide_n;
    logic               dead;
    logic [2:0]         k;
    logic [1:0]         rt;

    int errors = 0;
    int checked = 0;

    illoc_trim dut (.*);

    // Reference rule in real arithmetic, x = 8 dc / N against a quarter of each edge
    function automatic int expected_bin(input int gain, input int n);
        real x;
        expected_bin = -1;
        x = gain * 8.0 / n;
        for (int i = 0; i < TRIM_BINS; i++)
            if (x >= TRIM_EDGE[i*12 +: 12] / 4.0) expected_bin = i;
    endfunction

    initial begin
        for (int n = 8; n <= 12; n++) begin
            for (int gain = -8; gain <= 1200; gain++) begin
                int bin;
                dc       = 13'(gain);
                divide_n = 8'(16 * n);
                #1;
                bin = expected_bin(gain, n);
                checked++;
                if (bin < 0) begin
                    if (!dead) begin
                        $display("FAIL: N %0d dc %0d should be a dead ring", n, gain);
                        errors++;
                    end
                end else if (dead || k != TRIM_K[bin*3 +: 3] || rt != TRIM_RT[bin*2 +: 2]) begin
                    $display("FAIL: N %0d dc %0d: dead %b k %0d rt %0d, expected bin %0d (k %0d rt %0d)",
                             n, gain, dead, k, rt, bin, TRIM_K[bin*3 +: 3], TRIM_RT[bin*2 +: 2]);
                    errors++;
                end
            end
        end

        if (errors != 0) $fatal(1, "trim test: %0d failures in %0d points", errors, checked);
        $display("trim test: pass, %0d points", checked);
        $finish;
    end

endmodule
