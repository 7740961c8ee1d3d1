# MMD design notes

## 1. Design

The divider is a chain of three 2/3 cells in true single-phase clock (TSPC) logic, after the modular structure of Vaucher. Its ratio is 8 + 4 p2 + 2 p1 + p0, and the loop uses 13, 14 and 15. Cell 1 runs on `clk` through a chain of four kit inverters (sg13g2_inv_2, inv_4, inv_8 and inv_16), whose output is `ck1`. Cell 2 runs on `ck2`, which rises as cell 1 enters its first state A, and cell 3 on `ck3`, which rises as cell 2 enters A. `ck2` is taken from `xb` through an sg13g2_inv_2 and an sg13g2_inv_4.

A cycle of a cell runs through state A, state B and, when the cell swallows, state C. The cell decides at the end of B, so it divides by 3 when its swallow enable is set at that edge and by 2 otherwise. The enables are:

- cell 3: p2;
- cell 2: p1 while cell 3 is in A;
- cell 1: p0 in the one cell-1 cycle in which cells 2 and 3 are both in A.

Every first stage in cell 1 is a NAND, with its NMOS in series and its PMOS in parallel, so no pull-up in cell 1 has more than two PMOS in series (one input and the clock). Cell 1 holds one state bit `x`, low in A and high in B and C, with `x` = nand(`x`, `eb`). The swallow flip-flop `eb` = nand(`xb`, `g`, p0) can only be set at the edge that leaves A, because `xb` is high only in A, and it is clear again one period later. The lookahead flip-flop `g` is set at the edge that enters A when cells 2 and 3 will both enter A at the following `ck2` edge. Its input `u` = nand(not `q1_2`, nx3) is launched by the `ck1` edge that starts the previous cell-1 cycle and passes `x`, `xb`, the `ck2` buffer and the `q1_2` flip-flop first, so it reaches the first stage of `g` about 1.8 input periods after that edge at slow and 3.575 GHz (F10). When it arrives right at the sampling edge, `g` is set neither in this cycle nor cleanly one period later, and the divider stops giving output edges while its cells go on counting (F10). The path is therefore kept short and the stages of `g` strong. At slow and 4.3 GHz `g` is set one period late, which moves the swallow to the next cell-1 cycle and leaves the ratio unchanged.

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

The divider works over a limited range of clock duty, given in section 4 (`mmd_duty_low_pct`, `mmd_duty_high_pct`). At slow the four-inverter buffer amplifies the duty error of the pin by about 1.5 (61.5% at the pin gave 69.6% at `ck1`, 41.2% gave 38.8%), and short high or low phases then leave `x` and `g` short of time (F9).

Devices are sized from the on current at VGS 1.2 V and L 0.13 um in the kit tables (`build/tables/lv_nmos.csv` and `lv_pmos.csv`, tt): 352 uA/um for the NMOS and 173 uA/um for the PMOS. A pull-up of two 1.8 um PMOS in series therefore matches one 0.5 um NMOS, and NMOS stacks are widened by their height.

## 2. Modulus timing

The bits are read at three instants of the cycle. The cell-2 swallow flip-flop reads p1 first, at the `ck2` edge about two input periods after `out` rises. Cell 3 reads p2 about six to eight input periods after `out`, and cell 1 reads p0 at the edge that leaves A in the last cell-1 cycle, with `g` and the `hb` flip-flop. Each swallow lands before the next output edge, so a word loaded after an output edge sets the length of the cycle that this edge starts. A word must therefore settle before the p1 instant (figure `mmd_p_sample_after_out_ps`) less the setup time of the cell-2 first stage.

## 3. Testbench

The testbench (`benches/mmd.sp`) drives `clk` from a pulse source behind 200 Ohm and two kit inverters (sg13g2_inv_2, sg13g2_inv_4). The clock starts high. The output is loaded by a sg13g2_inv_1 in place of the DTC input and by the clock pins of the three kit flip-flops that drive p2, p1 and p0, as the code retimer does. Between 0 and 80 ns the words give 13, 14 and 15 in turn. From 80 to 110 ns p0 toggles on every output edge (14 and 15), and from 110 to 140 ns p1 toggles (13 and 15). Every interval from 84 ns on is compared with the word present at its end, which is the word loaded after its start edge, and mismatches are counted in `mmd_switch_errors`.

