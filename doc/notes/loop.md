# Transistor loop

## 1. Bench

The loop bench (`python3 -m alloq.loop`, bench `loop`) runs every leaf cell as transistors, with the accumulator in d_cosim on Icarus. It reads the corner's models and cell netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs five steps in its run folder.

1. Oscillator preset. The oscillator runs with its bias, quadrature divider, four lane buffers and two converters, as in the loop, and its varactors are tuned through the loop filter. The bench holds the pump node at the trial vtune through the same switch that holds it in the loop deck, so the varactor node carries the filter's own ripple. The idle pump is not on the held node, where it moved the frequency by 3 kHz (doc/notes/bench_time.md, section 8). All runs use trap and the loop's 2.8 ps maximum step. Two runs at 0.45 and 0.70 V give a secant to 7.15 GHz from the frequency over 12 to 20 ns. A third run at that vtune goes on to 64 ns. Its early frequency gives the preset frequency error, and its late frequency (52 to 64 ns), after the oscillator's slow bias nodes have settled, moves vtune by the drift, so that the loop ends on the channel rather than starts on it. When the secant leaves the 0.30 to 0.84 V window, the bench moves by the number of band steps between the channel and the band's frequency at mid window (four bands at most). The run at 0.45 V decides such a move alone when it puts the channel outside the window with the same band step for every Kvco from 250 to 420 MHz/V, and the run at 0.70 V is then not made.
2. Gain preset. The DTC, loaded by the detector's fb input and a retimer clock pin, runs at codes 0, 160, 320, 480 and 640, the span that the channel uses (up to K / P), and then at the ten codes that the channel uses with the gain of that first fit. Each code is a transient of two input edges 4 ns apart at a 5.6 ps step, of which the second edge is read, and code 0 is run once for both fits. A least-squares line over the channel's codes gives the LSB and the gain word K.
3. Pump trim. The pump trim is the one that the logic sets for the preset band (`pump_trim` of `control`, doc/notes/logic.md), and the model's sequence takes the pump current measured at that trim. Runs before this rule took the trim from the Kvco of the preset runs, code 0 on band 5 at tt where the logic sets 1.
4. Reference placement. A run with the reference held until 6.5 ns gives the first fb edge (6.47, 5.70 and 5.09 ns at tt, slow and fast) and stops 0.6 ns after the sine has started. The buffer inverts, so its first falling edge follows the sine's start, and the delay to its first rising edge is taken as half a period more. The first reference edge is placed 50 ps ahead of that fb edge. A second run goes through the release of the preset hold, two reference periods later, and the reference is moved by the difference between its first error after release and 50 ps. The release is then timed from that run's first reference edge, so that the estimate of the buffer's delay (about 40 ps off at tt, from the buffer's duty) is taken out with the rest of the error.
5. Loop. The pump node is held at the preset until half a reference period before the third comparison, so that the oscillator's amplitude has built up and the pump and detector run at their own operating point. The switch then opens, and the loop runs 40 reference cycles at P = 14.3 (7.15 GHz) from a 50 ps error with vtune, band, pump trim and gain preset. The deck saves only the vectors that the bench reads.

The runs of steps 4 and 5 use the plain deck `benches/loop.sp`. It instantiates the analog top (`netlists/top/alloq_analog.sp`) with the supply and static levels, the 0.5 V reference sine behind 50 Ohm, the logic in d_cosim behind its bridges, the preset hold switch, the `.ic` start states, the `.save` of the probed vectors, the transient and the `wrdata` of the vectors that the bench reads. Everything that changes between runs comes from two short files that `alloq/loopdeck.py` writes into each run folder beside a copy of the deck, so that `ngspice -b loop.sp` in a run folder repeats the run. The settle bench and `make behavioural` use the same deck with other cells. The table lists the files of a run folder.

| File | Contents |
|---|---|
| loop.sp | copy of benches/loop.sp |
| loop_retimer_start.sp | copy of benches/loop_retimer_start.sp, the code retimer's start states |
| loop_cells.sp | models header, cell netlists, analog top and start flags (written) |
| loop_parameters.sp | run values and the logic's model with its two words (written) |

The loop bench's cell file includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. A cell mix with behavioural cells includes them from `behavioural/` and a copy of the netlist without them (`transistor_cells.sp`), and a fitted behavioural oscillator is written beside it (`vco_core_fit.sp`). The table gives the values of the parameter file.

| Value | Line | Meaning |
|---|---|---|
| band_count | .param | bank bits high, band0 upwards |
| vtune_preset | .param | pump node at the operating point and in the hold, V |
| pump_code | .param | pump current code, 4 nominal |
| trim_code | .param | sampler trim, -32 to 31 |
| ref_delay | .param | first rising zero crossing of the reference sine, s |
| release_time | .param | release of the preset hold, s (0 leaves the pump node free from the start) |
| stop_time | .csparam | end of the transient, s |
| max_step | .csparam | largest time step, s |
| restore_trtol | .csparam | 1 sets xtrtol = 7 before the transient |
| freq_word, gain_word | d_cosim plusargs | channel word P x 65536 and gain word K x 16 |

ngspice passes no parameter into the string arguments of d_cosim, so the logic's model line with the compiled file and the two words stands in the parameter file. ngspice also applies `.options` inside a false `.if` block, so the control section sets xtrtol from `restore_trtol`. C1 has no preset of its own: it charges to vtune_preset through R1 at the operating point.

The start states of the transistor cells stand in the deck under `.if` on flags that the cell file sets for the cells it takes as transistors. The table lists them.

| Flag | Transistor cell | Start state |
|---|---|---|
| tank_start | vco_core | drains 0.1 V apart around vdd |
| divider_start | quad_divider | I phase 0.2 V apart, mmd clock high |
| reference_start | ref_buffer | hysteresis stage low, so ref rests high |
| detector_start | pfd | detector flip-flops, sign latch and pump drivers reset |
| retimer_start | code_retimer | the lines of loop_retimer_start.sp (doc/notes/code_retimer.md, section 8) |

A new value that a cell's start states need (for example a start word of the retimer's word register) is written by `write_parameters` and listed in `PARAMETERS` of `alloq/loopdeck.py`, and read in the deck or its include as `{name}`. tests/test_loop.py holds the deck, its include and that list to the same names. The bench stops before ngspice, with the name of what is missing, when the parameter file lacks a value or cannot be read, when the cell file lacks a flag, when a copy of the deck or its include is missing, or when the compiled logic is missing (`loopdeck.check_run`).

The bench prints the figures listed below.

| Figure | Meaning |
|---|---|
| lock_error_ps | largest fb - ref at the detector over the last 20 of the 40 cycles after release |
| short_count_ok | 1 when no cycle of the ten at slow and fast moves the error by an oscillator period or more |
| short_correction_ok | 1 when the error after ten cycles at slow and fast is under 0.8 of the first |
| short_end_error_ps | fb - ref after ten cycles at slow and fast |
| initial_error_ps | fb - ref at the first comparison after release |
| step_error_pct | rms difference between the transistor and model sequences in per cent of the 50 ps step |
| step_gain_scale | scale of the model's Icp Kvco that fits its sequence to the transistors' (section 17) |
| power_mw | supply power of every analog cell, the lane buffers and their 100 fF loads included, over the last 20 cycles |
| preset_error_mhz | early frequency of the confirming preset run less the channel |
| oscillator_drift_mhz | late less early frequency of the confirming preset run |
| start_error_mhz | oscillator frequency over the last reference period of the hold, from the mmd's input clock, less the channel |
| end_error_mhz | oscillator frequency over the last four cycles, less the channel |
| c1_offset_mv | C1 less the pump node, mean over the last five cycles |
| pump_second_harmonic_mv | peak-to-peak second harmonic of the oscillator on the pump node in the last cycle, clear of the pump pulses |
| loop_cpu_s, bench_cpu_s | CPU time of the 40-cycle run and of the whole bench |

