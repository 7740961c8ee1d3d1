# MMD design notes

## 1. Design

The divider is a chain of three 2/3 cells in true single-phase clock (TSPC) logic, after the modular structure of Vaucher. Its ratio is 8 + 4 p2 + 2 p1 + p0, and the loop uses 13, 14 and 15. Cell 1 runs on `clk` through two kit inverters (`ck1`). Cell 2 runs on `ck2`, which rises as cell 1 enters its first state A, and cell 3 on `ck3`, which rises as cell 2 enters A.

A cycle of a cell runs through state A, state B and, when the cell swallows, state C. The cell decides at the end of B, so it divides by 3 when its swallow enable is set at that edge and by 2 otherwise. The enables are:

- cell 3: p2;
- cell 2: p1 while cell 3 is in A;
- cell 1: p0 in the one cell-1 cycle in which cells 2 and 3 are both in A.

Every first stage in cell 1 is a NAND, with its NMOS in series and its PMOS in parallel, so no pull-up in cell 1 has more than two PMOS in series (one input and the clock). Cell 1 holds one state bit `x`, low in A and high in B and C, with `x` = nand(`x`, `eb`). The swallow flip-flop `eb` = nand(`xb`, `g`, p0) can only be set at the edge that leaves A, because `xb` is high only in A, and it is clear again one period later. The lookahead flip-flop `g` is set at the edge that enters A when cells 2 and 3 will both enter A at the following `ck2` edge. It samples states that settled at least two input periods earlier, whereas the states of cells 2 and 3 themselves change about one period into the cell-1 cycle.

The output flip-flop `pulse` = nand(`hb`, `cb`) fires at the edge that ends the cell-1 cycle of the swallow window. The flip-flop `hb` marks that window without a swallow (p0 low) and `cb` marks state C. The pulse sets a latch of two kit NAND gates, which drives `out` through two inverters. The latch is reset while cell 3 is in B and `q1_2` is low, so `out` stays high for about five input periods. The rising edge of `out` is launched by a `ck1` flip-flop, so its delay does not depend on the modulus.

The modulus bits enter the first stage of their cell's swallow flip-flop (p0 in `eb`, p1 in the `q2b_2` and `q1_2` stages, p2 in the `q2b_3` and `q1_3` stages). The subcircuit sets its state by `.ic` (every cell in A, `out` low), because the dynamic nodes float in DC and the operating point otherwise fails or settles between the rails. The input clock must be high at time zero.

The table gives the ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | rail-to-rail clock from cml_to_cmos, 3.425 to 3.575 GHz |
| p2, p1, p0 | input | modulus bits, ratio = 8 + 4 p2 + 2 p1 + p0 |
| out | output | divider edge, rising edge retimed to `clk` |
| vdd, vss | supply | 1.2 V |

The `clk` pin is the gate of one sg13g2_inv_2. The pin p0 is one stage-1 transistor pair and one sg13g2_inv_1, p1 two stage-1 pairs, and p2 two stage-1 pairs and one sg13g2_a21oi_1 input.

Devices are sized from the on current at VGS 1.2 V and L 0.13 um in the kit tables (`build/tables/lv_nmos.csv` and `lv_pmos.csv`, tt): 352 uA/um for the NMOS and 173 uA/um for the PMOS. A pull-up of two 1.8 um PMOS in series therefore matches one 0.5 um NMOS, and NMOS stacks are widened by their height.

## 2. Modulus timing

The bits are read at three instants of the cycle. The cell-2 swallow flip-flop reads p1 first, at the `ck2` edge about two input periods after `out` rises. Cell 3 reads p2 about six to eight input periods after `out`, and cell 1 reads p0 at the edge that leaves A in the last cell-1 cycle, with `g` and the `hb` flip-flop. Each swallow lands before the next output edge, so a word loaded after an output edge sets the length of the cycle that this edge starts. A word must therefore settle before the p1 instant (figure `mmd_p_sample_after_out_ps`) less the setup time of the cell-2 first stage.

## 3. Testbench

