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

**Other benches.** The retimer bench was not measured. The pumpdet and refbuf benches are in section 7.

## 7. Pump, reference, oscillator, bias and monitor benches

The pumpdet, refbuf, vco, pfdcp, bias and vtune_monitor benches and the logic bench were measured at tt, slow and fast with `/usr/bin/time -f '%U %S %e' signoff sim signoff/alloq.toml BENCH --corner CORNER --samples 0 --out build/signoff/benchtime_BENCH_CORNER_before` (and `_after` for the changed decks), and pfdcp also with its 20 mismatch samples (`signoff sim signoff/alloq.toml pfdcp --corner tt -j 2`). Every figure is from the schematic. The machine ran other loop and block simulations at the same time, and the same pumpdet deck took 193 s in the sign-off run at tt and 118 s in a hand run an hour later, so single CPU times in this section scatter by up to 1.6 times. The time points are the data rows of the transients in each run log.

### 7.1 Where the time went

The table gives the probe runs, each a piece or a variant of a bench deck with the corner header of the sign-off run, run by hand with ngspice and `rusage` at tt.

| Deck | Run | Time points | Iterations | CPU (s) | Result |
|---|---|---|---|---|---|
| refbuf, buffer under test and rest case alone, 100 ns | 10 ps step (the bench) | 10,011 | 25,891 | 28.4 | figures of section 7.4 |
| | 20 ps step | 5,020 | 13,932 | 14.3 | slew 29.3 ps against 24.4 ps |
| refbuf, loss case alone, 100 ns | 10 ps step (the bench) | 10,611 | 30,275 | 303.4 | flag set at 55.12 ns, cleared at 82.62 ns |
| refbuf, loss case alone, sine off from 20 to 44 ns, 56 ns | 10 ps step | 5,947 | 17,089 | 153.2 | flag set at 35.116 ns, cleared at 44.774 ns |
| | 40 ps step | 1,909 | 6,833 | 68.7 | 35.118 ns, 44.785 ns |
| bias, 6 us | trapezoidal, 0.1 ns step (the bench) | 60,026 | 120,932 | 23.1 | start-up 32.2 ns, off current 0.00085 uA |
| | trapezoidal, 1 ns | 6,044 | 12,689 | 2.6 | 32.1 ns, 1.7 uA |
| | trapezoidal, 0.3 ns | 20,037 | 40,654 | 8.3 | 32.3 ns, -0.16 uA |
| | gear, 0.1 ns | 60,031 | 120,840 | 22.7 | 32.0 ns, 0.00013 uA |
| | gear, 0.5 ns | 12,044 | 24,487 | 5.2 | 32.1 ns, 0.00013 uA |
| | gear, 1 ns | 6,053 | 12,394 | 2.6 | 34.0 ns, 0.00013 uA |
| vtune_monitor, 690 us transient alone | 10 ns step | 69,639 | 143,979 | 73.0 | hysteresis 6.9965 mV, low trip 0.324573 V |
| | 20 ns step (the bench) | 35,200 | 76,356 | 37.6 | 6.9965 mV, 0.324573 V |
| | 50 ns step | 14,479 | 37,236 | 18.3 | 6.9643 mV, 0.324582 V |
| | 100 ns step | 7,694 | 22,024 | 12.7 | 6.9033 mV, 0.324664 V |
| pfdcp, 36 ns | 5 ps step | 7,318 | 18,243 | 54.3 | -55.525 dBc |
| | 10 ps step (the bench) | 3,719 | 10,122 | 30.3 | -55.531 dBc |
| | 20 ps step | 1,927 | 5,746 | 17.4 | -55.553 dBc |
| | 40 ps step | 1,168 | 4,297 | 14.2 | -55.717 dBc |

