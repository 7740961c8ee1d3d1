# code_retimer

## 1. Design

The code retimer sits between the 125 MHz logic and the divider path. It makes the logic clock, registers the two words that the logic launches on every logic clock, hands each divider cycle its modulus and each DTC edge its code from them, counts divider edges in Gray code, captures the sampler sign and flags a lost reference. It is built from 668 hand-drawn lv transistors and uses no kit standard cell. The version without the word register held 428, and the kit-cell version before it 1106 (sg13g2_dfrbp_1, sg13g2_mux2_1, gates, delay and tie cells) for the same ports.

Every clock input enters through one inverter of sg13g2_inv_1 size, so the mmd, the DTC and the reference buffer each see one small gate. Every storage node is held by a keeper or a clocked feedback inverter, so the cell keeps its state with any clock stopped and the operating point has no floating node. No flip-flop has a reset except those of the loss detector.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| ref | input | buffered reference, 250 MHz |
| div | input | mmd output, rising edges in step with ref rising edges in lock |
| dtcout | input | DTC output, a few hundred ps after div |
| words23 to words12 | input | word A = {mod1 mod0 code9 ... code0} |
| words11 to words0 | input | word B, same order |
| sign | input | sampler decision, valid about 1 ns after each comparison |
| clk_logic | output | reference divided by 2, changes on reference falling edges |
| p2 p1 p0 | output | mmd ratio minus 8 |
| code9 to code0 | output | DTC code |
| gray2 gray1 gray0 | output | Gray count of divider edges |
| signs1 signs0 | output | sign pair for the logic |
| ref_lost | output | high after four divider edges with no reference edge |
| vdd, vss | supply | 1.2 V and ground |

## 2. Cells

The netlist defines six small subcircuits ahead of code_retimer, listed in the next table. All devices are sg13_lv_nmos and sg13_lv_pmos at L 0.13 um, except the keepers and the loss delay inverters.

| Subcircuit | Devices | Function |
|---|---|---|
| retimer_mux | 4 | transmission-gate 2:1 selector, out = a while sel is high |
| retimer_dff | 12 | master-slave flip-flop on the clock rising edge, transmission-gate latches, each held by a 0.15/1 um keeper inverter |
| retimer_clear_dff | 14 | retimer_dff with a clear nmos on the master node and a clear pmos on the slave node |
| retimer_latch | 6 | inverting latch, transmission gate, inverter and keeper |
| retimer_hold | 8 | retimer_latch with an output inverter, q = d while en is high |
| retimer_c2mos | 4 | clocked inverter, used for the sign pair |

The flip-flops take both clock phases (clk and clk_n, one inverter apart). Each latch path has a pass gate and an inverter, about 40 ps at tt, against a clock skew of one lightly loaded inverter. The keepers give 18 uA (nmos) and 4 uA (pmos) against about 100 uA through the pass gates, so a write is never held back by more than a few ps.

The device count by function is given below.

| Function | Devices |
|---|---|
| clock inputs and buffers | 18 |
| logic clock toggle and drivers | 22 |
| word register (12 retimer_hold, 12 retimer_dff) | 240 |
| word selection (12 selectors) | 48 |
| modulus register with coding | 33 |
| DTC code register | 120 |
| Gray count | 54 |
| sign capture | 64 |
| reference loss | 69 |
| total | 668 |

## 3. Logic clock

The logic clock is a static master-slave toggle on reference falling edges, built from two transmission-gate latches with clocked feedback inverters. The master follows the slave node `toggle_s` while the reference is high, and the slave takes the master's inverted output `toggle_mb` while the reference is low. `clk_logic`, the word select and its complement are each one inverter after the slave, and the slave is clocked from the input inverter, because the word register and the selectors switch with it and any delay of the select comes off the time in which word A reaches the modulus register. `clk_logic` rises 0.22 ns after the reference falls at the pins (tt), so in lock it changes about 2.2 ns plus the DTC delay after one divider edge and 1.8 ns less the DTC delay before the next (about 0.85 ns at slow, where `clk_logic` comes 0.30 ns after the reference and the delay is up to 0.85 ns).

The toggle has no reset, so its start phase is set from outside by `.ic` on all four latch nodes, with the master consistent with the slave. The levels are given in the next table. They assume that the reference is high, or at the mid-level of the self-biased reference buffer, at the operating point, so that the master is open to the slave.

| Deck | toggle_s | toggle_sb | toggle_m | toggle_mb | clk_logic at start |
|---|---|---|---|---|---|
| testbench (`xdut.`) | vdd | 0 | vdd | 0 | low |
| closed loop (`xalloq.xcode_retimer.`) | 0 | vdd | 0 | vdd | high |

