# vtune monitor

## 1. Design

The monitor holds two continuous-time comparators on vtune. `low` is asserted while vtune is below about 0.33 V and `high` while it is above about 0.81 V, so both thresholds sit inside the 0.30 to 0.84 V window. The sequencer uses them in lock to step the band by one and re-acquire. Only gates hang on vtune, so the cell draws no DC current from the pump node other than gate leakage.

The thresholds come from one rppd string. Its units are all the same (w = 0.5 um, l = 9.6 um, about 5.1 kOhm at tt). 22 units run from vdd to the top tap, and 16 plus 11 units from there to ground, with a short piece (l = 1.8 um, 6 mV) above each comparator's tap. A fraction of vdd alone cannot hold the high threshold between 0.78 and 0.84 V, because the supply moves by 5% and that band is only 3.7% either side of 0.81 V. A bias current is therefore injected into the top tap. It comes from a beta multiplier whose NMOS pair (10/1 um and four times that) runs in weak inversion at 2.3 uA, so the current is close to n UT ln 4 over its source resistor (five string units) and rises with temperature. At the slow corner (1.14 V, 125 C) this term lifts the taps by as much as the low supply lowers them, and at the fast corner (1.26 V, -40 C) it does the reverse. The top tap is 0.810, 0.816 and 0.819 V at tt, slow and fast (hand op runs), and every tap is the same fraction of it. The beta multiplier has a weak pull-up start-up and 0.23 pF of MIM on each bias line.

Each comparator is a five-transistor stage followed by a second stage that copies the first stage's load at the same current, so the first stage balances at its diode voltage and has no systematic offset. A Schmitt inverter follows and drives the tap switches and a kit inverter (`sg13g2_inv_1`) that drives the port. The diode of the first stage sits on the vtune side, so the output swing stays off vtune. The two comparators are sized as follows.

| Comparator | Input pair | Load | Tail | Tap switches |
|---|---|---|---|---|
| low | PMOS 1/2 um | NMOS 1/4 um | PMOS 4/2 um, 1.8 uA at tt | NMOS, taps near 0.33 V |
| high | NMOS 1/2 um | PMOS 4/2 um | NMOS 10/1 um, 2.3 uA at tt | PMOS, taps near 0.81 V |

The PMOS pair works at 0.33 V and the NMOS pair at 0.81 V. The high comparator's wide PMOS loads keep their VSG small, so its NMOS pair stays in saturation with vtune at 0.81 V and a 1.14 V supply. Hysteresis comes from the string. While `low` is asserted the low comparator's reference moves to the upper of its two taps, and while `high` is asserted the high comparator's reference moves to the lower of its two. Both hysteresis windows are about 7 mV, above the 1.5 mV peak to peak that the loop run leaves on the pump node (doc/notes/loop.md), and the ripple case of the testbench gives no extra output edge.

The outputs are asynchronous to the 125 MHz logic clock and must pass through a two-flop synchronizer before the sequencer acts on them. During the supply ramp `high` can pulse for about 0.2 us before the bias settles (hand run, tt), while the logic is still in its bias settle state.

## 2. Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| vtune | in | pump node, gates only |
| low | out | high while vtune is below the low threshold |
| high | out | high while vtune is above the high threshold |
| vdd, vss | supply | 1.2 V |

## 3. Testbench

The testbench (benches/vtune_monitor.sp) ramps the supply from 0 V over 1 us, so the bias start-up is part of every run. vtune then steps from 0.57 V to each window edge (0.30 and 0.84 V) and back, ramps at 1 mV/us over 0.26 to 0.39 V and 0.72 to 0.92 V, down then up, and goes to ground and to 1.1 V. A second transient puts a 250 MHz ripple of 4 mV peak to peak on ramps of 10 mV/us across both window edges. A DC sweep over the window gives the current drawn from vtune and an AC run at 0.30, 0.57 and 0.84 V gives its capacitance. Each output drives 5 fF. The figures are listed below.

| Figure | Meaning |
|---|---|
| low_trip_v, low_release_v | vtune where `low` rises on the falling ramp and falls on the rising ramp |
| high_trip_v, high_release_v | vtune where `high` rises on the rising ramp and falls on the falling ramp |
| hysteresis_mv | smaller of the two hysteresis windows |
| decision_ns | slowest of the four delays from a step to the output's half-supply crossing |
| levels_ok | 1 when both outputs are within 10% of the rails with vtune at ground and at 1.1 V |
| sweep_edges | output changes after 3 us in the first transient, 12 when each crossing gives one |
| ripple_edges | output changes in the ripple transient, 4 when none chatters |
| vtune_load_na | largest current drawn from vtune over 0.30 to 0.84 V (DC sweep) |
| input_cap_ff | largest capacitance on vtune at 1 MHz of the three AC points |
| supply_ua | supply current with vtune at 0.57 V |