The testbench (`benches/mmd.sp`) drives `clk` from a pulse source behind 200 Ohm and two kit inverters (sg13g2_inv_2, sg13g2_inv_4). The clock starts high. The output is loaded by a sg13g2_inv_1 in place of the DTC input and by the clock pins of the three kit flip-flops that drive p2, p1 and p0, as the code retimer does. Between 0 and 80 ns the words give 13, 14 and 15 in turn. From 80 to 110 ns p0 toggles on every output edge (14 and 15), and from 110 to 140 ns p1 toggles (13 and 15). Every interval from 84 ns on is compared with the word present at its end, which is the word loaded after its start edge, and mismatches are counted in `mmd_switch_errors`.

The delay is taken from the `clk` edge that launches the output flip-flop to the rising edge of `out`, once for each ratio. A second transient repeats the first 75 ns at 4.3 GHz and reads 13, 14 and 15 in their own segments. It reads whole output periods only, so it takes 20 points a clock period (11.63 ps) instead of the 50 of the first run (doc/notes/bench_time.md). `fmax_ok_4p3` is 1 only when all three are exact.

## 4. Results

The table gives the figures of `signoff sim signoff/alloq.toml mmd --corner CORNER` (schematic) for the netlist of section 1. The CPU time of each run is given in its last row.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| mmd_ratio_13 | 13 | no edge | 13 | 13 |
| mmd_ratio_14 | 14 | no edge | 14 | 14 |
| mmd_ratio_15 | 15 | no edge | 15 | 15 |
| mmd_delay_ps | 330.74 | no edge | 246.28 | |
| mmd_delay_spread_ps | 11.58 | no edge | 8.93 | |
| mmd_switch_errors | 0 | no edge | 0 | 0 |
| mmd_p_sample_after_out_ps | -25.61 | no edge | -17.57 | |
| mmd_power_mw | 1.263 | 0.979 | 1.467 | 3 |
| mmd_ratio_13_4p3 | 13 | no edge | 13 | 13 |
| mmd_ratio_14_4p3 | 14 | no edge | 14 | 14 |
| mmd_ratio_15_4p3 | 15 | no edge | 15 | 15 |
| fmax_ok_4p3 | 1 | 0 | 1 | 1 |
| CPU time (s) | 705 | 692 | 760 | |

With the 4.3 GHz run at 20 points a clock period, the same figures took 340, 314 and 283 s of CPU at tt, slow and fast (`signoff sim signoff/alloq.toml mmd --corner CORNER --samples 0`), except `mmd_ratio_15_4p3` at fast, which reads 15.0008 (doc/notes/bench_time.md).

At tt and fast every ratio is exact at 3.575 and 4.3 GHz, and every one of the 13 switched intervals counted the word loaded at its start. The delay at tt is 20 ps longer than that of the previous netlist (310.42 ps) and moves by 11.6 ps between the ratios, probably because the output flip-flop is set through `hb` at the end of B for 14 and through `cb` at the end of C for 13 and 15. The previous netlist used 0.94 mW at tt.

The figure `mmd_p_sample_after_out_ps` is negative at tt and fast and is not valid. The bench takes the first fall of `q2b_2` after `out` rises, but `q2b_2` is a TSPC output held high, which dips below mid supply at each `ck2` edge. A scratch run at tt and 3.575 GHz with the word for 15 showed such a dip 22 ps after `out` rose, right after a `ck2` edge. The zero switch errors over the p1 toggles from 110 ns on agree with a p1 read after the output edge, but the p1 read time of this netlist has not been measured yet.

The divider clock comes from the cml_to_cmos converter. Its duty cycle was read from `signoff sim signoff/alloq.toml divider --corner CORNER` (schematic, figure `cmos_duty_pct`, nominal drive at a 3.575 GHz output), which took 33, 33 and 32 CPU seconds.

| Corner | tt | slow | fast | Target |
|---|---|---|---|---|
| cmos_duty_pct | 49.67 | 49.52 | 49.55 | 45 to 55 |

The divider notes report 36.2% at slow with the smallest drive (0.8 V peak differential) at a 7.47 GHz input, from a hand run that was not repeated here. That case misses 45 to 55%.

At slow the bench found no rising edge of `out` at either input frequency, so every figure that rests on an output edge has no value there (F6).

## 5. Failures

**F1. Modulus bits counted in different cycles.** The first chain followed the classic cell, with end-of-cycle latches on the falling input edge and the decision at the end of A. A cycle-level event model of the chain (run outside the project) showed that p2 and p1 were read before the output edge and counted one cycle late, while p0 counted in the current cycle. Moving every decision to the end of B and taking the cell-2 enable from the A state of cell 3 put all three reads after the output edge.

