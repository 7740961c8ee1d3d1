// -----------------------------------------------------------------------------
// loop_logic.sv    Accumulator wrapper for the ngspice d_cosim loop
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module loop_logic (
    input  wire [1:0]  ctrl,
    output wire [23:0] words
);

    wire clk_logic = ctrl[0];
    wire reset_n   = ctrl[1];

    // -------------------------------------------------------------------------
    // Configuration from plusargs
    // -------------------------------------------------------------------------

    integer      freq_arg;
    integer      gain_arg;
    integer      bow_arg;
    integer      integer_arg;
    logic [20:0] freq_word;
    logic [17:0] gain_word;
    logic signed [12:0] bow_word;
    logic        integer_mode;
    logic [11:0] word_a;
    logic [11:0] word_b;
    logic [1:0]  class_a;
    logic [1:0]  class_b;
    logic        busy;
    logic        freq_error;

    initial begin
        integer_arg = 0;
        bow_arg     = 0;
        if (!$value$plusargs("freq_word=%d", freq_arg)) begin
            $display("loop_logic error: +freq_word missing");
            $finish;
        end
        if (!$value$plusargs("gain_word=%d", gain_arg)) begin
            $display("loop_logic error: +gain_word missing");
            $finish;
        end
        void'($value$plusargs("integer_mode=%d", integer_arg));
        void'($value$plusargs("bow_word=%d", bow_arg));
        if (freq_arg < 0 || freq_arg > 2097151) begin
            $display("loop_logic error: +freq_word %0d outside 0..2097151", freq_arg);
            $finish;
        end
        if (gain_arg <= 0 || gain_arg > 262143) begin
            $display("loop_logic error: +gain_word %0d outside 1..262143", gain_arg);
            $finish;
        end
        if (bow_arg < -4095 || bow_arg > 4095) begin
            $display("loop_logic error: +bow_word %0d outside -4095..4095", bow_arg);
            $finish;
        end
        freq_word    = 21'(freq_arg);
        bow_word     = 13'(bow_arg);
        gain_word    = 18'(gain_arg);
        integer_mode = integer_arg != 0;
    end

    // -------------------------------------------------------------------------
    // Configuration phase before the first SPICE step
    // -------------------------------------------------------------------------

    // The chip writes P long before the loop runs. Here the write and the
    // reciprocal are replayed on a 2 fs clock at the start of the run, so the
    // words hold steps 1 and 2 from residue 0 before the first divider edge.
    // clk_logic takes over only while it is low, to avoid a false edge.
    logic preload     = 1'b1;
    logic preload_clk = 1'b0;
    logic chip_rst_n  = 1'b0;
    logic freq_write  = 1'b0;

    task automatic preload_pulse;
        #0.000001 preload_clk = 1'b1;
        #0.000001 preload_clk = 1'b0;
    endtask

    initial begin
        #0.000001 chip_rst_n = 1'b1;
        freq_write = 1'b1;
        preload_pulse();
        freq_write = 1'b0;
        repeat (32) preload_pulse();
        if (freq_error) begin
            $display("loop_logic error: +freq_word %0d outside 13.7..14.3 x 65536", freq_arg);
            $finish;
        end
        wait (clk_logic === 1'b0);
        preload = 1'b0;
    end

    wire logic_clk = preload ? preload_clk : clk_logic;

    // -------------------------------------------------------------------------
    // Run synchronizer
    // -------------------------------------------------------------------------

    logic [1:0] run_sync;
    wire        run_clear_n = reset_n & chip_rst_n;

    always_ff @(posedge logic_clk or negedge run_clear_n) begin
        if (!run_clear_n) run_sync <= 2'b00;
        else              run_sync <= {run_sync[0], 1'b1};
    end

    // -------------------------------------------------------------------------
    // Accumulator
    // -------------------------------------------------------------------------

    accumulator accumulator (
        .clk          (logic_clk),
        .rst_n        (chip_rst_n),
        .run          (run_sync[1] & ~preload),
        .integer_mode (integer_mode),
        .freq_write   (freq_write),
        .freq_word    (freq_word),
        .gain_word    (gain_word),
        .bow_word     (bow_word),
        .word_a       (word_a),
        .word_b       (word_b),
        .class_a      (class_a),
        .class_b      (class_b),
        .busy         (busy),
        .freq_error   (freq_error)
    );

    assign words = {word_a, word_b};

endmodule
