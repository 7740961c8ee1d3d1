carrier-free oscillator, dividers and mmd at a constant rate
* -----------------------------------------------------------------------------
* phase_chain.sp    Known-answer deck of the carrier-free cells
* -----------------------------------------------------------------------------

* The oscillator sits at band 5 and 0.5 V, so the mmd counts cycles of
* 3.5791 GHz. Launches fall at 8, 22, 35 ... cycles of phase, and out rises
* delay after each and falls five cycles later. The word changes 150 ps
* after each rising edge, as the code retimer changes it. In the cycle from
* 50 the word moves from 14 to 13 between the p1 and p0 reads (15 counted),
* and in the cycle from 92 from 13 to 12 after the p0 read (13 counted).
.include ../../behavioural/phase/vco_core.sp
.include ../../behavioural/vco_tank.sp
.include ../../behavioural/phase/quad_divider.sp
.include ../../behavioural/phase/lane_buffer.sp
.include ../../behavioural/phase/cml_to_cmos.sp
.include ../../behavioural/phase/mmd.sp

.param vdd=1.2 rate={0.5*(7.47e9 - 5*59e6 + 240e6*(0.5 - 0.57))} delay=356.91p
.func edge(launch) {launch/rate + delay + 150p}
.func inside(launch, cycles) {(launch + cycles)/rate}

* -----------------------------------------------------------------------------
* Supply, band and tuning
* -----------------------------------------------------------------------------

vdd    vdd    0 {vdd}
vtune  vtune  0 0.5
vband0 band0  0 {vdd}
vband1 band1  0 {vdd}
vband2 band2  0 {vdd}
vband3 band3  0 {vdd}
vband4 band4  0 {vdd}
vlow   low    0 0

* -----------------------------------------------------------------------------
* Word, ratios 14 13 15 15 12 15 13 14 15 13 14
* -----------------------------------------------------------------------------

vp2 p2 0 {vdd}
vp1 p1 0 pwl(0 {vdd}
+ {edge(22)} {vdd} {edge(22) + 20p} 0
+ {edge(35)} 0 {edge(35) + 20p} {vdd}
+ {inside(50, 4)} {vdd} {inside(50, 4) + 20p} 0
+ {edge(77)} 0 {edge(77) + 20p} {vdd}
+ {edge(92)} {vdd} {edge(92) + 20p} 0
+ {edge(105)} 0 {edge(105) + 20p} {vdd}
+ {edge(134)} {vdd} {edge(134) + 20p} 0
+ {edge(147)} 0 {edge(147) + 20p} {vdd})
vp0 p0 0 pwl(0 {vdd}
+ {edge(8)} {vdd} {edge(8) + 20p} 0
+ {edge(22)} 0 {edge(22) + 20p} {vdd}
+ {edge(50)} {vdd} {edge(50) + 20p} 0
+ {inside(50, 4)} 0 {inside(50, 4) + 20p} {vdd}
+ {edge(65)} {vdd} {edge(65) + 20p} 0
+ {edge(77)} 0 {edge(77) + 20p} {vdd}
+ {inside(92, 13.5)} {vdd} {inside(92, 13.5) + 20p} 0
+ {edge(119)} 0 {edge(119) + 20p} {vdd}
+ {edge(147)} {vdd} {edge(147) + 20p} 0)

* -----------------------------------------------------------------------------
* Chain
* -----------------------------------------------------------------------------

xcore gp gn dp dn sp sn ctg cts vtune
+ low low low low low low low low low low band4 band3 band2 band1 band0 ibias_vco vdd 0 vco_core
xtank gp gn dp dn sp sn ctg vdd cts vco_tank
xdivider dp dn ip in qp qn ibias_div vdd 0 quad_divider
xlane ip in qp qn lip lin lqp lqn ibias_lane vdd 0 lane_buffer
xconvert ip in clock vdd 0 cml_to_cmos
xmmd clock p2 p1 p0 out vdd 0 mmd

* DTC input, one sg13g2_inv_1 gate
cload out 0 2f

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

* The fine run resolves every edge by its step, and the coarse run by the
* one-shots' breakpoints alone.
.control
set wr_singlescale
tran 5p 48n 0 5p
wrdata phase_chain_fine.txt v(out) v(clock)
reset
tran 200p 48n 0 200p
wrdata phase_chain_coarse.txt v(out) v(clock)
.endc

.end
