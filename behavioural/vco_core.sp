* -----------------------------------------------------------------------------
* vco_core.sp    behavioural oscillator core, phase integrator
* -----------------------------------------------------------------------------

.subckt vco_core gp gn dp dn sp sn ctg cts vtune
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4
+ band3 band2 band1 band0 ibias vdd vss
.param f_top=7.47e9  f_step=59e6  kvco=240e6  v_mid=0.57  swing=0.5

* ---------------------------------------------------------------------------
* Bank count and frequency
* ---------------------------------------------------------------------------
bcount count 0 v=(v(band14,vss) > 0.6 ? 1 : 0) + (v(band13,vss) > 0.6 ? 1 : 0)
+ + (v(band12,vss) > 0.6 ? 1 : 0) + (v(band11,vss) > 0.6 ? 1 : 0)
+ + (v(band10,vss) > 0.6 ? 1 : 0) + (v(band9,vss)  > 0.6 ? 1 : 0)
+ + (v(band8,vss)  > 0.6 ? 1 : 0) + (v(band7,vss)  > 0.6 ? 1 : 0)
+ + (v(band6,vss)  > 0.6 ? 1 : 0) + (v(band5,vss)  > 0.6 ? 1 : 0)
+ + (v(band4,vss)  > 0.6 ? 1 : 0) + (v(band3,vss)  > 0.6 ? 1 : 0)
+ + (v(band2,vss)  > 0.6 ? 1 : 0) + (v(band1,vss)  > 0.6 ? 1 : 0)
+ + (v(band0,vss)  > 0.6 ? 1 : 0)

* Frequency in GHz, so that it can be probed as a node
bfreq freq 0 v=(f_top - f_step*v(count) + kvco*(v(vtune,vss) - v_mid))*1e-9

* ---------------------------------------------------------------------------
* Phase in cycles
* ---------------------------------------------------------------------------
* The integrator is held at zero for the operating point, so the drains start
* at their common mode and the sine begins at phase zero.
bphase 0 phase i=(time > 0 ? 1 : 0)*v(freq)*1e-3
cphase phase 0 1p
rphase phase 0 1e15

* ---------------------------------------------------------------------------
* Drains around the supply
* ---------------------------------------------------------------------------
bdp dp_src 0 v=v(vdd) + swing*sin(6.283185307179586*v(phase))
bdn dn_src 0 v=v(vdd) - swing*sin(6.283185307179586*v(phase))
rdp dp_src dp 20
rdn dn_src dn 20

* ---------------------------------------------------------------------------
* Unused windings and bias
* ---------------------------------------------------------------------------
rgp  gp  vss 1meg
rgn  gn  vss 1meg
rsp  sp  vss 1meg
rsn  sn  vss 1meg
rctg ctg vss 1meg
rcts cts vss 1meg
ribias ibias vss 5k

.ends vco_core
