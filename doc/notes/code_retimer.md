# code_retimer

## 1. Design

The code retimer sits between the 125 MHz logic and the divider path. It makes the logic clock, hands each divider cycle its modulus and each DTC edge its code from the two words that the logic launches on every logic clock, counts divider edges in Gray code, captures the sampler sign and flags a lost reference. It is built from 428 hand-drawn lv transistors and uses no kit standard cell. The kit-cell version that it replaces held 1106 transistors (sg13g2_dfrbp_1, sg13g2_mux2_1, gates, delay and tie cells) for the same ports and function.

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

The netlist defines five small subcircuits ahead of code_retimer, listed in the next table. All devices are sg13_lv_nmos and sg13_lv_pmos at L 0.13 um, except the keepers and the loss delay inverters.

| Subcircuit | Devices | Function |
|---|---|---|
| retimer_mux | 4 | transmission-gate 2:1 selector, out = a while sel is high |
| retimer_dff | 12 | master-slave flip-flop on the clock rising edge, transmission-gate latches, each held by a 0.15/1 um keeper inverter |
| retimer_clear_dff | 14 | retimer_dff with a clear nmos on the master node and a clear pmos on the slave node |
| retimer_latch | 6 | inverting latch, transmission gate, inverter and keeper |
| retimer_c2mos | 4 | clocked inverter, used for the sign pair |

The flip-flops take both clock phases (clk and clk_n, one inverter apart). Each latch path has a pass gate and an inverter, about 40 ps at tt, against a clock skew of one lightly loaded inverter. The keepers give 18 uA (nmos) and 4 uA (pmos) against about 100 uA through the pass gates, so a write is never held back by more than a few ps.

The device count by function is given below.

| Function | Devices |
|---|---|
| clock inputs and buffers | 18 |
| logic clock toggle and drivers | 22 |
| word selection (12 selectors) | 48 |
| modulus register with coding | 33 |
| DTC code register | 120 |
| Gray count | 54 |
| sign capture | 64 |
| reference loss | 69 |
| total | 428 |

## 3. Logic clock

The logic clock is a static master-slave toggle on reference falling edges, built from two transmission-gate latches with clocked feedback inverters. The master follows the slave node `toggle_s` while the reference is high, and the slave takes the master's inverted output `toggle_mb` while the reference is low. `clk_logic`, the word select and its complement are each one inverter after the slave, and the slave is clocked from the input inverter, because any delay of `clk_logic` comes off the setup margin of word A. `clk_logic` rises 0.22 ns after the reference falls at the pins (tt), so in lock it changes about 2.2 ns after one divider edge and 1.8 ns before the next.

The toggle has no reset, so its start phase is set from outside by `.ic` on all four latch nodes, with the master consistent with the slave. The levels are given in the next table. They assume that the reference is high, or at the mid-level of the self-biased reference buffer, at the operating point, so that the master is open to the slave.

| Deck | toggle_s | toggle_sb | toggle_m | toggle_mb | clk_logic at start |
|---|---|---|---|---|---|
| testbench (`xdut.`) | vdd | 0 | vdd | 0 | low |
| closed loop (`xalloq.xcode_retimer.`) | 0 | vdd | 0 | vdd | high |

## 4. Word selection and capture

`clk_logic` drives the select input of the word selectors through its own driver (`select`, `select_n`). A divider edge that finds `clk_logic` high selects word A, otherwise word B. Because `clk_logic` is steady from well before a divider edge until well after the DTC edge that follows it, the same level selects the word for both registers, and the selected word never has to pass through a register of its own.

The registers are listed in the next table.

| Register | Clock | Data | Output |
|---|---|---|---|
| modulus | div rising, from div_n and divm | selected mod, coded as p1 = mod1 or mod0, p0 = not mod0 | p1, p0 (p2 tied high by a pmos) |
| DTC code | dtcout rising | selected code9 to code0 | code9 to code0 |
| Gray count | div rising | next Gray state | gray2 to gray0 |
| sign chain | alternate reference phases | sign, delayed by one and two reference periods | internal |
| sign pair | reference low phase after a falling `clk_logic` | the two sign samples | signs1, signs0 |
| loss chain | div rising, cleared by every reference edge | 1, shifted four deep | ref_lost |

