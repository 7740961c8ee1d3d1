// -----------------------------------------------------------------------------
// control.sv    ALLOQ control logic top
// -----------------------------------------------------------------------------

module control (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [2:0]  reg_address,
    input  logic [23:0] reg_wdata,
    output logic [23:0] reg_rdata,

    input  logic [2:0]  gray,
    input  logic [1:0]  signs,
    input  logic        ref_lost,
    input  logic        vtune_low,
    input  logic        vtune_high,
    input  logic        vtune_above_mid,

    output logic [23:0] words,
    output logic [14:0] band_code,
    output logic [2:0]  icp_trim,
    output logic [5:0]  trim,
    output logic        dtc_bypass,
    output logic        preset,
    output logic        bias_enable,
    output logic        lock,
    output logic        cal_fault
);

    // -------------------------------------------------------------------------
    // Divider edges from the Gray count
    // -------------------------------------------------------------------------

    // One Gray bit changes at each divider edge, so a two-stage synchronizer
    // gives a count that is at most one edge late.
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] count_now;
    logic [2:0] count_last;
    logic [2:0] edges;

    assign count_now = {gray_sync[2], ^gray_sync[2:1], ^gray_sync};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            count_last <= '0;
        end else begin
            gray_meta  <= gray;
            gray_sync  <= gray_meta;
            count_last <= count_now;
        end
    end

    assign edges = count_now - count_last;

    // -------------------------------------------------------------------------
    // Window monitor
    // -------------------------------------------------------------------------

    // The monitor's comparators change with vtune, not with clk, so their
    // levels pass two flip-flops before the sequencer reads them.
    logic [2:0] window_meta;
    logic [2:0] window_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_meta <= '0;
            window_sync <= '0;
        end else begin
            window_meta <= {vtune_low, vtune_high, vtune_above_mid};
            window_sync <= window_meta;
        end
    end

    // -------------------------------------------------------------------------
    // Blocks
    // -------------------------------------------------------------------------

    logic [20:0] freq_word;
    logic [1:0]  mode;
    logic        enable;
    logic        band_override;
    logic [3:0]  band_forced;
    logic        channel_write;
    logic        gain_write;
    logic [17:0] gain_written;
    logic        trim_write;
    logic [5:0]  trim_written;
    logic        status_clear;

    logic [2:0]  state;
    logic        accumulator_run;
    logic        integer_mode;
    logic        freq_write;
    logic [20:0] freq_target;
    logic [3:0]  band;
    logic        search_start;
    logic        cal_start;
    logic        offset_run;
    logic        lms_allowed;
    logic        track;
    logic        post_wrap_only;
    logic        lock_enable;
    logic        ref_loss_ack;

    logic [3:0]  search_band;
    logic        search_done;

    logic [17:0] gain_word;
    logic signed [12:0] bow_word;
    logic        cal_done;

    logic        loss_of_lock;
    logic        ref_loss_event;
    logic        ref_lost_sticky;

    logic [11:0] word_a;
    logic [11:0] word_b;
    logic [1:0]  class_a;
    logic [1:0]  class_b;
    logic        accumulator_busy;
    logic        freq_error;

    registers registers (
        .clk             (clk),
        .rst_n           (rst_n),
        .reg_write       (reg_write),
        .reg_address     (reg_address),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .freq_word       (freq_word),
        .mode            (mode),
        .enable          (enable),
        .band_override   (band_override),
        .band_forced     (band_forced),
        .channel_write   (channel_write),
        .gain_write      (gain_write),
        .gain_written    (gain_written),
        .trim_write      (trim_write),
        .trim_written    (trim_written),
        .status_clear    (status_clear),
        .gain_word       (gain_word),
        .bow_word        (bow_word),
        .trim            (trim),
        .lock            (lock),
        .cal_fault       (cal_fault),
        .ref_lost_sticky (ref_lost_sticky),
        .freq_error      (freq_error),
        .band            (band),
        .state           (state),
        .loss_of_lock    (loss_of_lock)
    );

    sequencer sequencer (
        .clk              (clk),
        .rst_n            (rst_n),
        .enable           (enable),
        .mode             (mode),
        .freq_word        (freq_word),
        .channel_write    (channel_write),
        .band_override    (band_override),
        .band_forced      (band_forced),
        .edges            (edges),
        .vtune_low        (window_sync[2]),
        .vtune_high       (window_sync[1]),
        .vtune_above_mid  (window_sync[0]),
        .accumulator_busy (accumulator_busy),
        .search_done      (search_done),
        .search_band      (search_band),
        .cal_done         (cal_done),
        .cal_fault        (cal_fault),
        .locked           (lock),
        .loss_of_lock     (loss_of_lock),
        .ref_loss_event   (ref_loss_event),
        .state            (state),
        .bias_enable      (bias_enable),
        .preset           (preset),
        .accumulator_run  (accumulator_run),
        .integer_mode     (integer_mode),
        .freq_write       (freq_write),
        .freq_target      (freq_target),
        .band             (band),
        .search_start     (search_start),
        .cal_start        (cal_start),
        .offset_run       (offset_run),
        .lms_allowed      (lms_allowed),
        .track            (track),
        .post_wrap_only   (post_wrap_only),
        .lock_enable      (lock_enable),
        .ref_loss_ack     (ref_loss_ack)
    );

    band_search band_search (
        .clk   (clk),
        .rst_n (rst_n),
        .start (search_start),
        .edges (edges),
        .band  (search_band),
        .done  (search_done)
    );

    accumulator accumulator (
        .clk          (clk),
        .rst_n        (rst_n),
        .run          (accumulator_run),
        .integer_mode (integer_mode),
        .freq_write   (freq_write),
        .freq_word    (freq_target),
        .gain_word    (gain_word),
        .bow_word     (bow_word),
        .word_a       (word_a),
        .word_b       (word_b),
        .class_a      (class_a),
        .class_b      (class_b),
        .busy         (accumulator_busy),
        .freq_error   (freq_error)
    );

    dtc_calibration dtc_calibration (
        .clk            (clk),
        .rst_n          (rst_n),
        .offset_run     (offset_run),
        .start          (cal_start),
        .lms_allowed    (lms_allowed),
        .track          (track),
        .post_wrap_only (post_wrap_only),
        .signs          (signs),
        .word_a         (word_a),
        .word_b         (word_b),
        .class_a        (class_a),
        .class_b        (class_b),
        .gain_write     (gain_write),
        .gain_written   (gain_written),
        .trim_write     (trim_write),
        .trim_written   (trim_written),
        .gain_word      (gain_word),
        .bow_word       (bow_word),
        .trim           (trim),
        .done           (cal_done),
        .fault          (cal_fault)
    );

    lock_detector lock_detector (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (lock_enable),
        .edges           (edges),
        .signs           (signs),
        .ref_lost        (ref_lost),
        .ref_loss_ack    (ref_loss_ack),
        .status_clear    (status_clear),
        .lock            (lock),
        .loss_of_lock    (loss_of_lock),
        .ref_loss_event  (ref_loss_event),
        .ref_lost_sticky (ref_lost_sticky)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // Pump trim by bank code. It holds Icp Kvco near 260 uA x 240 MHz/V with
    // the Kvco of the vco bench at tt, fitted by a line over the codes.
    function automatic logic [2:0] pump_trim(input logic [3:0] code);
        case (code)
            4'd0, 4'd1:          return 3'd0;
            4'd13, 4'd14, 4'd15: return 3'd2;
            default:             return 3'd1;
        endcase
    endfunction

    // bits at 1 switch bank capacitors in, thermometer from bit 0
    assign words      = {word_a, word_b};
    assign band_code  = 15'((16'd1 << band) - 16'd1);
    assign icp_trim   = pump_trim(band);
    assign dtc_bypass = integer_mode;

endmodule
