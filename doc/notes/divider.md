# Divider chain

## 1. Design

The quadrature divider (`quad_divider`) is a CML master-slave divide-by-2. Each latch has a clocked track pair and a clocked cross-coupled hold pair on rppd loads, with a tail mirrored from the 100 uA that `ibias` sinks into a diode-connected NMOS. The master is transparent while `clkp` is high and gives I, and the slave is transparent while `clkn` is high and gives Q. The clock pair is AC-coupled to the oscillator drains through 12 um square MIM caps (about 220 fF), and 5.3 kOhm rppd resistors bias the clock gates at 0.83 vdd, which a resistor divider inside the cell sets.

Each lane buffer (`lane_buffer`) holds two CML stages, one for I and one for Q, with 300 Ohm rppd loads and tails mirrored from its own `ibias`. The input pairs are kept small (12 um) because four lanes load the divider outputs. Each pair gate is AC-coupled to its divider output through a 10 um square MIM cap (about 150 fF) and biased from its own drain through a 10 kOhm rppd, which puts the gates at 0.90 V at tt. The coupling blocks the divider's output offset, and the drain feedback divides the pair's own offset by 1 + gm R, because duty over mismatch was out of range with the pairs DC-coupled (section 5).

The converter (`cml_to_cmos`) has a resistor-loaded NMOS pair, which keeps the divider load symmetric, followed by a differential to single-ended amplifier with a PMOS mirror load. The amplifier is AC-coupled into an inverter whose gate is biased at its own threshold by a diode-connected replica, and a kit `sg13g2_inv_2` drives the output. The converter takes its bias from a local rppd reference and has no `ibias` pin. One converter on I drives the mmd clock, and an identical one on Q is a dummy load. A rebuilt converter with two self-biased, AC-coupled inverters held its duty over mismatch at slow but stalled the mmd at the start of the loop at slow, and was not kept (section 6, item 12).

## 2. Ports

The port order of each cell is fixed by the architecture. The table lists the ports and the levels seen at the typical corner.

| Cell | Port | Direction | Function |
|---|---|---|---|
| quad_divider | clkp, clkn | in | Oscillator drains, AC-coupled inside the cell |
| quad_divider | ip, in, qp, qn | out | I and Q, CML, common mode 0.90 V at balance |
| quad_divider | ibias | in | Sinks 100 uA, sits at 0.48 V |
| lane_buffer | ip, in, qp, qn | in | From the divider outputs |
| lane_buffer | oip, oin, oqp, oqn | out | Lane clocks, CML, 100 fF each placed at the level above |
| lane_buffer | ibias | in | Sinks 100 uA, sits at 0.48 V |
| cml_to_cmos | inp, inn | in | One divider phase pair |
| cml_to_cmos | out | out | Rail-to-rail clock for the mmd |

The loads that these cells present to their neighbours are given below. They are small-signal values from an AC analysis at the typical operating point. The lane buffer figures come from a hand AC run of one lane buffer with 100 fF on each output and its inputs at 0.9 V, not part of any bench.

| Load | Value |
|---|---|
| quad_divider clock input at 7.15 GHz, differential | 40 Ohm in series with 31 fF (about 13 kOhm in parallel with 31 fF) |
| lane_buffer input at 3.5 GHz, one pin | 17.3 fF in parallel with 5.5 kOhm (19.8 fF and 19 kOhm DC-coupled) |
| cml_to_cmos input at 3.5 GHz, one pin | 5.4 fF (hand AC run, inputs at 0.85 V) |

## 3. Bench

The `divider` bench drives the divider from a sine pair about vdd, 0.5 V peak on each drain (1 V peak differential), each side behind 100 Ohm. The divider drives four lane buffers with a 100 fF `cap_cmim` on every output and both converters. Each converter is loaded by a copy of the mmd clock input buffer (`sg13g2_inv_2` into `sg13g2_inv_4`). Every block has its own supply, so power is read per block. A fixed current source stands in for each bias output.

The nominal run is at 7.15 GHz for 11 ns. Figures are taken from 7 ns on, because the I/Q phase drifts for about 6 ns while the bias and coupling nodes settle. Two shorter runs at 6.55 and 7.47 GHz check division. A run passes (`div_ok_low`, `div_ok_high` = 1) when the rising edges of the divided clock after 2 ns number within one of the expected count, the measured frequency is within 0.5% of half the input and the differential swing exceeds 0.2 V peak to peak.