The modulus maps to p as follows: mod 0 gives 101 (13), mod 1 gives 110 (14) and mod 2 gives 111 (15). The nor of mod1 and mod0 is formed ahead of the p1 flip-flop, and both modulus flip-flops drive p through one 0.74/1.12 um inverter. Their clocks are div_n from the input inverter and divm, one inverter after it, so the slave opens one gate after the divider edge. The delay from div rising to p at the pins is given in the next table, for the two edges of a pattern in which p1 and p0 both change on every divider edge (5 fF on each p, build/div_to_p, schematic). The mmd reads p about 559 ps after the divider edge at tt and 600 ps at the slow corner.

| Corner | div to p1 | div to p0 |
|---|---|---|
| tt | 229 and 250 ps | 250 and 229 ps |
| slow | 323 and 339 ps | 339 and 323 ps |
| fast | 167 and 182 ps | 182 and 167 ps |

The modulus loaded at a divider edge serves the divider cycle that starts there. The code loaded at the DTC edge just after it serves the DTC edge that ends that cycle. In the table below, times are counted from the reference falling edge that makes the logic clock rising edge L, and T is the reference period (4 ns). In lock the divider edges lie at 0.5 T, 1.5 T and 2.5 T.

| Word launched at L | Selected by the divider edge at | Modulus for the cycle | Code for the DTC edge at |
|---|---|---|---|
| A | 0.5 T (clk_logic high) | 0.5 T to 1.5 T | 1.5 T |
| B | 1.5 T (clk_logic low) | 1.5 T to 2.5 T | 2.5 T |

Word A is captured by the divider edge at 0.5 T. With div leading the reference by 0.2 ns, that edge comes about 1.6 ns after `clk_logic` rises (tt). The words must be valid at the pins before then by at least the delay of the selector and the nor plus the setup of the master latch. The code register is clocked later, by the DTC edge, so the modulus path sets the margin.

## 5. Gray count

The count steps 000, 001, 011, 010, 110, 111, 101, 100 on every divider edge. The next state is formed by three selectors: gray0 takes gray2 xnor gray1, and gray0 chooses for gray1 between holding and taking not gray2, and for gray2 between holding and taking gray1. Every state is valid, so the count needs no reset. Exactly one output changes on each divider edge, which lets the logic sample it in its own clock domain.

## 6. Sign capture

Six inverting latches, open alternately while the reference is high (sign_a, sign_c, sign_e) and low (sign_b, sign_d, sign_f), form a shift register clocked by ref_p and refc. sign_a closes on every reference falling edge, 2 ns after the comparison that it belongs to. In the reference low phase after a falling `clk_logic`, sign_d holds the sample of the previous reference falling edge and sign_f the one before it.

The output pair is a static latch for each bit, loaded by a clocked inverter and held by a clocked feedback inverter. Its load pulse is high while ref_n, refc and `toggle_mb` are all high, that is in the reference low phase that starts where `clk_logic` falls. `toggle_mb` changes only at reference rising edges, and ref_n falls two gates before any change of `toggle_mb` reaches the nand, so the pulse cannot glitch. refc holds the pulse back until sign_d and sign_f have settled. The pair then holds for one logic period, half a logic period away from the edge at which the logic samples it.

The mapping is given below for a logic clock rising edge L at which the logic samples `signs1` and `signs0`. T is the reference period (4 ns), and a comparison is the reference rising edge at which the DTC-delayed divider edge is compared.

| Output | Comparison | Word whose code set that edge |
|---|---|---|
| signs1 | at L minus 2.5 T | word A launched two logic clocks before L |
| signs0 | at L minus 3.5 T | word B launched three logic clocks before L |

