// -----------------------------------------------------------------------------
// registers.sv    Control register file on a synchronous port
// -----------------------------------------------------------------------------

module registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [23:0] reg_wdata,
    output logic [23:0] reg_rdata,

    output logic [20:0] freq_word,
    output logic [1:0]  mode,
    output logic        enable,
    output logic        band_override,
    output logic [3:0]  band_forced,
    output logic        channel_write,
    output logic        gain_write,
    output logic [17:0] gain_written,
    output logic        trim_write,
    output logic [5:0]  trim_written,
    output logic        status_clear,

    input  logic [17:0] gain_word,
    input  logic signed [12:0] bow_word,
    input  logic [5:0]  trim,
    input  logic        lock,
    input  logic        cal_fault,
    input  logic        ref_lost_sticky,
    input  logic        freq_error,
    input  logic [3:0]  band,
    input  logic [2:0]  state,
    input  logic        loss_of_lock
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------

    localparam logic [2:0] ADDRESS_FREQ   = 3'd0;
    localparam logic [2:0] ADDRESS_MODE   = 3'd1;
    localparam logic [2:0] ADDRESS_BAND   = 3'd2;     // bank code, bits at 1 lower the frequency
    localparam logic [2:0] ADDRESS_GAIN   = 3'd3;
    localparam logic [2:0] ADDRESS_TRIM   = 3'd4;
    localparam logic [2:0] ADDRESS_STATUS = 3'd5;
    localparam logic [2:0] ADDRESS_LOSSES = 3'd6;
    localparam logic [2:0] ADDRESS_BOW    = 3'd7;

    localparam logic [20:0] FREQ_RESET = 21'd917504;    // P = 14.0
    localparam logic [1:0]  MODE_FRACTIONAL = 2'd1;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------

    logic [7:0] loss_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            freq_word     <= FREQ_RESET;
            mode          <= MODE_FRACTIONAL;
            enable        <= 1'b0;
            band_override <= 1'b0;
            band_forced   <= '0;
            channel_write <= 1'b0;
            gain_write    <= 1'b0;
            trim_write    <= 1'b0;
            status_clear  <= 1'b0;
            loss_count    <= '0;
        end else begin
            channel_write <= reg_write && (reg_address == ADDRESS_FREQ || reg_address == ADDRESS_MODE);
            gain_write    <= reg_write && reg_address == ADDRESS_GAIN;
            trim_write    <= reg_write && reg_address == ADDRESS_TRIM;
            status_clear  <= reg_write && reg_address == ADDRESS_STATUS;

            if (reg_write) begin
                case (reg_address)
                    ADDRESS_FREQ: freq_word <= reg_wdata[20:0];
                    ADDRESS_MODE: {enable, mode} <= reg_wdata[2:0];
                    ADDRESS_BAND: {band_override, band_forced} <= reg_wdata[4:0];
                    default: ;
                endcase
            end

            if (reg_write && reg_address == ADDRESS_LOSSES)
                loss_count <= '0;
            else if (loss_of_lock && loss_count != 8'hFF)
                loss_count <= loss_count + 8'd1;
        end
    end

    // The gain and trim live in the calibration, which loads the written
    // value on the clock after the write

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_written <= '0;
            trim_written <= '0;
        end else if (reg_write) begin
            if (reg_address == ADDRESS_GAIN) gain_written <= reg_wdata[17:0];
            if (reg_address == ADDRESS_TRIM) trim_written <= reg_wdata[5:0];
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_address)
                ADDRESS_FREQ:   reg_rdata <= {3'd0, freq_word};
                ADDRESS_MODE:   reg_rdata <= {21'd0, enable, mode};
                ADDRESS_BAND:   reg_rdata <= {19'd0, band_override, band_forced};
                ADDRESS_GAIN:   reg_rdata <= {6'd0, gain_word};
                ADDRESS_TRIM:   reg_rdata <= {18'd0, trim};
                ADDRESS_STATUS: reg_rdata <= {13'd0, state, band, freq_error, ref_lost_sticky,
                                              cal_fault, lock};
                ADDRESS_LOSSES: reg_rdata <= {16'd0, loss_count};
                ADDRESS_BOW:    reg_rdata <= 24'(bow_word);
            endcase
        end
    end

endmodule
