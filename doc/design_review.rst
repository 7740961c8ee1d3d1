.. ----------------------------------------------------------------------------
.. design_review.rst    Findings of the plan review and their cover
.. ----------------------------------------------------------------------------

======================
ALLOQ design review
======================

1. Scope
========

The plan was read against the specification before design work, and later
again by a second reading. Each finding below was worked as a concrete case
(headroom, range, timing, sequences, budgets). The table gives the failing
case, its severity, the fix taken into the plan, and the test or run that
covers it. The last column says whether that run exists in this release or is
still to come. A run that is still to come stands in ``signoff/pending``.

2. First review
===============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A first cut of 400 uA, 12 kOhm, 13 pF, 0.8 pF at 200 MHz/V crosses
       over at 5.04 MHz (N = 28), above the 5 MHz row. A pump current taken
       from the constant-gm bias moves Icp R1 by about 1.7 times over the
       corners.
     - serious
     - Re-centred first cut (240 MHz/V, 260 uA, 12 kOhm, 13.3 pF, 0.88 pF).
       Pump reference is a supply fraction over an rppd matched to R1, with a
       3-bit band-group trim of Icp.
     - ``pumpdet`` prints Icp R1 at each corner (this release). Model rows
       ``bandwidth`` and ``phase_margin`` (to come).
   * - R2
     - A kit flip-flop as sign sampler has its decision point 56 to 140 ps
       before the clock edge, outside any trim range, so the sign never
       toggles and LMS and lock detection stall.
     - serious
     - Symmetric cross-coupled latch fed by both PFD inputs, signed trim of
       plus or minus 20 ps.
     - ``pumpdet`` prints the sampler offset and trim range at every corner
       and holds the offset inside plus or minus 20 ps (this release). Lock
       rows need a toggling sign (to come with the lock detector).
   * - R3
     - Near-integer channels give the LMS no information between residue
       wraps, and the needed code scales as 1/P.
     - serious
     - Code is r K / P with 1/P computed at each frequency write. Near-integer
       channels calibrate on a training word.
     - The accumulator tests check r K / P at P = 14.3, 13.7, 14 + 1/4096 and
       14 (this release). Model spur sweep and logic cases (to come).
   * - R4
     - Band search can land a full step plus one count from target, outside
       the 0.30 to 0.84 V window where the pump has headroom.
     - serious
     - Neighbour-count rule, 0.30 to 0.84 V window, replica-matched pump,
       window monitor.
     - ``vco`` prints the fine range per step and the cover margin, and
       ``pumpdet`` holds up and down mismatch at both window ends within 2 %,
       at every corner (this release). Logic case at a band edge (to come).
   * - R5
     - Fractional spur parts summed to 0.53 ps, about -37 dBc.
     - serious
     - Tone budget 0.30 ps summed linearly, DTC INL tone 0.2 ps, gain residue
       0.1 %.
     - ``dtc`` prints INL (this release). Model row ``frac_spur`` (to come).
   * - R6
     - Word A reaches the retimer with 0 to 0.2 ns of setup margin at the slow
       corner.
     - moderate
     - Words valid within 1.1 ns of the logic clock edge, held by output
       delays in the flow.
     - ``retimer`` prints its capture margin at every corner (this release).
       Flow slack rows (to come).
   * - R7
     - A preset vtune taken at another time step starts the loop about 9 MHz
       off, and the error is still near 33 ps after 20 cycles.
     - moderate
     - Preset and fit from runs at the loop deck's method and maximum step.
       The loop prints its preset frequency error.
     - ``loop`` prints ``preset_error_mhz`` (this release).
   * - R8
     - The transistor loop needs at least 57,200 steps and may pass 30
       minutes a corner.
     - moderate
     - The loop bench repeats only the short block runs it needs and records
       its CPU time.
     - CPU time of ``loop`` at tt in the README (this release).
   * - R9
     - With a stuck sign the gain word wanders and lock is never declared,
       with no flag.
     - moderate
     - Calibration fault on a bound held for 1024 updates, a sign unchanged
       for 1024 cycles, or calibration over 16 us.
     - Logic bench case with a stuck sign (to come).
   * - R10
     - Loss of the reference freezes the logic with lock still set.
     - moderate
     - Code retimer flags four divider edges with no reference edge.
     - ``retimer`` prints ``refloss_ok`` (this release). Logic case (to come).

