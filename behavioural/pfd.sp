* -----------------------------------------------------------------------------
* pfd.sp    behavioural tri-state PFD with sign sampler
* -----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb sign trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
.param tau=3p  reset_delay=100p  trim_step=0.625p

* ---------------------------------------------------------------------------
* Input phases
* ---------------------------------------------------------------------------
brefhi refhi 0 v=0.5*(1 + tanh((v(ref,vss) - 0.6*v(vdd,vss))/0.02))
breflo reflo 0 v=0.5*(1 + tanh((0.4*v(vdd,vss) - v(ref,vss))/0.02))
bfbhi  fbhi  0 v=0.5*(1 + tanh((v(fb,vss)  - 0.6*v(vdd,vss))/0.02))
bfblo  fblo  0 v=0.5*(1 + tanh((0.4*v(vdd,vss) - v(fb,vss))/0.02))

* The flip-flops are held at zero for the operating point. A reference at
* mid level would otherwise leave both latch phases open and set up.
brun run 0 v=time > 0 ? 1 : 0

* ---------------------------------------------------------------------------
* Up and down flip-flops (data high, reset dominant)
* ---------------------------------------------------------------------------
bupm 0 upm i=(1p/tau)*v(run)*((1 - v(rst))*v(reflo)*(1 - v(upm)) - v(rst)*v(upm))
cupm upm 0 1p
rupm upm 0 1g
bupq 0 upq i=(1p/tau)*v(run)*((1 - v(rst))*v(refhi)*(v(upm) - v(upq)) - v(rst)*v(upq))
cupq upq 0 1p
rupq upq 0 1g

bdnm 0 dnm i=(1p/tau)*v(run)*((1 - v(rst))*v(fblo)*(1 - v(dnm)) - v(rst)*v(dnm))
cdnm dnm 0 1p
rdnm dnm 0 1g
bdnq 0 dnq i=(1p/tau)*v(run)*((1 - v(rst))*v(fbhi)*(v(dnm) - v(dnq)) - v(rst)*v(dnq))
cdnq dnq 0 1p
rdnq dnq 0 1g

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* Time with both outputs high, in ns
bboth both 0 v=0.5*(1 + tanh((v(upq) + v(dnq) - 1.5)/0.05))
bdelay 0 delay i=1m*v(both) - 0.5*(1 - v(both))*v(delay)
cdelay delay 0 1p
rdelay delay 0 1g

* The reset is a latch, set after the delay and cleared only once both
* flip-flops are low. A reset that ends as soon as the AND falls would leave
* them half way.
bset rstset 0 v=0.5*(1 + tanh((v(delay) - reset_delay*1e9)/0.003))
bclear rstclr 0 v=0.5*(1 + tanh((0.1 - v(upq) - v(dnq))/0.02))
brst 0 rst i=(1p/tau)*(v(rstset)*(1 - v(rst)) - v(rstclr)*(1 - v(rstset))*v(rst))
crst rst 0 1p
rrst rst 0 1g

* ---------------------------------------------------------------------------
* Sign sampler
* ---------------------------------------------------------------------------
* Time since each output rose, in ns. Their difference is the lag of fb,
* read while both are high and before the reset.
bupage 0 upage i=1m*v(uphi) - 0.5*(1 - v(uphi))*v(upage)
cupage upage 0 1p
rupage upage 0 1g
bdnage 0 dnage i=1m*v(dnhi) - 0.5*(1 - v(dnhi))*v(dnage)
cdnage dnage 0 1p
rdnage dnage 0 1g
buphi uphi 0 v=0.5*(1 + tanh((v(upq) - 0.5)/0.05))
bdnhi dnhi 0 v=0.5*(1 + tanh((v(dnq) - 0.5)/0.05))

btrim trim 0 v=trim_step*1e9*((v(trim5,vss) > 0.6 ? -32 : 0)
+ + (v(trim4,vss) > 0.6 ? 16 : 0) + (v(trim3,vss) > 0.6 ? 8 : 0)
+ + (v(trim2,vss) > 0.6 ?  4 : 0) + (v(trim1,vss) > 0.6 ? 2 : 0)
+ + (v(trim0,vss) > 0.6 ?  1 : 0))

bwindow window 0 v=0.5*(1 + tanh((v(delay) - 0.05)/0.003))
+ *0.5*(1 + tanh((0.09 - v(delay))/0.003))
bsample 0 sample i=(1p/tau)*v(window)
+ *(0.5*(1 + tanh((v(upage) - v(dnage) - v(trim))/1e-4)) - v(sample))
csample sample 0 1p
rsample sample 0 1g

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
bup   up_src   0 v=v(vss) + v(vdd,vss)*v(upq)
bupb  upb_src  0 v=v(vss) + v(vdd,vss)*(1 - v(upq))
bdn   dn_src   0 v=v(vss) + v(vdd,vss)*v(dnq)
bdnb  dnb_src  0 v=v(vss) + v(vdd,vss)*(1 - v(dnq))
bsign sign_src 0 v=v(vss) + v(vdd,vss)*0.5*(1 + tanh((v(sample) - 0.5)/0.01))
rup   up_src   up   100
rupb  upb_src  upb  100
rdn   dn_src   dn   100
rdnb  dnb_src  dnb  100
rsign sign_src sign 100

cref ref vss 5f
cfb  fb  vss 5f

.ends pfd
