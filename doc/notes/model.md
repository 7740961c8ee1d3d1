# Phase-domain model

## 1. Design

The model is the linear phase-domain loop of NumPy and SciPy functions in `alloq/model/`, with every parameter taken from block runs at the corner. The open-loop gain is G(s) = Icp Kvco Z(s) / (s N), where Z(s) is the transimpedance from the pump current to the varactor node: R1 in series with C1, C2 at the pump node, and R3 with C3 toward the varactors (`alloq/loopgain.py`). Kvco is in Hz/V and N = 2P. The closed loop H = G / (1 + G) carries the reference phase to the output over N, and E = 1 / (1 + G) carries the oscillator's own phase to the output. The bandwidth is the unity-gain frequency of G, and the phase margin is 180 degrees plus its phase there (`response.py`).

Each noise source is referred to the output phase at N f_ref as in the table below. Densities are one-sided.

| Source | Input to the model | Transfer to the output phase |
|---|---|---|
| oscillator | free-running phase density | abs(E)^2 |
| pump | average current density in lock | (2 pi N / Icp)^2 abs(H)^2 |
| loop filter | open-circuit voltage density at the varactor node | (Kvco / f)^2 abs(E)^2 |
| reference buffer | edge timing density | (2 pi N f_ref)^2 abs(H)^2 |
| DTC | edge timing density | (2 pi N f_ref)^2 abs(H)^2 |

The oscillator's phase density comes from its impulse sensitivity h(theta) in rad/C and the noise at bias points of the cycle (`oscillator.py`). At each of K bias points the device noise S_k is taken near the carrier (white) and at the offset f. Then

    S_phi(f) (2 pi f)^2 = mean(h_k^2 S_k,white) - mean(h_k sqrt(S_k,white))^2 + mean(h_k sqrt(S_k(f)))^2

so white noise enters through every harmonic of h and low-frequency noise through its average alone. The tank's loss noise is stationary and enters as sum over n of abs(c_n)^2 S_tank(n f0), with c_n the Fourier coefficients of h.

A pump that conducts for t_on each period passes noise faster than its pulse scaled by the duty t_on f_ref, and slower noise scaled by the duty squared, because that noise holds through the pulse (`noise.pulsed_current_density`). Edge noise is sampled once a reference period: node noise below f_ref / 2 passes as it is over the squared slope, and the power above folds down as a flat floor. The DTC ramp integrates the current noise into the ramp node over the ramp time, a charge variance of S t / 2 each edge over the ramp current squared.

Random jitter is the square root of the integral of the output phase density from 10 kHz to 100 MHz, over 2 pi N f_ref. The integral is exact for a power law between neighbouring frequency points. ngspice has no periodic noise analysis and its devices are silent in transient runs, so the jitter and phase noise here are estimates from .noise at bias points and simulated sensitivities. No transient gives random jitter. The oscillator figure of merit at 1 MHz is -L(1 MHz) + 20 log10(f0 / 1 MHz) - 10 log10(P / 1 mW), with P the core's supply power.

The fractional spur follows the accumulator cycle by cycle (`spur.py`). The 16-bit residue r_n steps by the fraction, and the code is c_n = r_n K / P + B q(r_n), rounded with first-order error feedback, where q(r) = 4 r (1 - r) is formed from the upper 8 residue bits as the logic forms it. K and B are the gain and bow words that a cold start of the cycle-by-cycle loop leaves in that very channel, so the gain residue and the bow that the calibration misses enter the spur as they are, never as a typed-in value. The timing error at the detector is

    e_n = LSB c_n + INL(c_n) - r_n T_ref / P

over one period of the residue (up to 65536 cycles), with the DTC's LSB and INL as the cold start's plant has them. A tone of peak amplitude a at offset f_m gives a sideband of 20 log10(pi N f_ref a abs(H(f_m))) dBc. The architecture's limit of 0.445 ps at 7.15 GHz for -40 dBc follows from it. The worst tone is taken over these channels: P = 13.7 and 14.3, 14 plus and minus one LSB (2^-16) and plus and minus 1/64, and 14 plus and minus 0.7, 1 and 1.4 times the closed-loop peak frequency over f_ref.

