# DTC design notes

## 1. Design

The DTC delays the rising edge of the divider output by a 10-bit code. The input passes three kit inverters to `drv`, which drives one charging inverter. Its PMOS charges the ramp node, which carries ten binary-weighted MIM capacitors. Each capacitor returns to ground through an NMOS switch whose gate follows its code bit, so a set bit adds its capacitor to the ramp. A kit inverter detects the ramp crossing, a kit mux selects between the ramp path and the input (`bypass`), and a kit inverter drives `out`. Only the rising edge of `in` is timed. The falling edge resets the ramp through the NMOS of the charging inverter.

The ramp rises on the timed edge. The bottom plate of a capacitor whose switch is open is then pushed up, so its switch stays off. The opposite polarity was tried first and failed (section 4).

The unit capacitor is a 1.14 um square cap_cmim (1.95 fF), and bit i is a rectangle of 2^i units. The switches are multiples of a 0.15 um unit device. The kit DRC allows a MIM side down to 1.14 um (rule Mim.a). Note that the 7 to 75 um range quoted for the MIM model applies to rfcmim, and that the cap_cmim model is an area term with a small perimeter term. The bank is about 2 pF in total.

The table gives the ports.

| Port | Direction | Function |
|---|---|---|
| in | input | divider output, rising edge timed |
| code9 ... code0 | input | delay code, binary, loaded between edges |
| bypass | input | high selects the input path and ignores the code |
| out | output | delayed rising edge to pfd.fb and code_retimer.dtcout |
| vdd, vss | supply | 1.2 V |

The input presents one sg13g2_inv_1 gate to the divider, and each code bit one sg13g2_inv_1 gate. The code must be stable before the next rising edge of `in`. The input must stay high for longer than the largest delay (826 ps at tt), because a falling input resets the ramp.

## 2. Testbench

The testbench (`benches/dtc.sp`) drives `in` at 250 MHz from a pulse source behind 200 Ohm and two kit inverters, high for 1.1 ns. The code bus comes from PWL sources through kit inverters, one code per reference cycle. A 64-code run takes 3.7 minutes at tt, so the full 1024-code sweep (about an hour) was not run, and the bench runs 64 codes: 0, 1023 and both codes around every carry of bit 5 and up (31 and 32, 63 and 64, and so on). The output is loaded by two sg13g2_dfrbp_1 clock pins and 3 fF. The sweep stops 1 ns after the bypass edge that it reads (266 ns). A second transient of 11 ns then holds code 512 and raises the supply of the converter, its input buffer, code drivers and loads by 1%, and the delay of its third edge gives the supply sensitivity. The deck writes `dtc_delays.txt` in its run folder, and `alloq/dtc_post.py` fits it. Both runs use reltol 1e-4 and a 10 ps maximum step. Earlier versions took the supply step from a second converter in the sweep, which nearly doubled the transistors of the 272 ns run. The bench now takes 129, 83 and 124 s of CPU at tt, slow and fast (`signoff sim signoff/alloq.toml dtc --corner CORNER --samples 0`), against 182, 176 and 230 s for the earlier deck on the same machine, and its delays moved by less than the 1 ps that the time grid allows (doc/notes/bench_time.md).

The fit is a least-squares line of delay against code over the swept codes. INL is the deviation from that line and DNL is taken over each step between swept codes.

## 3. Results

The table gives the figures of `signoff sim signoff/alloq.toml dtc` at each corner (schematic, 14 um charging PMOS). The slow-corner linearity is corrupted by the input pulse (D5).

| Figure | tt | fast | slow | Target |
|---|---|---|---|---|
| dtc_range_ps | 490.6 | 302.2 | 736.0 | 292 at every corner |
| dtc_lsb_ps | 0.477 | 0.294 | 0.723 | |
| dtc_inl_ps | 7.06 | 3.60 | 22.5 | 0.2 (tone budget) |
| dtc_dnl_lsb | 6.87 | 3.38 | 16.4 | monotonic |
| dtc_offset_ps | 335.6 | 240.9 | 471.7 | |
| dtc_bypass_ps | 211.7 | 152.9 | 297.3 | |
| dtc_gain_codes_per_ref | 8383 | 13618 | 5532 | |
| dtc_supply_sens_pct | -1.82 | -1.85 | -1.33 | |
| dtc_power_mw | 0.440 | 0.462 | 0.386 | 1 |
| dtc_monotonic | 0 | 0 | 0 | 1 |

