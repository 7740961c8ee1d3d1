* -----------------------------------------------------------------------------
* dtc.sp    behavioural digital-to-time converter, 0.35 ps LSB
* -----------------------------------------------------------------------------

.subckt dtc in code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ bypass out vdd vss
.param lsb=0.35p  offset=50p  tau=3p

* ---------------------------------------------------------------------------
* Input level and code
* ---------------------------------------------------------------------------
binhi inhi 0 v=0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/0.03))
bcode code 0 v=(v(bypass,vss) > 0.6 ? 0 : 1)*(
+   (v(code9,vss) > 0.6 ? 512 : 0) + (v(code8,vss) > 0.6 ? 256 : 0)
+ + (v(code7,vss) > 0.6 ? 128 : 0) + (v(code6,vss) > 0.6 ?  64 : 0)
+ + (v(code5,vss) > 0.6 ?  32 : 0) + (v(code4,vss) > 0.6 ?  16 : 0)
+ + (v(code3,vss) > 0.6 ?   8 : 0) + (v(code2,vss) > 0.6 ?   4 : 0)
+ + (v(code1,vss) > 0.6 ?   2 : 0) + (v(code0,vss) > 0.6 ?   1 : 0))

* ---------------------------------------------------------------------------
* Time since the rising input edge, in ns
* ---------------------------------------------------------------------------
bramp 0 ramp i=1m*v(inhi) - 0.5*(1 - v(inhi))*v(ramp)
cramp ramp 0 1p
rramp ramp 0 1g

* ---------------------------------------------------------------------------
* Output latch
* ---------------------------------------------------------------------------
* Set when the ramp passes the delay and cleared by the falling input, so a
* code that changes after the output edge cannot pull the output back down.
bset set 0 v=v(inhi)*0.5*(1 + tanh((v(ramp) - (offset + lsb*v(code))*1e9)/0.002))
bstate 0 state i=(1p/tau)*(v(set)*(1 - v(state)) - (1 - v(inhi))*v(state))
cstate state 0 1p
rstate state 0 1g
bout out_src 0 v=v(vss) + v(vdd,vss)*v(state)
rout out_src out 100

cin in vss 5f

.ends dtc