The gain residue of a channel is the slope in r of a least-squares fit of e_n on 1, r and q(r), as a fraction of the divider period T_ref / P. It is the gain error that the spur sees after the bow is taken out. The DTC gain error of a cold start compares K with the gain of a line and square term fitted by least squares to the delays of the codes that the channel uses, which is the law the calibration fits.

## 2. Bench

The bench `model` (`python3 -m alloq.model.bench`) reads the corner's models and cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and runs the block decks below in its run folder. It stops with an error when a deck fails or a result cannot be read. No parameter comes from a file of an earlier run.

| Run | Deck | Gives |
|---|---|---|
| kvco_P_bB_* | core and tank with the quadrature divider, vtune through the loop filter, 2.8 ps steps, frequency from 2.2 to 4.2 ns | band, vtune and local Kvco at P = 13.7, 14.0 and 14.3 |
| pump_codeC | detector and pump as in the pumpdet bench at the pump trim that Kvco calls for | DC current (mean of up and down) and the pulse width in lock, read from 4.2 to 8.2 ns of a lock run that stops at 8.4 ns |
| pump_gain_codeC | the same detector and pump with both inputs running, fb skewed by -20, 0 and +20 ps, output held at vtune, two periods to settle and two read | Icp, the charge a period per second of skew (doc/notes/charge_pump.md, section 5) |
| filter_ac | AC current into the pump node, filter loaded by the core at its DC bias, 10 kHz to 500 MHz | R1, C1, C2, R3, C3 fitted to the transimpedance |
| isf_plain, isf_kicked | oscillator at P = 14 with 20 triangular 10 fC kicks between the drains, four periods and 1/20 period apart, 1.4 ps steps | impulse sensitivity, eight bias points, core power and swing |
| core_noise_K | core with its six tank ports held at bias point K, drain currents sensed by noiseless CCVS | device noise at the drain pair |
| tank_noise | coil model with every port at AC ground | tank loss noise at the drain pair |
| pump_noise | pump with up and down on, output held at vtune | pump current noise in the reset pulse |
| filter_noise | filter alone, pump node held by a noiseless 1 pS | voltage noise at the varactor node |
| reference_noise, reference_edges | reference buffer at its self-biased trip point, and with the 0.5 V sine | noise and slope of the first stage |
| dtc_sweep | DTC loaded by the detector and a retimer clock pin, every 32nd code to 640, code 1023 and bypass | range, LSB and INL |
| dtc_transfer, dtc_noise | DTC input high with the ramp node held at the threshold stage's trip | ramp current and its noise |

The band search follows the logic's landing rule: a band is kept when the fitted vtune lies within half a bank step and one count (57 MHz) of mid window. The cycle-by-cycle loop of `alloq/model/timeloop.py` then runs cold starts at eleven channels with four seeds each with the fitted filter, pump current, Kvco, DTC LSB and INL, and a band plan fitted to the three channels found. Its band index raises the frequency, so it is taken as 15 less the bank code. The DTC of that loop has the LSB of a line fitted over the codes of P = 14 and the INL of every swept code against that line, interpolated between the swept codes. The spur sweep runs one more cold start in each of its twelve channels and leaves a table of the words, residues and spurs in `spur_sweep.txt` of the run folder.

The bench prints the figures below. bandwidth_mhz and phase_margin_deg are printed once for each of the three channels, and lock_time_us and dtc_gain_error_pct once for each cold-start channel, so that every value is judged.

