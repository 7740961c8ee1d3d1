# Behavioural loop

## 1. Design

Every leaf cell has a behavioural model in `behavioural/CELL.sp` with the same subcircuit name and port order as its transistor netlist, so a loop deck can take any mix of the two. The analog top `netlists/top/alloq_analog.sp` wires the thirteen cells, and the plain deck `benches/loop.sp` closes the loop around it with the loop logic in d_cosim. The models are bench models built from B-sources, ideal capacitors and XSPICE gates. They are not part of the IP.

Edge times in the analog models come from smooth (tanh) thresholds on capacitor nodes, never from hard comparisons, so the time step control resolves them and no edge is quantized to a time step. State is held on 1 pF nodes driven by tracking currents with a 3 to 4 ps time constant. The table below lists the models.

| Cell | Model | Values |
|---|---|---|
| vco_core | phase integrator, sine of 0.5 V on dp/dn around vdd | f = 7.47 GHz - 59 MHz x count + 240 MHz/V x (vtune - 0.57 V) |
| vco_tank | 1 MOhm from each pin to ctd | |
| quad_divider | master-slave latch pair on non-overlapping clock phases | 0.2 V CML swing below vdd, 100 Ohm outputs |
| cml_to_cmos | tanh comparator | 30 mV offset, 200 Ohm output |
| mmd | down counter of clock rising edges, output retimed by the clock | ratio read while the count is 3 and 2, first output edge 8 clock cycles after the start |
| dtc | ramp from the rising input edge, latched output | 50 ps + code x 0.35 ps, 50 ps when bypassed |
| pfd | two flip-flops with a latched reset | 100 ps reset delay, sign from the up and down ages, 0.625 ps trim step |
| charge_pump | switched ideal sources | 260 uA x (0.8 + 0.05 icp), preset through 1 kOhm to 0.57 V |
| loop_filter | ideal R1, C1, C2 | 12 kOhm, 13.3 pF, 0.88 pF |
| bias | six ideal 100 uA sources | |
| ref_buffer | AC-coupled comparator, 100 fF and 1 MOhm | 30 mV offset |
| code_retimer | XSPICE gates and flip-flops | 1 ps gate delays |
| lane_buffer | unity copy, 100 Ohm outputs | |

## 2. Loop deck

The deck is the loop bench's `benches/loop.sp` (doc/notes/loop.md, section 1). It holds the top, the logic in d_cosim (`+freq_word` = P x 65536, `+gain_word` = K x 16), a 250 MHz reference of 0.5 V behind 50 Ohm, static levels for band, icp, trim, bypass, preset and en, and `.ic` on vtune, and it writes `loop.txt` with the PFD inputs (ref, fb), vtune, the supply current, the varactor node, C1 and the mmd clock. `alloq/loopdeck.py` writes the cell file, which takes every cell from `behavioural/` or a mix, and the parameter file into a run folder beside a copy of the deck. A run is prepared and made with

```
python3 -m alloq.loopdeck --behavioural all --out build/loop/frac143 --p 14.3 --band 5 --phase-error 50e-12 --run
```

`make behavioural` runs the same command into build/loop/behavioural. `--behavioural` takes a comma list of cells (or `vco`, `all`, `none`), and the others come from `netlists/`. The deck starts each transistor cell as the loop bench does, and `--restore-trtol` sets trtol back to 7 as the transistor benches do. The reference sine rests at zero and starts rising at the reference delay, so the AC-coupled buffer sees no DC step. With `--phase-error` a short run first finds the first fb edge with the reference held until 8 ns, and the delay is set to put the first reference edge that far ahead of it. The integer run of section 3 held fixed words with the DTC bypassed, which the plain deck does not offer, because every bench runs the logic in d_cosim.

The start of the run must meet these conditions. All but the tank kick keep the word pairs in step with the divider edges.

- reset_n is high from the start, so the logic's preload also fills its run synchronizer.
- clk_logic is high at the start and the first divider edge comes before the first falling reference edge. The first two divider edges then take steps 1 and 2 of the accumulator, and the first rising edge of clk_logic loads steps 3 and 4.
- A transistor code_retimer has a logic clock toggle with no reset, so the deck starts it high by `.ic` on the four nodes of its two latches (toggle_s and toggle_m at 0, toggle_sb and toggle_mb at vdd). Its sign pair starts low (signs1_n and signs0_n at vdd). These lines stand in `benches/loop_retimer_start.sp`.
- A transistor tank starts from a 0.1 V drain difference set by `.ic` (deck parameter `tank_kick`).
- The bridges into d_cosim have a single threshold. With two thresholds, an input passing between them reads as unknown, and Icarus counts 0-x-1 as two rising edges, so the accumulator advanced four steps a clock in the first runs.

## 3. Result

The behavioural loop locks in the fractional channel. The run used every behavioural model (the ideal loop filter included) at tt, P = 14.3 (7.15 GHz), K = 11428.57 codes (gain word 182857), band 5 with vtune preset to 0.4658 V from the fit, icp code 4, and a 50 ps initial phase error (fb lagging). The table gives the figures of that run and of the integer run that preceded it.

| Run | P | Words | Initial error | lock_error_ps (cycles 21 to 40) | CPU |
|---|---|---|---|---|---|
| fractional | 14.3 | d_cosim logic | 50.0 ps | 3.710 | 51.5 s |
| integer | 14 | fixed, DTC bypassed | 50.2 ps | 3.950 | 39.1 s |

The phase error falls from 50 ps to zero in about 90 ns, undershoots to -3.7 ps and is still returning at the end of the run, which is the slow tail of the filter zero (R1 C1 = 160 ns). The maximum step was 2.8 ps, and the run took 85,820 time points for 163 ns. The integer run was made before the 30 mV offset went into the behavioural converter. The fractional run was repeated after it (3.632 ps before, 3.710 ps after).

The behavioural filter now carries the third pole of the transistor filter (C2 0.5 pF at the pump, 2 kOhm, 0.2 pF at the varactor node, doc/notes/loop.md section 5). The same fractional run with it (`make behavioural`, tt) gives 3.137 ps in 50.2 s of CPU.

On the behavioural cells of commit 27a85c4, `make behavioural` at tt gave 3.314 ps in 37.6 s of CPU before the deck writer was replaced, and the plain deck gives the same phase-error sequence and 3.314 ps (doc/notes/loop.md, section 13).
