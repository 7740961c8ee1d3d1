# DTC design notes

## 1. Design

The DTC delays the rising edge of the divider output by a 10-bit code. The input passes three kit inverters to `drv`, which drives one charging inverter. Its PMOS charges the ramp node, which carries ten binary-weighted MIM capacitors. Each capacitor returns to ground through an NMOS switch whose gate follows its code bit, so a set bit adds its capacitor to the ramp. A kit inverter detects the ramp crossing, a kit mux selects between the ramp path and the input (`bypass`), and a kit inverter drives `out`. Only the rising edge of `in` is timed. The falling edge resets the ramp through the NMOS of the charging inverter.

The ramp rises on the timed edge. The bottom plate of a capacitor whose switch is open is then pushed up, so its switch stays off. The opposite polarity was tried first and failed (section 4).

The unit capacitor is a 1.14 um square cap_cmim (1.95 fF), and bit i is a rectangle of 2^i units. The switches are multiples of a 0.15 um unit device. The kit DRC allows a MIM side down to 1.14 um (rule Mim.a). Note that the 7 to 75 um range quoted for the MIM model applies to rfcmim, and that the cap_cmim model is an area term with a small perimeter term. The bank is about 2 pF in total.

The table gives the ports.

| Port | Direction | Function |
|---|---|---|
| in | input | divider output, rising edge timed |
| code9 ... code0 | input | delay code, binary, loaded by the code retimer at the output edge |
| bypass | input | high selects the input path and ignores the code |
| out | output | delayed rising edge to pfd.fb and code_retimer.dtcout |
| vdd, vss | supply | 1.2 V |

The input presents one sg13g2_inv_1 gate to the divider, and each code bit one sg13g2_inv_1 gate. The code must be stable before the next rising edge of `in`. The code retimer changes it at the output edge, while the ramp is still high, and the switches of the bits that change then move their bottom plates with the ramp at the rail (section 3). The input must stay high for longer than the largest delay (862 ps at tt, 1148 ps at slow), because a falling input resets the ramp.

## 2. Testbench

The testbench (`benches/dtc.sp`, written by `benches/dtc_gen.py`) drives `in` at 250 MHz from a pulse source behind 200 Ohm and two kit inverters, high for 1.5 ns. The output is loaded by two sg13g2_dfrbp_1 clock pins and 10 fF. Each code bit comes from a PWL source through a kit inverter, and every code is loaded 1.35 ns after the input edge of the cycle before its own, after that cycle's output edge at every corner and while the input is still high, as the code retimer loads it.

The main run has 100 cycles: a start cycle, the 64 codes of the channel P = 14 + 1/64 in the order its residues come (round(k K / (64 P)) for k = 0 to 63, with K = 11000 from a tt run), both sides of every carry of bits 6 to 9, code 1023, and the mid code after code 0 and after code 1023. One more cycle runs in bypass. Three short runs of 25.5 ns then run the same code sequence at the nominal supply, at 1.01 vdd and 10 K above the corner temperature (`option temp`), and their edges 4, 5 and 6 carry codes 512, 0 and 1023. Both runs use reltol 1e-4 and a 10 ps maximum step. The deck writes the high time of the input beside each delay, and `alloq/dtc_post.py` fails any output edge that is missing or that did not come while the input was high.

The table defines the printed figures.

