ALLOQ reference buffer testbench
* -----------------------------------------------------------------------------
* refbuf.sp    reference buffer duty, delay, slope and power
* -----------------------------------------------------------------------------

.param fref=250meg
.param losscase=0

* ------------------------------------------------------------------ supplies
vld  vddl 0 {vdd}
vss  vss  0 0

* The buffer under test and the loss case run as two transients. The buffer
* needs 60 ns to settle its bias, and the code retimer of the loss case took
* nine tenths of the CPU time of one shared 100 ns run.
.if (losscase == 0)
vsup vdd  0 {vdd}

* ------------------------------------------------------------------ source
vref src 0 sin(0 0.5 {fref}) ac 1
rsrc src in 50

xdut in out vdd vss ref_buffer

* ------------------------------------------------------------------ load
* Two kit flip-flop clock pins (pfd and code_retimer) plus wire, on their
* own supply so that their power stays out of the buffer's figure.
xff1 q1 qn1 out qn1 vddl vddl vss sg13g2_dfrbp_1
xff2 q2 qn2 out qn2 vddl vddl vss sg13g2_dfrbp_1
* wire load estimate
cwire out vss 12f

* ------------------------------------------------------------------ rest case
* A second buffer with the sine removed, on its own supply, must rest at a
* rail. The operating point picks its level, as noise would.
vrest_sup vddr 0 {vdd}
rrest_src vss in_rest 50
xrest in_rest out_rest vddr vss ref_buffer
xff3 q3 qn3 out_rest qn3 vddl vddl vss sg13g2_dfrbp_1
* wire load estimate
cwire_rest out_rest vss 12f

.else

* ------------------------------------------------------------------ loss case
* A third buffer loses its sine from 20 to 44 ns and drives the code
* retimer, whose detector must flag the loss after four divider edges and
* clear it when the reference returns. Divider and DTC edges run on.
vloss_sup vddx 0 {vdd}
venv envelope 0 pwl(0 1 20n 1 21n 0 44n 0 45n 1)
bloss src_loss 0 v = 0.5*sin(2*pi*{fref}*time)*v(envelope)
rloss_src src_loss in_loss 50
xloss in_loss out_loss vddx vss ref_buffer
vdiv_src div_src 0 pulse(0 {vdd} 2.8n 30p 30p 1.97n 4n)
vdtc_src dtc_src 0 pulse(0 {vdd} 3.1n 30p 30p 1.97n 4n)
xdiv_drv div_b div_src vddl vss sg13g2_inv_2
xdiv_drv2 div div_b vddl vss sg13g2_inv_2
xdtc_drv dtc_b dtc_src vddl vss sg13g2_inv_2
xdtc_drv2 dtcout dtc_b vddl vss sg13g2_inv_2
xret out_loss div dtcout
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vddx vss code_retimer
xlost_load lost_b ref_lost vddl vss sg13g2_inv_1
xclk_load clk_b clk_logic vddl vss sg13g2_inv_1
* wire load estimate
cwire_loss out_loss vss 12f

* The loss buffer starts with its output high, as in the loop. The retimer's
* toggle and the latches closed at the operating point (reference high, div
* and dtcout low) start in one state, as in the loop deck.
.ic v(xloss.stage2)=0
.ic v(xret.toggle_s)=0 v(xret.toggle_sb)={vdd} v(xret.toggle_m)=0 v(xret.toggle_mb)={vdd}
.ic v(xret.signs1_n)={vdd} v(xret.signs0_n)={vdd}
.ic v(xret.xgray0_reg.b)={vdd} v(xret.xgray1_reg.b)={vdd} v(xret.xgray2_reg.b)={vdd} v(xret.xsign_b.x)=0
.ic v(xret.xsign_d.x)={vdd} v(xret.xsign_f.x)={vdd} v(xret.loss1_b)={vdd} v(xret.xloss2.b)={vdd}
.ic v(xret.xloss3.b)={vdd} v(xret.xloss4.b)={vdd} v(xret.xp1_reg.b)=0 v(xret.xp0_reg.b)={vdd}
.ic v(xret.xcode9_reg.b)={vdd} v(xret.xcode8_reg.b)={vdd} v(xret.xcode7_reg.b)={vdd} v(xret.xcode6_reg.b)={vdd}
.ic v(xret.xcode5_reg.b)={vdd} v(xret.xcode4_reg.b)={vdd} v(xret.xcode3_reg.b)={vdd} v(xret.xcode2_reg.b)={vdd}
.ic v(xret.xcode1_reg.b)={vdd} v(xret.xcode0_reg.b)={vdd}
.endif