In the pumpdet bench every run after the first came from `alterparam` and `reset`, and each reset parses the deck again. A hand deck with six operating points took 16.5 s with a reset before each and 13.3 s with `alter` on the fb source, about 0.6 s a reset, and the bench made 43 of them. The rest of the pumpdet bench at tt splits as follows (hand run with `rusage` after each analysis, 269 s on the loaded machine): the lock run 24.7 s (2,452 points), the six pump current runs 24.4 s, the floating-filter run 65.4 s (6,714 points) and the 36 sampler runs 156 s, of which each operating point takes about 2.2 s (670 iterations with dynamic gmin stepping) and each 0.9 ns transient about 2 s (208 points).

### 7.2 Cuts

The table lists what was changed in each bench. No netlist was changed.

| Bench | Change | Reason |
|---|---|---|
| refbuf | The buffer under test with the rest case, and the loss case with the code retimer, are two transients selected by `.if` on a parameter. The first runs 100 ns at 10 ps as before. The loss case runs 56 ns at a 40 ps step, with the sine removed from 20 to 44 ns, and ref_lost is read at 18, 42 and 55 ns instead of 38, 78 and 99 ns. | The retimer's transistors ran through the 100 ns and the 10 ps step that the buffer needs, and took nine tenths of the CPU time. In both timings the flag is set at the fourth divider edge after the buffer's last edge and cleared at its first edge after the return. It is read 7 and 10 ns after these events instead of 23 and 16 ns, which is no less strict. |
| bias | Gear integration with a 0.5 ns largest step, in place of the trapezoidal rule with 0.1 ns. | The 0.1 ns step was needed only because the trapezoidal rule rings on the off state. Gear holds the off current at every step tried, and its start-up time at 0.1, 0.3 and 0.5 ns lies within 0.3 ns (section 7.4). |
| vtune_monitor | The 690 us transient takes a 50 ns largest step instead of 20 ns. | On the 1 mV/us ramps this is 0.05 mV a step. The comparator edges are still resolved by the truncation error control, and each trip point stays within 0.05 mV. |
| pumpdet | The pump current, floating-filter and sampler runs change their sources with `alter` instead of `alterparam` and `reset`. | The time points of every transient are the same as before (17,830 at tt), and every figure is the same to the last printed digit at the three corners. Run side by side on the same load, the deck of the sign-off run took 118.2 s before and 103.6 s after (12%). |

### 7.3 Results

The table gives the CPU time (user seconds) and the transient time points of each bench before and after, from the runs named above. The vco, pfdcp and logic benches were not changed. The logic bench (`signoff sim signoff/alloq.toml logic`) took 20.7 s and printed logic_cpu_s 19.8.

| Bench | Corner | Before (s) | After (s) | Points before | Points after |
|---|---|---|---|---|---|
| pumpdet | tt | 192.6 | 225.2 | 17,830 | 17,830 |
| pumpdet | slow | 214.6 | 195.1 | 17,787 | 17,787 |
| pumpdet | fast | 274.9 | 176.3 | 17,830 | 17,830 |
| refbuf | tt | 336.8 | 94.6 | 10,611 | 10,011 and 1,856 |
| refbuf | slow | 434.7 | 96.6 | 10,611 | 10,011 and 1,837 |
| refbuf | fast | 392.0 | 92.3 | 10,611 | 10,011 and 1,909 |
| bias | tt | 24.8 | 6.7 | 60,025 | 12,042 |
| bias | slow | 24.0 | 6.7 | 60,024 | 12,042 |
| bias | fast | 24.9 | 6.5 | 60,026 | 12,044 |
| vtune_monitor | tt | 85.5 | 50.4 | 35,005 and 30,075 | 14,297 and 30,075 |
| vtune_monitor | slow | 76.6 | 46.4 | 34,935 and 30,065 | 14,304 and 30,065 |
| vtune_monitor | fast | 81.2 | 48.9 | 35,052 and 30,066 | 14,397 and 30,066 |
| vco | tt | 357.3 | | 41,511 | |
| vco | slow | 349.2 | | 41,500 | |
| vco | fast | 430.0 | | 41,644 | |
| pfdcp | tt, nominal only | 37.8 | | 3,719 | |
| pfdcp | tt, nominal and 20 samples | 426.1 | | | |
| pfdcp | slow | 34.8 | | 3,719 | |
| pfdcp | fast | 35.6 | | 3,719 | |