| Figure | Definition |
|---|---|
| dtc_range_ps | delay of code 1023 less that of code 0 |
| dtc_lsb_ps, dtc_offset_ps | slope and code-0 delay of the least-squares line over every swept code (a code swept twice is averaged) |
| dtc_gain_codes_per_ref | 4000 ps over dtc_lsb_ps |
| dtc_inl_ps, inl_pp_ps | largest deviation from that line, and its peak to peak |
| inl_tone_ps | the INL interpolated at round(k K / (64 P)) for P = 14 + 1/64 and K = dtc_gain_codes_per_ref, less a least-squares line in code (which the gain calibration removes), and the amplitude of its first harmonic over the 64 cycles |
| channel_tone_ps, channel_tone_bow_ps | the delays of the 64 channel cycles, in residue order (r = k/64), less a least-squares fit on 1 and r, or on 1, r and 4 r (1 - r), and the amplitude of the first harmonic of what is left. The second is what the logic's gain and bow words leave |
| dtc_dnl_lsb | largest DNL over the steps between neighbouring swept codes |
| dtc_monotonic | 1 when every step between swept codes is positive |
| dtc_memory_ps | delay of code 512 after code 1023 less its delay after code 0 |
| dtc_supply_sens_pct | change of the code-512 delay for a 1 % higher supply, in % |
| dtc_gain_drift_ppm_per_k | change of the gain (full scale of the short runs) for 10 K, per kelvin |
| dtc_bypass_ps, dtc_power_mw | delay in bypass, and mean supply power over the main run |

A sine of amplitude A in the INL along the residue gives A (1 - 6/pi^2) after the line is removed, which tests/test_dtc_post.py checks as a known answer.

The bench takes 158, 157 and 168 s of CPU at tt, slow and fast, against 83 to 129 s for the earlier bench, because its main run has 100 cycles and it adds the three short runs.

## 3. Results

The table gives the figures of `signoff sim signoff/alloq.toml dtc --corner CORNER --samples 0` at each corner (schematic, 14 um charging PMOS), with the codes changed at the output edge as the code retimer changes them. The two channel tones come from later runs of the same bench on the same cell, whose other figures were the same.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| dtc_range_ps | 481.83 | 614.27 | 301.94 | at least 292 |
| dtc_offset_ps | 380.87 | 533.63 | 273.86 | under 200 at slow |
| dtc_lsb_ps | 0.47565 | 0.66222 | 0.2948 | |
| dtc_gain_codes_per_ref | 8409.5 | 6040.2 | 13568 | 4096 to 16384 (logic) |
| inl_tone_ps | 2.0571 | 2.2868 | 1.773 | at most 0.2 |
| inl_pp_ps | 16.433 | 123.36 | 5.2336 | about 0.5 |
| channel_tone_ps | 2.7068 | 14.266 | 1.3596 | |
| channel_tone_bow_ps | 0.23800 | 2.5458 | 0.20529 | at most 0.2 with the bow term |
| dtc_inl_ps | 12.545 | 96.865 | 3.6036 | |
| dtc_dnl_lsb | 15.086 | 43.886 | 5.4098 | |
| dtc_monotonic | 0 | 0 | 0 | 1 |
| dtc_memory_ps | -6 | -37.5 | -0.9 | |
| dtc_supply_sens_pct | -1.9837 | -2.0032 | -1.8811 | |
| dtc_gain_drift_ppm_per_k | -340.2 | 243.58 | -615.94 | |
| dtc_bypass_ps | 258.7 | 361.3 | 186.9 | |
| dtc_power_mw | 0.44071 | 0.40182 | 0.46299 | 1 |

Range and power meet their budgets at every corner, and the fast corner sets the range. The rows `dtc_inl_tone` (at most 0.2 ps) and `dtc_monotonic` (the delay rises with every code) judge the tone and the monotonicity at every corner, and both miss (signoff/pending). The INL tone misses 0.2 ps by a factor of 9 to 11, and the intrinsic delay misses 200 ps at slow (F5, which stays open). With the code changed at the output edge the slow corner is far worse than the earlier bench showed, which changed the code while the input was low: 123 ps of INL peak to peak and 37.5 ps of memory, against 22.5 ps of INL then. A bit that turns off while the ramp is at the rail leaves its bottom plate at ground, and the falling ramp then pulls that plate below ground, so its switch conducts until the plate recovers (the polarity problem of D1, now from the code change). The mid-code delay moves by about 2 % for 1 % of supply, because the whole mid-code path scales with it. The gain drift was taken from the 10 K step of one run and changes sign between the corners. These figures were not examined further. The loop presets its gain word from its own DTC runs at the corner, and the model bench takes the DTC from its own sweep, which still changes the code while the input is low.

