vco bench: tuning curves, swing, device voltages, power and start-up of vco_core with vco_tank, fed by the bias cell
* -----------------------------------------------------------------------------
* vco.sp    Oscillator tuning, swing, power and start-up
* -----------------------------------------------------------------------------

.param code=0 vtune=0.57 kick=40m

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* Vdd feeds the oscillator alone. The bias cell and the divider have their
* own supplies so that i(Vdd) gives the oscillator power.
Vdd    vdd   0  {vdd}
Vddb   vddb  0  {vdd}
Vddl   vddl  0  {vdd}
Vtune  vtune 0  {vtune}

* vtune reaches the varactors through the loop filter, as in the loop, so
* the varactor node carries the filter's own ripple
Xfilter vtune vtune_vco 0 loop_filter

* The bias cell feeds the oscillator and the divider, as in the analog top,
* so that its current moves with the corner. The four lane outputs are held
* by diode-connected loads as in the bias bench.
Xbias  vddb ibias ibdiv ilane0 ilane1 ilane2 ilane3 vddb 0 bias
XLD0   ilane0 ilane0 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLD1   ilane1 ilane1 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLD2   ilane2 ilane2 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XLD3   ilane3 ilane3 0 0 sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* -----------------------------------------------------------------------------
* Band code, thermometer, bit k set when code > k
* -----------------------------------------------------------------------------
Vb0   vb0  0 {vdd*(code>0)}
Vb1   vb1  0 {vdd*(code>1)}
Vb2   vb2  0 {vdd*(code>2)}
Vb3   vb3  0 {vdd*(code>3)}
Vb4   vb4  0 {vdd*(code>4)}
Vb5   vb5  0 {vdd*(code>5)}
Vb6   vb6  0 {vdd*(code>6)}
Vb7   vb7  0 {vdd*(code>7)}
Vb8   vb8  0 {vdd*(code>8)}
Vb9   vb9  0 {vdd*(code>9)}
Vb10  vb10 0 {vdd*(code>10)}
Vb11  vb11 0 {vdd*(code>11)}
Vb12  vb12 0 {vdd*(code>12)}
Vb13  vb13 0 {vdd*(code>13)}
Vb14  vb14 0 {vdd*(code>14)}
Rb0   vb0  band0  1k
Rb1   vb1  band1  1k
Rb2   vb2  band2  1k
Rb3   vb3  band3  1k
Rb4   vb4  band4  1k
Rb5   vb5  band5  1k
Rb6   vb6  band6  1k
Rb7   vb7  band7  1k
Rb8   vb8  band8  1k
Rb9   vb9  band9  1k
Rb10  vb10 band10 1k
Rb11  vb11 band11 1k
Rb12  vb12 band12 1k
Rb13  vb13 band13 1k
Rb14  vb14 band14 1k

* -----------------------------------------------------------------------------
* Oscillator
* -----------------------------------------------------------------------------
Xcore gp gn dp dn sp sn ctg cts vtune_vco
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0
+ ibias vdd 0 vco_core
Xtank gp gn dp dn sp sn ctg vdd cts vco_tank

* -----------------------------------------------------------------------------
* Load, the quadrature divider itself
* -----------------------------------------------------------------------------
Xdiv  dp dn ip in qp qn ibdiv vddl 0 quad_divider
* lane buffer and converter inputs, estimated as one small MIM on each output
XCLI  ip 0 cap_cmim w=7u l=7u
XCLIN in 0 cap_cmim w=7u l=7u
XCLQ  qp 0 cap_cmim w=7u l=7u
XCLQN qn 0 cap_cmim w=7u l=7u

* Charge kick that sets the initial condition of the tank, 40 mA for 50 ps
* in the sweep. The start-up run uses 1 uA, about 20 uV across the drains.
Ikick dp dn pulse(0 {kick} 20p 10p 10p 50p 1)

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* 2.8 ps is 1/50 of the period and must match the loop deck, which presets
* vtune from these runs, because the trapezoidal frequency error moves with
* the step. Each run is read from 2.2 to 4.2 ns (WINDOW in alloq/vco_post.py).
.control
set num_threads=1

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach v 0.30 0.57 0.84
    alterparam code=$c
    alterparam vtune=$v
    alterparam kick=40m
    reset
    tran 2.8p 4.2n 2.2n 2.8p
    wrdata vco_{$c}_{$v}.txt v(dp) v(dn) v(gp) v(gn) v(sp) v(sn) v(cts) v(xcore.vg1p) v(xcore.vg3p) v(xcore.bd14p) v(ibias) i(vdd) v(vtune_vco)
  end
end

* start-up from the operating point, code 15 at the bottom of the window
alterparam code=15
alterparam vtune=0.30
alterparam kick=1u
reset
tran 2.8p 20n 0 2.8p
wrdata vco_startup.txt v(dp) v(dn)
.endc

.end
