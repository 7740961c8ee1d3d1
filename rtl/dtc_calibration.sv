// -----------------------------------------------------------------------------
// dtc_calibration.sv    Sampler offset loop and sign-sign LMS of K and B
// -----------------------------------------------------------------------------

module dtc_calibration #(
    parameter int WORD_LATENCY = 1          // word register clocks in the code retimer
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        offset_run,
    input  logic        start,
    input  logic        lms_allowed,
    input  logic        track,
    input  logic        post_wrap_only,

    input  logic [1:0]  signs,
    input  logic [11:0] word_a,
    input  logic [11:0] word_b,
    input  logic [1:0]  class_a,
    input  logic [1:0]  class_b,

    input  logic        gain_write,
    input  logic [17:0] gain_written,
    input  logic        trim_write,
    input  logic [5:0]  trim_written,

    output logic [17:0] gain_word,
    output logic signed [12:0] bow_word,
    output logic [5:0]  trim,
    output logic        done,
    output logic        fault
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [17:0] GAIN_RESET = 18'd213333;   // 16 Tref / 0.3 ps
    // The dtc bench gives about 5080 codes a period at the slow corner and
    // 13500 at fast, so K may run from 4096 to 16384.
    localparam logic [17:0] GAIN_MIN   = 18'd65536;    // K = 4096
    localparam logic [17:0] GAIN_MAX   = 18'd262143;
    // B in 1/32 code, up to 128 codes either way
    localparam logic signed [12:0] BOW_MIN = -13'sd4095;
    localparam logic signed [12:0] BOW_MAX = 13'sd4095;
    localparam logic [5:0]  TRIM_MIN   = 6'b100000;    // -32
    localparam logic [5:0]  TRIM_MAX   = 6'b011111;    // +31

    localparam int OFFSET_CLOCKS = 8;                  // 16 signs a trim step
    localparam int GEAR_FIRST    = 6;                  // K / 64
    localparam int GEAR_LAST     = 12;                 // K / 4096, averaged
    localparam int GEAR_TRACK    = 16;                 // K / 65536 in lock
    localparam int GEAR_WRAP     = 11;                 // in lock, wraps only
    localparam int GEAR_CLOCKS   = 128;
    localparam int LAST_CLOCKS   = 256;
    localparam int BOUND_UPDATES = 1024;
    localparam int STUCK_CYCLES  = 1024;
    localparam int TIMEOUT       = 2000;               // 16 us

    localparam int DEPTH_A = 1 + WORD_LATENCY;
    localparam int DEPTH_B = 2 + WORD_LATENCY;

    // -------------------------------------------------------------------------
    // Sign and residue pairing
    // -------------------------------------------------------------------------

    // The retimer hands over the comparison of word A launched two clocks
    // plus its word latency before, and word B launched one clock earlier.
    // The signs are registered once more here, so each residue is held for
    // one clock beyond that.
    logic [1:0] sign_q;
    logic [DEPTH_B:0] high_a;
    logic [DEPTH_B:0] high_b;
    logic [DEPTH_B:0] mid_a;
    logic [DEPTH_B:0] mid_b;
    logic [DEPTH_B:0] wrap_a;
    logic [DEPTH_B:0] wrap_b;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_q <= 2'b00;
            high_a <= '0;
            high_b <= '0;
            mid_a  <= '0;
            mid_b  <= '0;
            wrap_a <= '0;
            wrap_b <= '0;
        end else begin
            sign_q <= signs;
            high_a <= {high_a[DEPTH_B-1:0], class_a[1]};
            high_b <= {high_b[DEPTH_B-1:0], class_b[1]};
            mid_a  <= {mid_a[DEPTH_B-1:0], class_a[0]};
            mid_b  <= {mid_b[DEPTH_B-1:0], class_b[0]};
            wrap_a <= {wrap_a[DEPTH_B-1:0], word_a[11:10] != 2'd1};
            wrap_b <= {wrap_b[DEPTH_B-1:0], word_b[11:10] != 2'd1};
        end
    end

    logic sign_of_a;
    logic sign_of_b;
    logic residue_of_a;
    logic residue_of_b;
    logic middle_of_a;
    logic middle_of_b;
    logic use_a;
    logic use_b;

    // The sequencer's tracking flags come from a compare on the frequency
    // word, so they are registered before they steer the update.
    logic track_held;
    logic post_wrap_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            track_held     <= 1'b0;
            post_wrap_held <= 1'b0;
        end else begin
            track_held     <= track;
            post_wrap_held <= post_wrap_only;
        end
    end

    assign sign_of_a    = sign_q[1];
    assign sign_of_b    = sign_q[0];
    assign residue_of_a = high_a[DEPTH_A];
    assign residue_of_b = high_b[DEPTH_B];
    assign middle_of_a  = mid_a[DEPTH_A];
    assign middle_of_b  = mid_b[DEPTH_B];

    // in a near-integer channel only a wrap tells the gain
    assign use_a = !post_wrap_held || wrap_a[DEPTH_A];
    assign use_b = !post_wrap_held || wrap_b[DEPTH_B];

    // -------------------------------------------------------------------------
    // Sign activity
    // -------------------------------------------------------------------------

    logic        sign_last;
    logic [10:0] sign_gap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_last <= 1'b0;
            sign_gap  <= '0;
        end else begin
            sign_last <= sign_q[1];
            if (sign_q[1] != sign_q[0])       sign_gap <= '0;
            else if (sign_q[0] != sign_last)  sign_gap <= 11'd1;
            else if (sign_gap < 11'd2046)     sign_gap <= sign_gap + 11'd2;
        end
    end

    // -------------------------------------------------------------------------
    // Offset loop on the sampler trim
    // -------------------------------------------------------------------------

    logic [2:0]  offset_clocks;
    logic [4:0]  ones;
    logic [4:0]  ones_total;
    logic [1:0]  last_step;         // 01 up, 10 down
    logic [10:0] trim_bound;
    logic        balanced;
    logic        trim_at_bound;

    assign ones_total    = ones + 5'(sign_q[1]) + 5'(sign_q[0]);
    assign trim_at_bound = trim == TRIM_MIN || trim == TRIM_MAX;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim          <= '0;
            offset_clocks <= '0;
            ones          <= '0;
            last_step     <= 2'b00;
            balanced      <= 1'b0;
            trim_bound    <= '0;
        end else if (trim_write) begin
            trim          <= trim_written;
            offset_clocks <= '0;
            ones          <= '0;
            last_step     <= 2'b00;
            balanced      <= 1'b0;
        end else if (!offset_run) begin
            offset_clocks <= '0;
            ones          <= '0;
            balanced      <= 1'b0;
            last_step     <= 2'b00;
            trim_bound    <= '0;
        end else if (start) begin
            // A new calibration judges the balance afresh, from a whole
            // window of signs taken after its start, so that the LMS does
            // not start on a balance found during acquisition.
            offset_clocks <= '0;
            ones          <= '0;
            balanced      <= 1'b0;
        end else begin
            offset_clocks <= offset_clocks + 3'd1;
            ones          <= ones_total;
            if (offset_clocks == 3'(OFFSET_CLOCKS - 1)) begin
                ones <= '0;

                // more ones than zeros moves the decision point later
                if (ones_total > 5'd8 && trim != TRIM_MAX) begin
                    trim      <= trim + 6'd1;
                    last_step <= 2'b01;
                    if (last_step == 2'b10) balanced <= 1'b1;
                end else if (ones_total < 5'd8 && trim != TRIM_MIN) begin
                    trim      <= trim - 6'd1;
                    last_step <= 2'b10;
                    if (last_step == 2'b01) balanced <= 1'b1;
                end
                if (ones_total >= 5'd6 && ones_total <= 5'd10)
                    balanced <= 1'b1;

                if (!trim_at_bound)
                    trim_bound <= '0;
                else if (trim_bound != 11'(BOUND_UPDATES))
                    trim_bound <= trim_bound + 11'd1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Calibration sequence
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, CENTRE, LMS} phase_t;

    phase_t      phase;
    logic [3:0]  gear;
    logic [7:0]  gear_clocks;
    logic        gear_end;
    logic [25:0] gain_total;
    logic signed [20:0] bow_total;
    logic [10:0] timer;
    logic [10:0] gain_bound;
    logic [17:0] gain_good;
    logic signed [12:0] bow_good;
    logic        stuck;
    logic        timed_out;

    assign stuck     = sign_gap >= 11'(STUCK_CYCLES);
    assign gear_end  = gear_clocks == 8'((gear == 4'(GEAR_LAST) ? LAST_CLOCKS : GEAR_CLOCKS) - 1);
    assign timed_out = timer == 11'(TIMEOUT);

    // -------------------------------------------------------------------------
    // Gain update
    // -------------------------------------------------------------------------

    logic        updating;
    logic [17:0] step;
    logic signed [2:0] votes;
    logic [19:0] gain_sum;
    logic [17:0] gain_next;
    logic        gain_at_bound;

    // sign and residue half alike means K is too large
    function automatic logic signed [2:0] vote(input logic use_it, input logic sign,
                                               input logic residue_high);
        if (!use_it)                   return 3'sd0;
        else if (sign == residue_high) return -3'sd1;
        else                           return 3'sd1;
    endfunction

    assign updating  = phase == LMS || (phase == IDLE && track_held && !fault);
    // In lock K follows the DTC's drift with a fine step. A near-integer
    // channel votes only at its rare wraps, so there the step stays coarse.
    assign step      = phase == LMS    ? gain_word >> gear
                     : post_wrap_held ? gain_word >> GEAR_WRAP
                     :                  gain_word >> GEAR_TRACK;
    assign votes     = vote(use_a, sign_of_a, residue_of_a) + vote(use_b, sign_of_b, residue_of_b);

    always_comb begin
        case (votes)
            3'sd2:   gain_sum = 20'(gain_word) + 20'(step) + 20'(step);
            3'sd1:   gain_sum = 20'(gain_word) + 20'(step);
            -3'sd1:  gain_sum = 20'(gain_word) - 20'(step);
            -3'sd2:  gain_sum = 20'(gain_word) - 20'(step) - 20'(step);
            default: gain_sum = 20'(gain_word);
        endcase
    end

    assign gain_next = gain_sum < 20'(GAIN_MIN) ? GAIN_MIN
                     : gain_sum > 20'(GAIN_MAX) ? GAIN_MAX
                     :                            18'(gain_sum);

    assign gain_at_bound = gain_word == GAIN_MIN || gain_word == GAIN_MAX;

    // -------------------------------------------------------------------------
    // Bow update
    // -------------------------------------------------------------------------

    // The bow votes like the gain, with the middle of the residue range in
    // place of its upper half. Its step halves with each gear from one code
    // down to 1/32 code, which it keeps in the last gear and in lock.
    logic signed [2:0]  bow_votes;
    logic signed [7:0]  bow_step;
    logic signed [15:0] bow_sum;
    logic signed [12:0] bow_next;

    logic [17:0]        gain_mean;
    logic signed [12:0] bow_mean;

    assign gain_mean = 18'((gain_total + 26'(gain_word)) >> 8);
    assign bow_mean  = 13'((bow_total + 21'(bow_word)) >>> 8);

    assign bow_step  = phase == LMS && gear < 4'(GEAR_FIRST + 5) ? 8'sd1 <<< (4'(GEAR_FIRST + 5) - gear)
                                                                  : 8'sd1;
    assign bow_votes = vote(use_a, sign_of_a, middle_of_a) + vote(use_b, sign_of_b, middle_of_b);
    assign bow_sum   = 16'(bow_word) + 16'(bow_votes) * 16'(bow_step);
    assign bow_next  = bow_sum < 16'(BOW_MIN) ? BOW_MIN
                     : bow_sum > 16'(BOW_MAX) ? BOW_MAX
                     :                          13'(bow_sum);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= IDLE;
            gear        <= 4'(GEAR_FIRST);
            gear_clocks <= '0;
            gain_total  <= '0;
            bow_total   <= '0;
            timer       <= '0;
            gain_word   <= GAIN_RESET;
            gain_good   <= GAIN_RESET;
            bow_word    <= '0;
            bow_good    <= '0;
            gain_bound  <= '0;
            done        <= 1'b0;
            fault       <= 1'b0;
        end else begin
            done <= 1'b0;

            if (gain_write) begin
                gain_word <= gain_written;
                gain_good <= gain_written;
            end else if (updating) begin
                gain_word <= gain_next;
            end
            if (updating)
                bow_word <= bow_next;

            if (!updating || votes == 3'sd0)
                ;
            else if (!gain_at_bound)
                gain_bound <= '0;
            else if (gain_bound != 11'(BOUND_UPDATES))
                gain_bound <= gain_bound + 11'd1;

            if (phase == IDLE && updating && (stuck || gain_bound == 11'(BOUND_UPDATES)
                                              || trim_bound == 11'(BOUND_UPDATES))) begin
                // A sign stuck in lock would walk K to a bound, so tracking
                // stops and the words of the last calibration return.
                fault     <= 1'b1;
                gain_word <= gain_good;
                bow_word  <= bow_good;
            end

            if (start) begin
                phase       <= CENTRE;
                gear        <= 4'(GEAR_FIRST);
                gear_clocks <= '0;
                gain_total  <= '0;
                bow_total   <= '0;
                timer       <= '0;
                gain_bound  <= '0;
                gain_good   <= gain_word;
                bow_good    <= bow_word;
                fault       <= 1'b0;
            end else if (phase != IDLE) begin
                timer <= timer + 11'd1;
                if (stuck || timed_out || gain_bound == 11'(BOUND_UPDATES)
                        || trim_bound == 11'(BOUND_UPDATES)) begin
                    // hold the words that were good before this calibration
                    phase     <= IDLE;
                    fault     <= 1'b1;
                    gain_word <= gain_good;
                    bow_word  <= bow_good;
                end else if (phase == CENTRE) begin
                    if (balanced) begin
                        if (lms_allowed) begin
                            phase <= LMS;
                        end else begin
                            phase <= IDLE;
                            done  <= 1'b1;
                        end
                    end
                end else begin
                    gear_clocks <= gear_clocks + 8'd1;
                    if (gear == 4'(GEAR_LAST)) begin
                        gain_total <= gain_total + 26'(gain_word);
                        bow_total  <= bow_total + 21'(bow_word);
                    end
                    if (gear_end) begin
                        gear_clocks <= '0;
                        if (gear == 4'(GEAR_LAST) && gain_at_bound) begin
                            // The gears last 1024 clocks, no more than the bound
                            // count, so a K still at a bound after the last
                            // gear is a fault of its own.
                            phase     <= IDLE;
                            fault     <= 1'b1;
                            gain_word <= gain_good;
                            bow_word  <= bow_good;
                        end else if (gear == 4'(GEAR_LAST)) begin
                            // The mean of the words held through the last
                            // gear, each taken before its update, so that
                            // the sum starts from registers.
                            phase     <= IDLE;
                            done      <= 1'b1;
                            gain_word <= gain_mean;
                            bow_word  <= bow_mean;
                            gain_good <= gain_mean;
                            bow_good  <= bow_mean;
                        end else begin
                            gear <= gear + 4'd1;
                        end
                    end
                end
            end
        end
    end

endmodule
