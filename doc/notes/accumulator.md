# Accumulator

## 1. Design

The accumulator dithers the MMD modulus with a first-order accumulator on the fractional part of P and gives the DTC code that cancels the quantization error of each divider edge. It computes two reference cycles per 125 MHz logic clock. Word A is the earlier cycle and word B the later one, and each word is `{mod[1:0], code[9:0]}` with mod = modulus minus 13.

For P below 14 the base modulus is 13, otherwise 14, and a carry adds one to the base. The residue r after the step that produced the modulus sets the code of that step, code = r K / P + B q(r), rounded and saturated at 0 and 1023. Divider edge k is early by r T_in with T_in = Tref / P, so a delay of r Tref / P (code / K reference periods) cancels it. The retimer loads the modulus and the code of one step after the same divider edge, the modulus for the cycle that starts and the code for the edge that ends it.

The reciprocal 1/P is computed by a restoring divider, one quotient bit a clock, after each frequency write. The words are frozen until the pipeline has been refilled with the new P and its reciprocal. The residue carries on across a write.

## 2. Ports

The module ports are listed below. Every register is reset asynchronously by `rst_n`, whose release must be synchronous to `clk`.

| Port | Width | Direction | Function |
|------|-------|-----------|----------|
| clk | 1 | in | Logic clock, 125 MHz |
| rst_n | 1 | in | Reset, active low. Words reset to modulus 14, code 0 (P = 14.0) |
| run | 1 | in | Low restarts the sequence from residue 0 and holds the words at steps 1 and 2 |
| integer_mode | 1 | in | Words fixed at modulus 14, code 0 from the next edge |
| freq_write | 1 | in | Takes `freq_word` on this clock and starts the divider |
| freq_word | 21 | in | P, 5 integer and 16 fractional bits |
| gain_word | 18 | in | K in DTC codes per reference period, 14 integer and 4 fractional bits |
| bow_word | 13 | in | B in 1/32 code, signed |
| word_a | 12 | out | Earlier cycle |
| word_b | 12 | out | Later cycle |
| class_a, class_b | 2 each | out | Residue of each word at or above 1/2, and q(r) at or above 2/3, for the calibration |
| busy | 1 | out | Divider running or pipeline refilling, words frozen |
| freq_error | 1 | out | Last written P was outside 13.7 to 14.3 and was clamped |

## 3. Arithmetic

The fixed-point formats are given below. The code differs from the exact r K / P + B q(r) by at most 1.15 codes in one step over the whole gain range (plus 0.0156 B for the 8-bit shape), because the error feedback carries up to one code of the previous step's rounding, and by at most 0.15 code on average (tests/test_accumulator.py).

| Quantity | Format | Note |
|----------|--------|------|
| Accepted P | 897843 to 937165 (P x 65536) | Clamped to the nearer end and flagged outside |
| Reciprocal | round(2^18 / P), 15 bits | 16 quotient bits, the first always 1 for an accepted P |
| Scaled gain K / P | 11 integer, 3 fractional bits | Registered every clock from `gain_word` |
| Residue | 16 bits | Upper 14 bits enter the gain product, upper 8 the bow shape |
| Bow shape q(r) | u (255 - u) with u the upper 8 residue bits, units of 2^-14 | Up to 16256 |
| Unrounded code x | r K / P + B q(r) in units of 2^-17 code, 31 bits signed | The bow term is floored to that unit |
| Carried error E | E + 2^16 held in 17 bits | Zero after a saturated code and at step 1 |

Both codes of a clock come from one sum of three terms, c_A = round(E + x_A) and c_B = round(E + x_A + x_B) - c_A, and the error carried on is that sum less its rounding. A change of `gain_word` or `bow_word` reaches the words at the fourth rising edge after it. A frequency write freezes the words for 18 clocks after the clock that takes the write (15 quotient clocks and three refill clocks).

## 4. Pipeline

