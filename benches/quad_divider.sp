quad_divider bench: the drawn divider alone at the ends of the channel range
* -----------------------------------------------------------------------------
* quad_divider.sp    Divider alone, least drive, channel range ends
* -----------------------------------------------------------------------------

.param fclk   = 7.15g
.param vpeak  = 0.235

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------

vdiv     vdd    0 {vdd}
vaux     vdd_aux 0 {vdd}

* bias cell output for the divider
ibdiv    vdd_aux ibias 100u

* -----------------------------------------------------------------------------
* Oscillator drains
* -----------------------------------------------------------------------------

* Each drain swings 0.235 V about vdd, the least swing of the vco bench (0.47 V
* peak differential at slow), behind 100 Ohm in place of the tank.
vsrcp    srcp 0 sin({vdd}  {vpeak} {fclk})
vsrcn    srcn 0 sin({vdd} {-vpeak} {fclk})
rsrcp    srcp dp 100
rsrcn    srcn dn 100

xdiv     dp dn ip in qp qn ibias vdd 0 quad_divider

* Four lane buffer inputs and one converter, 17.3 fF and 5.4 fF at 3.5 GHz
* (hand AC runs of doc/notes/divider.md), make about 75 fF on every output.
xcip     ip 0 cap_cmim w=7.1u l=7.1u
xcin     in 0 cap_cmim w=7.1u l=7.1u
xcqp     qp 0 cap_cmim w=7.1u l=7.1u
xcqn     qn 0 cap_cmim w=7.1u l=7.1u

* The latch loop can rest at its symmetric operating point, so the master
* output is given a small offset to start the division.
.ic v(ip)=1.0 v(in)=0.8

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Channel range ends, 6.85 and 7.15 GHz
* -----------------------------------------------------------------------------

* Rising edges of I after 3 ns are counted with vector arithmetic first, so no
* measure can fail on a divider that stopped.  The run passes when the count
* is right, the frequency is within 0.5 % of half the input and I and Q both
* swing more than 0.2 V peak to peak.
let div_ok = 1
let swing_v = 10
foreach fin 6.85e9 7.15e9
  alterparam fclk = $fin
  reset
  tran 2.5p 8n 0 2.5p

  let vi = v(ip) - v(in)
  let vq = v(qp) - v(qn)
  let npts = length(vi)
  let above = vi gt 0
  let late = time gt 3e-9
  let step = above[1,npts-1] - above[0,npts-2]
  let rising = (step gt 0) * late[1,npts-1]
  let nrise = mean(rising) * length(rising)
  let nexpect = $fin / 2 * 5e-9
  let ok = 0
  if (nrise ge nexpect - 1) and (nrise le nexpect + 1)
    let nlast = floor(nexpect) - 1
    meas tran tfirst when vi=0 rise=1 td=3n > /dev/null
    meas tran tlast  when vi=0 rise=$&nlast td=3n > /dev/null
    meas tran imax max vi from=3n to=8n > /dev/null
    meas tran imin min vi from=3n to=8n > /dev/null
    meas tran qmax max vq from=3n to=8n > /dev/null
    meas tran qmin min vq from=3n to=8n > /dev/null
    let fdiv = (nlast - 1) / (tlast - tfirst)
    if (abs(fdiv / ($fin / 2) - 1) lt 0.005) and (imax - imin gt 0.2) and (qmax - qmin gt 0.2)
      let ok = 1
    end
    let swing_v = min(swing_v, min(imax - imin, qmax - qmin) / 2)
  end
  echo "case $fin Hz: $&nrise rising edges, division $&ok"
  let div_ok = div_ok * ok
end
if div_ok lt 1
  let swing_v = 0
end
echo "div_ok = $&div_ok"
echo "swing_v = $&swing_v"

* -----------------------------------------------------------------------------
* Supply power at 7.0 GHz
* -----------------------------------------------------------------------------

alterparam fclk = 7.0e9
reset
tran 2.5p 6n 0 2.5p
meas tran idiv avg i(vdiv) from=3n to=6n > /dev/null
meas tran vsup avg v(vdd) from=3n to=6n > /dev/null
let power_mw = -1000 * idiv * vsup
echo "power_mw = $&power_mw"

.endc
.end
