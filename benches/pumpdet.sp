pumpdet: phase detector, sign sampler and charge pump at one corner
* -----------------------------------------------------------------------------
* pumpdet.sp    PFD, sign sampler and charge pump bench
* -----------------------------------------------------------------------------

.param skew  = 0
.param edge  = 1n
.param refon = 1
.param fbon  = 1
.param vhold = 0.57
.param float = 0
.param t5 = 0 t4 = 0 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd_pfd  vdd_pfd  0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_drv  vdd_drv  0 {vdd}

* -----------------------------------------------------------------------------
* Reference and feedback edges, 250 MHz through kit inverters
* -----------------------------------------------------------------------------

vref_src ref_src 0 pulse(0 {vdd*refon} {edge}      30p 30p 1.97n 4n)
vfb_src  fb_src  0 pulse(0 {vdd*fbon}  {edge+skew} 30p 30p 1.97n 4n)
rref_src ref_src ref_r 100
rfb_src  fb_src  fb_r  100
xref_d1 ref_i ref_r vdd_drv 0 sg13g2_inv_2
xref_d2 ref   ref_i vdd_drv 0 sg13g2_inv_4
xfb_d1  fb_i  fb_r  vdd_drv 0 sg13g2_inv_2
xfb_d2  fb    fb_i  vdd_drv 0 sg13g2_inv_4

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------

vtrim5 trim5 0 {vdd*t5}
vtrim4 trim4 0 {vdd*t4}
vtrim3 trim3 0 {vdd*t3}
vtrim2 trim2 0 {vdd*t2}
vtrim1 trim1 0 {vdd*t1}
vtrim0 trim0 0 {vdd*t0}
vicp2  icp2  0 {vdd}
vicp1  icp1  0 0
vicp0  icp0  0 0
vpreset preset 0 0

* -----------------------------------------------------------------------------
* Blocks under test
* -----------------------------------------------------------------------------

xpfd  ref fb up upb dn dnb sign trim5 trim4 trim3 trim2 trim1 trim0 vdd_pfd 0 pfd
xpump up upb dn dnb out preset icp2 icp1 icp0 vdd_pump 0 charge_pump
vfilter out lf_in 0
xlf   lf_in lf_vco 0 loop_filter

* sign load, a kit inverter for the retimer input
xsign_load sign_b sign vdd_drv 0 sg13g2_inv_1

* vtune hold, current measured in vhold
* With float = 1 the testbench switch opens 0.1 ns into the run, after the
* operating point has set out, and the filter floats.
vhold  hold 0 {vhold}
vfloat float_ctl 0 pwl(0 1 0.1n 1 0.11n {1 - float})
shold  hold out float_ctl 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* second filter for the R1 measurement, its third pole shorted so that the
* real part of its admittance is R1's alone
vr1 r1_in 0 dc 0 ac 1
xlf_r1 r1_in r1_in 0 loop_filter

* The flops and the sign latch are bistable at DC, and gmin stepping fails
* on them. These nodesets pick one state so every operating point converges.
.nodeset v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}
.nodeset v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}

* The sign latch is held cleared through every transient operating point,
* because a nodeset acts only in the first gmin step, where the latch has no
* gain yet. At ss and -40 C the runs after an alter otherwise started set.
.ic v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}

.control
set num_threads=1

* Results are kept in the const plot, because every analysis and every
* linearize opens a new plot. The runs after the lock run change their
* sources with alter, because a reset parses the whole deck again (0.6 s).
setplot const
let step    = 1e-12
let m_from  = 1.2n/step
let m_to    = 3.2n/step
let base    = vector(2)
let count   = vector(2)
let bracket = vector(3)
let width   = vector(2)
let power   = vector(2)
let i_up    = vector(3)
let i_dn    = vector(3)
let offsets = vector(3)
let charge  = vector(2)
let supply  = vector(1)

* -----------------------------------------------------------------------------
* R1 from the real part of the filter admittance at 100 MHz
* -----------------------------------------------------------------------------

ac lin 1 100meg 100meg
let base[0] = 1/real(-i(vr1))

* -----------------------------------------------------------------------------
* Lock: aligned edges, reset pulse and supply current
* -----------------------------------------------------------------------------

* The pulse width is the area under up (dn) over one cycle divided by vdd,
* which is the width at half swing for equal edges.
tran 1p 12n 0 5p
linearize v(vdd_drv) v(up) v(dn) i(vdd_pfd) i(vdd_pump)
let base[1] = mean(v(vdd_drv))
let i_from = 8.5n/step
let i_to   = 11.5n/step
let width[0] = mean(v(up)[i_from,i_to])*3n/base[1]
let width[1] = mean(v(dn)[i_from,i_to])*3n/base[1]

* pfd in the quiet part of the cycle, pump over a whole cycle
let q_from = 10n/step
let q_to   = 10.9n/step
let p_from = 8n/step
let p_to   = 12n/step
let power[0] = -mean(i(vdd_pfd)[q_from,q_to])*base[1]
let power[1] = -mean(i(vdd_pump)[p_from,p_to])*base[1]

* -----------------------------------------------------------------------------
* Pump currents with one input stopped
* -----------------------------------------------------------------------------