## 4. Word register, selection and capture

In lock fb meets ref, so div leads ref by the whole DTC delay, intrinsic delay plus up to one divider input period (381 to 674 ps at tt, section 15, and up to 848 ps at slow with the present DTC). Word A is then needed as early as about 1.2 ns after the logic clock edge at slow, before the logic's words are valid. Both words are therefore registered in the cell on the `clk_logic` rising edge that launches the next pair from the logic, and each pair is used one logic clock after its launch. Modulus and code take the same extra clock. The logic then needs only an ordinary setup to this edge.

Word A is read only while `clk_logic` is high, so each of its bits is one retimer_hold, open while `clk_logic` is low and closed by the rising edge. Word B is read while `clk_logic` is low, after the logic has launched the next pair, so each of its bits is a retimer_dff on the rising edge. This saves 48 transistors against 24 flops. The register cells are clocked by `select` and `select_n`, the same lines that switch the selectors. `select` rises with `clk_logic` at the pin, ahead of any word change, because the logic's words change only after its own clock tree and flops.

`clk_logic` drives the select input of the word selectors through its own driver (`select`, `select_n`). A divider edge that finds `clk_logic` high selects word A, otherwise word B. Because `clk_logic` is steady from well before a divider edge until well after the DTC edge that follows it, the same level selects the word for both registers, and the selected word never has to pass through a register of its own.

The registers are listed in the next table.

| Register | Clock | Data | Output |
|---|---|---|---|
| word A (`xword_a11` to `xword_a0`) | open while `clk_logic` is low, closed by its rising edge | words23 to words12 | word_a11 to word_a0 |
| word B (`xword_b11` to `xword_b0`) | `clk_logic` rising | words11 to words0 | word_b11 to word_b0 |
| modulus | div rising, from div_n and divm | selected mod, coded as p1 = mod1 or mod0, p0 = not mod0 | p1, p0 (p2 tied high by a pmos) |
| DTC code | dtcout rising | selected code9 to code0 | code9 to code0 |
| Gray count | div rising | next Gray state | gray2 to gray0 |
| sign chain | alternate reference phases | sign, delayed by one and two reference periods | internal |
| sign pair | reference low phase after a falling `clk_logic` | the two sign samples | signs1, signs0 |
| loss chain | div rising, cleared by every reference edge | 1, shifted four deep | ref_lost |

The modulus maps to p as follows: mod 0 gives 101 (13), mod 1 gives 110 (14) and mod 2 gives 111 (15). The nor of mod1 and mod0 is formed ahead of the p1 flip-flop, and both modulus flip-flops drive p through one 0.74/1.12 um inverter. Their clocks are div_n from the input inverter and divm, one inverter after it, so the slave opens one gate after the divider edge. The delay from div rising to p at the pins is given in the next table, for the two edges of a pattern in which p1 and p0 both change on every divider edge (5 fF on each p, build/div_to_p, schematic, netlist without the word register, which does not lie on this path). The mmd reads p about 559 ps after the divider edge at tt and 600 ps at the slow corner.

| Corner | div to p1 | div to p0 |
|---|---|---|
| tt | 229 and 250 ps | 250 and 229 ps |
| slow | 323 and 339 ps | 339 and 323 ps |
| fast | 167 and 182 ps | 182 and 167 ps |

The modulus loaded at a divider edge serves the divider cycle that starts there. The code loaded at the DTC edge just after it serves the DTC edge that ends that cycle. In the table below, times are counted from the reference falling edge that makes the logic clock rising edge L, and T is the reference period (4 ns). In lock the divider edges lie at 0.5 T, 1.5 T and 2.5 T less the DTC delay.

| Word | Launched by the logic at | Selected by the divider edge at | Modulus for the cycle | Code for the DTC edge at |
|---|---|---|---|---|
| A | L minus one logic clock | 0.5 T (clk_logic high) | 0.5 T to 1.5 T | 1.5 T |
| B | L minus one logic clock | 1.5 T (clk_logic low) | 1.5 T to 2.5 T | 2.5 T |

Word A leaves its latch at L, so the divider edge at 0.5 T less the DTC delay finds it through one selector, already switched by `select`. The words themselves must be valid at the pins before the next rising edge of `clk_logic` by the setup of the register (section 11).

## 5. Gray count

The count steps 000, 001, 011, 010, 110, 111, 101, 100 on every divider edge. The next state is formed by three selectors: gray0 takes gray2 xnor gray1, and gray0 chooses for gray1 between holding and taking not gray2, and for gray2 between holding and taking gray1. Every state is valid, so the count needs no reset. Exactly one output changes on each divider edge, which lets the logic sample it in its own clock domain.