| Figure | Meaning |
|---|---|
| rj_ps | random jitter 10 kHz to 100 MHz at P = 14, model estimate |
| rj_SOURCE_ps | the part of each source, model estimate |
| vco_fom_db, vco_pn_1mhz_dbc | oscillator figure of merit and L(1 MHz), free running, model estimate |
| frac_spur_dbc, frac_spur_offset_mhz | worst fractional spur over the sweep and its offset |
| dtc_gain_residue_pct, dtc_bow_codes | worst gain residue over the cold starts and the sweep channels, with its channel and seed, and B at the closed-loop peak channel |
| dtc_range_ps, dtc_inl_ps | code 1023 less code 0, and the largest INL of the sweep |
| bandwidth_mhz, phase_margin_deg | unity-gain frequency and margin of G |
| lock_time_us, dtc_gain_error_pct | worst over the 44 cold starts of the cycle-by-cycle loop, each printed with its channel and seed (lock_time_channel, lock_time_seed and so on) |
| dtc_gain_line_pct | the largest difference of K from the slope of a line alone fitted to the same codes, for reference |
| bench_cpu_s | CPU time of every deck of the bench, split by deck in `deck_cpu.txt` of the run folder |

## 3. Results

The table gives the figures of `signoff sim signoff/alloq.toml model --corner CORNER --samples 0`, one run at each corner on the schematic netlists with the bow term in the logic and the pump's charge gain as Icp. Every figure is a model estimate from those block runs. The jitter and phase noise are at P = 14, and the ranges cover the three channels (bandwidth and margin). The cold starts run eleven channels (P = 13.7, 14.0, 14.3, and 14 plus and minus 2^-16, 1/256, 1/128 and 1/64) with four seeds each.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Random jitter, 10 kHz to 100 MHz (estimate) | 0.359 ps | 0.556 ps | 0.247 ps | 1.5 ps at slow, 1.1 ps stretch |
| of which pump | 0.332 ps | 0.509 ps | 0.229 ps | |
| of which DTC | 0.103 ps | 0.178 ps | 0.059 ps | |
| of which loop filter | 0.064 ps | 0.099 ps | 0.049 ps | |
| of which reference buffer | 0.053 ps | 0.061 ps | 0.050 ps | |
| of which oscillator | 0.033 ps | 0.063 ps | 0.022 ps | |
| Oscillator L(1 MHz), free running (estimate) | -117.1 dBc/Hz | -112.5 dBc/Hz | -120.4 dBc/Hz | |
| Oscillator figure of merit at 1 MHz (estimate) | 183.4 dB | 179.3 dB | 186.2 dB | 174 dB stretch |
| Oscillator core power and differential swing | 11.6 mW, 0.98 V | 10.3 mW, 0.72 V | 12.7 mW, 1.13 V | |
| Worst fractional spur, after each channel's cold start | -43.37 dBc | -39.69 dBc | -43.37 dBc | -40 dBc |
| Offset and channel of the worst spur | 0.019 MHz, 14 - 1 LSB | 2.66 MHz, 14 - 0.7 peak | 3.91 MHz, 14 - 1/64 | |
| Bow word B at the closed-loop peak channel | -9.9 codes | -4.6 codes | -14.0 codes | |
| Worst gain residue, 44 cold starts and twelve sweep channels (channel, seed) | 0.349 % (14.3, 3) | 0.267 % (14 + 1/64, 2) | 0.174 % (13.699997, 1) | 0.1 % (plan) |
| DTC range, code 0 to 1023 | 488.1 ps | 687.8 ps | 301.5 ps | 292 ps |
| Bandwidth over P = 13.7 to 14.3 | 3.61 to 4.00 MHz | 3.01 to 3.44 MHz | 4.23 to 4.40 MHz | 3 to 5 MHz |
| Phase margin over P = 13.7 to 14.3 | 59.6 to 59.7 deg | 53.9 to 54.6 deg | 59.2 to 59.3 deg | 45 deg |
| Closed-loop peaking at P = 14 | 1.64 dB | 1.82 dB | 1.81 dB | |
| Lock time, worst of 44 cold starts (channel, seed) | 17.14 us (14 - 1/256, 1) | 17.07 us (14 - 1/128, 1) | 17.42 us (14.0, 1) | 30 us |
| DTC gain error after LMS against a line and square term, worst of 44 | 0.367 % | 0.188 % | 0.206 % | 2 % |
| The same K against a line alone, worst of 44 | 0.46 % | 0.93 % | 2.20 % | |
| Kvco at P = 13.7, 14.0, 14.3 | 272, 284, 251 MHz/V | 289, 320, 275 MHz/V | 279, 269, 269 MHz/V | |
| Pump at P = 14, DC current and charge gain (trim code) | 230.5 and 221.4 uA (1) | 181.9 and 165.7 uA (0) | 277.8 and 280.3 uA (2) | |
| Reset pulse of the detector in lock | 530 ps | 737 ps | 383 ps | |
| CPU time of the bench's decks (bench_cpu_s) | 464 s | 371 s | 392 s | 600 s |

