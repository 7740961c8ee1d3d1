# Accumulator

## 1. Design

The accumulator dithers the MMD modulus with a first-order accumulator on the fractional part of P and gives the DTC code that cancels the quantization error of each divider edge. It computes two reference cycles per 125 MHz logic clock. Word A is the earlier cycle and word B the later one, and each word is `{mod[1:0], code[9:0]}` with mod = modulus minus 13.

For P below 14 the base modulus is 13, otherwise 14, and a carry adds one to the base. The residue r after the step that produced the modulus sets the code of that step, code = r K / P, rounded and saturated at 1023. Divider edge k is early by r T_in with T_in = Tref / P, so a delay of r Tref / P (code / K reference periods) cancels it. The retimer loads the modulus and the code of one step after the same divider edge, the modulus for the cycle that starts and the code for the edge that ends it.

The reciprocal 1/P is computed by a restoring divider, one quotient bit a clock, after each frequency write. The new P and its reciprocal are applied together, and the words are frozen until the scaled gain K / P and the pending pair have been recomputed with them. The residue carries on across a write.

## 2. Ports

The module ports are listed below. Every register is reset asynchronously by `rst_n`, whose release must be synchronous to `clk`.

| Port | Width | Direction | Function |
|------|-------|-----------|----------|
| clk | 1 | in | Logic clock, 125 MHz |
| rst_n | 1 | in | Reset, active low. Words reset to modulus 14, code 0 (P = 14.0) |
| run | 1 | in | Low holds the words at steps 1 and 2 from residue 0 |
| integer_mode | 1 | in | Words fixed at modulus 14, code 0 |
| freq_write | 1 | in | Takes `freq_word` on this clock and starts the divider |
| freq_word | 21 | in | P, 5 integer and 16 fractional bits |
| gain_word | 18 | in | K in DTC codes per reference period, 14 integer and 4 fractional bits |
| word_a | 12 | out | Earlier cycle |
| word_b | 12 | out | Later cycle |
| busy | 1 | out | Divider running, words frozen |
| freq_error | 1 | out | Last written P was outside 13.7 to 14.3 and was clamped |

## 3. Arithmetic

The fixed-point formats are given below. The code differs from the exact r K / P by at most 1.15 codes in one step over the whole gain range, because the error feedback carries up to one code of the previous step's rounding, and by at most 0.15 code on average (tests/test_accumulator.py).

| Quantity | Format | Note |
|----------|--------|------|
| Accepted P | 897843 to 937165 (P x 65536) | Clamped to the nearer end and flagged outside |
| Reciprocal | round(2^18 / P), 15 bits | 16 quotient bits, rounded on the last one |
| Scaled gain K / P | 11 integer, 3 fractional bits | Registered every clock from `gain_word` |
| Residue | 16 bits | Upper 14 bits enter the code product |
| Code | r K / P plus the rounding error of the previous step, rounded to 10 bits | Saturates at 1023, and a saturated code carries no error |

A change of `gain_word` reaches the words at the second rising edge after it. A frequency write freezes the words for 18 clocks after the clock that takes the write (16 quotient bits, then one clock to refresh the scaled gain and fractions and one to recompute the pending pair).

## 4. Timing

The words come straight from flip-flops. An internal pair register runs one pair ahead of the words, so the path into the word registers is one multiplexer and one 14 x 14 bit product with its rounding. While `run` is low the words take steps 1 and 2 from the fraction registers and the pair register takes steps 3 and 4, so the first clock with `run` high moves the words to steps 3 and 4.

A quick synthesis was run with yosys (`synth -flatten`, ABC mapped to `sg13g2_stdcell_slow_1p08V_125C.lib`) and timed with OpenSTA at 8 ns, ideal clock and no wire load. The results are listed below. They are not the OpenROAD flow, which must still show the 1.1 ns output delay and the 5% derate.

| Figure | Value |
|--------|-------|
| Cells | 4524 |
| Area | 53872 um2 |
| Worst register-to-register arrival | 7.23 ns |
| Slack at 8 ns | +0.53 ns |

## 5. Co-simulation wrapper

The wrapper `loop_logic` (benches/logic/loop_logic.sv) runs the accumulator inside ngspice through d_cosim and Icarus. Its ports are one input and one output vector.

| Port | Bits | Function |
|------|------|----------|
| ctrl[0] | 1 | clk_logic |
| ctrl[1] | 1 | reset_n, active low, asserted asynchronously |
| words[23:12] | 12 | Word A, `{mod[1:0], code[9:0]}` |
| words[11:0] | 12 | Word B |

The plusargs are listed below. A missing or out-of-range value prints a line starting with `loop_logic error:` and stops the Verilog side, while ngspice carries on with frozen words, so a deck that uses the wrapper must fail on that line in its log.

