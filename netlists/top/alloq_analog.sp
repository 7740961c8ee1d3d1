* -----------------------------------------------------------------------------
* alloq_analog.sp    ALLOQ analog top, thirteen leaf cells
* -----------------------------------------------------------------------------

.subckt alloq_analog ref_in
+ words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0
+ icp2 icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 preset bypass en vtune
+ lane0_ip lane0_in lane0_qp lane0_qn
+ lane1_ip lane1_in lane1_qp lane1_qn
+ lane2_ip lane2_in lane2_qp lane2_qn
+ lane3_ip lane3_in lane3_qp lane3_qn
+ gray2 gray1 gray0 signs1 signs0 ref_lost sign vdd vss

* ---------------------------------------------------------------------------
* Reference, detector, pump and filter
* ---------------------------------------------------------------------------
xref_buffer ref_in ref vdd vss ref_buffer
xpfd ref fb up upb down downb sign trim5 trim4 trim3 trim2 trim1 trim0 vdd vss pfd
xcharge_pump up upb down downb vtune preset icp2 icp1 icp0 vdd vss charge_pump
xloop_filter vtune vtune_vco vss loop_filter

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
xbias en ibias_vco ibias_div ibias_lane0 ibias_lane1 ibias_lane2 ibias_lane3
+ vdd vss bias

* ---------------------------------------------------------------------------
* Oscillator
* ---------------------------------------------------------------------------
xvco_core gate_p gate_n drain_p drain_n source_p source_n gate_tap source_tap vtune_vco
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0 ibias_vco vdd vss vco_core
xvco_tank gate_p gate_n drain_p drain_n source_p source_n gate_tap vdd source_tap
+ vco_tank

* ---------------------------------------------------------------------------
* Quadrature divider and lane buffers
* ---------------------------------------------------------------------------
xquad_divider drain_p drain_n phase_ip phase_in phase_qp phase_qn ibias_div vdd vss
+ quad_divider
xlane_buffer0 phase_ip phase_in phase_qp phase_qn
+ lane0_ip lane0_in lane0_qp lane0_qn ibias_lane0 vdd vss lane_buffer
xlane_buffer1 phase_ip phase_in phase_qp phase_qn
+ lane1_ip lane1_in lane1_qp lane1_qn ibias_lane1 vdd vss lane_buffer
xlane_buffer2 phase_ip phase_in phase_qp phase_qn
+ lane2_ip lane2_in lane2_qp lane2_qn ibias_lane2 vdd vss lane_buffer
xlane_buffer3 phase_ip phase_in phase_qp phase_qn
+ lane3_ip lane3_in lane3_qp lane3_qn ibias_lane3 vdd vss lane_buffer

* 100 fF lane load, 8.11 um square
xload0_ip lane0_ip vss cap_cmim w=8.11u l=8.11u
xload0_in lane0_in vss cap_cmim w=8.11u l=8.11u
xload0_qp lane0_qp vss cap_cmim w=8.11u l=8.11u
xload0_qn lane0_qn vss cap_cmim w=8.11u l=8.11u
xload1_ip lane1_ip vss cap_cmim w=8.11u l=8.11u
xload1_in lane1_in vss cap_cmim w=8.11u l=8.11u
xload1_qp lane1_qp vss cap_cmim w=8.11u l=8.11u
xload1_qn lane1_qn vss cap_cmim w=8.11u l=8.11u
xload2_ip lane2_ip vss cap_cmim w=8.11u l=8.11u
xload2_in lane2_in vss cap_cmim w=8.11u l=8.11u
xload2_qp lane2_qp vss cap_cmim w=8.11u l=8.11u
xload2_qn lane2_qn vss cap_cmim w=8.11u l=8.11u
xload3_ip lane3_ip vss cap_cmim w=8.11u l=8.11u
xload3_in lane3_in vss cap_cmim w=8.11u l=8.11u
xload3_qp lane3_qp vss cap_cmim w=8.11u l=8.11u
xload3_qn lane3_qn vss cap_cmim w=8.11u l=8.11u

* ---------------------------------------------------------------------------
* Feedback path
* ---------------------------------------------------------------------------
* The Q converter only loads the Q phase, so that both phases see the same
* input capacitance.
xcml_to_cmos_i phase_ip phase_in mmd_clk vdd vss cml_to_cmos
xcml_to_cmos_q phase_qp phase_qn q_dummy vdd vss cml_to_cmos
xmmd mmd_clk p2 p1 p0 div vdd vss mmd
xdtc div code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bypass fb vdd vss dtc
xcode_retimer ref div fb
+ words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss code_retimer

.ends alloq_analog