The pump's noise in the detector's reset pulse sets most of the jitter. The pulse is long (383 to 737 ps), and the pump's flicker noise holds through it, so it enters with the square of the duty.

The phase noise by source at tt is plotted in `doc/plots/phase_noise.png`, written by `python3 -m alloq.model.plot` from the `phase_noise.txt` that the bench leaves in its run folder (`make plots`).

## 4. Limits of the estimate

The estimate leaves out the following, each of which would need its own run:

- Noise at the gate and source windings is sensed nowhere. The tank's gate and source losses reach the drain pair only through the coupling, with their ports at AC ground, and the core's noise current into its sources is left out.
- The tail's noise near the second harmonic and the quadrature divider's noise are not modelled.
- The reference buffer's jitter is taken at its first stage alone, and the DTC's at its ramp alone. The threshold and output inverters of both are left out.
- The filter's varactor load is taken at the core's DC bias, not at its average over the cycle.
- The divider's noise is not modelled.

## 5. Failures

**M1. Fractional spur (met with the bow term, attempt 3).** The first model gave -25.9 dBc at tt, -27.1 dBc at slow and -28.8 dBc at fast, in the channel whose fundamental lies at the closed-loop peak (P = 14.0075 at tt). A breakdown at tt in that channel gave -25.9 dBc from the INL alone, -58.4 dBc from a 0.05 % gain residue alone and -101 dBc from the code rounding with error feedback (-73 dBc without it). The cause is the DTC's bow: its INL against the line over the codes the channel uses (0 to about 600) is 4.6 ps peak to peak at tt, against the 0.5 ps that the architecture allows. Attempt 1 is that run. Attempt 2, the constant-slope DTC, gave -16.9, -14.9 and -19.2 dBc and was not kept (doc/notes/dtc.md, D7 to D12).

Attempt 3 adds the bow term B q(r) to the code, fitted by the same sign-sign LMS (doc/notes/logic.md), and sets K and B to their mean over a last gear of 256 clocks. The spur sweep now takes K and B from a cold start in every sweep channel. With it the worst spur is -43.61 dBc at tt, -40.16 dBc at slow and -43.89 dBc at fast (the `signoff run` of `.ci/run` on a clean clone at commit ec47bb3, with the DC current as Icp), so the row was met at every corner, with 0.16 dB of margin at slow. With the pump's charge gain as Icp (M6) the slow figure is -39.69 dBc and the row is missed by 0.31 dB. Each sweep channel runs one cold start (seed 1), and other seeds were not run for the spur, so the slow corner's margin is within what another seed may take. A run before the lock rule and tracking checks of this release gave -42.07, -40.39 and -43.77 dBc. B settles at -10.0, -4.6 and -14.4 codes, so the DTC's delay bows above its line in the middle of the codes.

The margin rests on the model's view of the DTC, which takes its INL from every 32nd code (and code 1023) and interpolates between them, with the code loaded while the input is low. It leaves out the bit weights below 32 codes and the memory of the last edge. The dtc bench measures the channel P = 14 + 1/64 in its own order, with the code loaded at the output edge, and gives the tone left after a line and after a line and square term (channel_tone_ps and channel_tone_bow_ps, doc/notes/dtc.md). The transistor loop runs with B = 0, because its deck holds the bow word of the accumulator at 0.

