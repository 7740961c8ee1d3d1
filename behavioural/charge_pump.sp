* -----------------------------------------------------------------------------
* charge_pump.sp    behavioural charge pump, ideal switched sources
* -----------------------------------------------------------------------------

.subckt charge_pump up upb dn dnb out preset icp2 icp1 icp0 vdd vss
.param i_nominal=260u

* ---------------------------------------------------------------------------
* Current setting, 5 % a code step, code 4 nominal
* ---------------------------------------------------------------------------
bicp icp 0 v=i_nominal*(0.8 + 0.05*((v(icp2,vss) > 0.6 ? 4 : 0)
+ + (v(icp1,vss) > 0.6 ? 2 : 0) + (v(icp0,vss) > 0.6 ? 1 : 0)))

* ---------------------------------------------------------------------------
* Switched sources with soft compliance at the rails
* ---------------------------------------------------------------------------
bupon upon 0 v=0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd,vss))/0.03))
bdnon dnon 0 v=0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/0.03))
bpump vss out i=v(icp)*(v(upon)*0.5*(1 + tanh((v(vdd,out) - 0.1)/0.02))
+ - v(dnon)*0.5*(1 + tanh((v(out,vss) - 0.1)/0.02)))

* ---------------------------------------------------------------------------
* Preset to mid window through 1 kOhm
* ---------------------------------------------------------------------------
bpreset vss out i=(v(preset,vss) > 0.6 ? 1m : 0)*(0.57 - v(out,vss))

cup  up  vss 5f
cupb upb vss 5f
cdn  dn  vss 5f
cdnb dnb vss 5f

.ends charge_pump
