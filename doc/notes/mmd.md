# MMD design notes

## 1. Design

The divider is a chain of three 2/3 cells in true single-phase clock (TSPC) logic, after the modular structure of Vaucher. Its ratio is 8 + 4 p2 + 2 p1 + p0, and the loop uses 13, 14 and 15. Cell 1 runs on `clk` through a chain of four kit inverters (sg13g2_inv_2, inv_4, inv_8 and inv_16), whose output is `ck1`. Cell 2 runs on `ck2`, which rises as cell 1 enters its first state A, and cell 3 on `ck3`, which rises as cell 2 enters A.

A cycle of a cell runs through state A, state B and, when the cell swallows, state C. The cell decides at the end of B, so it divides by 3 when its swallow enable is set at that edge and by 2 otherwise. The enables are:

- cell 3: p2;
- cell 2: p1 while cell 3 is in A;
- cell 1: p0 in the one cell-1 cycle in which cells 2 and 3 are both in A.

Every first stage in cell 1 is a NAND, with its NMOS in series and its PMOS in parallel, so no pull-up in cell 1 has more than two PMOS in series (one input and the clock). Cell 1 holds one state bit `x`, low in A and high in B and C, with `x` = nand(`x`, `eb`). The swallow flip-flop `eb` = nand(`xb`, `g`, p0) can only be set at the edge that leaves A, because `xb` is high only in A, and it is clear again one period later. The lookahead flip-flop `g` is set at the edge that enters A when cells 2 and 3 will both enter A at the following `ck2` edge. It samples states that settled at least two input periods earlier, whereas the states of cells 2 and 3 themselves change about one period into the cell-1 cycle.

The output flip-flop `pulse` = nand(`hb`, `cb`) fires at the edge that ends the cell-1 cycle of the swallow window. The flip-flop `hb` marks that window without a swallow (p0 low) and `cb` marks state C. A kit sg13g2_and2_1 combines `hb` and `cb` ahead of the flip-flop, so its first stage has one input and is in the same state at the launching edge for every modulus (F8). The pulse sets a latch of two kit NAND gates, which drives `out` through two inverters. The latch is reset while cell 3 is in B and `q1_2` is low, so `out` stays high for about five input periods. The rising edge of `out` is launched by a `ck1` flip-flop, so its delay varies by less than 0.2 ps between the moduli (section 4).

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

The delay is taken from the `clk` edge that launches the output flip-flop to the rising edge of `out`, once for each ratio. The launching edge is found on `ck1`, as the last `ck1` rise before `pulse` rises, and is traced back to `clk` by the buffer delay, because at slow the buffer and the output flip-flop together take more than one input period. The largest difference between the three delays is printed as `modulus_spread_ps`. A second transient repeats the first 75 ns at 4.3 GHz and reads 13, 14 and 15 in their own segments. It reads whole output periods only, so it takes 20 points a clock period (11.63 ps) instead of the 50 of the first run (doc/notes/bench_time.md). `fmax_ok_4p3` is 1 only when all three are exact.

## 4. Results

The table gives the figures of `signoff sim signoff/alloq.toml mmd --corner CORNER --samples 0` (schematic, nominal devices) for the netlist of section 1. The CPU time of each run (user and system time of the command, from /usr/bin/time) is given in its last row.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| mmd_ratio_13 | 13 | 13 | 13 | 13 |
| mmd_ratio_14 | 14 | 14 | 14 | 14 |
| mmd_ratio_15 | 15 | 15 | 15 | 15 |
| mmd_delay_ps | 355.62 | 491.02 | 261.92 | |
| mmd_delay_13_ps | 355.64 | 490.97 | 261.93 | |
| mmd_delay_14_ps | 355.59 | 491.12 | 261.89 | |
| mmd_delay_15_ps | 355.64 | 490.97 | 261.93 | |
| modulus_spread_ps | 0.05 | 0.15 | 0.04 | |
| mmd_switch_errors | 0 | 0 | 0 | 0 |
| mmd_p_sample_after_out_ps | -14.69 | -28.36 | -9.98 | |
| mmd_power_mw | 1.773 | 1.509 | 2.047 | 3 |
| mmd_ratio_13_4p3 | 13 | 13 | 13 | 13 |
| mmd_ratio_14_4p3 | 14 | 14 | 14 | 14 |
| mmd_ratio_15_4p3 | 15 | 15 | 15 | 15 |
| fmax_ok_4p3 | 1 | 1 | 1 | 1 |
| CPU time (s) | 382 | 317 | 487 | 1800 |

Every ratio is exact at 3.575 and 4.3 GHz at every corner, and every one of the 13 switched intervals counted the word loaded at its start. The delay now differs by at most 0.15 ps between the ratios, against 11.58 ps at tt for the netlist before F7 and F8. The delay at tt is 25 ps longer than that netlist's 330.74 ps, because of the two added buffer stages. The power at tt rose from 1.263 to 1.773 mW, mostly in the sg13g2_inv_16 and inv_8 that drive `ck1`. The mismatch samples of the bench were not run.

