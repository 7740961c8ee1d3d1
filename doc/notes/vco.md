# vco_core and vco_tank

## 1. Design

The oscillator is an NMOS cross-coupled pair on a three-winding transformer, after the harmonic-impedance-expanding resonator of "A Low Phase Noise and High FoM Distributed-Swing-Boosting Multi-Core Oscillator Using Harmonic-Impedance-Expanding Technique" (Shu et al., IEEE JSSC 2021), Section III, built here as a single core. The drains sit on the drain winding (centre tap ctd at vdd), the gates on the gate winding (centre tap ctg, the class-C bias) and the sources on the source winding (centre tap cts, the tail). The gate winding drives each gate in antiphase with its own drain, and the source swings in phase with the gate, which boosts the drain-source swing as in Section III of the paper.

vco_tank holds the windings as coupled pi models, because the PDK has no inductor model. Each winding is split into two halves with a series R (temperature coefficient 3.9e-3 /K, the bulk value for aluminium, not a PDK figure) and a shunt C at each end. Q is 11 for every winding at 7 GHz. The table lists the tank values.

| Winding | Differential L | Half L | Series R per half | Shunt C per end |
|---|---|---|---|---|
| gate | 800 pH | 258.1 pH | 1.599 Ohm | 20 fF |
| drain | 230 pH | 74.19 pH | 0.460 Ohm | 30 fF |
| source | 86 pH | 27.87 pH | 0.173 Ohm | 20 fF |

The two halves of one winding couple with k = 0.55. Between windings, the same-side and cross-side factors differ (gate-drain 0.70 and 0.47, gate-source 0.45 and 0.43, drain-source 0.38 and 0.32), so coupling is strong for a differential current and weak for a common-mode one. An AC run of the tank with the core at its operating point (vco deck with an AC current into the drains, tt, vtune 0.57 V) places the common-mode resonance at 15.8 GHz for code 0 (2.13 times the carrier) and 13.4 GHz for code 15 (2.03 times), and the upper differential resonance at 23.0 GHz (3.11 times) and 21.1 GHz (3.19 times).

The core contains the following parts.

- The pair is 192/0.13 um lv NMOS on each side, biased by a tail mirror of 1:88 from ibias (8.8 mA nominal).
- The gate centre tap ctg is set by a PMOS mirror of ibias into an 11.5 kOhm rppd (0.94 V at tt), decoupled by 1.35 pF. The tail is decoupled at cts by 3.8 pF. Because the tail mirror forces its full current at the operating point, the pair starts with its full small-signal gm, and the reduced conduction angle comes from the swing itself (cts rises from 0.35 V at rest to about 0.5 V when running at tt). No separate start-up bias is used.
- Fine tuning uses three varactor groups per side (lv NMOS, rfmode=1, 30/0.5 um), each AC-coupled to the drain by 0.70 pF and biased at 0.75 V, 1.0 V and vdd. The shifted biases flatten Kvco over the window.
- The band bank has one drain element per bit and a source element on bits 3, 5, 7, 9, 11, 13 and 14. Every element is a MIM cap to ground through a 60/0.13 um switch, with the switch node pulled to the inverted bit through 21 kOhm. The drain and source capacitances therefore move together with the code, so the harmonic resonances track the carrier. Drain elements grow with the bit from 7.84 um to 8.52 um a side (7.5 to 8.14 um where a source element shares the bit), which holds every step near 55 MHz against the cube-law rise of the step with frequency.