So the pair at L holds word B of one logic clock and word A of the next logic clock, which are consecutive comparisons. The logic must hold the residues of its words for three clocks to pair them with these signs.

## 7. Reference loss

Each edge of the reference, rising or falling, makes a low pulse on `loss_clear_n`, the xnor of ref_p and a copy delayed by four inverters (the middle two at L 0.5 um). The pulse is 0.43 ns wide at tt, 0.63 ns at the slow corner and 0.31 ns at the fast corner, and reaches 35 mV or less (build/div_to_p, schematic). The xnor is one transmission-gate selector. The pulse clears a chain of four flip-flops, which shifts a 1 in on every divider edge. The first stage has its input tied high, so its master is a single pull-up while div is low. The clear acts on both latches of every stage, so it holds at any phase of div. With the reference running, the chain is cleared every 2 ns and never fills. With the reference stuck at either level, `ref_lost` rises on the fourth divider edge after the last reference edge, and the first reference edge that comes back clears it.

## 8. Start-up conditions

The toggle must be started by `.ic` as in section 3. The two pair latches have no preferred state, so both decks also start them low with `.ic` on `signs1_n` and `signs0_n` at vdd. The retimer testbench needs no other start condition.

In the whole loop, the latches that are closed at the operating point must also be started by `.ic`, because source stepping fails otherwise (section 13). The reference is high and div and dtcout are low at that point, so the closed latches are the slaves of every flip-flop and the sign latches sign_b, sign_d and sign_f. alloq/loopdeck.py writes the levels in the next table, under `xalloq.xcode_retimer.`. They agree with the word inputs, which are all low at the operating point.

| Nodes | Level | State |
|---|---|---|
| xgray2_reg.b, xgray1_reg.b, xgray0_reg.b | vdd | Gray count 000 |
| xp1_reg.b, xp0_reg.b | 0, vdd | p = 101 (mod 0) |
| xcode9_reg.b to xcode0_reg.b | vdd | code 0 |
| loss1_b, xloss2.b, xloss3.b, xloss4.b | vdd | ref_lost low |
| xsign_b.x, xsign_d.x, xsign_f.x | 0, vdd, vdd | any sign history |

## 9. Testbench

The testbench (benches/retimer.sp, written with its patterns by benches/retimer_gen.py) drives every input through a kit inverter from a PWL source with 50 ps edges. The reference starts high, so `clk_logic` first rises at about 2.3 ns. Divider edges rise 0.2 ns before each reference rising edge, and the DTC edge follows by 0.1, 0.2, 0.3 or 0.4 ns in turn. The words change 1.37 ns after each reference falling edge of the source, and `sign` changes 1 ns after each reference rising edge to a fixed pseudo-random pattern. Every output is loaded with a kit inverter, and the loads and drivers have their own supply.

The run has three parts. The first 16 logic clocks carry random words and give the error count and the power. In the next 13 logic clocks word A alternates between two words that differ in every bit and changes 50 ps later on each clock, so the first wrong capture gives the margin. The reference then stops low after 238 ns and returns at 264 ns.

The figures are listed in the next table.

| Figure | Meaning |
|---|---|
| retimer_errors | wrong p or code values 2 ns after each divider edge of the first 16 logic clocks |
| retimer_capture_margin_ns | largest added delay of word A, beyond the valid time at 1.37 ns after the source reference falls, at which both polarities of every bit still captured correctly |
| refloss_ok | 1 when ref_lost stays low with the reference running, is low after the third and high after the fourth divider edge without a reference edge, and clears 1 ns after the reference returns |
| gray_ok | 1 when the count steps by one Gray state at every divider edge of the run |
| sign_map_ok | 1 when signs1 and signs0 hold the signs of the comparisons given in section 6 at every logic clock rising edge from the third on |
| retimer_power_mw | mean supply power over the first 16 logic clocks |
| retimer_clk_delay_ps | reference falling to `clk_logic` rising, at the pins |