Four more runs of 16 ns hold the converter to its duty over the drive range. The oscillator gives 0.47 to 1.43 V peak differential over the bands and the corners (0.47 V is the smallest swing of the vco bench at slow), so each drain is driven at 0.235 and at 0.715 V peak, at 6.85 and 7.15 GHz, at every corner. The smallest drive that reaches the converter is then the divider output at slow with 0.235 V on each drain at 7.15 GHz, and the largest is the divider output at fast with 0.715 V at 6.85 GHz. Running both drive ends at every corner brackets these two. The duty is taken over twelve periods from 12 ns on, with a resolution of one 2.5 ps time step (about 0.075 %), because the converter settles within 1 % of its final duty about 7.6 ns after the start at slow (section 4). The divider bench has no 8.6 GHz input, so the 4.3 GHz clock of the mmd bench is not covered here.

The printed figures are defined in the table.

| Figure | Definition |
|---|---|
| div_freq_ghz | Divider output frequency over ten periods |
| quad_error_deg | Mean I to Q phase at lane 0 from rising zero crossings of the differential outputs, distance from 90 or 270 degrees, over eight cycles |
| duty_pct | Duty cycle of the differential I and Q at lane 0, the one further from 50% |
| lane_swing_v | Differential peak swing at lane 0, the smaller of I and Q |
| cmos_duty_pct | Time above vdd/2 of the I converter output over twelve periods |
| cmos_high_v, cmos_low_v | Highest and lowest I converter output |
| cmos_duty_min_pct, cmos_duty_max_pct | Least and largest time above vdd/2 of the I converter output over the four drive-range runs |
| div_swing_min_v, div_swing_max_v | Least and largest differential peak of the divider I output over the four drive-range runs |
| quad_power_mw, lane_power_mw, c2c_power_mw | Supply power of the divider, one lane buffer and one converter, without the 100 uA bias currents |

## 4. Results

The figures below come from `signoff sim signoff/alloq.toml divider --corner CORNER` on the schematics, the converter rows with the replica-biased converter of section 1 and the CPU time, which is that of the whole command, with the rebuilt converter of section 6, item 12.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| div_freq_ghz | 3.575 | 3.575 | 3.575 | |
| quad_error_deg | 0.0004 | 0.071 | 0.021 | 2.5 |
| duty_pct | 49.99 | 50.03 | 49.99 | 48 to 52 |
| lane_swing_v | 0.368 | 0.249 | 0.400 | |
| cmos_duty_pct | 49.89 | 50.97 | 49.81 | |
| cmos_duty_min_pct | 49.72 | 50.75 | 49.63 | 45 |
| cmos_duty_max_pct | 49.93 | 51.15 | 49.89 | 55 |
| div_swing_min_v | 0.274 | 0.180 | 0.290 | |
| div_swing_max_v | 0.380 | 0.315 | 0.390 | |
| cmos_high_v | 1.245 | 1.131 | 1.307 | |
| cmos_low_v | -0.035 | -0.007 | -0.034 | |
| quad_power_mw | 5.20 | 4.29 | 5.92 | 6 |
| lane_power_mw | 4.81 | 3.74 | 5.69 | 6 |
| c2c_power_mw | 0.71 | 0.51 | 0.97 | 1 |
| div_ok_low, div_ok_high | 1, 1 | 1, 1 | 1, 1 | 1 |
| CPU time of the bench (s) | 87.1 | 86.2 | 95.2 | |

The four drive-range runs gave the rebuilt converter of section 6, item 12, the duty in the table below (percent, I output). The replica-biased converter of section 1 gives 49.72 to 49.93, 50.75 to 51.15 and 49.63 to 49.89 % over the same runs at tt, slow and fast.

| Drain swing, input | tt | slow | fast |
|---|---|---|---|
| 0.235 V, 6.85 GHz | 50.61 | 50.50 | 50.96 |
| 0.235 V, 7.15 GHz | 50.45 | 50.71 | 50.78 |
| 0.715 V, 6.85 GHz | 50.57 | 50.46 | 50.93 |
| 0.715 V, 7.15 GHz | 50.41 | 50.41 | 50.89 |

The AC-coupled lane buffers lower the lane swing by about 18 % at every corner, against 0.446, 0.300 and 0.496 V with the pairs DC-coupled, because the coupling cap and the gate divide the input and the feedback resistor returns a little of the output. The small-signal gain of one lane at 3.5 GHz fell from 1.32 to 1.13 in the AC run of section 2.

