// Divider edge counter, Gray-coded across into the reference domain
module illoc_fb_counter (
    input  logic        fb,
    input  logic        clk_ref,
    input  logic        rst_n,
    output logic [11:0] count
);

    logic [1:0]  fb_reset;
    logic        fb_rst_n;
    logic [11:0] fb_binary;
    logic [11:0] fb_binary_next;
    logic [11:0] fb_gray;
    logic [11:0] gray_meta;
    logic [11:0] gray_sync;

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        for (int i = 0; i < 12; i++) gray_to_binary[i] = ^(gray >> i);
    endfunction

    // fb domain reset release
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) fb_reset <= 2'b00;
        else        fb_reset <= {fb_reset[0], 1'b1};
    end

    assign fb_rst_n = fb_reset[1];

    // Gray counter
    assign fb_binary_next = fb_binary + 12'd1;

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // Sampled on the falling edge because in lock fb edges sit next to the reference's rising
    // edges.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // Only the conversion gets the half period. Everything that reads the count starts from this
    // rising-edge register and has a whole period.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= gray_to_binary(gray_sync);
    end

endmodule
