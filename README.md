# ALLOQ

ALLOQ is a 6.85 to 7.15 GHz fractional-N charge-pump PLL on IHP SG13G2 (1.2 V CMOS). It gives a four-lane serial link four quadrature phases at 3.425 to 3.575 GHz from a 250 MHz reference. The oscillator is an NMOS LC core on a harmonic-impedance-expanding tank, and a 10-bit DTC delays each divider edge by the accumulator residue, so the detector sees almost no quantization error. The IP ships as hand-written SPICE cells, SystemVerilog control logic, plain ngspice testbenches, Python measurement code and a NumPy and SciPy phase-domain model.

This release runs the 40-cycle transistor loop and the carrier-free settle bench at every corner in `signoff run`, with the reference buffer started in its driven state: in the channel P = 14.3 (7.15 GHz), started with a 50 ps phase error after the preset hold, the loop stays within 12.17, 20.74 and 17.72 ps of aligned edges over the last 20 of 40 cycles at tt, slow and fast against the 25 ps limit, with the quadrature divider drawn and simulated from its extraction (doc/notes/layout.md). It also brings the second review's oscillator and DTC targets into rows: the vco bench now takes its bias from the bias cell and holds the largest device voltage to 1.8 V and the swing to 15 % of its 0.75 V target at every corner, the DTC's INL tone to 0.2 ps and its monotonicity, and the retimer's capture with div ahead by the largest DTC delay. The oscillator still puts 2.05 V across its pair at fast and its swing spreads from 0.56 to 1.42 V; two attempts at amplitude control on the tail are recorded in doc/notes/vco.md (section 6), the last of which held the swing within 11.7 % at every corner and locked the loop at tt, but raised Kvco and took the loop bandwidth out of its row at slow and fast, so it is not in the netlist. These rows, the DTC's tone, the loop-gain scale at slow and fast, the fractional spur at slow, the DTC gain residue and the other figures not met yet, with the parts of the specification not built yet, are listed in `signoff/pending`.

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

The table gives each figure with the run that made it and its source: schematic (transistor netlists with kit devices, junction areas and estimated wire loads), with the quadrature divider taken from its extracted layout wherever a bench holds it, extracted (the divider alone, from its layout) or model (the phase-domain model fitted to block runs of its own bench at the same corner, those runs also on the extracted divider). The runs are `signoff sim signoff/alloq.toml BENCH --corner CORNER` and, for the divider alone, `signoff run signoff/quad_divider.toml`, and the same benches run in `signoff run`. The loop and settle benches were run for this release at every corner, the pumpdet, retimer and retimer_p137 benches at tt, the vco bench, now fed by the bias cell, at every corner, and every bench runs in the `signoff run` of `.ci/run`. The other figures come from the runs of the previous release, whose benches and netlists are unchanged.

