# Quadrature bench

## 1. Bench

The `quadrature` bench (`benches/quadrature.sp`) holds the clock path of the analog top from the oscillator drains to the lanes. The quadrature divider (its extraction, section 3) is driven by a sine pair about vdd, each side 0.395 V peak behind 100 Ohm, which is the 0.79 V peak differential swing of the vco bench at tt. The same swing is used at every corner, because the oscillator's tail trim is to hold its swing near 0.75 V at each of them. The divider drives four lane buffers, repeated as instances, with a 100 fF `cap_cmim` on every lane output. Its I phase drives a `cml_to_cmos` loaded by the mmd clock input (sg13g2_inv_2 into sg13g2_inv_4), and its Q phase drives the dummy `cml_to_cmos`, which is unloaded as in the analog top. The divider and lane buffers take their currents from the `bias` cell on one supply, with `en` tied high through 1 kOhm and a diode-connected NMOS on the oscillator's bias output.

The deck runs one transient of 22 ns at 2.5 ps steps. The input starts at the channel centre (7.0 GHz) and steps with continuous phase to the low end (6.85 GHz) at 11 ns and to the high end (7.15 GHz) at 16.5 ns. From the operating point the clock coupling and common-mode nodes need about 6 ns to settle, so the centre is read from 7 to 11 ns. After each step the post script leaves 1.5 ns and reads the next 4 ns (12.5 to 16.5 ns and 18 to 22 ns). Each window holds 13 to 14 output cycles. The deck writes the differential I and Q output of each lane, and `alloq/quadrature_post.py` measures them. Earlier versions ran each input in its own 11 ns transient from the operating point (doc/notes/bench_time.md).

## 2. Figures

Every figure comes from the zero crossings of the differential lane outputs in the read window of its input, averaged over the cycles of the window. A run fails when a lane output does not toggle, when its period is more than 0.5 % away from twice the input period, or when fewer than eight whole cycles remain. The table defines the figures.

| Figure | Definition |
|---|---|
| quad_error_deg | Largest distance from 90 degrees of the I to Q spacing, over the four lanes and the three inputs |
| duty_pct | Duty cycle of the differential I and Q of every lane at the three inputs, the one furthest from 50 % |
| quad_error_mid_deg, _low_deg, _high_deg | quad_error_deg at 7.0, 6.85 and 7.15 GHz alone |
| duty_mid_pct, _low_pct, _high_pct | duty_pct at 7.0, 6.85 and 7.15 GHz alone |
| edge_error_deg | Largest distance from 90 degrees of the spacing of successive lane edges (I rise, Q rise, I fall, Q fall) |

The I to Q spacing is the mean delay from each I edge to the next Q edge of the same sense, with rising and falling edges averaged, so it is the spacing of the pulse centres. Q lags I by a quarter period, so a swapped I and Q reads 180 degrees. A duty error moves one edge of a phase and not the centre, so it is held by the duty row and kept out of the quadrature error. `edge_error_deg` holds both and is printed for the link designer, with no row of its own. The duty of the complementary phase (for example the I output taken negative) is 100 % less that of its pair, so the figure furthest from 50 % covers all four phases.

## 3. Results

The divider is drawn (doc/notes/layout.md), and every bench of `signoff/alloq.toml` simulates its extraction (capacitance only), so the figures below come from the extracted divider with the lane buffers, converters and bias cell as schematics. They come from `signoff sim signoff/alloq.toml quadrature --corner CORNER --samples 0` with nominal devices.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| quad_error_deg | 0.003 | 0.006 | 0.002 | 2.5 |
| duty_pct | 49.96 | 49.96 | 49.95 | 48 to 52 |
| edge_error_deg | 0.13 | 0.11 | 0.15 | |
| CPU time of the bench (s) | 34 | 31 | 31 | |

The mismatch run is `signoff sim signoff/alloq.toml quadrature --corner tt -j 2`, 30 samples with the kit's mismatch models and seeds 1 to 30. With the extracted divider every finger of the layout is a device of its own with its own mismatch draw, where the schematic had one device for each group of fingers, so the samples draw different values from those of the schematic. The run took 1129 s of CPU with the nominal tt run included (579 s of wall time on two cores), about 36 s a sample. The table gives the range of each figure over the samples and the sigma that signoff prints for it.

| Figure | Lowest | Highest | Sigma | Limit |
|---|---|---|---|---|
| quad_error_deg | 0.11 | 0.88 | 0.18 | 2.5 |
| duty_pct | 48.82 | 50.97 | 0.56 | 48 to 52 |
| edge_error_deg | 0.82 | 2.43 | 0.49 | |