.control
set num_threads=1
tran 1p 100n 0 10p
linearize v(in) v(out) v(xdut.self) v(xdut.stage1) v(vdd) i(vsup) v(out_rest)
let dt = 1p
let period = 4n
let k0 = floor(60n / dt)
let k1 = floor(100n / dt) - 1
let vsupply = mean(v(vdd)[k0,k1])
let half = vsupply / 2

* ------------------------------------------------------------------ duty
let vo = v(out)[k0,k1]
let duty = 100 * mean(vo gt half)

* ------------------------------------------------------------------ crossings
* mean time of the crossings in the window, interpolated between samples
let tw = time[k0,k1]
let n = length(vo)
let t0 = tw[0,n-2]

let hi = vo gt half
let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let a = vo[0,n-2]
let b = vo[1,n-1]
let tout = mean(up * (t0 + (half - a) / (b - a + 1 - up) * dt)) / mean(up)

let lo20 = vo gt 0.2 * vsupply
let up20 = (lo20[1,n-1] - lo20[0,n-2]) gt 0.5
let t20 = mean(up20 * (t0 + (0.2 * vsupply - a) / (b - a + 1 - up20) * dt)) / mean(up20)
let hi80 = vo gt 0.8 * vsupply
let up80 = (hi80[1,n-1] - hi80[0,n-2]) gt 0.5
let t80 = mean(up80 * (t0 + (0.8 * vsupply - a) / (b - a + 1 - up80) * dt)) / mean(up80)

* The buffer inverts, so the output rises on the falling input crossing.
let vi = v(in)[k0,k1]
let ipos = vi gt 0
let idown = (ipos[0,n-2] - ipos[1,n-1]) gt 0.5
let c = vi[0,n-2]
let d = vi[1,n-1]
let tin = mean(idown * (t0 + (0 - c) / (d - c + 1 - idown) * dt)) / mean(idown)

let delay = tout - tin
let delay = delay - period * floor(delay / period)
let slew = t80 - t20
let slew = slew - period * floor(slew / period)

* ------------------------------------------------------------------ input slope
let vx = v(xdut.self)[k0,k1]
let vbias = mean(vx)
let xpos = vx gt vbias
let xup = (xpos[1,n-1] - xpos[0,n-2]) gt 0.5
let slope = mean(xup * (vx[1,n-1] - vx[0,n-2]) / dt) / mean(xup)

let v1 = v(xdut.stage1)[k0,k1]
let v1bias = mean(v1)
let s1pos = v1 gt v1bias
let s1down = (s1pos[0,n-2] - s1pos[1,n-1]) gt 0.5
let slope1 = -mean(s1down * (v1[1,n-1] - v1[0,n-2]) / dt) / mean(s1down)

* ------------------------------------------------------------------ power
let power = -1000 * vsupply * mean(i(vsup)[k0,k1])

let duty_pct = duty
let delay_ps = 1e12 * delay
let slew_ps = 1e12 * slew
let slope_vns = 1e-9 * slope
echo "refbuf_duty_pct = $&duty_pct"
echo "refbuf_delay_ps = $&delay_ps"
echo "refbuf_power_mw = $&power"
echo "refbuf_slew_ps = $&slew_ps"
echo "refbuf_slope_v_per_ns = $&slope_vns"
echo "refbuf_bias_v = $&vbias"
set stage1_slope = "$&slope1"

* ------------------------------------------------------------------ rest level
let vrest = v(out_rest)[k0,k1]
let rest_v = mean(vrest)
let rest_span = vecmax(vrest) - vecmin(vrest)
let rest_ok = (rest_span lt 0.05) * ((rest_v lt 0.1 * vsupply) + (rest_v gt 0.9 * vsupply))
echo "refbuf_rest_v = $&rest_v"
echo "refbuf_rest_ok = $&rest_ok"

set half_v = "$&half"

* ------------------------------------------------------------------ jitter estimate
* Device noise is silent in the transient, so the edge jitter is estimated
* from .noise at the self-biased point, divided by the edge slope at stage1.
noise v(xdut.stage1) vref dec 20 1meg 20g
let jitter_ps = 1e12 * onoise_total / $stage1_slope
echo "refbuf_jitter_est_ps = $&jitter_ps"

* ------------------------------------------------------------------ loss flag
* The flag is set at the fourth divider edge after the buffer's last edge
* (35 ns at tt) and clears at its first edge after the return (45 ns). A
* 40 ps step moves both by less than 15 ps against a 10 ps step.
alterparam losscase=1
reset
tran 1p 56n 0 40p
linearize v(ref_lost)
let lost_before = v(ref_lost)[floor(18n / 1p)] lt $half_v
let lost_during = v(ref_lost)[floor(42n / 1p)] gt $half_v
let lost_after  = v(ref_lost)[floor(55n / 1p)] lt $half_v
let loss_ok = lost_before * lost_during * lost_after
echo "refbuf_loss_ok = $&loss_ok"
.endc
.end
