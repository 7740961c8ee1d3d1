# Bench CPU time

## 1. Where the time goes

Every block bench is bound by device evaluation. The PSP models of the kit are loaded through OSDI, and matrix load takes about 90% of each transient (31.7 of 34.7 s in a 30 ns piece of the mmd deck at tt). The CPU time of a run is therefore close to the number of transistors times the Newton iterations, and the iterations follow the accepted time points. Settling and read windows, the largest step and the transistors that run through a whole transient set the cost. Saved vectors were left as they are, because the tool notes found about 3% for them in a loop run.

The CPU times below are user seconds of `signoff sim` under `/usr/bin/time`, on a machine of 8 cores shared with other simulations. The same deck gave up to 1.8 times the CPU time a Newton iteration from one run to the next (the 11.2 ps mmd piece of section 2 took 38.5 s for 14,609 iterations while the 5.6 ps piece took 34.7 s for 23,591), so single CPU times scatter by 20 to 50%, and the iteration counts of the probe runs are given beside them. The before runs took 0.4 to 0.6 of the times in the earlier README table (mmd 383 s at tt against 705 s).

## 2. Measurements

The table gives the probe runs that located the cost. Each probe is a piece of a bench deck with the corner's header, run by hand with ngspice and `rusage` at tt.

| Deck | Run | Time points | Iterations | Result |
|---|---|---|---|---|
| mmd, 3.575 GHz clock, 30 ns | 2.8 ps step | 12,021 | 36,147 | delay_13 334.525 ps, supply current 1.05810 mA |
| | 5.6 ps step (the bench) | 7,301 | 23,591 | 334.602 ps, 1.05851 mA |
| | 11.2 ps step | 3,872 | 14,609 | 334.596 ps, 1.06028 mA |
| mmd, 4.3 GHz clock, 30 ns | 4.65 ps step (the bench) | 8,005 | 25,755 | ratio 13 |
| | 11.63 ps step | 4,136 | 15,350 | ratio 13 |
| dtc, first 10 codes, 42 ns | two converters, 10 ps step | | 15,136 (21.4 s) | delays of section 5 |
| | one converter, 10 ps step | | 13,354 (9.8 s) | |
| | one converter, 5 ps step | | 21,611 (15.9 s) | |

The model bench logs the CPU time of each of its decks in `deck_cpu.txt` in its run folder. The table gives the split at tt (`signoff sim signoff/alloq.toml model --corner tt --samples 0`, 203 s in all).

| Decks | Runs | CPU (s) |
|---|---|---|
| oscillator frequency for Kvco, 4.2 ns at 2.8 ps | 9 | 44.2 |
| pump current and pulse width | 3 | 38.9 |
| impulse sensitivity, plain and kicked, 15.3 ns at 1.4 ps | 2 | 49.0 |
| DTC code sweep, 92 ns | 1 | 49.9 |
| reference buffer slope, 14 ns | 1 | 10.0 |
| noise, AC and DC decks | 15 | 8.7 |

## 3. Cuts

The table lists what was changed in each bench.

| Bench | Change | Reason |
|---|---|---|
| dtc | The second converter on the 1% higher supply is gone from the 272 ns sweep. A second transient of 11 ns holds code 512 and raises the supply of the converter under test, its input buffer, code drivers and loads by 1%, and reads the third edge as before. The sweep stops at 266 ns, 1 ns after the bypass edge. | The second converter and its loads were nearly half of the transistors of the sweep, for one edge at 9 ns. Its input buffer stays on in0, so the input edge of the sweep keeps its load. |
| mmd | The 4.3 GHz run takes an 11.63 ps step (20 points a clock period) instead of 4.65 ps and stops at 75 ns instead of 80 ns. | The run reads whole output periods only, and its last edge read falls near 73 ns. The 3.575 GHz run keeps 5.6 ps, because its power figure moves by 0.17% at 11.2 ps. |
| quadrature | One transient of 22 ns with the input stepped with continuous phase from 7.0 GHz to 6.85 GHz at 11 ns and to 7.15 GHz at 16.5 ns, in place of three transients of 11 ns from the operating point. The centre is read from 7 to 11 ns as before, the ends from 1.5 ns after their step for 4 ns. | The 6 ns that the coupling and common-mode nodes need from the operating point was paid three times. After a step of 2% in frequency the edges settle within about 1.5 ns (section 5). |
| model | The pump's lock run stops at 8.4 ns instead of 12 ns. The bench writes the CPU time of each deck to `deck_cpu.txt`. | The pulse widths are read from 4.2 to 8.2 ns. |

## 4. Results

