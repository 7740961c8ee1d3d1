quadrature bench: lane buffer phase spacing and duty at the channel centre and ends
* -----------------------------------------------------------------------------
* quadrature.sp    Quadrature error and duty at the lane outputs
* -----------------------------------------------------------------------------

.param fmid   = 7.0g
.param flow   = 6.85g
.param fhigh  = 7.15g
.param tlow   = 11n
.param thigh  = 16.5n
.param vpeak  = 0.395

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------

vsup     vdd    0 {vdd}
ven      en_src 0 {vdd}
ren      en_src en 1k

xbias    en ibias_vco ibias_div ibias_lane0 ibias_lane1 ibias_lane2 ibias_lane3
+        vdd 0 bias

* diode load in place of the oscillator ibias pin
xmvco    ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=0.3u ng=4
+        as=2.12p ad=1.52p ps=14.12u pd=9.52u

* -----------------------------------------------------------------------------
* Oscillator drains
* -----------------------------------------------------------------------------

* The drain pair sits at vdd through the drain winding.  Each side swings
* 0.395 V peak, the 0.79 V peak differential of the vco bench at tt, which the
* tail trim is to hold at every corner.  100 Ohm stands in for the tank.
* The input runs at the channel centre, then steps to the low and the high
* end with continuous phase.
bsrcp    srcp 0 v = {vdd} + {vpeak}*sin(2*pi*({fmid}*min(time, {tlow})
+        + {flow}*min(max(time - {tlow}, 0), {thigh - tlow}) + {fhigh}*max(time - {thigh}, 0)))
bsrcn    srcn 0 v = {vdd} - {vpeak}*sin(2*pi*({fmid}*min(time, {tlow})
+        + {flow}*min(max(time - {tlow}, 0), {thigh - tlow}) + {fhigh}*max(time - {thigh}, 0)))
rsrcp    srcp drain_p 100
rsrcn    srcn drain_n 100

* -----------------------------------------------------------------------------
* Divider, lane buffers and converters
* -----------------------------------------------------------------------------

xquad_divider drain_p drain_n phase_ip phase_in phase_qp phase_qn ibias_div vdd 0
+        quad_divider

xlane_buffer0 phase_ip phase_in phase_qp phase_qn
+        lane0_ip lane0_in lane0_qp lane0_qn ibias_lane0 vdd 0 lane_buffer
xlane_buffer1 phase_ip phase_in phase_qp phase_qn
+        lane1_ip lane1_in lane1_qp lane1_qn ibias_lane1 vdd 0 lane_buffer
xlane_buffer2 phase_ip phase_in phase_qp phase_qn
+        lane2_ip lane2_in lane2_qp lane2_qn ibias_lane2 vdd 0 lane_buffer
xlane_buffer3 phase_ip phase_in phase_qp phase_qn
+        lane3_ip lane3_in lane3_qp lane3_qn ibias_lane3 vdd 0 lane_buffer

xcml_to_cmos_i phase_ip phase_in mmd_clk vdd 0 cml_to_cmos
xcml_to_cmos_q phase_qp phase_qn q_dummy vdd 0 cml_to_cmos

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------

* lanes, 100 fF on every output
xcl0ip   lane0_ip 0 cap_cmim w=8.1u l=8.1u
xcl0in   lane0_in 0 cap_cmim w=8.1u l=8.1u
xcl0qp   lane0_qp 0 cap_cmim w=8.1u l=8.1u
xcl0qn   lane0_qn 0 cap_cmim w=8.1u l=8.1u
xcl1ip   lane1_ip 0 cap_cmim w=8.1u l=8.1u
xcl1in   lane1_in 0 cap_cmim w=8.1u l=8.1u
xcl1qp   lane1_qp 0 cap_cmim w=8.1u l=8.1u
xcl1qn   lane1_qn 0 cap_cmim w=8.1u l=8.1u
xcl2ip   lane2_ip 0 cap_cmim w=8.1u l=8.1u
xcl2in   lane2_in 0 cap_cmim w=8.1u l=8.1u
xcl2qp   lane2_qp 0 cap_cmim w=8.1u l=8.1u
xcl2qn   lane2_qn 0 cap_cmim w=8.1u l=8.1u
xcl3ip   lane3_ip 0 cap_cmim w=8.1u l=8.1u
xcl3in   lane3_in 0 cap_cmim w=8.1u l=8.1u
xcl3qp   lane3_qp 0 cap_cmim w=8.1u l=8.1u
xcl3qn   lane3_qn 0 cap_cmim w=8.1u l=8.1u

* The mmd clock input (inv_2 into inv_4) stands in for the whole mmd, whose
* operating point fails in this deck.  The Q converter stays unloaded, as in
* the analog top.
xldi2    mmd_clkb mmd_clk  vdd 0 sg13g2_inv_2
xldi4    mmd_ck1  mmd_clkb vdd 0 sg13g2_inv_4

* The latch loop can rest at its symmetric operating point, so the master
* output is given a small offset to start the division.
.ic v(phase_ip)=1.0 v(phase_in)=0.8

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Channel centre and ends
* -----------------------------------------------------------------------------

* From the operating point the clock coupling and common-mode nodes need
* 6 ns to settle, so the centre is read from 7 to 11 ns.  After each step of
* the input the post script leaves 1.5 ns before it reads the next 4 ns.
tran 2.5p 22n 0 2.5p
let lane0_i = v(lane0_ip) - v(lane0_in)
let lane0_q = v(lane0_qp) - v(lane0_qn)
let lane1_i = v(lane1_ip) - v(lane1_in)
let lane1_q = v(lane1_qp) - v(lane1_qn)
let lane2_i = v(lane2_ip) - v(lane2_in)
let lane2_q = v(lane2_qp) - v(lane2_qn)
let lane3_i = v(lane3_ip) - v(lane3_in)
let lane3_q = v(lane3_qp) - v(lane3_qn)
wrdata quadrature.txt lane0_i lane0_q lane1_i lane1_q lane2_i lane2_q lane3_i lane3_q

.endc
.end
