* -----------------------------------------------------------------------------
* vco_core.sp    behavioural oscillator core, frequency on the drains
* -----------------------------------------------------------------------------

.subckt vco_core gp gn dp dn sp sn ctg cts vtune
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4
+ band3 band2 band1 band0 ibias vdd vss
.param f_top=7.47e9  f_step=59e6  kvco=240e6  v_mid=0.57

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

* ---------------------------------------------------------------------------
* Drains
* ---------------------------------------------------------------------------
* There is no carrier. dp carries the frequency in GHz above vss, and the
* dividers behind it pass the rate on, so the mmd integrates it into phase.
bdp dp 0 v=v(vss) + (f_top - f_step*v(count) + kvco*(v(vtune,vss) - v_mid))*1e-9
bdn dn 0 v=v(vss)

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
