.. ----------------------------------------------------------------------------
.. datasheet.rst    ALLOQ datasheet
.. ----------------------------------------------------------------------------

================
ALLOQ datasheet
================

1. Description
==============

ALLOQ is a 6.85 to 7.15 GHz fractional-N PLL on IHP SG13G2 at 1.2 V. A
250 MHz reference is compared with the divided oscillator in a tri-state PFD,
whose pump drives a passive second-order filter and an NMOS LC oscillator on
a harmonic-impedance-expanding tank. A CML divide-by-2 gives four quadrature
phases at 3.425 to 3.575 GHz to four lane buffers. A TSPC multi-modulus
divider and a 10-bit DTC close the loop, and a first-order accumulator in the
125 MHz logic gives the modulus and the DTC code of each reference cycle.

Every figure below names the run that made it. Sections 3, 4 and 6 come from
schematic netlists (kit devices, junction areas, estimated wire loads) in
which the quadrature divider is its extracted layout, section 5 from the
drawn divider, and section 7 from the phase-domain model fitted to block
runs of its bench. A row marked *open* is listed in ``signoff/pending``.

2. Frequency plan
=================

The frequency plan is given in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Reference
     - 250 MHz
   * - Oscillator
     - 6.85 to 7.15 GHz, N = 2P = 27.4 to 28.6
   * - Divider input and lane outputs
     - 3.425 to 3.575 GHz
   * - Modulus
     - 13/14 for P below 14, 14/15 from 14 to 14.3
   * - Frequency word
     - P with 16 fractional bits
   * - Logic clock
     - 125 MHz, reference divided by 2 on its falling edge

3. Loop on transistors
======================

The table gives the whole transistor loop. Its source is the ``loop`` bench
(``signoff sim signoff/alloq.toml loop --corner CORNER``, schematic with the
extracted divider), at
P = 14.3 (7.15 GHz) with a 50 ps initial phase error after the preset hold,
40 cycles at every corner, with the reference buffer started in its driven
state. The lock transient at tt, with the
phase-domain model's sequence for the same start, is plotted in
``doc/plots/lock_transient.png``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Limit
     - Source
   * - Phase error held, last 20 of 40 cycles
     - 12.17 ps (tt), 20.74 ps (slow), 17.72 ps (fast)
     - 25 ps
     - loop, tt, slow, fast
   * - Reference edges against a 250 MHz grid over the compared cycles
     - 0.335 ps (tt), 0.328 ps (slow), 0.015 ps (fast)
     - 1 ps
     - loop, tt, slow, fast
   * - Ref or fb edges without the other's within a quarter period
     - 0 at every corner
     - 0
     - loop, tt, slow, fast
   * - Supply power of every analog cell with the lane buffers
     - 41.0 mW
     - 90 mW
     - loop, tt
   * - Oscillator frequency at the release and at the end, less the channel
     - -1.89, -1.07 MHz
     -
     - loop, tt
   * - Second harmonic on the pump node, peak to peak
     - 0.68 mV
     - 2 mV (plan)
     - loop, tt
   * - Model against transistors on the 50 ps step, rms difference over
       40 cycles
     - 10.63 % (tt), 17.08 % (slow), 14.14 % (fast)
     - 20 %
     - loop, tt, slow, fast
   * - Loop-gain scale that fits the model's step response to the
       transistors' (model with the logic's band, trim and gain word)
     - 1.004 (tt), 0.723 (slow, missed), 0.692 (fast, missed), open
     - 0.85 to 1.15
     - loop, tt, slow, fast (doc/notes/loop.md, section 19)
   * - Crossover and phase margin over the window, N = 27.4 to 28.6
     - 3.5 to 4.1 MHz, 47 to 58 deg
     - 3 to 5 MHz, 45 deg
     - alloq/loopgain.py from the filter values and the varactors at rest (not a bench)
   * - Lock over the corners, settling on a fitted carrier-free
       oscillator and dividers
     - 11.34 ps (tt), 8.83 ps (slow), 12.27 ps (fast)
     - 25 ps
     - settle, tt, slow, fast (doc/notes/settle.md)

