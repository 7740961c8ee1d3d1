// -----------------------------------------------------------------------------
// sequencer.sv    Start-up, acquisition and lock states
// -----------------------------------------------------------------------------

module sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic [1:0]  mode,
    input  logic [20:0] freq_word,
    input  logic        channel_write,
    input  logic        band_override,
    input  logic [3:0]  band_forced,

    input  logic [2:0]  edges,
    input  logic        vtune_low,
    input  logic        vtune_high,
    input  logic        vtune_above_mid,
    input  logic        accumulator_busy,
    input  logic        search_done,
    input  logic [3:0]  search_band,
    input  logic        cal_done,
    input  logic        cal_fault,
    input  logic        locked,
    input  logic        loss_of_lock,
    input  logic        ref_loss_event,

    output logic [2:0]  state,
    output logic        bias_enable,
    output logic        preset,
    output logic        accumulator_run,
    output logic        integer_mode,
    output logic        freq_write,
    output logic [20:0] freq_target,
    output logic [3:0]  band,
    output logic        search_start,
    output logic        cal_start,
    output logic        offset_run,
    output logic        lms_allowed,
    output logic        track,
    output logic        post_wrap_only,
    output logic        lock_enable,
    output logic        ref_loss_ack
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [2:0] S_RESET     = 3'd0;
    localparam logic [2:0] S_BIAS      = 3'd1;
    localparam logic [2:0] S_BAND      = 3'd2;
    localparam logic [2:0] S_ACQUIRE   = 3'd3;
    localparam logic [2:0] S_CALIBRATE = 3'd4;
    localparam logic [2:0] S_LOCKED    = 3'd5;

    localparam logic [1:0] MODE_INTEGER    = 2'd0;
    localparam logic [1:0] MODE_FRACTIONAL = 2'd1;

    localparam logic [20:0] FREQ_14       = 21'd917504;
    localparam logic [20:0] NEAR_INTEGER  = 21'd1024;     // 1/64
    localparam logic [20:0] TRAINING_STEP = 21'd4096;     // 1/16

    localparam int BIAS_CLOCKS    = 125;                  // 1 us
    localparam int SETTLED_CLOCKS = 64;
    localparam int ACQUIRE_LIMIT  = 1024;
    localparam int WINDOW_CLOCKS  = 16;

    // -------------------------------------------------------------------------
    // Channel
    // -------------------------------------------------------------------------

    logic near_integer;
    logic fractional;

    assign fractional   = mode == MODE_FRACTIONAL;
    assign near_integer = fractional && (freq_word >= FREQ_14 ? freq_word - FREQ_14
                                                               : FREQ_14 - freq_word) <= NEAR_INTEGER;
    assign integer_mode = mode == MODE_INTEGER;
    assign lms_allowed  = fractional;

    // -------------------------------------------------------------------------
    // State register
    // -------------------------------------------------------------------------

    logic [10:0] clocks;
    logic [6:0]  settled;
    logic [4:0]  window_clocks;
    logic        searching;
    logic        training;
    logic        moving;
    logic        cal_running;
    logic        ref_event_seen;
    logic [3:0]  band_held;

    assign band = searching ? search_band : band_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_RESET;
            clocks         <= '0;
            settled        <= '0;
            window_clocks  <= '0;
            searching      <= 1'b0;
            training       <= 1'b0;
            moving         <= 1'b0;
            cal_running    <= 1'b0;
            ref_event_seen <= 1'b0;
            band_held      <= '0;
            freq_write     <= 1'b0;
            freq_target    <= FREQ_14;
            search_start   <= 1'b0;
            cal_start      <= 1'b0;
            ref_loss_ack   <= 1'b0;
        end else begin
            freq_write     <= 1'b0;
            search_start   <= 1'b0;
            cal_start      <= 1'b0;
            ref_loss_ack   <= ref_loss_event;
            ref_event_seen <= ref_loss_event;

            if (!enable) begin
                state       <= S_RESET;
                searching   <= 1'b0;
                training    <= 1'b0;
                moving      <= 1'b0;
                cal_running <= 1'b0;
            end else if (state == S_RESET || state == S_BIAS || channel_write
                         || (ref_loss_event && !ref_event_seen)) begin

                // -------------------------------------------------------------
                // Start, new channel or returning reference
                // -------------------------------------------------------------

                if (state == S_RESET || channel_write) begin
                    freq_write  <= 1'b1;
                    freq_target <= freq_word;
                    training    <= 1'b0;
                end
                moving      <= 1'b0;
                cal_running <= 1'b0;
                searching   <= 1'b0;

                if (state == S_RESET) begin
                    state  <= S_BIAS;
                    clocks <= '0;
                end else if (state == S_BIAS && !channel_write) begin
                    clocks <= clocks + 11'd1;
                    if (clocks == 11'(BIAS_CLOCKS - 1)) begin
                        state  <= S_BAND;
                        clocks <= '0;
                    end
                end else if (state != S_BIAS) begin
                    state  <= S_BAND;
                    clocks <= '0;
                end
            end else begin
                case (state)

                    // ---------------------------------------------------------
                    // Band search with vtune preset
                    // ---------------------------------------------------------

                    S_BAND: begin
                        if (band_override) begin
                            band_held <= band_forced;
                            state     <= S_ACQUIRE;
                            clocks    <= '0;
                            settled   <= '0;
                        end else if (!searching && !accumulator_busy && !freq_write) begin
                            search_start <= 1'b1;
                            searching    <= 1'b1;
                        end else if (searching && search_done) begin
                            searching <= 1'b0;
                            band_held <= search_band;
                            state     <= S_ACQUIRE;
                            clocks    <= '0;
                            settled   <= '0;
                        end
                    end

                    // ---------------------------------------------------------
                    // Acquisition until the count holds
                    // ---------------------------------------------------------

                    S_ACQUIRE: begin
                        clocks <= clocks + 11'd1;
                        if (edges != 3'd2 || accumulator_busy || freq_write)
                            settled <= '0;
                        else if (settled != 7'(SETTLED_CLOCKS))
                            settled <= settled + 7'd1;

                        if (clocks == 11'(ACQUIRE_LIMIT - 1)) begin
                            state  <= S_BAND;
                            clocks <= '0;
                        end else if (settled == 7'(SETTLED_CLOCKS)) begin
                            if (near_integer && !training) begin
                                // train on the side that keeps vtune nearer mid window
                                training    <= 1'b1;
                                freq_write  <= 1'b1;
                                freq_target <= vtune_above_mid ? freq_word - TRAINING_STEP
                                                               : freq_word + TRAINING_STEP;
                                settled     <= '0;
                                clocks      <= '0;
                            end else begin
                                state       <= S_CALIBRATE;
                                cal_start   <= 1'b1;
                                cal_running <= 1'b1;
                                clocks      <= '0;
                            end
                        end
                    end

                    // ---------------------------------------------------------
                    // Calibration, then the move off the training word
                    // ---------------------------------------------------------

                    S_CALIBRATE: begin
                        if (cal_running && (cal_done || cal_fault)) begin
                            cal_running <= 1'b0;
                            if (training && cal_done) begin
                                moving      <= 1'b1;
                                freq_write  <= 1'b1;
                                freq_target <= freq_word;
                            end else begin
                                state <= S_LOCKED;
                            end
                        end else if (moving && !freq_write && !accumulator_busy) begin
                            moving        <= 1'b0;
                            training      <= 1'b0;
                            state         <= S_LOCKED;
                        end
                        window_clocks <= '0;
                    end

                    // ---------------------------------------------------------
                    // Locked, with the window monitor
                    // ---------------------------------------------------------

                    S_LOCKED: begin
                        if (loss_of_lock) begin
                            state  <= S_BAND;
                            clocks <= '0;
                        end else if (locked && edges == 3'd2 && (vtune_low || vtune_high)) begin
                            window_clocks <= window_clocks + 5'd1;
                            if (window_clocks == 5'(WINDOW_CLOCKS - 1)) begin
                                window_clocks <= '0;
                                // vtune high asks for more frequency, so one bit fewer
                                if (vtune_high && band_held != 4'd0)  band_held <= band_held - 4'd1;
                                if (vtune_low  && band_held != 4'd15) band_held <= band_held + 4'd1;
                                state   <= S_ACQUIRE;
                                clocks  <= '0;
                                settled <= '0;
                            end
                        end else begin
                            window_clocks <= '0;
                        end
                    end

                    default: state <= S_RESET;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Outputs by state
    // -------------------------------------------------------------------------

    assign bias_enable     = state != S_RESET;
    assign preset          = state == S_RESET || state == S_BIAS || state == S_BAND;
    assign accumulator_run = state != S_RESET && state != S_BIAS;
    assign offset_run      = state == S_ACQUIRE || state == S_CALIBRATE || state == S_LOCKED;
    assign lock_enable     = state == S_LOCKED;
    assign track           = state == S_LOCKED && fractional && !cal_fault;
    assign post_wrap_only  = near_integer && !training;

endmodule
