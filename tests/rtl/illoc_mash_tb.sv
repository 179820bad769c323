// Modulator stepped from a word list; one line a clk edge for the model to compare
`timescale 1ns / 1ps

module illoc_mash_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        run = 1'b0;
    logic [3:0]  n_int = 4'd8;
    logic [15:0] fraction = '0;
    logic [3:0]  modulus;
    logic [3:0]  phase;

    int          words;
    int          cycles;
    int          word_n[0:15];
    int          word_f[0:15];
    int          value;
    string       key;

    illoc_mash dut (.*);

    always #5 clk = ~clk;

    // Each word runs from reset state, set two edges ahead of run; its cycles are printed after
    // every edge with run high
    initial begin
        if (!$value$plusargs("words=%d", words)) words = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 100;
        for (int i = 0; i < words; i++) begin
            key = $sformatf("n%0d=%%d", i);
            void'($value$plusargs(key, value));
            word_n[i] = value;
            key = $sformatf("f%0d=%%d", i);
            void'($value$plusargs(key, value));
            word_f[i] = value;
        end
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        for (int i = 0; i < words; i++) begin
            @(negedge clk);
            run      = 1'b0;
            n_int    = 4'(word_n[i]);
            fraction = 16'(word_f[i]);
            @(negedge clk);
            if (modulus !== n_int || phase !== 4'd0) $display("idle %0d %0d", modulus, phase);
            @(negedge clk);
            run = 1'b1;
            $display("word %0d %0d", word_n[i], word_f[i]);
            for (int k = 0; k < cycles; k++) begin
                @(negedge clk);
                $display("%0d %0d", modulus, phase);
            end
        end
        $display("mash test: done");
        $finish;
    end

endmodule
