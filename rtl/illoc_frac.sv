// Fractional divider control: the word's crossing into fb, the modulator and the divider's m and ph
//
// The word in force crosses from clk_ref by a double buffer. A shadow copy is held while a toggle
// request goes through two fb flops, the fb side loads it and toggles its acknowledge back through
// two clk_ref flops, and only then may the shadow take the next word. run crosses on its own
// synchroniser, and the caller raises it only once the fb side holds the word in force. While the
// modulator is stopped, m comes straight from the caller's integer modulus register in the
// reference domain, as s reached the divider before, so the integer mode keeps its timing.
module illoc_frac (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [3:0]  word_int,
    input  logic [15:0] word_fraction,
    input  logic        run,
    input  logic [3:0]  integer_m,
    output logic        pending,
    output logic [3:0]  m,
    output logic [3:0]  ph
);

    // Reference side
    logic [19:0] shadow;
    logic        request;
    logic [1:0]  acknowledge_sync;

    // fb side
    logic [1:0]  fb_reset;
    logic        fb_rst_n;
    logic [1:0]  request_sync;
    logic        acknowledge;
    logic [19:0] fb_word;
    logic [1:0]  run_sync;
    logic        fractional;
    logic [3:0]  modulus;

    // Double buffer, reference side
    // The shadow only changes with request equal to the acknowledge, so it is still while the fb
    // side loads it.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            shadow           <= {4'd12, 16'd0};
            request          <= 1'b0;
            acknowledge_sync <= '0;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            if (request == acknowledge_sync[1] && shadow != {word_int, word_fraction}) begin
                shadow  <= {word_int, word_fraction};
                request <= !request;
            end
        end
    end

    assign pending = request != acknowledge_sync[1] || shadow != {word_int, word_fraction};

    // fb domain reset release
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) fb_reset <= 2'b00;
        else        fb_reset <= {fb_reset[0], 1'b1};
    end

    assign fb_rst_n = fb_reset[1];

    // Double buffer, fb side, and run
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
            fb_word      <= {4'd12, 16'd0};
            run_sync     <= '0;
            fractional   <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != acknowledge) begin
                fb_word     <= shadow;
                acknowledge <= request_sync[1];
            end
            run_sync   <= {run_sync[0], run};
            fractional <= run_sync[1];
        end
    end

    // Modulator
    illoc_mash mash (
        .clk      (fb),
        .rst_n    (fb_rst_n),
        .run      (run_sync[1]),
        .n_int    (fb_word[19:16]),
        .fraction (fb_word[15:0]),
        .modulus  (modulus),
        .phase    (ph)
    );

    // fractional and the modulator's outputs change on the same fb edge
    assign m = fractional ? modulus : integer_m;

endmodule
