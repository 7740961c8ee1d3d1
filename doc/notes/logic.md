# Control logic

## 1. Design

The control logic is the top `control` with the modules `sequencer`, `band_search`, `accumulator`, `dtc_calibration`, `lock_detector` and `registers`, all in one 125 MHz domain. doc/startup.rst gives the sequence, the modes, the registers and the bench results. Its bench (`python3 -m benches.logic.run`, bench `logic`) runs cocotb cases in Icarus around the cycle-by-cycle plant of alloq/model/timeloop.py, which also holds a Python controller on the same rules for the model's cold start.

The bank code is the number of bank bits at 1, which `control` drives as a thermometer from bit 0 on `band_code`. A bit at 1 switches a capacitor of `vco_core` in and lowers the frequency. The band search keeps a trial bit while the count over 256 reference cycles reaches 256 and clears it when the count falls short, and the window monitor takes one bit out when vtune stays above the window in lock and adds one when it stays below. The BAND and STATUS registers give the same code. The plant of the logic bench and of the model's cold start takes the bits as `control` drives them, counts the ones and reads the frequency from a table of frequency against bank code and vtune, linear in vtune between the table's points and beyond them. The logic bench uses the vco bench's table at tt (`tests/cases/vco_tuning_tt.txt`), and the model bench its own sweep of its oscillator deck at its corner. A plant given bits that are not a thermometer from bit 0 stops with an error.

The pump trim `icp_trim` is a table of the bank code in `control` (function `pump_trim`), mirrored by `PUMP_TRIM` in `alloq/model/timeloop.py`. The model bench, the loop bench and the cycle-by-cycle plant all take the trim from it, and the plant scales its pump current by 16 + trim mirror units. `tests/test_pump_trim.py` runs the RTL over the 16 codes through the override of the BAND register, compares bits, trim and STATUS with the mirror, and derives the table again from the committed tt table. The derivation takes the Kvco of each code as the vco bench does (least-squares slope over 0.30, 0.57 and 0.84 V), fits a line to it over the codes and chooses the trim whose 16 + trim units bring Icp Kvco nearest 260 uA times 240 MHz/V, with 260 uA at trim 4. The line is used because code 3 alone, 1.6 % above its neighbours, would otherwise take a trim below theirs. Kvco at tt falls only from 287 to 265 MHz/V over a bank that spans 12.6 % in frequency, far less than the cube of the frequency, so the table holds trims 0 to 2. The table below gives the figures (vco bench at tt, schematic, `signoff sim signoff/alloq.toml vco --corner tt --samples 0`).

| Bank code | Frequency at 0.57 V (GHz) | Kvco (MHz/V) | Fitted Kvco (MHz/V) | Trim | Icp Kvco against design |
|---|---|---|---|---|---|
| 0 | 7.441 | 287.1 | 292.6 | 0 | -4.3 % |
| 1 | 7.385 | 286.7 | 291.2 | 0 | -4.4 % |
| 2 | 7.329 | 288.4 | 289.8 | 1 | +2.1 % |
| 3 | 7.273 | 291.6 | 288.4 | 1 | +3.3 % |
| 4 | 7.214 | 287.0 | 286.9 | 1 | +1.7 % |
| 5 | 7.158 | 289.7 | 285.5 | 1 | +2.6 % |
| 6 | 7.101 | 284.7 | 284.1 | 1 | +0.8 % |
| 7 | 7.048 | 287.1 | 282.7 | 1 | +1.7 % |
| 8 | 6.991 | 282.1 | 281.3 | 1 | -0.1 % |
| 9 | 6.935 | 283.8 | 279.9 | 1 | +0.5 % |
| 10 | 6.881 | 279.2 | 278.5 | 1 | -1.1 % |
| 11 | 6.825 | 280.1 | 277.0 | 1 | -0.8 % |
| 12 | 6.771 | 274.7 | 275.6 | 1 | -2.7 % |
| 13 | 6.716 | 274.7 | 274.2 | 2 | +3.0 % |
| 14 | 6.662 | 269.9 | 272.8 | 2 | +1.2 % |
| 15 | 6.608 | 265.0 | 271.4 | 2 | -0.6 % |

The slope that the loop sees depends more on where vtune lands than on the code. At tt the vco bench gives 282 to 325 MHz/V from 0.30 to 0.57 V and 248 to 263 MHz/V from 0.57 to 0.84 V over the codes, and a trim by bank code cannot follow that.