The worst quadrature error is sample 20 and the duty furthest from 50 % is sample 6. The kit draws each device's mismatch in the order of the netlist, so a change to the layout that moves no signal net (the wider supply straps of doc/notes/layout.md, section 5, drawn after a first run) gave other draws: that first run on the same circuit read 0.09 to 0.69 degrees (sigma 0.16) and 48.85 to 50.95 %. The matching budget of section 5 gives 0.30 degrees at one sigma for the divider alone, and its 3 sigma of 0.90 degrees is the figure to hold against the plan, because 30 samples cannot settle a sigma closer than about 13 %.

With the schematic divider (previous release, seeds 1 to 30) the same run gave 0.09 to 0.57 degrees, a duty cycle of 49.12 to 50.70 % and an edge error of 0.84 to 1.98 degrees in 523 s of CPU, and a second draw (`--seed 2`) 0.07 to 0.64 degrees and 49.10 to 50.93 %. With the lane buffer pairs DC-coupled to the divider, an earlier schematic run reached 0.61 degrees of quadrature error and a duty cycle of 47.66 to 51.85 %, with two samples below 48 % (doc/notes/divider.md).

## 4. Drive swing

Without the tail trim, the vco bench gives a swing of 0.47 V peak differential at slow and 1.04 V at fast. The bench was run at those swings with `--at vpeak=0.235` at slow and `--at vpeak=0.52` at fast, with nominal devices. These runs are not part of sign-off. The table gives the figures.

| Figure | slow, 0.47 V | fast, 1.04 V | Limit |
|---|---|---|---|
| quad_error_deg | 0.006 | 0.003 | 2.5 |
| duty_pct | 49.99 | 49.98 | 48 to 52 |
| edge_error_deg | 0.03 | 0.05 | |
| CPU time of the bench (s) | 50.6 | 48.8 | |

## 5. Matching budget

The plan allows the quadrature error from mismatch 1 degree at 3 sigma in the divider and 1 degree at 3 sigma in the lane buffers. The budget takes the offset of every device from the kit's own mismatch models, multiplies it by the quadrature error that a step of that offset gives in the bench deck, and adds the devices in root-sum-square. It covers the divider as redrawn (tails of 26 fingers of 8 um, the bias diode as one 8 um finger, clock switches and cross pairs of 8 fingers of 3 um, data pairs of 8 fingers of 4 um) and the lane buffer as it stands, both as schematics. The script writes its decks to `build/quad_matching/` and runs two ngspice processes at a time. It exits non-zero when a run fails or a value cannot be read.

```
python3 scripts/quad_matching.py
python3 scripts/quad_matching.py --samples 30
```

The first command took 6.0 CPU minutes (3.1 minutes of wall time). The second adds 30 mismatch samples of the whole deck at 7.0 GHz with seeds 1 to 30 and took 9.8 CPU minutes in all.

### 5.1 Device offsets

Each geometry is simulated as 200 identical devices in one deck with the kit's `mos_tt_mismatch` and `res_typ_mismatch` sections (seed 1, 27 C). The offset of one device is the sigma of its drain current over its gm, and a pair's offset is larger by the square root of 2. Every device is biased at its own operating point in the bench. The clock switches, the tails, the diode and the lane devices take the operating point of the bench's drive, in which the clock is balanced, so the switches sit at their crossing. The data and cross pairs take an operating point with each clock switch gate steered by 0.28 V, the clock's peak at those gates, so the whole tail flows in the pair at its crossing. The loads take their drop in the bench, and the lane gate bias resistors, which carry no DC current, take 0.1 V. The table gives the results, each known to about 5 % from its 200 devices.

| Geometry | W / L (um) | Fingers | ID (mA) | gm/ID (1/V) | VDS (V) | Offset, one device (mV) | Offset, pair (mV) |
|---|---|---|---|---|---|---|---|
| Divider tail | 208 / 0.3 | 26 | 2.192 | 11.08 | 0.189 | 0.51 | 0.72 |
| Bias diode | 8 / 0.3 | 1 | 0.102 | 10.69 | 0.450 | 2.50 | 3.54 |
| Clock switch | 24 / 0.13 | 8 | 1.172 | 4.63 | 0.102 | 2.49 | 3.52 |
| Data pair | 32 / 0.13 | 8 | 1.015 | 8.80 | 0.645 | 2.57 | 3.64 |
| Cross pair | 24 / 0.13 | 8 | 0.952 | 8.06 | 0.682 | 2.78 | 3.93 |
| Lane pair | 12 / 0.13 | 6 | 0.991 | 5.92 | 0.781 | 3.63 | 5.14 |
| Lane tail | 216 / 0.3 | 108 | 1.981 | 10.43 | 0.122 | 0.60 | 0.86 |

