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
