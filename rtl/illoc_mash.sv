// MASH 1-1 on the divide ratio in tenths of a VCO period
//
// Each fb cycle gives a length y = 10 N_int + floor(10 F / 2^16) + c1 + c2 - c2 of the cycle
// before, split into the divider's modulus (y div 10) and a move of the phase pointer by y mod 10
// tenths. To meet a 5 ns fb period each 16-bit accumulator is cut into two 8-bit slices, the high
// slice a cycle behind the low one, so the first accumulator's low slice runs three cycles ahead of
// the output. While run is low the slices are preset to the state the first three cycles would
// leave. The word must be held for two clk edges before run rises, and a change while running
// reaches the modulus on the fifth edge after it, from then on exactly as the reference model
// with the new word.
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
    logic [7:0]         rest_high;
    logic [2:0][3:0]    int_delay;
    logic [2:0][3:0]    tenth_delay;

    logic [7:0]         first_low;
    logic               first_low_carry;
    logic [7:0]         first_high;
    logic               carry1;
    logic               carry1_delay;
    logic [7:0]         second_low;
    logic               second_low_carry;
    logic [7:0]         second_high;
    logic               carry2;
    logic               carry2_before;
    logic [3:0]         pointer;

    logic [8:0]         preset;
    logic [8:0]         first_low_sum;
    logic [8:0]         first_high_sum;
    logic [8:0]         second_low_sum;
    logic [8:0]         second_high_sum;
    logic signed [4:0]  tenths;
    logic [3:0]         move;
    logic [3:0]         modulus_next;
    logic [4:0]         pointer_sum;

    // word in tenths
    assign scaled = {1'b0, fraction, 3'b000} + {3'b000, fraction, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_int    <= 4'd8;
            word_tenth  <= '0;
            word_rest   <= '0;
            rest_high   <= '0;
            int_delay   <= {3{4'd8}};
            tenth_delay <= '0;
        end else begin
            word_int   <= n_int;
            word_tenth <= scaled[19:16];
            word_rest  <= scaled[15:0];
            rest_high  <= word_rest[15:8];
            if (run) begin
                int_delay   <= {int_delay[1:0], word_int};
                tenth_delay <= {tenth_delay[1:0], word_tenth};
            end else begin
                int_delay   <= {3{word_int}};
                tenth_delay <= {3{word_tenth}};
            end
        end
    end

    // Slices
    // The low slices carry into the high ones a cycle later, so every high slice works on the
    // step before its low slice's.
    assign preset          = {1'b0, word_rest[6:0], 1'b0} + {1'b0, word_rest[7:0]};
    assign first_low_sum   = {1'b0, first_low} + {1'b0, word_rest[7:0]};
    assign first_high_sum  = {1'b0, first_high} + {1'b0, rest_high} + {8'd0, first_low_carry};
    assign second_low_sum  = {1'b0, second_low} + {1'b0, first_low};
    assign second_high_sum = {1'b0, second_high} + {1'b0, first_high} + {8'd0, second_low_carry};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first_low        <= '0;
            first_low_carry  <= 1'b0;
            first_high       <= '0;
            carry1           <= 1'b0;
            carry1_delay     <= 1'b0;
            second_low       <= '0;
            second_low_carry <= 1'b0;
            second_high      <= '0;
            carry2           <= 1'b0;
        end else if (!run) begin
            // cycles 1 to 3 from reset state: 3 R low, 2 R high and R high
            first_low        <= preset[7:0];
            first_low_carry  <= preset[8];
            first_high       <= word_rest[14:7];
            carry1           <= word_rest[15];
            carry1_delay     <= 1'b0;
            second_low       <= preset[7:0];
            second_low_carry <= preset[8];
            second_high      <= word_rest[15:8];
            carry2           <= 1'b0;
        end else begin
            {first_low_carry, first_low}   <= first_low_sum;
            {carry1, first_high}           <= first_high_sum;
            carry1_delay                   <= carry1;
            {second_low_carry, second_low} <= second_low_sum;
            {carry2, second_high}          <= second_high_sum;
        end
    end

    // The cycle's length
    assign tenths = $signed({1'b0, tenth_delay[2]}) + $signed({4'b0, carry1_delay})
                  + $signed({4'b0, carry2}) - $signed({4'b0, carry2_before});

    always_comb begin
        if (tenths < 0) begin
            modulus_next = int_delay[2] - 4'd1;
            move         = 4'(tenths + 5'sd10);
        end else if (tenths > 5'sd9) begin
            modulus_next = int_delay[2] + 4'd1;
            move         = 4'(tenths - 5'sd10);
        end else begin
            modulus_next = int_delay[2];
            move         = 4'(tenths);
        end
    end

    assign pointer_sum = {1'b0, pointer} + {1'b0, move};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carry2_before <= 1'b0;
            pointer       <= '0;
            phase         <= '0;
            modulus       <= 4'd8;
        end else if (!run) begin
            carry2_before <= 1'b0;
            pointer       <= '0;
            phase         <= '0;
            modulus       <= n_int;
        end else begin
            carry2_before <= carry2;
            pointer       <= pointer_sum >= 5'd10 ? 4'(pointer_sum - 5'd10) : pointer_sum[3:0];
            phase         <= pointer;
            modulus       <= modulus_next;
        end
    end

endmodule