The trip points agree within 0.2 mV between ramps of 1 and 0.1 mV/us (hand runs, fast corner), so the ramp is slow enough to give the static thresholds. The bench sets reltol to 1e-4 (section 7).

## 4. Results

The table gives the figures of `signoff sim signoff/alloq.toml vtune_monitor --corner CORNER --samples 0` (schematic, with estimated wire loads). The CPU time is the user time of each run.

| Figure | tt | slow | fast |
|---|---|---|---|
| low_trip_v | 0.3246 | 0.3275 | 0.3280 |
| low_release_v | 0.3316 | 0.3345 | 0.3352 |
| high_trip_v | 0.8110 | 0.8176 | 0.8198 |
| high_release_v | 0.8039 | 0.8104 | 0.8127 |
| hysteresis_mv | 6.96 | 6.98 | 7.07 |
| decision_ns | 100.7 | 97.4 | 89.9 |
| levels_ok | 1 | 1 | 1 |
| sweep_edges | 12 | 12 | 12 |
| ripple_edges | 4 | 4 | 4 |
| vtune_load_na | 0.0045 | 0.0025 | 0.0059 |
| input_cap_ff | 21.8 | 22.4 | 23.8 |
| supply_ua | 17.8 | 18.0 | 18.4 |
| CPU time | 50 s | 46 s | 49 s |

At the slow corner (125 C) vtune loses 2.5 pA to the monitor. The pump's static offset of 1.5 to 2.7 ps at 216 uA equals about 80 to 150 nA, and 2.5 pA would hold the loop 5e-5 ps off, so the load is negligible. The 22 to 24 fF on vtune add 4 to 5% to C2 (0.5 pF). All four thresholds keep at least 20 mV from the window edges at the three corners.

The cell is not yet in the analog top (netlists/top/alloq_analog.sp), so the loop bench does not see its load, and no mismatch run has been made in sign-off.

## 5. Mismatch

A hand run of 40 samples at tt with the kit's mismatch models (mos_tt_mismatch, res_typ_mismatch) found each threshold by DC sweeps in 0.5 mV steps. The table gives the spread.

| Threshold | Mean | Sigma | Range over 40 samples |
|---|---|---|---|
| low trip | 0.3247 V | 5.3 mV | 0.3137 to 0.3367 V |
| low release | 0.3311 V | 5.3 mV | 0.3202 to 0.3432 V |
| high trip | 0.8104 V | 6.4 mV | 0.7957 to 0.8263 V |
| high release | 0.8036 V | 6.4 mV | 0.7887 to 0.8197 V |

The top tap alone moves by 3.8 mV (sigma), from the beta multiplier's pair and the injection mirror. The smallest margin is the high trip at the fast corner, 20 mV or 3.1 sigma below 0.84 V. Larger input pairs and bias devices would widen it at the cost of input capacitance and area.

## 6. Supply and temperature crossings

The taps follow the supply at 0.61 V/V and the temperature at 0.52 mV/K, and the corner set pairs low supply with 125 C and high supply with -40 C. The table gives the top tap, which sets the high threshold, at tt for each supply and temperature (hand op runs, typical passives).

| Supply | -40 C | 27 C | 125 C |
|---|---|---|---|
| 1.14 V | 0.741 V | 0.773 V | 0.826 V |
| 1.20 V | 0.778 V | 0.810 V | 0.864 V |
| 1.26 V | 0.814 V | 0.847 V | 0.901 V |

The bench was run at the crossings that the specification's ranges allow, outside signoff run. The first two rows are `signoff sim signoff/alloq.toml vtune_monitor --corner CORNER --samples 0 --at ...`, and the other two are hand runs of the same deck with the kit's corner sections. At slow and cold the missing step delay voids the run's rows, so its figures are read from the run's log.

