* -----------------------------------------------------------------------------
* quad_divider.sp    behavioural master-slave divide-by-2
* -----------------------------------------------------------------------------

.subckt quad_divider clkp clkn ip in qp qn ibias vdd vss
.param tau=4p  swing=0.2

* ---------------------------------------------------------------------------
* Clock phases
* ---------------------------------------------------------------------------
* The two phases do not overlap, so a latch never races its partner.
bclkhi clkhi 0 v=0.5*(1 + tanh((v(clkp,clkn) - 0.1)/0.03))
bclklo clklo 0 v=0.5*(1 + tanh((-v(clkp,clkn) - 0.1)/0.03))

* ---------------------------------------------------------------------------
* Latches
* ---------------------------------------------------------------------------
* The small offset in the master target breaks the symmetric operating point.
bmaster 0 master i=(1p/tau)*v(clkhi)*(tanh(0.1 - 4*v(slave)) - v(master))
cmaster master 0 1p
rmaster master 0 1g
bslave 0 slave i=(1p/tau)*v(clklo)*(tanh(4*v(master)) - v(slave))
cslave slave 0 1p
rslave slave 0 1g

* ---------------------------------------------------------------------------
* CML outputs
* ---------------------------------------------------------------------------
bip ip_src 0 v=v(vdd) - swing + swing*v(master)
bin in_src 0 v=v(vdd) - swing - swing*v(master)
bqp qp_src 0 v=v(vdd) - swing + swing*v(slave)
bqn qn_src 0 v=v(vdd) - swing - swing*v(slave)
rip ip_src ip 100
rin in_src in 100
rqp qp_src qp 100
rqn qn_src qn 100

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
cclkp clkp vss 10f
cclkn clkn vss 10f
ribias ibias vss 5k

.ends quad_divider
