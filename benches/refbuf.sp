ALLOQ reference buffer testbench
* -----------------------------------------------------------------------------
* refbuf.sp    reference buffer duty, delay, slope and power
* -----------------------------------------------------------------------------

.param fref=250meg

* ------------------------------------------------------------------ supplies
vsup vdd  0 {vdd}
vld  vddl 0 {vdd}
vss  vss  0 0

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

* ------------------------------------------------------------------ jitter estimate
* Device noise is silent in the transient, so the edge jitter is estimated
* from .noise at the self-biased point, divided by the edge slope at stage1.
noise v(xdut.stage1) vref dec 20 1meg 20g
let jitter_ps = 1e12 * onoise_total / $stage1_slope
echo "refbuf_jitter_est_ps = $&jitter_ps"
.endc
.end