The delay is taken from the `clk` edge that launches the output flip-flop to the rising edge of `out`, once for each ratio. The launching edge is found on `ck1`, as the last `ck1` rise before `pulse` rises, and is traced back to `clk` by the buffer delay, because at slow the buffer and the output flip-flop together take more than one input period. The largest difference between the three delays is printed as `modulus_spread_ps`. A second transient repeats the first 75 ns at 4.3 GHz and reads 13, 14 and 15 in their own segments. It reads whole output periods only, so it takes 20 points a clock period (11.63 ps) instead of the 50 of the first run (doc/notes/bench_time.md). `fmax_ok_4p3` is 1 only when all three are exact.

The pin duty of the bench clock, from one period at 10 ns, is printed as `mmd_clk_duty_pct`. The duty window is then taken at 3.575 GHz in 18 short transients of 10.6 ns. Each holds one word from the start (13, 14 or 15, by moving the switching times of the word sources) with the source high for 38, 42, 46, 54, 58 or 62% of the period, and passes when the first output period, which counts the word that the drivers load at the first output edge, is exact. The output edges are counted before the period is measured, because a failed measure stops the bench. `mmd_duty_low_pct` and `mmd_duty_high_pct` are the lowest and highest pin duty, read at 9 ns, reached from the nominal clock in steps over which every word passed. A window edge equal to `mmd_clk_duty_pct` means that the next step out already failed. These runs read whole periods only and take 20 points a clock period.

## 4. Results

The table gives the figures of `signoff sim signoff/alloq.toml mmd --corner CORNER --samples 0` (schematic, nominal devices) for the netlist of section 1, in run folders `build/signoff/mmdstart_mmd_CORNER`. The CPU time of each run (user and system time of the command, from /usr/bin/time) is given in its last row.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| mmd_ratio_13 | 13 | 13 | 13 | 13 |
| mmd_ratio_14 | 14 | 14 | 14 | 14 |
| mmd_ratio_15 | 15 | 15 | 15 | 15 |
| mmd_delay_ps | 356.91 | 492.69 | 262.90 | |
| mmd_delay_13_ps | 356.93 | 492.48 | 262.91 | |
| mmd_delay_14_ps | 356.86 | 493.12 | 262.86 | |
| mmd_delay_15_ps | 356.93 | 492.47 | 262.91 | |
| modulus_spread_ps | 0.07 | 0.65 | 0.05 | |
| mmd_switch_errors | 0 | 0 | 0 | 0 |
| mmd_p_sample_after_out_ps | -21.6 | -35.79 | -13.57 | |
| mmd_power_mw | 1.856 | 1.586 | 2.151 | 3 |
| mmd_clk_duty_pct | 52.08 | 52.45 | 51.13 | |
| mmd_ratio_13_4p3 | 13 | 13 | 13 | 13 |
| mmd_ratio_14_4p3 | 14 | 14 | 14 | 14 |
| mmd_ratio_15_4p3 | 15 | 15 | 15 | 15 |
| fmax_ok_4p3 | 1 | 1 | 1 | 1 |
| mmd_duty_low_pct | 40.21 | 44.21 | 38.78 | |
| mmd_duty_high_pct | 64.32 | 56.48 | 63.09 | |
| CPU time (s) | 367 | 362 | 419 | 600 |

Every ratio is exact at 3.575 and 4.3 GHz at every corner, and every one of the 13 switched intervals counted the word loaded at its start. The 4.3 GHz run read 13.9935 periods for 14 at slow, within the 0.05 that `fmax_ok_4p3` allows. At tt and fast the whole grid passed, so the window there is at least 40.2 to 64.3% and 38.8 to 63.1%. At slow the next steps, 40.1% and 60.6%, failed.

The netlist of F9, before F10, gave the figures below in the same bench without the duty runs (`signoff sim signoff/alloq.toml mmd --corner CORNER --samples 0` on a copy of commit 9d343d1, run folders `build/signoff/mmdstart_before_mmd_CORNER`), with its duty window from the scratch deck of F10 (three instances, source high for 38 to 62%).