The CPU times in the table come from the bench with the 4.3 GHz run at 50 points a clock period. With 20 points a period (doc/notes/bench_time.md) the same netlist gave every figure of the table unchanged at tt, slow and fast (`signoff sim signoff/alloq.toml mmd --corner CORNER --samples 0`), the 4.3 GHz ratios exact.

The figure `mmd_p_sample_after_out_ps` is negative at every corner and is not valid. The bench takes the first fall of `q2b_2` after `out` rises, but `q2b_2` is a TSPC output held high, which dips below mid supply at each `ck2` edge. A scratch run at tt and 3.575 GHz with the word for 15 showed such a dip 22 ps after `out` rose, right after a `ck2` edge. The zero switch errors over the p1 toggles from 110 ns on agree with a p1 read after the output edge, but the p1 read time of this netlist has not been measured yet.

The divider clock comes from the cml_to_cmos converter. Its duty cycle was read from `signoff sim signoff/alloq.toml divider --corner CORNER` (schematic, figure `cmos_duty_pct`, nominal drive at a 3.575 GHz output), which took 33, 33 and 32 CPU seconds.

| Corner | tt | slow | fast | Target |
|---|---|---|---|---|
| cmos_duty_pct | 49.67 | 49.52 | 49.55 | 45 to 55 |

An earlier hand run reported 36.2% at slow with the smallest drive. It read the duty from 5 ns, while the converter was still settling (doc/notes/divider.md, section 6). Settled, the converter gives 49.72 to 49.93, 50.75 to 51.15 and 49.63 to 49.89% over the oscillator drive range at tt, slow and fast (divider bench).

The mmd itself tolerates less duty error than that range at slow (F9).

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

**F6. No output at the slow corner.** At slow (ss, 1.14 V, 125 C) and 4.3 GHz the scratch deck found `ck1` inside the divider swinging only from 0.31 to 1.17 V and high for 170 ps of the 232 ps period, so the stage-1 nodes of cell 1 had too little low time to charge and `x` toggled at half rate. The old netlist, with sg13g2_inv_2 into sg13g2_inv_4 driving three larger flip-flops, showed `q1_1` held low at 3.575 GHz, which may have the same cause. With sg13g2_inv_4 at the input, `ck1` swung from 0.03 to 1.16 V and `x` toggled every period, but `x` reached only 1.05 V and rose 135 ps after the edge, and `ck2` stayed between 0.60 and 1.17 V, so cell 2 received no clock. A fix needs a faster rising edge of `x` at slow, or a `ck2` taken from a node that toggles rail to rail, and a clock buffer whose duty holds at slow with the load of six flip-flops. The attempts below ran the scratch deck of F5 at slow and 4.3 GHz with the word for 15, 15 ns long (about 15 CPU seconds each).

1. Scratch deck with the netlist as it stood: `ck1` swung from 0.31 to 1.17 V and was high for 70% of the period, `x` toggled 10 times in 11 ns and no `pulse` rose. The inv_2 at the pin could not turn the sg13g2_inv_8 and its 35 um of clock gate around within a half period.
2. sg13g2_inv_4 into sg13g2_inv_8: `ck1` swung rail to rail at 56% high, but `out` rose twice in 11 ns, 24 periods apart. This also doubles the load on the converter's sg13g2_inv_2 and was not kept.
3. Four stages tapering by two (sg13g2_inv_2, inv_4, inv_8, inv_16): `ck1` swung from -0.02 to 1.22 V at 63% high, `x` toggled every two periods and the ratio was 15. At 4.3 GHz the words for 13 and 14 gave 13 and 14 at slow, and 13 gave 13 at tt and fast. The pin load stays one sg13g2_inv_2. This is the buffer of section 1, and the bench then gave every ratio at every corner at 3.575 and 4.3 GHz.

**F7. Delay misread at slow.** With the buffer of F6, the bench at slow gave 222.6 ps for 13 and 15 and 489.94 ps for 14 (modulus spread 267 ps). The buffer and the output flip-flop together take more than one input period at slow, so rounding the `pulse` time down to a `clk` edge picked the edge after the launching one for 13 and 15. The bench now finds the launching edge on `ck1` and traces it back to `clk` (section 3).

**F8. Output delay depends on the modulus.** With the buffer of F6, the bench gave 364.95 ps for 13 and 15 and 354.55 ps for 14 at tt, and 268.95 and 261.0 ps at fast. A scratch run at tt and 3.575 GHz, with the words for 13, 14 and 15 in turn, showed `fp_b` falling 5.3 ps and `pulse` rising 9.9 ps later for 13 and 15 than for 14, while `fp_a` rose at the same time. `hb` and `cb` were a series pair in the first stage of the `pulse` flip-flop, so the node between them was charged for 13 and 15 (`hb` high, `cb` low) and discharged for 14. A kit sg13g2_and2_1 now forms `hb` and `cb` ahead of a one-input first stage. The same scratch run gave a spread of 0.05 ps at tt, 0.18 ps at slow and 3.575 GHz and 0.17 ps at slow and 4.3 GHz, and the bench gave the figures of section 4. At slow and 4.3 GHz `fp_a` crosses mid supply 39 ps before the launching edge, which is the margin of the added gate. Retiming `out` with a further `ck1` flip-flop was not needed. It would have added one input period to the delay and moved the output edge that much closer to the p1 read.