Word A alternates in the sweep, so each 50 ps step tests one polarity of p0 and of every code bit. The margin is therefore taken one step below the last step that passed.

## 10. Pin loads

Each clock input (ref, div, dtcout) is one inverter of 0.74 um nmos and 1.12 um pmos, about 2.3 fF of gate at about 1.2 fF/um from the lv tables. Each word input is one side of a retimer_mux, 0.42 um nmos and 0.6 um pmos of diffusion, with the master latch behind it while the word is selected and div is low (about 2 fF). `sign` is the input pass gate of sign_a, 0.3 um nmos and 0.42 um pmos, with 0.7 um of gate behind it while the reference is high (about 1.5 fF).

## 11. Results

The table gives the figures of the retimer bench (`signoff sim signoff/alloq.toml retimer --corner CORNER`, schematic), run at tt, slow and fast on the netlist as committed. The kit-cell figures are those of the previous netlist at tt and slow, which was not run at the fast corner.

| Figure | tt | slow | fast | kit cells, tt | kit cells, slow |
|---|---|---|---|---|---|
| retimer_errors | 0 | 0 | 0 | 0 | 0 |
| retimer_capture_margin_ns | 0.30 | 0.25 | 0.30 | 0.25 | 0.25 |
| refloss_ok | 1 | 1 | 1 | 1 | 1 |
| gray_ok | 1 | 1 | 1 | 1 | 1 |
| sign_map_ok | 1 | 1 | 1 | 1 | 1 |
| retimer_power_mw | 0.150 | 0.131 | 0.172 | 0.408 | 0.356 |
| retimer_clk_delay_ps | 215 | 303 | 159 | 329 | 456 |
| bench run time, minutes | 3.8 | 3.9 | 3.8 | about 8 | |

The word timing of the bench is fixed to the reference source, so the margin counts from the source and not from `clk_logic`. Counted from `clk_logic`, the latest valid time that still worked is about 1.42 ns at tt and 1.28 ns at the slow corner, in 50 ps steps, against 1.25 ns and 1.12 ns for the kit-cell netlist. The slow corner keeps the 0.25 ns bench margin of the kit-cell netlist, and it now lies above the 1.1 ns that the logic is held to.

## 12. CPU time in the loop

The two runs below are 6 ns of the whole transistor loop at tt, run with `ngspice -b loop.sp` under /usr/bin/time on one thread. Both decks were written by alloq.loopdeck with p 14.3, band 5, vtune 0.556 V, a reference delay of 2.7 ns and a 2.8 ps maximum step. The old deck includes the kit-cell retimer and the previous reference buffer. The new deck includes the hand netlist, a reference buffer with a 40 kOhm pull that rests high without a sine (later replaced by the hysteresis stage, doc/notes/ref_buffer.md), and the start conditions of section 8. The operating point time was taken from a copy of each deck stopped at 28 ps, and the transient time is the difference.

| Deck | Retimer transistors | Loop transistors | Operating point | Transient | Total CPU |
|---|---|---|---|---|---|
| old | 1106 | 1718 | 106 s | 198 s | 304 s |
| new | 428 | 1040 | 95 s | 82 s | 177 s |

Both operating points converge by source stepping after gmin stepping has failed. The transistor counts expand the kit standard cells and count an m= device once. The two decks also differ in the reference buffer, so the figures compare the two loops as run and not the retimer alone.

The whole 40-cycle loop bench at tt gives the same comparison over 171 ns. With the kit-cell retimer the 40-cycle run took 4666 s of CPU (doc/notes/loop.md, attempt 2), and with the hand netlist and the hysteresis reference buffer, otherwise the same deck, 3257 s (`signoff sim signoff/alloq.toml loop --corner tt`, lock error 43.8 ps against 44.6 ps).

## 13. Design failures

