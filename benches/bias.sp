ALLOQ bias testbench
* -----------------------------------------------------------------------------
* bias.sp    bias currents, start-up and supply ramp
* -----------------------------------------------------------------------------

* ------------------------------------------------------------------ supply
* Supply ramps from 0 V over 1 us with en following it, to check start-up
* from a dead supply. en is then dropped at 3 us and raised again at 4 us.
vsup vdd 0 pwl(0 0 1u {vdd})
vss  vss 0 0
ven  en_src 0 pwl(0 0 1u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd})
ren  en_src en 1k

xdut en iout_vco iout_div iout_lane0 iout_lane1 iout_lane2 iout_lane3 vdd vss bias

* ------------------------------------------------------------------ consumer loads
* Each consumer holds its ibias pin with a diode-connected NMOS.
vm0 iout_vco   load0 0
vm1 iout_div   load1 0
vm2 iout_lane0 load2 0
vm3 iout_lane1 load3 0
vm4 iout_lane2 load4 0
vm5 iout_lane3 load5 0
xload0 load0 load0 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload1 load1 load1 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload2 load2 load2 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload3 load3 load3 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload4 load4 load4 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xload5 load5 load5 vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

.control
set num_threads=1

* Gear with a 0.5 ns largest step reads the start-up time within 0.5 ns
* of 0.1 ns runs at every corner. The trapezoidal rule rings on the off
* state at any step above 0.1 ns (1.7 uA at 1 ns, tt).
option method=gear
tran 0.1n 6u 0 0.5n
linearize v(vdd) v(en) v(load0) i(vsup) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
let dt = 0.1n
let itotal = i(vm0) + i(vm1) + i(vm2) + i(vm3) + i(vm4) + i(vm5)
let imean = itotal / 6

* ------------------------------------------------------------------ steady state
let k0 = floor(5.5u / dt)
let k1 = floor(5.9u / dt)
let i0 = mean(i(vm0)[k0,k1])
let i1 = mean(i(vm1)[k0,k1])
let i2 = mean(i(vm2)[k0,k1])
let i3 = mean(i(vm3)[k0,k1])
let i4 = mean(i(vm4)[k0,k1])
let i5 = mean(i(vm5)[k0,k1])
let iavg = (i0 + i1 + i2 + i3 + i4 + i5) / 6
let imax = max(i0, max(i1, max(i2, max(i3, max(i4, i5)))))
let imin = min(i0, min(i1, min(i2, min(i3, min(i4, i5)))))
let spread = 100 * (imax - imin) / iavg
let isup = -mean(i(vsup)[k0,k1])
let vsupply = mean(v(vdd)[k0,k1])
let overhead = 1000 * vsupply * (isup - 6 * iavg)
let vload = mean(v(load0)[k0,k1])

* ------------------------------------------------------------------ start after ramp
let kr = floor(2.9u / dt)
let iramp = imean[kr]
let starts = (iramp gt 0.9 * iavg) and (iramp lt 1.1 * iavg)

* ------------------------------------------------------------------ off current
let koff = floor(3.9u / dt)
let ioff = imean[koff]

* ------------------------------------------------------------------ start-up time
* time from en crossing half supply to 90% of the settled mean current
let ken = floor(4u / dt)
let seg = imean[ken, k1]
let late = seg lt 0.9 * iavg
let nlate = mean(late) * length(late)
let startup = nlate * dt

let iout_ua = 1e6 * iavg
let off_ua = 1e6 * ioff
let startup_ns = 1e9 * startup
let load_v = vload
echo "bias_iout_ua = $&iout_ua"
echo "bias_iout_spread_pct = $&spread"
echo "bias_startup_ns = $&startup_ns"
echo "bias_power_mw = $&overhead"
echo "bias_starts = $&starts"
echo "bias_off_ua = $&off_ua"
echo "bias_load_v = $&load_v"
.endc
.end