4. Blocks
=========

The block figures below come from ``signoff sim signoff/alloq.toml BENCH
--corner CORNER`` (schematic, with the extracted divider in the vco, divider
and quadrature benches, and the bias cell feeding the vco bench). The vco
bench was run again for this release at every corner. The other benches
without the divider were not run again for this release, because their
decks and netlists are unchanged, and their figures come from the runs of
the previous release. Where a corner is not named, the figure is at tt.

.. list-table::
   :header-rows: 1

   * - Block
     - Parameter
     - tt
     - slow
     - fast
     - Bench
   * - vco_core
     - Lowest and highest frequency, vtune 0.30 to 0.84 V through the loop
       filter, bias from the bias cell
     - 6.524, 7.498 GHz
     - 6.329, 7.339 GHz
     - 6.741, 7.690 GHz
     - vco
   * - vco_core
     - Smallest overlap of adjacent codes
     - 89.1 MHz
     - 89.6 MHz
     - 83.9 MHz
     - vco
   * - vco_core
     - Largest bank step
     - 59.2 MHz
     - 60.7 MHz
     - 61.5 MHz
     - vco
   * - vco_core
     - Kvco over the window
     - 261 to 287 MHz/V
     - 265 to 300 MHz/V
     - 252 to 278 MHz/V
     - vco
   * - vco_core
     - Start from a 10 uV disturbance
     - 3.6 ns
     - 6.0 ns
     - 2.9 ns
     - vco
   * - vco_core
     - Power
     - 12.0 mW
     - 11.7 mW
     - 12.6 mW
     - vco
   * - vco_core
     - Largest voltage across two terminals of the pair, tail, varactors
       and last switch, every code and vtune (1.8 V, missed at fast)
     - 1.69 V
     - 1.50 V
     - 2.05 V
     - vco
   * - vco_core
     - Differential swing over every code and vtune, departure from the
       0.75 V target (15 %, missed)
     - 0.81 to 1.19 V, 58.5 %
     - 0.56 to 0.97 V, 29.1 %
     - 1.03 to 1.42 V, 88.6 %
     - vco
   * - charge_pump
     - Pump current at code 4
     - 265.6 uA
     - 222.1 uA
     - 316.0 uA
     - pumpdet
   * - charge_pump
     - Up and down mismatch at 0.30 and 0.84 V
     - 0.42, 0.71 %
     - 0.45, 0.61 %
     - 0.52, 0.74 %
     - pumpdet
   * - charge_pump
     - Offset at equal edges into the floating filter
     - -1.5 ps
     - -2.5 ps
     - +2.7 ps
     - pumpdet
   * - charge_pump
     - Reference spur with 350 MHz/V at vtune 0.57 V (20 mismatch samples
       at tt)
     - -55.6 dBc (-53.2 dBc worst sample)
     - -53.6 dBc
     - -57.2 dBc
     - pfdcp
   * - charge_pump
     - Icp R1
     - 3.19 V
     - 2.98 V
     - 3.40 V
     - pumpdet
   * - pfd
     - Sampler offset at trim 0
     - -0.59 ps
     - 3.48 ps
     - -0.51 ps
     - pumpdet
   * - pfd
     - Trim range
     - -21.6 to 19.6 ps
     - -20.1 to 26.7 ps
     - -19.8 to 17.8 ps
     - pumpdet
   * - dtc
     - Range, codes changed at the output edge
     - 481.8 ps
     - 614.3 ps
     - 301.9 ps
     - dtc
   * - dtc
     - Code-0 delay, bypass delay
     - 380.9, 258.7 ps
     - 533.6, 361.3 ps
     - 273.9, 186.9 ps
     - dtc
   * - dtc
     - INL peak to peak, INL tone at a fraction of 1/64 (0.2 ps, missed),
       delay rising with every code (missed at every corner)
     - 16.4, 2.06 ps
     - 123.4, 2.29 ps
     - 5.2, 1.77 ps
     - dtc
   * - dtc
     - Memory of the last edge, gain drift
     - -6.0 ps, -340 ppm/K
     - -37.5 ps, 244 ppm/K
     - -0.9 ps, -616 ppm/K
     - dtc
   * - dtc
     - Delay change for +1 % supply, mid code
     - -1.98 %
     - -2.00 %
     - -1.88 %
     - dtc
   * - mmd
     - Ratios 13, 14, 15 at 3.575 and 4.3 GHz
     - exact
     - exact
     - exact
     - mmd
   * - mmd
     - Divider cycles of the wrong length at P = 13.7 through the retimer
     - 0 of 12
     - 0 of 12
     - 0 of 12
     - retimer_p137
   * - mmd
     - Clock duty at the pin over which every ratio is right, 3.575 GHz
     - 40.2 to 64.3 %
     - 44.2 to 56.5 %
     - 38.8 to 63.1 %
     - mmd
   * - cml_to_cmos
     - Duty over the oscillator drive range at 6.85 and 7.15 GHz, power
     - 49.61 to 49.96 %, 0.70 mW
     - 50.37 to 51.19 %, 0.50 mW
     - 49.74 to 49.86 %, 0.97 mW
     - divider
   * - quad_divider
     - Quadrature error at the lane outputs, nominal devices
     - 0.003 deg
     - 0.006 deg
     - 0.002 deg
     - quadrature
   * - quad_divider
     - Quadrature error and duty, 30 mismatch samples
     - 0.88 deg, 48.82 to 50.97 %
     -
     -
     - quadrature
   * - lane_buffer
     - Differential output swing into 100 fF
     - 0.34 V
     - 0.21 V
     - 0.38 V
     - divider
   * - code_retimer
     - Capture errors over the word pattern
     - 0
     - 0
     - 0
     - retimer
   * - code_retimer
     - Words captured with div ahead of ref by the DTC delay at code
       K / 13.7, measured in the deck
     - right (0.674 ns)
     - right (0.840 ns)
     - right (0.561 ns)
     - retimer
   * - code_retimer
     - Word margin beyond 1.0 ns after the logic clock, power
     - 6.6 ns, 0.179 mW
     - 6.7 ns, 0.159 mW
     - 6.6 ns, 0.203 mW
     - retimer
   * - ref_buffer
     - Duty cycle and power
     - 50.8 %, 0.12 mW
     - 50.8 %, 0.10 mW
     - 50.9 %, 0.19 mW
     - refbuf
   * - ref_buffer
     - Output level with the sine removed
     - 1.20 V
     - 1.14 V
     - 1.26 V
     - refbuf
   * - code_retimer
     - Loss of the sine flagged and cleared behind the reference buffer
     - yes
     - yes
     - yes
     - refbuf
   * - bias
     - Output current, each of six
     - 101.4 uA
     - 111.2 uA
     - 97.0 uA
     - bias
   * - vtune_monitor
     - Low threshold, assert and release (cell not yet in the analog top)
     - 0.325, 0.332 V
     - 0.328, 0.334 V
     - 0.328, 0.335 V
     - vtune_monitor
   * - vtune_monitor
     - High threshold, assert and release
     - 0.811, 0.804 V
     - 0.818, 0.810 V
     - 0.820, 0.813 V
     - vtune_monitor
   * - vtune_monitor
     - Decision after a step to a window edge, supply current
     - 100.7 ns, 17.8 uA
     - 97.4 ns, 18.0 uA
     - 89.9 ns, 18.4 uA
     - vtune_monitor
   * - vtune_monitor
     - Current drawn from vtune, capacitance on vtune
     - 4.5 pA, 21.8 fF
     - 2.5 pA, 22.4 fF
     - 5.9 pA, 23.8 fF
     - vtune_monitor