| Plusarg | Value |
|---------|-------|
| +freq_word=D | P x 65536, decimal, 897843 to 937165 |
| +gain_word=D | K x 16, decimal, 1 to 262143 |
| +integer_mode=D | Optional, 1 selects integer mode |

In the chip, P is written long before the loop runs. The wrapper replays the write and the divider on a 2 fs clock at the start of the run, so the words hold steps 1 and 2 from residue 0 after 40 fs, before the first divider edge. If clk_logic starts high, the words stay at steps 1 and 2 until it first falls. reset_n is passed through a two-flop synchronizer into `run`. When reset_n is high from the start, the words move to steps 3 and 4 at the first rising edge of clk_logic. After a release, they move at the third rising edge that follows it. A reset pulse takes effect at the next rising edge.

The wrapper is compiled from the project root:

```
iverilog -g2012 -o build/rtl/loop_logic.vvp rtl/accumulator.sv benches/logic/loop_logic.sv
```

The d_cosim lines of benches/logic/cosim_check.sp are shown below. The first node of each bracket is the most significant bit of its port, and the path in `sim_args` is relative to the directory ngspice runs in.

```
.model clock_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
aclk [reset_n clk_logic] [reset_n_d clk_logic_d] clock_in

.model loop_logic d_cosim simulation="ivlng" delay=0.8n
+ sim_args=["build/rtl/loop_logic.vvp" "+freq_word=937165" "+gain_word=200000"]
alogic [reset_n_d clk_logic_d]
+ [w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12
+  w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] loop_logic

.model word_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p
```

The d_cosim `delay` of 0.8 ns stands for the clock-to-output of the logic, inside the 1.1 ns that the retimer allows. With it the check deck measures 0.826 ns from the clk_logic crossing to the word bit crossing (`word_delay`).

## 6. Verification

tests/test_accumulator.py compiles the accumulator and the wrapper with iverilog, runs the testbenches in tests/cases/ and compares every word with a bit-exact Python reference and with the exact r K / P. The cases and their checks are listed below. All 27 tests pass.

| Case | Checks |
|------|--------|
| P = 14.3, 13.7, 14 + 1/4096, 14.0, 13.7 with the largest gain | Every word, held words, code error, average modulus within 1/N of P |
| P = 14.0 | Codes always 0, modulus always 14 |
| P = 14 + 1/4096 | Carries exactly at steps 4096 and 8192 |
| P = 14.3, K = 12500 | Steps 1 to 4 are (14, 262), (14, 524), (14, 787), (15, 175) |
| Largest gain at P = 13.7 | Code saturates at 1023 |
| Integer mode | Modulus 14, code 0 |
| P = 0, 13.5, one LSB outside either end, 20.0, 31.99 | Clamped, flagged, flag cleared by a valid write |
| Rewrite 14.3 to 13.7 and 13.7 to 14 + 1/4096 | Words frozen 18 clocks, then continue from the residue reached |
| Stop of `run` | Words return to steps 1 and 2, then continue at 3 and 4 |
| Reset | Known outputs before the first clock edge |
| Wrapper start, reset release, reset pulse | Valid words before the first edge, changes only at rising edges, release latency |
| Wrapper plusargs | Missing or out-of-range words report an error |

A factor of 2 in the code, a code or modulus taken from the neighbouring step, and a hold that starts from the wrong residue each make at least 17 of the tests fail.

## 7. Design failures

1. The first cut computed the words in one clock from the residue register, through the step adders and a 16 x 23 bit product. The quick synthesis above gave 6402 cells, 71668 um2 and -5.33 ns of slack at 8 ns. The pair register now runs one pair ahead, the product is 14 x 14 bits with the rounding folded in, and the scaled gain keeps 3 fractional bits. The cost is at most 0.12 code of extra error.
2. Word registers with an asynchronous reset cannot hold steps from residue 0 while reset is asserted, because those values depend on P and the reciprocal takes clocks. The hold is therefore a synchronous `run` input separate from `rst_n`, and the wrapper replays the frequency write before the first SPICE step.
3. After a frequency write, the pair computed with the old P was first coded with the new scaled gain and base modulus, a mixed pair that gave a wrong modulus across a base change. The pending pair is now recomputed from its own starting residue with the new P before the words are released.

## Rounding with error feedback

The rounding error of each code is added to the next code before it is rounded, so the code error is the first difference of a bounded error. In a near-integer channel plain rounding leaves a one-code sawtooth at the residue's wrap rate, which for P = 14 + 1/64 lies at 3.9 MHz inside the loop bandwidth. With the feedback that tone is scaled by 2 sin(pi/64), about 0.1 (tests/test_logic_rounding.py). The transistor loop of this release runs with the feedback (doc/notes/loop.md, section 9).