The accumulator rounds each code of r K / P with first-order error feedback, so the rounding error of one step is added to the next. From residue 0 the sum of the code errors is minus the error carried on, at most half a code, and at P = 14 + 1/64 the rounding tone at 3.9 MHz falls from 0.048 code with plain rounding to under a tenth of that (tests/test_logic_rounding.py). This changes the code sequence of the transistor loop, whose start conditions hold code 0 and do not depend on it.

The code is r K / P + B q(r) with q(r) = 4 r (1 - r) from the upper 8 residue bits. The bow word B takes out the square term of the DTC's INL over the codes a channel uses, which the gain alone cannot (doc/notes/model.md, M1). The same sign-sign LMS fits it, with the residue middle (q(r) of 2/3 or more) as its regressor in place of the residue half. The last gear of K (K / 4096) runs 256 clocks, and both words are set to their mean over it. Averaging took the worst gain residue over 40 cold starts (five channels, eight seeds, plan parameters with a 5 ps bow) from 0.38 % with the old last gear (K / 2048, its last value) to 0.12 %, and finer gears without the mean did not go below 0.11 % (hand runs of alloq/model/timeloop.py with the gear constants changed). In lock K tracks with a step of K / 65536, except in a near-integer channel, where it votes only at wraps and keeps K / 2048. The accumulator hands the residue half and middle of each word to the calibration beside the word, and the testbench declares both.

The lock detector takes the sign's balance over the whole qualifying window (32 to 224 ones of 256) in place of a sign change every 32 cycles, as the plan asks, because the residue ramp of a near-integer channel can hold the sign on one side for up to 144 cycles in lock. With the calibration of this release, the earlier rule also raised lock within 18.4 us in all 44 cold starts of the model bench at tt (a run on a copy with the earlier rule), so the failing case that led to the change was not reproduced here. The logic bench's cases at P = 14 - 1/64 and 14 + 1/256 lock with either rule on its plant.

The calibration pairs the sign of word A with the residue launched three clocks before the sign pair is sampled, and the sign of word B with the one launched four clocks before. This counts the word register of the code retimer (doc/notes/code_retimer.md, section 4). The pairing concerns the words as they leave the accumulator, whose timing the pipeline of doc/notes/accumulator.md did not change.

A new K or B reaches the codes four clocks after the update, and the model's controller (alloq/model/timeloop.py) takes the words with the K and B of four clocks before (`WORD_LATENCY`). Before the pipeline the logic took two clocks for K and one for B while the model took none. The calibration registers the sequencer's `track` and `post_wrap_only`, so K tracks from the second clock in the locked state to the first clock after it, in the model too. The mean of the last gear is taken over the 256 words held before each update, so its sum starts from registers.

The start of a calibration clears `balanced` and restarts the offset window, so the LMS waits for a whole window of signs taken after the start (case `offset_before_lms`, 10 clocks from the calibration state to the LMS). On the logic before this change the LMS began 2 clocks after the calibration state, on a balance found during acquisition, and the case misses there (run of the case on a copy of commit 50b2b71). The change does not bring the trim to its final value before the LMS. In that case the trim is +7 when the LMS starts and -8 in lock, against +6 and -7 before the change, because the trim climbs during acquisition while K is 10 % off and comes down as K converges, so the balance point moves with K during the LMS. Two more plants (sampler offset +12 and -8 ps, runs of a scratch case on both versions) gave +9 against +7 and +4 against -24 with the change, and +6 against +8 and +5 against -25 without it.

## 2. Design failures

The failures met while the logic and its bench were built are listed below with cause and fix.

