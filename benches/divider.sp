divider bench: quad_divider, lane_buffer and cml_to_cmos
* -----------------------------------------------------------------------------
* divider.sp    I/Q divider chain from 6.55 to 7.47 GHz
* -----------------------------------------------------------------------------

.param fclk   = 7.15g
.param vpeak  = 0.5

* -----------------------------------------------------------------------------
* Supplies, one per measured block
* -----------------------------------------------------------------------------

vdiv     vdd_div   0 {vdd}
vlane0   vdd_lane0 0 {vdd}
vlane1   vdd_lane1 0 {vdd}
vlane2   vdd_lane2 0 {vdd}
vlane3   vdd_lane3 0 {vdd}
vc2ci    vdd_c2ci  0 {vdd}
vc2cq    vdd_c2cq  0 {vdd}
vaux     vdd_aux   0 {vdd}

* bias block outputs
ibdiv    vdd_aux ibias_div 100u
iblane0  vdd_aux ibias_l0  100u
iblane1  vdd_aux ibias_l1  100u
iblane2  vdd_aux ibias_l2  100u
iblane3  vdd_aux ibias_l3  100u

* -----------------------------------------------------------------------------
* Oscillator drains
* -----------------------------------------------------------------------------

* The drains sit at vdd through the drain winding and swing about it.  The
* source resistance stands in for the tank, so the coupling caps load a
* real impedance.
vsrcp    srcp 0 sin({vdd}  {vpeak} {fclk})
vsrcn    srcn 0 sin({vdd} {-vpeak} {fclk})
rsrcp    srcp dp 100
rsrcn    srcn dn 100

* -----------------------------------------------------------------------------
* Divider chain
* -----------------------------------------------------------------------------

xdiv     dp dn ip in qp qn ibias_div vdd_div 0 quad_divider

xlane0   ip in qp qn oip0 oin0 oqp0 oqn0 ibias_l0 vdd_lane0 0 lane_buffer
xlane1   ip in qp qn oip1 oin1 oqp1 oqn1 ibias_l1 vdd_lane1 0 lane_buffer
xlane2   ip in qp qn oip2 oin2 oqp2 oqn2 ibias_l2 vdd_lane2 0 lane_buffer
xlane3   ip in qp qn oip3 oin3 oqp3 oqn3 ibias_l3 vdd_lane3 0 lane_buffer

xc2ci    ip in cki vdd_c2ci 0 cml_to_cmos
xc2cq    qp qn ckq vdd_c2cq 0 cml_to_cmos

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* lanes, 100 fF on every output
xcl0ip   oip0 0 cap_cmim w=8.1u l=8.1u
xcl0in   oin0 0 cap_cmim w=8.1u l=8.1u
xcl0qp   oqp0 0 cap_cmim w=8.1u l=8.1u
xcl0qn   oqn0 0 cap_cmim w=8.1u l=8.1u
xcl1ip   oip1 0 cap_cmim w=8.1u l=8.1u
xcl1in   oin1 0 cap_cmim w=8.1u l=8.1u
xcl1qp   oqp1 0 cap_cmim w=8.1u l=8.1u
xcl1qn   oqn1 0 cap_cmim w=8.1u l=8.1u
xcl2ip   oip2 0 cap_cmim w=8.1u l=8.1u
xcl2in   oin2 0 cap_cmim w=8.1u l=8.1u
xcl2qp   oqp2 0 cap_cmim w=8.1u l=8.1u
xcl2qn   oqn2 0 cap_cmim w=8.1u l=8.1u
xcl3ip   oip3 0 cap_cmim w=8.1u l=8.1u
xcl3in   oin3 0 cap_cmim w=8.1u l=8.1u
xcl3qp   oqp3 0 cap_cmim w=8.1u l=8.1u
xcl3qn   oqn3 0 cap_cmim w=8.1u l=8.1u

* The mmd clock input is its own buffer pair (inv_2 into inv_4), copied
* here on both converters.  With the whole mmd in its place the operating
* point failed (gmin and source stepping).
xldi2    ldi2 cki  vdd_aux 0 sg13g2_inv_2
xldi4    ldi4 ldi2 vdd_aux 0 sg13g2_inv_4
xldq2    ldq2 ckq  vdd_aux 0 sg13g2_inv_2
xldq4    ldq4 ldq2 vdd_aux 0 sg13g2_inv_4

