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