3. Second review
================

The second reading worked six cases through the plan. The table gives each
case and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Near-integer channels run with K frozen after calibration on a
       training word. The DTC is charged from vdd, so a 12 mV supply shift
       after lock leaves about 0.73 ps of tone (about -36 dBc).
     - serious
     - LMS keeps running in these channels, updating K only in the first
       cycles after each residue wrap. The model gets a case that moves the
       DTC gain after lock.
     - ``dtc`` prints the supply sensitivity, -1.8 % of the mid-code delay
       for +1 % of supply at tt, which is worse than the case assumed (this
       release). Model case and logic change (to come, pending).
   * - S2
     - The window monitor and the training-word choice need the side of
       vtune, but no cell senses it.
     - serious
     - A transistor vtune monitor with low, middle and high outputs, added to
       the block and port tables and synchronised in the logic.
     - Not built yet (pending).
   * - S3
     - Integer mode never declares lock because the trim stays at reset and
       the sign never toggles.
     - serious
     - The offset loop runs before lock detection and continues in every
       mode. Only K is frozen or unused.
     - Logic cases for integer and hold modes with a pump offset (to come,
       pending).
   * - S4
     - The two captured signs belong to words B of the previous clock and A
       of the latest, not to one A/B pair. Pairing them as A/B drives K to a
       bound at P = 14.3.
     - serious
     - Signs are defined as previous B then latest A, with the capture
       latency, and the residues are delayed to match.
     - ``retimer`` prints ``sign_map_ok`` for a known sign pattern on
       transistors (this release). LMS pairing in the logic (to come).
   * - S5
     - A class-C oscillator at slow and cold may never start from rest, and
       no run starts it from rest.
     - serious
     - Higher starting bias, lowered once the amplitude has built up. A vco
       figure that starts from a microvolt disturbance.
     - ``vco`` prints ``startup_ns`` from rest (this release, every corner
       that ``signoff run`` simulates).
   * - S6
     - Range and overlap taken over every tuning voltage can pass with
       voltages the pump cannot hold.
     - serious
     - f_low, f_high and overlap come only from vtune 0.30 to 0.84 V. The
       window's fine range must cover one step plus two search counts.
     - ``vco`` computes its rows inside the window and prints
       ``fine_cover_mhz`` (this release).

4. Review of the first transistor loop
======================================