| Figure | tt | slow | fast |
|---|---|---|---|
| mmd_delay_ps | 355.62 | 491.02 | 261.92 |
| modulus_spread_ps | 0.05 | 0.15 | 0.04 |
| mmd_power_mw | 1.773 | 1.509 | 2.047 |
| duty window at the pin, scratch deck (%) | 39.0 to 63.1 or wider | 48.3 to 57.4 | 38.5 to 62.5 or wider |
| CPU time (s) | 251 | 243 | 263 |

The repair adds 1.3, 1.7 and 1.0 ps of delay at tt, slow and fast and 4.7, 5.1 and 5.1% of power, drawn by the larger `g` stages, the `ck2` buffer and the `q1_2` pull-down. The delay spread between the moduli grew from 0.15 to 0.65 ps at slow (14 is later by 0.64 ps) and by 0.02 and 0.01 ps at tt and fast, against the 11.6 ps that gave the three-cycle pattern in the loop (doc/notes/loop.md, section 9). The duty runs add about 120 s of CPU at slow and 116 and 156 s at tt and fast, and the bench stays within 10 CPU minutes at every corner. The CPU times before and after were taken on the same day, with other simulations on the machine, and scatter as doc/notes/bench_time.md describes.

The figure `mmd_p_sample_after_out_ps` is negative at every corner and is not valid. The bench takes the first fall of `q2b_2` after `out` rises, but `q2b_2` is a TSPC output held high, which dips below mid supply at each `ck2` edge. A scratch run at tt and 3.575 GHz with the word for 15 showed such a dip 22 ps after `out` rose, right after a `ck2` edge. The zero switch errors over the p1 toggles from 110 ns on agree with a p1 read after the output edge, but the p1 read time of this netlist has not been measured yet.

The divider clock comes from the cml_to_cmos converter. The divider and quadrature benches, which hold no mmd, were run with this commit's netlists (`signoff sim signoff/alloq.toml divider --corner CORNER --samples 0` and the same for `quadrature`, run folders `build/signoff/mmdstart_divider_CORNER` and `build/signoff/mmdstart_quadrature_CORNER`, schematic). Every row of both benches was met. The table gives the figures that bear on the mmd clock.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| cmos_duty_pct | 49.89 | 50.97 | 49.81 | |
| cmos_duty_min_pct | 49.72 | 50.75 | 49.63 | 45 |
| cmos_duty_max_pct | 49.93 | 51.15 | 49.89 | 55 |
| cmos_high_v | 1.245 | 1.131 | 1.307 | |
| c2c_power_mw | 0.706 | 0.505 | 0.969 | 1 |
| div_ok_low, div_ok_high | 1, 1 | 1, 1 | 1, 1 | 1 |
| quad_error_deg (divider bench) | 0.0044 | 0.069 | 0.032 | 2.5 |
| quad_error_deg (quadrature bench) | 0.0061 | 0.0074 | 0.0035 | 2.5 |
| duty_pct (quadrature bench) | 49.99 | 50.01 | 49.98 | 48 to 52 |
| CPU time of the divider bench (s) | 48.5 | 48.8 | 49.3 | |
| CPU time of the quadrature bench (s) | 14.2 | 14.1 | 14.6 | |

An earlier hand run reported 36.2% at slow with the smallest drive. It read the duty from 5 ns, while the converter was still settling (doc/notes/divider.md, section 6). Settled, the converter gives 49.72 to 49.93, 50.75 to 51.15 and 49.63 to 49.89% over the oscillator drive range at tt, slow and fast (divider bench).

That settled range lies inside the duty window of the first table of this section at every corner. The converter's first nanoseconds after the oscillator starts and its mismatch at slow do not (F9, F10).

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

**F9. Narrow clock duty window at slow (partly mended, see F10).** With the netlist of F8, the scratch deck at slow and 3.575 GHz (word for 15) was run with the high time of the bench source changed. At 51.1% high at the `clk` pin (`ck1` 55.4%) the ratio was 15. At 47.1% (`ck1` 46.9%, the setting called 47% below) no `out` edge rose. At slow and 4.3 GHz, 44.1% at the pin (`ck1` 41.1%) gave no output, and at 40.5% the buffer chain shrank the high time until `ck1` stayed below 0.6 V. At tt and 3.575 GHz, 45.5% gave 15. The converter gives 49.52% at slow with nominal drive and 36.2% with the smallest drive, so the margin at slow is a few percent and the low-drive case fails.