| Case | low trip, release | high trip, release | Other figures |
|---|---|---|---|
| slow, -40 C (ss, 1.14 V, wcs passives), `--corner slow --at temp=-40` | 0.2944, 0.3009 V | 0.7357, 0.7293 V | decision not measured, because `low` does not trip at 0.30 V; supply 12.1 uA; 53 s of CPU |
| fast, 125 C, 1.14 V (ff, bcs passives), `--corner fast --at temp=125 --at vdd=1.14` | 0.3358, 0.3430 V | 0.8388, 0.8313 V | decision 192.4 ns, supply 25.1 uA, every row met; 50 s of CPU |
| ss transistors, bcs passives, 125 C, 1.14 V | 0.3281, 0.3352 V | 0.8185, 0.8111 V | decision 86.7 ns, every row met |
| ff transistors, wcs passives, -40 C, 1.26 V | 0.3277, 0.3348 V | 0.8188, 0.8119 V | decision 101.9 ns, every row met |

At slow and cold the high threshold is 44 mV below the window and the low threshold 6 mV below it. At the fast crossing the high threshold is 1.2 mV inside the window, and it reaches about 0.90 V at 125 C with 1.26 V (op table). A supply fraction with a current that rises with temperature can meet the three corners but not every crossing. A reference that holds with both supply and temperature (a bandgap) is the fix, and this is listed in signoff/pending.

## 7. Design failures

**A supply fraction alone missed the slow corner.** A plain rppd divider for 0.81 V at 1.2 V gives 0.770 V at 1.14 V, below 0.78 V. The bias current injected into the top tap was added (section 1), and a string of 22 units above the tap with an injection device of 4.2/2 um set the top tap to 0.810 V at tt and within 1.1% of it at slow and fast.

**The start-up held the bias too high.** The first start-up sensed nb with a 2/0.5 um NMOS. In weak inversion nb sits near 0.21 V, the sensor never pulled `kick` low, and the start-up kept pulling pb down: the cell drew 27 uA and the top tap sat at 0.97 V (hand op run, tt). The sensor is now a copy of the bias diode (10/1 um), and `kick` falls to 10 mV.

**Single-stage comparators had a DIBL offset.** With an inverter after each five-transistor stage the trips sat 6.5 and 8 mV early (tt), and the hysteresis was 8.5 and 10 mV against 6 mV of tap spacing. The stage had a gain of about 16 and its output had to reach the inverter threshold, about 0.16 V above the load diode, with the mirror in weak inversion. The inverter was replaced by a second stage that copies the load, so the first stage balances at the diode voltage, and the trips moved to within 1 mV of the taps.

**The high comparator's pair left saturation at the slow corner.** With 1/2 um PMOS loads (VSG 0.66 V) and vtune at 0.81 V, the NMOS pair had 0.05 V across it at 1.14 V and 125 C, and the high trip fell to 0.787 V with 3.5 mV of hysteresis. The loads became 4/2 um and the pair 1/2 um, which lowers the load's VSG and raises the pair's VGS.

**The outputs oscillated at the trip.** At the fast corner the second stage passed slowly through mid supply, where both PMOS tap switches were off and the reference floated. The outputs then toggled about every 50 ns at the trip (hand run, 1 mV/us). A Schmitt inverter now drives the switches, so one of them is always on.

**Transient stalls at nb.** ngspice stopped with a time step too small at nb four times. The first was during the supply ramp (bench, tt) and was cured by the bias-line capacitors. The second was at the high release with ff transistors and wcs passives at -40 C and 1.26 V (hand run). The high second stage's sink (10/2 um) coupled the output edge into nb, and it was made 5/1 um. A 2.5/0.5 um sink was tried first, but it carried 0.51 uA instead of about 1.15 uA and moved the high trip by 5 mV. The third was at the Schmitt edge at the fast corner at 125 C and 1.14 V (sign-off run with `--at`), and the Schmitt feedback pair went from 0.13 to 0.5 um length. The fourth was in a short hand deck at the same crossing as the second, during the supply ramp. That deck ran through with a maximum step of 5 or 50 ns instead of 20 ns, with gear integration, or with reltol 1e-4, so the stall depends on the step sequence and not on the circuit's behaviour. The bench now sets reltol 1e-4, as the dtc bench does, and every run listed in this note has completed with it. The cause at nb was not found.

## 8. Open items

- The cell is not in netlists/top/alloq_analog.sp. Its 22 to 24 fF on vtune should be taken from C2 when it is placed.
- The comparator for `vtune_above_mid` is not built.
- The sequencer reads `vtune_low` and `vtune_high` without a synchronizer (rtl/sequencer.sv).
- The thresholds leave the window at the slow and cold crossing (section 6).
- No layout, and no mismatch run in sign-off.