## 6. Sign capture

Six inverting latches, open alternately while the reference is high (sign_a, sign_c, sign_e) and low (sign_b, sign_d, sign_f), form a shift register clocked by ref_p and refc. sign_a closes on every reference falling edge, 2 ns after the comparison that it belongs to. In the reference low phase after a falling `clk_logic`, sign_d holds the sample of the previous reference falling edge and sign_f the one before it.

The output pair is a static latch for each bit, loaded by a clocked inverter and held by a clocked feedback inverter. Its load pulse is high while ref_n, refc and `toggle_mb` are all high, that is in the reference low phase that starts where `clk_logic` falls. `toggle_mb` changes only at reference rising edges, and ref_n falls two gates before any change of `toggle_mb` reaches the nand, so the pulse cannot glitch. refc holds the pulse back until sign_d and sign_f have settled. The pair then holds for one logic period, half a logic period away from the edge at which the logic samples it.

The mapping is given below for a logic clock rising edge L at which the logic samples `signs1` and `signs0`. T is the reference period (4 ns), and a comparison is the reference rising edge at which the DTC-delayed divider edge is compared.

| Output | Comparison | Word whose code set that edge |
|---|---|---|
| signs1 | at L minus 2.5 T | word A launched three logic clocks before L |
| signs0 | at L minus 3.5 T | word B launched four logic clocks before L |

So the pair at L holds word B of one logic clock and word A of the next logic clock, which are consecutive comparisons. The word register adds one logic clock to both, which is the word latency of 1 in the calibration logic (`WORD_LATENCY` in rtl/dtc_calibration.sv, `word_latency` in alloq/model/timeloop.py). Both pair signs1 with word A launched three clocks before L and signs0 with word B launched four clocks before, in agreement with this table (read from the source, not run).

## 7. Reference loss

Each edge of the reference, rising or falling, makes a low pulse on `loss_clear_n`, the xnor of ref_p and a copy delayed by four inverters (the middle two at L 0.5 um). The pulse is 0.43 ns wide at tt, 0.63 ns at the slow corner and 0.31 ns at the fast corner, and reaches 35 mV or less (build/div_to_p, schematic). The xnor is one transmission-gate selector. The pulse clears a chain of four flip-flops, which shifts a 1 in on every divider edge. The first stage has its input tied high, so its master is a single pull-up while div is low. The clear acts on both latches of every stage, so it holds at any phase of div. With the reference running, the chain is cleared every 2 ns and never fills. With the reference stuck at either level, `ref_lost` rises on the fourth divider edge after the last reference edge, and the first reference edge that comes back clears it.

## 8. Start-up conditions

The toggle must be started by `.ic` as in section 3. The two pair latches have no preferred state, so both decks also start them low with `.ic` on `signs1_n` and `signs0_n` at vdd. The retimer testbench starts `clk_logic` low, which leaves the word B slaves closed at the operating point, and its operating point failed with them free (section 13), so it also starts them with its first word B.

In the whole loop, the latches that are closed at the operating point must also be started by `.ic`, because source stepping fails otherwise (section 13). The reference is high, `clk_logic` is high and div and dtcout are low at that point, so the closed latches are the word A latches, the word B masters, the slaves of every other flip-flop and the sign latches sign_b, sign_d and sign_f. The next table gives the nodes under `xalloq.xcode_retimer.`. The levels stand in `benches/loop_retimer_start.sp`, which the loop deck includes when the transistor retimer is in the loop, and the start words and start code come from the run's parameter file (`alloq/loopdeck.py`, `start_words`). They agree with the word inputs, which are all low at the operating point.

| Nodes | Level | State |
|---|---|---|
| xgray2_reg.b, xgray1_reg.b, xgray0_reg.b | vdd | Gray count 000 |
| xp1_reg.b, xp0_reg.b | 0, vdd | p = 101 (mod 0) |
| xcode9_reg.b to xcode0_reg.b | vdd | code 0 |
| loss1_b, xloss2.b, xloss3.b, xloss4.b | vdd | ref_lost low |
| xsign_b.x, xsign_d.x, xsign_f.x | 0, vdd, vdd | any sign history |
| xword_a11.x to xword_a0.x | bit n of the start word A | word A register (closed) |
| xword_b11.a to xword_b0.a | bit n of the start word B | word B master (closed) |
| xword_b11.b to xword_b0.b | complement of bit n of the start word B | word B slave (open, set to agree) |

