// -----------------------------------------------------------------------------
// pump_trim_tb.sv    Bank bits and pump trim of control at each code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_trim_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        reg_write = 1'b0;
    logic [2:0]  reg_address = '0;
    logic [23:0] reg_wdata = '0;
    logic [23:0] reg_rdata;
    logic [23:0] words;
    logic [14:0] band_code;
    logic [2:0]  icp_trim;
    logic [5:0]  trim;
    logic        dtc_bypass, preset, bias_enable, lock, cal_fault;

    control dut (
        .clk (clk), .rst_n (rst_n),
        .reg_write (reg_write), .reg_address (reg_address), .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .gray (3'd0), .signs (2'd0), .ref_lost (1'b0),
        .vtune_low (1'b0), .vtune_high (1'b0), .vtune_above_mid (1'b0),
        .words (words), .band_code (band_code), .icp_trim (icp_trim), .trim (trim),
        .dtc_bypass (dtc_bypass), .preset (preset), .bias_enable (bias_enable),
        .lock (lock), .cal_fault (cal_fault)
    );

    always #4 clk = ~clk;

    task automatic write(input logic [2:0] address, input logic [23:0] value);
        @(negedge clk);
        reg_write   = 1'b1;
        reg_address = address;
        reg_wdata   = value;
        @(negedge clk);
        reg_write   = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Each code through the band override
    // -------------------------------------------------------------------------

    initial begin
        for (int code = 0; code < 16; code++) begin
            rst_n = 1'b0;
            #20 rst_n = 1'b1;
            write(3'd2, 24'(16 + code));        // override and forced code
            write(3'd1, 24'd5);                 // enable, fractional
            repeat (160) @(negedge clk);
            reg_address = 3'd5;
            repeat (2) @(negedge clk);
            $display("code %0d band_code %0d icp_trim %0d status_band %0d state %0d",
                     code, band_code, icp_trim, reg_rdata[7:4], reg_rdata[10:8]);
        end
        $finish;
    end

endmodule
