* -----------------------------------------------------------------------------
* loop_filter.sp    ideal second-order loop filter
* -----------------------------------------------------------------------------

.subckt loop_filter in vss

r1 in zero 12k
c1 zero vss 13.3p
c2 in vss 0.88p

.ends loop_filter