With the gain and bow words of the logic the tone along the channel's own sequence falls to 0.24 ps at tt and 0.21 ps at fast, about the 0.2 ps that the spur budget gives the INL. At slow it stays at 2.5 ps. The sequence was written for K = 11000 from a tt run, so at slow it reaches code 773, where the slow cell's K of about 6040 reaches only code 440 in any channel, and the slow cell's top codes carry the memory and the carry steps of the table above. The model's spur sweep, which takes its INL from every 32nd code, meets -40 dBc at every corner with the bow term (doc/notes/model.md, M1). A channel sequence at each corner's own K is not yet in the bench.

## 4. Failures

**D1. Falling ramp turned the open switches on.** The first cut discharged the ramp through an NMOS on the rising input. A local run of the cell at tt gave 507, 642 and 907 ps at codes 0, 512 and 1023, so the second half of the range was twice the first. The bottom plates of open bits were pushed below ground and their switches conducted. The ramp now rises, which keeps those switches off.

**D2. Step noise from the time step.** With the default reltol and a 20 ps step the sweep showed steps from -2.5 to +3.5 ps between neighbouring codes (bench dtc, tt). The bench now sets reltol 1e-4 and a 10 ps maximum step.

**D3. Delay is concave in the ramp capacitance (open).** The bench at tt gives 6.0 ps of INL, and the carries of bit 9 (511 to 512) and bit 8 (767 to 768) step by -3.2 and -5.8 LSB, so the converter is not monotonic. Measured bit by bit with the 18 um PMOS (local run, tt), the delay per unit capacitor is 0.28 ps for bit 0, 0.47 to 0.48 ps for bits 4 to 7, and 0.44 ps for bit 9, and the sum of the single-bit steps exceeds the full-scale step by 35 ps. A sweep with an ideal capacitor on the ramp in place of the bank (0 to 2 pF, local run, tt) shows the same bow: 67 ps per 0.25 pF at the start and 46 ps at the end. The cause therefore lies in the charging path and the threshold stage, not in the bank. In the same sweep the ramp alone reaches 0.5 V at 148, 298 and 428 ps after the input edge for 0, 1 and 2 pF, so the ramp itself already bends, most at the low end, where `drv` is still falling when the ramp starts. A sg13g2_inv_4 in place of the inv_1 threshold inverter cut the residue of that sweep from 11.8 to 8.9 ps. The bits 0 to 3 also use single-finger switches, whose junction per unit differs from the multi-finger switches of the upper bits. Still to be tried: a constant-slope ramp (the threshold stage sees the same slope at every code), and equal-finger unit switches.

**D4. Range short at the fast corner.** With an 18 um charging PMOS the bench gave 388.1 ps at tt but 239.1 ps at fast, against 292 ps. The range shrinks by a factor of 1.62 from tt to fast. The PMOS was cut to 14 um, which gives 302.2 ps at fast (bench dtc, fast corner).

**D5. Longest delay exceeds the input pulse at the slow corner (open).** At the slow corner the bench gave 471.7 ps at code 0 and 736.0 ps of range, so the longest delay (about 1.21 ns) passes the 1.1 ns high time of the test input. The ramp of the top codes is then reset before it crosses, which is the likely cause of the 22.5 ps INL and 16.4 LSB DNL. The waveforms were not inspected. The divider output stays high for at least four input periods (1.12 ns at 3.575 GHz), so the DTC range must be narrowed at the slow corner (the tt to slow spread is 1.5) or the reset must wait for the delayed edge.

**D6. Slow output edge.** The output inv_4 after the kit mux gave fb a 48 ps rise (10 to 90%) in the loop, where ref rises in 27.5 ps (release run of attempt 3, tt). The detector turns an edge-rate difference into a phase offset (doc/notes/pfd.md), so the output stage is now three inverters (inv_2, inv_4, inv_8) after the mux. Into the PFD, a retimer input and a 10 fF wire estimate the rise fell from 63 to 33 ps, and the intrinsic delay grew by 36 ps (hand run, tt).