The accumulator is a pipeline of four stages, each ending in registers. Every pair of steps carries its start residue and its index in the sequence from residue 0 (1 for steps 1 and 2, 2 for steps 3 and 4, 3 after that) through the stages. The stages are listed below.

| Stage | Registers | Work |
|-------|-----------|------|
| 1, residues | `step_*` | Residues and carries of both steps from the start residue and the fraction, bow shape q(r) of each |
| 2, products | `product_*` | r K / P from the upper 14 residue bits and the scaled gain, and q(r) B, for both steps. The residue classes |
| 3, unrounded codes | `code_a`, `code_b` | x = r K / P + B q(r). Its low 17 bits, and both clipped codes and range checks for a carry of 0 and of 1 into its upper bits |
| 4, words | `sequence_*`, `error_offset` | The low 17 bits of E + x_A and of E + x_A + x_B give the carries that select the codes and saturation, and the error carried to the next clock |

The error loop of stage 4 holds only a 17-bit and a 19-bit sum and a few selects, because E + 2^16 has 17 bits and each whole part is the upper part of x plus a carry. Integer mode replaces the words after their registers, from a registered copy of `integer_mode`, while the sequence runs on behind them.

`run` is registered once. The residues then restart from 0, and the restarted pair reaches the words at the fifth rising edge after `run` falls. The words show the running sequence until then. Once the words hold steps 1 and 2, the unrounded codes steps 3 and 4 and the residues and products later steps, the stages stop, so the first clock with `run` high moves the words to steps 3 and 4. While they are stopped, a change of K or B is not taken up, so the first two running pairs after the hold carry the K and B of the time the stages stopped.

After a frequency write the divider sets its first quotient bit with the write, because 2^20 exceeds every accepted P x 2^16 and the remainder 2^20 - P x 2^16 is below it. The fraction and base of the new P are taken with the write too, since the pipeline is stopped until it is refilled. In the last quotient clock the residues are recomputed from the start of the pair held in stage 3 with the new fraction, or from residue 0 while `run` is low. The products follow once the scaled gain of the new reciprocal is registered, and the unrounded codes a clock later, so that every pair uses one P throughout and the words continue from the residue reached.

## 5. Timing

The control logic is timed by `make logic-timing` (doc/notes/logic.md, section 3). With the flow's library and synthesis steps, the worst accumulator end points after the pipeline are the scaled gain (+1.38 ns), the carried error (+1.41 ns) and the bow shape (+1.41 ns), against -7.31 ns on the carried error before it.

## 6. Co-simulation wrapper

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

In the chip, P is written long before the loop runs. The wrapper replays the write and the divider on a 2 fs clock at the start of the run, so the words hold steps 1 and 2 from residue 0 after 40 fs, before the first divider edge. If clk_logic starts high, the words stay at steps 1 and 2 until it first falls. reset_n is passed through a two-flop synchronizer into `run`. When reset_n is high from the start, the words move to steps 3 and 4 at the first rising edge of clk_logic. After a release, they move at the third rising edge that follows it. After a reset pulse the words run on for four rising edges and restart at steps 1 and 2 at the fifth, because `run` is registered once more inside the accumulator and the restarted pair passes three stages. The start of the transistor loop, with reset_n high throughout, is the same as before the pipeline: steps 1 and 2 before the first rising edge of clk_logic and steps 3 and 4 from it, 0.826 ns after the clk_logic crossing in the check deck.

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

## 7. Verification

tests/test_accumulator.py compiles the accumulator and the wrapper with iverilog, runs the testbenches in tests/cases/ and compares every word with a bit-exact Python reference and with the exact r K / P + B q(r). The cases and their checks are listed below. All 38 tests pass.

