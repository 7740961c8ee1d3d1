# Block swaps in the loop

## 1. Method

Each transistor netlist in `netlists/` was put into the behavioural loop of `doc/notes/behavioural_loop.md` and the loop was run again at tt, in the fractional channel P = 14.3, with a 50 ps initial phase error (fb lagging) and 40 reference cycles. The figure is lock_error_ps, the largest |fb - ref| over cycles 21 to 40. CPU is the ngspice run alone, without the short calibration run that sets the reference delay. Every run used

```
python3 -m alloq.loopdeck --behavioural LIST --out build/loop/NAME --p 14.3 --band 5 --phase-error 50e-12 --run
```

with the extra arguments given in the table. The first three swaps were cumulative (kit loop filter, then the pump, then the detector). The behavioural row was run last, with the models as they stand, and the runs before swap5 used the behavioural converter without its 30 mV offset. The PFD run took 882 s of CPU, so the later swaps were made one cell at a time against the behavioural loop with the kit loop filter, to find what each cell does on its own.

## 2. Results

The table gives every swap run at tt.

| Run | Transistor cells | Extra arguments | Initial error | lock_error_ps | Mean, last 10 | Spread, last 10 | CPU |
|---|---|---|---|---|---|---|---|
| behavioural | none | | 50.0 ps | 3.710 | -3.3 ps | 0.8 ps | 51.5 s |
| swap1 | loop_filter | | 50.0 ps | 3.484 | -3.2 ps | 0.8 ps | 51.8 s |
| swap2 | loop_filter, charge_pump | | 50.0 ps | 18.256 | -17.5 ps | 1.2 ps | 234.4 s |
| swap3 | loop_filter, charge_pump, pfd | | 50.0 ps | 5.033 | -0.6 ps | 0.8 ps | 881.6 s |
| swap4 | loop_filter, dtc | | 50.0 ps | 90.471 | 8.6 ps | 169.0 ps | 241.1 s |
| swap4 | loop_filter, dtc | `--k 10460` | 50.0 ps | 14.553 | -7.7 ps | 10.3 ps | 233.7 s |
| swap5 | loop_filter, mmd | | 50.0 ps | 3.635 | -3.3 ps | 0.9 ps | 475.0 s |
| swap6 | loop_filter, vco_core, vco_tank | `--vtune 0.45774` | 50.0 ps | 38.439 | -22.2 ps | 14.4 ps | 399.3 s |
| swap7 | loop_filter, cml_to_cmos | | 50.0 ps | 3.547 | -3.2 ps | 0.7 ps | 134.9 s |
| swap8 | loop_filter, quad_divider | | 50.0 ps | 3.547 | -3.3 ps | 0.6 ps | 82.8 s |
| swap9 | loop_filter, code_retimer | | | not finished | | | stopped at 1855 s |
| swap10 | loop_filter, ref_buffer | | | not run | | | |
| swap11 | loop_filter, bias | | 50.0 ps | 3.519 | -3.3 ps | 0.6 ps | 80.8 s |
| swap12 | loop_filter, lane_buffer | | 50.0 ps | 3.707 | -3.3 ps | 0.8 ps | 138.5 s |

The mean and the peak-to-peak spread are taken over the last 10 cycles. In the behavioural loop the mean of -3.3 ps is the slow tail of the filter zero, not a static offset.

## 3. Findings

**charge_pump.** The loop locks, and holds fb 17.5 ps ahead of ref when the pump is driven by the behavioural PFD, whose up/upb and dn/dnb pairs switch at the same instant with 100 Ohm edges. The loop needs a down pulse 17.5 ps longer than the up pulse to balance the charge, which points at up and down charge per pulse that differ under equal pulses (switch charge injection or steering skew). With the transistor PFD in front of it (swap3) the offset is -0.6 ps, so the pump's own bench should be checked with edges like those of the PFD.

**pfd.** The loop locks with the transistor PFD and pump, and the offset falls to -0.6 ps. The detector adds 647 s of CPU to the pump run (from 234 s to 882 s).