The paragraphs below describe the rebuilt converter. It holds no feedback loop apart from the two self-bias resistors. Hand runs of the bench chain (divider, four lane buffers, both converters and their loads, 14 ns, not part of the bench) gave the time after the start kick from which every period of the converter output stays within 1 % of its final duty: 7.3 ns at slow with the smallest drive at 7.15 GHz, 4.2 ns at fast with the largest drive at 7.15 GHz and 5.3 ns at tt with the smallest drive at 7.15 GHz. The six mismatch seeds below took at most 7.6 ns. With the drain swing ramped from zero to 0.235 V over 10 ns at slow, as when the oscillator starts, the duty ran from 60 % at 11 ns down to within 1 % of its final 50.78 % at 16.3 ns (30 ns hand run). Before the oscillator runs, the output rests near mid-supply, as it did with the replica bias.

The converter's duty over mismatch was checked by hand at the corner where it is most sensitive. The same chain ran at slow with the kit's mismatch libraries (`mos_ss_mismatch`, seeds 1 to 6), the smallest drive and 7.15 GHz, for 14 ns. The I and Q converters together gave 12 values from 49.3 to 52.8 %, against 22.1 to 66.1 % with the replica-biased converter (section 6, item 11). The same six seeds with the tt and ff mismatch libraries gave 50.03 to 51.02 % at tt and 50.50 to 51.19 % at fast (12 ns runs). These runs are not part of any bench.

The mmd was clocked by the converter in a hand run of the mmd bench deck at slow, with the converter driven by a 0.18 V peak differential sine through 300 Ohm on each side in place of the bench's clock source and buffers. The `clk` pin was 50.72 % high at 3.575 GHz, and the mmd divided by 13, 14 and 15 with no switch errors and a modulus spread of 0.11 ps (342 CPU seconds). At 4.3 GHz the pin was 55.8 % high and the mmd gave no output. The oscillator does not reach the 8.6 GHz that this needs, so the converter never clocks the mmd there, but the run shows that the mmd's 4.3 GHz row holds only with the bench's own clock (doc/notes/mmd.md, F9).

The divider is now drawn, and the bench simulates its extraction (doc/notes/layout.md). The table gives the figures that moved, from `signoff sim signoff/alloq.toml divider --corner CORNER` with the extracted divider. Division at 6.55 and 7.47 GHz and the other rows hold at every corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| lane_swing_v | 0.343 | 0.208 | 0.381 |
| div_swing_min_v, div_swing_max_v | 0.249, 0.354 | 0.123, 0.278 | 0.273, 0.370 |
| cmos_duty_min_pct, cmos_duty_max_pct | 49.61, 49.96 | 50.37, 51.19 | 49.74, 49.86 |
| quad_power_mw | 5.30 | 4.38 | 6.02 |
| CPU time of the bench (s) | 150 | 120 | 127 |

The divider's own output swing falls most at slow with the least drive (0.123 V against 0.180 V on the schematic), where the wiring of the drawn cell is felt most (doc/notes/layout.md, section 6).

## 5. Mismatch

The quadrature and duty rows over mismatch are judged by the `quadrature` bench (doc/notes/quadrature.md) at the lane outputs, over 30 samples at tt. An earlier mismatch run of ten samples of the divider bench at tt gave 0.16 to 2.99 degrees. That bench takes the I to Q spacing from rising edges only, so its figure holds the duty error of both phases as well. The quadrature bench separates the two, and with the lane buffer pairs DC-coupled its 30-sample run gave a quadrature error of 0.09 to 0.61 degrees, within the limit, and a duty cycle of 47.66 to 51.85 %, with two samples (seeds 17 and 21) below 48 %.

The share of each group was found with short decks. Each ran the quadrature bench deck at 7.0 GHz alone, with the mismatch of every other group switched off by the kit parameter `mm_ok=0`, on six of the seven seeds whose duty lay more than 1.7 % from 50 % in that run (6, 10, 15, 17, 21 and 25). The table gives the rms and the largest duty error (duty less 50 %) over the eight lane phases and six seeds, and the same for the quadrature error over the four lanes.

