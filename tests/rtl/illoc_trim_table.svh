// Trim table stand-in for the logic testbenches
localparam int TRIM_BINS = 10;
localparam logic [TRIM_BINS*12-1:0] TRIM_EDGE = {12'd452, 12'd340, 12'd256, 12'd192, 12'd144, 12'd108, 12'd80, 12'd60, 12'd44, 12'd32};   // bin 0 in the low bits; 4 x the bin's lowest x = dc*8/N
localparam logic [TRIM_BINS*3-1:0]  TRIM_K    = {3'd0, 3'd1, 3'd1, 3'd2, 3'd2, 3'd3, 3'd4, 3'd5, 3'd6, 3'd7};
localparam logic [TRIM_BINS*2-1:0]  TRIM_RT   = {2'd0, 2'd1, 2'd0, 2'd2, 2'd1, 2'd1, 2'd2, 2'd1, 2'd2, 2'd3};