The reference spur is that of the pfdcp bench, which holds the loop filter
at vtune 0.57 V and stands in for the oscillator with a 350 MHz/V gain. The
loop locks anywhere in the 0.30 to 0.84 V window, and the bench has not been
run at the window's ends, so the figures hold at 0.57 V alone.

5. Quadrature divider
=====================

The CML divide-by-2 is the one drawn block (``layout/quad_divider.py``,
``doc/notes/layout.md``, picture in ``doc/plots/quad_divider_layout.png``).
Its two latches stand in mirrored columns with interdigitated pairs and end
dummies inside a substrate ring, and its extraction (capacitance only)
stands in for the schematic in every bench and in the transistor loop. The
table gives its pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer, place
     - Function
   * - clkp, clkn
     - TopMetal1, bottom edge
     - oscillator drains, AC-coupled through 12 um MIM caps inside the cell
   * - ip, in, qp, qn
     - Metal3, top edge
     - I and Q, CML, to the four lane buffers and the two converters
   * - ibias
     - Metal2, left edge
     - sinks 100 uA from the bias cell
   * - vdd, vss
     - Metal3, 2 um straps on the left (vdd) and right (vss) edges
     - 1.2 V supply, substrate ring

The table gives the divider's figures. The rows marked quad_divider come
from ``signoff run signoff/quad_divider.toml`` (extracted layout, the divider
alone with 0.235 V on each drain and 75 fF on every output), the others from
``signoff sim signoff/alloq.toml BENCH --corner CORNER`` (extracted divider,
lane buffers, converters and bias cell as schematics).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
     - Bench
   * - Division at 6.85 and 7.15 GHz
     - right
     - right
     - right
     - right
     - quad_divider
   * - Supply power at 7.0 GHz
     - 5.34 mW
     - 4.42 mW
     - 6.07 mW
     - 6 mW (plan)
     - quad_divider
   * - Supply current at 7.0 GHz, the 100 uA bias current not included
     - 4.45 mA
     - 3.88 mA
     - 4.82 mA
     -
     - quad_divider
   * - Area within the cell boundary
     - 3101 um2 (43.5 by 71.3 um)
     -
     -
     -
     - quad_divider (LVS)
   * - DRC with the kit's deck, LVS against ``netlists/quad_divider.sp``
     - no violation, match
     -
     -
     - no violation, match
     - quad_divider
   * - Quadrature error at the lane outputs, nominal devices
     - 0.003 deg
     - 0.006 deg
     - 0.002 deg
     - 2.5 deg
     - quadrature
   * - Duty cycle at the lane outputs, nominal devices
     - 49.96 %
     - 49.96 %
     - 49.95 %
     - 48 to 52 %
     - quadrature
   * - Quadrature error, worst of 30 mismatch samples
     - 0.88 deg
     -
     -
     - 2.5 deg
     - quadrature
   * - Duty cycle, 30 mismatch samples
     - 48.82 to 50.97 %
     -
     -
     - 48 to 52 %
     - quadrature
   * - Quadrature error from the divider's mismatch, 3 sigma
     - 0.90 deg
     -
     -
     - 1 deg (plan)
     - scripts/quad_matching.py (schematic)
   * - Lane swing into 100 fF, peak differential
     - 0.343 V
     - 0.208 V
     - 0.381 V
     -
     - divider

