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
    // The new P and its reciprocal are applied together. Busy then stays high
    // for two more clocks, one to refresh the scaled gain and fractions and one
    // to recompute the pending pair with them.

    logic [20:0] freq_pending;
    logic [20:0] freq_active;
    logic [14:0] inverse;
    logic [20:0] remainder;
    logic [14:0] quotient;
    logic [3:0]  divide_count;
    logic        dividing;
    logic [1:0]  settling;
    logic [21:0] remainder_shifted;
    logic        quotient_bit;
    logic [15:0] quotient_next;

    assign remainder_shifted = {remainder, 1'b0};
    assign quotient_bit      = remainder_shifted >= {1'b0, freq_pending};
    assign quotient_next     = {quotient, quotient_bit};
    assign busy              = dividing | (|settling);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            freq_pending <= FREQ_14;
            freq_active  <= FREQ_14;
            inverse      <= INV_RESET;
            remainder    <= '0;
            quotient     <= '0;
            divide_count <= '0;
            dividing     <= 1'b0;
            settling     <= 2'b00;
            freq_error   <= 1'b0;
        end else if (freq_write) begin
            freq_pending <= freq_clamped;
            freq_error   <= freq_low | freq_high;
            remainder    <= 21'd524288;                  // 2^35 >> 16
            quotient     <= '0;
            divide_count <= '0;
            dividing     <= 1'b1;
            settling     <= 2'b00;
        end else if (dividing) begin
            remainder    <= quotient_bit ? 21'(remainder_shifted - {1'b0, freq_pending})
                                         : remainder_shifted[20:0];
            quotient     <= quotient_next[14:0];
            divide_count <= divide_count + 4'd1;
            if (divide_count == 4'(DIVIDE_STEPS - 1)) begin
                dividing    <= 1'b0;
                settling    <= 2'b01;
                freq_active <= freq_pending;
                inverse     <= 15'((17'(quotient_next) + 17'd1) >> 1);
            end
        end else begin
            settling     <= {settling[0], 1'b0};
        end
    end

    // -------------------------------------------------------------------------
    // Scaled gain K / P and fractions
    // -------------------------------------------------------------------------

    // The gain word has 4 fractional bits and the reciprocal 18. The scaled gain
    // keeps 3, which adds at most 1/16 code to the rounding of the product.
    logic [32:0] gain_product;
    logic [13:0] gain_scaled;
    logic        base_is_14;
    logic [15:0] fraction;
    logic [16:0] fraction_double;
    logic [15:0] fraction_next;

    assign gain_product  = gain_word * inverse;
    assign fraction_next = freq_active >= FREQ_14 ? 16'(freq_active - FREQ_14)
                                                  : 16'(freq_active - FREQ_13);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_scaled     <= '0;
            base_is_14      <= 1'b1;
            fraction        <= '0;
            fraction_double <= '0;
        end else begin
            gain_scaled     <= 14'((gain_product + 33'd262144) >> 19);
            base_is_14      <= freq_active >= FREQ_14;
            fraction        <= fraction_next;
            fraction_double <= {fraction_next, 1'b0};
        end
    end

    // -------------------------------------------------------------------------
    // Accumulator, one pair ahead of the words
    // -------------------------------------------------------------------------

    // Out of run the next pair restarts from residue 0: the words get steps 1 and
    // 2 directly from the fractions, and the pair register gets steps 3 and 4.
    // After a frequency write the pending pair is recomputed from its own start,
    // so that every pair uses one P throughout.
    logic        holding;
    logic        recompute;
    logic [15:0] residue;
    logic [15:0] pair_start;
    logic [15:0] residue_start;
    logic [16:0] sum_a;
    logic [16:0] sum_b;
    logic [15:0] next_a;
    logic [15:0] next_b;
    logic        next_carry_a;
    logic        next_carry_b;

    assign holding       = !run || integer_mode;
    assign recompute     = settling[1];
    assign residue_start = holding   ? fraction_double[15:0]
                         : recompute ? pair_start : residue;
    assign sum_a         = {1'b0, residue_start} + {1'b0, fraction};
    assign sum_b         = {1'b0, sum_a[15:0]}   + {1'b0, fraction};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue      <= '0;
            pair_start   <= '0;
            next_a       <= '0;
            next_b       <= '0;
            next_carry_a <= 1'b0;
            next_carry_b <= 1'b0;
        end else if (!busy || recompute) begin
            residue      <= sum_b[15:0];
            pair_start   <= residue_start;
            next_a       <= sum_a[15:0];
            next_b       <= sum_b[15:0];
            next_carry_a <= sum_a[16];
            next_carry_b <= sum_b[16];
        end
    end

    // -------------------------------------------------------------------------
    // DTC codes r K / P
    // -------------------------------------------------------------------------

    // Only the upper 14 residue bits enter the product, which adds at most
    // 0.055 code for the largest gain word. The bow term B q(r), with
    // q(r) = 4 r (1 - r) from the upper 8 residue bits, straightens the
    // DTC's bow. The rounding error of each code, in units of 2^-17 code, is
    // added to the next one. This first-order error feedback moves the
    // rounding sawtooth of a near-integer channel out of the loop bandwidth.
    // A code saturated at either end carries no error.
    function automatic logic [15:0] bow_shape(input logic [15:0] step_residue);
        logic [7:0] upper;
        logic [7:0] rest;
        upper = step_residue[15:8];
        rest  = ~upper;
        return {8'd0, upper} * {8'd0, rest};
    endfunction

    function automatic logic [27:0] round_code(input logic [15:0]        step_residue,
                                               input logic [13:0]        step_gain,
                                               input logic signed [12:0] step_bow,
                                               input logic signed [17:0] carried);
        logic [27:0]        product;
        logic signed [29:0] bow;
        logic signed [30:0] value;
        logic [30:0]        rounded;
        logic [13:0]        whole;
        product = 28'(step_residue[15:2]) * 28'(step_gain);
        bow     = $signed({14'd0, bow_shape(step_residue)}) * 30'(step_bow);
        value   = $signed({3'b000, product}) + 31'(bow >>> 2)
                + $signed({{13{carried[17]}}, carried});
        if (value < -31'sd65536)
            return 28'd0;
        rounded = 31'(value) + 31'd65536;
        whole   = rounded[30:17];
        if (whole > 14'd1023)
            return {10'd1023, 18'd0};
        return {whole[9:0], 18'(value - $signed({whole, 17'd0}))};
    endfunction

    // residue class for the calibration: r >= 1/2, and q(r) >= 2/3
    function automatic logic [1:0] residue_class(input logic [15:0] step_residue);
        return {step_residue[15], bow_shape(step_residue) >= 16'd10923};
    endfunction

    function automatic logic [1:0] modulus(input logic carry);
        return base_is_14 ? (carry ? 2'd2 : 2'd1) : (carry ? 2'd1 : 2'd0);
    endfunction

    logic [15:0] code_residue_a;
    logic [15:0] code_residue_b;
    logic        code_carry_a;
    logic        code_carry_b;

    assign code_residue_a = holding ? fraction               : next_a;
    assign code_residue_b = holding ? fraction_double[15:0]  : next_b;
    assign code_carry_a   = holding ? 1'b0                   : next_carry_a;
    assign code_carry_b   = holding ? fraction_double[16]    : next_carry_b;

    logic signed [17:0] round_error;
    logic signed [17:0] error_in;
    logic [27:0]        rounded_a;
    logic [27:0]        rounded_b;

    assign error_in  = holding ? 18'sd0 : round_error;
    assign rounded_a = round_code(code_residue_a, gain_scaled, bow_word, error_in);
    assign rounded_b = round_code(code_residue_b, gain_scaled, bow_word, rounded_a[17:0]);

    // -------------------------------------------------------------------------
    // Word registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_a      <= WORD_14;
            word_b      <= WORD_14;
            class_a     <= 2'b00;
            class_b     <= 2'b00;
            round_error <= '0;
        end else if (!busy) begin
            if (integer_mode) begin
                word_a      <= WORD_14;
                word_b      <= WORD_14;
                class_a     <= 2'b00;
                class_b     <= 2'b00;
                round_error <= '0;
            end else begin
                word_a      <= {modulus(code_carry_a), rounded_a[27:18]};
                word_b      <= {modulus(code_carry_b), rounded_b[27:18]};
                class_a     <= residue_class(code_residue_a);
                class_b     <= residue_class(code_residue_b);
                round_error <= rounded_b[17:0];
            end
        end
    end

endmodule