Bits 11 and 10 of a word are mod1 and mod0, and bits 9 to 0 the code. The start words serve every divider edge before the first rising edge of `clk_logic`: word A those of the first `clk_logic` high phase and word B those of the low phase after it. From that rising edge on the register carries the words that the logic presents before it, which in the loop deck are the preload words (steps 1 and 2 from residue 0). The start words must therefore be the two accumulator steps before them, step -1 (word A) and step 0 (word B), so that the moduli and codes form one accumulator sequence from the first divider edge. All-low levels would give modulus 13, a lasting step of one divider period in a channel near 14.3.

With F the fraction of P and K the DTC gain in codes per reference period, step 0 ends at residue 0 after a carry, and step -1 ends at residue 1 - F with a carry only when F is at least 1/2. The next table gives them for the two ends of the channel range.

| P | Word A (step -1) | Word B (step 0) |
|---|---|---|
| 14.3 | mod 1 (14), code round(0.7 K / 14.3) | mod 2 (15), code 0 |
| 13.7 | mod 1 (14), code round(0.3 K / 13.7) | mod 1 (14), code 0 |

The code register (`xcode9_reg.b` to `xcode0_reg.b`) holds the code of the first fb edge, and the loop deck starts it at the code of step -2 (`start_code`, round(0.4 K / 14.3) at 14.3), which continues the same sequence. With code 0 there instead, the first period of the behavioural loop came 0.4 of an mmd input period long and the loop held 21.9 ps (`make behavioural`, with the behavioural twin of the constant-slope DTC then in place), against 3.08 ps with the start code and the present twin. The modulus register serves only the mmd's first count from its own start state. The behavioural cell takes its start words and start code from the same parameters, as the initial states of its flip-flops.

A hand run of the retimer bench deck at tt, started as the loop starts (`clk_logic` high, every level of the table, start words of P = 14.3 with K = 8383, so word A is mod 1 with code 410 and word B mod 2 with code 0), converged at its operating point by gmin stepping (9 s of CPU), and its first divider edge, which came in the low phase, loaded modulus 15 and code 0 from word B. The whole loop was not run with these levels.

## 9. Testbenches

### 9.1 Retimer bench

The testbench (benches/retimer.sp, written with its patterns by benches/retimer_gen.py) drives every input through a kit inverter from a PWL source with 50 ps edges. The reference starts high, so `clk_logic` first rises at about 2.3 ns. Divider edges rise ahead of each reference rising edge by the largest DTC delay of the corner, which the deck measures on the DTC cell before the main run (section 15), and it prints the div lead it used. The DTC edge follows div by that lead less 0, 0.1, 0.2 or 0.3 ns in turn, so it lies at or just ahead of the reference edge. Every output is loaded with a kit inverter, and the loads and drivers have their own supply.

The words are launched as the logic launches them, once a logic clock. They are valid 1.0 ns after `clk_logic` rises at tt (1.37 ns after the source reference falls), about where the co-simulated logic gives them (0.83 ns at slow). On even clocks of the random part they change already 0.3 ns after `clk_logic`, which checks that the register closes before the logic's next words arrive. `sign` changes 1 ns after each reference rising edge. Its level at each comparison is bit 0 of the code that set the delay of the fb edge compared there, so the sign map is checked against the words themselves.

The run has three parts. The first 16 logic clocks carry random words and give the error count and the power. In the next 16 logic clocks both words alternate between two words that differ in every bit and are valid 6.0 ns after the usual time, 0.1 ns later on each clock, so the first wrong capture gives the margin. The reference then stops low after 262 ns and returns at 288 ns.

The figures are listed in the next table.

| Figure | Meaning |
|---|---|
| retimer_errors | wrong p or code values 2 ns after each divider edge of the first 16 logic clocks |
| retimer_capture_margin_ns | largest added delay of both words, beyond the valid time 1.0 ns after `clk_logic`, at which both polarities of every bit still captured correctly |
| retimer_div_lead_ns | lead of div on the reference used by the run |
| retimer_lead_ok | 1 when retimer_errors is 0 and the margin is not negative, both with div ahead by that lead |
| refloss_ok | 1 when ref_lost stays low with the reference running, is low after the third and high after the fourth divider edge without a reference edge, and clears 1 ns after the reference returns |
| gray_ok | 1 when the count steps by one Gray state at every divider edge of the run |
| sign_map_ok | 1 when, at every logic clock rising edge from the fourth on, signs1 holds the sign set by word A launched three logic clocks before and signs0 the one set by word B launched four logic clocks before |
| retimer_power_mw | mean supply power over the first 16 logic clocks |
| retimer_clk_delay_ps | reference falling to `clk_logic` rising, at the pins |
| retimer_dtc_intrinsic_ps | DTC delay at code 0, from the run of the DTC alone |
| retimer_dtc_largest_code | code of one whole divider input period at P = 13.7 (K / 13.7) |
| retimer_dtc_largest_ps | DTC delay at that code, used as the div lead |