The table gives the CPU time of each changed bench before and after, from `signoff sim signoff/alloq.toml BENCH --corner CORNER --samples 0`, and for quadrature also the tt run with its 30 mismatch samples (`signoff sim signoff/alloq.toml quadrature --corner tt -j 2`). The before runs used the decks and scripts of the parent commit (101b7e0).

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| dtc | tt | 182 | 129 |
| dtc | slow | 176 | 83 |
| dtc | fast | 230 | 124 |
| mmd | tt | 383 | 340 |
| mmd | slow | 359 | 314 |
| mmd | fast | 406 | 283 |
| quadrature | tt, nominal only | 29.7 | 15.3 |
| quadrature | tt, nominal and 30 samples | 1010 | 523 |
| quadrature | slow | 29.8 | 23.2 |
| quadrature | fast | 31.8 | 21.9 |
| model | tt | 212 | 213 |
| model | slow | 250 | 249 |
| model | fast | 240 | 236 |

The model runs at tt before and after ran side by side, so that they saw the same load. An earlier pair run one after the other gave 203 s before and 247 s after, with the unchanged Kvco decks 50% slower in the second run, so the saving of the model bench (about 11 s a run) is below the scatter of its CPU time. The pump deck alone, run twice in a row by hand at tt, took 12.8 s to the end of its lock run with 5,948 iterations at 12 ns, and 9.0 s with 4,214 at 8.4 ns, and the bench runs it three times.

Over `signoff run`, with the model bench counted six times (three corners and the fault `model_pump_scale` at three corners), these four benches took 4211 s before and 3238 s after, a saving of 973 s (16 CPU minutes, 23%) in the CPU seconds of these runs. The quadrature bench gives 503 s of it, the dtc bench 252 s and the mmd bench 211 s.

The table lists every printed figure that moved. Every other printed figure of the dtc, mmd and quadrature benches, and every figure of the model bench except bench_cpu_s, is the same to the last printed digit at the three corners.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| dtc, tt | dtc_range_ps | 490.50 | 490.51 |
| | dtc_lsb_ps | 0.47708 | 0.47726 |
| | dtc_inl_ps | 6.969 | 6.918 |
| | dtc_dnl_lsb | 6.450 | 6.448 |
| | dtc_offset_ps | 378.20 | 378.39 |
| | dtc_bypass_ps | 255.7 | 256.0 |
| | dtc_gain_codes_per_ref | 8384.4 | 8381.1 |
| | dtc_supply_sens_pct | -1.847 | -1.830 |
| dtc, slow | dtc_range_ps | 738.36 | 738.42 |
| | dtc_lsb_ps | 0.72323 | 0.72324 |
| | dtc_inl_ps | 20.21 | 20.15 |
| | dtc_offset_ps | 529.64 | 529.48 |
| | dtc_bypass_ps | 357.2 | 357.0 |
| | dtc_gain_codes_per_ref | 5530.8 | 5530.6 |
| | dtc_supply_sens_pct | -1.372 | -1.357 |
| | dtc_power_mw | 0.40049 | 0.40050 |
| dtc, fast | dtc_range_ps | 302.00 | 302.13 |
| | dtc_lsb_ps | 0.29345 | 0.29377 |
| | dtc_inl_ps | 3.664 | 3.572 |
| | dtc_dnl_lsb | 3.385 | 3.042 |
| | dtc_offset_ps | 271.90 | 271.97 |
| | dtc_bypass_ps | 184.9 | 184.8 |
| | dtc_gain_codes_per_ref | 13631 | 13616 |
| | dtc_supply_sens_pct | -1.902 | -1.716 |
| | dtc_power_mw | 0.48105 | 0.48106 |
| mmd, fast | mmd_ratio_15_4p3 | 15 | 15.0008 |
| quadrature, tt | quad_error_low_deg, quad_error_high_deg | 0.0061, 0.0052 | 0.0018, 0.0011 |
| | duty_low_pct, duty_high_pct | 49.991, 49.992 | 49.986, 49.993 |
| | duty_pct, edge_error_deg | 49.991, 0.0296 | 49.986, 0.0385 |
| quadrature, slow | quad_error_low_deg, quad_error_high_deg | 0.0082, 0.0073 | 0.0018, 0.0017 |
| | duty_low_pct, duty_high_pct | 49.987, 50.012 | 49.993, 49.996 |
| | quad_error_deg, edge_error_deg | 0.0082, 0.0485 | 0.0074, 0.0456 |
| quadrature, fast | quad_error_low_deg, quad_error_high_deg | 0.0037, 0.0037 | 0.0020, 0.0022 |
| | duty_low_pct, duty_high_pct | 49.978, 49.979 | 49.976, 49.981 |
| | quad_error_deg, duty_pct, edge_error_deg | 0.0037, 49.978, 0.0503 | 0.0035, 49.976, 0.0536 |
| quadrature, tt, 30 samples | quad_error_deg, worst | 0.5704 (sample 21) | 0.5664 (sample 21) |
| | duty_pct, range | 49.120 to 50.695 | 49.119 to 50.698 |
| | edge_error_deg, range | 0.840 to 1.978 | 0.848 to 1.978 |

Every row keeps its verdict at every corner.

## 5. Moved figures