The bench writes the CPU time of each ngspice run to `deck_cpu.txt` in its run folder, and that of the model's pump and filter decks to `model/deck_cpu.txt`.

## 2. Failures

**L1. Operating point of the whole loop.** The first whole-loop deck failed its operating point (gmin stepping and source stepping failed, then the transient operating point stopped at the pump's reference tap). A hand run with `.nodeset` on the detector and divider nodes ran 13 minutes and gave NaN. The cause is the bistable and dynamic cells without a preferred state: the quadrature divider at its symmetric point gives the converter a mid-level output, and the mmd's TSPC stages do not converge with a mid-level clock. The fix holds the divider's I phase apart, the mmd clock high, the detector's flip-flops reset and the sampler latch in one state by `.ic` during the operating point, as the block benches do. The operating point then converges by source stepping in about 90 s (tt).

**L2. Power-up instead of an operating point.** A run with `uic` and the supply on from the start avoided the operating point but is no substitute. The constant-gm bias takes 32 ns to start at tt (bias bench), and in 8.5 ns the oscillator's tail never came up and its swing decayed. It was dropped.

**L3. Time points on digital edges.** The d_cosim bridges make ngspice cut trtol to 1, which raised the time points of a 2 ns run from 740 to 1134. With `.options xtrtol=7` the 2.8 ps maximum step alone sets the step (740 points, 714 at the least), and the run is about 1.6 times faster.

**L4. Oscillator frequency drift after start.** A 40 ns run of the preset deck at band 5 and 0.59 V (tt) read 7150.6 MHz at 2 to 4 ns, rising to 7155.0 MHz at 38 to 40 ns as the tail node settles. A preset read at 3 to 6 ns after a large current kick started a behavioural-bias loop 12 MHz away from the loop's own oscillator (doc/notes/swaps.md). The preset now starts the tank as the loop does and reads 12 to 20 ns.

## 3. CPU time

The first transistor loop held 1788 transistors, of which the code retimer's kit flip-flops and multiplexers were 1110. Device evaluation takes 90% of the time. Its 40-cycle run took 3701 s of CPU for 163 ns, about 59,000 time points at 63 ms each, and the bench 4250 s with its presets, with every node vector kept (3.5 GB).

The loop now saves only the seven vectors that the bench reads, and the retimer is built from hand transistor latches (428 transistors against 1106, doc/notes/code_retimer.md). The table gives the CPU time of the runs at tt, each from the bench's own `loop_cpu_s` and `bench_cpu_s`.

| Run | Retimer | Simulated time | 40-cycle run | Whole bench |
|---|---|---|---|---|
| Attempt 1 | kit cells | 163 ns | 3701 s | 4250 s |
| Attempt 2, by hand from the bench's presets | kit cells | 171 ns | 4666 s | 5753 s |
| Attempt 2 with the hand retimer (`signoff sim`) | hand latches | 171 ns | 3257 s | 4441 s |

The presets, the DTC fit and the two placement runs take about 1200 s of the bench, of which the two whole-loop placement runs hold about 600 s and each operating point of the whole loop about 100 s. On this release's cells they took 660 to 830 s, and 420 to 500 s with the shorter presets of section 15 (doc/notes/bench_time.md, section 8). The 40-cycle run alone is over the 30 minutes a corner that the specification sets, so the bench runs it at tt only and stops with an error at the other corners, where the row `lock` stays open.

## 4. Result at tt, attempt 1

The run used band 5, vtune 0.5829 V (preset error 0.54 MHz), Kvco 301 MHz/V between 0.45 and 0.70 V, pump trim code 0 (80% of nominal, to hold Icp Kvco near the design value), DTC LSB 0.489 ps over codes 0 to 640 and gain word 8180 codes a reference period. The table gives the figures of `signoff sim signoff/alloq.toml loop --corner tt` (schematic).

| Figure | Value | Limit |
|---|---|---|
| lock_error_ps | 80.8 | 25 |
| initial_error_ps | 50.0 | |
| power_mw | 40.4 | 90 |
| preset_error_mhz | 0.54 | |

The loop is stable and pulls in, but it does not settle to zero. The error rises from 50 ps to 124 ps at the second edge, falls through zero at 52 ns, and then holds between -57 and -81 ps from 90 ns to the end, with a ripple of about 12 ps peak to peak. vtune rises to 0.66 V during pull-in and then falls slowly to 0.53 to 0.55 V. The behavioural loop of the same values settles to 3.6 ps (doc/notes/behavioural_loop.md), and the transistor detector and pump together to -0.6 ps (doc/notes/swaps.md), so the offset does not come from the loop dynamics or the pump.

Two causes fit the figures and neither has been isolated by a run yet.

- The oscillator drifts up after start. The 40 ns preset-deck run (section 2, L4) rose by 4.4 MHz and was still rising. A type II loop that follows a frequency ramp holds a constant phase error, about 33 ps for 0.15 MHz/ns at the divider output at this bandwidth, and the slow fall of vtune says that the loop is following one. The oscillator swap alone (doc/notes/swaps.md) gave the same shape.
- A DC current into vtune of about 3 uA would need the 60 ps of extra down pulse that the run holds (212 uA for 60 ps every 4 ns).

Three hand runs after the loop run narrowed the causes down. They changed no cell.

- Oscillator drift. The preset deck (band 5, vtune 0.5829 V, tt) ran 160 ns. The frequency rose from 7150.4 MHz (10 to 20 ns) to 7154.0 MHz at 80 ns and stayed within 0.1 MHz from there to 160 ns. The drift ends before the loop's last 20 cycles, so it cannot hold the error there.
- Current into vtune from the oscillator. Averaged over whole oscillator cycles in the same deck, the vtune source delivered 0.23 to 0.38 uA into the core (20 to 30 ns). That is about 5 ps of offset at the loop's pump current, and of the other sign.
- Pump mismatch at the trim code the loop used. The pumpdet deck at icp code 0 gave 216.2 uA up, 216.6 uA down, and 0.54 and 0.68 % mismatch at the window ends, as at code 4.

None of these explains about -65 ps. The loop run itself shows the leading suspect: vtune carries a ripple of 46 mV peak to peak at 14 GHz (140 to 141 ns), the common-mode second harmonic of the oscillator coupled through the varactors into the 0.88 pF of C2, with larger steps at each pump pulse. The oscillator bench and the preset runs drive vtune from a voltage source and see none of it. The ripple reaches the pump's output devices and the varactors, where any rectification shifts the charge balance or the tuning curve. The next attempt adds RF decoupling between the filter and the varactor node and repeats the loop. Other suspects are a loop bandwidth well below the design value (the pull-in from the 124 ps excursion took about 50 ns) and the cells that no single swap reached (code_retimer and ref_buffer). The next attempt measures the loop's step response against the loop gain of section 1 and runs the loop with the behavioural retimer and reference buffer, saving only the probed vectors.

## 5. Repairs after attempt 1

A review of attempt 1 found that the loop was preset off its own vtune network (design review, finding F1). The oscillator's second harmonic reached vtune through the varactor channels and put 46 mV peak to peak on C2, the amplitude build-up moved varactor charge onto C2 within the first cycle, and the preset runs drove vtune from an ideal source and saw neither. The loop started some 20 MHz away from its own oscillator, and each millivolt of C1 away from the mean vtune holds about 1.5 ps to the end of the 160 ns run. Three changes were made.

- The loop filter has a third pole: C2 of 0.3 pF at the pump (0.5 pF from attempt 3 on), 2 kOhm of rppd, and 0.2 pF at the varactor node, where the varactors add 0.35 to 1.26 pF of their own (small-signal, vco_core at rest, tt). `alloq/loopgain.py` gives 3.6 to 4.2 MHz and 48 to 61 degrees over the window and N = 27.4 to 28.6 at the loop's 216 uA and 301 MHz/V. The behavioural loop with this filter settles to 2.6 ps with 0.3 pF and 3.1 ps with 0.5 pF (`make behavioural`, tt), against 3.7 ps with the filter of attempt 1.
- The preset runs and the vco bench tune the varactors through the same filter, with the idle pump on the pump node.
- The loop deck holds the pump node at the preset through a switch until the oscillator has built up, and the preset follows the oscillator's slow drift.

Hand runs of the preset deck (band 5, tt, pump node held at 0.5829 V through the new filter, 80 ns) showed what the old preset missed. The table gives the oscillator frequency, the mean current into the hold source and the varactor node.

| Window | Frequency | Hold current | vtune_vco mean | vtune_vco peak to peak |
|---|---|---|---|---|
| 0 to 2 ns | 7164.9 MHz | 23.8 uA | 0.6285 V | 256 mV |
| 4 to 6 ns | 7157.5 MHz | 2.07 uA | 0.5870 V | 142 mV |
| 8 to 10 ns | 7156.7 MHz | 0.14 uA | 0.5832 V | 131 mV |
| 20 to 26 ns | 7157.4 MHz | -0.15 uA | 0.5826 V | 116 mV |
| 44 to 50 ns | 7158.4 MHz | -0.21 uA | 0.5825 V | 105 mV |
| 74 to 80 ns | 7158.7 MHz | -0.20 uA | 0.5825 V | 101 mV |

At the same vtune the ideal source gave 7150.4 MHz over 10 to 20 ns (attempt 1), so the ripple on the varactor node alone moves the oscillator up by about 6 MHz. The build-up moves about 60 fC into the hold within the first 6 ns. After that the frequency still rises by 2 MHz with a time constant of about 25 ns. A second run with probes traced the rise to the slow bias nodes of the core: the tail gate (10 kOhm into about 2.2 pF) fell by 8 mV, the varactor gates rose by 35 mV and the varactor bias taps by 10 mV over 40 ns, while the gate tap and the bias outputs held within 2 mV. A linear model of the loop (third-order filter, 216 uA, 301 MHz/V, N = 28.6) gives -20 to -13 ps over cycles 21 to 40 for the 50 ps step with a 1.8 MHz drift that the preset does not include, and -13 to -4 ps when the preset aims at the settled frequency, so the confirming preset run reads the late window and vtune moves by the drift.

## 6. Result at tt, attempt 2

The first run with the repairs of section 5 used the kit-cell retimer and the first reference buffer (the same deck as `signoff sim signoff/alloq.toml loop --corner tt` with those cells, run by hand from its presets). Band 5, vtune 0.5564 V after the drift correction (secant 0.5675 V, early error 2.07 MHz, drift 1.43 MHz), Kvco 314 MHz/V, pump trim code 0, DTC LSB 0.489 ps over codes 0 to 640 (K = 8180).

| Figure | Attempt 1 | Attempt 2 |
|---|---|---|
| lock_error_ps | 80.8 | 44.6 |
| c1_offset_mv | 27 to 29 (probe) | 8.0 |
| start_error_mhz | about 14 to 20 (probe) | -1.15 |
| end_error_mhz | | -0.88 |
| pump_second_harmonic_mv | 46 (peak to peak on C2) | 1.48 |
| loop_cpu_s | 3701 | 4666 |
| bench_cpu_s | 4250 | 5753 |

The start is now within about 1 MHz, the ripple on the pump node fell from 46 to 1.5 mV peak to peak, and C1 ends 6 to 8 mV above vtune instead of 28. The error rises from 50 to 59 ps over the first cycles while the loop pulls the oscillator up to 7158.8 MHz at 45 ns, falls through zero at 55 ns and holds -26 to -35 ps over cycles 21 to 40, with a spike of about -15 ps every ten cycles (-35.1 ps at 93 ns, -44.6 ps at 133 ns).

Time averages over whole cycles of the filter currents (last 20 cycles) split the held error. C1 still feeds 0.6 to 0.7 uA into the pump node through R1, the tail of the pull-in that R1 C1 (160 ns) leaves, worth about 12 ps. The varactor node draws 0.25 uA through R3. The pump delivers a net -0.37 uA at -26.5 ps where pulse widths alone would give -1.43 uA, so the pump and detector add about +1.06 uA, near 20 ps, that they did not add in attempt 1 with 0.88 pF on the pump node. The spike every ten cycles is the DTC's gain error over the codes that P = 14.3 uses (0 to 515): the line over codes 0 to 640 gives 0.489 ps a code, the line over the ten channel codes 0.508 ps (a 3.9 % difference, about 11 ps of sawtooth at the detector), because the variable-slope DTC bows (design review, finding F5).

The same deck with the hand-latch retimer and the reference buffer with its hysteresis stage (`signoff sim signoff/alloq.toml loop --corner tt`) gave 43.8 ps, with c1_offset_mv 7.9, start_error_mhz -1.28, end_error_mhz -0.88 and the same shape, so neither cell moves the held error.

## 7. Result at tt, attempt 3

Attempt 3 kept the repairs of attempt 2 with the hand-latch retimer and the hysteresis reference buffer, and changed two things. The DTC gain is fitted over the ten codes that P = 14.3 uses with the gain of a first fit (0, 57 ... 515), which gives 0.4947 ps a code (K = 8086) instead of 0.489 ps, and C2 on the pump node went from 0.3 pF to 0.5 pF, and in a second run to 0.7 pF, to test whether the pump's offset depends on how far the pump node moves in a pulse. Both runs were made by hand from the presets of the `signoff sim` run of section 6 (the same presets that the bench computes, because the pump node is held during the preset runs and C2 does not enter them). The 0.5 pF run is the configuration of this release, and `signoff run` in `.ci/run` on a clean clone repeated it with 30.869 ps (loop_cpu_s 3131, bench_cpu_s 4696).

| Figure | 0.3 pF, span fit (attempt 2) | 0.5 pF, channel fit | 0.7 pF, channel fit |
|---|---|---|---|
| lock_error_ps | 43.8 | 30.8 | 31.1 |
| held error, cycles 21 to 40 | -22 to -44 ps | -22 to -31 ps | -22 to -31 ps |
| c1_offset_mv | 7.9 | 7.5 | |
| pump_second_harmonic_mv | 1.48 | 1.00 | |
| loop_cpu_s | 3257 | 3371 | |

The channel fit removed the spike every ten cycles, and the held error is now flat at -24 to -31 ps. C2 changed nothing. The same time averages as in section 6 give, over the last 20 cycles of both runs, 0.58 to 0.65 uA from C1 through R1 and 0.92 to 1.02 uA of current from the pump and detector beyond what their pulse widths deliver, about the same as with 0.3 pF. The pump and detector therefore carry a static phase offset of about 18 ps (1 uA against 216 uA over 4 ns) that does not depend on the pump node's excursion, and the C1 tail adds about 11 ps. Neither the pumpdet bench nor the behavioural swaps saw the offset, because the pumpdet bench holds the pump output with a 10 Ohm source and measures pulse widths and static currents, not the charge a cycle into a floating filter.

The row `lock_tt` stays open after three recorded attempts, best figure 30.8 ps (30.9 ps in `signoff run`). The analysis does not show it out of reach. The next step is a pumpdet case that runs the detector and pump into the loop filter at zero phase difference and measures the charge a cycle, to find the source of the 4 fC a cycle (switch charge injection, the timing of up against upb and dn against dnb, or the dump buffer's offset) and to remove it in the pump.

A first hand run of that case (the transistor detector and pump at icp code 0 into the transistor loop filter, 0.9 pF standing in for the varactors, edges from the pumpdet bench's kit-inverter drivers, tt, charge on the filter over eight cycles) gave +0.57 uA at equal edges, +1.55 uA with fb 20 ps late and -0.41 uA with fb 20 ps early. The slope, 49 nA a picosecond, is the pump current over the period, and the same deck with both edges stopped gives 31 pA, so the offset is about 2.3 fC a cycle of switching charge (about 12 ps), not a leak. The loop's 18 ps may also hold the different edge rates of the reference buffer and the DTC. This case is not yet a bench.

## 8. Cause of the static offset and repair

Current probes on the two output switches of the pump (hand runs of the detector and pump into the floating loop filter, 0.9 pF for the varactors, tt) split the charge of one cycle at equal edges: 120.1 fC through the up switch against 117.6 fC through the down switch, 2.5 fC net. At the switch gates the up pair conducted about 9 ps longer than the down pair. The PMOS steering pair has twice the gate of the NMOS pair, and all four were driven by `sg13g2_inv_2`. With `sg13g2_inv_8` on up and upb the net charge is -0.6, -0.7 and +0.6 fC at tt, slow and fast (doc/notes/pfd.md gives the other driver sizes that were tried).

The second part is the edge rate. In the release run of attempt 3 fb rose in 48 ps (10 to 90%) and ref in 27.5 ps. In the same probe deck, an fb edge of 60 ps against a ref edge of 34 ps (0 to 100%, both crossing half supply together) added 1.7 fC a cycle, about 6 ps, with or without input buffers in the detector. The DTC's output stage is now three inverters, which brings fb to about 33 ps into its loads (doc/notes/dtc.md).

Together the two parts account for about 15 ps of the 18 ps found in attempts 2 and 3. The pumpdet bench now runs this case (pump_charge_fc, pump_offset_ps). The first loop run with both repairs failed at its operating point: the whole-loop deck with either repair alone converged by source stepping, with both it did not, and with the pump drivers' outputs started reset by `.ic` (as the flops already were) it converged again (hand transient runs of the first-edge deck, tt).

## 9. Result at tt, attempt 4

Two loop benches were run at tt (`signoff sim signoff/alloq.toml loop --corner tt`, schematic) with the repairs of section 8. The first had the repairs alone. The second had in addition the rebuilt mmd (doc/notes/mmd.md), the AC-coupled lane buffers (doc/notes/divider.md) and the first-order error feedback on the DTC code (rtl/accumulator.sv), which is the configuration of this release. A third run, with the lane buffers and the error feedback but the old mmd, failed at its operating point and was not repeated.

| Figure | Repairs alone | Release configuration |
|---|---|---|
| lock_error_ps | 6.13 | 10.48 |
| held error, cycles 21 to 40 | -6.1 to +0.1 ps | -10.5 to +7.6 ps |
| start_error_mhz, end_error_mhz | -1.32, -0.64 | -1.74, -0.65 |
| c1_offset_mv | 4.7 | 5.0 |
| pump_second_harmonic_mv | 0.83 | 0.63 |
| power_mw | 40.1 | 40.3 |
| loop_cpu_s, bench_cpu_s | 3499, 5216 | 3456, 4966 |

The row `lock_tt` is met. The static offset of attempts 2 and 3 is gone: with the repairs alone the held error stays within 6 ps of aligned edges. In the release configuration the error repeats a three-cycle pattern of about 15 ps peak to peak (for example +3.4, -7.5, -9.5 ps), which follows the modulus sequence of P = 14.3. The rebuilt mmd's delay differs by up to 11.6 ps between moduli at tt (mmd bench), against 0.2 ps before, and the DTC cannot correct a delay that depends on the modulus. That spread is the next thing to remove in the mmd. The settle bench at tt (doc/notes/settle.md) holds -3.1 to -8.9 ps with the same pump and detector, in agreement with the run with the repairs alone.

Both benches took more CPU than attempt 3 (the machine was shared with other runs), and the bench stays above an hour at tt, so the transistor loop still runs at tt only.

## 10. Result at tt, attempt 5, and the comparison with the model

The mmd now gives one delay for every modulus (0.05 ps spread at tt, doc/notes/mmd.md). The loop bench was run again at tt (`signoff sim signoff/alloq.toml loop --corner tt`, schematic) on this release's cells. The bench now also runs the model bench's pump and filter decks at the same corner and prints `step_error_pct`, the root-mean-square difference between the transistor loop's phase-error sequence and the phase-domain model's sequence for the same start, over the 50 ps step (alloq/model/step.py). The model starts from the transistor loop's first error and from its oscillator frequency error over the last period of the hold, and takes Icp and the filter from those decks and Kvco from the preset. Each comparison puts Icp times the error into the pump node as an impulse.

| Figure | Attempt 4 | Attempt 5 |
|---|---|---|
| lock_error_ps | 10.48 | 5.81 |
| held error, cycles 21 to 40 | -10.5 to +7.6 ps | -5.8 to -0.5 ps |
| step_error_pct | not measured | 3.75 |
| start_error_mhz, end_error_mhz | -1.74, -0.65 | -1.75, -0.63 |
| c1_offset_mv | 5.0 | 4.5 |
| pump_second_harmonic_mv | 0.63 | 0.95 |
| power_mw | 40.3 | 40.8 |
| loop_cpu_s, bench_cpu_s | 3456, 4966 | 1895, 2761 |

The three-cycle pattern of attempt 4 is gone, and the held error stays within 6 ps of aligned edges. The model's sequence ends at -3.3 ps, because the oscillator's frequency error of -1.75 MHz at the release leaves a ramp that the type II loop takes out slowly. The transistor loop's last 20 cycles scatter by about 2 ps around it. The lock transient with the model's sequence is plotted in doc/plots/lock_transient.png. The bench took about 40 % less CPU than attempt 4 on the same deck size, which was not looked into further. The machine was shared with other runs in both.

## 11. Slow and fast corners

The 40-cycle run stays above 30 CPU minutes, so at slow and fast the bench runs ten cycles from the same preset and 50 ps error, as finding G5 allows. It prints `short_count_ok` (no cycle moves the error by an oscillator period or more, which a wrong modulus would do), `short_correction_ok` (the last error is under 0.8 of the first) and `short_end_error_ps`, and compares the ten cycles with the model (`step_error_pct`). It prints no `lock_error_ps` there, so the row `lock` stays unmeasured at slow and fast.

Two changes were needed for these corners. At slow the first fb edge comes at 12.9 ns, after the reference that the first-edge run releases at 6.5 ns (a probe of that deck with the mmd's output saved showed the oscillator starting at 3 ns and the mmd's first output at 12.3 ns), so the slow corner holds the reference until 14.5 ns. The preset also moved by one band a try and needed four tries at fast. It now moves by the number of band steps between the channel and the band's frequency at mid window, which lands on band 8 at fast as before and on band 2 at slow, where vtune sits nearer mid window than on band 3, the first band inside the window.

| Figure | slow | fast |
|---|---|---|
| short_count_ok, short_correction_ok | 1, 1 | 1, 1 |
| error at cycles 1 and 10 | 50.0, 33.4 ps | 50.0, 20.4 ps |
| step_error_pct | 10.86 | 5.69 |
| band, vtune | 2, 0.542 V | 8, 0.430 V |
| power_mw | 35.4 | 46.1 |
| bench_cpu_s | 1734 | 1807 (four band tries, two with the present preset) |

Both corners count right and correct with the right sign. At fast the transistor loop follows the model within 5.7 %. At slow it corrects more slowly than the model after the fourth cycle (33.4 ps against 24.6 ps at cycle 10), which gives 10.9 %. The model takes Icp from the pump deck with the pump output held at the preset vtune, and the cause of the slower correction was not looked into. The row `step_agreement` is met at tt, slow and fast. These runs were made with `signoff sim signoff/alloq.toml loop --corner CORNER` (schematic). The fast run still stepped one band a try, and the present preset reaches the same band 8 in two tries, so its figures stand.

## 12. Failures

**A loop run without logic.** The first loop run of this release ran on a fresh checkout where `make` had not built the compiled logic (build/rtl/loop_logic.vvp). d_cosim noted the missing file in the log and ran on with its outputs low, so the mmd divided by the wrong modulus and the error slipped by about 320 ps a cycle (1776 ps at the end). The bench now stops before ngspice when the compiled logic is missing (tests/test_loop.py), and the loop bench then fails.

**Loop-gain scale at slow.** The scale of section 17 is 0.805 at slow in the clean-clone run of this release, outside the 0.85 to 1.15 of the row `step_gain_scale`, while step_error_pct (13.94 %) stays inside its 20 %. The transistor loop corrects more slowly than the model. Part of it was the model's Icp, the pump's DC current, which is 5.3% above the pump's charge gain at the slow preset (doc/notes/charge_pump.md, section 5). The model now takes the charge gain, which moves the scale to 0.852 on the same run. The two bench faults below bear on the rest. Neither has been repaired, and the row stands.

**First fb edge lost at slow.** In the first-edge run at slow, with the reference held until 8.5 ns, fb first rises at 5.814 ns. In the release run and the loop run, where the reference sine starts at 3.54 and 3.61 ns, fb does not rise there, and its first edge comes at 9.99 ns, 166 ps after the second reference edge (both stored run sets of section 17). The up source therefore drove the held pump node alone from 5.82 to 9.99 ns, and the pump takes more than 30 ns to recover from such a pulse (doc/notes/charge_pump.md, section 5). In the loop run, after the first compared edge pair with fb 50 ps late, the pump node settled about 2.5 mV below C1 and C1 fell by 0.1 mV, so the pump delivered net negative charge in that period. At tt and fast the first fb edge comes 24 and 17 ps before the first reference edge. The runs keep no mmd, retimer or logic vectors, so why the edge is lost was not found. A repair must keep the pump from a long one-sided pulse before the release, and the slow loop must then be run again.

**Reference edges still settling at the step.** The reference sine starts a little over two periods before the release, and the buffer's edges are still moving late when the step is read. In both stored run sets the first reference period is 4006.0, 4004.0 and 4008.9 ps at tt, slow and fast, and the excess over 4 ns falls by about 0.78 a period. Over the compared cycles the reference edge moves 16.1, 12.2 and 15.9 ps later than a 250 MHz grid (40 cycles at tt, ten at slow and fast), and the transistors' error shrinks by that drift on top of the loop's correction. At fast, for example, the fb edges moved 18.4 ps earlier over the ten cycles against 34.8 ps in the model (clean-clone run). The model takes an ideal reference. With the measured reference periods fed to the model's sequence as a phase input (each error less the excess of the reference period that precedes it), the fitted scale of the clean-clone runs becomes 0.899, 0.206 and 0.508 at tt, slow and fast with the DC current, and 0.917, 0.218 and 0.503 with the charge gain (hand script, not kept). The scales inside the row at tt and fast therefore owe much to the drift. A repair must let the buffer settle before the step, and the loop must then be run again at every corner.

## 13. Plain deck against the deck writer

Before the deck writer of `alloq/loopdeck.py` was removed, its deck and the plain deck were made for the same presets and compared by hand runs at tt. The presets were those of the loop bench at tt in sections 6 and 7 (band 5, vtune 0.5564 V, pump trim code 0, K = 8086.2, 2.8 ps maximum step, the bench's start states and trtol of 7), with `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` of `signoff sim signoff/alloq.toml loop --corner tt`, which was stopped once it had written them. Three checks were made.

1. Netlist. `listing expand` of both decks gave the same elements in the same order with the same values (numbers equal to 1e-12 relative) and `.ic` on the same 78 nodes with the same levels. The only differences are the place of the d_cosim model line (parameter file), xtrtol set by the control section instead of `.options`, and phase_in started at 0.7999999999999999 V instead of 0.8 V, because the deck computes it from vdd.
2. Operating point and transient. Both decks ran with every vector saved, in the bench's first-edge case (reference held until 6.5 ns, pump node free, 7 ns) and in a hold case (reference from 4.0 ns, hold released at 5.5 ns, 7 ns). The table gives the comparison.
3. Behavioural loop and settle mix. Both decks ran the 40 cycles of `make behavioural` on the committed behavioural cells at the reference delay of its calibration (2.77313 ns), and the settle bench's cell mix in the hold case.

The table gives the results of the transistor runs, writer against plain deck.

| Figure | First-edge case | Hold case |
|---|---|---|
| operating point, largest node difference (of 5070 and 5072 nodes) | 1.9e-10 V | 5.9e-11 V |
| time points | 2524 and 2524 | 2531 and 2531 |
| largest node difference over the run | 3.1e-10 V | 1.7e-10 V |
| first fb edge | 6.46590 ns in both (2e-10 ps apart) | 6.47053 ns in both (2e-10 ps apart) |
| first ref edge | | 6.13939 ns in both (7e-11 ps apart) |
| CPU, writer and plain deck | 151 and 146 s | 173 and 170 s |

The behavioural runs gave the same phase-error sequence to the last digit and 3.314 ps of lock error in both, as `make behavioural` had given before the change. The settle bench's cell mix (oscillator fitted at band 5, 0.5675 V and 314.5 MHz/V, 10 ps step) gave the same listing and `.ic` on the same 40 nodes, and its hold case gave 829 time points in both decks and the first fb and ref edges (3.18370 and 6.13988 ns) within 4e-6 ps, in 52 and 54 s of CPU. Numbers that the deck takes through `.param` reach ngspice reprinted with 16 digits, which can move a value by one unit in its last place. A reference delay of 2.7731 ns did, and in the behavioural loop it moved the fb edges by up to 0.23 ps over ten cycles with the first edge unchanged, so a figure of the bench may move by a few tenths of a picosecond where an input value has such a digit pattern. The scripts of these checks were hand scripts around the old writer (commit 27a85c4) and are not kept.

In both transistor decks the first fb edge came at 6.47 ns, 34 ps before the 6.5 ns at which the bench's first-edge run starts the reference (sections 1 and 11 give 5.0 ns for an earlier release). The bench stops when the first fb edge comes after that time, and it was not run with its own presets here.

The whole bench was then run on the plain deck with the cells of commit 27a85c4 (`signoff sim signoff/alloq.toml loop --corner tt --samples 0` on a copy of commit 9fc19d1). It gave lock_error_ps 5.805, step_error_pct 3.75, start_error_mhz -1.75, end_error_mhz -0.632, c1_offset_mv 4.535 and power_mw 40.846, the figures of section 10, with loop_cpu_s 1953 and bench_cpu_s 3504 on a machine shared with other runs.

## 14. Result at tt with the word register, attempt 6

This run had a code retimer that registers both words on the logic clock, started at accumulator steps -1 and 0 with the code register at step -2 (finding G4), and a rebuilt converter in the divider chain. Neither is kept, because the mmd stalled at the start of the loop at slow (doc/notes/code_retimer.md, last section, and doc/notes/divider.md, section 6, item 12), so the released loop is that of attempt 5 on the plain deck (section 13). The DTC is the variable-slope converter of the earlier releases. The table gives `signoff sim signoff/alloq.toml loop --corner tt --samples 0` on a copy of commit 176570a (schematic), against attempt 5.

| Figure | Attempt 5 | Attempt 6 |
|---|---|---|
| lock_error_ps | 5.81 | 5.24 |
| held error, cycles 21 to 40 | -5.8 to -0.5 ps | -5.2 to +2.4 ps |
| step_error_pct | 3.75 | 5.99 |
| start_error_mhz, end_error_mhz | -1.75, -0.63 | -1.89, -0.58 |
| c1_offset_mv | 4.5 | 4.2 |
| pump_second_harmonic_mv | 0.95 | 0.96 |
| power_mw | 40.8 | 41.0 |
| loop_cpu_s, bench_cpu_s | 1895, 2761 | 2647, 3501 |

The first fb periods of the placement run were 14.582 and 14.313 mmd input periods against 14.609 and 14.291 in attempt 5, so the start words continue the accumulator's sequence. The 240 transistors of the word register raise the 40-cycle run to 2647 s of CPU, 44 minutes, and the bench to 3501 s, 58 minutes, just under the hour that the 40-cycle run at tt may take. The machine was shared with other runs. With the constant-slope DTC in place of the variable-slope one, the same bench held 14.6 ps with step_error_pct 13.45 % (doc/notes/dtc.md, D7).

## 15. Result with the shorter presets

The presets of section 1 were made cheaper without changing what the loop runs (doc/notes/bench_time.md, section 8). The idle pump is no longer on the oscillator preset's held node, the band search leaves out the run at 0.70 V on a band that the run at 0.45 V already rules out, the DTC runs are shorter and take a 5.6 ps step, and the first-edge run stops once the buffer's first falling edge has come. The first-edge run at slow now holds the reference until 6.5 ns like tt and fast, because the first fb edge comes at 5.70 ns on this release's cells, against 12.9 ns when section 11 was written. The loop bench was run at the three corners (`signoff sim signoff/alloq.toml loop --corner CORNER --samples 0 --out build/signoff/preset_loop_CORNER`, schematic). The table gives its figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_error_ps | 6.470 | | |
| held error, cycles 21 to 40 | -6.5 to -0.5 ps | | |
| short_count_ok, short_correction_ok | | 1, 1 | 1, 1 |
| short_end_error_ps | | 34.03 | 19.27 |
| initial_error_ps | 49.993 | 50.002 | 50.002 |
| step_error_pct | 3.86 | 10.69 | 5.60 |
| hold_error_ps | 171.65 | 404.28 | 218.44 |
| preset_error_mhz, oscillator_drift_mhz | 1.992, 1.346 | 2.778, 0.906 | 0.217, -0.005 |
| start_error_mhz, end_error_mhz | -1.613, -0.677 | 0.109, 3.381 | 0.499, 4.338 |
| c1_offset_mv | 4.829 | -11.044 | -13.940 |
| pump_second_harmonic_mv | 0.953 | 0.703 | 1.193 |
| power_mw | 40.844 | 35.377 | 46.082 |
| band, vtune | 5, 0.5559 V | 2, 0.5418 V | 8, 0.4313 V |
| kvco_mhz_per_v, icp_code | 314.6, 0 | 331.2, 0 | 288.7, 1 |
| gain_codes_per_ref | 8088.0 | 5038.3 | 13511.3 |
| loop_cpu_s, bench_cpu_s | 1544, 1967 | 437, 865 | 533, 1030 |

The loop locks at tt within the 25 ps of the row `lock_tt`, and the error and the model's sequence stay within 4 ps of each other over the last 20 cycles. At slow and fast the ten cycles count right and correct with the right sign, and the error at cycle 10 is within 1.2 ps of section 11. The hold error is larger than before by the estimate of the buffer's delay, which the release run takes out (initial_error_ps 49.99 to 50.00). The presets set vtune 0.41, 0.04 and 0.87 mV higher than the old presets at tt, slow and fast, because the oscillator run's late window read lower without the idle pump. With a tighter reltol the pump moves the oscillator by 1 kHz at most, while the default reltol of the loop deck moves its readings by 5 to 6 MHz at fast, so the shift is numerical (doc/notes/bench_time.md, section 8.3).

## 16. Result with the word register, the shorter presets and the repaired mmd

This release has the code retimer with its word register (doc/notes/code_retimer.md, section 4), the shorter presets of section 15, the reference of the first-edge run held until 8.5 ns at every corner, and the mmd whose lookahead no longer stalls at the start at slow (doc/notes/mmd.md, F10). The accumulator's bow word is held at 0 in the loop deck. The table gives `signoff sim signoff/alloq.toml loop --corner CORNER --samples 0` on this release (schematic), beside the same runs without the mmd repair.

| Figure | tt | slow | fast | tt, slow and fast without the mmd repair |
|---|---|---|---|---|
| lock_error_ps | 5.571 | | | 5.721 |
| short_end_error_ps (ten cycles) | | 30.29 | 15.74 | 30.86, 15.73 |
| step_error_pct | 5.65 | 13.94 | 8.38 | 5.74, 14.94, 8.49 |
| start_error_mhz, end_error_mhz | -1.618, -0.614 | 0.189, 2.728 | 0.496, 3.913 | -1.614 and -0.619 at tt |
| c1_offset_mv | 4.337 | -9.339 | -12.42 | 4.378 at tt |
| pump_second_harmonic_mv | 0.629 | 0.259 | 0.957 | 0.643 at tt |
| power_mw | 40.97 | 35.41 | 46.08 | 40.88 at tt |
| loop_cpu_s, bench_cpu_s | 2005, 2483 | 570, 1043 | 667, 1254 | 2004, 2482 at tt |

At slow and fast the ten cycles count right and correct with the right sign. The machine ran up to eight simulations at once, so the CPU times are high against those of section 15. The 40-cycle run at tt takes 33 minutes of CPU, under the hour it may take, and the bench 41 minutes.

## 17. Loop-gain scale against the model

step_error_pct cannot see a wrong bandwidth. Against the transistor sequence at tt, models with 0.7 and 1.3 times the loop's bandwidth still score 9.2 to 16.4 %, inside the 20 % of the row `step_agreement`. The bench therefore also fits one scale s to the model's Icp Kvco, so that the model's sequence matches the transistors' in least squares over every compared cycle, and prints it as `step_gain_scale`. The model starts from the transistors' first error and start frequency error as in the comparison, and only the product Icp Kvco is scaled (applied to Icp, the sequence depends on the product alone). The figure is 1.0 when the two agree and above 1 when the transistors correct faster than the model. The row `step_gain_scale` holds it to 0.85 to 1.15 at tt (40 cycles) and at slow and fast (ten cycles).

The rows `short_count` and `short_correction` hold short_count_ok and short_correction_ok at 1 at slow and fast, where the ten cycles stand in for the 40-cycle run. Both figures come from `short_figures` in alloq/loop.py, which fails the bench on fewer than two comparisons, an error that is not finite or a run that starts without an error.

The fit (`fit_gain_scale` in alloq/model/step.py) takes the best point of a logarithmic grid of 61 scales from 0.2 to 5 and refines it between the grid's neighbours with a bounded scalar search to 1e-6. The bench fails instead of printing a scale when the sequence holds fewer than five comparisons or a value that is not finite, when the model's sequence does not depend on the scale, when the search does not converge, or when the scale stops at a bound. On sequences of the design's loop with 2 ps rms of added noise, the fitted scale spread by 0.015 rms over 40 cycles and 0.05 over ten in a hand run of 200 seeds, and tests/test_model_step.py holds one fixed seed to 0.05 and 0.15.

The bench has not been run with the fit. `scripts/step_scale.py` rebuilds the model of a stored loop run from its pump and filter sub-runs and its printed kvco_mhz_per_v and start_error_mhz, checks the rebuilt sequence against the stored model column (within 0.005 ps here, the printed figures being rounded to 0.1 MHz/V and 1 kHz), and fits the scale. It checks the Icp that it reads from the pump sub-run against the printed model_icp_ua. With `--gain-dir DIR` it also runs the pump charge deck of the model bench at each run's trim code and preset vtune, with the run's own models header and cell file, and fits the scale again with that charge gain as Icp (211.4, 170.2 and 261.6 uA at tt, slow and fast, against DC currents of 215.5, 180.1 and 258.9 uA). The table gives its figures for two sets of stored runs of `python3 -m alloq.loop` (schematic): the `signoff run` of `.ci/run` on a clean clone of this release (commit ec47bb3, the clean-clone run below) and the runs without the mmd repair of section 16. The standard error comes from the rms residual at the fit and the sequence's slope in s, taking the residuals as independent, which the one-cycle dips at slow (below) are not.

| Figure | tt | slow | fast |
|---|---|---|---|
| step_gain_scale, clean-clone run | 1.104 | 0.805 | 1.119 |
| step_error_pct, clean-clone run (printed) | 5.65 | 13.94 | 8.38 |
| standard error of the scale, clean-clone run | 0.023 | 0.18 | 0.09 |
| rms residual at the fitted scale, clean-clone run | 2.24 ps | 6.55 ps | 3.80 ps |
| step_gain_scale, runs without the mmd repair | 1.109 | 0.796 | 1.122 |
| step_error_pct, runs without the mmd repair (printed) | 5.74 | 14.94 | 8.49 |
| step_gain_scale with the pump's charge gain as Icp, clean-clone run | 1.126 | 0.852 | 1.108 |
| step_gain_scale with the pump's charge gain as Icp, runs without the mmd repair | 1.131 | 0.842 | 1.110 |

The loop bench with the fit, the logic's pump trim (code 1 at every corner) and the charge gain as Icp printed 1.099 at tt (40 cycles, step_error_pct 5.59 %, lock_error_ps 5.233), 0.868 at slow (13.56 %, 50 to 29.0 ps in ten cycles) and 1.110 at fast (8.28 %, 50 to 15.7 ps), hand runs of `signoff sim signoff/alloq.toml loop --corner CORNER --samples 0` on this release (schematic). The row holds at every corner in those runs, though at slow only by 0.018 with a standard error of about 0.18. On the stored runs of the earlier release the scale at slow was outside the row, as the table gives (section 12). The ten-cycle figures are not the same measure as the 40-cycle one. Over its first ten cycles alone, the tt sequence gives 1.26 against 1.10 over 40, because the transistor loop takes 5 ps off the step in the first cycle where the model takes 0.5 ps. At slow the sequence holds two one-cycle dips, at cycles 3 and 6 (48.6, 30.1, 44.0 ps and 43.6, 31.7, 36.5 ps in the clean-clone run), after which the error returns to its course. A change of loop gain cannot move one cycle and not the next, so the dips are a timing error of those fb edges. The stored vectors show that the fb edge itself was early. Against the last rising edge of the mmd's input clock (period T_in of 279.6 ps), every other compared fb edge lies within 2.5 ps of where r T_in puts it, with the residue r stepping by 0.3 from 0.7 at the first compared edge. At cycle 3 (r = 0.3, code about 106 at K / P = 352.3, modulus 14 after a cycle of 15) the fb edge came 17.3 ps early, and at cycle 6 (r = 0.2, code about 70, modulus 15) 9.3 ps early (clean-clone run, 18.7 and 10.2 ps in the runs without the mmd repair). Cycle 9 (r = 0.1, modulus 15) shows no dip. The DTC's residue from its fitted line over the channel's codes is 2.4 ps at most at slow (the run's own DTC preset runs, smooth through codes 40, 80 and 119), too small for them. The runs keep no code, mmd or retimer vectors, so whether the mmd or the DTC made the early edge cannot be told. At tt the same count puts every one of the 40 fb edges within 4 ps of the pattern. Left out of the fit, the two cycles give 0.71 instead of 0.805, near the 0.73 at which the model's error at cycle 10 alone meets the transistors' 30.3 ps (24.2 ps at 1.0).

The model took the pump's DC current (180.1 uA at code 0 at slow). The pump's charge gain for errors of up to 50 ps, at each run's code and preset vtune, is 0.982, 0.947 and 1.010 of it at tt, slow and fast (doc/notes/charge_pump.md, section 5), and both benches now take the gain. With it the scale becomes 1.126, 0.852 and 1.108 on the clean-clone runs, so the pump's small-signal gain accounts for about a quarter of the shortfall at slow. A line through the oscillator's frequency in each cycle (from the mmd clock) against the mean varactor node over that cycle, in the loop waveforms of the clean-clone run, gave 368 MHz/V at slow against the preset's 331 MHz/V (300 and 266 MHz/V at tt and fast against 315 and 289). The line also takes in any drift of the oscillator over the run, but it gives no sign that the loop's Kvco is lower than the model's at slow. The rest of the shortfall at slow comes with the lost first fb edge, after which the pump's charge departs from its settled value for more than 30 ns, and at every corner the step is read against reference edges that are still settling (section 12). Neither is in the model. A count of the filter's charge from the same waveforms (fitted C1, C2 and C3 times their node voltages, each averaged over the 1.3 ns before a comparison) gave 0.74 to 0.78 of the DC current at tt, where the fit gives a loop faster than the model, so that count is not used. The scripts of these checks were hand scripts and are not kept.

## 18. Extracted divider

The loop bench now simulates the quadrature divider from its extracted layout (doc/notes/layout.md), and its presets, first edge and reference placement are taken again from its own runs with that divider. The table gives hand runs of this release, `signoff sim signoff/alloq.toml loop --corner CORNER`, and at tt the same bench with every cell as its schematic (`--schematic`), which differs from the other tt run in the divider alone.

| Figure | tt, schematic divider | tt | slow | fast |
|---|---|---|---|---|
| lock_error_ps | 5.351 | 7.696 | | |
| short_count_ok, short_correction_ok | | | 1, 1 | 1, 1 |
| error after ten cycles (ps) | | | 22.43 | 14.51 |
| step_error_pct | 5.48 | 9.87 | 21.14 | 8.72 |
| step_gain_scale | 1.092 | 1.254 | 1.584 | 1.153 |
| hold_error_ps | 170.69 | -346.52 | -52.02 | 223.49 |
| preset_error_mhz, oscillator_drift_mhz | 1.940, 1.326 | 2.227, 1.670 | 3.175, 1.136 | -0.060, 0.058 |
| start_error_mhz, end_error_mhz | -1.559, -0.700 | -1.889, -0.957 | -1.181, 3.503 | 0.376, 4.291 |
| c1_offset_mv | 4.454 | 5.267 | -10.578 | -13.036 |
| power_mw | 41.164 | 41.025 | 35.403 | 46.141 |
| preset_band, preset_vtune_v | 5, 0.5527 | 5, 0.5816 | 2, 0.5698 | 8, 0.4587 |
| release_ns | 12.611 | 12.337 | 16.026 | 11.535 |
| loop_cpu_s, bench_cpu_s | 2039, 2596 | 2094, 2872 | 706, 1517 | 750, 1667 |

The loop locks at tt within the 25 ps of `lock_tt` with either divider, and at slow and fast it counts right and corrects with the right sign. The comparison with the model moved. At tt the extracted run's phase error departs from the schematic run's by a smooth curve: 0.2 ps lower at the second comparison, 2.0 ps lower at 36 ns after release, 2.9 ps lower at 80 to 90 ns, and 1.1 ps lower at the end. That is the shape of a loop's answer to a slow frequency drift. The oscillator's drift between the early and late windows of the preset run, which the bench compensates in the preset but which the model does not follow over the run, is 1.67 MHz with the extracted divider against 1.33 MHz with the schematic one. The model's own sequences of the two runs differ by at most 1.5 ps, in the other direction. The fit answers the hump with a scale of 1.254 against 1.092. Where in the divider the slower drift comes from was not traced.

At slow the ten cycles hold the one-cycle dips of section 17 at cycles 3 and 6, now 16 and 8 ps below the mean of the cycles beside them (47.2, 26.8, 39.0 ps and 37.8, 25.5, 30.1 ps), which take step_error_pct to 21.14 % and the scale to 1.584. At fast the scale is 1.153, 0.003 above the row. The rows `step_agreement` at slow and `step_gain_scale` at every corner are missed and stand in `signoff/pending`. The comparison over 40 cycles at every corner, on an oscillator and a reference that have settled before release, is the repair that findings finding_loop_reference_settling and finding_loop_first_edge_slow already call for, and it has not been made.

With the extracted divider the first fb edge of the first-edge run came after the 8.5 ns for which the reference was held at slow, so the hold is now 12.5 ns (doc/notes/layout.md, section 6, item 7). A run with the 8.5 ns hold at tt gave the same figures as the table's tt run (hold_error_ps -346.53 against -346.52, the others to the last digit printed). At slow the release and loop runs, whose reference sine starts earlier than in the first-edge run, give an fb edge at 5.83 ns before the 10.08 ns edge that follows the first-edge run's 10.20 ns (`.ci/run` of this release), so the finding finding_loop_first_edge_slow stands in another form.

## 19. Settled reference, first edges and lock at every corner

**Reference start.** The reference buffer's self-bias node (1.35 pF coupling capacitor on the 20 kOhm feedback resistor) took some 20 reference periods to settle once the sine ran, and the step was read against edges still moving by 12 to 16 ps (section 12). The bench now runs the buffer alone on the same sine for 50 periods (`reference_start` in alloq/loop.py, loaded by two flip-flop clock pins as in the refbuf bench) and reads the node at the sine's rising zero crossings. The last three samples must agree to 0.05 mV, or the bench fails. The loop deck holds the node at that level through a switch until the sine starts (block "Reference buffer start" of benches/loop.sp), so the buffer starts in its driven state. The levels were 0.63473, 0.59718 and 0.67536 V at tt, slow and fast. The loop and settle benches print `ref_drift_ps`, the peak-to-peak departure of the reference edges from a 250 MHz grid over the 40 compared cycles (`measure.grid_drift`), and the rows `loop_ref_drift` and `settle_ref_drift` hold it to 1 ps at every corner. With the held start the first reference periods of the placement runs were 3999.8 and 3999.9 ps at tt and slow (hand probes of the placement alone, from the stored presets of the previous release's clean-clone run), where they had been 4006.0 and 4004.0 ps.

**First fb edge at slow.** The first-edge run had no hold switch on the pump node, because it has no release. Every other run has one. The oscillator's start and with it the mmd's first cycle are sensitive to any difference of the deck before the sine starts, so the first-edge run and the loop run did not see the same mmd start. In the hand probes at slow the first-edge run without the switch gave its first fb edge at 10.20 ns and the release run at 5.83 ns, as in the previous release's clean-clone run. The first-edge run now holds the pump node through the same switch, released after its stop, and the first-edge, release and loop runs give their first fb edge at the same time to 0.1 ps at every corner (table below). No edge was lost. The first-edge run reads the buffer's first rising edge directly, half a period after the sine starts, because the held self-bias level leaves the buffer's output low at rest, and it runs 2 ns longer for that. When a release run still finds an fb edge a quarter period or more ahead of every reference edge, the reference is placed again on that edge (`unanswered_fb`), at most once. No run of this release needed it.

The loop and settle benches print the first reference and fb edges of the loop run and `unpaired_edges`, the number of ref or fb edges with no edge of the other within a quarter period, from the start of the run to a quarter period before its end (`measure.unpaired_edges`). Such an edge drives the pump alone until the other input's next edge, as the 4 ns pulse of section 12 did. The rows `loop_edge_pairs` and `settle_edge_pairs` hold the count at 0 at every corner. The first fb period is longer than the next (4080.6 against 4004.7 ps at tt and 4332.6 against 4003.9 ps at slow in the placement probes), from the start states of the mmd, the retimer and the DTC. The reference is moved by the hold's error after the placement, so in the loop runs the first fb edge comes 36, 287 and 32 ps before the first reference edge. That is a comparison of one reference period into the held node, not a pulse without a partner, and the pump node is held until the release 1.5 periods after the second comparison.

**Lock at every corner.** The 40-cycle run now runs at tt, slow and fast, and the ten-cycle rows `short_count` and `short_correction` left the configuration. The review of the third release found that a loop with its pump off passes the second of them (J5 in doc/design_review.rst). The table gives the loop bench with the extracted divider, `signoff sim signoff/alloq.toml loop --corner CORNER` on the working tree of this release, the three corners run side by side.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock_error_ps (last 20 of 40 cycles) | 12.167 | 20.741 | 17.721 |
| step_error_pct | 10.63 | 17.08 | 14.14 |
| step_gain_scale | 1.004 | 0.723 | 0.692 |
| ref_drift_ps | 0.335 | 0.328 | 0.015 |
| unpaired_edges | 0 | 0 | 0 |
| first_ref_edge_ns, first_fb_edge_ns | 6.3478, 6.3122 | 6.1167, 5.8300 | 5.5501, 5.5176 |
| first_edge_run_fb_ns | 6.3122 | 5.8301 | 5.5176 |
| hold_error_ps | 135.62 | 386.67 | 132.50 |
| start_error_mhz, end_error_mhz | -1.894, -1.074 | -0.144, -0.780 | 0.389, -0.762 |
| oscillator_drift_mhz | 1.670 | 1.136 | 0.058 |
| preset_band, preset_vtune_v | 5, 0.5816 | 2, 0.5698 | 8, 0.4587 |
| model_icp_ua, kvco_mhz_per_v | 222.8, 314.7 | 177.6, 330.7 | 264.4, 289.0 |
| power_mw | 41.016 | 35.387 | 46.071 |
| loop_cpu_s, bench_cpu_s | 1863, 2634 | 1718, 2476 | 1982, 2867 |

Every corner meets the 25 ps of `lock` and the 20 % of `step_agreement`. The held error is larger than the 7.70 ps of the previous release at tt, because the reference's drift had taken 16 ps off the transistors' error over the compared cycles.

**Loop-gain scale, attempt 1 (settled reference).** On the settled reference the scale is 1.004 at tt and 0.723 and 0.692 at slow and fast, below the 0.85 of `step_gain_scale`: at slow and fast the transistor loop corrects more slowly than the model. At fast the transistor error follows the model for three cycles, lies 10 to 15 ps above it from cycle 7 to 15, crosses zero four cycles later and ends at -14 to -17 ps against the model's -9 to -11 ps. At slow the sequence holds the dips of section 17 at cycles 3, 6, 13, 16, 23, 26, 33 and 36, every ten cycles with the channel's residues, 15 to 20 ps and 5 to 10 ps below their neighbours. The error between the dips lies 7 to 12 ps above the model from cycle 8 on. The short checks below were hand scripts on the stored runs and hand probes, not kept.

| Check | tt | slow | fast |
|---|---|---|---|
| scale with the dip cycles left out of the fit | 1.002 | 0.628 | 0.693 |
| scale with the start error 1 MHz lower, higher | 1.151, 0.858 | 0.924, 0.507 | 0.843, 0.528 |
| scale with the preset run's oscillator drift fed to the model | 0.710 | 0.408 | |
| Kvco from vtune 25 mV either side of the preset, 20 ns runs (MHz/V) | 322.8 | 343.3 | 283.9 |
| the same against the preset's secant | 1.026 | 1.038 | 0.982 |

The dips do not cause the low scale, which falls further without them. Kvco at the preset lies within 4 % of the secant that the model takes, and the pump's charge gain is already taken around aligned edges (skews of -20, 0 and 20 ps), so neither accounts for 0.7. The scale moves by about 0.15 for each MHz of the start frequency error, and the oscillator's bias nodes still drift after release (by 1.7, 1.1 and 0.06 MHz between the early and late windows of the preset run). Fed to the model as an exponential through the preset run's 4 ns windows, that drift takes the scale further from 1, so the transistor loop corrects more slowly than the model with or without it. The cause at slow and fast is not found yet, and the row stands on the pending list with these figures.

**Oscillator warm start (not kept).** To give the comparison a settled oscillator as well, the preset run's eleven slow nodes of the core (tail gate, both centre taps, the varactor bias nodes and the six varactor gates) were read over whole oscillator cycles at 42, 52 and 62 ns and extrapolated, and a second run started from them with `.ic`. At tt it started 4.86 MHz above the cold run's late frequency and fell back with a time constant of about 30 ns (5.05 MHz with the extrapolated levels, 4.86 MHz with the plain means at 62 ns), against -1.79 MHz for the cold start (hand probes, not kept). The varactor gates hold their charge, not their mean voltage, through the start, so a mean-voltage start does not settle the oscillator, and the warm start was left out.