| Failure | Cause | Fix |
|---|---|---|
| The accumulator tests failed to elaborate once the accumulator had residue outputs for the LMS | The accumulator testbench connects the module with `.*`, which needs a signal for every port | The accumulator was left unchanged, and the calibration took the residue half from the code (code x 2P at least K, no divider). With the bow term the code no longer tells the residue, so the accumulator now gives the residue classes and the testbench declares them |
| The bow's shape came out near 2^16 for most residues in the first RTL (accumulator tests, residue classes wrong from the first word) | `16'(~upper)` extends the 8-bit residue to 16 bits before it inverts, so the upper byte of the inverse is all ones | The inverse is formed in an 8-bit variable first. The accumulator tests check the residue classes against the bit-true Python reference, and a known-answer test gives the codes with B = 10 codes |
| With the fine tracking step (K / 65536) the near-integer case missed: K stayed 0.99 % from a DTC drifted by 1 % after 24 us | In a near-integer channel K votes only at wraps, 47 times in 24 us at P = 14 + 1/128, so the fine step cannot follow | A near-integer channel keeps the step K / 2048 in lock. The case passes with K +0.07 % after the drift |
| The plant started 2 ns out of phase, and a loop started exactly at its frequency still held 10 ps after 100 clocks | The first frame starts half a reference period before reference edge 1, while the first divider edge was set a whole divider period after it | The first divider edge is set half a period ahead, so it meets reference edge 1 at 7 GHz |
| Loss of lock was never counted after a large oscillator jump | The window monitor saw vtune at the rail for 16 clocks and re-acquired before the 256-cycle count window ended | The window monitor acts only on clocks with exactly two divider edges, so a slipping loop is left to the count window |
| A reference controller one clock off in its sign pairing drove K to its bound at P = 13.7 and 14.3 | A sign paired with a neighbouring residue votes against the gain when the fraction lies above 1/2 | The pairing depth is a parameter in both the RTL and the model, and tests/test_logic.py holds the wrong depths as failing cases |
| At the slow corner the model's cold start held K at 6144 codes in every channel, 20.9 % above the dtc bench's 5083, and P = 14 + 1/64 did not lock within 60 us | The gain word's lower bound (98304, K = 6144) was set from the typical DTC, and the slow DTC needs fewer codes a period | The bound is 65536 (K = 4096), below the slow corner's 5083 with margin. Case `slow_dtc` runs the logic with the slow gain (it missed by 162 % with the old bound). The model's cold start at slow then locks in 14.2 to 16.6 us with K within 1 % in the four channels (model bench at slow with the new bound) |
| The sequencer read the window monitor's levels straight from their pins | The monitor's comparators change with vtune, asynchronously to the logic clock | `control` passes vtune_low, vtune_high and vtune_above_mid through two flip-flops, and the model's controller reads them two clocks late as well. The 13 cases of the logic bench pass, and the model's cold start at tt, slow and fast gives the same figures as without it |
| Locked at P = 14.2 with both signs then held at 1, K moved 2.6 % in about 50 us with lock still shown and no calibration fault (case `stuck_sign_after_lock` on the logic without the checks in lock, run on a copy) | The stuck, bound and trim checks ran only during calibration, while tracking updates K in lock | The checks run while K tracks. A hit sets the calibration fault, returns K and B to the words of the last calibration and stops tracking. The case passes with the fault after 4.1 us and K 0.01 % from its value at lock |
| On a plant that takes the bank bits as `control` drives them through the vco bench's table at tt, the logic never locked within 60 us at P = 13.7, 14.0, 14 + 1/64 and 14.3. Its searches ended on code 1 at P = 13.7 (vtune at 0 V in acquisition, four times), on 1, 1, 1 and then 15 at P = 14.0, alternately on 15 and 1 at P = 14 + 1/64 (vtune at 1.2 V and at 0 V), and on 15 at P = 14.3 (vtune at the 1.2 V rail, 6.76 GHz, five times). Run of the earlier RTL on a copy, driven by this release's logic bench plant from reset | The search kept a trial bit when the count fell below 256 and the window monitor added a bit for vtune above the window, as if a bit raised the frequency, while a bit of `vco_core` switches its capacitor in and lowers it. The model bench re-indexed its plant's bank as 15 less the code and the logic bench's plant counted bits the same way, so both plants agreed with the logic and neither with the cell | The search keeps a bit while the count reaches 256, the window monitor takes a bit out for vtune above the window, and both plants take the bits as `control` drives them through a frequency table of the cell. The same script on the repaired RTL locks in 16.3, 17.1, 17.1 and 16.3 us from reset on codes 10, 8, 8 and 5 with vtune at 0.469, 0.606, 0.637 and 0.545 V. tests/test_logic.py runs the first release's rule on the same plant as a failing case, and case `window_step` misses with the monitor's steps swapped |
| The pump trim of the logic was the bank code over 2, while the model and loop benches chose it from the measured Kvco, so the bandwidth rows were not taken with the trim that the logic sets. At tt the model bench landed on codes 11, 8 and 6, where the logic set trims 5, 4 and 3 and the model used 2, 1 and 3 | Two rules for one trim | One table in `control`, derived from the vco bench's Kvco at tt (section 1), mirrored in the model and taken by the model bench, the loop bench and the cycle-by-cycle plant. tests/test_pump_trim.py runs the RTL over the 16 codes against the mirror. With the logic's trim the model bench gives 3.98 to 4.59 MHz of bandwidth at tt, 3.84 to 4.47 MHz at slow and 4.01 to 4.56 MHz at fast (doc/notes/model.md, M6) |
| The LMS update of the gain word came to -9.73 ns at 8 ns (plain synthesis of section 3) | The sequencer's near-integer flag, a 21-bit compare on the frequency word, chose the step's shift amount ahead of the barrel shift, the adders, the clamp and the mean of the last gear | `track` and `post_wrap_only` are registered in the calibration, the step is chosen among three shifted words, and the mean sums the registered words. The gain word ends at +1.24 ns (flow recipe of section 3) |
| The LMS started 2 clocks after the calibration state (case `offset_before_lms` on the logic before this change) | `balanced` kept the value found during acquisition | The start of a calibration clears it and restarts the offset window, in the RTL and the model. The LMS then starts after 10 clocks. The trim at that point is still far from its value in lock (section 1) |
| K sat at its bound through the whole calibration with no calibration fault | The bound count needs 1024 updates, and the six gears last 768 clocks, so the fault could never fire during calibration | A K still at a bound after the last gear raises the calibration fault and restores the last good K, in the RTL and the model. Case `gain_out_of_range` (a DTC of 1.2 ps a code, K near 3330) checks it, and missed with the old rule |

## 3. Timing

`make logic-timing` runs scripts/logic_timing.py. It reads rtl/*.sv into Yosys with `read_slang` (top `control`) and follows the synthesis steps of the OpenROAD flow's Yosys script: `synth -flatten` with the Kogge-Stone adder map, flip-flops by `dfflibmap`, the flow's ABC speed script with its driver cell and load, hilomap and buffers for pass-through wires. The Liberty file and the cells left out are those of the flow's platform configuration (SLOW_LIB_FILES and DONT_USE_CELLS), `sg13g2_stdcell_slow_1p08V_125C.lib` of the flow's ihp-sg13g2 platform. OpenSTA then times the netlist with an ideal 8 ns clock on `clk`, a 5% late derate (`set_timing_derate -late 1.05`) and no wire load. Inputs and outputs carry no delay, so only register-to-register paths are timed. The script prints the worst setup slack, the total negative slack, the cell count and the worst slack of each register. It fails when a tool fails or stops early, when a cell is left unmapped, or when a line of the report cannot be read. `--liberty` takes another Liberty file, and `--recipe plain` maps with plain `synth -flatten`, `dfflibmap` and `abc`, as in the design review. Its outputs go to build/logic_timing.

The figures before and after the accumulator's pipeline (doc/notes/accumulator.md, section 4) and the calibration changes of section 1 are listed below, all from `python3 scripts/logic_timing.py` on the whole control logic (RTL synthesis, no wires). The libs.ref copy of the kit (`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, revision 0.1.4, the flow's copy is 0.1.3) differs in the pin capacitance ranges and gives slower paths.