The first whole transistor loop was read as a designer reads it, its run was
repeated at tt with probes, and short runs measured the oscillator's ripple on
vtune and the share of the retimer in the CPU time. The table gives each
finding and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The loop was preset from runs that drove vtune from an ideal source,
       while in the loop the oscillator's second harmonic put 46 mV peak to
       peak on C2 and the amplitude build-up moved charge onto it. The loop
       started some 20 MHz off its own oscillator and ended at -57 to
       -81 ps with C1 27 to 29 mV above vtune.
     - serious
     - Third pole between the filter and the varactors. The preset deck and
       the vco bench drive vtune through the same filter with the idle pump
       on its node. The loop deck holds the pump node at the preset until the
       oscillator's amplitude has settled, and the preset follows the slow
       bias drift of the oscillator.
     - ``loop`` prints ``start_error_mhz``, ``end_error_mhz``,
       ``c1_offset_mv`` and ``pump_second_harmonic_mv`` with ``lock_tt``,
       and ``vco`` runs through the filter. The static offset that held
       the loop after these repairs (unequal steering drivers and a slow
       fb edge, doc/notes/loop.md) is measured by ``pumpdet`` into the
       floating filter at every corner, row ``pump_offset`` (within plus or
       minus 5 ps; -1.46, -2.51 and +2.68 ps at tt, slow and fast). The
       loop's oscillator preset runs hold the pump node at vtune through
       the filter and decoupling of the loop, without the idle pump since
       this release: on the held node it moved the frequency by at most
       1 kHz in hand runs at reltol 1e-4 and took 40 % of each run's CPU
       (doc/notes/bench_time.md, section 8).
   * - F2
     - In lock div leads ref by the whole DTC delay, so word A must be valid
       0.56 to 0.85 ns after the logic clock at slow, not 1.1 ns.
     - serious
     - Word register in the code retimer clocked by the logic clock, and a
       DTC with a short intrinsic delay.
     - ``retimer`` with div ahead of ref by the largest DTC delay at every
       corner: both words are registered on the logic clock, and the bench
       captures right with div 0.63, 0.85 and 0.54 ns ahead at tt, slow and
       fast, with 6.6 to 6.7 ns of word margin (rows
       ``retimer_lead_capture`` and ``retimer_capture_margin``, this
       release). The register was taken out of one release because the mmd
       stalled at the start of the loop at slow, which was the mmd's own
       start (doc/notes/code_retimer.md, section 14, and doc/notes/mmd.md,
       F10). The loop holds 5.57 ps at tt with it.
   * - F3
     - p1 reaches the mmd about 600 ps after the div edge, after the mmd
       reads it (559 ps at tt). P = 14.3 never toggles p1.
     - serious
     - p registers clocked by div directly, p1 merged into the cell-2
       swallow stage.
     - ``retimer_p137``: a P = 13.7 pattern through the transistor retimer
       and mmd with div ahead by each residue's DTC delay counts every cycle
       right at every corner (row ``retimer_mmd_p137``, this release). The p
       registers still take div through the retimer's input inverters, and
       p1 is not merged into the cell-2 swallow stage (pending).
   * - F4
     - The mmd gives no output at 3.575 GHz at slow and counts 16 for 15 at
       4.3 GHz at tt.
     - serious
     - Cell 1 logic in NMOS pull-downs, converter duty 45 to 55 % at every
       corner.
     - ``mmd`` reads every modulus at 3.575 and 4.3 GHz at every corner
       (rows ``mmd_ratio_13``, ``mmd_ratio_15``, ``mmd_fmax``). Cell 1 has
       NAND first stages, each modulus bit enters its cell's first swallow
       stage, a four-stage clock buffer keeps ``ck1`` rail to rail at slow,
       and one gate ahead of the output flip-flop makes the delay the same
       for every modulus (``modulus_spread_ps`` 0.05, 0.15 and 0.04 ps at
       tt, slow and fast, doc/notes/mmd.md). ``divider`` holds the
       converter's settled duty within 49.63 to 51.15 % over the oscillator
       drive range at every corner (rows ``converter_duty_min`` and
       ``converter_duty_max``). The mmd's lookahead path was shortened so
       that it no longer stalls at the start of the loop at slow (first
       20 ns of the loop deck at slow with three converter mismatch seeds,
       doc/notes/mmd.md F10), and ``mmd`` prints its clock duty window:
       44.2 to 56.5 % at slow, short of the converter's start and mismatch
       spread (pending).
   * - F5
     - The variable-slope DTC bows by -14 to +10.6 ps, far beyond the
       fractional-spur budget.
     - serious
     - Constant-slope DTC with its own filtered supply, a bow term in the
       LMS as fallback.
     - ``dtc`` prints ``inl_tone_ps`` with the code changed at the output
       edge (2.06, 2.29 and 1.77 ps at tt, slow and fast for the
       variable-slope converter), and ``channel_tone_bow_ps``, the tone left
       by a line and square term along the channel's own sequence (0.24,
       2.55 and 0.21 ps). A constant-slope converter was built and not kept:
       it gave 5.5 ps of INL tone and lost the model's ``lock_time`` and
       ``dtc_gain`` rows (doc/notes/dtc.md D7 to D12). The fallback, a bow
       term fitted by the LMS, meets the model's ``frac_spur`` at every
       corner (-43.61, -40.16 and -43.89 dBc, model bench, this release,
       doc/notes/model.md M1). The cell's own targets (INL tone 0.2 ps,
       intrinsic delay under 200 ps at slow) stay open.
   * - F6
     - Without a sine the reference buffer rests at 0.61 V, between the logic
       levels.
     - moderate
     - A weak rppd pull was tried and gave 59.5 % duty. The second stage is
       a Schmitt inverter instead, which keeps a rail while the first stage
       rests at its trip point.
     - ``refbuf`` runs a second buffer with the sine removed, row
       ``refbuf_rest``, and a third that loses its sine for 40 ns while it
       drives the transistor code retimer, row ``refbuf_loss`` (flag set
       after four divider edges and cleared on return), both at every
       corner.
   * - F7
     - The 40-cycle loop takes 62 CPU minutes at tt, over half of it in the
       retimer's kit cells, and keeps every node vector.
     - moderate
     - Retimer of hand transistor latches, ``.save`` of the probed vectors
       only, a target of 30 minutes a corner.
     - The retimer is rebuilt from hand transistor latches (428 devices
       against 1106, 668 with the word register), and ``retimer`` holds its
       rows at every corner. ``loop`` prints ``loop_cpu_s``: the 40-cycle
       run took 2492 s (42 minutes) at tt in ``.ci/run`` of this release,
       above the 30-minute aim and under the hour it may take, so slow and
       fast run ten cycles (pending). The deck saves only the vectors it
       reads.
   * - F8
     - The oscillator swing spreads 2.2 times over the corners, with 1.76 V
       drain to source at fast.
     - moderate
     - 3-bit tail current trim set from an amplitude detector before band
       search.
     - ``vco`` swing and peak voltages at each corner with the trim (to
       come).