Range and power meet their budgets at all three corners, and the fast corner sets the range. INL, DNL and monotonicity do not (section 4, D3). The supply sensitivity is 1.82% of the mid-code delay for a 1% supply step, because the whole mid-code path (588 ps of buffers and ramp at tt) scales with the supply. The loop presets its gain word from `dtc_gain_codes_per_ref` of the same corner.

## 4. Failures

**D1. Falling ramp turned the open switches on.** The first cut discharged the ramp through an NMOS on the rising input. A local run of the cell at tt gave 507, 642 and 907 ps at codes 0, 512 and 1023, so the second half of the range was twice the first. The bottom plates of open bits were pushed below ground and their switches conducted. The ramp now rises, which keeps those switches off.

**D2. Step noise from the time step.** With the default reltol and a 20 ps step the sweep showed steps from -2.5 to +3.5 ps between neighbouring codes (bench dtc, tt). The bench now sets reltol 1e-4 and a 10 ps maximum step.

**D3. Delay is concave in the ramp capacitance (open).** The bench at tt gives 6.0 ps of INL, and the carries of bit 9 (511 to 512) and bit 8 (767 to 768) step by -3.2 and -5.8 LSB, so the converter is not monotonic. Measured bit by bit with the 18 um PMOS (local run, tt), the delay per unit capacitor is 0.28 ps for bit 0, 0.47 to 0.48 ps for bits 4 to 7, and 0.44 ps for bit 9, and the sum of the single-bit steps exceeds the full-scale step by 35 ps. A sweep with an ideal capacitor on the ramp in place of the bank (0 to 2 pF, local run, tt) shows the same bow: 67 ps per 0.25 pF at the start and 46 ps at the end. The cause therefore lies in the charging path and the threshold stage, not in the bank. In the same sweep the ramp alone reaches 0.5 V at 148, 298 and 428 ps after the input edge for 0, 1 and 2 pF, so the ramp itself already bends, most at the low end, where `drv` is still falling when the ramp starts. A sg13g2_inv_4 in place of the inv_1 threshold inverter cut the residue of that sweep from 11.8 to 8.9 ps. The bits 0 to 3 also use single-finger switches, whose junction per unit differs from the multi-finger switches of the upper bits. Still to be tried: a constant-slope ramp (the threshold stage sees the same slope at every code), and equal-finger unit switches.

**D4. Range short at the fast corner.** With an 18 um charging PMOS the bench gave 388.1 ps at tt but 239.1 ps at fast, against 292 ps. The range shrinks by a factor of 1.62 from tt to fast. The PMOS was cut to 14 um, which gives 302.2 ps at fast (bench dtc, fast corner).

**D5. Longest delay exceeds the input pulse at the slow corner (open).** At the slow corner the bench gave 471.7 ps at code 0 and 736.0 ps of range, so the longest delay (about 1.21 ns) passes the 1.1 ns high time of the test input. The ramp of the top codes is then reset before it crosses, which is the likely cause of the 22.5 ps INL and 16.4 LSB DNL. The waveforms were not inspected. The divider output stays high for at least four input periods (1.12 ns at 3.575 GHz), so the DTC range must be narrowed at the slow corner (the tt to slow spread is 1.5) or the reset must wait for the delayed edge.

**D6. Slow output edge.** The output inv_4 after the kit mux gave fb a 48 ps rise (10 to 90%) in the loop, where ref rises in 27.5 ps (release run of attempt 3, tt). The detector turns an edge-rate difference into a phase offset (doc/notes/pfd.md), so the output stage is now three inverters (inv_2, inv_4, inv_8) after the mux. Into the PFD, a retimer input and a 10 fF wire estimate the rise fell from 63 to 33 ps, and the intrinsic delay grew by 36 ps (hand run, tt).
