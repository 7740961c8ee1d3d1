// -----------------------------------------------------------------------------
// accumulator.sv    Modulus dither and DTC codes, two steps a clock
// -----------------------------------------------------------------------------

module accumulator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        integer_mode,
    input  logic        freq_write,
    input  logic [20:0] freq_word,
    input  logic [17:0] gain_word,
    input  logic signed [12:0] bow_word,
    output logic [11:0] word_a,
    output logic [11:0] word_b,
    output logic [1:0]  class_a,
    output logic [1:0]  class_b,
    output logic        busy,
    output logic        freq_error
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [20:0] FREQ_MIN     = 21'd897843;   // 13.7 x 2^16, rounded
    localparam logic [20:0] FREQ_MAX     = 21'd937165;   // 14.3 x 2^16, rounded
    localparam logic [20:0] FREQ_13      = 21'd851968;
    localparam logic [20:0] FREQ_14      = 21'd917504;
    localparam logic [14:0] INV_RESET    = 15'd18725;    // 2^18 / 14.0, rounded
    localparam int          DIVIDE_STEPS = 16;
    localparam logic [11:0] WORD_14      = {2'd1, 10'd0};

    // -------------------------------------------------------------------------
    // Frequency word clamp
    // -------------------------------------------------------------------------

    logic [20:0] freq_clamped;
    logic        freq_low;
    logic        freq_high;

    assign freq_low     = freq_word < FREQ_MIN;
    assign freq_high    = freq_word > FREQ_MAX;
    assign freq_clamped = freq_low ? FREQ_MIN : (freq_high ? FREQ_MAX : freq_word);

    // -------------------------------------------------------------------------
    // Reciprocal of P, one quotient bit a clock
    // -------------------------------------------------------------------------

    // The quotient is floor(2^35 / freq), rounded to 2^18 / P on the last step.
    // For every accepted P the first quotient bit is 1, so it is set with the
    // write and the remaining 15 bits take one clock each. The fraction and
    // base of the new P are also taken with the write, because the pipeline
    // holds still until it is refilled with them. Busy stays high for three
    // clocks after the quotient, until the refilled codes reach the word
    // stage.

    logic [20:0] freq_pending;
    logic [14:0] inverse;
    logic [20:0] remainder;
    logic [14:0] quotient;
    logic [3:0]  divide_count;
    logic        dividing;
    logic [2:0]  settling;
    logic [21:0] remainder_shifted;
    logic        quotient_bit;
    logic [15:0] quotient_next;
    logic        base_is_14;
    logic [15:0] fraction;

    assign remainder_shifted = {remainder, 1'b0};
    assign quotient_bit      = remainder_shifted >= {1'b0, freq_pending};
    assign quotient_next     = {quotient, quotient_bit};
    assign busy              = dividing | (|settling);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            freq_pending <= FREQ_14;
            inverse      <= INV_RESET;
            base_is_14   <= 1'b1;
            fraction     <= '0;
            remainder    <= '0;
            quotient     <= '0;
            divide_count <= '0;
            dividing     <= 1'b0;
            settling     <= 3'b000;
            freq_error   <= 1'b0;
        end else if (freq_write) begin
            freq_pending <= freq_clamped;
            freq_error   <= freq_low | freq_high;
            base_is_14   <= freq_clamped >= FREQ_14;
            fraction     <= freq_clamped >= FREQ_14 ? 16'(freq_clamped - FREQ_14)
                                                    : 16'(freq_clamped - FREQ_13);
            remainder    <= 21'(21'd1048576 - freq_clamped);   // 2^20 less P x 2^16
            quotient     <= 15'd1;
            divide_count <= 4'd1;
            dividing     <= 1'b1;
            settling     <= 3'b000;
        end else if (dividing) begin
            remainder    <= quotient_bit ? 21'(remainder_shifted - {1'b0, freq_pending})
                                         : remainder_shifted[20:0];
            quotient     <= quotient_next[14:0];
            divide_count <= divide_count + 4'd1;
            if (divide_count == 4'(DIVIDE_STEPS - 1)) begin
                dividing <= 1'b0;
                settling <= 3'b001;
                inverse  <= 15'((17'(quotient_next) + 17'd1) >> 1);
            end
        end else begin
            settling     <= {settling[1:0], 1'b0};
        end
    end

    // -------------------------------------------------------------------------
    // Scaled gain K / P and bow word
    // -------------------------------------------------------------------------

    // The gain word has 4 fractional bits and the reciprocal 18. The scaled gain
    // keeps 3, which adds at most 1/16 code to the rounding of the product.
    // The bow word is registered beside it, so a change of either word reaches
    // the words at the fourth rising edge after it.
    logic [32:0]        gain_product;
    logic [13:0]        gain_scaled;
    logic signed [12:0] bow_applied;

    assign gain_product = gain_word * inverse;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_scaled <= '0;
            bow_applied <= '0;
        end else begin
            gain_scaled <= 14'((gain_product + 33'd262144) >> 19);
            bow_applied <= bow_word;
        end
    end

    // -------------------------------------------------------------------------
    // Pipeline control
    // -------------------------------------------------------------------------

    // Four stages handle two steps a clock: residues, products, unrounded
    // codes and words. Each pair carries its index in the sequence from
    // residue 0 (1 for steps 1 and 2, 2 for steps 3 and 4, 3 after that).
    // Run low restarts the residues from 0 one clock later, and the stages
    // stop once the words hold steps 1 and 2, so that the first clock with
    // run high moves the words to steps 3 and 4.
    localparam logic [1:0] INDEX_NONE   = 2'd0;
    localparam logic [1:0] INDEX_FIRST  = 2'd1;
    localparam logic [1:0] INDEX_SECOND = 2'd2;
    localparam logic [1:0] INDEX_LATER  = 2'd3;

    logic       holding;
    logic       restarted;
    logic       restart;
    logic       filled;
    logic       advance;
    logic       refill_residues;
    logic       refill_products;
    logic       refill_codes;
    logic       integer_held;
    logic [1:0] step_index;
    logic [1:0] product_index;
    logic [1:0] code_index;
    logic [1:0] sequence_index;

    // After a frequency write the pair behind the words is recomputed from its
    // own start with the new fraction, or the sequence restarts from residue 0
    // if run is low, so that every pair uses one P throughout. The residues
    // are refilled in the last quotient clock, the products once the new
    // scaled gain is registered, and the unrounded codes one clock later.
    assign refill_residues = dividing && divide_count == 4'(DIVIDE_STEPS - 1);
    assign refill_products = settling[1];
    assign refill_codes    = settling[2];

    assign restart = holding && !restarted && !busy;
    assign filled  = sequence_index == INDEX_FIRST && code_index == INDEX_SECOND
                  && product_index == INDEX_LATER && step_index == INDEX_LATER;
    assign advance = !busy && (run || !filled || restart);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding      <= 1'b0;
            restarted    <= 1'b0;
            integer_held <= 1'b0;
        end else begin
            holding      <= !run;
            integer_held <= integer_mode;
            if (!holding)
                restarted <= 1'b0;
            else if (restart || refill_residues)
                restarted <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Stage 1, residues
    // -------------------------------------------------------------------------

    function automatic logic [13:0] bow_shape(input logic [15:0] residue);
        logic [7:0] upper;
        logic [7:0] rest;
        upper = residue[15:8];
        rest  = ~upper;
        return 14'({8'd0, upper} * {8'd0, rest});
    endfunction

    logic [15:0] step_start;
    logic [15:0] step_residue_a;
    logic [15:0] step_residue_b;
    logic        step_carry_a;
    logic        step_carry_b;
    logic [13:0] step_shape_a;
    logic [13:0] step_shape_b;
    logic [15:0] code_start;

    logic [15:0] start_next;
    logic [1:0]  index_next;
    logic [16:0] sum_a;
    logic [17:0] sum_b;
    logic [1:0]  carries_b;

    always_comb begin
        if (refill_residues) begin
            start_next = holding ? 16'd0 : code_start;
            index_next = holding ? INDEX_FIRST : code_index;
        end else if (restart) begin
            start_next = 16'd0;
            index_next = INDEX_FIRST;
        end else begin
            start_next = step_residue_b;
            index_next = step_index == INDEX_LATER ? INDEX_LATER : step_index + 2'd1;
        end
    end

    assign sum_a     = {1'b0, start_next} + {1'b0, fraction};
    assign sum_b     = {2'b00, start_next} + {1'b0, fraction, 1'b0};
    assign carries_b = sum_b[17:16] - {1'b0, sum_a[16]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_start     <= '0;
            step_residue_a <= '0;
            step_residue_b <= '0;
            step_carry_a   <= 1'b0;
            step_carry_b   <= 1'b0;
            step_shape_a   <= '0;
            step_shape_b   <= '0;
            step_index     <= INDEX_NONE;
        end else if (advance || refill_residues || refill_products || refill_codes) begin
            step_start     <= start_next;
            step_residue_a <= sum_a[15:0];
            step_residue_b <= sum_b[15:0];
            step_carry_a   <= sum_a[16];
            step_carry_b   <= carries_b[0];
            step_shape_a   <= bow_shape(sum_a[15:0]);
            step_shape_b   <= bow_shape(sum_b[15:0]);
            step_index     <= index_next;
        end
    end

    // -------------------------------------------------------------------------
    // Stage 2, products
    // -------------------------------------------------------------------------

    // r K / P from the upper 14 residue bits, which adds at most 0.055 code
    // for the largest gain word, and B q(r) with q(r) = 4 r (1 - r) from the
    // upper 8 residue bits, four times larger than its weight in the code
    function automatic logic [1:0] residue_class(input logic [15:0] residue,
                                                 input logic [13:0] shape);
        return {residue[15], shape >= 14'd10923};
    endfunction

    logic [27:0]        product_gain_a;
    logic [27:0]        product_gain_b;
    logic signed [27:0] product_bow_a;
    logic signed [27:0] product_bow_b;
    logic               product_carry_a;
    logic               product_carry_b;
    logic [1:0]         product_class_a;
    logic [1:0]         product_class_b;
    logic [15:0]        product_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product_gain_a  <= '0;
            product_gain_b  <= '0;
            product_bow_a   <= '0;
            product_bow_b   <= '0;
            product_carry_a <= 1'b0;
            product_carry_b <= 1'b0;
            product_class_a <= 2'b00;
            product_class_b <= 2'b00;
            product_start   <= '0;
            product_index   <= INDEX_NONE;
        end else if (advance || refill_products || refill_codes) begin
            product_gain_a  <= step_residue_a[15:2] * gain_scaled;
            product_gain_b  <= step_residue_b[15:2] * gain_scaled;
            product_bow_a   <= $signed({1'b0, step_shape_a}) * bow_applied;
            product_bow_b   <= $signed({1'b0, step_shape_b}) * bow_applied;
            product_carry_a <= step_carry_a;
            product_carry_b <= step_carry_b;
            product_class_a <= residue_class(step_residue_a, step_shape_a);
            product_class_b <= residue_class(step_residue_b, step_shape_b);
            product_start   <= step_start;
            product_index   <= step_index;
        end
    end

    // -------------------------------------------------------------------------
    // Stage 3, unrounded codes
    // -------------------------------------------------------------------------

    // x = r K / P + B q(r) in units of 2^-17 code. The rounding of the next
    // stage adds a carry of at most one to the upper bits of x, so both codes
    // and both range checks are formed here and the carry only selects.
    typedef struct packed {
        logic [16:0] low;
        logic [9:0]  code_down;
        logic [9:0]  code_up;
        logic        fits_down;
        logic        fits_up;
    } unrounded_t;

    function automatic unrounded_t unrounded(input logic [27:0] gain_part,
                                             input logic signed [27:0] bow_part);
        logic signed [30:0] value;
        logic signed [13:0] upper;
        logic signed [13:0] upper_next;
        unrounded_t         result;
        value      = $signed({3'b000, gain_part}) + 31'(bow_part >>> 2);
        upper      = 14'(value >>> 17);
        upper_next = upper + 14'sd1;
        result.low       = value[16:0];
        result.code_down = upper < 14'sd0 ? 10'd0 : upper > 14'sd1023 ? 10'd1023 : upper[9:0];
        result.code_up   = upper_next < 14'sd0 ? 10'd0
                         : upper_next > 14'sd1023 ? 10'd1023 : upper_next[9:0];
        result.fits_down = upper >= 14'sd0 && upper <= 14'sd1023;
        result.fits_up   = upper_next >= 14'sd0 && upper_next <= 14'sd1023;
        return result;
    endfunction

    // x = 0: low bits 0, codes 0 and 1, both in range
    localparam unrounded_t CODE_ZERO = {17'd0, 10'd0, 10'd1, 1'b1, 1'b1};

    function automatic logic [1:0] modulus(input logic carry);
        return base_is_14 ? (carry ? 2'd2 : 2'd1) : (carry ? 2'd1 : 2'd0);
    endfunction

    unrounded_t code_a;
    unrounded_t code_b;
    logic [1:0] code_modulus_a;
    logic [1:0] code_modulus_b;
    logic [1:0] code_class_a;
    logic [1:0] code_class_b;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_a         <= CODE_ZERO;
            code_b         <= CODE_ZERO;
            code_modulus_a <= 2'd1;
            code_modulus_b <= 2'd1;
            code_class_a   <= 2'b00;
            code_class_b   <= 2'b00;
            code_start     <= '0;
            code_index     <= INDEX_NONE;
        end else if (advance || refill_codes) begin
            code_a         <= unrounded(product_gain_a, product_bow_a);
            code_b         <= unrounded(product_gain_b, product_bow_b);
            code_modulus_a <= modulus(product_carry_a);
            code_modulus_b <= modulus(product_carry_b);
            code_class_a   <= product_class_a;
            code_class_b   <= product_class_b;
            code_start     <= product_start;
            code_index     <= product_index;
        end
    end

    // -------------------------------------------------------------------------
    // Stage 4, rounding with error feedback
    // -------------------------------------------------------------------------

    // Each code carries the rounding error of the one before, E, held as
    // E + 2^16 in [0, 2^17). Both codes come from one sum of three terms:
    // c_A = round(E + x_A) and c_B = round(E + x_A + x_B) - c_A, and the error
    // left is that sum's low 17 bits. Since E + 2^16 has 17 bits, each whole
    // part is the upper part of x plus a carry out of the low 17 bits. A code
    // saturated at either end carries no error, so after a saturated code A,
    // code B is rounded from x_B alone.
    localparam logic [16:0] ERROR_ZERO = 17'd65536;

    logic [16:0] error_offset;
    logic [16:0] error_in;
    logic [17:0] low_first;
    logic [18:0] low_both;
    logic        carry_a;
    logic        carry_b;
    logic        saturated_a;
    logic        saturated_b;
    logic [16:0] low_b;

    assign error_in    = code_index == INDEX_FIRST ? ERROR_ZERO : error_offset;
    assign low_first   = {1'b0, error_in} + {1'b0, code_a.low};
    assign low_both    = {2'b00, error_in} + {2'b00, code_a.low} + {2'b00, code_b.low};
    assign carry_a     = low_first[17];
    assign saturated_a = carry_a ? !code_a.fits_up : !code_a.fits_down;
    assign carry_b     = saturated_a ? code_b.low[16] : low_both[17] ^ carry_a;
    assign saturated_b = carry_b ? !code_b.fits_up : !code_b.fits_down;
    assign low_b       = saturated_a ? {!code_b.low[16], code_b.low[15:0]} : low_both[16:0];

    logic [11:0] sequence_a;
    logic [11:0] sequence_b;
    logic [1:0]  sequence_class_a;
    logic [1:0]  sequence_class_b;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sequence_a       <= WORD_14;
            sequence_b       <= WORD_14;
            sequence_class_a <= 2'b00;
            sequence_class_b <= 2'b00;
            sequence_index   <= INDEX_NONE;
            error_offset     <= ERROR_ZERO;
        end else if (advance) begin
            sequence_a       <= {code_modulus_a, carry_a ? code_a.code_up : code_a.code_down};
            sequence_b       <= {code_modulus_b, carry_b ? code_b.code_up : code_b.code_down};
            sequence_class_a <= code_class_a;
            sequence_class_b <= code_class_b;
            sequence_index   <= code_index;
            error_offset     <= saturated_b ? ERROR_ZERO : low_b;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // Integer mode replaces the words after their registers, and the
    // sequence runs on behind them.
    assign word_a  = integer_held ? WORD_14 : sequence_a;
    assign word_b  = integer_held ? WORD_14 : sequence_b;
    assign class_a = integer_held ? 2'b00   : sequence_class_a;
    assign class_b = integer_held ? 2'b00   : sequence_class_b;

endmodule