**DTC.** The circuit that drives and loads the converter under test is unchanged, so its delays move only with the time grid. The dtc probes of section 2 show the size of that effect. Over the first ten codes the delays of the bench with and without the second converter differ by -0.10 to +0.39 ps at the 10 ps step, while halving the step moves them by 0.53 to 0.99 ps. A delay of this bench is thus good to about 1 ps, and the INL, the offset, the bypass delay and the gain move by less. The DNL of a one-code step is the difference of two such delays over one LSB (0.29 ps at fast), so it carries about 1 LSB of the same error. The supply sensitivity is the difference between two delays over the mid-code delay (about 420 ps at fast), so 1 ps of grid error is 0.2 percentage points, and the change at fast (-1.90 to -1.72%) lies within it. The power, a mean over the sweep, moves by 3e-5 of its value.

**mmd.** The ratio at 4.3 GHz is the time of three output periods over three clock periods, with the edge times interpolated between time points. At 20 points a clock period the edge times move by up to 0.6 ps, which is 0.0008 of a ratio. `fmax_ok_4p3` allows 0.05, so no verdict can change.

**Quadrature.** The centre figures are unchanged, because the run is the same up to 11 ns. At the channel ends the old runs read 7 to 11 ns after the operating point, where the lane edges were still settling. In the tt run of the old deck, a window moved 1 ns earlier (6 to 10 ns) read 0.0049 degrees more quadrature error at the centre, and 2 ns earlier 0.0130 degrees more, so the old end figures carried a settling error of a few thousandths of a degree. The new end windows open 1.5 ns after a 2% frequency step from a settled state. In a probe run of the new deck (tt, 25 ns), opening an end window 2 ns instead of 1.5 ns after its step moved the quadrature error by up to 0.0011 degrees and the duty by up to 0.0011%. Over the 30 mismatch samples the quadrature error of each sample moved by at most 0.0072 degrees (mean -0.0005), its duty by at most 0.009% from 50%, and its edge error by at most 0.017 degrees. Three samples report the complementary phase as the worst duty (for example 50.455 against 49.545%), because the two are equally far from 50% within 0.002%.

## 6. Measured and not cut

**vco.** The oscillator is still settling at the read window. In a Kvco run of the model bench at tt (same core, tank, load and kick), the cycle frequency fell from 7.0045 GHz at 2.1 ns to 7.0015 GHz at 3.8 ns, and the swing from 0.988 to 0.979 V. A window of 1.2 to 3.2 ns instead of 2.2 to 4.2 ns would read 2.2 MHz more, against the 0.01 MHz printed for band_overlap_mhz, so the 2.2 ns settle stays. The start-up run's final swing still falls at 20 ns (0.791 V over the 3 ns before 8 ns, 0.767 V before 20 ns), and stopping at 10 ns moves startup_ns from 3.635 to 3.712 ns at tt. The 2.8 ps step must match the loop deck. The bench took 208 s at tt and was not changed.

**mmd, 3.575 GHz run.** A step of 11.2 ps cut the iterations by 38% and moved the delay by 0.006 ps, but the mean supply current by 0.17%, against 0.04% between 2.8 and 5.6 ps, so the step stays at 5.6 ps. The switched-word test reads 14 output edges from 84 ns at 13 to 15 clock periods apart, which reaches about 137 ns, so the run keeps its 140 ns.

**Quadrature step.** The 2.5 ps step is 56 points a cycle at 7.15 GHz. A nominal tt run of the single-run deck at 2.75 ps (51 points) moved the quadrature error by up to 0.0005 degrees (0.0061 to 0.0056 at the centre) for a saving of about 9%, so the step stays at 2.5 ps.

**Model bench.** The impulse sensitivity runs take 1.4 ps so that the 4 ps kick edges are resolved, and their 3 ns start is shared by the plain and the kicked run, which ngspice cannot fork. The DTC sweep, the Kvco runs and the reference slope read the whole of their runs.

**pfdcp.** The reference spur is read from 20 to 36 ns. On the nominal tt run (`signoff sim signoff/alloq.toml pfdcp --corner tt --samples 0`, 21.9 s) a window of 16 to 32 ns reads -55.533 dBc against -55.531 dBc. A deck that stopped at 32 ns and read from 16 ns gave -55.54, -53.59 and -57.23 dBc at tt, slow and fast against -55.53, -53.58 and -57.24 dBc. On the 20 mismatch samples of the tt run (`signoff sim signoff/alloq.toml pfdcp --corner tt -j 2`, 412 s), however, the 16 to 32 ns window of the same waveforms moves the spur by -0.008 to +0.030 dB, and the worst sample (11) reads -52.956 dBc against -52.986 dBc, while a window from 12 ns moves sample 10 by almost 1 dB. That sample is still settling between 16 and 20 ns, and the shorter run would read its spur lower, so the bench keeps its 36 ns.

**Other benches.** pumpdet, retimer and refbuf were not measured.
