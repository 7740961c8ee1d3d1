mmd bench: modulus, retimed delay, power, 4.3 GHz check
* -----------------------------------------------------------------------------
* mmd.sp    Multi-modulus divider testbench
* -----------------------------------------------------------------------------

.param tclk=279.72p
.csparam vhalf={vdd/2}
.csparam tclk={tclk}

* ---- supplies ---------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vmmd   vddm  0  {vdd}

* ---- clock, 3.575 GHz rail to rail through kit inverters --------------------
* The clock starts high because the operating point of the dynamic flops
* does not converge with the clock held low and p1 high.
Vck    ckraw 0  pulse({vdd} 0 0 25p 25p {tclk/2-25p} {tclk})
Rck    ckraw ck0 200
Xck1   ck1   ck0 vdd 0 sg13g2_inv_2
Xck2   clk   ck1 vdd 0 sg13g2_inv_4

* ---- divider ----------------------------------------------------------------
Xdut   clk p2 p1 p0 out vddm 0 mmd

* ---- load: dtc input, plus the clock pins of the p flip-flops below -------
Xld    ldo   out vdd 0 sg13g2_inv_1

* ---- modulus drivers, registered on out like the code retimer ---------------
* Words by segment (ns): 0-30 ratio 13, 30-55 ratio 14, 55-80 ratio 15,
* 80-110 p0 toggles every cycle (14, 15), 110-140 p1 toggles (13, 15).
Vv1    v1r   0  pwl(0 {vdd} 30n {vdd} 30.05n 0)
Vv0    v0r   0  pwl(0 0 30n 0 30.05n {vdd} 55n {vdd} 55.05n 0)
Vs0    s0r   0  pwl(0 {vdd} 80n {vdd} 80.05n 0 110n 0 110.05n {vdd})
Vs1    s1r   0  pwl(0 {vdd} 110n {vdd} 110.05n 0)
Xv1    v1    v1r vdd 0 sg13g2_inv_1
Xv0    v0    v0r vdd 0 sg13g2_inv_1
Xs0    s0    s0r vdd 0 sg13g2_inv_1
Xs1    s1    s1r vdd 0 sg13g2_inv_1
Xm0    d0    v0 q0n s0 vdd 0 sg13g2_mux2_1
Xm1    d1    v1 q1n s1 vdd 0 sg13g2_mux2_1
Xf0    p0 q0n out d0  vdd vdd 0 sg13g2_dfrbp_1
Xf1    p1 q1n out d1  vdd vdd 0 sg13g2_dfrbp_1
Xf2    p2 q2n out vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
tran 2p 140n 0 5.6p

* ---- steady ratios and delay ------------------------------------------------
* A failed meas keeps its old value, so edge times are cleared before each one.
foreach seg 13 14 15
  if $seg = 13
    let tstart = 8n
  end
  if $seg = 14
    let tstart = 34n
  end
  if $seg = 15
    let tstart = 59n
  end
  let ta = 0
  let tb = 0
  meas tran ta when v(out)=$&vhalf rise=1 td=$&tstart > /dev/null
  meas tran tb when v(out)=$&vhalf rise=4 td=$&tstart > /dev/null
  let ratio_$seg = (tb - ta) / (3 * tclk)
  let tp = 0
* At slow the clock buffer and the output flip-flop together take more than
* one period, so the launching edge is found on ck1 and traced back to clk.
  meas tran tp when v(xdut.pulse)=$&vhalf rise=1 td=$&tstart > /dev/null
  meas tran tc when v(clk)=$&vhalf rise=1 td=1n > /dev/null
  meas tran tk when v(xdut.ck1)=$&vhalf rise=1 td=$&tc > /dev/null
  let tedge = tk + tclk * floor((tp - tk) / tclk)
  let tlaunch = tedge - (tk - tc)
  let delay_$seg = (ta - tlaunch) * 1e12
end
let delay = (delay_13 + delay_14 + delay_15) / 3
let dmax = delay_13
let dmin = delay_13
if delay_14 > dmax
  let dmax = delay_14
end
if delay_15 > dmax
  let dmax = delay_15
end
if delay_14 < dmin
  let dmin = delay_14
end
if delay_15 < dmin
  let dmin = delay_15
end
let spread = dmax - dmin

* ---- earliest modulus sample after an output edge ---------------------------
* The swallow flop of the second cell reads p1 first, about two input periods
* after out rises. Its clock edge is the one just before q2b_2 falls.
meas tran ta when v(out)=$&vhalf rise=1 td=59n > /dev/null
meas tran tq when v(xdut.q2b_2)=$&vhalf fall=1 td=$&ta > /dev/null
let tlook = tq - 300p
meas tran ts when v(xdut.ck2)=$&vhalf rise=1 td=$&tlook > /dev/null
let sample = (ts - ta) * 1e12

* ---- each word counts in the cycle it was loaded in -------------------------
let errors = 0
let k = 1
repeat 13
  let kk = k + 1
  let ta = 0
  let tb = 0
  meas tran ta when v(out)=$&vhalf rise=$&k td=84n > /dev/null
  meas tran tb when v(out)=$&vhalf rise=$&kk td=84n > /dev/null
  let tw = tb - 0.1n
  meas tran b0 find v(p0) at=$&tw > /dev/null
  meas tran b1 find v(p1) at=$&tw > /dev/null
  meas tran b2 find v(p2) at=$&tw > /dev/null
  let want = 8 + 4 * (b2 gt vhalf) + 2 * (b1 gt vhalf) + (b0 gt vhalf)
  let got = (tb - ta) / tclk
  let errors = errors + (abs(got - want) gt 0.25)
  let k = k + 1
end

meas tran imean avg i(vmmd) from=8n to=80n > /dev/null
let power = -imean * 2 * vhalf * 1e3

echo "mmd_ratio_13 = $&ratio_13"
echo "mmd_ratio_14 = $&ratio_14"
echo "mmd_ratio_15 = $&ratio_15"
echo "mmd_delay_ps = $&delay"
echo "mmd_delay_13_ps = $&delay_13"
echo "mmd_delay_14_ps = $&delay_14"
echo "mmd_delay_15_ps = $&delay_15"
echo "modulus_spread_ps = $&spread"
echo "mmd_switch_errors = $&errors"
echo "mmd_p_sample_after_out_ps = $&sample"
echo "mmd_power_mw = $&power"

* ---- 4.3 GHz input, every ratio ----------------------------------------------
* The word segments are the same as above, so each ratio is taken in its own.
* Only whole output periods are read here, so the step is 20 points a clock
* period, not 50, and the run stops 2 ns after the last edge read (73 ns).
alterparam tclk=232.56p
reset
tran 2p 75n 0 11.63p
let fmax = 1
foreach seg 13 14 15
  if $seg = 13
    let tstart = 8n
  end
  if $seg = 14
    let tstart = 34n
  end
  if $seg = 15
    let tstart = 59n
  end
  let ta = 0
  let tb = 0
  meas tran ta when v(out)=$&vhalf rise=1 td=$&tstart > /dev/null
  meas tran tb when v(out)=$&vhalf rise=4 td=$&tstart > /dev/null
  let fast_$seg = (tb - ta) / (3 * 232.56p)
  let fmax = fmax * (abs(fast_$seg - $seg) lt 0.05)
end

echo "mmd_ratio_13_4p3 = $&fast_13"
echo "mmd_ratio_14_4p3 = $&fast_14"
echo "mmd_ratio_15_4p3 = $&fast_15"
echo "fmax_ok_4p3 = $&fmax"
.endc
.end
