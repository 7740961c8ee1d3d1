// -----------------------------------------------------------------------------
// accumulator_tb.sv    Plusarg-driven testbench printing the word pairs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module accumulator_tb;

    logic        clk          = 1'b0;
    logic        rst_n;
    logic        run          = 1'b0;
    logic        integer_mode = 1'b0;
    logic        freq_write   = 1'b0;
    logic [20:0] freq_word    = '0;
    logic [17:0] gain_word    = '0;
    logic signed [12:0] bow_word = '0;
    logic [11:0] word_a;
    logic [11:0] word_b;
    logic [1:0]  class_a;
    logic [1:0]  class_b;
    logic        busy;
    logic        freq_error;

    integer freq_arg;
    integer gain_arg;
    integer bow_arg      = 0;
    integer integer_arg  = 0;
    integer hold_clocks  = 4;
    integer run_clocks   = 16;
    integer rewrite_arg  = -1;
    integer rewrite_at   = -1;
    integer reset_at     = -1;
    integer stop_clocks  = 2;
    integer change_at    = -1;
    integer gain_change;
    integer bow_change;
    integer clock_index  = 0;
    integer run_index;

    accumulator dut (.*);

    always #4 clk = ~clk;

    // -------------------------------------------------------------------------
    // Trace after every rising edge
    // -------------------------------------------------------------------------

    task automatic trace(input string phase);
        $display("%s %0d busy %b error %b a %b b %b class %b %b", phase, clock_index, busy,
                 freq_error, word_a, word_b, class_a, class_b);
    endtask

    task automatic tick(input string phase);
        @(posedge clk);
        #1;
        clock_index = clock_index + 1;
        trace(phase);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("freq_word=%d", freq_arg) ||
            !$value$plusargs("gain_word=%d", gain_arg)) begin
            $display("tb error: +freq_word and +gain_word are required");
            $finish;
        end
        void'($value$plusargs("integer_mode=%d", integer_arg));
        void'($value$plusargs("bow_word=%d", bow_arg));
        void'($value$plusargs("hold_clocks=%d", hold_clocks));
        void'($value$plusargs("run_clocks=%d", run_clocks));
        void'($value$plusargs("rewrite_word=%d", rewrite_arg));
        void'($value$plusargs("rewrite_at=%d", rewrite_at));
        void'($value$plusargs("reset_at=%d", reset_at));
        void'($value$plusargs("stop_clocks=%d", stop_clocks));
        void'($value$plusargs("change_at=%d", change_at));
        gain_change = gain_arg;
        bow_change  = bow_arg;
        void'($value$plusargs("gain_change=%d", gain_change));
        void'($value$plusargs("bow_change=%d", bow_change));

        gain_word    = 18'(gain_arg);
        bow_word     = 13'(bow_arg);
        integer_mode = integer_arg != 0;

        // reset before any clock edge, released away from the edge
        #1 rst_n = 1'b0;
        #1 trace("reset");
        #5 rst_n = 1'b1;

        // frequency write and reciprocal
        @(negedge clk);
        freq_word  = 21'(freq_arg);
        freq_write = 1'b1;
        @(negedge clk);
        freq_write = 1'b0;
        while (busy) tick("busy");

        // held from residue 0
        repeat (hold_clocks) tick("hold");

        // running
        @(negedge clk);
        run = 1'b1;
        for (run_index = 0; run_index < run_clocks; run_index = run_index + 1) begin
            if (run_index == change_at) begin
                gain_word = 18'(gain_change);
                bow_word  = 13'(bow_change);
            end
            if (run_index == rewrite_at) begin
                freq_word  = 21'(rewrite_arg);
                freq_write = 1'b1;
                tick("write");
                freq_write = 1'b0;
            end else if (run_index == reset_at) begin
                run = 1'b0;
                repeat (stop_clocks) tick("stop");
                run = 1'b1;
            end else begin
                tick("run");
            end
        end
        $finish;
    end

endmodule
