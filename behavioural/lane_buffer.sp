* -----------------------------------------------------------------------------
* lane_buffer.sp    behavioural lane buffer, unity copy
* -----------------------------------------------------------------------------

.subckt lane_buffer ip in qp qn oip oin oqp oqn ibias vdd vss

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
boip oip_src 0 v=v(ip)
boin oin_src 0 v=v(in)
boqp oqp_src 0 v=v(qp)
boqn oqn_src 0 v=v(qn)
roip oip_src oip 100
roin oin_src oin 100
roqp oqp_src oqp 100
roqn oqn_src oqn 100

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
cip ip vss 5f
cin in vss 5f
cqp qp vss 5f
cqn qn vss 5f
ribias ibias vss 5k

.ends lane_buffer