| Case | Checks |
|------|--------|
| P = 14.3, 13.7, 14 + 1/4096, 14.0, 13.7 with the largest gain, and three cases with B | Every word and residue class, held words, code error, average modulus within 1/N of P |
| P = 14.0 | Codes always 0, modulus always 14 |
| P = 14 + 1/4096 | Carries exactly at steps 4096 and 8192 |
| P = 14.3, K = 12500, with B = 0 and B = 10 codes | Steps 1 to 4 by hand, and the residue classes |
| Largest gain at P = 13.7, B = -128 codes at P = 14 + 1/256 | Code saturates at 1023, and at 0 |
| Integer mode | Modulus 14, code 0 |
| P = 0, 13.5, one LSB outside either end, 20.0, 31.99 | Clamped, flagged, flag cleared by a valid write |
| Rewrite 14.3 to 13.7 and 13.7 to 14 + 1/4096 | Words frozen 18 clocks, then continue from the residue reached |
| Stop of `run` for 2 and for 9 clocks | The sequence runs on, restarts at steps 1 and 2 at the fifth edge, is held there, and moves to steps 3 and 4 with `run` |
| K or B written while running, five cases | Every word, with the new word taken at the fourth edge and not one edge earlier or later |
| Reset | Known outputs before the first clock edge |
| Wrapper start, reset release, reset pulse | Valid words before the first edge, changes only at rising edges, release latency, restart after a pulse |
| Wrapper plusargs | Missing or out-of-range words report an error |

Mutated copies of the accumulator, each run once through the tests, give these failures: products twice too large, 27 of 38; the modulus of the other step, 28; a refill after a write that starts from the fraction in place of residue 0, 28; a carry of code B that ignores the carry of code A, 26; a bow of the wrong sign, 7; a stop that restarts from the fraction, 3.

## 8. Design failures

1. The first cut computed the words in one clock from the residue register, through the step adders and a 16 x 23 bit product. A quick synthesis (plain `synth -flatten` and ABC onto the slow library, no derate) gave 6402 cells, 71668 um2 and -5.33 ns of slack at 8 ns. The pair register now runs one pair ahead, the product is 14 x 14 bits with the rounding folded in, and the scaled gain keeps 3 fractional bits. The cost is at most 0.12 code of extra error.
2. Word registers with an asynchronous reset cannot hold steps from residue 0 while reset is asserted, because those values depend on P and the reciprocal takes clocks. The hold is therefore a synchronous `run` input separate from `rst_n`, and the wrapper replays the frequency write before the first SPICE step.
3. After a frequency write, the pair computed with the old P was first coded with the new scaled gain and base modulus, a mixed pair that gave a wrong modulus across a base change. The pending pair is now recomputed from its own starting residue with the new P before the words are released.
4. The error feedback of the previous release chained code A's rounding into code B in one clock, after the holding multiplexer and the products. With the flow's recipe the control logic came to -7.31 ns at 8 ns (doc/notes/logic.md, section 3), and the design review, with the plain recipe, gave -10.40 ns before the bow term was added. The codes now come from one sum of three terms over the pipeline of section 4.
5. The first pipelines held a product and the sum of both products in one stage, which ended at -1.62 to +0.31 ns over five syntheses of variants, and the rounding stage formed full 31-bit sums for both codes, -1.85 ns on the carried error in the first of them (flow recipe). The slack of one path moved by up to 0.9 ns between syntheses of RTL that differed elsewhere. The sum now has its own stage, which also forms both codes and range checks for each carry, and the loop is left with the low 17 bits. The stage this added would have lengthened the freeze after a write to 19 clocks, so the divider sets its first quotient bit with the write and the freeze stays at 18.

## Rounding with error feedback

The rounding error of each code is added to the next code before it is rounded, so the code error is the first difference of a bounded error. In a near-integer channel plain rounding leaves a one-code sawtooth at the residue's wrap rate, which for P = 14 + 1/64 lies at 3.9 MHz inside the loop bandwidth. With the feedback that tone is scaled by 2 sin(pi/64), about 0.1 (tests/test_logic_rounding.py). The transistor loop of this release runs with the feedback (doc/notes/loop.md, section 9).
