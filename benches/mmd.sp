mmd bench: modulus, retimed delay, power, 4.3 GHz check
* -----------------------------------------------------------------------------
* mmd.sp    Multi-modulus divider testbench
* -----------------------------------------------------------------------------

* duty is the high fraction of the source
.param tclk=279.72p duty=0.5
.param tw1=30n tw2=55n tw3=80n tw4=110n
.csparam vhalf={vdd/2}
.csparam tclk={tclk}

* ---- supplies ---------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vmmd   vddm  0  {vdd}

* ---- clock, 3.575 GHz rail to rail through kit inverters --------------------
* The clock starts high because the operating point of the dynamic flops
* does not converge with the clock held low and p1 high.
Vck    ckraw 0  pulse({vdd} 0 0 25p 25p {tclk*(1-duty)-25p} {tclk})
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
* The duty runs at the end move the switching times to hold one word.
Vv1    v1r   0  pwl(0 {vdd} {tw1} {vdd} {tw1+50p} 0)
Vv0    v0r   0  pwl(0 0 {tw1} 0 {tw1+50p} {vdd} {tw2} {vdd} {tw2+50p} 0)
Vs0    s0r   0  pwl(0 {vdd} {tw3} {vdd} {tw3+50p} 0 {tw4} 0 {tw4+50p} {vdd})
Vs1    s1r   0  pwl(0 {vdd} {tw4} {vdd} {tw4+50p} 0)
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
meas tran tr when v(clk)=$&vhalf rise=1 td=10n > /dev/null
meas tran tf when v(clk)=$&vhalf fall=1 td=$&tr > /dev/null
let duty_nominal = (tf - tr) / tclk * 100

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
echo "mmd_clk_duty_pct = $&duty_nominal"
set nominal = "$&duty_nominal"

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

* ---- clock duty window at 3.575 GHz -----------------------------------------
* Each run holds one word and changes the high time of the source. It passes
* when the first output period counts the word, which the drivers load at the
* first output edge. The window is the range of pin duty around the nominal
* clock over which every run passed, one grid step at a time. Whole periods
* are read, so the step is 20 points a clock period, and the run stops after
* the second output edge of 15.
* Vectors do not outlive the next transient, so the state is kept in
* shell variables.
alterparam tclk=279.72p
set low = "$nominal"
set high = "$nominal"
set low_open = 1
set high_open = 1
foreach d 0.46 0.54 0.42 0.58 0.38 0.62
  alterparam duty=$d
  set good = 1
  foreach word 13 14 15
    if $word = 13
      alterparam tw1=30n
      alterparam tw2=55n
    end
    if $word = 14
      alterparam tw1=0.1n
      alterparam tw2=100n
    end
    if $word = 15
      alterparam tw1=0.1n
      alterparam tw2=0.2n
    end
    alterparam tw3=200n
    alterparam tw4=200n
    reset
    tran 2p 10.6n 0 13.99p
* A failed meas ends the bench, so the output edges are counted first and
* the period is read only when two are there.
    let above = v(out) gt vhalf
    let last = length(above) - 1
    let before = last - 1
    let rises = mean((above[1,$&last] - above[0,$&before]) gt 0.5) * last
    if rises < 2
      set good = 0
    else
      meas tran ta when v(out)=$&vhalf rise=1 td=1n > /dev/null
      meas tran tb when v(out)=$&vhalf rise=2 td=1n > /dev/null
      let first = (tb - ta) / 279.72p
      let right = abs(first - $word) lt 0.25
      if right = 0
        set good = 0
      end
    end
  end
  meas tran tr when v(clk)=$&vhalf rise=1 td=9n > /dev/null
  meas tran tf when v(clk)=$&vhalf fall=1 td=$&tr > /dev/null
  let pin = (tf - tr) / 279.72p * 100
  echo "mmd_duty_run: source $d pin $&pin pass $good"
  if pin < $nominal
    if $low_open = 1
      if $good = 1
        set low = "$&pin"
      else
        set low_open = 0
      end
    end
  else
    if $high_open = 1
      if $good = 1
        set high = "$&pin"
      else
        set high_open = 0
      end
    end
  end
end
echo "mmd_duty_low_pct = $low"
echo "mmd_duty_high_pct = $high"
.endc
.end
