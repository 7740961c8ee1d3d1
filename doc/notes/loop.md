# Transistor loop

## 1. Bench

The loop bench (`python3 -m alloq.loop`, bench `loop`) runs every leaf cell as transistors, with the accumulator in d_cosim on Icarus. It reads the corner's models and cell netlists from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs four steps in its run folder.

1. Oscillator preset. The oscillator runs with its bias, quadrature divider, four lane buffers and two converters, as in the loop, at a forced vtune, with trap and the loop's 2.8 ps maximum step. Two runs at 0.45 and 0.70 V give a secant to 7.15 GHz, and a third run at that vtune gives the preset frequency error. Each run starts the tank as the loop does (drains 0.1 V apart by `.ic`) and reads the frequency from 12 to 20 ns. When the secant leaves the 0.30 to 0.84 V window, the next band is tried (four bands at most).
2. Gain preset. The DTC, loaded by the detector's fb input and a retimer clock pin, runs at codes 0, 160, 320, 480 and 640, the span that the channel uses (up to K / P). A least-squares line gives the LSB and the gain word K.
3. Pump trim. The band-group trim of the pump current is set so that Icp Kvco stays near the design's 260 uA times 240 MHz/V, from the Kvco of the preset runs.
4. Loop. A short run with the reference held gives the first fb edge, and the reference is then placed 50 ps ahead of it. The loop runs 40 reference cycles at P = 14.3 (7.15 GHz) with vtune, band, pump trim and gain preset.

The bench prints `lock_error_ps` (largest |fb - ref| at the detector over the last 20 cycles), `power_mw` (supply power of every analog cell, the lane buffers and their 100 fF loads included, over the last 20 cycles), `preset_error_mhz`, the preset values and its CPU time.

## 2. Failures

