// Fractional word register: each word written, then the refused bit and the word in force read
`timescale 1ns / 1ps

module illoc_word_tb;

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
    logic       cal;
    logic [2:0] cs;
    logic       oe;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic       warn;

    localparam int FRACTIONS = 12;
    localparam logic [FRACTIONS*16-1:0] FRACTION = {16'hFFFF, 16'hFFFE, 16'hFD71, 16'hCCCD,
        16'h8001, 16'h8000, 16'h199B, 16'h199A, 16'h1999, 16'h0100, 16'h0001, 16'h0000};

    illoc_ctrl dut (.*);

    always #10 clk_ref = ~clk_ref;

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        addr  = address;
        wdata = data;
        we    = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [7:0] data);
        addr = address;
        #1 data = rdata;
    endtask

    initial begin
        logic [7:0] status;
        logic [7:0] n_int;
        logic [7:0] low;
        logic [7:0] high;

        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        for (int n = 0; n < 16; n++) begin
            for (int i = 0; i < FRACTIONS; i++) begin
                write(4'd11, 8'(n));
                write(4'd12, FRACTION[i*16 +: 8]);
                write(4'd13, FRACTION[i*16+8 +: 8]);
                @(negedge clk_ref);
                read(4'd10, status);
                read(4'd11, n_int);
                read(4'd12, low);
                read(4'd13, high);
                $display("word %0d %0d refused %0d reads %0d %0d", n, FRACTION[i*16 +: 16], status[1], n_int,
                         {high, low});
            end
        end
        $display("word test: done");
        $finish;
    end

endmodule