**F2. Glitch on the cell-1 enable.** The window `q1_2 AND q1_3` pulsed high for one gate delay when cell 3 left A, because `q1_3` follows the `q1_2` edge. The event model counted a false swallow from it. The window was made a `ck2` flip-flop fed by the next states of cells 2 and 3.

**F3. Double swallow in cell 1.** The first netlist divided by 14 with the word for 13 (cell run at tt, 3.575 GHz). The enable flip-flop on `ck2` drove a nand2 and an inverter, and `sw1` fell only 36 ps before the `ck1` edge that ends the next B, inside the setup time of the cell-1 flip-flops, so cell 1 swallowed twice. The p0 input was merged into the enable flip-flop, which removed the nand2 from this path.

**F4. Operating point did not converge.** With the clock held low at time zero and p1 high, ngspice stopped with "Transient op failed, timestep too small". The dynamic nodes of the TSPC stages float in DC. The rebuilt cell 1 failed the operating point at tt with the word for 12 and 13 even with the clock high, and the nodes that converged sat between the rails. The subcircuit now holds its state nodes by `.ic`, and the transient then started at every word from 8 to 15 at tt, slow and fast (1 ns runs of the scratch deck in F5).

**F5. Ratio 16 for 15 at 4.3 GHz.** Cell 1 had to see its enable settle within two input periods of the `ck1` edge that starts its cycle, through `q1_1`, the `ck2` buffer, the enable flip-flop on `ck2` and an inverter. At 4.3 GHz and tt this path took 415 ps of the 465 ps in two periods, and the late end of the window held cell 1 in B for one more period. The attempts are listed below. The scratch deck of attempts 2 to 4 drives `clk` as the bench does, holds the word with DC sources behind two kit inverters and runs 12 to 20 ns by hand with ngspice. It is not part of the bench.

1. Cell 2 was clocked from `q1_1` without its buffer and the output stage of the cell-1 flip-flop was enlarged (cell run at tt). `q1_1` then swung only to 0.51 V, and the change was reverted.
2. Cell 1 was rebuilt as in section 1, so the enable is loaded one period ahead of the decision by a `ck1` flip-flop. With the output stage of the `x` flip-flop as in the other stages, the scratch deck at tt and 4.3 GHz gave 14 for 13 and 16 for 15. When `x` stays high across the edge into C, its output dips below mid supply for about 45 ps, because the stage-3 NMOS conduct until the precharged stage-2 node falls. The dip reached `ck2` through the inverters and clocked cell 2 once more.
3. The `x` flip-flop got a stronger second stage (2.0 um precharge, 2.4 um NMOS) and a weaker third-stage NMOS (1.0 um). The scratch deck gave 13, 14 and 15 exactly at 4.3 GHz at tt and fast. This is the netlist of section 1.
4. At slow the same netlist gave no output edge at 4.3 GHz (F6), and neither did an input buffer of sg13g2_inv_4 into sg13g2_inv_8 or into sg13g2_inv_16 (not committed).

**F6. No output at the slow corner (open).** At slow (ss, 1.14 V, 125 C) and 4.3 GHz the scratch deck found `ck1` inside the divider swinging only from 0.31 to 1.17 V and high for 170 ps of the 232 ps period, so the stage-1 nodes of cell 1 had too little low time to charge and `x` toggled at half rate. The old netlist, with sg13g2_inv_2 into sg13g2_inv_4 driving three larger flip-flops, showed `q1_1` held low at 3.575 GHz, which may have the same cause. With sg13g2_inv_4 at the input, `ck1` swung from 0.03 to 1.16 V and `x` toggled every period, but `x` reached only 1.05 V and rose 135 ps after the edge, and `ck2` stayed between 0.60 and 1.17 V, so cell 2 received no clock. A fix needs a faster rising edge of `x` at slow, or a `ck2` taken from a node that toggles rail to rail, and a clock buffer whose duty holds at slow with the load of six flip-flops.

**In the transistor loop.** The loop bench at tt with this netlist holds lock (10.5 ps over the last 20 cycles), but its phase error repeats a three-cycle pattern of about 15 ps peak to peak that follows the moduli of P = 14.3, because the output delay now differs by up to 11.6 ps between moduli (doc/notes/loop.md, section 9). The output retiming must take that spread back toward the 0.2 ps of the earlier netlist.
