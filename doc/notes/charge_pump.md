# Charge pump

## 1. Design

The pump steers an up source and a down source either to `out` or to a dump node. The up pair of PMOS switches is driven by upb (to out) and up (to dump), the down pair of NMOS switches by dn (to out) and dnb (to dump). The sources therefore never turn off, and a unity-gain buffer holds the dump node at the voltage of out so that the source drains do not move when they are steered.

The down source is 11 NMOS units and mirrors an NMOS diode of 2 units. The up source is 22 PMOS units. A replica branch with 2 NMOS and 4 PMOS units (2/11 of each source) and its switches held on is placed between the supplies. Its amplifier drives the gates of both PMOS sources (pgate) so that the replica node sits at the voltage of out. The replica NMOS and PMOS then see the terminal voltages of the real sources, and the up current equals the down current anywhere in the 0.30 to 0.84 V window. The replica amplifier and the dump buffer each have an NMOS pair and a PMOS pair with one shared output, so that they work across the whole window.

The reference current is the divider tap (9/19 of vdd) across four rppd units in series, forced by an NMOS-input amplifier and a PMOS master of 20 units. The units are the same as those of R1 in the loop filter (w = 1 um, l = 11.4 um, b = 0, 3.0 kOhm each at tt), so Icp R1 moves with the supply alone. A copy of 16 + code units of the master feeds the down diode, where the code is the 3-bit value icp2..icp0. Each code step is 5% of the code 4 current, so code 0 gives 80% and code 7 gives 115%.

Preset connects out to the divider tap (0.568 V at 1.2 V) through a transmission gate. It also grounds the down bias and lifts pgate to vdd, so no pump current fights the preset switch.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| up, upb | in | Up pulse and its complement from the PFD |
| dn, dnb | in | Down pulse and its complement from the PFD |
| out | out | Pump output, vtune |
| preset | in | High ties out to 9/19 of vdd and stops both sources |
| icp2 ... icp0 | in | Current code, 4 is nominal |
| vdd, vss | supply | 1.2 V |

## 3. Loop filter

The loop filter (`loop_filter`) holds R1 as four rppd units of w = 1 um in series, C1 as four equal cap_cmim squares and C2 as one square. The values are parameters at the top of the subcircuit (r1, c1, c2), and the unit length and square sides are computed from them. At r1 = 12 kOhm the unit length is 11.4 um, the same as the pump reference unit. Another R1 changes only the loop filter units, so Icp R1 then scales with it. An AC run at tt gave R1 = 12.0 kOhm (real part of the admittance at 100 MHz), C1 + C2 = 14.19 pF at 10 kHz and C2 = 0.88 pF at 10 GHz.

## 4. Results

The pumpdet deck gives the figures below (`signoff sim signoff/alloq.toml pumpdet --corner CORNER`). The currents are measured at 0.57 V, with the other PFD input stopped so that one source drives out alone. The mismatch is the magnitude of the difference over the mean, at 0.30 V (low) and 0.84 V (high). Icp R1 uses the mean current and R1 of the filter at the same corner. Power is the pump over one cycle plus the PFD in the quiet part of the cycle, and it includes the output current itself. The pump alone draws 0.61 mW at tt, of which the 267 uA source current takes 0.32 mW.

| Figure | tt | slow | fast |
|---|---|---|---|
| icp_up_ua | 265.6 | 222.1 | 316.0 |
| icp_dn_ua | 266.1 | 222.7 | 317.8 |
| mismatch_low_pct | 0.46 | 0.52 | 0.53 |
| mismatch_high_pct | 0.69 | 0.58 | 0.73 |
| icp_r1_v | 3.189 | 2.981 | 3.404 |
| pumpdet_power_mw | 0.614 | 0.670 | 0.768 |

Icp R1 moves by -6.5% and +6.7% from tt, against -5% and +5% for the supply. Code 4 gives 265.6 uA at tt, 2.1% above the 260 uA target. The current moves from 241 uA at 0.30 V to 272 uA at 0.84 V (hand DC run at tt), so the loop gain changes by about 12% across the window. Hand DC runs at tt gave 217.9, 267.4 and 304.3 uA at codes 0, 4 and 7 (81.5% and 113.8% of code 4). After preset is released the up current is within 1% of its final value in 170 ns (tt).

The dump buffer has 19 uA tails. It holds the dump node in lock, where up and down are steered together, but not while one source alone is steered to dump for long (during acquisition and in the current measurement above). No mismatch run has been made.

## 5. Charge gain

In lock the up and down pulses both last the detector's reset pulse, and a phase error lengthens one of them. The loop therefore sees the net charge a reference period per second of fb - ref around aligned edges, which need not equal the DC current of section 4. The deck `pump_charge` (alloq/model/decks.py) runs the detector and the pump as the pumpdet bench does, with both inputs at 250 MHz, fb skewed against ref and the output held at vtune through 10 Ohm. The charge into the hold source is integrated over whole periods, each starting 1 ns before its edge pair. The gain is the least-squares slope of that charge on the skew (`pump_gain` in alloq/model/bench.py). The model bench and the loop bench take it as Icp. The bench deck runs skews of -20, 0 and +20 ps, lets two periods pass from the operating point and reads the next two, which takes about 90 s of CPU for each trim code.

