* -----------------------------------------------------------------------------
* cml_to_cmos.sp    behavioural CML to rail-to-rail converter
* -----------------------------------------------------------------------------

.subckt cml_to_cmos inp inn out vdd vss

* The 30 mV offset holds the output low while the input pair rests at zero,
* so that the divider behind it finds a DC operating point.
bout out_src 0 v=v(vss) + v(vdd,vss)*0.5*(1 + tanh((v(inp,inn) - 0.03)/0.02))
rout out_src out 200

cinp inp vss 5f
cinn inn vss 5f

.ends cml_to_cmos
