# Settle bench

## 1. Bench

The settle bench (`python3 -m alloq.settle`, bench `settle` of signoff/alloq.toml) runs the loop's settling from a 50 ps preset phase error at every sign-off corner. The oscillator and the dividers are carrier-free behavioural models fitted at the corner, and every other block is a transistor netlist, so the offsets of the pump and detector and the DTC's own gain are in the result. The deck is the loop bench's plain deck `benches/loop.sp` with another cell file (doc/notes/loop.md, section 1), and the placement of the reference, the preset hold, the 40 cycles at P = 14.3 and the lock error are the loop bench's own code (`alloq/loop.py`). The bench reads the corner's models and cell netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

The table lists the cells of the settle deck.

| Cell | Model |
|---|---|
| vco_core | behavioural/phase/vco_core.sp, fitted at the corner |
| vco_tank | behavioural/vco_tank.sp (leakage only) |
| quad_divider, cml_to_cmos, lane_buffer | behavioural/phase/ |
| mmd | behavioural/phase/mmd.sp, with the mmd bench's delay at the corner |
| ref_buffer, pfd, charge_pump, loop_filter, bias | transistors |
| dtc, code_retimer | transistors |

The cell file includes these models, a copy of `$SIGNOFF_NETLIST` without the behavioural cells and the fitted oscillator and mmd, and its start flags start the detector, the reference buffer and the retimer as in the loop bench. The parameter file sets the 5 ps step (section 4) and restores trtol to 7, as in the loop bench.

The bench runs four steps in its run folder.