The first table gives hand runs of the deck with seven skews, five periods to settle and five read, on the models header and cell file of the clean-clone loop runs of this release (doc/notes/loop.md, section 17), at each run's trim code and preset vtune (schematic). The DC current is the mean of up and down from each loop run's own pump current sub-run.

| fb - ref | tt (code 0, 0.5559 V) | slow (code 0, 0.5418 V) | fast (code 1, 0.4313 V) |
|---|---|---|---|
| -50 ps | -12.255 fC | -10.409 fC | -14.029 fC |
| -20 ps | -6.110 fC | -5.404 fC | -6.406 fC |
| -10 ps | -4.020 fC | -3.716 fC | -3.830 fC |
| 0 ps | -1.912 fC | -2.014 fC | -1.224 fC |
| +10 ps | 0.214 fC | -0.301 fC | 1.408 fC |
| +20 ps | 2.354 fC | 1.419 fC | 4.052 fC |
| +50 ps | 8.847 fC | 6.650 fC | 11.943 fC |
| Slope over -20 to +20 ps | 211.6 uA | 170.6 uA | 261.6 uA |
| Slope over -50 to +50 ps | 211.1 uA | 170.6 uA | 260.0 uA |
| DC current | 215.5 uA | 180.1 uA | 258.9 uA |
| Slope over -20 to +20 ps against the DC current | 0.982 | 0.947 | 1.010 |
| Slope of the bench deck (three skews, 2 + 2 periods) | 211.4 uA | 170.2 uA | 261.6 uA |

The charge is linear in the skew to within 0.6% over 50 ps either way. The difference of the up and down pulse areas follows the skew with a slope of 0.998 to 1.000, so the detector passes the error unchanged and the loss lies in the pump. The slope read from any single period from the second on agrees with the five-period figure within 1%. With the output held, the charge at aligned edges is -1.9, -2.0 and -1.2 fC at codes 0 and 1, against -0.6 to +0.6 fC for the floating filter at code 4 in doc/notes/pfd.md.

The model bench runs the deck at each channel's own code and vtune. The second table gives its figures from `signoff sim signoff/alloq.toml model --corner CORNER --samples 0` (schematic). The gain falls below the DC current as vtune rises, to 0.87 at 0.67 V (slow). Code and vtune move together here, and the mechanism has not been looked into.

| Corner | Code | vtune | DC current | Charge gain | Ratio |
|---|---|---|---|---|---|
| fast | 2 | 0.4715 V | 277.8 uA | 280.3 uA | 1.009 |
| fast | 1 | 0.5119 V | 267.5 uA | 270.7 uA | 1.012 |
| tt | 1 | 0.6067 V | 230.5 uA | 221.4 uA | 0.961 |
| tt | 2 | 0.6563 V | 244.4 uA | 228.5 uA | 0.935 |
| tt | 3 | 0.7351 V | 258.2 uA | 230.2 uA | 0.892 |
| slow | 0 | 0.6079 V | 181.9 uA | 165.7 uA | 0.911 |
| slow | 1 | 0.6743 V | 193.3 uA | 168.4 uA | 0.871 |

The pump recovers slowly from a long one-sided pulse. A hand run of the deck at slow (code 0, 0.5418 V) with the first fb edge held back by one period, so that the up source alone drove the output for 4.05 ns, and fb 50 ps late from then on gave -9.10, 2.73, 8.80, 9.68, 7.35, 5.14, 5.00 and 6.29 fC in the eight periods that followed, against 6.65 fC when settled. The transistor loop at slow meets such a pulse in its hold (doc/notes/loop.md, section 12).

## 6. Design failures

**Preset did not stop the up source.** The first preset grounded only the down bias, on the idea that the replica loop would then shut the up source. With up held high, out rose to 1.18 V (hand DC run, tt), because the amplifier holds the replica node at out and out followed the up current. A PMOS switch now lifts pgate to vdd during preset, and out then sits at 0.568 V with up held high.

**Up and down mismatch of 2.2% at the slow corner.** With an up source of 11 PMOS units the mismatch at 0.84 V was 2.21% at slow (pumpdet). The up source needed pgate at 0.50 V, below the lowest output of the replica amplifier at that common mode (about 0.54 V, set by its NMOS pair), so the replica node sat 23 mV low. The up source and its replica were made twice as wide (22 and 4 units of w = 4 um), which lifts pgate to 0.59 V there, and the mismatch fell to 0.58%.

**Replica loop rings.** A 0.30 to 0.84 V step on out in 1 ns makes the replica node ring at about 50 MHz with 95 mV of overshoot, and it stays within 20 mV from about 26 ns after the step (hand run, tt). This is a step far beyond anything the locked loop applies, so no change was made, but the loop has little phase margin and a larger pgate capacitor would improve it.
