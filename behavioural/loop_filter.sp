* -----------------------------------------------------------------------------
* loop_filter.sp    ideal loop filter with a third pole
* -----------------------------------------------------------------------------

.subckt loop_filter in vtune_vco vss

r1 in mid 12k
c1 mid vss 13.3p
c2 in vss 0.5p
r3 in vtune_vco 2k
c3 vtune_vco vss 0.2p

.ends loop_filter
