* -----------------------------------------------------------------------------
* mmd.sp    behavioural multi-modulus divider, 8 to 15
* -----------------------------------------------------------------------------

.subckt mmd clk p2 p1 p0 out vdd vss
.param tau=3p

* ---------------------------------------------------------------------------
* Clock phases and start
* ---------------------------------------------------------------------------
bclkhi clkhi 0 v=0.5*(1 + tanh((v(clk,vss) - 0.6*v(vdd,vss))/0.02))
bclklo clklo 0 v=0.5*(1 + tanh((0.4*v(vdd,vss) - v(clk,vss))/0.02))

* Every state node is held at zero for the operating point, because the
* counter has no consistent DC solution. Counts are stored less 13, so the
* first output edge comes eight input cycles after the start.
brun run 0 v=time > 0 ? 1 : 0

* ---------------------------------------------------------------------------
* Ratio requested on p2..p0
* ---------------------------------------------------------------------------
bratio ratio 0 v=8 + (v(p2,vss) > 0.6 ? 4 : 0) + (v(p1,vss) > 0.6 ? 2 : 0)
+ + (v(p0,vss) > 0.6 ? 1 : 0)

* Ratio register, stored as the ratio less 14. It follows p2..p0 while the
* count is 3 or 2, two to four input cycles after the output edge, so the
* modulus register ahead of it has settled.
bheld 0 held i=(1p/tau)*v(run)*(abs(v(count) + 10.5) < 1 ? 1 : 0)
+ *(v(ratio) - 14 - v(held))
cheld held 0 1p
rheld held 0 1g

* ---------------------------------------------------------------------------
* Down counter, N - 1 to 0
* ---------------------------------------------------------------------------
bnext next 0 v=nint(v(count)) >= -12 ? nint(v(count)) - 1 : nint(v(held))
bmaster 0 master i=(1p/tau)*v(run)*v(clklo)*(v(next) - v(master))
cmaster master 0 1p
rmaster master 0 1g
bcount 0 count i=(1p/tau)*v(run)*v(clkhi)*(v(master) - v(count))
ccount count 0 1p
rcount count 0 1g

* ---------------------------------------------------------------------------
* Output, retimed by the input clock
* ---------------------------------------------------------------------------
* High for counts 5 down to 0, so the rising edge follows the clock edge that
* loads 5 and its delay does not depend on the ratio.
bstate 0 state i=(1p/tau)*v(run)*v(clkhi)*((nint(v(master)) <= -8 ? 1 : 0) - v(state))
cstate state 0 1p
rstate state 0 1g
bout out_src 0 v=v(vss) + v(vdd,vss)*v(state)
rout out_src out 100

cclk clk vss 5f

.ends mmd