**D7. Constant-slope converter not kept (three attempts).** A constant-slope converter after Ru and others, "A high-linearity digital-to-time converter technique: constant-slope charging" (IEEE JSSC 2015), was built and measured at every corner (section 5), with its failures D8 to D12 below. Its INL was a compression of the low codes rather than a bow, 5.5 ps of INL tone at tt against 2.1 ps for the variable-slope converter, and with it the model lost the lock_time and dtc_gain rows that the variable-slope converter meets, so the variable-slope converter of section 1 was restored. The whole transistor loop at tt with this converter, the retimer's word register and the rebuilt converter of the divider chain (`signoff sim signoff/alloq.toml loop --corner tt` on a copy of commit e9bae7f) held 14.6 ps over the last 20 of 40 cycles, with `step_error_pct` 13.45 % and K = 10816, and its 40-cycle run took 2960 s of CPU, because the converter holds a latch, a gate and a driver for each bit. A first cut of it charged the ramp with a cascoded PMOS source into a rising ramp. Its threshold stage tripped at 0.8 V and the input to output delay was about 470 ps at code 0 at tt (hand run, scratch deck), because three stages drove the steering switch and four followed the threshold. The ramp was turned round to an NMOS sink, which needs two stages to the switch and three after the threshold.

**D8. Bridge node below ground.** With an NMOS reset on the bridge node, code 1 gave a lower start than code 0 and code 512 started 8.4 mV above code 511 against 0.6 mV expected (hand run, tt). The LSB bits pull the bridge node 0.46 V below ground, and the reset NMOS conducted there. The bridge node is now reset to `vf` through a PMOS, so it stays between ground and `vf`.

**D9. Supply filter with memory.** With 250 Ohm and 5.4 pF on `vf` the ramp was reset only to 0.98 V in a 0.35 ns pulse and code 1023 took 773 ps after code 0 and 610 ps after code 1023 (hand run, tt). The reset pulse was lengthened to about 0.7 ns with a wider reset switch, and the filter resistor cut to 25 Ohm, because the DAC draws a code-dependent charge from `vf` at every reset.

**D10. Bias kicked by the sink's drain.** After the crossing the ramp ran on to ground, the sink left saturation for the rest of the high time and its drain swing kicked the master's gate through the overlap capacitance. The amplifier recovers in about 10 ns, so code 1023 took 5 ps longer after code 1023 than after code 0 (hand run, tt). A stop switch now opens once `out` has risen and the dump switch takes the current, and the master's gate has 2.4 pF. The same pair of edges then differed by 0.4 ps.

**D11. Intrinsic delay and INL at the low codes (open, three attempts).** The design of section 5 is the first attempt. It gives 269 ps from `in` to `out` at code 0 at tt, against 200 ps at slow, and its slope runs from 0.18 ps a code near code 0 to 0.40 ps a code at full scale, which is a 5.5 ps INL tone (section 3). At the low codes the ramp starts within 0.1 V of the sink's common node, which the dump switch holds at 0.47 V, so the ramp switch carries little current until the dump switch turns off one gate later, and that wait shrinks as the start voltage rises. Of the 269 ps, the two input stages take 74 ps, the ramp switch and the wait 76 ps, the ramp to the trip 44 ps, and the threshold and output stages 76 ps (hand run, tt). In the second attempt (hand run, tt) the cascode was removed and the steering switches were driven from the cascode level (0.87 V), so that they act as cascodes and hold the common node at 0.25 V in both states, and the trip was raised to 0.50 V. The slope near code 0 came to 0.38 to 0.47 ps a code, but the switch driver, whose PMOS runs from 0.87 V, turned the ramp on 100 ps after `inb`, and code 0 took 375 ps. In the third attempt (hand run, tt) a 16 um driver PMOS gave 391 ps at code 0 and 0.55 to 0.63 ps a code at the low codes against 0.42 ps on average, so the low end expanded instead. The design was left at the first attempt. A start voltage well above the common node at every code, with the steering switches as cascodes driven from a stiff cascode level, is still to be tried, and the fallback is a bow term in the code fitted by the same sign-sign LMS.