The words alternate in the sweep, so each 0.1 ns step tests one polarity of every bit. The margin is therefore taken one step below the last step that passed.

### 9.2 P = 13.7 bench

The second deck (benches/retimer_p137.sp, written by the same script) runs the words of P = 13.7 through the retimer into the transistor mmd. The mmd is clocked at 13.7 x 250 MHz (3.425 GHz) by a rail-to-rail pulse behind 200 Ohm and two kit inverters, as in the mmd bench, its output is the retimer's div and it drives a kit inverter in place of the DTC input. The words are the accumulator's steps from residue 0, moduli 13 and 14 in the ten-step pattern 13 14 14 13 14 14 13 14 14 14, with the code 612 times the residue. They are valid 1.0 ns after `clk_logic`.

In lock fb meets ref, so div leads ref by the DTC delay that its code calls for: the intrinsic delay plus the residue in divider input periods. With the cycle lengths of the accumulator the reference edges are then evenly spaced, so the reference is a 250 MHz source placed at the first divider edge plus the intrinsic delay. Both are measured by the deck before its main run (section 15). The DTC edge stands at the reference edge. The deck starts the latches that are closed at its operating point as the whole loop does (section 8).

| Figure | Meaning |
|---|---|
| p137_cycle_errors | divider cycles, of the 12 from the first divider edge, whose length in input periods is not the modulus of their word |
| p137_cycles | cycles checked |
| p137_lead_min_ps, p137_lead_max_ps | least and largest lead of div on ref at the pins |
| p137_lead_error_ps | largest difference between the div lead and the intrinsic delay plus the residue |
| p137_first_div_ns | time of the first divider edge |
| p137_dtc_intrinsic_ps | DTC delay at code 0, from the run of the DTC alone |
| p137_first_div_placed_ns | first divider edge of the short first run, from which the reference is placed |

## 10. Pin loads

Each clock input (ref, div, dtcout) is one inverter of 0.74 um nmos and 1.12 um pmos, about 2.3 fF of gate at about 1.2 fF/um from the lv tables. Each word input is the input pass gate of its register cell, 0.3 um nmos and 0.42 um pmos of diffusion, with 0.72 um of inverter gate behind it while `clk_logic` is low (about 1.5 fF). `sign` is the input pass gate of sign_a, 0.3 um nmos and 0.42 um pmos, with 0.7 um of gate behind it while the reference is high (about 1.5 fF).

## 11. Results

The runs of this section placed div and the reference from values that the decks chose by their supply. The decks now measure these values, and section 15 gives their figures at tt.

The table gives the figures of the retimer bench (`signoff sim signoff/alloq.toml retimer --corner CORNER`, schematic), run at tt, slow and fast on the netlist with the word register. The CPU time is user and system time of the command from /usr/bin/time, on a machine shared with other runs. The last column gives the figures of the netlist without the register at tt, from the bench before it placed div ahead by the DTC delay (div 0.2 ns ahead, word A alone swept in 50 ps steps from 1.37 ns after the source reference falls).

| Figure | tt | slow | fast | without register, tt |
|---|---|---|---|---|
| retimer_errors | 0 | 0 | 0 | 0 |
| retimer_capture_margin_ns | 6.6 | 6.7 | 6.6 | 0.30 (other definition) |
| retimer_div_lead_ns | 0.63 | 0.85 | 0.54 | 0.2 |
| retimer_lead_ok | 1 | 1 | 1 | |
| refloss_ok | 1 | 1 | 1 | 1 |
| gray_ok | 1 | 1 | 1 | 1 |
| sign_map_ok | 1 | 1 | 1 | 1 |
| retimer_power_mw | 0.179 | 0.159 | 0.203 | 0.150 |
| retimer_clk_delay_ps | 214.5 | 302.2 | 158.2 | 215 |
| CPU time, s | 267 | 297 and 346 | 401 | 3.8 minutes of run time |

Counted from `clk_logic`, the words may be valid up to 7.6 to 7.7 ns after its rising edge at every corner, in 0.1 ns steps, which leaves 0.3 to 0.4 ns of setup to the next edge for the register, the bench drivers and the step. The row `retimer_capture_margin` holds the margin to at least 5 ns, so words valid within 6 ns of `clk_logic` are captured at every corner, and the flow may give the words an output delay of up to 2 ns at 125 MHz. Without the register, a run of the previous netlist at slow with div 0.85 ns ahead (finding H4 of the design review) captured right only with words valid within about 0.63 ns of `clk_logic`, against 0.83 ns from the logic.

