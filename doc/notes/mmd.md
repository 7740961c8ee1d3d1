# MMD design notes

## 1. Design

The divider is a chain of three 2/3 cells in true single-phase clock (TSPC) logic, after the modular structure of Vaucher. Its ratio is 8 + 4 p2 + 2 p1 + p0, and the loop uses 13, 14 and 15. Cell 1 runs on `clk` through two kit inverters (`ck1`), cell 2 on the first-state output of cell 1 through two inverters (`ck2`), and cell 3 likewise on cell 2 (`ck3`).

Each cell has two TSPC flip-flops with the next-state logic merged into their first stage. A cycle of a cell runs through state A (`q1` high), state B and, when the cell swallows, state C (`q2` high). The cell decides at the end of B, so it divides by 3 when its swallow enable is high at that edge and by 2 otherwise. The enables are:

- cell 3: p2;
- cell 2: p1 while cell 3 is in A;
- cell 1: p0 during the one cell-1 cycle in which cells 2 and 3 both enter A.

The cell-1 enable is a flip-flop on `ck2` whose input is the next state of cells 2 and 3. A gate on their outputs glitched when cell 3 left A, because `q1_3` changes after `ck3`.

A fourth flip-flop on `ck1` fires at the clock edge that ends the cell-1 cycle after its decision. It sets a latch of two kit NAND gates, which drives `out` through two inverters. The latch is reset while cell 3 is in B and `q1_2` is low, so `out` stays high for about five input periods. The rising edge of `out` is launched by a `ck1` flip-flop, so its delay does not depend on the modulus.

The table gives the ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | rail-to-rail clock from cml_to_cmos, 3.425 to 3.575 GHz |
| p2, p1, p0 | input | modulus bits, ratio = 8 + 4 p2 + 2 p1 + p0 |
| out | output | divider edge, rising edge retimed to `clk` |
| vdd, vss | supply | 1.2 V |

The `clk` pin is the gate of one sg13g2_inv_2. The pin p0 is one stage-1 transistor pair of a TSPC flip-flop, p1 the gate of one sg13g2_nand2_1, and p2 two transistor pairs and one sg13g2_inv_1.

## 2. Modulus timing

The bits are read at three instants of the cycle. The cell-2 swallow flip-flop reads p1 first, at the `ck2` edge about two input periods after `out` rises. Cell 3 reads p2 about six to eight input periods after `out`, and the cell-1 enable flip-flop reads p0 about one cell-2 period before the end of the cycle. Each swallow lands before the next output edge, so a word loaded after an output edge sets the length of the cycle that this edge starts. A word must therefore settle before the p1 instant (figure `mmd_p_sample_after_out_ps`), less the nand2 and inverter in front of the cell-2 flip-flop and its setup time. The code retimer loads the word with a kit flip-flop clocked by `out` (clock to Q 203 to 224 ps at tt in `build/tables/cells.csv`).

## 3. Testbench

The testbench (`benches/mmd.sp`) drives `clk` from a pulse source behind 200 Ohm and two kit inverters (sg13g2_inv_2, sg13g2_inv_4). The clock starts high (section 5, F4). The output is loaded by a sg13g2_inv_1 in place of the DTC input and by the clock pins of the three kit flip-flops that drive p2, p1 and p0, as the code retimer does. Between 0 and 80 ns the words give 13, 14 and 15 in turn. From 80 to 110 ns p0 toggles on every output edge (14 and 15), and from 110 to 140 ns p1 toggles (13 and 15). Every interval from 84 ns on is compared with the word present at its end, which is the word loaded after its start edge, and mismatches are counted in `mmd_switch_errors`. A second transient at 4.3 GHz checks ratio 15.

The delay is taken from the `clk` edge that launches the output flip-flop to the rising edge of `out`, once for each ratio.

## 4. Results

The table gives the figures of `signoff sim signoff/alloq.toml mmd --corner tt` (schematic).

