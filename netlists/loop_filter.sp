* -----------------------------------------------------------------------------
* loop_filter.sp    second-order passive loop filter
* -----------------------------------------------------------------------------
.subckt loop_filter in vss

* -----------------------------------------------------------------------------
* Values
* -----------------------------------------------------------------------------

.param r1 = 12k
.param c1 = 13.3p
.param c2 = 0.88p

* R1 is four rppd units of w = 1u, as the charge pump reference resistor.
* Unit length from the kit model at tt: 256.9 Ohm/um plus 70 Ohm of heads.
.param r1_unit_l = {(r1/4 - 70)/256.9 * 1e-6}

* Square MIM side from 1.5 fF/um2 and 0.04 fF/um of edge. C1 is four equal
* squares. A side must stay within the kit's 7 to 75 um, so C1 above about
* 33 pF needs more squares.
.param c1_side = {(sqrt(0.0256 + 6e15*c1/4) - 0.16)/3 * 1e-6}
.param c2_side = {(sqrt(0.0256 + 6e15*c2) - 0.16)/3 * 1e-6}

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
* Ripple pole
* -----------------------------------------------------------------------------

xc2 in vss cap_cmim w={c2_side} l={c2_side}

.ends loop_filter
