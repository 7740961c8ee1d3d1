# ALLOQ

ALLOQ is a 6.85 to 7.15 GHz fractional-N charge-pump PLL on IHP SG13G2 (1.2 V CMOS). It gives a four-lane serial link four quadrature phases at 3.425 to 3.575 GHz from a 250 MHz reference. The oscillator is an NMOS LC core on a harmonic-impedance-expanding tank, and a 10-bit DTC delays each divider edge by the accumulator residue, so the detector sees almost no quantization error. The IP ships as hand-written SPICE cells, SystemVerilog logic, plain ngspice testbenches and Python measurement code.

This release holds the first closed loop and the repairs that its review asked for. Every analog cell exists as transistors, the loop locks on behavioural cells, and the whole transistor loop runs 40 reference cycles at the typical corner with the accumulator acting through d_cosim. The loop filter has a third pole toward the varactors, the loop is preset through its own filter and held at the preset until the oscillator has built up, the code retimer is built from hand transistor latches, and the reference buffer rests at a rail without a sine. On transistors the loop still holds more than the 25 ps limit over its last 20 cycles, so the row `lock_tt` is not met yet (doc/notes/loop.md). Range over corners, the control logic, the phase-domain model and the layout come next. The figures that are not met yet are listed in `signoff/pending`.

## 1. Block diagram

The diagram shows the signal path with the cell names of the netlists.

```
 ref_in ─► ref_buffer ─► pfd ─up/dn─► charge_pump ─► loop_filter ─vtune_vco─► vco_core ═ vco_tank
                          ▲  └─sign─┐                                           │ drains
                          │ fb      ▼                                           ▼
                         dtc ◄─ code_retimer ◄══ words ══ accumulator        quad_divider
                          ▲        ▲   │ p                (125 MHz)           │ I/Q
                          │        │   ▼                                      ├─► lane_buffer ×4 ─► lanes
                          └─ div ──┴── mmd ◄── cml_to_cmos ◄── I              │
                                               cml_to_cmos ◄── Q (dummy) ─────┘
         bias ─► vco_core, quad_divider, lane_buffer ×4
```

## 2. Results

The table gives each figure with the run that made it. Every figure here comes from the schematic (transistor netlists with kit devices, junction areas and estimated wire loads). None comes from the model or an extracted layout yet. The runs are `signoff sim signoff/alloq.toml BENCH --corner tt` unless stated, and the same benches run in `signoff run`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock error, last 20 of 40 cycles, tt | 30.9 ps (missed) | 25 ps | loop, tt |
| Power, every analog cell with the lane buffers, tt | 40.1 mW | 90 mW | loop, tt |
| Oscillator frequency at the start and end of the loop, less the channel | -1.28 and -1.00 MHz | | loop, tt |
| C1 less vtune over the last five cycles | 7.5 mV | | loop, tt |
| Second harmonic on the pump node, peak to peak | 1.0 mV | | loop, tt |
| CPU time of the loop bench, tt | 3131 s (40-cycle run), 4696 s (bench) | | loop, tt |
| Oscillator range, tt, vtune 0.30 to 0.84 V | 6.532 to 7.512 GHz | 6.85 to 7.15 GHz | vco, tt |
| Smallest overlap of adjacent bank codes, tt | 91.0 MHz | 0 MHz | vco, tt |
| Window fine range less one step and two counts, tt | 29.9 MHz | 0 MHz | vco, tt |
| Kvco over the window, tt | 265 to 292 MHz/V | | vco, tt |
| Oscillator start from a 10 uV disturbance, tt | 3.6 ns | 50 ns | vco, tt |
| Oscillator power, tt | 11.7 mW | | vco, tt |
| Pump current at code 4, tt | 265.5 uA | | pumpdet, tt |
| Up and down mismatch at 0.30 and 0.84 V, tt | 0.47 and 0.69 % | 2 % | pumpdet, tt |
| Sampler offset at trim 0, tt | -0.59 ps | | pumpdet, tt |
| DTC range, tt | 490.6 ps | 292 ps | dtc, tt |
| DTC INL over 64 codes, tt | 7.1 ps | | dtc, tt |
| Quadrature error, nominal devices, tt | 0.14 deg | 2.5 deg | divider, tt |
| Reference buffer level with the sine removed, tt | 1.20 V | a rail | refbuf, tt |
| Retimer capture errors and word A margin, tt | 0, 0.30 ns | 0 | retimer, tt |

The loop figures come from `signoff run` in `.ci/run` on a clean clone, and a hand run of the same deck gave 30.8 ps. The vco bench tunes the varactors through the loop filter, as the loop does.

## 3. Set-up

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace. `signoff` runs the benches at the corners of `signoff/alloq.limits.toml` and holds every figure to the specification. Only its last line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending`, it ends with `SIGNOFF OPEN`.

Two commands are needed. The first builds the sizing tables and the co-simulated logic, and the second runs the tests and `signoff run` on each configuration in `signoff/`.

```
make
make test
```

`make behavioural` runs the loop on behavioural cells, and `make plots` redraws the plots from the last sign-off run. The plots are the tuning curves of the vco bench at tt (doc/plots/tuning_curves.png) and the lock transient of the loop bench at tt (doc/plots/lock_transient.png), both schematic.

## 4. Contents

The table lists the folders.

| Folder | Contents |
|---|---|
| netlists/ | one transistor subcircuit a file for each leaf cell, and the analog top in netlists/top/ |
| behavioural/ | behavioural models with the same ports, for the behavioural loop and block swaps |
| rtl/ | the accumulator in SystemVerilog |
| benches/ | ngspice testbenches, the d_cosim wrapper of the logic and bench generators |
| alloq/ | measurement code, post scripts, the loop deck writer and the loop bench |
| scripts/ | kit sweeps for the sizing tables, and plot scripts |
| tests/ | pytest cases, with inputs written by the project in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, datasheet, plots and design notes |

## 5. Sign-off time

The loop bench is the longest run, and the table gives its CPU time at tt, from the figures that the bench prints.

| Step of the loop bench | CPU time |
|---|---|
| Oscillator presets, DTC fit and two whole-loop placement runs | 1565 s |
| 40-cycle loop after a 11.3 ns preset hold (171 ns) | 3131 s |
| Whole bench (wall time 4910 s) | 4696 s |

The figures come from the loop bench of `signoff run` in `.ci/run` on a clean clone with an empty HOME. That whole `.ci/run` took 84 minutes of wall time and 180 minutes of CPU (user time) on 8 cores, while two other loop runs shared the machine for its first hour. The 40-cycle run alone (52 CPU minutes) stays under an hour, but the whole loop bench (78 CPU minutes) is above both the 30 minutes a corner that the specification allows and an hour, so the 40-cycle run runs at tt only and stops with an error at slow and fast (doc/notes/loop.md). Every other bench at a corner takes under 10 CPU minutes (the vco bench, 9.5 minutes at tt, is the longest). The other benches of `signoff run` run beside the loop bench on the machine's other cores.
