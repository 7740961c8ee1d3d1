# Quadrature bench

## 1. Bench

The `quadrature` bench (`benches/quadrature.sp`) holds the clock path of the analog top from the oscillator drains to the lanes. The quadrature divider is driven by a sine pair about vdd, each side 0.395 V peak behind 100 Ohm, which is the 0.79 V peak differential swing of the vco bench at tt. The same swing is used at every corner, because the oscillator's tail trim is to hold its swing near 0.75 V at each of them. The divider drives four lane buffers, repeated as instances, with a 100 fF `cap_cmim` on every lane output. Its I phase drives a `cml_to_cmos` loaded by the mmd clock input (sg13g2_inv_2 into sg13g2_inv_4), and its Q phase drives the dummy `cml_to_cmos`, which is unloaded as in the analog top. The divider and lane buffers take their currents from the `bias` cell on one supply, with `en` tied high through 1 kOhm and a diode-connected NMOS on the oscillator's bias output.

The deck runs one transient of 22 ns at 2.5 ps steps. The input starts at the channel centre (7.0 GHz) and steps with continuous phase to the low end (6.85 GHz) at 11 ns and to the high end (7.15 GHz) at 16.5 ns. From the operating point the clock coupling and common-mode nodes need about 6 ns to settle, so the centre is read from 7 to 11 ns. After each step the post script leaves 1.5 ns and reads the next 4 ns (12.5 to 16.5 ns and 18 to 22 ns). Each window holds 13 to 14 output cycles. The deck writes the differential I and Q output of each lane, and `alloq/quadrature_post.py` measures them. Earlier versions ran each input in its own 11 ns transient from the operating point (doc/notes/bench_time.md).

## 2. Figures

Every figure comes from the zero crossings of the differential lane outputs in the read window of its input, averaged over the cycles of the window. A run fails when a lane output does not toggle, when its period is more than 0.5 % away from twice the input period, or when fewer than eight whole cycles remain. The table defines the figures.

| Figure | Definition |
|---|---|
| quad_error_deg | Largest distance from 90 degrees of the I to Q spacing, over the four lanes and the three inputs |
| duty_pct | Duty cycle of the differential I and Q of every lane at the three inputs, the one furthest from 50 % |
| quad_error_mid_deg, _low_deg, _high_deg | quad_error_deg at 7.0, 6.85 and 7.15 GHz alone |
| duty_mid_pct, _low_pct, _high_pct | duty_pct at 7.0, 6.85 and 7.15 GHz alone |
| edge_error_deg | Largest distance from 90 degrees of the spacing of successive lane edges (I rise, Q rise, I fall, Q fall) |

The I to Q spacing is the mean delay from each I edge to the next Q edge of the same sense, with rising and falling edges averaged, so it is the spacing of the pulse centres. Q lags I by a quarter period, so a swapped I and Q reads 180 degrees. A duty error moves one edge of a phase and not the centre, so it is held by the duty row and kept out of the quadrature error. `edge_error_deg` holds both and is printed for the link designer, with no row of its own. The duty of the complementary phase (for example the I output taken negative) is 100 % less that of its pair, so the figure furthest from 50 % covers all four phases.

## 3. Results

The divider is not drawn yet, so every figure here comes from the schematics, and the bench will take the extracted divider once it exists. The figures below come from `signoff sim signoff/alloq.toml quadrature --corner CORNER --samples 0` with nominal devices.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| quad_error_deg | 0.006 | 0.008 | 0.004 | 2.5 |
| duty_pct | 49.99 | 50.01 | 49.98 | 48 to 52 |
| edge_error_deg | 0.03 | 0.05 | 0.05 | |
| CPU time of the bench (s) | 52.8 | 46.3 | 60.1 | |

The figures above come from the three transients of earlier versions of the deck. The single run reads the same centre figures, and the ends within a few thousandths of a degree and of a percent, in 15.3, 23.2 and 21.9 s of CPU at tt, slow and fast (doc/notes/bench_time.md).

The mismatch run is `signoff sim signoff/alloq.toml quadrature --corner tt -j 2`, 30 samples with the kit's mismatch models and seeds 1 to 30. It took 1717 s of CPU on two cores (18 minutes of wall time) with the nominal tt run included, about 55 s a sample. With the single run of section 1 the same samples took 523 s, against 1010 s for the three-run deck on the same machine, and the worst quadrature error became 0.5664 degrees (sample 21) and the duty range 49.12 to 50.70 % (doc/notes/bench_time.md). The table gives the range of each figure over the samples and the sigma that signoff prints for it.

| Figure | Lowest | Highest | Sigma | Limit |
|---|---|---|---|---|
| quad_error_deg | 0.09 | 0.57 | 0.14 | 2.5 |
| duty_pct | 49.12 | 50.70 | 0.49 | 48 to 52 |
| edge_error_deg | 0.84 | 1.98 | 0.27 | |

A second draw of 30 samples (`--seed 2`, not part of sign-off) gave 0.07 to 0.64 degrees of quadrature error, a duty cycle of 49.10 to 50.93 % and an edge error of 0.77 to 2.22 degrees, in 1743 s of CPU with the nominal tt run included.

With the lane buffer pairs DC-coupled to the divider, the same run reached 0.61 degrees of quadrature error and a duty cycle of 47.66 to 51.85 %, with two samples below 48 % (doc/notes/divider.md).

## 4. Drive swing

Without the tail trim, the vco bench gives a swing of 0.47 V peak differential at slow and 1.04 V at fast. The bench was run at those swings with `--at vpeak=0.235` at slow and `--at vpeak=0.52` at fast, with nominal devices. These runs are not part of sign-off. The table gives the figures.

| Figure | slow, 0.47 V | fast, 1.04 V | Limit |
|---|---|---|---|
| quad_error_deg | 0.006 | 0.003 | 2.5 |
| duty_pct | 49.99 | 49.98 | 48 to 52 |
| edge_error_deg | 0.03 | 0.05 | |
| CPU time of the bench (s) | 50.6 | 48.8 | |