5. Review of the revised plan
=============================

The plan as revised by section 4 was read again with cases worked by hand,
and the loop figures were recomputed from the filter's full impedance.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A 1 kOhm, 4 pF decoupling branch loads the filter, so that the
       crossover falls to 2.65 MHz with 32 degrees.
     - serious
     - Small caps on both sides of the third-pole resistor. The varactors
       bring 0.35 to 1.26 pF of their own, so C2 is 0.5 pF at the pump, R3
       2 kOhm and C3 0.2 pF, which keep 3.5 to 4.1 MHz and 47 to 58 degrees
       over the window at the loop's gain.
     - ``alloq/loopgain.py`` with the full impedance (this release). Model
       rows ``bandwidth`` and ``phase_margin`` (to come).
   * - G2
     - Rounding r K / P to 10 bits is a one-LSB sawtooth in near-integer
       channels, about -39 dBc with the other tones.
     - serious
     - First-order error feedback on the rounding in the accumulator.
     - ``tests/test_logic_rounding.py`` at P = 14 + 1/64 (the tone at
       3.9 MHz falls by the first difference), and the model's spur sweep.
   * - G3
     - A frozen gain drifts about 0.4 % a kelvin with a constant-gm ramp
       current.
     - serious
     - Ramp current referred to a capacitor ratio, or at least to the pump's
       supply fraction over rppd.
     - ``dtc`` prints ``dtc_gain_drift_ppm_per_k`` from a 10 K step in one
       run (-340, 244 and -616 ppm a kelvin for the variable-slope converter,
       whose ramp current is not referred). The referred ramp current is not
       built.
   * - G4
     - The new word register has no start state, and a wrong first modulus
       is a lasting 280 ps step.
     - moderate
     - The loop deck sets the word, modulus and code registers by ``.ic``.
     - The loop deck sets the word register to the accumulator's steps -1
       and 0 and the code register to step -2, and ``loop`` at tt holds
       5.57 ps with the register (this release); the first fb periods of
       an earlier run with it continued the accumulator's sequence
       (doc/notes/loop.md, section 14).
   * - G5
     - The 30-minute loop target may be out of reach.
     - moderate
     - Where the 40-cycle run stays above 30 minutes, it holds ``lock_tt``
       at tt, and the settle bench with ten transistor cycles carries
       ``lock`` at slow and fast.
     - ``loop_cpu_s`` in the README (tt). The settle bench meets 25 ps at
       tt, slow and fast, but takes 28 to 35 CPU minutes a corner and runs
       as a longer sweep (``make settle``), since then replaced by the
       carrier-free bench in ``signoff run`` (J2). The loop bench runs ten
       transistor cycles from the preset at slow and fast: right count and
       a correction of the right sign at both (50 to 33.4 ps and 50 to
       20.4 ps), and ``step_error_pct`` against the model of 10.86 and
       5.69 % (doc/notes/loop.md section 11).

6. Review of the second release
===============================

