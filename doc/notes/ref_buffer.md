# ref_buffer

## 1. Design

The reference buffer turns the 250 MHz sine at `in` into a rail-to-rail clock at `out`. A 30 um square MIM capacitor (about 1.35 pF) couples the input to the gate node `self` of an inverter (12/0.13 um NMOS, 24/0.13 um PMOS), and a 20 kOhm rppd resistor from its output back to `self` biases it at its own trip point (0.606 V at tt). The high-pass corner of the coupling is about 6 MHz. Two inverters with the same PMOS to NMOS ratio follow, so they trip at the same level and the duty cycle stays near 50%. The last inverter (3/6 um) drives the loads.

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

## 4. Results

The table gives the figures of the refbuf bench at each corner (`signoff sim signoff/alloq.toml refbuf --corner CORNER`).

| Figure | tt | slow | fast |
|---|---|---|---|
| refbuf_duty_pct | 50.58 | 50.48 | 50.77 |
| refbuf_delay_ps | 94.2 | 146.1 | 43.7 |
| refbuf_power_mw | 0.099 | 0.073 | 0.160 |
| refbuf_slew_ps | 23.9 | 30.8 | 19.7 |
| refbuf_slope_v_per_ns | 0.706 | 0.726 | 0.679 |
| refbuf_bias_v | 0.606 | 0.574 | 0.640 |
| refbuf_jitter_est_ps | 0.179 | 0.230 | 0.146 |

The jitter estimate at the slow corner is 0.23 ps, above the 0.2 ps share of the architecture budget but within the 0.5 ps that the buffer is allowed for a 0.5 V sine. The power is well below the 1 mW budget, so the first stage can be widened further if the share must be met at every corner.

## 5. Design failures

- The first cut had a 1/2 um first stage (refbuf bench, tt). The jitter estimate was 0.385 ps, above the 0.2 ps share that the architecture gives the buffer. The first stage was widened in two steps to 12/24 um, which gives 0.179 ps for 0.099 mW. The coupling capacitor went from 26 to 30 um square to hold the divider loss near 10%.
- The .noise run first failed because the input source had no AC value. The source now carries `ac 1`.
- Without a sine the buffer rests at its trip point, so `out` sits near 0.61 V, between the logic levels (design review, finding F6). A 40 kOhm rppd pull from `self` to vss was tried (refbuf bench, tt). It pulls `self` down to 0.475 V while the sine runs, because the mean of the first stage output stays near mid-rail, and the duty went from 50.6% to 59.5%. That moves the falling edge, and with it the logic clock, by about 0.38 ns toward the divider edge and takes that much off the setup of word A in the code retimer, so the pull was removed. A resistive pull on a self-biased stage cannot give a defined rest level without such an offset. A last stage with hysteresis, which keeps its last level while its input sits at the trip point, is the next attempt, and the rest level stays open in `signoff/pending`.