| Figure | tt | Target |
|---|---|---|
| mmd_ratio_13 | 13 | 13 |
| mmd_ratio_14 | 14 | 14 |
| mmd_ratio_15 | 15 | 15 |
| mmd_delay_ps | 310.42 | |
| mmd_delay_spread_ps | 0.203 | |
| mmd_switch_errors | 0 | 0 |
| mmd_p_sample_after_out_ps | 559.44 | |
| mmd_power_mw | 0.937 | 3 |
| mmd_ratio_15_4p3 | 16 | 15 |
| fmax_ok_4p3 | 0 | 1 |

The ratios are exact and the delay moves by 0.2 ps between them. Every one of the 13 switched intervals counted the word loaded at its start. The p1 read at 559 ps less the 224 ps clock to Q of the kit flip-flop leaves 335 ps for wiring, the nand2, the inverter and setup. The divider fails at 4.3 GHz already at tt (F5), and at the slow corner it produces no output edge at all (F6). The fast corner was not run.

## 5. Failures

**F1. Modulus bits counted in different cycles.** The first chain followed the classic cell, with end-of-cycle latches on the falling input edge and the decision at the end of A. A cycle-level event model of the chain (run outside the project) showed that p2 and p1 were read before the output edge and counted one cycle late, while p0 counted in the current cycle. Moving every decision to the end of B and taking the cell-2 enable from the A state of cell 3 put all three reads after the output edge.

**F2. Glitch on the cell-1 enable.** The window `q1_2 AND q1_3` pulsed high for one gate delay when cell 3 left A, because `q1_3` follows the `q1_2` edge. The event model counted a false swallow from it. The window is now a `ck2` flip-flop fed by the next states of cells 2 and 3.

**F3. Double swallow in cell 1.** The first netlist divided by 14 with the word for 13 (cell run at tt, 3.575 GHz). The enable flip-flop on `ck2` drove a nand2 and an inverter, and `sw1` fell only 36 ps before the `ck1` edge that ends the next B, inside the setup time of the cell-1 flip-flops, so cell 1 swallowed twice. The p0 input was merged into the enable flip-flop, which removed the nand2 from this path.

**F4. Operating point did not converge.** With the clock held low at time zero and p1 high, ngspice stopped with "Transient op failed, timestep too small". The dynamic nodes of the TSPC stages float in DC. The testbench starts the clock high, which converged in every run made. A deck that instantiates the divider must do the same or give initial conditions.

**F5. Ratio 16 for 15 at 4.3 GHz (open).** Cell 1 must see its enable settle within two input periods of the `ck1` edge that starts its cycle, through `q1_1`, the `ck2` buffer, the enable flip-flop and an inverter. At 4.3 GHz and tt this path took 415 ps of the 465 ps in two periods, so `sw1` settled 50 ps before the decision edge, and the late end of the window held cell 1 in B for one more period. Clocking cell 2 from `q1_1` without its buffer and enlarging the output stage of the cell-1 flip-flop was tried once (cell run at tt), but `q1_1` then swung only to 0.51 V, and the change was reverted. A faster first cell, or an enable computed one cell-2 period ahead, is needed to meet 4.3 GHz at the slow corner.

**F6. No output at the slow corner (open).** The bench at the slow corner (ss, 1.14 V, 125 C) found no rising edge of `out`, and ngspice reported that gmin stepping failed in the operating point. A 16 ns run of the cell at the same corner with the word for 15 showed `q1_1` held low while `q2_1` toggled with `ck1`, so cells 2 and 3 received no clock, and the dynamic nodes `m1b` (0.34 to 0.41 V) and `q1_2` (0.59 V) sat between the rails. Either the first flip-flop of cell 1 (a 3-high PMOS stack in its first stage) cannot lift `q1_1` within half a period at this corner, or the chain starts in a state it cannot leave. Neither has been checked yet.