**dtc.** With K from the nominal 0.35 ps LSB, the error repeats every 10 cycles with 90 ps peaks, so the DTC gain does not match K. A run of the DTC alone (the DTC preset deck of `alloq/loop.py` in `build/loop/dtc_gain`, loaded by the PFD and a kit flip-flop, codes 0, 255, 511, 767 and 1023) gave delays of 334.3, 438.0, 535.9, 626.4 and 692.4 ps on the second input edge. The least-squares LSB is 0.354 ps, but the curve is compressive (0.406 ps a code below 255, 0.258 ps above 767) and its INL about the straight fit runs from -14.0 to +10.6 ps. The first edge at code 1023 came at 725.8 ps, 33 ps later than the second, so the ramp node does not fully reset in 2 ns at the top codes. The secant over the codes the channel uses (0 to about 740) gives K = 10460 codes (gain word 167360), and with it the loop locks with a 10.3 ps peak-to-peak pattern from the INL. The offset of 334 ps also moves every fb edge that far behind its divider edge.

**mmd.** The loop locks as with the behavioural divider. The operating point needed source stepping, because gmin stepping failed twice. With the behavioural converter at mid level at DC, the operating point did not converge at all (timestep too small at node xmmd.ck1), so the behavioural cml_to_cmos now rests low with a 30 mV offset. The transistor converter must also give the divider a defined clock level at DC, or the whole transistor loop may fail its operating point.

**vco_core and vco_tank.** The band and vtune came from the oscillator preset of `alloq/loop.py` (band 5, vtune 0.4577 V, Kvco 298 MHz/V, confirming run 0.115 MHz low), run on the transistor oscillator with the behavioural bias, divider, lane buffers and converters. The tank starts from a 0.1 V drain difference set by `.ic`. The loop locks, but the oscillator starts about 12 MHz fast (fb gains 7 ps a cycle over the first cycles), the error swings from +50 ps to -38.4 ps at cycle 24 and is still returning at cycle 40 (-14.9 ps), and vtune settles near 0.43 V. The preset run starts the tank with a 40 mA, 50 ps current pulse and measures from 3 to 6 ns, so the two runs start the tank differently, and the amplitude may not have settled by 3 ns. That is the likely cause of the 12 MHz, but it was not isolated by a run. Both runs should start the tank the same way.

**cml_to_cmos and quad_divider.** Both lock as the behavioural loop does, with no change in the settling. The quadrature divider was driven by the behavioural oscillator (0.5 V sine on each drain around vdd) and loaded by the behavioural lane buffers and converters.

**code_retimer.** The deck starts its logic clock toggle high by `.ic` on the kit flip-flop's latch nodes, as the retimer bench does for its low start. The calibration run (8.5 ns) passed, with the first fb edge at 2.862 ns, as with the behavioural retimer. The 40-cycle run was stopped after 30.9 min of CPU without finishing, to stay within the time given to the swaps, so there is no lock figure for this cell. Its roughly 100 kit flip-flops and gates are the likely cost, and the whole transistor loop will carry it.

**bias.** The loop locks as the behavioural loop does. The behavioural consumers load each output with 5 kOhm to vss, so this run shows only that the bias starts and holds its outputs inside the loop, not the effect of its currents.

**lane_buffer.** The four lane buffers, each with 100 fF of cap_cmim on every output, lock as the behavioural loop does.

**ref_buffer.** The swap did not run. The buffer has three inverting stages, so its output falls when the sine starts rising, and with the sine at rest its output sits at 0.613 V, between the detector's levels. The calibration run (reference held until 8 ns, stopped at 8.5 ns) therefore found no rising reference edge. The calibration now runs to 11 ns and takes the delay to the first rising output edge, half a period later for an inverting buffer. The start-up conditions of section 2 of `doc/notes/behavioural_loop.md` still assume that the first edge of the reference at the buffer output is a rising one from a low level, so a loop with this buffer needs its reference started one cycle earlier or a buffer that rests at a defined level. This was not run.

## 4. Every cell on transistors

The loop bench (`python3 -m alloq.loop` under `signoff sim signoff/alloq.toml loop --corner tt`) runs every cell on transistors, the code retimer and the reference buffer included, which the single swaps above did not reach. It pulls in from the 50 ps start but holds -57 to -81 ps over cycles 21 to 40 (lock_error_ps 80.8, 3701 s of CPU). The run and its analysis are in doc/notes/loop.md.
