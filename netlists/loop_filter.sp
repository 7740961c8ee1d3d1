* -----------------------------------------------------------------------------
* loop_filter.sp    passive loop filter with a third pole
* -----------------------------------------------------------------------------
.subckt loop_filter in vtune_vco vss

* -----------------------------------------------------------------------------
* Values
* -----------------------------------------------------------------------------

.param r1 = 12k
.param c1 = 13.3p
.param c2 = 0.5p
.param r3 = 2k
.param c3 = 0.2p

* The varactors add 0.35 to 1.26 pF of their own at vtune_vco (vtune 0.84 to
* 0.30 V, small-signal, vco_core at rest, tt), so C3 is small. With them the
* crossover holds 3.5 to 4.1 MHz and 47 to 58 degrees over the window and
* N = 27.4 to 28.6 at 216 uA and 301 MHz/V (alloq/loopgain.py, full
* impedance). 0.3 and 0.7 pF for C2 held the same error in the loop
* (doc/notes/loop.md, attempt 3), and 0.5 pF keeps the margin above 45
* degrees at the bottom of the window.
* R3 C2 keeps the oscillator's second harmonic off the pump: the 100 mV peak
* to peak on the varactor node leaves about 1 mV there.

* Resistors are rppd units of w = 1u, as the charge pump reference resistor.
* Unit length from the kit model at tt: 256.9 Ohm/um plus 70 Ohm of heads.
.param r1_unit_l = {(r1/4 - 70)/256.9 * 1e-6}
.param r3_l      = {(r3 - 70)/256.9 * 1e-6}

* Square MIM side from 1.5 fF/um2 and 0.04 fF/um of edge. C1 is four equal
* squares. A side must stay within the kit's 7 to 75 um, so C1 above about
* 33 pF needs more squares.
.param c1_side = {(sqrt(0.0256 + 6e15*c1/4) - 0.16)/3 * 1e-6}
.param c2_side = {(sqrt(0.0256 + 6e15*c2) - 0.16)/3 * 1e-6}
.param c3_side = {(sqrt(0.0256 + 6e15*c3) - 0.16)/3 * 1e-6}

* -----------------------------------------------------------------------------
* Zero branch
* -----------------------------------------------------------------------------

xr1_a in  r1a vss rppd w=1u l={r1_unit_l} b=0
xr1_b r1a r1b vss rppd w=1u l={r1_unit_l} b=0
xr1_c r1b r1c vss rppd w=1u l={r1_unit_l} b=0
xr1_d r1c mid vss rppd w=1u l={r1_unit_l} b=0

xc1_a mid vss cap_cmim w={c1_side} l={c1_side}
xc1_b mid vss cap_cmim w={c1_side} l={c1_side}
xc1_c mid vss cap_cmim w={c1_side} l={c1_side}
xc1_d mid vss cap_cmim w={c1_side} l={c1_side}

* -----------------------------------------------------------------------------
* Ripple pole at the pump
* -----------------------------------------------------------------------------

xc2 in vss cap_cmim w={c2_side} l={c2_side}

* -----------------------------------------------------------------------------
* Third pole toward the varactors
* -----------------------------------------------------------------------------

xr3 in vtune_vco vss rppd w=1u l={r3_l} b=0
xc3 vtune_vco vss cap_cmim w={c3_side} l={c3_side}

* wire load estimate, filter to the varactor bank
cw_vco vtune_vco vss 10f

.ends loop_filter
