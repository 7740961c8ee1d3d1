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

Thin-oxide lv devices are used throughout. Their peak voltages exceed the 1.2 V supply (section 4), which is an open reliability item.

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

The testbench (benches/vco.sp with alloq/vco_post.py) feeds 100 uA into ibias through a PMOS mirror and loads the drains with the quad_divider cell from netlists/, whose outputs carry one 7 um MIM cap each. The oscillator alone is fed from Vdd, and the bias mirror and the divider have their own supplies. For every code and vtune of 0.30, 0.57 and 0.84 V the tank is started by a 40 mA, 50 ps charge kick, and a trapezoidal transient with a 2.8 ps maximum step runs to 4.2 ns. The 2.2 to 4.2 ns window is written to the run folder. A last run starts from the operating point at code 15 and vtune 0.30 V with a 1 uA, 50 ps kick (about 20 uV differential) and runs 20 ns. The post script writes vco_tuning.txt (code, vtune, frequency) to the run folder, and `python3 scripts/plot_tuning.py FILE` draws doc/plots/tuning_curves.png from it.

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
| swing_v | smallest peak differential drain voltage over all runs |
| drain_cm_v, ibias_v | mean drain common mode and ibias voltage |
| peak_vds_v, peak_vgs_v, peak_vgd_v | largest magnitude at vtune 0.30 and 0.84 V over the pair, the tail, varactor groups 1 and 3 and the bit-14 switch |
| startup_ns | time from the 20 uV kick until the swing first reaches 90% of its final value |
| band_for_7p15, kvco_7p15_mhz_per_v | code whose mid-window frequency is nearest 7.15 GHz, and its Kvco |

## 4. Results

The table gives one run at each corner (`signoff sim signoff/alloq.toml vco --corner tt|slow|fast`, schematic with the extracted divider as the tank's load, about 7 minutes of CPU at each corner).

| Figure | tt | slow | fast |
|---|---|---|---|
| f_low_ghz | 6.525 | 6.328 | 6.738 |
| f_high_ghz | 7.502 | 7.361 | 7.681 |
| band_overlap_mhz | 90.97 | 95.47 | 80.25 |
| fine_range_min_mhz | 143 | 149.2 | 132.9 |
| step_max_mhz | 59.14 | 62.02 | 61.37 |
| fine_cover_mhz | 29.87 | 33.18 | 17.52 |
| kvco_min_mhz_per_v | 264.8 | 276.3 | 246.1 |
| kvco_max_mhz_per_v | 291.7 | 325.3 | 269.3 |
| kvco_spread_pct | 11.42 | 13.98 | 9.503 |
| vco_power_mw | 11.74 | 10.43 | 12.91 |
| swing_v | 0.7944 | 0.47 | 1.052 |
| drain_cm_v | 1.198 | 1.137 | 1.258 |
| ibias_v | 0.5522 | 0.6055 | 0.5059 |
| peak_vds_v | 1.643 | 1.471 | 1.8 |
| peak_vgs_v | 1.277 | 1.109 | 1.424 |
| peak_vgd_v | 1.691 | 1.471 | 2.04 |
| startup_ns | 3.639 | 7.386 | 2.785 |
| band_for_7p15 | 5 | 2 | 9 |
| kvco_7p15_mhz_per_v | 289.6 | 324.3 | 261.3 |

At tt the band covers the design range of 6.55 to 7.47 GHz. Both extreme corners still cover 6.85 to 7.15 GHz with overlapping codes, and fine_cover stays positive. The bank step exceeds 59 MHz at every corner, and the Kvco spread is 9.5 to 14.0 %, because the MIM bank and the varactor move differently over the corners.

The capacitance at each drain node was taken from an AC run of the core and the divider with the gates and sources held at AC ground (tt, vtune 0.57 V). It is 3.05 pF at code 0 and 4.17 pF at code 15, without the 30 fF shunt C of the coil.

The peak voltages at the fast corner break down as follows (vco bench, fast).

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

## 6. Open items

- Peak device voltages at the fast corner exceed the supply by up to 0.7 V on thin-oxide devices (section 4).
- The bank step (up to 61.9 MHz) and the Kvco spread (up to 10.9%) exceed the design targets at the slow and fast corners.
- Kvco runs 255 to 277 MHz/V at tt, against the 240 MHz/V of the first loop cut.
- The coil values are a schematic estimate. The temperature coefficient of the winding R is the bulk value for aluminium.
- Sizes come from bench runs, not from the swept gm/ID tables.