**D12. The first bench run applied no code.** Each bit was formed by a B source that selected between the sweep and the short-run sequences, and every delay came out as that of code 0. Each bit is now two PWL sources in series, one of them at zero in each run.

## 5. Constant-slope attempt

This converter was built, measured and not kept (D7). Its netlist is in the history of netlists/dtc.sp.

The DTC delays the rising edge of the divider output by a 10-bit code with a constant-slope ramp, after Ru and others, "A high-linearity digital-to-time converter technique: constant-slope charging" (IEEE JSSC 2015). The ramp node carries a capacitor DAC and a fixed capacitor. While the input is low, the node is reset to the filtered supply `vf` and the DAC then lowers it to a start voltage set by the code. On the rising input edge one fixed NMOS current discharges the node, and a threshold stage fires when it crosses its trip (about 0.40 V at tt). Every code sees the same slope at the threshold stage, so the stage adds the same delay to every code. A higher code pulls fewer bottom plates down, starts the ramp higher and gives a longer delay.

The DAC has six binary MSBs on the ramp node and four binary LSBs behind a one-unit bridge capacitor. Without a termination capacitor the LSB side holds 15 units, so one LSB is exactly 1/16 of a unit. Every capacitor is built of 1.14 um square cap_cmim units (1.95 fF, Mim.a minimum) repeated with m, so the ratios do not depend on the perimeter term of the model. Each bottom plate has its own driver on `vf`, scaled with its capacitor (0.3 um NMOS and 0.6 um PMOS a unit), so every plate settles with the same time constant of about 5 ps.

The ramp current is a mirror of a master NMOS whose current an amplifier holds at (vf - vf/2) / 15 kOhm, as in the charge pump's reference. The start voltage, the trip of the threshold stage and the ramp current all scale with `vf`, so codes a reference period depend on R C and on ratios. A switched-capacitor reference would make them a capacitor ratio alone, but it needs a reference clock, and the cell has no clock pin, so the supply fraction across rppd was chosen. `vf` comes from `vdd` through about 25 Ohm of rppd with 9.6 pF of MIM. The filter is only a decoupling filter (6.6 GHz corner), because a slower `vf` carried the DAC charge of one code into the next edge (D9).

The sink is cascoded and steered. While the input is low the current flows through a dump switch to `vdd`. The rising input turns the ramp switch on through `inb` and `ina` (two kit inverters), and the dump switch off one gate later. Once `out` has risen, a stop switch in series with the ramp switch opens and the dump switch takes the current again, so the sink stays saturated and the ramp stops near 0.3 V at every code. This keeps the master's gate free of a code-dependent kick (D10).

The falling input started a reset pulse of about 0.7 ns (two kit delay cells). The pulse opens the code latches, pulls every bottom plate to `vf` and resets the ramp node and the bridge node to `vf` through PMOS switches. When the pulse ends, the latches hold, and two gates later the bits at 0 pull their bottom plates to ground. The code may therefore change at any time while the input is high, and the code retimer loads it just after the output edge. `bypass` forces code 0 at the next reset and keeps no gate in the timed path.

The threshold stage has a PMOS header that is on only while the input is high, so the stage draws no current while the ramp waits at its start. It drives a custom inverter skewed to a low trip, a kit inv_8 drives `out`, and an inv_1 from `out` drives the stop switch.

The table gives the ports.

| Port | Direction | Function |
|---|---|---|
| in | input | divider output, rising edge timed, one sg13g2_inv_1 gate |
| code9 ... code0 | input | delay code, binary, one sg13g2_inv_1 gate each, latched while `in` is low |
| bypass | input | high forces code 0 from the next falling edge of `in` |
| out | output | delayed rising edge to pfd.fb and code_retimer.dtcout |
| vdd, vss | supply | 1.2 V |

The input must stay high for longer than the delay of code 1023 (about 0.9 ns at slow), and low for at least 1.6 ns, which the reset pulse and the DAC need. The divider output is high for about five oscillator periods (1.4 ns at 3.575 GHz) and low for the rest of the reference period.