**L1. Operating point of the whole loop.** The first whole-loop deck failed its operating point (gmin stepping and source stepping failed, then the transient operating point stopped at the pump's reference tap). A hand run with `.nodeset` on the detector and divider nodes ran 13 minutes and gave NaN. The cause is the bistable and dynamic cells without a preferred state: the quadrature divider at its symmetric point gives the converter a mid-level output, and the mmd's TSPC stages do not converge with a mid-level clock. The fix holds the divider's I phase apart, the mmd clock high, the detector's flip-flops reset and the sampler latch in one state by `.ic` during the operating point, as the block benches do. The operating point then converges by source stepping in about 90 s (tt).

**L2. Power-up instead of an operating point.** A run with `uic` and the supply on from the start avoided the operating point but is no substitute. The constant-gm bias takes 32 ns to start at tt (bias bench), and in 8.5 ns the oscillator's tail never came up and its swing decayed. It was dropped.

**L3. Time points on digital edges.** The d_cosim bridges make ngspice cut trtol to 1, which raised the time points of a 2 ns run from 740 to 1134. With `.options xtrtol=7` the 2.8 ps maximum step alone sets the step (740 points, 714 at the least), and the run is about 1.6 times faster.

**L4. Oscillator frequency drift after start.** A 40 ns run of the preset deck at band 5 and 0.59 V (tt) read 7150.6 MHz at 2 to 4 ns, rising to 7155.0 MHz at 38 to 40 ns as the tail node settles. A preset read at 3 to 6 ns after a large current kick started a behavioural-bias loop 12 MHz away from the loop's own oscillator (doc/notes/swaps.md). The preset now starts the tank as the loop does and reads 12 to 20 ns.

## 3. CPU time

The transistor loop holds 1788 transistors, of which the code retimer's kit flip-flops and multiplexers are 1110. Device evaluation takes 90% of the time. At tt a 2 ns run took 33.7 s of transient analysis (16.8 s a nanosecond, 740 time points, 3.3 Newton iterations a point). The whole 40-cycle run (`signoff sim signoff/alloq.toml loop --corner tt`) took 3701 s of CPU for 163 ns, about 59,000 time points at 63 ms each, and the bench 4250 s with its presets. This is over the 30 minutes a corner that the specification sets. The bench therefore runs the 40 cycles at tt only, and stops with an error at the other corners, where the row `lock` stays open. Every node vector is kept (3.5 GB at the end of the run), and saving only the probed nodes is an obvious saving for the next run.

## 4. Result at tt, attempt 1

The run used band 5, vtune 0.5829 V (preset error 0.54 MHz), Kvco 301 MHz/V between 0.45 and 0.70 V, pump trim code 0 (80% of nominal, to hold Icp Kvco near the design value), DTC LSB 0.489 ps over codes 0 to 640 and gain word 8180 codes a reference period. The table gives the figures of `signoff sim signoff/alloq.toml loop --corner tt` (schematic).

| Figure | Value | Limit |
|---|---|---|
| lock_error_ps | 80.8 | 25 |
| initial_error_ps | 50.0 | |
| power_mw | 40.4 | 90 |
| preset_error_mhz | 0.54 | |

The loop is stable and pulls in, but it does not settle to zero. The error rises from 50 ps to 124 ps at the second edge, falls through zero at 52 ns, and then holds between -57 and -81 ps from 90 ns to the end, with a ripple of about 12 ps peak to peak. vtune rises to 0.66 V during pull-in and then falls slowly to 0.53 to 0.55 V. The behavioural loop of the same values settles to 3.6 ps (doc/notes/behavioural_loop.md), and the transistor detector and pump together to -0.6 ps (doc/notes/swaps.md), so the offset does not come from the loop dynamics or the pump.

Two causes fit the figures and neither has been isolated by a run yet.

- The oscillator drifts up after start. The 40 ns preset-deck run (section 2, L4) rose by 4.4 MHz and was still rising. A type II loop that follows a frequency ramp holds a constant phase error, about 33 ps for 0.15 MHz/ns at the divider output at this bandwidth, and the slow fall of vtune says that the loop is following one. The oscillator swap alone (doc/notes/swaps.md) gave the same shape.
- A DC current into vtune of about 3 uA would need the 60 ps of extra down pulse that the run holds (212 uA for 60 ps every 4 ns).

Three hand runs after the loop run narrowed the causes down. They changed no cell.

- Oscillator drift. The preset deck (band 5, vtune 0.5829 V, tt) ran 160 ns. The frequency rose from 7150.4 MHz (10 to 20 ns) to 7154.0 MHz at 80 ns and stayed within 0.1 MHz from there to 160 ns. The drift ends before the loop's last 20 cycles, so it cannot hold the error there.
- Current into vtune from the oscillator. Averaged over whole oscillator cycles in the same deck, the vtune source delivered 0.23 to 0.38 uA into the core (20 to 30 ns). That is about 5 ps of offset at the loop's pump current, and of the other sign.
- Pump mismatch at the trim code the loop used. The pumpdet deck at icp code 0 gave 216.2 uA up, 216.6 uA down, and 0.54 and 0.68 % mismatch at the window ends, as at code 4.

None of these explains about -65 ps. The loop run itself shows the leading suspect: vtune carries a ripple of 46 mV peak to peak at 14 GHz (140 to 141 ns), the common-mode second harmonic of the oscillator coupled through the varactors into the 0.88 pF of C2, with larger steps at each pump pulse. The oscillator bench and the preset runs drive vtune from a voltage source and see none of it. The ripple reaches the pump's output devices and the varactors, where any rectification shifts the charge balance or the tuning curve. The next attempt adds RF decoupling between the filter and the varactor node and repeats the loop. Other suspects are a loop bandwidth well below the design value (the pull-in from the 124 ps excursion took about 50 ns) and the cells that no single swap reached (code_retimer and ref_buffer). The next attempt measures the loop's step response against the loop gain of section 1 and runs the loop with the behavioural retimer and reference buffer, saving only the probed vectors.
