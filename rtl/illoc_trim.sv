// Pump code and filter trim from the local gain count
module illoc_trim (
    input  logic signed [12:0] dc,
    input  logic [7:0]         divide_n,
    output logic               dead,
    output logic [2:0]         k,
    output logic [1:0]         rt
);

`include "illoc_trim_table.svh"

    if (TRIM_BINS < 4 || TRIM_BINS > 64) begin : table_size_check
        $error("illoc_trim: TRIM_BINS must lie between 4 and 64");
    end

    logic signed [22:0] scaled_gain;

    function automatic logic signed [22:0] edge_times_n(input int bin, input logic [7:0] n);
        return $signed({3'b000, 20'(TRIM_EDGE[bin*12 +: 12]) * 20'(n)});
    endfunction

    // Bin i holds dc * 8 / N >= TRIM_EDGE[i] / 4, compared as 512 dc >= TRIM_EDGE[i] 16 N with N
    // in sixteenths (divide_n).
    assign scaled_gain = {dc[12], dc, 9'd0};
    assign dead        = scaled_gain < edge_times_n(0, divide_n);

    always_comb begin
        k  = TRIM_K[2:0];
        rt = TRIM_RT[1:0];
        for (int i = 1; i < TRIM_BINS; i++) begin
            if (scaled_gain >= edge_times_n(i, divide_n)) begin
                k  = TRIM_K[i*3 +: 3];
                rt = TRIM_RT[i*2 +: 2];
            end
        end
    end

endmodule