The table gives the figures of the constant-slope converter from `signoff sim signoff/alloq.toml dtc --corner CORNER --samples 0` at each corner (schematic), with the input high for 1.4 ns and the code changed 1.2 ns after the edge. The runs took about 450 s (tt), 510 s (slow) and 480 s (fast) of CPU, against 83 to 129 s for the bench of the earlier converter, because the cell holds a latch, a gate and a driver for each bit and the sweep has 100 cycles.

| Figure | tt | slow | fast | Target |
|---|---|---|---|---|
| dtc_range_ps | 382.08 | 497.44 | 302.9 | at least 292 |
| dtc_offset_ps | 269.32 | 368.96 | 198.6 | under 200 at slow |
| dtc_lsb_ps | 0.38329 | 0.49736 | 0.30411 |  |
| dtc_gain_codes_per_ref | 10436 | 8042.5 | 13153 | 4096 to 16384 (logic) |
| inl_tone_ps | 5.5223 | 6.5671 | 4.1615 | at most 0.2 |
| inl_pp_ps | 21.828 | 25.628 | 17.219 | about 0.5 |
| dtc_inl_ps | 16.955 | 19.503 | 13.511 |  |
| dtc_dnl_lsb | 0.8263 | 0.40744 | 1 |  |
| dtc_monotonic | 1 | 1 | 0 | 1 |
| dtc_memory_ps | 0.5 | 0.2 | 0.6 |  |
| dtc_supply_sens_pct | -1.405 | -1.6918 | -1.2476 |  |
| dtc_gain_drift_ppm_per_k | 262.42 | 217.37 | 268.68 |  |
| dtc_bypass_ps | 269.1 | 368.7 | 198.4 |  |
| dtc_power_mw | 0.87566 | 0.70475 | 1.0753 | about 2 or less |

The range meets 292 ps at every corner, and the fast corner sets it. The power stays near 1 mW. The gain word stays inside the 4096 to 16384 codes of the logic at every corner. The memory of the last edge is about 0.5 ps, against 33 ps for the earlier converter, and the full scale moves by 0.46 % for 1 % of supply at tt (codes 0 and 1023 of the short runs), so the ramp itself follows the supply fraction. The intrinsic delay moves by 2.0 % for 1 % of supply, because the input stages, the steering switch and the output stages are gates on the supply, and that gives the mid-code figure of the table. The gain moves by 262 ppm a kelvin at tt, which is near the temperature coefficient of rppd with a fixed ratio.

The INL tone misses 0.2 ps by a factor of about 25 and the intrinsic delay misses 200 ps (section 4, D11). The INL is a compression of the low codes, not a bow: the slope rises from 0.18 ps a code at code 0 to 0.40 ps a code above code 500 at tt. At fast the step from code 63 to code 64 is 0.00 ps, so the sweep is not monotonic there. The rise time of `out` into the detector, a retimer clock pin and 10 fF is 34 ps (hand run, tt).

The table gives the DTC rows of the model bench with this converter (`signoff sim signoff/alloq.toml model --corner CORNER --samples 0`, model fitted to block decks of the same corner, 328, 340 and 316 s of CPU at tt, slow and fast). With the earlier converter the same rows gave -25.9, -27.1 and -28.8 dBc, 14.2 to 25.2, 14.2 to 16.6 and 14.3 to 16.1 us, and 0.89, 0.96 and 1.36 %.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| frac_spur_dbc | -16.86 | -14.91 | -19.22 | -40 |
| lock_time_us, four channels | 14.2 to 16.0 | not printed, P = 14 + 1/64 did not lock in 60 us (K 8686) | 14.3 to 33.4 | 30 |
| dtc_gain_error_pct, worst channel | 4.20 | not printed | 3.06 | 2 |
| dtc_range_ps | 382.1 | 498.1 | 302.4 | 292 |

The compression of the low codes is worse for the spur and the calibration than the bow of the earlier converter, so the constant-slope converter in this form loses the lock_time and dtc_gain rows that the earlier converter met. Those model runs took every 32nd code up to 1023 and a start period in the model's DTC sweep, and changed the code 1.2 ns after an edge.