| Figure | Value | Limit | Run, source |
|---|---|---|---|
| Lock error at P = 14.3 with a 50 ps start after the preset hold, last 20 of 40 cycles, tt / slow / fast | 12.17 / 20.74 / 17.72 ps | 25 ps | loop, schematic with the extracted divider |
| Reference edges against a 250 MHz grid over the 40 compared cycles, tt / slow / fast | 0.335 / 0.328 / 0.015 ps | 1 ps | loop, schematic with the extracted divider |
| Edges of ref or fb without the other's within a quarter period, tt / slow / fast | 0 / 0 / 0 | 0 | loop, schematic with the extracted divider |
| Power, every analog cell with the lane buffers, tt | 41.0 mW | 90 mW | loop, schematic with the extracted divider |
| Oscillator frequency at the start and end of the loop, less the channel, tt | -1.89 and -1.07 MHz | | loop, schematic with the extracted divider |
| C1 less vtune over the last five cycles, tt | 7.7 mV | | loop, schematic with the extracted divider |
| Second harmonic on the pump node, peak to peak, tt | 0.68 mV | | loop, schematic with the extracted divider |
| Model against transistors on the 50 ps step over 40 cycles, rms difference, tt / slow / fast | 10.63 / 17.08 / 14.14 % | 20 % | loop, schematic with the extracted divider, and model |
| Loop-gain scale that fits the model's step response to the transistors', tt / slow / fast | 1.004 / 0.723 / 0.692 (missed at slow and fast) | 0.85 to 1.15 | loop, schematic with the extracted divider, and model |
| Oscillator range, vtune 0.30 to 0.84 V, bias from the bias cell, tt / slow / fast | 6.524 to 7.498 / 6.329 to 7.339 / 6.741 to 7.690 GHz | 6.85 to 7.15 GHz | vco, schematic |
| Smallest overlap of adjacent bank codes, tt / slow / fast | 89.1 / 89.6 / 83.9 MHz | 0 MHz | vco, schematic |
| Largest voltage across two terminals of the oscillator's pair, tail, varactors and last switch, every code and vtune, tt / slow / fast | 1.694 / 1.504 / 2.047 V (missed at fast) | 1.8 V | vco, schematic |
| Oscillator swing, departure from its 0.75 V target over every code and vtune, tt / slow / fast | 58.5 / 29.1 / 88.6 % (missed) | 15 % | vco, schematic |
| Random jitter, 10 kHz to 100 MHz, tt / slow / fast (estimate) | 0.36 / 0.53 / 0.25 ps | 1.5 ps | model, model |
| Oscillator figure of merit at 1 MHz, tt / slow / fast (estimate), tank noise with its windings on the core | 188.0 / 184.8 / 189.9 dB | 174 dB (stretch) | model, model |
| Reference spur at vtune 0.57 V with 350 MHz/V, tt / slow / fast | -55.6 / -53.6 / -57.2 dBc | -42 dBc | pfdcp, schematic |
| Reference spur at vtune 0.57 V with 350 MHz/V, worst of 20 mismatch samples, tt | -53.2 dBc | -42 dBc | pfdcp, schematic |
| Worst fractional spur, twelve channels each after its own cold start, tt / slow / fast | -43.08 / -39.70 (missed) / -44.07 dBc | -40 dBc | model, model |
| DTC gain residue left by the LMS, worst of 44 cold starts and twelve sweep channels, tt / slow / fast | 0.38 / 0.22 / 0.31 % (missed) | 0.1 % (row of the plan) | model, model |
| Bandwidth, P = 13.7 to 14.3, with the logic's pump trim and the pump's charge gain, tt / slow / fast | 3.88 to 4.52 / 3.56 to 4.27 / 4.33 to 4.68 MHz | 3 to 5 MHz | model, model |
| Phase margin, tt / slow / fast | 59.2 / 51.6 / 59.3 deg (least) | 45 deg | model, model |
| Lock from cold start on the logic's bank bits and trim, worst of eleven channels and four seeds, tt / slow / fast | 17.13 / 17.09 / 17.62 us | 30 us | model, model |
| DTC gain error after LMS against a line and square term, worst of 44 cold starts, tt / slow / fast | 0.28 / 0.18 / 0.34 % | 2 % | model, model |
| DTC range, codes changed at the output edge, tt / slow / fast | 481.8 / 614.3 / 301.9 ps | 292 ps | dtc, schematic |
| DTC INL tone at a fraction of 1/64, codes changed as the retimer changes them, tt / slow / fast | 2.06 / 2.29 / 1.77 ps (missed) | 0.2 ps | dtc, schematic |
| DTC delay rising with every code step, tt / slow / fast | no / no / no (missed) | yes | dtc, schematic |
| DTC tone along the channel's sequence after the gain and bow words, tt / slow / fast | 0.24 / 2.55 / 0.21 ps | 0.2 ps (plan) | dtc, schematic |
| Quadrature error, worst of 30 mismatch samples, tt | 0.88 deg | 2.5 deg | quadrature, schematic with the extracted divider |
| Duty cycle, 30 mismatch samples, tt | 48.82 to 50.97 % | 48 to 52 % | quadrature, schematic with the extracted divider |
| Quadrature error and duty, nominal devices, tt / slow / fast | 0.003 / 0.006 / 0.002 deg, 49.95 to 49.96 % | 2.5 deg, 48 to 52 % | quadrature, schematic with the extracted divider |
| Quadrature error from the divider's mismatch, 3 sigma, matching budget, tt | 0.90 deg | 1 deg (plan) | scripts/quad_matching.py, schematic |
| Divider alone, division at 6.85 and 7.15 GHz with 0.235 V on each drain, tt / slow / fast | right / right / right | right | quad_divider, extracted |
| Divider alone, output swing at 7.15 GHz with that drive, peak differential, tt / slow / fast | 0.341 / 0.191 / 0.379 V | | quad_divider, extracted |
| Divider alone, supply power at 7.0 GHz, tt / slow / fast | 5.34 / 4.42 / 6.07 mW | 6 mW (plan) | quad_divider, extracted |
| Divider layout: DRC with the kit's deck, LVS against the schematic, area | no violation, match, 3101 um2 | no violation, match | quad_divider configuration, extracted |
| Pump offset at equal edges into the floating filter, tt / slow / fast | -1.46 / -2.51 / +2.68 ps | -5 to 5 ps | pumpdet, schematic |
| Up and down mismatch at 0.30 and 0.84 V, worst corner | 0.52 and 0.74 % | 2 % | pumpdet, schematic |
| Every modulus at 3.575 and 4.3 GHz, tt / slow / fast | right / right / right | right | mmd, schematic |
| mmd delay, spread between moduli, tt / slow / fast | 356.9 / 492.7 / 262.9 ps, 0.07 / 0.65 / 0.05 ps | | mmd, schematic |
| mmd clock duty at the pin over which every ratio is right, 3.575 GHz, tt / slow / fast | 40.2 to 64.3 / 44.2 to 56.5 / 38.8 to 63.1 % | | mmd, schematic |
| Converter duty over the oscillator drive range, tt / slow / fast | 49.61 to 49.96 / 50.37 to 51.19 / 49.74 to 49.86 % | 45 to 55 % | divider, schematic with the extracted divider |
| Retimer capture with div ahead of ref by the DTC delay at code K / 13.7, measured in the deck (0.674 / 0.840 / 0.561 ns), word margin, tt / slow / fast | right, 6.6 / 6.7 / 6.6 ns | right, 5 ns | retimer, schematic |
| Divider cycles of the wrong length at P = 13.7 through the retimer and mmd, tt / slow / fast | 0 / 0 / 0 of 12 | 0 | retimer_p137, schematic |
| vtune monitor thresholds, low and high, tt / slow / fast | 0.325 and 0.811 / 0.328 and 0.818 / 0.328 and 0.820 V (not yet in the analog top) | inside 0.30 to 0.84 V | vtune_monitor, schematic |
| Retimer flags a reference buffer without its sine, tt / slow / fast | yes | yes | refbuf, schematic |
| Settling from a 50 ps preset, last 20 of 40 cycles, tt / slow / fast | 11.34 / 8.83 / 12.27 ps | 25 ps | settle, schematic with the fitted carrier-free oscillator and dividers |
| Logic bench: failed cases, cases, unknown outputs after reset | 0, 19, 0 | 0, 8 or more, 0 | logic, RTL |
| Worst setup slack of the logic at the slow library, 8 ns, 5 % derate, no wires | +1.24 ns | 0 ns (the flow's row, not built yet) | make logic-timing, RTL synthesis |

The model rows come from one run of the model bench at each corner. The settle bench runs in `signoff run` on a carrier-free oscillator and dividers (doc/notes/settle.md). The vco bench tunes the varactors through the loop filter, as the loop does.

## 3. Set-up

The project needs these tools on the machine: ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Yosys with read_slang and OpenSTA (`sta`) for the timing run of the logic, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (NumPy, SciPy, Matplotlib, pytest, cocotb and gdstk) and KLayout's Python module for the layout picture, Magic, netgen and KLayout, which `signoff` calls for the divider's extraction, LVS and DRC, and `signoff`, the sign-off command of this workplace. `signoff` runs the benches at the corners of `signoff/alloq.limits.toml` and holds every figure to the specification, and checks the drawn divider in `signoff/quad_divider.toml`. Only its last line `SIGNOFF PASS` means signed off. While rows stand in `signoff/pending`, it ends with `SIGNOFF OPEN`.

Two commands are needed. The first builds the sizing tables, the co-simulated logic and the divider's layout (`build/gds/quad_divider.gds`, never committed), and the second runs the tests and `signoff run` on each configuration in `signoff/`.

```
make
make test
```

`make behavioural` runs the loop on behavioural cells, and `make plots` redraws the plots from the last sign-off run and the GDS that `make` builds. The plots are the divider's layout (doc/plots/quad_divider_layout.png), the tuning curves of the vco bench at tt (doc/plots/tuning_curves.png, schematic with the extracted divider), the lock transient of the loop bench at tt (doc/plots/lock_transient.png, schematic with the extracted divider) and the phase noise by source at tt (doc/plots/phase_noise.png, model estimate). The lock transient was drawn from the `signoff run` of this release's `.ci/run`, whose loop figures equal the hand runs of section 2 to the last printed digit, and the other plots from the runs named in section 2. The start-up sequence, the modes and the registers are given in doc/startup.rst.

The phase-domain model runs without ngspice or the kit from the parameters that the model bench fits at each corner (`model/parameters.json`, written by that bench). One command prints the random jitter by source, the bandwidth, the phase margin, the lock time from a cold start and the worst fractional spurs of one channel, and draws its phase noise by source:

```
python3 -m alloq.model --corner slow --channel 7.1e9 --plot phase_noise.png
```

It fails with a message on an unknown corner or a channel outside 6.85 to 7.15 GHz (doc/notes/model.md, section 3). `python3 scripts/quad_matching.py` works out the quadrature divider's matching budget from the kit's mismatch models in about 6 CPU minutes (doc/notes/quadrature.md, section 5). `make logic-timing` synthesises the control logic onto the slow sg13g2 library with Yosys and times it with OpenSTA at 8 ns with a 5 % derate (doc/notes/logic.md, section 3).

## 4. Contents

The table lists the folders.

| Folder | Contents |
|---|---|
| netlists/ | one transistor subcircuit a file for each leaf cell, and the analog top in netlists/top/ |
| behavioural/ | behavioural models with the same ports, for the behavioural loop and block swaps |
| layout/ | the layout script of the quadrature divider, the one drawn block (doc/notes/layout.md) |
| rtl/ | the control logic in SystemVerilog (control, sequencer, band search, accumulator, DTC calibration, lock detector, registers) |
| benches/ | ngspice testbenches with the whole-loop deck benches/loop.sp, the d_cosim wrapper of the logic, the cocotb bench of the logic and bench generators |
| alloq/ | measurement code, post scripts, the run files and runner of the loop deck, the loop and settle benches, and the phase-domain model (alloq/model/) |
| scripts/ | kit sweeps for the sizing tables, the divider's matching budget, the logic's synthesis and timing run, the step-scale check of stored loop runs, the bench times of a sign-off run, and plot scripts |
| model/ | the model's fitted parameters at each corner, written by the model bench |
| tests/ | pytest cases, with inputs written by the project in tests/cases/ |
| signoff/ | sign-off configurations (the design, and the drawn divider alone), the locked limits and the pending list |
| doc/ | design review, datasheet, start-up sequence and modes, plots and design notes |

## 5. Sign-off time

`.ci/run` prints its wall time, the CPU time of its runs and the wall time of every bench at every corner (`scripts/bench_time.py`, from the times at which `signoff run` starts and ends each run). On a clean clone of commit 8b54cbe on 8 cores, with an empty HOME, it took 5324 s (89 minutes) of wall time (22:12 to 23:41) and 398 CPU minutes (396.3 user and 1.8 system), and 696 pytest cases passed. The table gives the wall time of each bench at each corner in that run. The benches ran side by side, so a bench's wall time includes its share of a loaded machine.

| Bench | tt | slow | fast | Mismatch samples at tt |
|---|---|---|---|---|
| loop | 3234 s | 3003 s | 3540 s | |
| settle | 1102 s | 1198 s | 1229 s | |
| model | 539 s | 508 s | 590 s | |
| vco | 473 s | 453 s | 484 s | |
| mmd | 392 s | 387 s | 457 s | |
| retimer | 199 s | 188 s | 226 s | |
| retimer_p137 | 234 s | 214 s | 243 s | |
| dtc | 164 s | 131 s | 138 s | |
| divider | 154 s | 131 s | 137 s | |
| pumpdet | 118 s | 125 s | 139 s | |
| refbuf | 50 s | 55 s | 57 s | |
| quadrature | 37 s | 35 s | 35 s | 1106 s (30 runs) |
| vtune_monitor | 42 s | 38 s | 39 s | |
| pfdcp | 18 s | 20 s | 19 s | 336 s (20 runs) |
| bias | 4 s | 4 s | 3 s | |
| logic | 17 s (no corner) | | | |
| quad_divider configuration, the divider alone | 22 s | 22 s | 25 s | |

The faults of the design configuration took 7 s (bias_startup_wiring), 14 s (logic_lms_sign_swap) and 998 s (model_pump_scale, the model bench at three corners), and the layout fault of the divider's configuration 1 s. The spec check of the design configuration took 4132 s of wall time, and the loop bench sets it: its fast corner took 3540 s and started some 10 minutes into the spec check. The faults run after the spec check, so the wall time of `.ci/run` is about the setup and tests (some 4 minutes), the loop bench's start, the loop bench and the model fault. The same decks took 328 CPU minutes and 4397 s of wall time in the clean-clone run of commit 1f4bd51, so the machine's speed moves the wall time by some 20 %, and this run came within 1.3 minutes of the 90 minutes that `.ci/run` is held to (CI may take 120). The loop bench's fast corner is the part to make cheaper first.
