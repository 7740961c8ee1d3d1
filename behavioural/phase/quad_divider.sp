* -----------------------------------------------------------------------------
* quad_divider.sp    behavioural divide-by-2, clock rate in and out
* -----------------------------------------------------------------------------

.subckt quad_divider clkp clkn ip in qp qn ibias vdd vss

* Each phase pair carries half the input rate in GHz above vss.
bip ip 0 v=v(vss) + 0.5*v(clkp,clkn)
bin in 0 v=v(vss)
bqp qp 0 v=v(vss) + 0.5*v(clkp,clkn)
bqn qn 0 v=v(vss)

ribias ibias vss 5k

.ends quad_divider