The kit draws a threshold shift of 3.9 mV over the root of the gate area in square micrometres and a length error of 2 nm on every device, whatever its area or finger count. At 0.13 um the threshold term alone gives 2.21 mV for a clock switch, 1.91 mV for a data device and 3.12 mV for a lane device, and the rest comes from the length term, which does not shrink as the device is widened.

The table gives the resistors.

| Resistor | W / L (um) | R (Ohm) | Drop (V) | dR/R, one (%) | dR/R, pair (%) |
|---|---|---|---|---|---|
| Divider load | 4 / 4.04 | 280.3 | 0.306 | 0.356 | 0.504 |
| Lane load | 4 / 4.35 | 300.4 | 0.297 | 0.416 | 0.588 |
| Lane gate bias | 0.5 / 19 | 9798 | 0.100 | 0.667 | 0.943 |

### 5.2 Sensitivity

Each device is stepped alone in a copy of the bench deck that runs the 7.0 GHz input for 11 ns and reads the I to Q spacing of section 2 from 7 to 11 ns, less 90 degrees and with its sign. A gate takes a DC source of 5 mV in series, and a resistor is raised 2 % by a resistor in series or lowered 2 % by one in parallel. The first device of each group is stepped both ways, which shows the response to be linear, and the second is stepped up only. A divider step is read as the mean of the four lanes, which agree, and a lane step on lane 0, which alone holds the changed device. With nominal devices the deck reads -0.005 degrees in every lane.

The clock switches set most of the error. An offset on a switch moves the instant at which its latch starts to track, and with it both edges of the latch output and their centre. An offset on either device of a data or cross pair moves the quadrature the same way, because it acts through the pair's strength against the other pair of its latch, and so through the latch delay. The difference between the two halves moves the rising and falling edges in opposite directions and leaves the centre in place. Each device is therefore counted on its own and not as one pair offset. Both loads of a lane stage also move its quadrature in one direction, since each sets the stage's time constant into the 100 fF lane load. The divider loads move it by less than 0.002 degrees a percent.

The table gives each group. The step responses are those of the first device, and the slopes are given for the first and the second device.

| Group | Devices | Sigma, one device | Error at -step and +step (deg) | Slopes | 1 sigma (deg) |
|---|---|---|---|---|---|
| Divider data pair, master | xmdm1, xmdm2 | 2.57 mV | -0.113, 0.100 | +0.021, +0.021 deg/mV | 0.077 |
| Divider data pair, slave | xmds1, xmds2 | 2.57 mV | 0.104, -0.111 | -0.021, -0.021 deg/mV | 0.077 |
| Divider cross pair, master | xmxm1, xmxm2 | 2.78 mV | 0.128, -0.116 | -0.025, -0.022 deg/mV | 0.091 |
| Divider cross pair, slave | xmxs1, xmxs2 | 2.78 mV | -0.137, 0.104 | +0.024, +0.022 deg/mV | 0.091 |
| Divider clock pair, master | xmckm1, xmckm2 | 2.49 mV | -0.279, 0.271 | +0.055, -0.039 deg/mV | 0.168 |
| Divider clock pair, slave | xmcks1, xmcks2 | 2.49 mV | 0.269, -0.281 | -0.055, +0.039 deg/mV | 0.168 |
| Divider tails | xmtm, xmts | 0.51 mV | -0.400, 0.490 | +0.089, -0.099 deg/mV | 0.068 |
| Divider bias diode | xmdiode | 2.50 mV | -0.006, -0.005 | +0.0001 deg/mV | 0.0003 |
| Divider loads, master | xrlip, xrlin | 0.36 % | -0.004, -0.001 | +0.0007, +0.0009 deg/% | 0.0005 |
| Divider loads, slave | xrlqp, xrlqn | 0.36 % | -0.008, -0.008 | +0.0001, -0.0018 deg/% | 0.0007 |
| Lane I pair | xmi1, xmi2 | 3.63 mV | -0.019, 0.007 | +0.0026, +0.0024 deg/mV | 0.013 |
| Lane Q pair | xmq1, xmq2 | 3.63 mV | 0.009, -0.018 | -0.0026, -0.0025 deg/mV | 0.013 |
| Lane tails | xmti, xmtq | 0.60 mV | -0.078, 0.057 | +0.0135, -0.0124 deg/mV | 0.011 |
| Lane I loads | xrlip, xrlin | 0.42 % | 0.213, -0.220 | -0.108, -0.108 deg/% | 0.064 |
| Lane Q loads | xrlqp, xrlqn | 0.42 % | -0.224, 0.210 | +0.109, +0.108 deg/% | 0.064 |
| Lane I gate bias | xrbip, xrbin | 0.67 % | 0.044, -0.048 | -0.023, -0.022 deg/% | 0.021 |
| Lane Q gate bias | xrbqp, xrbqn | 0.67 % | -0.054, 0.038 | +0.023, +0.022 deg/% | 0.021 |