6. Modes and start-up
=====================

The control logic (``rtl/``) runs the start-up sequence: reset, bias settle,
band search, acquisition, calibration (offset loop on the sampler trim, then
sign-sign LMS of the DTC gain and bow words) and lock. It drives the
oscillator's bank in the cell's convention, where a bit at 1 switches its
capacitor in and lowers the frequency, and sets the pump trim from one table
of the bank code, which the model and the loop bench take as well. The
integer, fractional and hold modes, the register map and the timing of each
state are given in ``doc/startup.rst``. The logic bench (``signoff sim
signoff/alloq.toml logic``, RTL on Icarus around the cycle-by-cycle loop
model, whose oscillator is the vco bench's table of frequency against bank
code at tt) runs 19 cases with no failure and finds no unknown output after
reset. Synthesised onto the slow sg13g2 library with Yosys and timed with
OpenSTA at 8 ns with a 5 % derate and no wires (``make logic-timing``), the
logic's worst setup slack is +1.24 ns (RTL synthesis, not the routed flow,
which is not built yet). The transistor loop of section 3 runs in the
fractional mode from preset band, vtune, pump trim and gain word, with the
accumulator acting through d_cosim.

7. Phase-domain model
=====================

The phase-domain model (``alloq/model/``) is fitted at each corner to block
runs of the same ``model`` bench: the oscillator's frequency at every bank code
and its gain at three channels, its impulse sensitivity from 20 charge kicks,
.noise of the oscillator core at eight bias points of its cycle, of the tank
with its gate and source windings on the core, of the pump, the filter, the
reference buffer and the DTC ramp, the pump's charge gain for small phase
errors at the trim that the logic sets, and the DTC's code sweep. Every figure
in the table comes from the model and its block runs, one run of ``signoff sim
signoff/alloq.toml model --corner CORNER`` on the schematic netlists, with
the extracted divider on the oscillator, at each corner. Random jitter and phase noise are estimates from .noise and simulated
sensitivities, because ngspice devices are silent in transient runs. The
method and its limits are given in ``doc/notes/model.md``.

