ALLOQ vtune monitor testbench
* -----------------------------------------------------------------------------
* vtune_monitor.sp    trip points, hysteresis, delay and load on vtune
* -----------------------------------------------------------------------------

* ------------------------------------------------------------------ supply
* The supply ramps from 0 V over 1 us, so the bias start-up is exercised.
vsup vdd 0 pwl(0 0 1u {vdd})
vss  vss 0 0

* ------------------------------------------------------------------ vtune
* 4 to 12 us: steps from mid window to each window edge and back.
* 12 to 675 us: ramps of 1 mV/us over 0.26 to 0.39 V and 0.72 to 0.92 V, down
* then up, wide enough for thresholds off the window.
* 675 to 690 us: vtune at ground and at 1.1 V for the output levels.
vt vtp 0 dc 0.57 ac 1 pwl(
+ 0     0.57  4u    0.57  4.001u  0.30  6u    0.30  6.001u  0.57
+ 8u    0.57  8.001u  0.84  10u   0.84  10.001u 0.57
+ 12u   0.57  13u   0.39  143u  0.26  273u  0.39
+ 274u  0.72  474u  0.92  674u  0.72  675u  0.57
+ 676u  0     680u  0     681u  1.1   685u  1.1   686u  0.57  690u  0.57)

* ripple of the pump node, off except in the ripple transient
vrip vtune vtp dc 0 sin(0 0 250meg)

xdut vtune low high vdd vss vtune_monitor

* ------------------------------------------------------------------ logic inputs
* wire and flop input of the logic
cl_low  low  vss 5f
cl_high high vss 5f

.control
set num_threads=1

* The default tolerance let ngspice stall at nb (timestep too small) in some
* runs with the kit's PSP models.
option reltol=1e-4

* ------------------------------------------------------------------ transient
* A 50 ns largest step is 0.05 mV of the slow ramps, and each trip point
* stays within 0.05 mV of a run with a 20 ns step.
tran 2n 690u 0 50n
let vsupply = v(vdd)[length(v(vdd)) - 1]
let vhalf = vsupply / 2

* trip points on the slow ramps
meas tran low_on  find v(vtune) when v(low)=$&vhalf  rise=1 from=12u  to=274u
meas tran low_off find v(vtune) when v(low)=$&vhalf  fall=1 from=12u  to=274u
meas tran high_on  find v(vtune) when v(high)=$&vhalf rise=1 from=273u to=675u
meas tran high_off find v(vtune) when v(high)=$&vhalf fall=1 from=273u to=675u

* delays from each step to the half-supply crossing
meas tran low_set    when v(low)=$&vhalf  rise=1 from=4u  to=6u
meas tran low_clear  when v(low)=$&vhalf  fall=1 from=6u  to=8u
meas tran high_set   when v(high)=$&vhalf rise=1 from=8u  to=10u
meas tran high_clear when v(high)=$&vhalf fall=1 from=10u to=12u

* output levels far from the thresholds
meas tran low_at_ground   find v(low)  at=679u
meas tran high_at_ground  find v(high) at=679u
meas tran low_at_top      find v(low)  at=684u
meas tran high_at_top     find v(high) at=684u

* supply current at mid window, before the steps
meas tran isup_mid avg i(vsup) from=3u to=4u

let low_trip_v  = low_on
let high_trip_v = high_on
let low_release_v  = low_off
let high_release_v = high_off
let low_hyst  = 1000 * (low_off - low_on)
let high_hyst = 1000 * (high_on - high_off)
let hysteresis_mv = min(low_hyst, high_hyst)
let delay_set   = max(low_set - 4.001u, high_set - 8.001u)
let delay_clear = max(low_clear - 6.001u, high_clear - 10.001u)
let decision_ns = 1e9 * max(delay_set, delay_clear)
let margin = 0.1 * vsupply
let levels_ok = (low_at_ground gt vsupply - margin) and (high_at_ground lt margin) and (low_at_top lt margin) and (high_at_top gt vsupply - margin)
let supply_ua = -1e6 * isup_mid

* output edges after the bias has started, 6 on each output
let n = length(time)
let late = time gt 3u
let dlow = v(low) gt vhalf
let dhigh = v(high) gt vhalf
let elow = abs(dlow[1,n-1] - dlow[0,n-2]) * late[1,n-1]
let ehigh = abs(dhigh[1,n-1] - dhigh[0,n-2]) * late[1,n-1]
let sweep_edges = (mean(elow) + mean(ehigh)) * (n - 1)
echo "low_trip_v = $&low_trip_v"
echo "low_release_v = $&low_release_v"
echo "high_trip_v = $&high_trip_v"
echo "high_release_v = $&high_release_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_ns = $&decision_ns"
echo "levels_ok = $&levels_ok"
echo "supply_ua = $&supply_ua"
echo "sweep_edges = $&sweep_edges"

* ------------------------------------------------------------------ ripple
* A 250 MHz ripple of 4 mV peak to peak rides on ramps of 10 mV/us across each
* window edge and back. Each output must change exactly twice.
alter @vsup[pwl] = [ 0 $&vsupply 1 $&vsupply ]
alter @vsup[dc] = $&vsupply
alter @vt[pwl] = [ 0 0.57 0.5u 0.57 1u 0.78 7u 0.84 7.5u 0.57 8u 0.36 14u 0.30 14.5u 0.57 15u 0.57 ]
alter @vrip[sin] = [ 0 2m 250meg 0 ]
tran 0.25n 15u 0 0.5n
let vhalf = v(vdd)[0] / 2
let n = length(time)
let late = time gt 0.5u
let dlow = v(low) gt vhalf
let dhigh = v(high) gt vhalf
let elow = abs(dlow[1,n-1] - dlow[0,n-2]) * late[1,n-1]
let ehigh = abs(dhigh[1,n-1] - dhigh[0,n-2]) * late[1,n-1]
let ripple_edges = (mean(elow) + mean(ehigh)) * (n - 1)
echo "ripple_edges = $&ripple_edges"
alter @vrip[sin] = [ 0 0 250meg 0 ]

* ------------------------------------------------------------------ load on vtune
* DC sweep over the window. Only gates hang on vtune, so this is gate leakage.
dc vt 0.30 0.84 0.01
let vtune_load_na = 1e9 * vecmax(abs(i(vt)))
echo "vtune_load_na = $&vtune_load_na"

* ------------------------------------------------------------------ input capacitance
* Largest of mid window and the two window edges, from the current at 1 MHz.
alter @vt[dc] = 0.57
ac lin 1 1meg 1meg
let cap = 1e15 * abs(imag(i(vt))) / (2 * pi * 1e6)
set cap_mid = "$&cap"
alter @vt[dc] = 0.30
ac lin 1 1meg 1meg
let cap = 1e15 * abs(imag(i(vt))) / (2 * pi * 1e6)
set cap_low = "$&cap"
alter @vt[dc] = 0.84
ac lin 1 1meg 1meg
let cap = 1e15 * abs(imag(i(vt))) / (2 * pi * 1e6)
let input_cap_ff = max(cap, max($cap_mid, $cap_low))
echo "input_cap_ff = $&input_cap_ff"

.endc
.end
