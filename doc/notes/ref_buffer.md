# ref_buffer

## 1. Design

The reference buffer turns the 250 MHz sine at `in` into a rail-to-rail clock at `out`. A 30 um square MIM capacitor (about 1.35 pF) couples the input to the gate node `self` of an inverter (12/0.13 um NMOS, 24/0.13 um PMOS), and a 20 kOhm rppd resistor from its output back to `self` biases it at its own trip point (0.606 V at tt). The high-pass corner of the coupling is about 6 MHz. A Schmitt inverter follows, with stacks of the first stage's PMOS to NMOS ratio so that its thresholds (0.572 and 0.643 V at tt, DC sweep) centre on the first stage's rest level. Without a sine the first stage rests at its trip point, inside the hysteresis, so the Schmitt stage keeps a rail and `out` rests at a logic level (high in the loop deck, where the operating point is given that state). The last inverter (3/6 um) drives the loads.

The buffer inverts: `out` rises on the falling zero crossing of the input.

The ports are listed in the table below.

| Port | Direction | Function |
|---|---|---|
| in | input | 250 MHz sine, 0.5 V amplitude, through a 50 Ohm source |
| out | output | rail-to-rail clock to pfd.ref and code_retimer.ref |
| vdd, vss | supply | 1.2 V and ground |

## 2. Edge jitter

Device noise is silent in a transient run, so the jitter is an estimate. The bench runs .noise at the self-biased operating point, integrates the noise at the first stage output from 1 MHz to 20 GHz, and divides it by the slew rate of that node at its crossing. The 0.5 V sine gives 0.785 V/ns at the input, and the gate divider of the coupling capacitor leaves about 0.71 V/ns at `self`. A wider first stage lowers the input-referred noise at the cost of a larger divider loss.

## 3. Testbench

The testbench (benches/refbuf.sp) drives `in` with a 0.5 V sine behind 50 Ohm. The output is loaded with the clock pins of two kit flip-flops (sg13g2_dfrbp_1, standing in for the pfd and code_retimer inputs) and a 12 fF wire estimate. The loads have their own supply, so their power is not counted. All figures are taken over 60 to 100 ns, as listed in the next table.

| Figure | Meaning |
|---|---|
| refbuf_duty_pct | time `out` is above vdd/2, in percent |
| refbuf_delay_ps | falling zero crossing of `in` to rising vdd/2 crossing of `out` |
| refbuf_power_mw | mean supply power of the buffer |
| refbuf_slew_ps | 20% to 80% rise time of `out` |
| refbuf_slope_v_per_ns | slope of `self` as it rises through its mean level |
| refbuf_bias_v | mean level of `self` |
| refbuf_jitter_est_ps | estimated rms edge jitter from .noise (an estimate, not a transient result) |
| refbuf_rest_ok | 1 when a second buffer without a sine rests within 10% of a rail |
| refbuf_loss_ok | 1 when the code retimer behind a third buffer, whose sine is removed from 20 to 44 ns in a transient of its own, has ref_lost low at 18 ns, high at 42 ns and low again at 55 ns |

## 4. Results

The table gives the figures of the refbuf bench at each corner (`signoff sim signoff/alloq.toml refbuf --corner CORNER`, schematic). The rest level is that of a second buffer in the same bench with the sine removed, and the row `refbuf_rest` holds it at a rail. The row `refbuf_loss` holds the loss case, in which the transistor code retimer sees the buffer's output while the divider and DTC edges run on. The loss case runs as its own 56 ns transient at a 40 ps step, and the bench takes about 95 s of CPU a corner (doc/notes/bench_time.md, section 7).

| Figure | tt | slow | fast |
|---|---|---|---|
| refbuf_duty_pct | 50.78 | 50.76 | 50.905 |
| refbuf_delay_ps | 165.8 | 229.7 | 104.6 |
| refbuf_power_mw | 0.124 | 0.096 | 0.188 |
| refbuf_slew_ps | 24.4 | 31.4 | 19.1 |
| refbuf_slope_v_per_ns | 0.727 | 0.742 | 0.704 |
| refbuf_bias_v | 0.605 | 0.573 | 0.639 |
| refbuf_rest_v | 1.20 | 1.14 | 1.26 |
| refbuf_jitter_est_ps | 0.208 | 0.247 | 0.181 |
| refbuf_loss_ok | 1 | 1 | 1 |

The hysteresis stage adds about 70 ps of delay at tt against the two plain inverters of the first cut, and the jitter estimate rose from 0.179 to 0.208 ps at tt because the first stage now drives twice the gate area. Both estimates stay within the 0.5 ps that the buffer is allowed for a 0.5 V sine, but above the 0.2 ps share of the architecture budget at tt and slow.

## 5. Design failures

- The first cut had a 1/2 um first stage (refbuf bench, tt). The jitter estimate was 0.385 ps, above the 0.2 ps share that the architecture gives the buffer. The first stage was widened in two steps to 12/24 um, which gives 0.179 ps for 0.099 mW. The coupling capacitor went from 26 to 30 um square to hold the divider loss near 10%.
- The .noise run first failed because the input source had no AC value. The source now carries `ac 1`.
- Without a sine the buffer rests at its trip point, so `out` sits near 0.61 V, between the logic levels (design review, finding F6). A 40 kOhm rppd pull from `self` to vss was tried (refbuf bench, tt). It pulls `self` down to 0.475 V while the sine runs, because the mean of the first stage output stays near mid-rail, and the duty went from 50.6% to 59.5%. That moves the falling edge, and with it the logic clock, by about 0.38 ns toward the divider edge and takes that much off the setup of word A in the code retimer, so the pull was removed. A resistive pull on a self-biased stage cannot give a defined rest level without such an offset. The second stage was made a Schmitt inverter instead, which keeps its last level while its input sits at the trip point (refbuf bench, row `refbuf_rest`, every corner).