* With fb stopped the up flop stays set after the first ref edge, so the
* hold source sees the up current alone (and the down current alone with
* ref stopped).
let supply[0] = base[1]
let count[0] = 0
foreach vt 0.30 0.57 0.84
  alter @vhold[dc] = $vt
  alter @vref_src[pulse] = [ 0 $&supply 0.2n 30p 30p 1.97n 4n ]
  alter @vfb_src[pulse]  = [ 0 0 0.2n 30p 30p 1.97n 4n ]
  tran 1p 3.2n 0 20p
  linearize i(vhold)
  let idx = count[0]
  let i_up[idx] = mean(i(vhold)[m_from,m_to])
  alter @vref_src[pulse] = [ 0 0 0.2n 30p 30p 1.97n 4n ]
  alter @vfb_src[pulse]  = [ 0 $&supply 0.2n 30p 30p 1.97n 4n ]
  tran 1p 3.2n 0 20p
  linearize i(vhold)
  let idx = count[0]
  let i_dn[idx] = -mean(i(vhold)[m_from,m_to])
  let count[0] = count[0] + 1
end
alter @vhold[dc] = 0.57

* -----------------------------------------------------------------------------
* Static offset, charge a cycle into the floating filter at equal edges
* -----------------------------------------------------------------------------

* A net charge q a cycle at equal edges holds the locked loop q / Icp from
* aligned edges. The runs with a held output above cannot show it.
alter @vref_src[pulse] = [ 0 $&supply 1n 30p 30p 1.97n 4n ]
alter @vfb_src[pulse]  = [ 0 $&supply 1n 30p 30p 1.97n 4n ]
alter @vfloat[pwl] = [ 0 1 0.1n 1 0.11n 0 ]
tran 1p 33n 0 5p
linearize i(vfilter)
let o_from = 21n/step
let o_to   = 33n/step
let charge[0] = mean(i(vfilter)[o_from,o_to])*4n
alter @vfloat[pwl] = [ 0 1 0.1n 1 0.11n 1 ]
alter @vref_src[pulse] = [ 0 $&supply 0.2n 30p 30p 1.97n 4n ]

* -----------------------------------------------------------------------------
* Sampler decision point by bisection, 10 runs for each trim code
* -----------------------------------------------------------------------------

* The sign is read 2 ns into each run. At a slow process it has not reached
* half swing 0.9 ns in near the decision point, which moved the point by 3 to
* 6 ps towards a later fb.

let count[0] = 0
foreach code 0 -32 31
  if $code = -32
    alter @vtrim5[dc] = $&supply
  end
  if $code = 31
    alter @vtrim5[dc] = 0
    alter @vtrim4[dc] = $&supply
    alter @vtrim3[dc] = $&supply
    alter @vtrim2[dc] = $&supply
    alter @vtrim1[dc] = $&supply
    alter @vtrim0[dc] = $&supply
  end

  * bracket ends first, so an unbracketed point stops the run
  let bracket[0] = -40e-12
  let bracket[1] = 40e-12
  let skew_now = bracket[0]
  let fb_delay = 0.2n + skew_now
  alter @vfb_src[pulse] = [ 0 $&supply $&fb_delay 30p 30p 1.97n 4n ]
  tran 1p 2.0n 0 5p
  let s_end = v(sign)[length(time)-1]
  if s_end > base[1]/2
    echo "error: sign is 1 at the lower bracket end, trim $code"
    quit 1
  end
  let skew_now = bracket[1]
  let fb_delay = 0.2n + skew_now
  alter @vfb_src[pulse] = [ 0 $&supply $&fb_delay 30p 30p 1.97n 4n ]
  tran 1p 2.0n 0 5p
  let s_end = v(sign)[length(time)-1]
  if s_end < base[1]/2
    echo "error: sign is 0 at the upper bracket end, trim $code"
    quit 1
  end

  let count[1] = 0
  while count[1] < 10
    let bracket[2] = (bracket[0] + bracket[1])/2
    let skew_now = bracket[2]
    let fb_delay = 0.2n + skew_now
    alter @vfb_src[pulse] = [ 0 $&supply $&fb_delay 30p 30p 1.97n 4n ]
    tran 1p 2.0n 0 5p
    let s_end = v(sign)[length(time)-1]
    if s_end > base[1]/2
      let bracket[1] = bracket[2]
    else
      let bracket[0] = bracket[2]
    end
    let count[1] = count[1] + 1
  end
  let idx = count[0]
  let offsets[idx] = (bracket[0] + bracket[1])/2
  let count[0] = count[0] + 1
end

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

let sampler_offset_ps = offsets[0]*1e12
let trim_range_neg_ps = offsets[1]*1e12
let trim_range_pos_ps = offsets[2]*1e12
let icp_up_ua = i_up[1]*1e6
let icp_dn_ua = i_dn[1]*1e6
let mismatch_low_pct  = 200*abs(i_up[0] - i_dn[0])/(i_up[0] + i_dn[0])
let mismatch_high_pct = 200*abs(i_up[2] - i_dn[2])/(i_up[2] + i_dn[2])
let icp_r1_v = (i_up[1] + i_dn[1])/2*base[0]
let pumpdet_power_mw = (power[0] + power[1])*1e3
let reset_pulse_ps = vecmin(width)*1e12
let pump_charge_fc = charge[0]*1e15
let pump_offset_ps = charge[0]/((i_up[1] + i_dn[1])/2)*1e12
print sampler_offset_ps
print trim_range_neg_ps
print trim_range_pos_ps
print icp_up_ua
print icp_dn_ua
print mismatch_low_pct
print mismatch_high_pct
print icp_r1_v
print pumpdet_power_mw
print reset_pulse_ps
print pump_charge_fc
print pump_offset_ps
.endc

.end
