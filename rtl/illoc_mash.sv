// MASH 1-1 on the divide ratio in tenths of a VCO period
//
// Each fb cycle gives a length y = 10 N_int + floor(10 F / 2^16) + c1 + c2 - c2 of the cycle
// before, split into the divider's modulus (y div 10) and a move of the phase pointer by y mod 10
// tenths. To meet a 5 ns fb period the two 16-bit adds never chain: the first accumulator runs
// one cycle ahead of the second, and the word is registered before either reads it. The word
// must therefore be held for two clk edges before run rises, and a change while running reaches
// the modulus on the third edge after it, from then on exactly as the reference model with the
// new word.
module illoc_mash (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [3:0]  n_int,
    input  logic [15:0] fraction,
    output logic [3:0]  modulus,
    output logic [3:0]  phase
);

    logic [19:0]        scaled;
    logic [3:0]         word_int;
    logic [3:0]         word_tenth;
    logic [15:0]        word_rest;

    logic [15:0]        first;
    logic               carry1;
    logic [3:0]         first_int;
    logic [3:0]         first_tenth;

    logic [15:0]        second;
    logic               carry2_before;
    logic [3:0]         pointer;

    logic [16:0]        first_sum;
    logic [16:0]        second_sum;
    logic signed [4:0]  tenths;
    logic [3:0]         move;
    logic [3:0]         modulus_next;
    logic [4:0]         pointer_sum;

    // word in tenths
    assign scaled = {1'b0, fraction, 3'b000} + {3'b000, fraction, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_int   <= 4'd8;
            word_tenth <= '0;
            word_rest  <= '0;
        end else begin
            word_int   <= n_int;
            word_tenth <= scaled[19:16];
            word_rest  <= scaled[15:0];
        end
    end

    // first accumulator, one cycle ahead
    assign first_sum = {1'b0, first} + {1'b0, word_rest};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first       <= '0;
            carry1      <= 1'b0;
            first_int   <= 4'd8;
            first_tenth <= '0;
        end else begin
            first       <= run ? first_sum[15:0] : word_rest;
            carry1      <= run ? first_sum[16] : 1'b0;
            first_int   <= word_int;
            first_tenth <= word_tenth;
        end
    end

    // second accumulator and the cycle's length
    assign second_sum = {1'b0, second} + {1'b0, first};
    assign tenths     = $signed({1'b0, first_tenth}) + $signed({4'b0, carry1})
                      + $signed({4'b0, second_sum[16]}) - $signed({4'b0, carry2_before});

    always_comb begin
        if (tenths < 0) begin
            modulus_next = first_int - 4'd1;
            move         = 4'(tenths + 5'sd10);
        end else if (tenths > 5'sd9) begin
            modulus_next = first_int + 4'd1;
            move         = 4'(tenths - 5'sd10);
        end else begin
            modulus_next = first_int;
            move         = 4'(tenths);
        end
    end

    assign pointer_sum = {1'b0, pointer} + {1'b0, move};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second        <= '0;
            carry2_before <= 1'b0;
            pointer       <= '0;
            phase         <= '0;
            modulus       <= 4'd8;
        end else if (!run) begin
            second        <= '0;
            carry2_before <= 1'b0;
            pointer       <= '0;
            phase         <= '0;
            modulus       <= n_int;
        end else begin
            second        <= second_sum[15:0];
            carry2_before <= second_sum[16];
            pointer       <= pointer_sum >= 5'd10 ? 4'(pointer_sum - 5'd10) : pointer_sum[3:0];
            phase         <= pointer;
            modulus       <= modulus_next;
        end
    end

endmodule