The model ships with the parameters that the bench fits at each corner
(``model/parameters.json``, written by the bench), and runs without ngspice or
the kit: ``python3 -m alloq.model --corner CORNER --channel HZ`` prints the
jitter by source, bandwidth, margin, lock time and the worst fractional spurs
of one channel and draws its phase noise by source.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
     - Limit
   * - Random jitter, 10 kHz to 100 MHz, P = 14 (estimate)
     - 0.36 ps
     - 0.53 ps
     - 0.25 ps
     - 1.5 ps at slow, 1.1 ps stretch
   * - Oscillator figure of merit at 1 MHz (estimate)
     - 188.0 dB
     - 184.8 dB
     - 189.9 dB
     - 174 dB stretch
   * - Worst fractional spur, twelve channels after their own cold starts
     - -43.08 dBc
     - -39.70 dBc (missed)
     - -44.07 dBc
     - -40 dBc
   * - DTC gain residue left by the LMS, worst of 44 cold starts and twelve
       sweep channels
     - 0.38 % (missed)
     - 0.22 % (missed)
     - 0.31 % (missed)
     - 0.1 % (plan)
   * - DTC range, code 0 to 1023
     - 488.1 ps
     - 687.8 ps
     - 301.5 ps
     - 292 ps
   * - Bandwidth, P = 13.7 to 14.3, with the logic's pump trim
     - 3.88 to 4.52 MHz
     - 3.56 to 4.27 MHz
     - 4.33 to 4.68 MHz
     - 3 to 5 MHz
   * - Phase margin, P = 13.7 to 14.3
     - 59.2 to 59.7 deg
     - 51.6 to 53.6 deg
     - 59.3 to 59.3 deg
     - 45 deg
   * - Lock from cold start, worst of eleven channels and four seeds
     - 17.13 us
     - 17.09 us
     - 17.62 us
     - 30 us
   * - DTC gain error after LMS against a line and square term, worst of 44
       cold starts
     - 0.282 %
     - 0.176 %
     - 0.345 %
     - 2 %

The phase noise by source at tt is plotted in ``doc/plots/phase_noise.png``
(model estimate). The pump's noise during the detector's reset pulse sets
most of the jitter. The DTC's INL bows by 4.6 ps peak to peak over the codes
of the worst channel at tt, and the logic's bow word takes the square term of
it out. What is left of the INL, with the gain that the sign-sign LMS leaves
on it, holds the fractional spur at the limit at slow: -39.70 dBc with the
cold starts' seed 1, so the row is missed at slow by 0.30 dB and stands on the
pending list. With the schematic divider of the previous release the same
run gave -39.94 dBc, and seeds 2 and 3 -39.90 and -40.22 dBc. The model's
oscillator runs now carry the extracted divider, whose clock input holds more
wiring than the schematic's estimate (the vco bench's range moved 6 to 11 MHz
lower), and the cause of the 0.24 dB within the spur sweep was not traced
further. The spur is taken
from the DTC's INL at every 32nd code, so finer bit weights and the memory of
the last edge are not in it (``doc/notes/model.md``, M1).