* The latch loop is symmetric at the operating point and can sit there, so
* the master output is given a small offset to start the division.
.ic v(ip)=1.0 v(in)=0.8

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Nominal input, 7.15 GHz
* -----------------------------------------------------------------------------

* The I/Q phase drifts for about 6 ns while the bias and coupling nodes
* settle (0.24 deg error at 3.6 ns, 0.12 deg settled), so figures start at 7 ns.

tran 2.5p 11n 0 2.5p

let vdiv = v(ip) - v(in)
let vi   = v(oip0) - v(oin0)
let vq   = v(oqp0) - v(oqn0)
let vck  = v(cki)
let vmid = v(vdd_c2ci) / 2
let vck0 = vck - vmid

* frequency over ten divided periods
meas tran tfirst when vdiv=0 rise=1  td=7n > /dev/null
meas tran tlast  when vdiv=0 rise=11 td=7n > /dev/null
let period = (tlast - tfirst) / 10
let div_freq_ghz = 1e-9 / period

* phase and duty over eight lane cycles
let phase_sum = 0
let duty_i_sum = 0
let duty_q_sum = 0
let k = 1
while k le 8
  meas tran tir when vi=0 rise=$&k td=7n > /dev/null
  meas tran tqr when vq=0 rise=$&k td=7n > /dev/null
  meas tran tif when vi=0 fall=1 td=$&tir > /dev/null
  meas tran tqf when vq=0 fall=1 td=$&tqr > /dev/null
  let phase = 360 * (tqr - tir) / period
  let phase = phase - 360 * floor(phase / 360)
  let phase_sum = phase_sum + phase
  let duty_i_sum = duty_i_sum + (tif - tir) / period
  let duty_q_sum = duty_q_sum + (tqf - tqr) / period
  let k = k + 1
end
let phase_mean = phase_sum / 8
let quad_error_deg = min(abs(phase_mean - 90), abs(phase_mean - 270))
let duty_i = 100 * duty_i_sum / 8
let duty_q = 100 * duty_q_sum / 8
let duty_pct = duty_i
if abs(duty_q - 50) gt abs(duty_i - 50)
  let duty_pct = duty_q
end

* lane swing, differential peak
meas tran vimax max vi from=7n to=11n > /dev/null
meas tran vimin min vi from=7n to=11n > /dev/null
meas tran vqmax max vq from=7n to=11n > /dev/null
meas tran vqmin min vq from=7n to=11n > /dev/null
let lane_swing_v = min((vimax - vimin) / 2, (vqmax - vqmin) / 2)

* converter output on I, time above mid supply over twelve periods
* The duty cycle is integrated rather than taken from edges, so an output
* that never crosses mid supply reads 0 or 100 instead of voiding the run.
let wstart = tfirst
let wstop = tfirst + 12 * period
let npts = length(vck0)
let dt = time[1,npts-1] - time[0,npts-2]
let inwin = (time[0,npts-2] ge wstart) * (time[0,npts-2] lt wstop)
let high = vck0[0,npts-2] gt 0
let cmos_duty_pct = 100 * mean(dt * high * inwin) / mean(dt * inwin)
meas tran cmax max vck from=7n to=11n > /dev/null
meas tran cmin min vck from=7n to=11n > /dev/null
let cmos_high_v = cmax
let cmos_low_v = cmin

* block power
meas tran idiv  avg i(vdiv)   from=7n to=11n > /dev/null
meas tran ilane avg i(vlane0) from=7n to=11n > /dev/null
meas tran ic2c  avg i(vc2ci)  from=7n to=11n > /dev/null
meas tran vsup  avg v(vdd_div) from=7n to=11n > /dev/null
let quad_power_mw = -1000 * idiv * vsup
let lane_power_mw = -1000 * ilane * vsup
let c2c_power_mw  = -1000 * ic2c * vsup

echo "div_freq_ghz = $&div_freq_ghz"
echo "quad_error_deg = $&quad_error_deg"
echo "duty_pct = $&duty_pct"
echo "lane_swing_v = $&lane_swing_v"
echo "cmos_duty_pct = $&cmos_duty_pct"
echo "cmos_high_v = $&cmos_high_v"
echo "cmos_low_v = $&cmos_low_v"
echo "quad_power_mw = $&quad_power_mw"
echo "lane_power_mw = $&lane_power_mw"
echo "c2c_power_mw = $&c2c_power_mw"