The pumpdet runs differ by the load of the machine only, because their time points did not change. Over `signoff run`, with the bias bench counted six times (three corners and the fault `bias_startup_wiring` at three corners), the changed benches took 2236 s before and 1066 s after these runs, a saving of 1171 s (20 CPU minutes). The refbuf bench gives 880 s of it, the bias bench 108 s, the vtune_monitor bench 98 s, and the pumpdet bench 86 s within the scatter of its CPU time. The fault still fails the bias bench with the new step (hand runs of the sign-off decks with the patched cell at tt, slow and fast: bias_starts 0, output current 2.3e-5, 0.047 and 6.3e-5 uA).

### 7.4 Moved figures

The table lists every printed figure that moved. Every other printed figure of these benches is the same to the last printed digit, and every row keeps its verdict at every corner.

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| refbuf, tt | refbuf_duty_pct | 50.775 | 50.782 |
| | refbuf_delay_ps | 165.79 | 165.75 |
| | refbuf_power_mw | 0.12445 | 0.12444 |
| | refbuf_slew_ps | 24.288 | 24.374 |
| | refbuf_slope_v_per_ns | 0.72401 | 0.7267 |
| | refbuf_bias_v | 0.60519 | 0.60518 |
| | refbuf_jitter_est_ps | 0.20204 | 0.20779 |
| refbuf, slow | refbuf_duty_pct | 50.758 | 50.755 |
| | refbuf_delay_ps | 229.65 | 229.72 |
| | refbuf_power_mw | 0.095578 | 0.095576 |
| | refbuf_slew_ps | 32.024 | 31.388 |
| | refbuf_slope_v_per_ns | 0.73985 | 0.74159 |
| | refbuf_jitter_est_ps | 0.24687 | 0.2471 |
| refbuf, fast | refbuf_duty_pct | 50.917 | 50.905 |
| | refbuf_delay_ps | 104.48 | 104.58 |
| | refbuf_slew_ps | 19.878 | 19.128 |
| | refbuf_slope_v_per_ns | 0.69993 | 0.70434 |
| | refbuf_bias_v | 0.63941 | 0.63939 |
| | refbuf_jitter_est_ps | 0.18404 | 0.18104 |
| bias, tt | bias_startup_ns | 32.2 | 32.1 |
| | bias_off_ua | 0.00085008 | 0.00013424 |
| | bias_power_mw | 0.062212 | 0.062211 |
| bias, slow | bias_startup_ns | 59.0 | 58.5 |
| | bias_off_ua | 0.0032859 | 0.0028095 |
| bias, fast | bias_startup_ns | 8.6 | 8.4 |
| | bias_off_ua | 0.023823 | 0.00019714 |
| vtune_monitor, tt | low_trip_v, low_release_v | 0.32457, 0.33157 | 0.32458, 0.33155 |
| | high_trip_v, high_release_v | 0.81101, 0.80394 | 0.81102, 0.80397 |
| | hysteresis_mv, decision_ns | 6.9965, 100.7 | 6.9643, 100.68 |
| vtune_monitor, slow | low_trip_v, high_release_v | 0.32751, 0.81039 | 0.3275, 0.81042 |
| | hysteresis_mv, decision_ns | 6.9755, 97.365 | 6.9842, 97.351 |
| vtune_monitor, fast | low_trip_v, low_release_v | 0.32803, 0.33515 | 0.32802, 0.33517 |
| | high_trip_v, high_release_v | 0.81981, 0.8127 | 0.81977, 0.81271 |
| | hysteresis_mv | 7.1127 | 7.067 |

