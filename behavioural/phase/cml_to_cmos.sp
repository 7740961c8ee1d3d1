* -----------------------------------------------------------------------------
* cml_to_cmos.sp    behavioural converter, clock rate passed on
* -----------------------------------------------------------------------------

.subckt cml_to_cmos inp inn out vdd vss

bout out 0 v=v(vss) + v(inp,inn)

.ends cml_to_cmos
