* -----------------------------------------------------------------------------
* lane_buffer.sp    behavioural lane buffer, outputs at rest
* -----------------------------------------------------------------------------

.subckt lane_buffer ip in qp qn oip oin oqp oqn ibias vdd vss

* The phases carry a rate, not a clock, so the outputs only hold the lane
* loads at vss.
roip oip vss 1k
roin oin vss 1k
roqp oqp vss 1k
roqn oqn vss 1k
ribias ibias vss 5k

.ends lane_buffer