- With one sg13g2_dlygate4sd1_1 (0.1 ns) in the loss detector of the kit-cell netlist, the clear pulse dipped only to 0.32 V and never reset the chain, so `ref_lost` rose while the reference was running (retimer bench, tt, refloss_ok = 0). Two sg13g2_dlygate4sd3_1 cells gave a 0.67 ns pulse and refloss_ok 1.
- The first kit-cell netlist drove `clk_logic` and the select from Q through sg13g2_buf_4 cells. At the slow corner `clk_logic` came 495 ps after the reference and word A had only 0.15 ns of bench margin (retimer bench, slow). Driving both from Q_N through sg13g2_inv_4 cells saved two stages (456 ps at slow) and gave 0.25 ns.
- The bench first passed its lists of expected values with -1 entries, which the ngspice expression parser reads as a subtraction from the value before. The lists came out short and the checks were misaligned. The entries are now non-negative, and each list length is checked before its result is printed.
- A first bench with a 20 ps maximum step and 10 ps output took about 11 minutes at tt. With a 50 ps maximum step and 20 ps output it takes about 8 minutes on the kit-cell netlist.
- The first transistor netlist used dynamic flip-flops of 8 devices (no keepers) and clocked inverters without keepers in the sign chain. It passed the bench at tt (margin 0.35 ns, 0.127 mW, 215 ps clock delay), but the operating point failed at the slow and fast corners: gmin and source stepping failed and the transient operating point stopped with NaN on every node (retimer bench). The same netlist also failed the operating point of the whole loop at tt. The storage nodes behind open pass gates and disabled clocked inverters float at DC. With `.option rshunt=1e10` added to a copy of the slow bench deck the operating point converged by gmin stepping, which confirmed the cause. A 0.15/1 um keeper inverter on every latch (4 devices a flip-flop, 2 a sign latch) gives each node a DC path, and the bench operating point now converges at all three corners. The sign latches became transmission-gate latches with keepers for the same reason.
- The whole loop at tt with the hand netlist failed its operating point. Gmin stepping, source stepping and the transient operating point all failed, and ngspice named xalloq.vtune_vco last. The reference buffer was not the cause, because the kit-cell retimer with the new buffer converged by source stepping. No chain of transparent latches closes a loop at the operating point, because the reference is high and div and dtcout are low, which closes the toggle slave, every flip-flop slave and every second sign latch. With the sign capture removed, or with the Gray count and loss detector removed, the loop converged by source stepping. Clocked feedback in place of the static keepers, so that no pass gate fights its keeper, did not help, and neither did `.ic` on the three Gray slaves and the three closed sign latches alone. With `.ic` on all 22 closed latch nodes, source stepping completed. The failure is therefore not one block or one ring but source stepping through many free bistable nodes at once, and it is avoided by the start conditions of section 8. Why the kit-cell netlist, whose latches are also free, converges without them is not known.

## Word register, built and not kept

A word register of both words, clocked by the logic clock ahead of the selection (finding F2), was built from hand latches (668 transistors in the cell against 428) with a retimer bench that placed div ahead of ref by 0.63, 0.85 and 0.54 ns at tt, slow and fast and a P = 13.7 bench through the transistor retimer and mmd. Every row of both benches held at every corner (no capture error, 6.6 to 6.7 ns of word margin beyond 1.0 ns after the logic clock, no divider cycle of the wrong length at P = 13.7), and the transistor loop at tt held 5.24 ps with the register started at accumulator steps -1 and 0 and the code register at step -2 (doc/notes/loop.md, section 14). In the loop bench at slow, with either converter, the mmd stalled at the start (doc/notes/mmd.md, F9): with the replica-biased converter it gave one output edge at 5.16 ns, loaded modulus 14 from the register's start word, and gave no further edge up to 20 ns. The previous cell, whose mmd gave its first output at 12.3 ns at slow and counted right over ten cycles, was kept until the mmd's stall at slow is mended. The netlist, its benches and the start levels are in the history of netlists/code_retimer.sp, benches/retimer_gen.py and benches/loop_retimer_start.sp.