**M2. Filter fit at the slow corner.** The first slow run fitted the five filter elements to the transimpedance up to 2 GHz and missed by 0.116 (log ratio or radian). Above about 500 MHz the lumped filter no longer follows the measured phase at slow. The sweep now stops at 500 MHz, where the largest misfit is under 0.05 at every corner. The loop's crossover (4 MHz) and third pole lie well below it. Note that Z(s) fixes only four coefficients, so the five elements printed are one equivalent set and R3, C2 and C3 are not unique.

**M3. Full scale of the DTC at the slow corner.** With the dtc bench's 1.1 ns input pulse, code 1023 took 1.28 ns at slow, longer than the pulse, and the falling input reset the ramp. The model's sweep holds the input high for 1.5 ns.

**M4. Cold start (repaired).** The cycle-by-cycle loop runs the channels in the order P = 13.7, 14.0, 14 + 1/64 and 14.3. The figures of this item come from the runs before the bow term. At tt and fast it locks at P = 13.7, 14.0 and 14.3 within 14.2 to 16.1 us. At P = 14 + 1/64 it takes 39.0 us at tt (15.6 us at fast), and at slow it does not lock within 60 us (band 10, no calibration fault, K 6144 codes against a bench fit near 5070). The bench then prints neither figure at slow, so the rows lock_time and dtc_gain fail there as unmeasured.

The cause at slow was the gain word's lower bound. It held K at 6144 codes a period, 20.9 % above the 5083 of the DTC at slow, in every channel, and no calibration fault was raised because the bound count could not fill within the gears (doc/notes/logic.md). With the bound at K = 4096 and a fault for a K left at a bound after the last gear, the cold start locks at slow in 14.2 to 16.6 us with K within 0.96 %. The lock time and gain figures of the table in section 3 come from the model bench's fitted parameters at each corner (runs of `signoff sim signoff/alloq.toml model` at tt, slow and fast on the cells of this release) with the cold start of the present controller. The 39.0 us of the first tt run was not reproduced: the present tt run takes 25.2 us at P = 14 + 1/64 with the old controller as well. What changed between the two runs was not looked into.

**M5. Early band search.** The first band search stepped one band at a time from a fixed guess and needed up to four tries at fast. It now moves by the number of bank steps that bring vtune to mid window, starts each channel from the band of the previous one, and keeps a band where the logic's search would land.

**M6. Icp taken as the DC current.** The model took Icp as the mean of the pump's up and down currents with the other detector input stopped. In lock both pulses last the reset pulse, and the loop sees the charge a period per second of error, which lies 1% above to 13% below the DC current over the channels' codes and vtune (doc/notes/charge_pump.md, section 5). The bench now runs the pump charge deck at each code and takes its slope as Icp. Against the clean-clone run of M1, which took the DC current, the bandwidth fell from 4.00 to 4.25 MHz to 3.61 to 4.00 MHz at tt and from 3.39 to 3.71 MHz to 3.01 to 3.44 MHz at slow, and rose from 4.20 to 4.36 MHz to 4.23 to 4.40 MHz at fast (runs of section 3). The bandwidth at slow now lies 0.014 MHz above the 3 MHz row, at P = 14.3. The worst fractional spur at slow moved from -40.16 to -39.69 dBc, so the row frac_spur is missed at slow, and the random jitter at slow rose from 0.525 to 0.556 ps. The charge runs raised the bench's CPU time from about 180 s to 371 to 464 s. Nothing else has been changed, and both rows stand.

## 6. Fault

The fault `model_pump_scale` (`tests/cases/model_pump_scale.patch`) gives the fixed part of the pump's scaled mirror 8 units instead of 16. A run of the model bench at tt on a patched copy gave a pump current of 128 to 156 uA over the trim codes (56 to 61% of the clean run) and a bandwidth of 2.46 to 2.65 MHz, so the row bandwidth fails. That run took the DC current as Icp, and the fault has not been run with the charge gain. The slow and fast corners of the fault were not run by hand, and the fault reruns the whole model bench at every corner (about 7 CPU minutes each).