| Mismatch on | Duty error rms (%) | Largest (%) | Quadrature error rms (deg) | Largest (deg) |
|---|---|---|---|---|
| every cell | 0.97 | 2.24 | 0.24 | 0.61 |
| quad_divider | 0.45 | 0.90 | 0.30 | 0.59 |
| quad_divider transistors | 0.44 | 0.90 | 0.25 | 0.41 |
| quad_divider resistors and caps | 0.19 | 0.35 | 0.04 | 0.09 |
| lane_buffer | 0.58 | 1.23 | 0.09 | 0.20 |
| lane_buffer transistors | 0.43 | 1.28 | 0.06 | 0.13 |
| lane_buffer resistors and caps | 0.11 | 0.26 | 0.10 | 0.31 |
| bias | 0.04 | 0.04 | 0.03 | 0.04 |
| cml_to_cmos | 0.04 | 0.04 | 0.03 | 0.05 |

The divider's share is the same in all four lanes, an offset at its outputs, while the lane share differs from lane to lane. The lane input pair (12 um by 0.13 um) has a threshold offset of 4.4 mV at one sigma from the kit's area term, and the kit's length term (2 nm at one sigma on each device, whatever its area) adds about 1.5 % of current mismatch on each device at 0.13 um before any threshold roll-off. Larger or longer pairs were not tried, because they load the divider, and 16 um pairs already stopped the converter at 7.47 GHz at the slow corner with 0.8 V drive (noted in the lane_buffer netlist). The repair therefore AC-couples each lane pair and biases each gate from its own drain. The coupling blocks the divider's output offset, and the drain feedback divides the pair offset by 1 + gm R, about 2.7 from the gm/ID of 5.8 /V at 1 mA a side.

The attempts are listed in order. Each used the same six seeds unless stated.

| Attempt | Change | Result |
|---|---|---|
| 1 | Pairs AC-coupled through 150 fF, each gate biased from its own drain through 20 kOhm | Duty error 0.33 % rms and 0.76 % at most, quadrature error 0.51 degrees at most. With nominal devices the Q duty read 49.71 % over the 7 to 11 ns window, still rising from 49.2 % at 7 ns, because the gate bias settles with a time constant of about 1.7 ns after the divider starts (quadrature bench, tt). |
| 2 | Bias resistors lowered to 10 kOhm | With nominal devices 49.99 % at tt and 50.01 % at slow. The 30-sample run at tt gave 0.09 to 0.57 degrees and 49.12 to 50.70 %, so both rows are met. |

## 6. Design failures

The failures met during design are listed in order, each with the run that showed it.

1. The first clock common mode of 0.58 vdd left the divider tails at 68 mV, and the outputs stayed equal (divider bench, tt). The common mode was raised to 0.75 vdd and later to 0.83 vdd, which also raised the slow-corner swing.
2. With 16 um data pairs, 12 um hold pairs and 226 Ohm loads, a 0.2 V start offset decayed to 19 mV within 0.84 ns at 7.15 GHz, because the latch loop gain was below one (divider bench, tt). The pairs were doubled to 32 um and 24 um.
3. With 24 um lane input pairs and 280 Ohm divider loads the divider ran at 3.12 GHz from a 7.15 GHz input, and the lane swing fell to 0.05 V (divider bench, tt). The lane pairs went back to 12 um.
4. The first converter was an AC-coupled inverter on each phase with a half-size replica. The replica sat 0.12 V off the inverter threshold (0.617 V against 0.498 V, tt), and after a same-size replica the output still only reached 0.67 V at the slow corner (divider bench, slow). The converter now amplifies the difference of both phases first.
5. The mmd netlist as the converter load failed the operating point (gmin and source stepping, divider bench, tt). A copy of its clock input buffer is used instead.
6. The differential to single-ended amplifier connected straight to the divider gave 1.15 degrees of nominal quadrature error, because the Miller capacitance of its gain side loads one phase only (divider bench, tt). A symmetric resistor-loaded pair in front of it brought the error to 0.12 degrees.
7. The quadrature error was still 0.24 degrees at 3.6 ns and settles to 0.12 degrees after about 6 ns, so figures taken from 2 ns read high. The measurement window was moved to 7 to 11 ns.
8. The duty cycle over mismatch was out of range, 47.66 % in the worst of 30 samples, with the lane buffer pairs DC-coupled (quadrature bench, tt). The lane pairs are now AC-coupled with their gates biased from their own drains (section 5).
9. With 20 kOhm gate bias resistors, the Q duty read 49.71 % over the 7 to 11 ns window with nominal devices, because the bias settles with the coupling cap in about 1.7 ns at tt (quadrature bench, tt). The resistors were lowered to 10 kOhm.
10. The converter duty read 36.2 % at slow with 0.8 V peak differential drive at 7.47 GHz, in a hand run of 8 ns with figures from 5 ns. Hand runs of the chain over 20 ns showed that the replica-biased converter was still settling there. Its coupling node took up to 14 ns (Q converter, slow, smallest drive) to bring the duty within 1 % of its final value, which was 50.8 to 51.5 % at slow and 49.7 to 50.1 % at tt and fast for every drain swing from 0.235 to 0.715 V and every input from 6.85 to 7.47 GHz. The bench now takes the duty over the drive range from 12 ns on (section 3).
11. The replica-biased converter carried any offset between the replica and its inverter to the DC-coupled `sg13g2_inv_2` driver, amplified by the inverter's gain. With the gate bias forced by hand, 0.56 and 0.60 V gave 26 and 90 % at slow with the smallest drive, about 1.6 % a mV, against about 0.1 % a mV at fast with the same drive (0.62 and 0.66 V gave 47.0 and 51.0 %). Six mismatch seeds at slow gave 22.1 to 66.1 % (section 4). The attempts below ran the chain of section 4 by hand at slow with the smallest drive and 7.15 GHz, and at fast with the largest drive and 6.85 GHz, unless stated.