The P = 13.7 bench (`signoff sim signoff/alloq.toml retimer_p137 --corner CORNER`, schematic) gave the figures below.

| Figure | tt | slow | fast |
|---|---|---|---|
| p137_cycle_errors | 0 | 0 | 0 |
| p137_cycles | 12 | 12 | 12 |
| p137_lead_min_ps | 331.5 | 531.7 | 234.0 |
| p137_lead_max_ps | 594.2 | 794.8 | 496.7 |
| p137_lead_error_ps | 4.5 | 2.6 | 7.1 |
| p137_first_div_ns | 4.935 | 5.084 | 4.833 |
| CPU time, s | 411 | 350 | 415 |

Every cycle of the ten-step pattern and the two after it lasted the modulus of its word, so each modulus bit, p1 among them, reached the mmd before it was read, with div ahead of the reference by the DTC delay of each residue and word A taken through the register. In a first run at tt over 22 cycles with a 5.8 ps step, the cycle lengths that it printed, read by hand, matched the pattern as well, but it stopped one divider edge short of its last measure and took 763 s, so the bench now runs 12 cycles at 25 points a divider input period.

The refbuf bench drives this cell from the reference buffer. With the word register it still flagged the loss of the sine and cleared it on return at every corner (`signoff sim signoff/alloq.toml refbuf --corner CORNER`, refbuf_loss_ok 1 and refbuf_rest_ok 1, 379, 369 and 105 s of CPU at tt, slow and fast), and its operating point converged by gmin stepping without start levels on the word register.

## 12. CPU time in the loop

The two runs below are 6 ns of the whole transistor loop at tt, run with `ngspice -b loop.sp` under /usr/bin/time on one thread. Both decks were written by alloq.loopdeck with p 14.3, band 5, vtune 0.556 V, a reference delay of 2.7 ns and a 2.8 ps maximum step. The old deck includes the kit-cell retimer and the previous reference buffer. The new deck includes the hand netlist, a reference buffer with a 40 kOhm pull that rests high without a sine (later replaced by the hysteresis stage, doc/notes/ref_buffer.md), and the start conditions of section 8. The operating point time was taken from a copy of each deck stopped at 28 ps, and the transient time is the difference.

| Deck | Retimer transistors | Loop transistors | Operating point | Transient | Total CPU |
|---|---|---|---|---|---|
| old | 1106 | 1718 | 106 s | 198 s | 304 s |
| new | 428 | 1040 | 95 s | 82 s | 177 s |

The word register adds 240 transistors, so the loop holds about 1280 with the netlists of this table. Its cost in the loop has not been run. Device evaluation sets the CPU of the loop (about 90% of it), so it may grow by up to a fifth of the transient time.

Both operating points converge by source stepping after gmin stepping has failed. The transistor counts expand the kit standard cells and count an m= device once. The two decks also differ in the reference buffer, so the figures compare the two loops as run and not the retimer alone.

The whole 40-cycle loop bench at tt gives the same comparison over 171 ns. With the kit-cell retimer the 40-cycle run took 4666 s of CPU (doc/notes/loop.md, attempt 2), and with the hand netlist and the hysteresis reference buffer, otherwise the same deck, 3257 s (`signoff sim signoff/alloq.toml loop --corner tt`, lock error 43.8 ps against 44.6 ps).

## 13. Design failures