* -----------------------------------------------------------------------------
* Converter duty at the drive range ends, 6.85 and 7.15 GHz
* -----------------------------------------------------------------------------

* The oscillator gives 0.47 to 1.43 V peak differential over the bands and
* corners, so each drain swings 0.235 to 0.715 V about vdd.  Both ends run at
* every corner, which brackets the smallest and largest divider swing.
* At slow the converter duty comes within 1 % of its final value about 7.6 ns
* after the start kick, so it is taken from 12 ns on.

* Each tran starts a new plot, so the running extremes are kept in variables.
set duty_min = 1e3
set duty_max = 0
set swing_min = 1e3
set swing_max = 0
foreach drive 0.235 0.715
  foreach fin 6.85e9 7.15e9
    alterparam vpeak = $drive
    alterparam fclk = $fin
    reset
    tran 2.5p 16n 0 2.5p

    let vdiv = v(ip) - v(in)
    let vck0 = v(cki) - v(vdd_c2ci) / 2
    let period = 2 / $fin
    meas tran tfirst when vdiv=0 rise=1 td=12n > /dev/null
    let wstart = tfirst
    let wstop = tfirst + 12 * period
    let npts = length(vck0)
    let dt = time[1,npts-1] - time[0,npts-2]
    let inwin = (time[0,npts-2] ge wstart) * (time[0,npts-2] lt wstop)
    let high = vck0[0,npts-2] gt 0
    let duty_case = 100 * mean(dt * high * inwin) / mean(dt * inwin)
    meas tran dmax max vdiv from=12n to=16n > /dev/null
    meas tran dmin min vdiv from=12n to=16n > /dev/null
    let swing_case = (dmax - dmin) / 2
    echo "case $drive V $fin Hz: cmos duty $&duty_case %, divider swing $&swing_case V"

    if duty_case lt $duty_min
      set duty_min = "$&duty_case"
    end
    if duty_case gt $duty_max
      set duty_max = "$&duty_case"
    end
    if swing_case lt $swing_min
      set swing_min = "$&swing_case"
    end
    if swing_case gt $swing_max
      set swing_max = "$&swing_case"
    end
  end
end
let cmos_duty_min_pct = $duty_min
let cmos_duty_max_pct = $duty_max
let div_swing_min_v = $swing_min
let div_swing_max_v = $swing_max
echo "cmos_duty_min_pct = $&cmos_duty_min_pct"
echo "cmos_duty_max_pct = $&cmos_duty_max_pct"
echo "div_swing_min_v = $&div_swing_min_v"
echo "div_swing_max_v = $&div_swing_max_v"
alterparam vpeak = 0.5

* -----------------------------------------------------------------------------
* Input range ends, 6.55 and 7.47 GHz
* -----------------------------------------------------------------------------

* Rising edges of the divided clock after 2 ns are counted with vector
* arithmetic first, so no measure can fail on a divider that stopped.
foreach fin 6.55e9 7.47e9
  alterparam fclk = $fin
  reset
  tran 2.5p 6n 0 2.5p

  let vdiv = v(ip) - v(in)
  let npts = length(vdiv)
  let above = vdiv gt 0
  let late = time gt 2e-9
  let step = above[1,npts-1] - above[0,npts-2]
  let rising = (step gt 0) * late[1,npts-1]
  let nrise = mean(rising) * length(rising)
  let nexpect = $fin / 2 * 4e-9
  let div_ok = 0
  if (nrise ge nexpect - 1) and (nrise le nexpect + 1)
    let nlast = floor(nexpect) - 1
    meas tran tfirst when vdiv=0 rise=1 td=2n > /dev/null
    meas tran tlast  when vdiv=0 rise=$&nlast td=2n > /dev/null
    meas tran dmax max vdiv from=2n to=6n > /dev/null
    meas tran dmin min vdiv from=2n to=6n > /dev/null
    let fdiv = (nlast - 1) / (tlast - tfirst)
    if (abs(fdiv / ($fin / 2) - 1) lt 0.005) and (dmax - dmin gt 0.2)
      let div_ok = 1
    end
  end
  if $fin lt 7e9
    echo "div_ok_low = $&div_ok"
  else
    echo "div_ok_high = $&div_ok"
  end
end

.endc
.end
