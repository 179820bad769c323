// The modulator's sequence for the frac bench: modulus and phase after every clk edge, in hex
`timescale 1ns / 1ps

module illoc_mash_frac_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        run = 1'b0;
    logic [3:0]  n_int = 4'd8;
    logic [15:0] fraction = '0;
    logic [3:0]  modulus;
    logic [3:0]  phase;

    int          words;
    int          cycles;
    int          value;
    int          out;
    string       path;
    string       key;

    illoc_mash dut (.*);

    always #2 clk = ~clk;

    // Each word starts from reset and is held four edges before run rises, by which time the
    // modulus must follow n_int. A line holds 64 edges of two hex digits, the modulus and then the phase.
    initial begin
        if (!$value$plusargs("words=%d", words)) words = 0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
        if (!$value$plusargs("out=%s", path)) path = "mash_sequence.txt";
        out = $fopen(path, "w");
        for (int i = 0; i < words; i++) begin
            key = $sformatf("n%0d=%%d", i);
            if (!$value$plusargs(key, value)) $fatal(1, "no n%0d", i);
            n_int = 4'(value);
            key = $sformatf("f%0d=%%d", i);
            if (!$value$plusargs(key, value)) $fatal(1, "no f%0d", i);
            fraction = 16'(value);
            run = 1'b0;
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            repeat (4) @(negedge clk);
            if (modulus !== n_int || phase !== 4'd0)
                $fatal(1, "idle: modulus %0d, phase %0d with run low", modulus, phase);
            run = 1'b1;
            $fwrite(out, "word %0d %0d\n", n_int, fraction);
            for (int k = 0; k < cycles; k++) begin
                @(negedge clk);
                $fwrite(out, "%h%h", modulus, phase);
                if (k % 64 == 63 || k == cycles - 1) $fwrite(out, "\n");
            end
        end
        $fwrite(out, "done %0d %0d\n", words, cycles);
        $fclose(out);
        $finish;
    end

endmodule