| RTL | Library, recipe | Worst setup slack | Worst end point | Cells | Registers |
|-----|-----------------|-------------------|-----------------|-------|-----------|
| Before (commit 50b2b71, before the pipeline) | flow, flow | -7.31 ns | accumulator.round_error | 17177 | 682 |
| Before | kit libs.ref, flow | -8.02 ns | accumulator.round_error | 17177 | 682 |
| Before | flow, plain | -15.68 ns | accumulator.round_error | 10815 | 682 |
| After | flow, flow | +1.24 ns | dtc_calibration.gain_word | 15740 | 931 |
| After | kit libs.ref, flow | +1.03 ns | dtc_calibration.gain_word | 15740 | 931 |
| After | flow, plain | -6.70 ns | accumulator.step_carry_b | 11610 | 931 |

The plain recipe inserts no buffers. Its worst path is the stage enable, which passes nets of 55, 82, 139 and 66 loads on single-strength gates and spends 13 of its 14.5 ns there, so it measures the missing buffers rather than the logic depth. Before the pipeline the same recipe failed on the logic itself, from the register mode through the holding multiplexer, the 14 by 14 product, both roundings and the error feedback. The figures do not replace the flow's own slack, which adds wires, clock skew and its output delays.

## 4. Sign-off tool

`signoff run signoff/alloq.toml --only faults` was run once to check the fault. Besides the faulted copy it started a clean run of every bench row at every corner, the loop bench among them, and it ended after 82 s without a verdict line. The faulted copy's own run gave `failures = 4` on the logic bench (report in build/signoff/alloq/faults). The fault was then checked by hand on a clean copy of the branch with the patch applied (`python3 -m benches.logic.run`, 4 of 11 cases missed, K 35 % high), and the faults check was not run again.