**F9. Narrow clock duty window at slow (open).** With the netlist of section 1, the scratch deck at slow and 3.575 GHz (word for 15) was run with the high time of the bench source changed. At 51.1% high at the `clk` pin (`ck1` 55.4%) the ratio was 15. At 47.1% (`ck1` 46.9%, the setting called 47% below) no `out` edge rose. At slow and 4.3 GHz, 44.1% at the pin (`ck1` 41.1%) gave no output, and at 40.5% the buffer chain shrank the high time until `ck1` stayed below 0.6 V. At tt and 3.575 GHz, 45.5% gave 15. The converter gives 49.52% at slow with nominal drive and 36.2% with the smallest drive, so the margin at slow is a few percent and the low-drive case fails.

The flip-flops `eb`, `hb` and `cb`, each held high for most of the cycle, dip below mid supply at every `ck1` rise in all these runs, including the passing ones, because their stage-3 NMOS conduct until the precharged stage-2 node falls (the hazard of F5 attempt 2). A comparison of the node edges at 47.1% and 51.1% showed that the failure starts elsewhere: `u` fell 73 and 75 ps before a `ck1` rise in the two runs, but `g` rose 146 ps after that edge at 51.1% and could not rise within the 125 ps high time at 47.1%. A TSPC output pulls up only while the clock is high, and the `g` output stage had 1.6 um of PMOS into 6.6 um of `fe` and `fh` gates. `g` then rose one period late, to 1.06 V, and cell 1 missed the swallow window. The attempts, all in the scratch deck at slow with the source changed as above (about 50 CPU seconds each):

1. `fe` stage 2 at 2.0 um PMOS and 2.4 um NMOS, stage-3 NMOS at 1.0 um, as for `x` in F5 attempt 3: no output at 47%.
2. `fe` stage 2 as in attempt 1, stage 3 unchanged: no output at 47%.
3. `fg` stage 2 at 1.5 um PMOS and 1.2 um NMOS, `g` pull-up at 2.4 um: no output at 47%.
4. `fg` stage 2 at 2.0 um PMOS and 2.4 um NMOS, `g` pull-up at 3.6 um: 13, 14 and 15 exact at 47% and 3.575 GHz (spread 0.03 ps). At 41.1% and 3.575 GHz it gave 15 for 13 and 17 for 15, and at 44.1% and 4.3 GHz no output. The bench with the bench clock then gave every ratio at 3.575 and 4.3 GHz at tt and slow (spread 0.07 and 0.135 ps, 338 and 302 CPU seconds), but 7 switch errors at slow, where the netlist of F8 gives none. The cause was not traced, and the change was reverted. The fast corner was not run.

The netlist of section 1 is therefore that of F8. At slow it divides right at 3.575 GHz with the clock 51.1% high but not at 47.1%, and at 4.3 GHz with the bench clock (53.2%) but not at 44.1% (the thresholds were not narrowed further). The converter's settled duty stays within 49.6 to 51.2% over the drive range at every corner, but it starts further off. In the loop at slow the converter's output was 41.8% high over the first 5 ns after the oscillator started, and 46.6% with a rebuilt, AC-coupled converter (hand runs of the loop bench's first-edge deck at slow, 20 and 30 ns, with div saved). With the rebuilt converter the mmd gave no output edge in 30 ns although its clock settled at 50.1 to 50.7%, and with the present converter and a code retimer with a word register it gave one edge at 5.16 ns and none after it up to 20 ns, with p steady at 14. So the mmd at slow can stall in a state that a short high time leaves and that a good clock does not clear. In the previous release's loop at slow the first output came at 12.3 ns and the ten cycles counted right. Every cell-1 output stage must finish within a shorter high time, with the switch test of the bench still clean, or the mmd must leave such a state by itself, and the converter's mismatch at slow (doc/notes/divider.md, section 5) must be narrowed without a slower start.

**In the transistor loop.** The loop bench at tt with the netlist before F6 to F8 held lock (10.5 ps over the last 20 cycles), but its phase error repeated a three-cycle pattern of about 15 ps peak to peak that followed the moduli of P = 14.3, because the output delay differed by up to 11.6 ps between moduli (doc/notes/loop.md, section 9). The netlist of section 1 brings that spread to 0.15 ps or less at every corner (section 4). It has not been run in the loop. Its delay is 25 ps longer at tt, and the clock pin is still one sg13g2_inv_2.