The tails step by 5 mV, about ten times their sigma, and their response bends a little (-0.400 against 0.490 degrees), which the budget carries as a square term. At their own sigma it is negligible.

### 5.3 Budget

The table gives the totals against the plan.

| Cell | 1 sigma (deg) | 3 sigma (deg) | Budget at 3 sigma (deg) | Result |
|---|---|---|---|---|
| quad_divider | 0.299 | 0.90 | 1.0 | met |
| lane_buffer | 0.097 | 0.29 | 1.0 | met |

The clock switches give 63 % of the divider's variance and the lane loads 86 % of the lane's. From the 5 % uncertainty of each offset, the divider's 3 sigma lies between about 0.85 and 0.94 degrees. No device needs to be resized. If the divider needs more margin, the clock switches are the devices to change. Their threshold term is 2.21 mV of their 2.49 mV, so width helps, but wider switches load the clock coupling and lower the swing at their gates, which raises their slope. That trade has not been simulated.

The budget holds at tt and 7.0 GHz on the schematics, where the divider no longer carries wire load estimates. The capacitors, the clock bias resistors and the common-mode divider are not stepped. They are held only in the whole-deck samples below, and their share in doc/notes/divider.md, section 5, was 0.04 degrees rms.

### 5.4 Comparison with the mismatch run

The sign-off figure is the largest error of the four lanes, where the divider's error is shared and each lane adds its own. The table gives that figure as the budget predicts it (normal draws of the two totals), as the 30 samples of `--samples 30` give it, and as the mismatch runs of section 3 gave it, on the schematic divider of the previous release and on the extracted one. The last two columns are the smallest and the largest of 30 samples, averaged over many sets of 30 for the budget.

| Source | Divider sigma (deg) | Lane sigma (deg) | Mean (deg) | Sigma (deg) | Smallest of 30 (deg) | Largest of 30 (deg) |
|---|---|---|---|---|---|---|
| Budget | 0.299 | 0.097 | 0.342 | 0.188 | 0.08 | 0.81 |
| 30 samples at 7.0 GHz, seeds 1 to 30 | 0.191 | 0.108 | 0.287 | 0.145 | 0.094 | 0.573 |
| Mismatch run, schematic divider, three inputs | | | | 0.14 | 0.09 | 0.57 |
| Mismatch run, extracted divider, three inputs | | | | 0.18 | 0.11 | 0.88 |

The samples, whose devices draw the same values as those of the mismatch run on the schematic divider, come close to that run (0.09 to 0.57 degrees, sigma 0.145 degrees) and agree with the budget on the lanes, but their divider sigma of 0.19 degrees is a third below the budget's 0.30 degrees. With 30 samples that sigma is known to about 13 %, so the gap is about 2.8 standard errors. Most of it lies in the draws. The threshold shifts that seeds 1 to 30 draw for the divider's devices, read from an operating point of each sample deck and multiplied by the slopes of section 5.2, are worth 0.19 degrees, against 0.26 degrees for the kit's threshold spread. The same seeds with the divider's junction areas left to the kit's formulas, which give the same areas, draw other values for the divider (the lanes' draws stay the same) and give a divider sigma of 0.285 degrees, with threshold shifts worth 0.28 degrees. In both sets the error left after the threshold part, 0.10 and 0.13 degrees once the lanes' share is taken out, is below the 0.155 degrees that the budget gives for the length and mobility terms. These terms may therefore be counted up to a quarter high, which would take the divider from 0.30 to about 0.28 degrees, but 30 samples cannot settle that. The 3 sigma of the quadrature error should be taken from the budget, not from three times the sigma of the 30-sample run. On the extracted divider, whose fingers draw values of their own, the 30 samples gave a sigma of 0.18 degrees, near the budget's 0.19.

The group shares of doc/notes/divider.md, section 5, were found with the lane pairs DC-coupled. Their divider rows (0.25 degrees rms from the transistors over six seeds) agree with the budget within what six seeds can show. Their lane rows (0.06 degrees rms from the transistors and 0.10 degrees from the resistors and capacitors) do not describe the present AC-coupled lane buffer, for which the budget gives 0.022 and 0.095 degrees.