1. Oscillator fit. The transistor oscillator with its bias, quadrature divider, lane buffers and converters, tuned through the loop filter with the pump node held at the trial vtune, runs 20 ns at 0.45 and 0.70 V (the loop bench's oscillator deck and 12 to 20 ns window). The secant gives Kvco and the vtune of 7.15 GHz. When that vtune leaves the 0.30 to 0.84 V window, the bench moves to the band that puts 7.15 GHz nearest the window middle at 59 MHz a band step, and repeats the two runs there. The behavioural oscillator gets this Kvco and is placed exactly on 7.15 GHz at that vtune in that band.
2. Gain fit. The loop bench's DTC deck gives the DTC gain over codes 0 to 640 and then over the ten codes that the channel uses with that gain. The runs are those of the loop bench (doc/notes/loop.md, section 1). The pump trim is the one that the logic sets for the band, as in the loop bench.
3. Reference placement. The loop bench's two short runs place the first reference edge 50 ps ahead of the first fb edge and correct it by the error that the preset hold leaves.
4. Settling. The pump node is held at the preset until half a reference period before the third comparison, and the loop then runs 40 reference cycles.

The third, 64 ns oscillator run of the loop bench is left out. It follows the transistor oscillator's slow drift of about 1.5 MHz after start, which the behavioural oscillator does not have, and the secant vtune lies within about 5 mV of the drift-corrected one (1.5 MHz at about 300 MHz/V).

The bench prints the figures listed below.

| Figure | Meaning |
|---|---|
| lock_error_ps | largest fb - ref at the detector over the last 20 of the 40 cycles after release |
| held_mean_ps | mean fb - ref over the same 20 cycles |
| initial_error_ps | fb - ref at the first comparison after release |
| hold_error_ps, release_ns | fb - ref at that comparison in the placement run, before the reference is moved, and the release time |
| preset_error_mhz | frequency of the fitted oscillator at the mean varactor node over the last reference period of the hold, less the channel |
| preset_clock_error_mhz | the same from the mmd's input, twice its mean rate over that period |
| end_error_mhz | oscillator frequency over the last four cycles, from the mmd's input, less the channel |
| fit_kvco_mhz_per_v | Kvco of the transistor oscillator between 0.45 and 0.70 V |
| fit_low_mhz, fit_high_mhz | transistor oscillator frequency at 0.45 and 0.70 V in the preset band |
| fit_frequency_mhz | behavioural oscillator frequency at the preset vtune, from its fit |
| preset_band, preset_vtune_v | band and vtune of the preset |
| icp_code | pump trim code of the band |
| mmd_delay_ps | clock-to-output delay given to the behavioural mmd |
| dtc_lsb_ps, gain_codes_per_ref | DTC gain over the channel's codes |
| settle_cpu_s, bench_cpu_s | CPU time of the 40-cycle run and of the whole bench |

The oscillator's frequency is linear in the varactor node, so preset_clock_error_mhz now equals preset_error_mhz to within the interpolation of the samples. The clock count that the previous cells gave carried some 3 MHz of noise from the step.

## 2. Carrier-free oscillator and dividers

The oscillator, the quadrature divider and the converters carry the oscillator's rate instead of a 7 GHz carrier. The mmd integrates the rate into the phase of its own input clock, counts the ratio read from p2..p0 in that phase, and makes each output edge at the time that the integral gives, so no time point is spent on a carrier and no edge is quantised to the step. The cells keep the pins of the transistor cells, so the analog top (`netlists/top/alloq_analog.sp`) is unchanged. The cells live in `behavioural/phase/`, and `alloq.loopdeck.write_cells` takes them in place of their carrier twins of `behavioural/` only when it is given `phase` (the settle bench). `make behavioural` and the `--behavioural` option of `alloq.loopdeck` keep the carrier cells.

The table gives what each pin carries.

| Cell | Pin | Signal |
|---|---|---|
| vco_core | dp | f_top - f_step n + kvco (vtune - v_mid) in GHz above vss, n the bank bits high |
| vco_core | dn | vss |
| quad_divider | ip, qp | half of dp - dn |
| quad_divider | in, qn | vss |
| cml_to_cmos | out | inp - inn |
| lane_buffer | oip, oin, oqp, oqn | vss through 1 kOhm, for the lane loads |
| mmd | clk | input rate in GHz (3.575 on the channel) |
| mmd | p2, p1, p0 | ratio 8 + 4 p2 + 2 p1 + p0, read at the instants below |
| mmd | out | rail-to-rail, rising delay after each launch, falling five clock periods later |

The rate sources drive their pins directly, so the lane loads and the tank's leakage draw no error from them. The bias outputs see the same 5 kOhm loads as with the carrier cells.

The mmd's phase is a capacitor integrating the rate from zero at the operating point. Two registers hold whole cycles of phase: launch, the clock edge that starts the present output cycle, and next, the edge that ends it. next loads launch + N over the clock period before the p0 read, and launch follows next at every other time. The first launch is at 8 cycles. A register moves by relaxation, which ngspice integrates with the trapezoidal rule, so the load window is a one-shot (the XSPICE `oneshot` model), whose breakpoints put time points into the window at any step. Without it a relaxation stepped much longer than its time constant rings and leaves the register off its integer (S4). Each read and each edge waits while launch differs from next.

The reads follow the transistor mmd (doc/notes/mmd.md, section 2). Each bit is taken over the clock period that ends at its read, and D is the delay in clock periods at the present rate.

| Bit | Read, clock periods after the launch | Transistor mmd |
|---|---|---|
| p1 | D + 2 | cell-2 swallow flip-flop, the ck2 edge about two input periods after out rises |
| p2 | D + 7 | cell 3, six to eight input periods after out |
| p0 | 7 + 4 p2 + 2 p1 | cell 1, the edge that leaves state A in the last cell-1 cycle |

p2 must stay high (ratios 12 to 15), because for a lower ratio the load of next would come ahead of the p2 read. The loop uses 13 to 15.

Each edge of out is the falling ramp of a one-shot whose pulse width is set, at the time point that crosses the launch, to the time left to the edge's centre: the delay less the phase already past the launch over the rate, less half the 25 ps ramp. The falling edge is timed the same way from five periods after the launch. The one-shot places time points at both ends of its ramp, so the crossing at mid supply is exact to the integral whatever the step. The only extrapolation is that of the phase over the one step before the trigger, at the rate of that time point.

The mmd's delay is the mmd bench's `mmd_delay_ps` at the corner (356.91, 492.69 and 262.90 ps at tt, slow and fast, doc/notes/mmd.md, section 4), kept in `alloq/settle.py`. It sets where the p bits are read relative to out, and it adds the mmd's share of the loop delay. The delay of the quadrature divider and the converters is left out. No bench prints it, and a constant delay between the oscillator's phase and div moves every div edge by the same time, which the reference placement takes out. Its share of the loop's phase at the 4 MHz crossover is about 0.15 degree for 100 ps.

The known-answer deck `tests/cases/phase_chain.sp` runs the chain from the oscillator to the mmd at band 5 and 0.5 V (3.5791 GHz at the mmd) with the word changed 150 ps after each rising edge, as the retimer changes it. In one cycle the word moves from 14 to 13 between the p1 and p0 reads, and 15 must be counted. In another it moves from 13 to 12 after the p0 read, and 13 must be counted. The deck runs once at a 5 ps step and once at 200 ps, and `tests/test_phase_cells.py` holds every edge to 0.01 ps of launch / rate + delay. In both runs (hand run of the deck, working tree) the 12 rising and 12 falling edges lay within 5e-5 ps of the ideal, and every ratio was the one expected.

## 3. Results

The table gives the figures of the bench at tt (`signoff sim signoff/alloq.toml settle --corner tt --out build/signoff/h_settle_tt` on the working tree after commit aa491ea, schematic cells, carrier-free oscillator and dividers) against the previous bench on the carrier cells (`signoff sim signoff/alloq.toml settle --corner tt` at commit e16a329, with its preset error computed again from the run's waveforms, because that commit took it from the mmd's input clock). That run took the reference buffer's own start, and the runs at every corner with the settled reference follow the table.

| Figure | tt, carrier-free cells | tt, carrier cells | Limit |
|---|---|---|---|
| lock_error_ps | 8.867 | 8.885 | 25 |
| held error, cycles 21 to 40 | -8.9 to -4.3 ps | -8.9 to -3.1 ps | |
| held_mean_ps | -6.399 | -6.281 | |
| initial_error_ps | 50.031 | 51.700 | |
| hold_error_ps | 122.94 | | |
| preset_error_mhz | 0.001 | -0.000 | |
| preset_clock_error_mhz | 0.001 | -2.467 | |
| end_error_mhz | -0.265 | -0.635 | |
| fit_kvco_mhz_per_v | 314.7 | 314.5 | |
| fit_low_mhz, fit_high_mhz | 7104.7, 7183.4 | 7113.0, 7191.7 | |
| preset_band, preset_vtune_v | 5, 0.5939 | 5, 0.5675 | |
| icp_code | 1 | 0 | |
| dtc_lsb_ps, gain_codes_per_ref | 0.4946, 8088.0 | 0.4947, 8086.2 | |
| release_ns | 9.110 | | |
| settle_cpu_s | 608 | 1010 | |
| bench_cpu_s | 836 | 1688 | |

The error falls from 50.0 ps through zero between 63 and 67 ns and holds between -4.3 and -8.9 ps over cycles 21 to 40. The tree has changed since the previous run (among other things the oscillator fit now drives the extracted divider, and the logic's pump trim and the retimer's word register are new), the oscillator fit reads 8 MHz lower, and the preset vtune and the pump code moved. The held error agrees with the previous bench within 1.2 ps, although the cells, the step and the presets all changed.

The bench now also starts the reference buffer in its driven state, as the loop bench does (doc/notes/loop.md, section 19), and prints `ref_drift_ps`, `unpaired_edges` and the first reference and fb edges. The table gives it at every corner, `signoff sim signoff/alloq.toml settle --corner CORNER` on the working tree of this release, the three run side by side.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| lock_error_ps | 11.336 | 8.834 | 12.271 | 25 |
| held_mean_ps | -8.481 | -4.362 | -9.288 | |
| initial_error_ps | 50.011 | 49.997 | 50.042 | |
| ref_drift_ps | 0.339 | 0.317 | 0.047 | 1 |
| unpaired_edges | 0 | 0 | 0 | 0 |
| first_ref_edge_ns, first_fb_edge_ns | 3.1211, 3.0873 | 3.4048, 3.3710 | 2.9223, 2.8891 | |
| hold_error_ps | 133.88 | 133.85 | 133.29 | |
| end_error_mhz | -0.292 | -0.257 | -0.278 | |
| preset_band, preset_vtune_v | 5, 0.5939 | 2, 0.5828 | 8, 0.4587 | |
| fit_kvco_mhz_per_v | 314.7 | 330.7 | 289.0 | |
| mmd_delay_ps | 356.91 | 492.69 | 262.90 | |
| settle_cpu_s, bench_cpu_s | 572, 878 | 575, 950 | 572, 978 | |

Every corner meets 25 ps. With the reference settled the held error at tt is 11.3 ps against 8.9 ps in the table above, because the reference's drift of 12 to 16 ps had taken part of the error off, as in the loop bench.

## 4. Time step

The transistor pump, detector, DTC, retimer and reference buffer set the step of the settle deck. Nearly every step of the loop run is at the limit (35,201 time points over 169 ns at 5 ps), so the CPU time falls almost in proportion to the step. The trials ran the placement and a ten-cycle deck at each step from the same presets (the previous bench's tt presets: band 5, 0.5675 V, 314.5 MHz/V, K = 8086.2, pump code 0, cells from `netlists/`), as hand runs of a script around `settle.deck_arguments`, `loop.place_reference` and `loopdeck.prepare` on the working tree. The script is not kept. The table gives the largest difference of the ten phase errors from the run at the loop's 2.8 ps.

| Largest step | Placement, wall time | Ten-cycle run, CPU | Time points | Largest difference |
|---|---|---|---|---|
| 2.8 ps | 211 s | 318 s | 17,930 | reference |
| 5 ps | 131 s | 190 s | 10,224 | 0.078 ps |
| 6 ps | 118 s | 177 s | 8,591 | 0.139 ps |
| 7 ps | 104 s | 153 s | 7,436 | 0.098 ps |
| 8 ps | 96 s | 138 s | 6,560 | 0.137 ps |
| 10 ps | 88 s | 128 s | 5,313 | 0.255 ps |

The bench takes 5 ps, the largest step at which every trial from there down stayed within 0.1 ps. At 7 ps it stayed within 0.098 ps, but 6 and 8 ps did not, so near 0.1 ps the difference is scatter rather than a trend. With the placement of the 10 ps run held for every step, 1.4 ps gave the errors of 2.8 ps to within 0.023 ps, so 2.8 ps is a sound reference. In those runs the first eight reference edges at 10 ps came 0.32 to 0.53 ps and the fb edges 0.52 to 0.72 ps later than at 2.8 ps. Most of that is a constant that the bench's own placement takes out, and a cubic fit of the crossings in place of the linear one left 0.36 to 0.37 ps and 0.53 to 0.63 ps. With the same placement and trtol left at 1 instead of restored to 7, the 10 ps run differed from 2.8 ps by up to 0.36 ps and a 20 ps run by up to 1.32 ps, so a tighter truncation check does not buy a longer step. The effect of the step beyond the first ten cycles was not measured.

## 5. CPU time

The table splits the CPU time of the tt runs of section 3.

| Part | Carrier-free cells, 5 ps | Carrier cells, 10 ps |
|---|---|---|
| oscillator fit | 75 s (2 runs) | about 175 s (2 runs) |
| DTC gain fit | about 56 s | about 365 s |
| placement (two runs) | 97 s | about 145 s |
| 40-cycle run | 608 s | 1010 s |
| bench | 836 s | 1688 s |

The new figures are from `deck_cpu.txt` of the run folder and the printed figures, with the DTC gain fit as the remainder, which also holds the Python start. The old figures come from the file times of a fully loaded machine, and the loop bench's presets were shortened after them (doc/notes/bench_time.md, section 8), which accounts for the drop of the DTC gain fit. The 40-cycle run takes 1.7 times the time points of the old run (35,201 against 20,216) at 17 ms a point against 50 ms. How much of that saving lies in the carrier cells' own evaluation and how much in their Newton iterations was not measured. The bench stays within the 15 CPU minutes aimed at, and within the 45 minutes that signoff/alloq.toml gives it.

## 6. Failures

**S1. Loop step.** The first settle deck kept the loop's 2.8 ps step. A hand run of its first-edge deck at tt (9.5 ns) took 146 s of CPU, of which 13 s was the operating point. The behavioural oscillator and dividers of that time saved little, because the pump, detector, DTC and code retimer hold most of the loop's transistors. The step went to 10 ps.

**S2. Slow corner under signoff.** The first slow run on the carrier cells (commit e16a329) stepped from band 5 through band 4 to band 3, with six oscillator runs, and signoff stopped it at its 30-minute time-out twelve minutes into the 40-cycle run. The bench now jumps to the band that puts 7.15 GHz nearest the window middle, which takes four oscillator runs at slow and at fast.

**S3. CPU time over the limit.** On the carrier cells the bench took 1688 s at tt, 1985 s at slow and about 2080 s at fast, so it ran as a separate sweep outside `signoff run`. The 40-cycle run alone took 1010 to 1184 s, and a 20 ps step did not lower it. The carrier-free cells of section 2 brought the bench to 836 s at tt with a finer step, and it joined signoff/alloq.toml.

**S4. Registers of the first carrier-free mmd.** The first mmd loaded next and launch by relaxation (15 ps time constant) over windows that its phase alone defined, and drew each edge as a ramp in phase on a B-source. In the known-answer deck the edges were exact at 5 ps steps but up to 0.88 ps off at 20 ps, where the step no longer resolved the 25 ps ramp, and at 50 ps and above the registers ended up to 0.45 cycles off their integers and the ratios went wrong. ngspice's truncation check did not shorten the step inside the windows. The edges and the load window are now one-shots, which held every edge within 5e-5 ps and every ratio up to 200 ps steps.

## 7. Agreement with the transistor loop

At tt the settle bench holds -4.3 to -8.9 ps over cycles 21 to 40. The transistor loop with the pump's balanced steering drivers and the faster DTC output stage held -6.1 to +0.1 ps at tt, and -10.5 to +7.6 ps with the rebuilt mmd (doc/notes/loop.md, sections 8 and 9), so the two benches agree within a few picoseconds. Both have the same pump, detector, DTC, retimer and reference buffer on transistors and the same filter. What the settle bench leaves out is the transistor oscillator's drift after start, the ripple and load that its varactors put on the varactor node, and the edges of the transistor mmd at the DTC input, whose delay differs by up to 0.65 ps between moduli (doc/notes/mmd.md, section 4). No run has yet split these, so the settle figure does not stand in for the transistor loop's figure at tt.