- With one sg13g2_dlygate4sd1_1 (0.1 ns) in the loss detector of the kit-cell netlist, the clear pulse dipped only to 0.32 V and never reset the chain, so `ref_lost` rose while the reference was running (retimer bench, tt, refloss_ok = 0). Two sg13g2_dlygate4sd3_1 cells gave a 0.67 ns pulse and refloss_ok 1.
- The first kit-cell netlist drove `clk_logic` and the select from Q through sg13g2_buf_4 cells. At the slow corner `clk_logic` came 495 ps after the reference and word A had only 0.15 ns of bench margin (retimer bench, slow). Driving both from Q_N through sg13g2_inv_4 cells saved two stages (456 ps at slow) and gave 0.25 ns.
- The bench first passed its lists of expected values with -1 entries, which the ngspice expression parser reads as a subtraction from the value before. The lists came out short and the checks were misaligned. The entries are now non-negative, and each list length is checked before its result is printed.
- A first bench with a 20 ps maximum step and 10 ps output took about 11 minutes at tt. With a 50 ps maximum step and 20 ps output it takes about 8 minutes on the kit-cell netlist.
- The first transistor netlist used dynamic flip-flops of 8 devices (no keepers) and clocked inverters without keepers in the sign chain. It passed the bench at tt (margin 0.35 ns, 0.127 mW, 215 ps clock delay), but the operating point failed at the slow and fast corners: gmin and source stepping failed and the transient operating point stopped with NaN on every node (retimer bench). The same netlist also failed the operating point of the whole loop at tt. The storage nodes behind open pass gates and disabled clocked inverters float at DC. With `.option rshunt=1e10` added to a copy of the slow bench deck the operating point converged by gmin stepping, which confirmed the cause. A 0.15/1 um keeper inverter on every latch (4 devices a flip-flop, 2 a sign latch) gives each node a DC path, and the bench operating point now converges at all three corners. The sign latches became transmission-gate latches with keepers for the same reason.
- The whole loop at tt with the hand netlist failed its operating point. Gmin stepping, source stepping and the transient operating point all failed, and ngspice named xalloq.vtune_vco last. The reference buffer was not the cause, because the kit-cell retimer with the new buffer converged by source stepping. No chain of transparent latches closes a loop at the operating point, because the reference is high and div and dtcout are low, which closes the toggle slave, every flip-flop slave and every second sign latch. With the sign capture removed, or with the Gray count and loss detector removed, the loop converged by source stepping. Clocked feedback in place of the static keepers, so that no pass gate fights its keeper, did not help, and neither did `.ic` on the three Gray slaves and the three closed sign latches alone. With `.ic` on all 22 closed latch nodes, source stepping completed. The failure is therefore not one block or one ring but source stepping through many free bistable nodes at once, and it is avoided by the start conditions of section 8. Why the kit-cell netlist, whose latches are also free, converges without them is not known.
- With the word register added, the retimer bench at tt failed its operating point (gmin stepping, source stepping and the transient operating point all failed). The bench starts `clk_logic` low, so the twelve word B slaves are closed and free at the operating point, as the latches of the previous entry were. With `.ic` on their slave nodes (the first word B) the operating point converged at all three corners. The P = 13.7 bench also failed its operating point with the mmd's output low at the start, until it started the closed latches of section 8 as the whole loop does.
- The first P = 13.7 run at tt placed the reference from an assumed first divider edge of 4.60 ns, while the mmd gave 4.93 ns, so div led the reference by only 50 to 313 ps, and its stop time came one divider edge short of the last measure, which voided the run. The first edge of each corner is now read from a run of the deck (4.935, 5.084 and 4.832 ns), the source is set 50 ps ahead for its driver, the stop time counts from the first edge, and `p137_lead_error_ps` shows any misplacement.
- The behavioural cell (behavioural/code_retimer.sp) shifted its sign pair on every reference falling edge, the same edge that makes `clk_logic` rise, so the logic read either the comparisons 0.5 and 1.5 reference periods before its edge, in the wrong order, or those 1.5 and 2.5 periods before, depending on event order, against 2.5 and 3.5 periods in the transistor cell. The pair now loads at the reference rising edge after a falling `clk_logic`, from a three-stage chain, as the transistor cell does, and the cell has the word register with one logic clock of latency. A hand run of the cell alone at tt (words, divider and DTC edges from sources) gave the words one logic clock after their launch and signs1 and signs0 from the comparisons 2.5 and 3.5 periods before the logic clock edge.


## 14. Start of the loop at slow

The word register was taken out of one release, because a loop bench run at slow with it found the mmd stalled after one output edge. Hand runs of the loop deck at slow with the presets of a clean-clone sign-off run (band 2, vtune 0.542 V, gain word 80606, 25 ns each, fb saved) show that the stall belongs to the mmd's start and not to this cell. With the reference held until 14.5 ns, as the bench's first-edge run then held it, the mmd gave one output and no other up to 25 ns with either retimer (fb at 5.70 ns without the word register and 5.81 ns with it), while its clock ran at full swing. With the reference placed as the bench's release run places it (3.78 ns), both gave an fb edge every reference period from 9.87 and 9.99 ns. The mmd's start is taken up in doc/notes/mmd.md (F9).

The bench's first-edge run needs the first fb edge before the held reference. With the word register the first fb edge came at 6.58 ns at tt, 80 ps after the 6.5 ns hold of that release, where the mmd's first output came after 18 of its clock periods, so the loop bench failed there. The hold is now 8.5 ns at every corner (alloq/loop.py). The loop bench with the word register at slow and fast (ten cycles, the earlier presets) counted right and corrected with the right sign, 50.0 to 30.9 ps at slow and 50.0 to 16.7 ps at fast, with step_error_pct 15.04 and 8.62 (`signoff sim signoff/alloq.toml loop --corner slow` and `--corner fast` on a branch of this release). The retimer, retimer_p137 and refbuf benches were run again at every corner on this release and gave the figures of section 11.