The release that met ``lock_tt`` was read again with the netlists, the
benches, the RTL and its cocotb bench, and short runs checked each finding.
The table gives each finding and the run that covers it. The runs named
"this release" are the model bench at tt, slow and fast, the logic bench, the
timing run of the logic and the loop bench, each on this release.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The logic drives the bank bits as if a bit raised the frequency, and
       the model and the cocotb plant re-index them the same way.
     - serious
     - The logic drives the cell's convention, and both plants map the
       logic's bits through the vco bench's table.
     - Both plants take the bits as ``control`` drives them, through the
       vco bench's table at tt (logic bench) or the model bench's own sweep
       of the 16 codes (model). The 19 logic cases and the model's 44 cold
       starts at each corner lock. The earlier RTL on the same plant locked
       in none of the cold starts at P = 13.7, 14.0, 14 + 1/64 and 14.3, and
       tests/test_logic.py keeps the reversed order as a case that must not
       lock. Case ``window_step`` misses with the monitor's steps swapped
       (this release, doc/notes/logic.md).
   * - H2
     - The logic misses 8 ns at the slow library by up to 10.4 ns.
     - serious
     - Both codes from one sum of three terms, x_A and x_B a stage earlier,
       the LMS update registered apart.
     - ``make logic-timing`` (Yosys with read_slang and the flow's
       synthesis steps onto the slow sg13g2 library, OpenSTA at 8 ns with a
       5 % derate, no wires): -7.31 ns before, +1.24 ns after, +1.03 ns with
       the kit's newer copy of the library, and a pytest case that fails on
       negative slack (this release, doc/notes/logic.md section 3). The
       flow's setup slack is still to come (pending).
   * - H3
     - The DTC's INL tone and a typed-in gain residue set the fractional
       spur.
     - serious
     - A DTC with a 0.2 ps INL tone, a final gear that leaves 0.1 %, and a
       spur sweep that takes the residue of its own cold starts.
     - ``dtc`` prints ``inl_tone_ps`` with codes changed as the retimer
       changes them, and the row ``dtc_inl_tone`` holds it to 0.2 ps at
       every corner: 2.06, 2.29 and 1.77 ps at tt, slow and fast, missed
       (pending, three recorded attempts at the constant-slope converter,
       doc/notes/dtc.md D7 to D12); the row ``dtc_monotonic`` (J7) misses
       at every corner. ``channel_tone_bow_ps`` is 0.24, 2.55 and 0.21 ps
       (dtc bench in the clean-clone ``.ci/run`` of commit 57863c2, whose
       DTC netlist and bench stand unchanged). The model's spur sweep takes
       K and B from a cold start in each of its channels and prints
       ``dtc_gain_residue_pct``; the row ``dtc_gain_residue`` holds it to
       0.1 %: 0.376, 0.220 and 0.308 % with the extracted divider, missed
       after three recorded attempts (doc/notes/model.md, M9). ``frac_spur``
       misses at slow by 0.30 dB (-43.08, -39.70 and -44.07 dBc, M1). All
       stand on the pending list.
   * - H4
     - Word A is late at slow with div 0.85 ns ahead of ref.
     - serious
     - The word register of F2 and a shorter DTC delay.
     - The retimer bench measures the DTC's delay at code 0 and at K / 13.7,
       the largest code of the channel at P = 13.7, in short runs of its own
       deck, and places div ahead of ref by their sum: 0.674, 0.840 and
       0.561 ns at tt, slow and fast. The row ``retimer_lead_capture`` holds
       the capture right at every corner, met (clean-clone ``.ci/run`` of
       commit 57863c2, doc/notes/code_retimer.md section 15). The DTC's
       intrinsic delay is still 534 ps at slow against the plan's 200 ps
       (pending, finding_dtc_constant_slope).
   * - H5
     - Lock is never declared in some near-integer channels.
     - serious
     - Lock qualified on the sign's balance, and a cold-start sweep of
       channels and seeds.
     - The model's ``lock_time_us`` is the worst of 44 cold starts (eleven
       channels from 13.7 to 14.3 with 14 plus and minus 2^-16, 1/256, 1/128
       and 1/64, four seeds): 17.13, 17.06 and 17.42 us at tt, slow and fast
       with the balance rule, and logic bench cases at 14 - 1/64 and
       14 + 1/256 (previous release). The finding's case was not reproduced with
       the previous release's calibration, where the earlier rule also locked in
       18.4 us at tt.
   * - H6
     - A sign stuck after lock walks K to its bound unseen.
     - serious
     - The stuck, bound and trim checks run while K tracks.
     - Logic bench case ``stuck_sign_after_lock``: fault after 4.1 us, K
       within 0.01 % (previous release); without the checks in lock it missed,
       K 2.6 % off and no fault.
   * - H7
     - The step comparison passes a model 30 % off in bandwidth.
     - serious
     - A fitted loop-gain scale held to 0.85 to 1.15.
     - ``loop`` fits the scale of the model's Icp Kvco, with the band, trim
       and gain word that the logic would choose and the pump's charge gain
       as Icp, and the row ``step_gain_scale`` holds it at every corner:
       1.099 at tt (40 cycles), 0.868 at slow and 1.110 at fast (ten cycles,
       rows ``short_count`` and ``short_correction`` met), hand runs of this
       release. The fit's standard error at slow is about 0.18, and the
       reference buffer's edges still settle by 12 to 16 ps over the
       compared cycles, which the model does not have, so the comparison
       stands on the pending list until the buffer settles before the step
       (doc/notes/loop.md, sections 12 and 17).
   * - H8
     - The model's pump trim is not the logic's.
     - serious
     - One trim rule in the logic that both benches take.
     - One table of the bank code in ``control`` (trims 0 to 2 from the vco
       bench's Kvco at tt), mirrored in the model and checked against the RTL
       over all 16 codes (tests/test_pump_trim.py). The model bench takes it
       with the pump's charge gain at that trim: 3.95 to 4.55, 3.68 to 4.30
       and 4.04 to 4.59 MHz at tt, slow and fast, margin 51.5 deg or more.
       The loop bench presets the same trim (this release).
   * - H9
     - The oscillator puts 2.04 V across its pair at fast and its swing
       spreads three times.
     - serious
     - Amplitude control on the tail at every band, corner and temperature.
     - The vco bench takes its bias from the bias cell and prints
       ``peak_device_v`` and ``swing_error_pct`` against a 0.75 V target;
       rows ``vco_peak_device`` (1.8 V) and ``vco_swing_target`` (15 %) at
       every corner. With the present core: 1.694, 1.504 and 2.047 V, and
       58.5, 29.1 and 88.6 % at tt, slow and fast (hand runs
       ``signoff sim signoff/alloq.toml vco --corner CORNER``, this release),
       both pending. Two attempts at a peak detector and continuous loop on
       the tail are recorded, neither kept: in the netlist with every bench
       on it, the loop held 1.56 V and 11.7 % at worst and the loop at tt
       locked within 7.36 ps, but Kvco rose to 260 to 365 MHz/V at tt and
       the model's bandwidth left its row at slow and fast
       (doc/notes/vco.md, section 6).
   * - H10
     - The tank's noise is taken with its other windings grounded.
     - moderate
     - The noise sensed at the drains with every winding on the core.
     - The tank deck places the core on the gate and source windings and
       writes the coil resistors' noise alone: 1.51e-22 A2/Hz at tt against
       1.09e-21, and ``vco_fom_db`` 188.0, 184.7 and 189.8 dB at tt, slow
       and fast (this release, doc/notes/model.md M6).
   * - H11
     - The dtc bench held its input high for 1.1 ns, shorter than code 1023
       at slow, and changed codes during the reset.
     - moderate
     - A longer input pulse, a post script that fails an edge that has not
       completed, and codes changed as the retimer changes them.
     - ``dtc`` holds its input high for 1.5 ns, changes the code 1.35 ns
       after each edge, after the output edge at every corner, and fails a
       missing or late edge (previous release, doc/notes/dtc.md).
   * - Minor
     - Calibration starts the LMS before the offset loop has settled,
       because ``balanced`` is not cleared at its start.
     - minor
     - The start of a calibration clears ``balanced`` and restarts the
       offset window.
     - Case ``offset_before_lms``: the LMS starts 26 clocks after the
       calibration, with the trim at -9 as in lock. On the earlier logic it
       started after 2 clocks (this release, doc/notes/logic.md). With that
       bench's plant before the bank order was repaired, the trim was still
       +7 against -8 in lock, so the clear alone does not settle the trim.

7. Review of the third release
==============================

The release that brought self-calibration against the netlists was read
again with the loop bench and its notes, the settle bench, the pending list
and the CI log. The table gives each finding and the run that covers it. The
runs named "this release" are ``signoff sim signoff/alloq.toml BENCH
--corner CORNER`` on its working tree and the ``signoff run`` of its
``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The loop-gain scale passed on a reference whose edges drifted 12 to
       16 ps over the compared cycles, over ten cycles at slow and fast.
     - serious
     - The reference buffer starts in its driven state, the drift is
       printed and held by a row, and the comparison runs 40 cycles at
       every corner.
     - ``ref_drift_ps`` 0.335, 0.328 and 0.015 ps at tt, slow and fast
       (rows ``loop_ref_drift`` and ``settle_ref_drift``). ``step_error_pct``
       10.63, 17.08 and 14.14 % over 40 cycles (met). ``step_gain_scale``
       1.004, 0.723 and 0.692: missed at slow and fast, with the checks of
       doc/notes/loop.md section 19 (Kvco within 4 % of the model's, the
       dips and the oscillator drift not the cause), on the pending list
       (loop bench, this release).
   * - J2
     - Lock over the corners rested on runs outside sign-off.
     - serious
     - The 40-cycle loop and the settle bench in ``signoff run`` at every
       corner, the settle bench on a carrier-free oscillator and dividers.
     - ``lock`` 12.17, 20.74 and 17.72 ps at tt, slow and fast at P = 14.3
       (loop bench, this release). The settle bench's mmd counts the
       integral of the fitted frequency and makes each edge from it
       (doc/notes/settle.md), 878 CPU seconds at tt against 1688, and
       ``settle`` holds 11.34, 8.83 and 12.27 ps. The CI wall time is in
       the README, section 5.
   * - J3
     - At slow the first fb edge of the first-edge run did not come in the
       loop run, and the detector drove the held pump node alone for 4 ns.
     - serious
     - The first-edge run holds the pump node through the same switch as
       the other runs, so that every run sees the same oscillator start,
       and a release run that finds an fb edge ahead of every reference
       edge places the reference again.
     - The first fb edge of the first-edge run and of the loop run agree to
       0.1 ps at every corner (5.8301 and 5.8300 ns at slow), and
       ``unpaired_edges`` is 0 at every corner (rows ``loop_edge_pairs`` and
       ``settle_edge_pairs``). The edge was not lost: the first-edge run
       without the switch started the oscillator differently
       (doc/notes/loop.md section 19, this release).
   * - J4
     - The fractional spur at slow and the DTC gain residue.
     - moderate
     - A correction of the DTC's INL beyond the square term, or the
       constant-slope cell of F5.
     - Not built. ``frac_spur`` and ``dtc_gain_residue`` stay on the
       pending list.
   * - J5
     - The ten-cycle rows pass a loop with its pump off.
     - serious
     - ``lock`` over 40 cycles at every corner.
     - Rows ``short_count`` and ``short_correction`` left the configuration
       with the ten-cycle runs. No run with the pump off was made.
   * - J6
     - The retimer decks chose the DTC's delay by the supply, and the
       pumpdet bisection stopped at a slow process with a cold die.
     - serious
     - The delays measured in the deck, and the sign latch started cleared
       in every run.
     - ``retimer`` and ``retimer_p137`` measure the DTC's delay at code 0
       and at K / 13.7 and the first divider edge in short runs of their
       own deck (380.68 and 673.86 ps and 4.9364 ns at tt,
       doc/notes/code_retimer.md section 15). ``pumpdet`` holds the sign
       latch cleared with ``.ic`` and finds every decision point at ss,
       1.14 V and -40 C (doc/notes/pfd.md B1), and reads the sign 2 ns into
       each run (B2). At that crossing ``pump_offset_ps`` reads -8.51 ps
       against the 5 ps row, on the pending list (this release).
   * - J7
     - The DTC at a slow process with a cold die has 73.6 ps of INL and no
       row on INL or monotonicity.
     - serious
     - The DTC targets of the oscillator amplitude and DTC work.
     - Not built yet (pending, finding_dtc_constant_slope).
   * - J8
     - Spur and lock error rows named no tuning voltage or channel.
     - moderate
     - Each row names its condition.
     - README, datasheet: spur at vtune 0.57 V (pfdcp), lock error at
       P = 14.3 from 50 ps (loop).