The flip-flops `eb`, `hb` and `cb`, each held high for most of the cycle, dip below mid supply at every `ck1` rise in all these runs, including the passing ones, because their stage-3 NMOS conduct until the precharged stage-2 node falls (the hazard of F5 attempt 2). A comparison of the node edges at 47.1% and 51.1% showed that the failure starts elsewhere: `u` fell 73 and 75 ps before a `ck1` rise in the two runs, but `g` rose 146 ps after that edge at 51.1% and could not rise within the 125 ps high time at 47.1%. A TSPC output pulls up only while the clock is high, and the `g` output stage had 1.6 um of PMOS into 6.6 um of `fe` and `fh` gates. `g` then rose one period late, to 1.06 V, and cell 1 missed the swallow window. The attempts, all in the scratch deck at slow with the source changed as above (about 50 CPU seconds each):

1. `fe` stage 2 at 2.0 um PMOS and 2.4 um NMOS, stage-3 NMOS at 1.0 um, as for `x` in F5 attempt 3: no output at 47%.
2. `fe` stage 2 as in attempt 1, stage 3 unchanged: no output at 47%.
3. `fg` stage 2 at 1.5 um PMOS and 1.2 um NMOS, `g` pull-up at 2.4 um: no output at 47%.
4. `fg` stage 2 at 2.0 um PMOS and 2.4 um NMOS, `g` pull-up at 3.6 um: 13, 14 and 15 exact at 47% and 3.575 GHz (spread 0.03 ps). At 41.1% and 3.575 GHz it gave 15 for 13 and 17 for 15, and at 44.1% and 4.3 GHz no output. The bench with the bench clock then gave every ratio at 3.575 and 4.3 GHz at tt and slow (spread 0.07 and 0.135 ps, 338 and 302 CPU seconds), but 7 switch errors at slow, where the netlist of F8 gives none. The cause was not traced, and the change was reverted. The fast corner was not run.

