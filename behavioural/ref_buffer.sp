* -----------------------------------------------------------------------------
* ref_buffer.sp    behavioural reference buffer, AC-coupled comparator
* -----------------------------------------------------------------------------

.subckt ref_buffer in out vdd vss

* ---------------------------------------------------------------------------
* AC coupling
* ---------------------------------------------------------------------------
bmid mid 0 v=0.5*(v(vdd) + v(vss))
ccouple in coupled 100f
rcouple coupled mid 1meg

* ---------------------------------------------------------------------------
* Comparator
* ---------------------------------------------------------------------------
* The 30 mV offset keeps the output low while the input rests at zero, so
* the detector is armed for the first rising edge of a sine that starts late.
bout out_src 0 v=v(vss) + v(vdd,vss)*0.5*(1 + tanh((v(coupled,mid) - 0.03)/0.02))
rout out_src out 100

.ends ref_buffer