| Attempt | Change | Result |
|---|---|---|
| 1 | Gate resistor from 20 to 10 um of rppd (5.5 kOhm) | Within 1 % of the final duty after 9.4 ns at slow instead of 14 ns. Duty over the drive range 49.4 to 51.4 % at the three corners in the bench, but still 22.1 to 66.1 % over the six seeds. |
| 2 | Replica replaced by a duty loop. A five-transistor amplifier (1 um by 0.5 um NMOS pair, rppd tail) compares the output, filtered by two sections of 20 kOhm and 27 fF, with vdd/2 from an rppd divider, and drives the gate bias into 600 fF. | At slow the loop cycled between 13 and 67 % with a period of about 15 ns. The duty moves about 14 times more per mV of gate bias at slow than at fast, so a loop gain that settles fast at fast is unstable at slow. |
| 3 | As 2, comparing at 0.75 vdd with a 4 um by 1 um pair on a 2 uA mirrored tail and 1.4 pF | Stable, but the amplifier slewed at slow and the duty reached 48.4 % only after 26 ns. At fast it still moved 0.1 % every 3 ns at 30 ns. Not kept. |
| 4 | Replica replaced by two AC-coupled inverters (2 um by 4 um), each held at its threshold by 40 kOhm from its output, ahead of the `sg13g2_inv_2` driver | 44.7 to 49.4 % over the six seeds, but 46.8 % with nominal devices at slow, because the second inverter (PMOS to NMOS width 2.0) switches above the driver (1.51). |
| 5 | As 4 with a self-biased `sg13g2_inv_2` as the second stage | 48.8 % at slow with nominal devices, but 46.3 to 53.9 % over the six seeds, still settling after 11 ns. |
| 6 | Second stage and driver both `sg13g2_inv_4`, 20 kOhm feedback | 49.7 % at slow and 50.4 % at fast, 48.3 to 50.8 % over the six seeds, within 1 % after 7 ns, but 1.08 mW at fast against the 1 mW budget. A first inverter of 1.5 um by 3 um saved only 13 uW. |
| 7 | As 6 with the amplifier tail at ratio 6 (170 uA at tt) | 49.3 to 50.4 % over the drive range and corners in the bench, 47.2 to 51.0 % over the six seeds, 0.996 mW at fast. A hand run of the mmd clocked by this converter at slow divided right at 3.575 GHz with the clock pin 49.25 % high, about 2 % above the 47.1 % at which the mmd failed, and gave no output at 4.3 GHz (47.6 %). |
| 8 | As 7 with the second stage built from the driver's NMOS and a 4 um PMOS (3.7 um gave 51.9 % at slow) | 50.4 to 51.0 % over the drive range and corners in the bench, 49.3 to 52.8 % over the six seeds, 0.99 mW at fast. This was the rebuilt converter, not kept (item 12). |

12. The rebuilt converter of item 11, attempt 8, met every divider row and held 49.3 to 52.8 % over six mismatch seeds at slow, but in the loop bench at slow its output was only 46.6 % high over the first 5 ns after the oscillator started, and the mmd gave no output edge in 30 ns (hand run of the loop bench's first-edge deck at slow with div saved, and the loop bench in a `.ci/run`, which stopped with no fb edge before the reference). The mmd stalls at slow in a state that a short high time leaves (doc/notes/mmd.md, F9). The replica-biased converter was restored, and its mismatch at slow (22.1 to 66.1 % over six seeds) stays open with the mmd's duty window.