The bias_iout_spread_pct figure (about 1e-11%) is rounding noise and moves in every run.

**refbuf.** The buffer under test, its loads and its source are unchanged, so its figures move only with the time grid. In the shared run the retimer's edges added 600 time points, and the slew and the input slopes are read between interpolated crossings of points up to 10 ps apart, so they follow the grid by a few percent (20 ps instead of 10 ps moved the slew at tt from 24.4 to 29.3 ps). The jitter estimate is the noise over the stage1 slope and moves with it. The after figures are those of the buffer alone, the same as the table in doc/notes/ref_buffer.md, which was made before the loss case joined the bench (slew 24.4, 31.4 and 19.1 ps, slope 0.727, 0.742 and 0.704 V/ns, jitter 0.208, 0.247 and 0.181 ps). The loss flag is binary, and the flag edges of the probe runs moved by at most 11 ps with the 40 ps step.

**bias.** The off current of the trapezoidal runs carried ringing of the integrator (1.7 uA at a 1 ns step and 0.024 uA at fast with the bench's 0.1 ns step), and gear gives 0.00013, 0.0028 and 0.00020 uA at tt, slow and fast at every step tried. The start-up time is counted in steps of 0.1 ns on the resampled output current. At slow, gear gave 58.8, 58.5 and 58.5 ns at 0.1, 0.3 and 0.5 ns steps against 59.0 ns trapezoidal at 0.1 ns, and at fast 8.4 ns at 0.1, 0.3 and 0.5 ns against 8.6 ns (hand runs of the sign-off decks). The change of 0.5 ns at slow thus lies within the spread of the integration method and step.

**vtune_monitor.** The trip points move by 0.04 mV at most and the hysteresis by 0.05 mV at most, one ramp step of 0.05 mV, against at least 20 mV from each window edge and a hysteresis between 3 and 10 mV. The decision time moved by 0.02 ns, while the 10 ns and 20 ns runs of section 7.1 differ by 1.5 ns in it.

### 7.5 Measured and not cut

**vco.** A reset parses the deck in about 0.3 s (hand run at tt), so `alter` in place of the 49 resets would save about 4% of the bench, below the scatter of its CPU time, and the deck was left as it is. The settling and the step stay for the reasons of section 6.

**pfdcp.** Against the 5 ps step, the 10 ps step of the bench reads the spur 0.006 dB lower, 20 ps 0.028 dB lower and 40 ps 0.19 dB lower. A larger step would read the spur low, as the shorter run of section 6 would, so the step stays at 10 ps.

**pumpdet.** The sign of the window-gated latch rises about 0.7 ns into a sampler run with a clear decision, and about 0.9 ns near the decision point (v(sign) 1.14 V at 0.9 ns with a skew 0.04 ps from it), so the 0.9 ns sampler runs cannot be shortened. The floating-filter run reads cycles after out has settled (out rises by 0.8 mV over the first four cycles), and the charge a cycle still scatters by about 0.05 fC from cycle to cycle, so its three-cycle window stays. The lock run's second cycle gave the same pulse widths but a power 0.02% lower than the third, so the lock run keeps its 12 ns. The bracket checks and the ten bisection steps set the resolution of the offsets (0.08 ps) and stay.

**vtune_monitor, ripple case.** The 0.5 ns step is eight points a period of the 250 MHz ripple. A larger step would sample the ripple at fewer phases and apply less of its swing to the comparators, so it stays.

## 8. Loop presets

Before its loop run the loop bench sets the band, vtune, pump trim, DTC gain word and the reference placement from short transistor runs, and after the loop it runs the model's pump and filter decks for step_error_pct (doc/notes/loop.md, section 1). The bench now writes the CPU time of each ngspice run to `deck_cpu.txt` in its run folder, and that of the model's decks to `model/deck_cpu.txt`. Every figure of this section is from the schematic.

### 8.1 Where the time went

The before runs were made on the parent commit (9d343d1) with `signoff sim signoff/alloq.toml loop --corner CORNER --samples 0 --out build/signoff/preset_before_CORNER`, with a local change, not kept, that logged each run's CPU time, ran the model's pump and filter decks after the reference placement and stopped there. The after figures are the same split from the loop runs of section 8.5 (`--out build/signoff/preset_loop_CORNER`). The time points are the data rows of the transients in each run log. Two runs were made side by side at every moment, beside the simulations of other work, so the CPU time of the same deck scattered by up to 18% (the unchanged release run at tt took 161.1 s before, and 136.6 and 154.4 s in two after runs, of which the first was stopped in its loop run when the release timing of section 8.2 was changed).

The table gives the runs, time points and CPU time of each step before and after.

| Step | Corner | Runs before | Time points before | CPU before (s) | Runs after | Time points after | CPU after (s) |
|---|---|---|---|---|---|---|---|
| oscillator | tt | 3 | 37,210 | 197.2 | 3 | 37,210 | 134.4 |
| DTC gain | tt | 15 | 54,180 | 226.8 | 14 | 14,588 | 58.7 |
| first fb edge | tt | 1 | 3,417 | 107.4 | 1 | 2,560 | 70.8 |
| release | tt | 1 | 5,540 | 161.1 | 1 | 5,540 | 154.4 |
| model pump and filter | tt | 4 | 2,090 | 11.4 | 3 | 370 | 4.8 |
| all | tt | | | 703.9 | | | 423.1 (40% less) |
| oscillator | slow | 5 | 51,514 | 251.6 | 4 | 44,355 | 148.0 |
| DTC gain | slow | 15 | 54,180 | 232.1 | 14 | 14,588 | 58.6 |
| first fb edge | slow | 1 | 6,270 | 180.1 | 1 | 2,556 | 78.0 |
| release | slow | 1 | 5,262 | 150.7 | 1 | 5,262 | 139.3 |
| model pump and filter | slow | 4 | 2,084 | 10.6 | 3 | 364 | 3.9 |
| all | slow | | | 825.1 | | | 427.8 (48% less) |
| oscillator | fast | 5 | 51,560 | 236.3 | 5 | 51,560 | 197.3 |
| DTC gain | fast | 15 | 54,180 | 187.0 | 14 | 14,588 | 58.7 |
| first fb edge | fast | 1 | 3,423 | 98.5 | 1 | 2,566 | 86.6 |
| release | fast | 1 | 5,053 | 126.6 | 1 | 5,053 | 148.9 |
| model pump and filter | fast | 4 | 2,088 | 9.6 | 3 | 368 | 5.3 |
| all | fast | | | 658.0 | | | 496.8 (24% less) |

Runs counts the analyses of each step (after the change the DTC fits are two ngspice runs of five and nine transients). In these runs the presets took 40% less CPU time at tt, 48% at slow and 24% at fast. Because the machine's load moved between the before and after runs, the presets were also run side by side, before on a copy of the parent commit with the local change of the before runs and after on a copy of this change stopped at the same place (`--out build/signoff/pair_before_CORNER` and `pair_after_CORNER` in the copies). The table gives these runs.

| Step | fast before (s) | fast after (s) | tt before (s) | tt after (s) |
|---|---|---|---|---|
| oscillator | 269.8 | 197.2 | 168.9 | 125.4 |
| DTC gain | 203.3 | 57.2 | 185.5 | 58.8 |
| first fb edge | 104.8 | 93.2 | 82.3 | 65.8 |
| release | 147.6 | 146.3 | 133.4 | 129.1 |
| model pump and filter | 9.9 | 4.5 | 10.7 | 4.2 |
| all | 735.4 | 498.4 (32% less) | 580.8 | 383.3 (34% less) |

Half of the presets' CPU time was not saved at any corner. At tt the runs that section 8.4 keeps (the release run, the 64 ns oscillator run, the first-edge run up to the first fb edge and the two secant runs) took 360 s in the after run, 51% of the old presets, so half cannot be saved there without changing what these runs measure. At fast the band search still makes both runs on band 5 (section 8.2). The first-edge run saved less than its time points, 25% fewer against 11% and 20% less CPU time in the paired runs at fast and tt, which was not looked into.

### 8.2 Cuts

The table lists what was changed. No netlist and no run of the loop itself was changed.

| Step | Change | Reason |
|---|---|---|
| oscillator | The idle pump is no longer on the held pump node. | Behind the 1 Ohm hold switch its output only loads a held node. In hand runs of the 20 ns run at 0.45 V (band 5, tt) it moved the frequency by 3 kHz (7113.3559 against 7113.3527 MHz), and its 51 transistors took 40% of the CPU time (38.4 s against 22.8 s). The 64 ns run moved more (section 8.3). |
| oscillator | When the run at 0.45 V alone puts the channel outside the tuning window with the same band step for every Kvco from 250 to 420 MHz/V, the bench moves by that step without the run at 0.70 V. | The secant Kvco of the preset runs lies between 289 and 332 MHz/V at the three corners, so the move is the one that the secant would give. At slow, band 5 reads 6937.6 MHz at 0.45 V, three band steps down at both bounds. At fast, band 5 gives three steps at 250 MHz/V and four at 420 MHz/V, so both runs are still made there. |
| DTC gain | Each fit is one ngspice run that changes the code bits with `alter` instead of `alterparam` and `reset`. The input edges come at 0.2 and 4.2 ns instead of 1 and 5 ns, the runs stop at 5.7 ns instead of 10 ns, code 0 is run once for both fits, only div and fb are saved, and the step is 5.6 ps instead of 2.8 ps. | The second output edge comes at most 1.05 ns after its input edge (code 640 at slow), and a reset parses the whole cell file again. With the 2.8 ps step the shortened runs gave the gain word of the old runs to seven digits at tt (8086.154). The 5.6 ps step moved it by +0.023% at tt, +0.008% at slow and +0.022% at fast (hand runs of the preset with the sign-off decks), which is 0.07 ps of sawtooth over the 280 ps that the channel's codes span. |
| first fb edge | The run stops 0.6 ns after the reference sine starts instead of 3 ns, and the buffer's delay to its first rising edge is taken as its first falling edge plus half a period. The slow corner holds the reference until 6.5 ns like tt and fast, instead of 14.5 ns. | The rising edge comes 42 ps (tt) and 17 ps (slow) earlier than half a period after the falling one, because of the buffer's duty. The release run measures the error that this leaves, and the reference is moved by it as before. The release is now timed from the release run's first rising reference edge, so that it falls half a period before the third comparison as before. The first fb edge comes at 5.70 ns at slow on this release's cells, so the 14.5 ns hold of an earlier release ran 8 ns of whole loop after it. With the retimer's word register the first fb edge came at 6.58 ns at tt, after a 6.5 ns hold, so the hold is now 8.5 ns at every corner (doc/notes/code_retimer.md, section 14). |
| model step | Only the two current runs of the model's pump deck are made, without its 8.4 ns lock run. | The bench takes the pump current alone from that deck. |

### 8.3 Preset figures

The table gives every preset figure before and after at each corner. The before figures are from the runs of section 8.1, and the after figures from the loop runs of section 8.5. The start error and the C1 offset are read over the last reference period of the hold in the release run, because the before runs stopped ahead of the loop run.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| band | 5 | 5 | 2 | 2 | 8 | 8 |
| Kvco (MHz/V) | 314.64 | 314.62 | 331.24 | 331.24 | 288.67 | 288.74 |
| preset_error_mhz | 2.061 | 1.992 | 2.785 | 2.778 | 0.236 | 0.217 |
| oscillator_drift_mhz | 1.400 | 1.346 | 0.912 | 0.906 | 0.207 | -0.005 |
| vtune (V) | 0.555464 | 0.555873 | 0.541788 | 0.541829 | 0.430408 | 0.431276 |
| pump trim code | 0 | 0 | 0 | 0 | 1 | 1 |
| gain_codes_per_ref | 8086.2 | 8088.0 | 5037.8 | 5038.3 | 13508.2 | 13511.3 |
| first fb edge (ns) | 6.46615 | 6.46604 | 5.69875 | 5.69874 | 5.08648 | 5.08630 |
| hold_error_ps | 129.81 | 171.65 | 385.59 | 404.28 | 149.16 | 218.44 |
| reference start (ns) | 4.35657 | 4.35632 | 3.77953 | 3.77950 | 3.06004 | 3.05995 |
| release (ns) | 12.49596 | 12.49571 | 11.98434 | 11.98431 | 11.13564 | 11.13550 |
| start error in the release run (MHz) | -1.753 | -1.616 | 0.380 | 0.395 | 0.292 | 0.538 |
| C1 less pump node at release (mV) | -0.006 | -0.008 | -0.101 | -0.101 | -0.001 | -0.005 |
| model Icp (uA) | 215.5 | 215.5 | 180.1 | 180.1 | 258.9 | 258.9 |

The band, the pump trim code and the model's pump current are unchanged. The reference start and the release moved by at most 0.25 ps, and every loop run started from 49.99 to 50.00 ps (section 8.5). The hold error grew by the estimate of the buffer's delay (section 8.2), which the release run takes out. The gain word moved by the 5.6 ps step of the DTC runs, by 0.02% at most.

The preset vtune moved by +0.41, +0.04 and +0.87 mV, which is +0.13, +0.01 and +0.25 MHz at the preset's Kvco. It comes from the oscillator's late window (52 to 64 ns), which read 0.12, 0.01 and 0.23 MHz lower without the idle pump, while the 20 ns runs at 0.45 and 0.70 V moved by at most 18 kHz. The pump's only node in common with the oscillator is the held pump node, and hand runs of the fast corner's 64 ns deck (band 8, 0.431942 V) show that the difference is numerical. With reltol 1e-4 (35,550 time points) the deck read 7156.1188 and 7155.4342 MHz over the early and late windows with the idle pump, and 7156.1199 and 7155.4342 MHz without it. At the default reltol of the bench (22,884 points) it read 7150.2357 and 7150.4427 MHz with the pump and 7150.1961 and 7150.1932 MHz without it. The readings of this deck thus carry some 5 to 6 MHz of error from the tolerance, of which the pump's removal moves 0.2 MHz. The loop deck runs at the same tolerance and step, so the preset still reads the oscillator as the loop simulates it. The loop tolerates the shift: it starts 1.6 MHz below the channel at tt and 0.1 and 0.5 MHz above it at slow and fast, and every run counts and corrects as before (section 8.5).

### 8.4 Measured and not cut

**Release run.** It gives the error that the loop starts from, so it keeps the loop's deck and step and runs to 3 ns after the release. At slow its fb edge comes 2.40 ns after the release, so at most 0.6 ns of the run could go.

**Confirming oscillator run.** Its late window (52 to 64 ns) reads the oscillator after its slow bias nodes have settled, and the frequency still rises until about 80 ns (doc/notes/loop.md, section 4), so the run keeps its 64 ns.

**Secant runs.** Read over 8 to 12 ns instead of 12 to 20 ns, the runs at 0.45 and 0.70 V would save 16 ns of oscillator a band, but gave Kvco 0.6% lower at tt and slow (312.6 against 314.6 MHz/V and 329.1 against 331.2 MHz/V) and 0.9% lower over 6 to 10 ns, because the run at 0.70 V still rises by 0.5 MHz after 12 ns. The runs keep 12 to 20 ns.

**First-edge step.** At a 5.6 ps step the first fb edge came 313 ps later at tt (6.779 against 6.466 ns, hand run of the first-edge deck), after the 6.5 ns at which the reference starts, so the run keeps the loop's 2.8 ps.

**DTC copies in one deck.** Five copies of the DTC deck at five codes in one 7 ns run took 27.7 ms a time point against 3.7 ms for one copy (hand runs at tt), 7.5 times as much, so the codes stay separate transients.

**Operating point.** A whole-loop deck spends about 10 s in parsing and its operating point (hand run at tt), which is not worth sharing between the two runs.

### 8.5 Loop runs

The loop was run with the new presets at the three corners (`signoff sim signoff/alloq.toml loop --corner CORNER --samples 0 --out build/signoff/preset_loop_CORNER`, schematic). The table gives the figures that bear on the presets, and doc/notes/loop.md, section 15, gives the rest. The tt column before is the run of doc/notes/loop.md, section 13, on the plain deck with the cells of commit 27a85c4, and the slow and fast columns before are those of section 11 of that note on an earlier release. Neither is a run of this release's cells with the old presets, which was not made.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| lock_error_ps | 5.805 | 6.470 | | | | |
| held error, cycles 21 to 40 (ps) | -5.8 to -0.5 | -6.5 to -0.5 | | | | |
| short_count_ok, short_correction_ok | | | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| error at cycle 10 (ps) | | | 33.4 | 34.03 | 20.4 | 19.27 |
| initial_error_ps | | 49.993 | 50.0 | 50.002 | 50.0 | 50.002 |
| step_error_pct | 3.75 | 3.86 | 10.86 | 10.69 | 5.69 | 5.60 |
| start_error_mhz | -1.75 | -1.613 | | 0.109 | | 0.499 |
| loop_cpu_s | 1953 | 1544 | | 437 | | 533 |
| bench_cpu_s | 3504 | 1967 | 1734 | 865 | 1807 | 1030 |

The loop locks at tt within the 25 ps of the row `lock_tt`, and at slow and fast it counts right and corrects with the right sign. Over the ten cycles at slow and fast the error and the model's sequence are those of section 11 of the loop note within 1.2 ps at cycle 10. The sign-off run on a clean clone of this release with the old presets took 2273, 1457 and 1452 s for the whole bench at tt, slow and fast (README, section 5), against 1967, 865 and 1030 s here on a loaded machine.

## 9. Extracted divider

The drawn divider is simulated from its extraction, which holds 165 transistors (149 fingers and 16 shorted dummies) where the schematic held 15 devices, and its wiring capacitance. The tails were redrawn as 26 fingers of 8 um and the pairs as 8 fingers of 3 or 4 um before the extraction, because 2 um fingers would have given about 390 transistors (doc/notes/layout.md, section 3). The table gives the user CPU time of the benches that hold the divider, hand runs of `signoff sim signoff/alloq.toml BENCH --corner CORNER` on this release beside up to seven other simulations, against the times of the previous release in the README.

| Bench | Corner | Schematic divider (s) | Extracted divider (s) |
|---|---|---|---|
| loop, whole bench | tt | 2619 (2596 in a hand run of this release with `--schematic`) | 2872 |
| loop, 40-cycle run | tt | 2072 (2039) | 2094 |
| loop, whole bench | slow | 1130 | 1517 |
| loop, whole bench | fast | 1343 | 1667 |
| quadrature, nominal | tt | 15 | 34 |
| quadrature, 30 samples with the nominal run | tt | 523 | 1129 |
| vco | tt | 357 | 426 |
| divider | tt | 87 | 150 |
| model, whole bench | tt | about 351 | 536 |

The loop's first-edge run now holds the reference until 12.5 ns instead of 8.5 ns (doc/notes/loop.md, section 18), which took it from 131 to 230 s at tt and to 203 and 218 s at slow and fast. The 40-cycle run itself grew by 2.7 % at tt, while the quadrature bench, where the divider is a larger share of the transistors, doubled.