The netlist was therefore left as that of F8 until F10. At slow it divided right at 3.575 GHz with the clock 51.1% high but not at 47.1%, and at 4.3 GHz with the bench clock (53.2%) but not at 44.1% (the thresholds were not narrowed further). The converter's settled duty stays within 49.6 to 51.2% over the drive range at every corner, but it starts further off. In the loop at slow the converter's output was 41.8% high over the first 5 ns after the oscillator started, and 46.6% with a rebuilt, AC-coupled converter (hand runs of the loop bench's first-edge deck at slow, 20 and 30 ns, with div saved). With the rebuilt converter the mmd gave no output edge in 30 ns although its clock settled at 50.1 to 50.7%, and with the present converter and a code retimer with a word register it gave one edge at 5.16 ns and none after it up to 20 ns, with p steady at 14. So the mmd at slow can stall in a state that a short high time leaves and that a good clock does not clear. In the previous release's loop at slow the first output came at 12.3 ns and the ten cycles counted right. Every cell-1 output stage must finish within a shorter high time, with the switch test of the bench still clean, or the mmd must leave such a state by itself, and the converter's mismatch at slow (doc/notes/divider.md, section 5) must be narrowed without a slower start.

The change of F10 moved the window at slow to 44.2 to 56.5% at the pin in the bench (section 4). The low end is now set by `x`, whose stage-3 NMOS (1.0 um, kept small for the dip of F5) cannot pull `x` down within the 108 ps that `ck1` is high at 41% at the pin, and the high end by the first stage of `x`, which at 61.5% had 85 ps of low time and left `fx_a` at 0.91 V. At 37% and 66.7% the buffer itself fails: each inverter shortened the narrow phase further (66.7% at the pin gave 30.5, 73.1 and 20.7% at `clka`, `clkc` and `clkb`) until `ck1` stayed between 0.59 and 1.20 V. The converter's mismatch at slow (22.1 to 66.1% over six seeds) is therefore still outside the window, and so is its first nanosecond after the oscillator starts (18 to 33% in the loop runs of F10). The aim of 35 to 65% at slow was not reached.

**F10. The divider stopped at the start of the loop at slow.** In the first-edge deck of the loop at slow (the deck that `alloq/loop.py` writes for the first fb edge, reference held until 14.5 ns, run for 20 ns with `div`, p and the mmd nodes saved, schematic) the mmd gave one output edge at 5.16 ns and none after it, with the replica-biased converter and the code retimer of this release. The first-edge run of the loop bench at slow in the `.ci/run` of commit 3b60c31 likewise gave one fb edge, at 5.70 ns, and none after it up to 17.5 ns. The clock is not what the bench gives there. It runs at 3.71 GHz in the first nanosecond after the oscillator starts and falls to 3.62 GHz by 20 ns, and its duty rises from 25% to 51% over the first 4 ns.

Probes of that run showed that cells 2 and 3 went on counting and `g` rose once a cycle, but `eb`, `hb` and `cb` never fell below 0.26 V and `pulse` stayed below 0.04 V, so no cell-1 cycle was taken as the swallow window. The scratch deck of F5 was rebuilt for this with three mmd instances holding 13, 14 and 15 with DC words, each clocked by a piecewise-linear source with 25 ps edges behind 200 Ohm, an sg13g2_inv_2 and a second sg13g2_inv_2 in place of the converter's driver, and 16 ns long (about 46 CPU seconds at slow). With the source high for 50% (51.4% at the pin) the netlist of F9 divided right at slow from 3.3 to 3.55 GHz and from 3.8 to 4.4 GHz, but failed for 13, for 15 or for both from 3.60 to 3.75 GHz (steps of 0.05 GHz, words 13 and 15). At 3.575 GHz it divided right from 48.3 to 57.4% at the pin, gave 15 for 13 at 41.1% and 13 then 12 for 13 at 61.5%, and gave no output at 37.0, 45.2 and 66.7%.

The cause is the input path of `g`. At slow, 3.575 GHz and 48.3% the `ck1` edge that starts a cell-1 cycle reached `x` after 71 ps, `xb` after 165 ps, `ck2` after 304 ps, `q1_2` after 373 ps and `u` after 486 ps, and `fg_a` rose at 543 ps, 16 ps before the `ck1` edge two periods on that samples it. At 45.2% `fg_a` rose only 5 ps ahead, was at 0.70 V at the edge and brought `fg_b` down to 0.59 V only, so `g` stayed low. It was set one period later instead, rose to only 0.51 V within the high time and fell again before cell 1 next left A, so no swallow window was marked. When the path ends further past the edge, as at 3.8 GHz and above, `g` is set cleanly one period late and the divider counts right with the swallow in the next cell-1 cycle. The failing band is where the path ends within some 20 ps of the sampling edge. The loop at slow starts inside it, and the converter's low duty in the first nanoseconds only moves the path further in.

The attempts, each run in the scratch deck at slow over the duty and frequency points above and at 4.3 GHz:

1. A shorter path with more load on cell 1: `xb` as an sg13g2_inv_2, `ck2` through an sg13g2_inv_2 and inv_4, `u` merged into the first stage of `g` as a NOR with three PMOS in series, and stronger `g` and `x` output stages (3.2 um pull-ups). At 3.575 GHz it passed 45.2% but still failed 41.1%, and at 61.5% gave 16 for 13 and 18 for 15. At slow and 4.3 GHz no ratio was right, because the sg13g2_inv_2 at `xb` loads `x` too much: the netlist of F9 with only that change gave no right ratio at slow and 4.3 or 4.4 GHz either. Not kept.
2. `g` as a static master-slave flip-flop of clocked inverters with keepers, clocked by `ck1` and by `clkb` (the inv_8 output of the buffer), so that a late `u` resolves to one side. It divided right at slow from 3.575 to 3.75 GHz and from 45.2 to 57.4% at 3.575 GHz, and at tt and fast at 3.575 and 4.3 GHz, but not at slow and 4.3 GHz. `clkb` leads `ck1` by 40 ps, so the master stopped pulling down before `ck1` rose and, in the 92 ps low time, reached only 0.58 to 0.73 V, which its keeper then pulled back. A stronger master on an inverted `ck1` of its own left `x` at 0.83 V at the end of the swallow edge's high time, and still no ratio was right there. Not kept.
3. A shorter path with no load added to `x`: `ck2` through an sg13g2_inv_2 and inv_4 from `xb` (still an sg13g2_inv_1), `u` from an sg13g2_inv_2 and an sg13g2_nand2_2 in place of the sg13g2_nand2b_1, a 4.0 um PMOS pair and a 0.8 um NMOS in the first stage of `g`, 1.5 um, 1.6 um and 1.6 um in its second stage and a 3.2 um pull-up, and 3.0 um in the stage-3 NMOS of `q1_2`. This is the netlist of section 1. At slow, 3.575 GHz and 51.4% the same edge now reaches `ck2` after 293 ps, `q1_2` after 342 ps and `u` after 436 ps, `fg_a` rises at 498 ps, 61 ps ahead of its sampling edge (16 ps before, at 48.3%), and `g` rises 93 ps after that edge (146 ps before). With the source high for 50% it divided right at slow from 3.55 to 4.35 GHz in steps of 0.05 GHz, and in finer steps near the band, except between 3.80 and 3.86 GHz (3.82, 3.84 and 3.85 GHz failed), against 3.60 to 3.75 GHz before. The band is now 0.1 GHz above the 3.71 GHz at which the loop starts at slow and 0.25 GHz above the top of the operating range, and it is at most 0.06 GHz wide against at least 0.15 GHz. With the source high for 44% (45.4% at the pin) it divided right from 3.62 to 3.74 GHz, where the netlist of F9 failed at 50%. At 3.575 GHz it divided right from 45.2 to 57.4% at the pin and gave 15 for 13 and 17 for 15 at 41.1%. The band has not gone, because `g` still samples a path that ends at an edge somewhere in frequency, and a sampler whose two edges resolve at one instant (attempt 2) did not fit the 4.3 GHz run at slow.

In the first-edge deck at slow the repaired divider gave its output edges every cycle. The table gives the rising edges of `div` and `fb` in the first 20 ns, from hand runs of the deck above with the netlists of this commit (schematic). Run 2 used the oscillator preset of an earlier calibration (vtune 0.541793 V against 0.541788 V). Seeds 1 to 3 used the kit's `mos_ss_mismatch` models with mismatch on the two converters only (`mm_ok=0` on every other transistor, seeds set by `.option seed`). Each run took 186 to 204 CPU seconds.

| Run | Converter duty, 3 to 4 ns | Converter duty, 12 to 19 ns | `div` rising edges (ns) | `fb` rising edges (ns) | Input periods between `div` edges |
|---|---|---|---|---|---|
| netlist of F9 | 25.3% | 51.1% | 5.161 | 5.699 | none after the first edge |
| run 1 | 25.3% | 51.1% | 5.167, 9.258, 13.127, 17.046 | 5.706, 9.884, 13.752, 17.672 | 15, 14, 14 |
| run 2 | 25.3% | 51.1% | 5.167, 9.258, 13.127, 17.046 | 5.706, 9.884, 13.752, 17.672 | 15, 14, 14 |
| seed 1 | 17.9% | 47.9% | 5.472, 9.539, 13.408, 17.326 | 6.012, 10.165, 14.033, 17.951 | 14, 14, 14 |
| seed 2 | 20.0% | 48.4% | 6.228, 10.639, 14.507, 18.423 | 6.766, 11.265, 15.132, 19.049 | 16, 14, 14 |
| seed 3 | 33.4% | 51.3% | 8.427, 12.285, 16.151 | 8.966, 12.911, 16.776 | 14, 14 |

The word was 14 at the end of every interval. The first interval after the start took 15 or 16 periods in three runs, because it began while the clock was still short and irregular. The word itself moved from 13 to 14 about 0.35 ns after the first edge, and the scratch deck with that step at 3.575 and 3.64 GHz (46% high) counted 14 for that interval. Every later interval was exact, and the first fb edge now comes at 5.7 to 9.0 ns at slow, well ahead of the 14.5 ns to which the loop bench holds the reference there.

**In the transistor loop.** The loop bench at tt with the netlist before F6 to F8 held lock (10.5 ps over the last 20 cycles), but its phase error repeated a three-cycle pattern of about 15 ps peak to peak that followed the moduli of P = 14.3, because the output delay differed by up to 11.6 ps between moduli (doc/notes/loop.md, section 9). The netlist of section 1 keeps that spread at 0.65 ps or less at every corner (section 4). Only the first 20 ns of the loop at slow have been run with it (F10), and the 40-cycle loop bench has not. Its delay is 1 to 2 ps longer than that of F9, and the clock pin is still one sg13g2_inv_2.