## 15. Measured DTC delay and first divider edge

Both benches measure the delays that place div and the reference inside the deck, before the main run. The earlier decks chose them by the supply: a run below 1.17 V took the slow values, a run above 1.23 V the fast values, and any other run those of tt. A fast process at a low supply would therefore have been run with the delays of the slow corner. The values chosen before are listed in the next table.

| Value | Bench | tt | slow | fast | Now |
|---|---|---|---|---|---|
| div lead (`lead`) | retimer | 0.63 ns | 0.85 ns | 0.54 ns | DTC delay at code K / 13.7 |
| intrinsic delay (`intrinsic`) | retimer_p137 | 335.6 ps | 529.5 ps | 240.9 ps | DTC delay at code 0 |
| first divider edge (`first_div`) | retimer_p137 | 4.933 ns | 5.084 ns | 4.832 ns | first edge of a short run of the deck |

The deck is read with the parameter `probe` at 1, which selects the DTC cell alone, driven and loaded as in the dtc bench. Its input is a 250 MHz pulse behind 200 Ohm and two kit inverters, and its output drives two sg13g2_dfrbp_1 clock pins and 10 fF. The input stays high for 1.5 ns, longer than the delay of code 1023 at slow, because a falling input resets the ramp. Each DTC run holds one code from DC sources, is set by `alterparam dtc_code` and `reset`, lasts 7 ns at a 5 ps maximum step, and reads the second input edge.

The retimer bench runs codes 0, 160, 320, 480 and 640, the span of the loop's first gain fit. A least-squares line over them gives the LSB, and K is 4 ns over the LSB. The largest code is K / 13.7 rounded, at most 1023, which is one whole divider input period at P = 13.7, the same bound as the earlier lead of intrinsic delay plus one divider input period. A last DTC run at that code gives the div lead. `alterparam` then sets `lead` and sets `probe` to 0, and `reset` loads the bench itself.

The P = 13.7 bench runs code 0 only. It then runs the bench with the reference placed from an assumed first edge of 4.9 ns and stops as soon as div has risen (`stop when`). The reference cannot change the first cycle, because p changes only on div edges. The main run places the reference from the measured first edge and the measured intrinsic delay, and it ends 50 ns after that edge. A DTC run without an output edge, or a first-edge run without a divider edge, voids the checks of its bench (retimer_errors and p137_cycle_errors 1000).

The figures at tt before and after the change are given below. The earlier decks were run with `signoff sim signoff/alloq.toml retimer --corner tt` and `signoff sim signoff/alloq.toml retimer_p137 --corner tt`, and the measuring decks with the same two commands. The CPU time is user and system time of each command from /usr/bin/time, on a machine shared with other runs.

| Figure | Before, tt | After, tt |
|---|---|---|
| retimer_errors | 0 | 0 |
| retimer_capture_margin_ns | 6.6 | 6.6 |
| retimer_div_lead_ns | 0.63 | 0.67386 |
| retimer_lead_ok | 1 | 1 |
| refloss_ok | 1 | 1 |
| gray_ok | 1 | 1 |
| sign_map_ok | 1 | 1 |
| retimer_power_mw | 0.17852 | 0.17934 |
| retimer_clk_delay_ps | 214.51 | 214.51 |
| retimer_dtc_intrinsic_ps | | 380.68 |
| retimer_dtc_largest_code | | 595 |
| retimer_dtc_largest_ps | | 673.86 |
| CPU time of retimer, s | 164.6 | 172.3 |
| p137_cycle_errors | 0 | 0 |
| p137_cycles | 12 | 12 |
| p137_lead_min_ps | 330.31 | 378.27 |
| p137_lead_max_ps | 592.93 | 641.47 |
| p137_lead_error_ps | 5.874 | 2.412 |
| p137_first_div_ns | 4.9364 | 4.937 |
| p137_dtc_intrinsic_ps | | 380.68 |
| p137_first_div_placed_ns | | 4.9364 |
| CPU time of retimer_p137, s | 163.5 | 196.6 |

At tt the present DTC takes 380.68 ps at code 0, 45 ps more than the 335.6 ps that the earlier P = 13.7 deck assumed. Its reference therefore comes 48 ps later, and the largest difference between the div lead and the DTC delay of its residue fell from 5.9 to 2.4 ps. The div lead of the retimer bench grew from 0.63 to 0.674 ns, and the words were captured with the same margin. The main run's first divider edge came 0.6 ps after that of the first-edge run. The CPU time grew by 8 s and 33 s.

The measuring decks were not run at slow or fast here. Those corners run in the project's CI.
