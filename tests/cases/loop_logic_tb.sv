// -----------------------------------------------------------------------------
// loop_logic_tb.sv    Drives the co-simulation wrapper like the SPICE deck
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module loop_logic_tb;

    logic        clk_logic = 1'b0;
    logic        reset_n   = 1'b1;
    wire  [23:0] words;
    integer      reset_low_ns = 0;
    integer      stop_at_ns   = -1;
    integer      end_ns       = 100;

    loop_logic dut (.ctrl({reset_n, clk_logic}), .words(words));

    // first rising edge at 2 ns, like the check deck
    initial begin
        #2;
        forever begin
            clk_logic = 1'b1;
            #4 clk_logic = 1'b0;
            #4;
        end
    end

    // -------------------------------------------------------------------------
    // Reset pattern
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("reset_low_ns=%d", reset_low_ns));
        void'($value$plusargs("stop_at_ns=%d", stop_at_ns));
        void'($value$plusargs("end_ns=%d", end_ns));
        if (reset_low_ns > 0) begin
            reset_n = 1'b0;
            #(reset_low_ns) reset_n = 1'b1;
        end
        if (stop_at_ns > reset_low_ns) begin
            #(stop_at_ns - reset_low_ns) reset_n = 1'b0;
            #3 reset_n = 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Trace of every word change and of each clock edge
    // -------------------------------------------------------------------------

    always @(words)
        $display("change %0t a %b b %b", $realtime, words[23:12], words[11:0]);

    always @(posedge clk_logic)
        $display("edge %0t", $realtime);

    initial begin
        #1 $display("sample %0t a %b b %b", $realtime, words[23:12], words[11:0]);
        #(end_ns - 1) $finish;
    end

endmodule
