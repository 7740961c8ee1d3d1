# Settle bench

## 1. Bench

The settle bench (`python3 -m alloq.settle`, bench `settle` of the sweep configuration signoff/sweeps/settle.toml, `make settle`) runs the loop's settling from a 50 ps preset phase error at every sign-off corner. The oscillator and the dividers are behavioural models fitted at the corner, and every other block is a transistor netlist, so the offsets of the pump and detector and the DTC's own gain are in the result. The deck is the loop bench's plain deck `benches/loop.sp` with another cell file (doc/notes/loop.md, section 1), and the placement of the reference, the preset hold, the 40 cycles at P = 14.3 and the lock error are the loop bench's own code (`alloq/loop.py`). The bench reads the corner's models and cell netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

The table lists the cells of the settle deck.

| Cell | Model |
|---|---|
| vco_core, vco_tank | behavioural, fitted at the corner |
| quad_divider, cml_to_cmos, mmd | behavioural |
| lane_buffer (four, the dividers' load) | behavioural |
| ref_buffer, pfd, charge_pump, loop_filter, bias | transistors |
| dtc, code_retimer | transistors |

The cell file includes the behavioural models, a copy of `$SIGNOFF_NETLIST` without those cells and the fitted oscillator, and its start flags start the detector, the reference buffer and the retimer as in the loop bench, while the behavioural divider and mmd keep their own states. The parameter file sets the 10 ps step and restores trtol to 7, as in the loop bench.

The bench runs four steps in its run folder.

1. Oscillator fit. The transistor oscillator with its bias, quadrature divider, lane buffers and converters, tuned through the loop filter with the pump node held at the trial vtune, runs 20 ns at 0.45 and 0.70 V (the loop bench's oscillator deck and 12 to 20 ns window). The secant gives Kvco and the vtune of 7.15 GHz. When that vtune leaves the 0.30 to 0.84 V window, the bench moves to the band that puts 7.15 GHz nearest the window middle at 59 MHz a band step, and repeats the two runs there. The behavioural oscillator gets this Kvco and is placed exactly on 7.15 GHz at that vtune in that band.
2. Gain fit. The loop bench's DTC deck gives the DTC gain over codes 0 to 640 and then over the ten codes that the channel uses with that gain. The runs are those of the loop bench (doc/notes/loop.md, section 1). The pump trim is the one that the logic sets for the band, as in the loop bench.
3. Reference placement. The loop bench's two short runs place the first reference edge 50 ps ahead of the first fb edge and correct it by the error that the preset hold leaves.
4. Settling. The pump node is held at the preset until half a reference period before the third comparison, and the loop then runs 40 reference cycles.

The third, 64 ns oscillator run of the loop bench is left out. It follows the transistor oscillator's slow drift of about 1.5 MHz after start, which the behavioural oscillator does not have, and the secant vtune lies within about 5 mV of the drift-corrected one (1.5 MHz at about 300 MHz/V). The divider delays are not fitted. A constant delay between the oscillator and fb moves the first fb edge, and the reference is placed from that edge, so it does not enter the held error.

The settle decks take a largest time step of 10 ps instead of the loop's 2.8 ps, because at 2.8 ps the 40-cycle run alone would take some 2400 s of CPU (section 3). The oscillator runs keep 2.8 ps, because they simulate the transistor tank. The DTC runs take 5.6 ps, which moves the fitted gain by 0.01 to 0.03% (doc/notes/bench_time.md, section 8).

The bench prints the figures listed below.

| Figure | Meaning |
|---|---|
| lock_error_ps | largest fb - ref at the detector over the last 20 of the 40 cycles after release |
| held_mean_ps | mean fb - ref over the same 20 cycles |
| initial_error_ps | fb - ref at the first comparison after release |
| hold_error_ps, release_ns | fb - ref at that comparison in the placement run, before the reference is moved, and the release time |
| preset_error_mhz | frequency of the fitted oscillator at the mean varactor node over the last reference period of the hold, less the channel |
| preset_clock_error_mhz | the same from the mmd's input clock, as the loop bench measures it |
| end_error_mhz | oscillator frequency over the last four cycles, less the channel |
| fit_kvco_mhz_per_v | Kvco of the transistor oscillator between 0.45 and 0.70 V |
| fit_low_mhz, fit_high_mhz | transistor oscillator frequency at 0.45 and 0.70 V in the preset band |
| fit_frequency_mhz | behavioural oscillator frequency at the preset vtune, from its fit |
| preset_band, preset_vtune_v | band and vtune of the preset |
| dtc_lsb_ps, gain_codes_per_ref | DTC gain over the channel's codes |
| settle_cpu_s, bench_cpu_s | CPU time of the 40-cycle run and of the whole bench |

## 2. Results

The table gives the figures of the settle bench at each corner (schematic, transistor cells with kit devices around the fitted behavioural oscillator and dividers). The tt run is `signoff sim signoff/alloq.toml settle --corner tt` at commit e16a329. That commit differs from the present bench in the band jump, which tt does not use, and in preset_error_mhz, which it took from the mmd's input clock. Its fitted preset error was computed from the run's own waveforms with the present code.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| lock_error_ps | 8.885 | 10.156 | 10.677 | 25 |
| held error, cycles 21 to 40 | -8.9 to -3.1 ps | -10.2 to +1.2 ps | -10.7 to -3.7 ps | |
| held_mean_ps | -6.281 | -3.064 | -6.682 | |
| initial_error_ps | 51.700 | 51.545 | 49.017 | |
| preset_error_mhz | -0.000 | -0.000 | 0.001 | |
| preset_clock_error_mhz | -2.467 | 3.259 | -1.599 | |
| end_error_mhz | -0.635 | 0.002 | -1.362 | |
| fit_kvco_mhz_per_v | 314.5 | 331.1 | 288.5 | |
| fit_low_mhz, fit_high_mhz | 7113.0, 7191.7 | 7115.7, 7198.5 | 7154.9, 7227.0 | |
| preset_band, preset_vtune_v | 5, 0.5675 | 2, 0.5535 | 8, 0.4330 | |
| icp_code | 0 | 0 | 1 | |
| dtc_lsb_ps, gain_codes_per_ref | 0.4947, 8086.2 | 0.7940, 5037.8 | 0.2961, 13508.2 | |
| settle_cpu_s | 1010 | 1158 | 1184 | |
| bench_cpu_s | 1688 | 1985 | about 2080 | |

The slow figures come from a hand run of `python3 -m alloq.settle` at commit 23f6154 with the environment, models and cell netlists of the signoff slow run, and the fast figures from a hand run of the placement and 40-cycle run at commit e6f0899 from the presets that the signoff fast run had computed before it was stopped (section 4). The fast bench CPU adds the 756 s of those presets to the 1324 s of the hand run. Every corner meets 25 ps with the held error between -11 and +2 ps, and the error crosses zero between 63 and 91 ns after the 50 ps start.

At tt the error falls from 51.7 ps through zero at about 67 ns and holds between -3.1 and -8.9 ps over cycles 21 to 40 (mean -6.3 ps). The bench reproduces the loop bench's presets at tt: band 5, the secant vtune 0.5675 V and Kvco 314 MHz/V of the loop bench's first two runs, pump trim code 0 and K = 8086 codes a reference period (doc/notes/loop.md, section 7).

## 3. CPU time

The transistor pump, detector, DTC and code retimer set the cost of the settle deck. The 40-cycle run at tt took 20,216 accepted time points (8.4 ps on average, half of them at the 10 ps limit) and 1010 s of CPU, about 50 ms a point. The table gives the short runs that chose the step, all on the tt deck with the same presets.

| Run | Largest step | Simulated | CPU | First fb edge |
|---|---|---|---|---|
| first-edge deck, hand run | 2.8 ps | 0 to 3.5 ns | 62 s | 3.1634 ns |
| first-edge deck, hand run | 5 ps | 0 to 3.5 ns | 43 s | 3.1590 ns |
| first-edge deck, hand run | 10 ps | 0 to 3.5 ns | 33 s | 3.1690 ns |
| 40-cycle deck, hand run | 20 ps | stopped unfinished | 950 s | |

Each of the short runs spends about 13 s in the operating point. Beyond that, 10 ps costs 5.7 s and 2.8 ps 14 s of CPU a simulated nanosecond, so a 40-cycle run at 2.8 ps would take about 2400 s. A 20 ps step gave no saving. That run had used 950 s, nearly as much as the whole 10 ps run, when it was stopped unfinished. The first fb edge moves by up to 5.6 ps between the steps. The edge times of the behavioural divider chain carry a few picoseconds of step-dependent error, which also puts some 3 MHz of noise on a frequency counted over one reference period (preset_clock_error_mhz). No 40-cycle run at 2.8 ps was made, so the effect of the step on lock_error_ps has not been measured.

The bench takes 28 to 35 minutes of CPU a corner, against the 10 minutes aimed at and the 30-minute time-out of signoff. The table splits the CPU time of the runs of section 2.

| Part | tt | slow | fast |
|---|---|---|---|
| oscillator fit (runs) | about 175 s (2) | about 330 s (4) | about 380 s (4) |
| DTC gain fit (15 codes) | about 365 s | about 370 s | about 380 s |
| placement (two runs) | about 145 s | about 130 s | about 140 s |
| 40-cycle run | 1010 s | 1158 s | 1184 s |
| bench | 1688 s | 1985 s | about 2080 s |

The parts other than the 40-cycle run are read from the file times of the runs, on a machine that was fully loaded, so they are approximate. Only tt finished inside the time-out under signoff (29:45 of wall time).

The table was made before the loop bench's presets were shortened (doc/notes/bench_time.md, section 8). The settle bench shares the oscillator, DTC and placement runs, so its oscillator fit and DTC gain fit now take less, but it has not been run again since.

## 4. Failures

**S1. Loop step.** The first settle deck kept the loop's 2.8 ps step. A hand run of its first-edge deck at tt (9.5 ns) took 146 s of CPU, of which 13 s was the operating point. The behavioural oscillator and dividers save little, because the pump, detector, DTC and code retimer hold most of the loop's transistors. The step went to 10 ps (section 3).

**S2. Slow corner under signoff.** The first slow run (commit e16a329) stepped from band 5 through band 4 to band 3, with six oscillator runs, and signoff stopped it at its 30-minute time-out twelve minutes into the 40-cycle run (oscillator fit 9 min, gain fit 6 min, placement 3 min). The bench now jumps to the band that puts 7.15 GHz nearest the window middle, which takes four oscillator runs at slow and at fast. The run at fast with the jump reached its placement runs after 13 minutes, which leaves too little of the time-out for a 40-cycle run of 17 to 20 minutes, so it was stopped there and the placement and 40-cycle run were made by hand from its presets.

**S3. CPU time over the limit.** With the band jump the bench still takes 1985 s at slow and about 2080 s at fast, so signoff cannot judge the row at those corners within its 30-minute time-out, and the row stays open. The 40-cycle run costs 1010 to 1184 s by itself, and a larger step does not lower it (section 3). Shorter presets alone cannot bring the bench under 30 minutes at slow, and getting under 10 minutes needs a cheaper transistor deck. Neither has been attempted yet.

## 5. Agreement with the transistor loop

At tt the settle bench holds -3.1 to -8.9 ps over cycles 21 to 40, where the transistor loop of attempt 3 held -22 to -31 ps with the same band, pump trim and K (doc/notes/loop.md, section 7). The settle runs already had the pump's balanced steering drivers and the faster DTC output stage (doc/notes/loop.md, section 8), which attempt 3 did not. With those repairs the transistor loop at tt held -6.1 to +0.1 ps, and -10.5 to +7.6 ps with the rebuilt mmd (doc/notes/loop.md, section 9), so the two benches now agree within a few picoseconds at tt. Both runs have the same pump, detector, DTC, retimer and reference buffer on transistors and the same filter, so the 18 ps offset that the loop note puts on the pump and detector is not seen with the behavioural oscillator and dividers around them. What the settle bench leaves out is the transistor oscillator's drift after start, the ripple and load that its varactors put on the varactor node, and the edges of the transistor mmd at the DTC input. No run has yet split these, so the settle figure does not stand in for the transistor loop's figure at tt. A settle run with the transistor mmd and a second with the oscillator's varactor load would show which of them holds the offset.

## 6. Place in sign-off

A run takes 28 to 35 CPU minutes a corner, above the 30 minutes that a bench of `signoff run` may take, and `signoff` stopped the first slow and fast runs at that time-out. The bench is therefore kept in its own configuration (signoff/sweeps/settle.toml, with a 45-minute limit) and run by `make settle`, outside `.ci/run`, and the row `settle` stays in signoff/pending with the figures above.