Thin-oxide lv devices are used throughout. Their peak voltages exceed the 1.2 V supply and reach 2.05 V at fast (section 4), above the 1.8 V (90 % of the kit's 2.0 V) that the plan allows; the amplitude control that is to hold them is not built yet (section 6).

## 2. Ports

The ports of vco_core are listed in the table below. vco_tank has ports gp gn dp dn sp sn ctg ctd cts, and ctd must be tied to vdd at the level above.

| Port | Direction | Function |
|---|---|---|
| dp, dn | inout | drains, tied to the drain winding and to the quadrature divider clock inputs |
| gp, gn | inout | gates, tied to the gate winding |
| sp, sn | inout | sources, tied to the source winding |
| ctg | output | gate-winding centre tap, class-C bias |
| cts | inout | source-winding centre tap, tail |
| vtune | input | fine tuning, 0.30 to 0.84 V window |
| band14 ... band0 | input | thermometer code, 1 = capacitor in, a higher code gives a lower frequency |
| ibias | input | sinks 100 uA into a diode-connected NMOS (0.55 V at tt) |
| vdd, vss | supply | 1.2 V and ground |

## 3. Testbench

The testbench (benches/vco.sp with alloq/vco_post.py) feeds ibias from the bias cell, as the analog top does, so that the oscillator sees the bias cell's current at each corner (101, 111 and 97 uA at tt, slow and fast, bias bench); the same cell feeds the divider, and its lane outputs are held by diode loads as in the bias bench. The drains are loaded with the quad_divider cell (its extraction in sign-off runs), whose outputs carry one 7 um MIM cap each. The oscillator alone is fed from Vdd, and the bias cell and the divider have their own supplies. For every code and vtune of 0.30, 0.57 and 0.84 V the tank is started by a 40 mA, 50 ps charge kick, and a trapezoidal transient with a 2.8 ps maximum step runs to 4.2 ns. The 2.2 to 4.2 ns window is written to the run folder, and a file that does not cover it fails the post script. A last run starts from the operating point at code 15 and vtune 0.30 V with a 1 uA, 50 ps kick (about 20 uV differential) and runs 20 ns. The post script writes vco_tuning.txt (code, vtune, frequency) to the run folder, and `python3 scripts/plot_tuning.py FILE` draws doc/plots/tuning_curves.png from it.

The figures are defined in the next table.

| Figure | Definition |
|---|---|
| f_low_ghz, f_high_ghz | lowest and highest frequency over all codes and the three vtune values |
| band_overlap_mhz | smallest overlap of adjacent codes over the window |
| fine_range_min_mhz | smallest frequency change from vtune 0.30 to 0.84 V over the codes |
| step_max_mhz | largest change between adjacent codes at equal vtune |
| fine_cover_mhz | fine_range_min less step_max less two search counts of 27 MHz |
| kvco_min/max_mhz_per_v | least-squares slope over the window, per code |
| kvco_spread_pct | largest departure of either half-window slope from the slope of its code |
| vco_power_mw | largest mean power from Vdd over all runs |
| swing_v, swing_max_v | smallest and largest peak differential drain voltage over all runs |
| swing_error_pct | largest departure of either from the 0.75 V target, in percent |
| drain_cm_v, ibias_v | mean drain common mode and ibias voltage |
| peak_vds_v, peak_vgs_v, peak_vgd_v | largest magnitude at vtune 0.30 and 0.84 V over the pair, the tail, varactor groups 1 and 3 (gate to the varactor node) and the bit-14 switch |
| peak_device_v | largest of the three over every run |
| window_drift_mhz, window_swing_drift_pct | largest change of frequency and of swing from the first to the second half of a window, which shows whether the run had settled |
| startup_ns | time from the 20 uV kick until the swing first reaches 90% of its final value |
| band_for_7p15, kvco_7p15_mhz_per_v | code whose mid-window frequency is nearest 7.15 GHz, and its Kvco |

## 4. Results

The table gives one run at each corner with the bias cell feeding the bench (`signoff sim signoff/alloq.toml vco --corner tt|slow|fast --out build/signoff/b14_vco_CORNER`, schematic with the extracted divider as the tank's load, 4 to 7 minutes of CPU at each corner).

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 6.524 | 6.329 | 6.741 |
| f_high_ghz | 7.498 | 7.339 | 7.69 |
| band_overlap_mhz | 89.1 | 89.61 | 83.92 |
| fine_range_min_mhz | 141.1 | 143.1 | 136.3 |
| step_max_mhz | 59.19 | 60.66 | 61.54 |
| fine_cover_mhz | 27.95 | 28.46 | 20.75 |
| kvco_min_mhz_per_v | 261.4 | 265 | 252.4 |
| kvco_max_mhz_per_v | 287.4 | 299.8 | 278.1 |
| kvco_spread_pct | 11.41 | 14.29 | 9.594 |
| vco_power_mw | 11.95 | 11.74 | 12.57 |
| swing_v | 0.8096 | 0.5574 | 1.031 |
| swing_max_v | 1.189 | 0.9685 | 1.415 |
| swing_error_pct | 58.51 | 29.13 | 88.6 |
| drain_cm_v | 1.198 | 1.137 | 1.258 |
| ibias_v | 0.5552 | 0.63 | 0.5017 |
| peak_vds_v | 1.648 | 1.504 | 1.794 |
| peak_vgs_v | 1.26 | 1.137 | 1.38 |
| peak_vgd_v | 1.694 | 1.504 | 2.047 |
| peak_device_v | 1.694 | 1.504 | 2.047 |
| window_drift_mhz | 2.232 | 1.619 | 2.662 |
| window_swing_drift_pct | 0.8484 | 0.7177 | 0.8131 |
| startup_ns | 3.563 | 5.964 | 2.858 |
| band_for_7p15 | 5 | 2 | 9 |
| kvco_7p15_mhz_per_v | 285.4 | 299 | 269.5 |

The rows `vco_peak_device` (at most 1.8 V) and `vco_swing_target` (within 15 % of 0.75 V) miss: the pair's gate to drain reaches 2.047 V at fast, and the swing runs 0.81 to 1.19 V at tt, 0.56 to 0.97 V at slow and 1.03 to 1.42 V at fast. Both stand on the pending list (section 6). Against the earlier bench with an ideal 100 uA the bias cell's current (101, 111 and 97 uA) moves the slow corner most: the swing at slow code 15 rose from 0.47 to 0.56 V, f_high fell by 22 MHz and the start-up time fell from 7.4 to 6.0 ns. The frequency still moves by 1.6 to 2.7 MHz between the halves of the 2.2 to 4.2 ns window, from the slow bias nodes of the core (doc/notes/loop.md, L4).

At tt the band covers the design range of 6.55 to 7.47 GHz. Both extreme corners still cover 6.85 to 7.15 GHz with overlapping codes, and fine_cover stays positive. The bank step exceeds 59 MHz at every corner, and the Kvco spread is 9.6 to 14.3 %, because the MIM bank and the varactor move differently over the corners.

The capacitance at each drain node was taken from an AC run of the core and the divider with the gates and sources held at AC ground (tt, vtune 0.57 V). It is 3.05 pF at code 0 and 4.17 pF at code 15, without the 30 fF shunt C of the coil.

The peak voltages at the fast corner break down as follows (vco bench at fast with the ideal 100 uA of the earlier bench, previous release).

| Device | Vds | Vgs | Vgd |
|---|---|---|---|
| pair | 1.59 V | 1.33 V | 1.96 V |
| tail | 0.56 V | | |
| varactor (gate to vtune) | | 1.40 V | 1.40 V |
| bit-14 switch, off | 1.76 V | | 1.76 V |

The pair's gate-drain voltage of 1.96 V and the drain peak of 1.93 V lie well above the 1.26 V supply of the fast corner. The paper uses thick-oxide devices for this reason. Keeping lv devices needs a lower swing at the fast corner (an amplitude loop on the tail) or a reliability check against the PDK's limits, which has not been made.

Note that the divider sees a drain common mode equal to vdd (1.198 V at tt), because the drain winding centre tap is tied to vdd. The quadrature divider AC-couples to the drains, so this is only a limit on its coupling capacitors.

## 5. Design failures

Figures in this section come from hand runs of the vco deck at the named corner, with the PDK models called directly, unless a sign-off run is named.

| Failure | Cause | Fix |
|---|---|---|
| No oscillation after a 2 mA, 50 ps kick (48/0.13 um pair, 6 mA tail, ctg 0.86 V, gate winding 400 pH, tt) | The tail sat in triode (cts 0.18 V), and with the gate at 0.73 of the drain swing and the source at 0.32 in phase with it, only 0.41 of the drain swing reached gate to source. | Tail raised to 8 mA, pair to 64 um, ctg to 0.94 V. |
| Bank elements needed about 40 fF, below the 7 um minimum MIM (75 fF) | The first tank (400 pH drain) had too little capacitance for 15 steps of 1.5%. | Tank inductances scaled by 0.6, so every element is at least a 7 um MIM. |
| Odd bits stepped 60 to 62 MHz against 53 to 55 MHz for even bits (tt) | A source element on every odd bit added to the drain step. | Source element moved from bit 1 to bit 14, and the drain elements graded with the bit. |
| A 20 uV kick decayed (time constant 2 ns) at code 15, vtune 0.30 V (64 um pair, gate winding 403 pH, tt) | Pair gm of 25.5 mS at 3.5 mA was too low for the tank loss with all switches on. | Pair to 128 um (33 mS) and gate winding to 600 pH, after which the swing grew with a 0.9 ns time constant. |
| Start-up from 20 uV failed at the slow corner (sign-off run, slow, 128 um pair, 8 mA tail) | At 125 C the winding R rises by 38% and the pair gm falls to 28 mS. The 20 uV kick decayed with a 3.5 ns time constant. | Pair to 192 um, tail to 8.8 mA, switches to 60 um and gate winding to 800 pH. The swing then grows by about 4.5 times a nanosecond at slow, and the start-up run reaches 90% in 7.3 ns. The range was retuned with smaller fixed caps, larger bank elements and larger varactors. |
| Oscillator power 12.02 mW at tt with a 1:90 tail (sign-off run, tt) | Over the 12 mW budget. | Tail mirror ratio to 1:88. |

## 6. Amplitude control

The plan asks for amplitude control on the tail that acts after every band change and in lock, holding the differential drain swing within 15 % of its target at every band, corner and temperature and every device below 1.8 V (90 % of the kit's 2.0 V). It supersedes the 3-bit tail trim set once before band search (finding_tail_trim of the first loop's review), which could follow neither the band nor the temperature. The target is 0.75 V differential peak: it keeps the pair's gate to drain near 1.2 V, it lies inside the drive range over which the divider bench proves the divider and converter (0.235 to 0.715 V a drain), and the slow corner's code 15 reaches it with about 14 mA of tail current. The vco bench prints the swing against that target (`swing_error_pct`) and the largest voltage across any two terminals of the pair, tail, varactors and last switch over every band and vtune (`peak_device_v`), and the rows `vco_swing_target` and `vco_peak_device` hold them at every corner. Two attempts are recorded below; neither is in `netlists/vco_core.sp`, and both rows stand on the pending list with the figures of section 4.

### Attempt 1: a continuous loop, sized in scratch runs

A peak detector and a continuous loop were sized in a scratch deck of the vco bench fed by the bias cell, with code 15 at vtune 0.30 V and code 0 at vtune 0.84 V, the two ends of the swing, at tt, slow and fast (hand runs of 12 to 40 ns from the operating point with the bench's 40 mA kick). Each row is one change and what the runs showed. The design that attempt 2 took is the row marked kept.

| Step | Result | Change |
|---|---|---|
| Integrator output on the tail gate, detector hold 0.2 pF drained by 10 uA | The integrator slewed up from 0.03 V and the swing was still 0.99 V at 19 ns (tt, code 15); the detector could fall only 50 mV/ns | A drive stage with a current cap between integrator and tail, 75 fF and 20 uA on the detector (270 mV/ns) |
| Degenerated input pair with L 0.5 um loads, 0.15 to 0.34 pF | pk - rp settled at -13 to -18 mV over actl's range (DC gain near 8); with 0.15 pF fast code 0 swung between 0.26 and 1.09 V, and slow code 15 stopped at 0.61 V with the drive at its end | Pair and loads at L 1 um, no degeneration, 704 um tail |
| 1 pF with a 3 kOhm zero, 704/0.5 um tail at 16:1 | Fast code 0 still swung between 0.69 and 1.19 V over 11 to 14 ns, slow code 15 stopped at 0.67 V | Tail at L 0.3 um and 11.7:1 (its gate pole near 300 MHz), drive PMOS to 192 um, cap to 15 times ibias |
| 0.5 to 2 pF, 100 uA | Fast code 0 dipped to 0.47 to 0.58 V after the start and rang for some 10 ns | 200 uA, a floor on actl |
| 2 pF, 200 uA (kept) | Within 1 % by 20 ns at tt and at fast code 15; fast code 0 between 0.72 and 0.89 V over 12 to 20 ns, 0.776 V by 24 ns; slow code 15 2 % off at 19 ns | Taken by attempt 2 |
| 3.75 pF | Fast code 0 settled without ringing, tt took about 35 ns | Not kept |
| Degenerated pair at 400 uA with 3.75 pF | 24 mV of pk - rp left at 40 ns at tt | Not kept |
| Gate bias of the followers through 21 kOhm, 0.22 pF on vra and vsb | 16.6 nV/rtHz at pk - rp at 10 MHz (noise run of the core at its operating point), from the string and the gate resistors | 2.5 kOhm gate bias, 2.4 pF on vra and vsb: 12.2 nV/rtHz |

The loop of the kept row, as attempt 2 built it:

- Detector. Each drain reaches an 8/0.13 um NMOS follower through a 10 um MIM (153 fF), with the gate biased at vsb = 0.625 vdd through 2.5 kOhm. The two followers share pk, held by 75 fF and drained by 20 uA. A replica pair of the same followers at vra = 0.821 vdd, with the same current, gives rp, so the followers' threshold drops out and the set point is a supply fraction of a 60 kOhm rppd string.
- Integrator. An NMOS pair (8/1 um, 200 uA) with a PMOS mirror load (20/1 um) integrates pk - rp on 2 pF into actl; an NMOS from vsb holds actl above about 0.2 V while the oscillator starts.
- Drive. A PMOS (192/0.5 um) turns actl into the current of a diode (60/0.3 um), which the tail (704/0.3 um) copies at 11.7 to 1, under a PMOS source that caps the diode's current at 15 times ibias (about 18 mA of tail).

### Attempt 2: the loop in the netlist, with every bench on it (not kept)

The loop of attempt 1 went into vco_core with the varactors cut from 30 to 24 um (below), and the benches that read the oscillator waited for it: the vco bench read 22 to 24 ns of 24 ns runs, the model bench's bank table became one sweep a vtune with a bit added every 8 ns and its impulse sensitivity kicks started at 26 ns, and the loop and settle benches' preset runs read 26 to 32 ns. The pump trim table of the logic was derived again from the new Kvco. Runs of that state (`signoff sim signoff/alloq.toml BENCH --corner CORNER`, schematic with the extracted divider, all on the same netlist):

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Swing, every code and vtune run | 0.733 to 0.748 V | 0.724 to 0.771 V | 0.766 to 0.837 V | vco (codes 0 to 11 at tt and fast and 0 to 12 at slow; the runs were stopped there) |
| `peak_device_v` | 1.465 V | 1.419 V | 1.559 V | vco, same runs |
| Frequency change within the reading window | 0.33 MHz | 1.29 MHz | 4.12 MHz | vco, same runs |
| Kvco over the codes run | 286 to 365 MHz/V | 237 to 317 MHz/V | 311 to 384 MHz/V | vco, same runs |
| Bandwidth over the three channels | 4.28 to 4.71 MHz | 1.82 to 3.42 MHz | 4.43 to 5.11 MHz | model |
| Random jitter | 0.371 ps | 0.536 ps | 0.254 ps | model |
| Lock over the last 20 of 40 cycles, step error, loop-gain scale | 7.36 ps, 19.29 %, 1.28 | | | loop |
| Settling from 50 ps | 6.59 ps | | | settle |

The loop held its swing within 3.4 % at tt and slow and 11.7 % at fast and every device below 1.56 V, and the loop at tt locked within 7.36 ps. It was not kept, for these reasons:

1. Kvco. With the swing held at 0.75 V the varactors' C-V is no longer flattened by a large swing. With the 30 um varactors Kvco at codes 0 to 9 rose from 282 to 292 MHz/V to 344 to 419 MHz/V at tt (the earlier core's swing fell from 1.19 to 0.81 V over the codes and flattened it), and the model gave 4.97 to 5.43 MHz of bandwidth at tt against the 5 MHz row. With 24 um varactors Kvco ran 260 to 365 MHz/V at tt, the pump trim stood at its floor with Icp Kvco 6.7 to 21.7 % above the design value at codes 0 to 6, and Kvco changed with vtune in opposite ways at slow (falling) and fast (rising). The model's bandwidth then missed the 3 to 5 MHz row at slow (1.82 MHz) and fast (5.11 MHz). At slow part of that is the bench's: the local Kvco was taken against the bank sweep's reading, which the loop's slower settling after a band step biased (147 and 177 MHz/V at P = 14.3 and 13.7 against 237 to 317 MHz/V in the vco bench), so the bank sweep needs a longer step or the local Kvco two runs of its own.
2. The loop-gain scale at tt moved from 1.004 to 1.28 (row 0.85 to 1.15), and the loop started 5.3 MHz below the channel, as the swing and with it the frequency settled after release (the pushing of the held swing is about 64 MHz/V, below).
3. At fast code 0 to 3 the frequency still moved by 1.7 to 4.1 MHz within the 22 to 24 ns window.
4. CPU: the vco bench took about 40 minutes a corner on a loaded machine, and the model bench's oscillator runs two to three times their earlier time.

Attempt 3 is to hold a larger swing, near the 0.95 to 1.0 V at which the earlier core's mid codes ran (287 to 290 MHz/V), with the varactor groups' biases set again for the held swing so that Kvco stays flat over vtune at every corner; the pair's gate to drain was 1.43 V at 0.94 V of swing in scratch runs of attempt 1's loop (tt, code 5, 30 um varactors), where Kvco was 333 MHz/V against 377 MHz/V at 0.75 V. A first look in scratch runs (tt, the loop of attempt 2 with 30 um varactors and its set point raised to about 0.97 V, codes 5 and 12) gave Kvco 324 and 281 MHz/V, flat over vtune (323 and 325, 279 and 282 MHz/V over the two halves of the window), every device below 1.56 V and 11.3 to 15.1 mW; against the fixed-tail core's 290 and 275 MHz/V the middle codes stay 12 % higher, so the varactor groups and the pump trim still need setting for it. A trim stepped by the sequencer from a comparator on the same detector, static in every bench, is the other way.

### Noise of the loop

Within its bandwidth (some 20 to 50 MHz) a continuous loop makes the swing follow the detector's noise, and the swing moves the frequency. In attempt 2, with the set point moved by 20.9 mV the settled swing moved by 53 mV and the frequency by -3.4 MHz (tt, code 5, 0.57 V, two 24 ns scratch runs), so the loop's noise reaches the frequency as 64 MHz/V of swing times 2.54 V/V times the noise at pk - rp. With 12.2 nV/rtHz there (a noise run of the core at its operating point, where the followers conduct steadily, so it is an estimate), the oscillator would see about 2 Hz/rtHz of frequency noise, -117 dBc/Hz at 1 MHz, near the core's own -120.6 dBc/Hz (model bench at tt), and about 0.02 ps of jitter from 4 to 30 MHz. This is a hand estimate, not a run, and a model of a built loop would need the term.

## 7. Open items

- Amplitude control (section 6): the pair's gate to drain reaches 2.05 V at fast and the swing spreads over bands and corners (rows `vco_peak_device` and `vco_swing_target`, pending after two attempts).
- The bank step (up to 61.9 MHz) and the Kvco spread (up to 10.9%) exceed the design targets at the slow and fast corners.
- Kvco runs 255 to 277 MHz/V at tt, against the 240 MHz/V of the first loop cut.
- The coil values are a schematic estimate. The temperature coefficient of the winding R is the bulk value for aluminium.
- Sizes come from bench runs, not from the swept gm/ID tables.
