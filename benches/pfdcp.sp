pfdcp: phase detector and charge pump in lock with the oscillator gain
* -----------------------------------------------------------------------------
* pfdcp.sp    Reference spur of the pump and detector in lock
* -----------------------------------------------------------------------------

* The oscillator and divider are a phase integrator in the testbench, with
* the largest Kvco that the vco bench gives over every code and corner
* (300 MHz/V at slow with the bias cell feeding it, 321 MHz/V with the
* earlier ideal 100 uA) rounded up to the plan's 350 MHz/V.
* alloq/pfdcp_post.py uses the same gain for the spur.
.param kvco  = 350e6
.param ndiv  = 28
.param fref  = 250e6
.param vlock = 0.57
.param t5 = 0 t4 = 0 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdd_pfd  vdd_pfd  0 {vdd}
vdd_pump vdd_pump 0 {vdd}
vdd_drv  vdd_drv  0 {vdd}

* -----------------------------------------------------------------------------
* Reference, 250 MHz through kit inverters
* -----------------------------------------------------------------------------

vref_src ref_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rref_src ref_src ref_r 100
xref_d1 ref_i ref_r vdd_drv 0 sg13g2_inv_2
xref_d2 ref   ref_i vdd_drv 0 sg13g2_inv_4

* -----------------------------------------------------------------------------
* Oscillator and divider, behavioural
* -----------------------------------------------------------------------------

* phase in divider cycles, dphase/dt = fref + kvco/ndiv (vtune - vlock)
* The start phase puts the first divider edge on the reference edge (1.015 ns).
bphase 0 phase i = {fref} + {kvco/ndiv}*(v(lf_vco) - {vlock})
cphase phase 0 1
bfb fb_src 0 v = {vdd}/2*(1 + tanh(50*sin(2*pi*v(phase))))
rfb_src fb_src fb_r 100
xfb_d1 fb_i fb_r vdd_drv 0 sg13g2_inv_2
xfb_d2 fb   fb_i vdd_drv 0 sg13g2_inv_4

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
xlf   out lf_vco 0 loop_filter

* Varactor stand-in: 0.35 pF, the least that the varactors present over the
* window, which gives the largest ripple (kit MIM, 15.2 um square).
xvar lf_vco 0 cap_cmim w=15.2u l=15.2u

* sign load, a kit inverter for the retimer input
xsign_load sign_b sign vdd_drv 0 sg13g2_inv_1

.nodeset v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}
.nodeset v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}
.ic v(out)={vlock} v(xlf.mid)={vlock} v(lf_vco)={vlock} v(phase)=0.74625

.control
set num_threads=1

* 4 cycles to settle the pulses, 5 cycles of ripple
tran 1p 36n 0 10p
wrdata pfdcp_lock.txt v(lf_vco) v(ref) v(fb) v(out)
.endc
.end
