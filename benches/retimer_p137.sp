ALLOQ code retimer and mmd at P = 13.7, written by benches/retimer_gen.py
* -----------------------------------------------------------------------------
* retimer_p137.sp    P = 13.7 words through the retimer into the mmd
* -----------------------------------------------------------------------------

* Written by benches/retimer_gen.py, which holds the word pattern.

* The DTC runs alone first (probe 1) for its intrinsic delay, and a short
* run of the bench then gives the first divider edge. Both are set here
* before the main run.
.param probe = 1
.param dtc_code = 0
.param tclk = 291.97p
.param intrinsic = 0
.param first_div = 4.9n
* The reference source leads its pin by about 50 ps (half its edge and the
* driver).
.param ref0 = {first_div + intrinsic - 50p}
.csparam vsupply = {vdd}
.csparam tclk = {tclk}
.csparam intrinsic = {intrinsic}
.csparam ref0 = {ref0}

* ------------------------------------------------------------------ supplies
vsup vdd  0 {vdd}
vld  vddl 0 {vdd}
vss  vss  0 0

.if (probe == 1)

* ------------------------------------------------------------------ DTC alone
* input and loads as in the dtc bench
vprobe_src probe_src 0 pulse(0 {vdd} 1n 30p 30p 1.5n 4n)
rprobe     probe_src probe_in0 200
xprobe_in1 probe_in1 probe_in0 vdd vss sg13g2_inv_2
xprobe_in2 probe_in  probe_in1 vdd vss sg13g2_inv_4
vprobe_code9 probe_code9 0 {vdd * (floor(dtc_code / 512) - 2 * floor(dtc_code / 1024))}
vprobe_code8 probe_code8 0 {vdd * (floor(dtc_code / 256) - 2 * floor(dtc_code / 512))}
vprobe_code7 probe_code7 0 {vdd * (floor(dtc_code / 128) - 2 * floor(dtc_code / 256))}
vprobe_code6 probe_code6 0 {vdd * (floor(dtc_code / 64) - 2 * floor(dtc_code / 128))}
vprobe_code5 probe_code5 0 {vdd * (floor(dtc_code / 32) - 2 * floor(dtc_code / 64))}
vprobe_code4 probe_code4 0 {vdd * (floor(dtc_code / 16) - 2 * floor(dtc_code / 32))}
vprobe_code3 probe_code3 0 {vdd * (floor(dtc_code / 8) - 2 * floor(dtc_code / 16))}
vprobe_code2 probe_code2 0 {vdd * (floor(dtc_code / 4) - 2 * floor(dtc_code / 8))}
vprobe_code1 probe_code1 0 {vdd * (floor(dtc_code / 2) - 2 * floor(dtc_code / 4))}
vprobe_code0 probe_code0 0 {vdd * (floor(dtc_code / 1) - 2 * floor(dtc_code / 2))}
vprobe_bypass probe_bypass 0 0
xprobe probe_in probe_code9 probe_code8 probe_code7 probe_code6 probe_code5 probe_code4 probe_code3 probe_code2 probe_code1 probe_code0
+ probe_bypass probe_out vdd vss dtc
xprobe_load1 probe_q1 probe_qn1 probe_out vdd vdd vdd vss sg13g2_dfrbp_1
xprobe_load2 probe_q2 probe_qn2 probe_out vdd vdd vdd vss sg13g2_dfrbp_1
cprobe_load  probe_out vss 10f

.else

* ------------------------------------------------------------------ divider clock
* 13.7 x 250 MHz rail to rail behind 200 Ohm and two kit inverters, as in
* the mmd bench. It starts high, as the mmd's start state needs.
vck  ck_src 0 pulse({vdd} 0 0 25p 25p {tclk/2-25p} {tclk})
rck  ck_src ck0 200
xck1 ck1 ck0 vddl vss sg13g2_inv_2
xck2 clk ck1 vddl vss sg13g2_inv_4
xmmd clk p2 p1 p0 div vdd vss mmd
* DTC input
xload_div div_load div vddl vss sg13g2_inv_1

* ------------------------------------------------------------------ reference and DTC edge
* In lock fb meets ref, so div leads ref by the DTC delay, intrinsic delay
* plus the residue of the code in divider input periods. The DTC edge
* stands at the reference edge. Times are counted from ref0.
vref_src ref_src 0 pwl(0 0 {-2.000n+ref0} 0 {-1.950n+ref0} {vdd} {0.000n+ref0} {vdd} {0.050n+ref0} 0 
+ {2.000n+ref0} 0 {2.050n+ref0} {vdd} {4.000n+ref0} {vdd} {4.050n+ref0} 0 
+ {6.000n+ref0} 0 {6.050n+ref0} {vdd} {8.000n+ref0} {vdd} {8.050n+ref0} 0 
+ {10.000n+ref0} 0 {10.050n+ref0} {vdd} {12.000n+ref0} {vdd} {12.050n+ref0} 0 
+ {14.000n+ref0} 0 {14.050n+ref0} {vdd} {16.000n+ref0} {vdd} {16.050n+ref0} 0 
+ {18.000n+ref0} 0 {18.050n+ref0} {vdd} {20.000n+ref0} {vdd} {20.050n+ref0} 0 
+ {22.000n+ref0} 0 {22.050n+ref0} {vdd} {24.000n+ref0} {vdd} {24.050n+ref0} 0 
+ {26.000n+ref0} 0 {26.050n+ref0} {vdd} {28.000n+ref0} {vdd} {28.050n+ref0} 0 
+ {30.000n+ref0} 0 {30.050n+ref0} {vdd} {32.000n+ref0} {vdd} {32.050n+ref0} 0 
+ {34.000n+ref0} 0 {34.050n+ref0} {vdd} {36.000n+ref0} {vdd} {36.050n+ref0} 0 
+ {38.000n+ref0} 0 {38.050n+ref0} {vdd} {40.000n+ref0} {vdd} {40.050n+ref0} 0 
+ {42.000n+ref0} 0 {42.050n+ref0} {vdd} {44.000n+ref0} {vdd} {44.050n+ref0} 0 
+ {46.000n+ref0} 0 {46.050n+ref0} {vdd} {48.000n+ref0} {vdd} {48.050n+ref0} 0 
+ {50.000n+ref0} 0 {50.050n+ref0} {vdd} {52.000n+ref0} {vdd} {52.050n+ref0} 0 
+ {54.000n+ref0} 0 {54.050n+ref0} {vdd} {56.000n+ref0} {vdd} {56.050n+ref0} 0)
vdtc_src dtc_src 0 pwl(0 {vdd} {0.000n+ref0} {vdd} {0.050n+ref0} 0 
+ {1.000n+ref0} 0 {1.050n+ref0} {vdd} {4.000n+ref0} {vdd} {4.050n+ref0} 0 
+ {5.000n+ref0} 0 {5.050n+ref0} {vdd} {8.000n+ref0} {vdd} {8.050n+ref0} 0 
+ {9.000n+ref0} 0 {9.050n+ref0} {vdd} {12.000n+ref0} {vdd} {12.050n+ref0} 0 
+ {13.000n+ref0} 0 {13.050n+ref0} {vdd} {16.000n+ref0} {vdd} {16.050n+ref0} 0 
+ {17.000n+ref0} 0 {17.050n+ref0} {vdd} {20.000n+ref0} {vdd} {20.050n+ref0} 0 
+ {21.000n+ref0} 0 {21.050n+ref0} {vdd} {24.000n+ref0} {vdd} {24.050n+ref0} 0 
+ {25.000n+ref0} 0 {25.050n+ref0} {vdd} {28.000n+ref0} {vdd} {28.050n+ref0} 0 
+ {29.000n+ref0} 0 {29.050n+ref0} {vdd} {32.000n+ref0} {vdd} {32.050n+ref0} 0 
+ {33.000n+ref0} 0 {33.050n+ref0} {vdd} {36.000n+ref0} {vdd} {36.050n+ref0} 0 
+ {37.000n+ref0} 0 {37.050n+ref0} {vdd} {40.000n+ref0} {vdd} {40.050n+ref0} 0 
+ {41.000n+ref0} 0 {41.050n+ref0} {vdd} {44.000n+ref0} {vdd} {44.050n+ref0} 0 
+ {45.000n+ref0} 0 {45.050n+ref0} {vdd} {48.000n+ref0} {vdd} {48.050n+ref0} 0 
+ {49.000n+ref0} 0 {49.050n+ref0} {vdd} {52.000n+ref0} {vdd} {52.050n+ref0} 0 
+ {53.000n+ref0} 0 {53.050n+ref0} {vdd} {56.000n+ref0} {vdd} {56.050n+ref0} 0 
+ {57.000n+ref0} 0 {57.050n+ref0} {vdd})
xref_drv ref    ref_src vddl vss sg13g2_inv_2
xdtc_drv dtcout dtc_src vddl vss sg13g2_inv_2

* ------------------------------------------------------------------ words
* P = 13.7 from residue 0, code = residue x 612. Words are valid 1.0 ns after
* clk_logic rises at tt.
vwords23_src words23_src 0 pwl(0 {vdd})
xwords23_drv words23 words23_src vddl vss sg13g2_inv_1
vwords22_src words22_src 0 pwl(0 {vdd} {-0.630n+ref0} {vdd} {-0.580n+ref0} 0 
+ {15.370n+ref0} 0 {15.420n+ref0} {vdd} {23.370n+ref0} {vdd} {23.420n+ref0} 0 
+ {31.370n+ref0} 0 {31.420n+ref0} {vdd} {39.370n+ref0} {vdd} {39.420n+ref0} 0)
xwords22_drv words22 words22_src vddl vss sg13g2_inv_1
vwords21_src words21_src 0 pwl(0 {vdd} {15.370n+ref0} {vdd} {15.420n+ref0} 0 
+ {23.370n+ref0} 0 {23.420n+ref0} {vdd})
xwords21_drv words21 words21_src vddl vss sg13g2_inv_1
vwords20_src words20_src 0 pwl(0 0 {-0.630n+ref0} 0 {-0.580n+ref0} {vdd} 
+ {7.370n+ref0} {vdd} {7.420n+ref0} 0 {15.370n+ref0} 0 {15.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0 {39.370n+ref0} 0 {39.420n+ref0} {vdd} 
+ {47.370n+ref0} {vdd} {47.420n+ref0} 0)
xwords20_drv words20 words20_src vddl vss sg13g2_inv_1
vwords19_src words19_src 0 pwl(0 0 {-0.630n+ref0} 0 {-0.580n+ref0} {vdd} 
+ {23.370n+ref0} {vdd} {23.420n+ref0} 0 {39.370n+ref0} 0 {39.420n+ref0} {vdd})
xwords19_drv words19 words19_src vddl vss sg13g2_inv_1
vwords18_src words18_src 0 pwl(0 {vdd})
xwords18_drv words18 words18_src vddl vss sg13g2_inv_1
vwords17_src words17_src 0 pwl(0 0)
xwords17_drv words17 words17_src vddl vss sg13g2_inv_1
vwords16_src words16_src 0 pwl(0 {vdd} {-0.630n+ref0} {vdd} {-0.580n+ref0} 0 
+ {15.370n+ref0} 0 {15.420n+ref0} {vdd} {23.370n+ref0} {vdd} {23.420n+ref0} 0 
+ {31.370n+ref0} 0 {31.420n+ref0} {vdd} {39.370n+ref0} {vdd} {39.420n+ref0} 0)
xwords16_drv words16 words16_src vddl vss sg13g2_inv_1
vwords15_src words15_src 0 pwl(0 0 {7.370n+ref0} 0 {7.420n+ref0} {vdd} 
+ {23.370n+ref0} {vdd} {23.420n+ref0} 0 {47.370n+ref0} 0 {47.420n+ref0} {vdd})
xwords15_drv words15 words15_src vddl vss sg13g2_inv_1
vwords14_src words14_src 0 pwl(0 0 {7.370n+ref0} 0 {7.420n+ref0} {vdd} 
+ {15.370n+ref0} {vdd} {15.420n+ref0} 0 {23.370n+ref0} 0 {23.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0 {47.370n+ref0} 0 {47.420n+ref0} {vdd})
xwords14_drv words14 words14_src vddl vss sg13g2_inv_1
vwords13_src words13_src 0 pwl(0 {vdd} {7.370n+ref0} {vdd} {7.420n+ref0} 0 
+ {23.370n+ref0} 0 {23.420n+ref0} {vdd} {47.370n+ref0} {vdd} {47.420n+ref0} 0)
xwords13_drv words13 words13_src vddl vss sg13g2_inv_1
vwords12_src words12_src 0 pwl(0 {vdd} {-0.630n+ref0} {vdd} {-0.580n+ref0} 0 
+ {7.370n+ref0} 0 {7.420n+ref0} {vdd} {15.370n+ref0} {vdd} {15.420n+ref0} 0 
+ {23.370n+ref0} 0 {23.420n+ref0} {vdd} {39.370n+ref0} {vdd} {39.420n+ref0} 0 
+ {47.370n+ref0} 0 {47.420n+ref0} {vdd})
xwords12_drv words12 words12_src vddl vss sg13g2_inv_1
vwords11_src words11_src 0 pwl(0 {vdd})
xwords11_drv words11 words11_src vddl vss sg13g2_inv_1
vwords10_src words10_src 0 pwl(0 0 {-0.630n+ref0} 0 {-0.580n+ref0} {vdd} 
+ {7.370n+ref0} {vdd} {7.420n+ref0} 0 {39.370n+ref0} 0 {39.420n+ref0} {vdd} 
+ {47.370n+ref0} {vdd} {47.420n+ref0} 0)
xwords10_drv words10 words10_src vddl vss sg13g2_inv_1
vwords9_src words9_src 0 pwl(0 {vdd})
xwords9_drv words9 words9_src vddl vss sg13g2_inv_1
vwords8_src words8_src 0 pwl(0 {vdd} {-0.630n+ref0} {vdd} {-0.580n+ref0} 0 
+ {7.370n+ref0} 0 {7.420n+ref0} {vdd} {15.370n+ref0} {vdd} {15.420n+ref0} 0 
+ {23.370n+ref0} 0 {23.420n+ref0} {vdd} {39.370n+ref0} {vdd} {39.420n+ref0} 0 
+ {47.370n+ref0} 0 {47.420n+ref0} {vdd})
xwords8_drv words8 words8_src vddl vss sg13g2_inv_1
vwords7_src words7_src 0 pwl(0 0 {7.370n+ref0} 0 {7.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0 {47.370n+ref0} 0 {47.420n+ref0} {vdd})
xwords7_drv words7 words7_src vddl vss sg13g2_inv_1
vwords6_src words6_src 0 pwl(0 0 {23.370n+ref0} 0 {23.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0)
xwords6_drv words6 words6_src vddl vss sg13g2_inv_1
vwords5_src words5_src 0 pwl(0 0 {23.370n+ref0} 0 {23.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0)
xwords5_drv words5 words5_src vddl vss sg13g2_inv_1
vwords4_src words4_src 0 pwl(0 0 {-0.630n+ref0} 0 {-0.580n+ref0} {vdd} 
+ {7.370n+ref0} {vdd} {7.420n+ref0} 0 {15.370n+ref0} 0 {15.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0 {39.370n+ref0} 0 {39.420n+ref0} {vdd} 
+ {47.370n+ref0} {vdd} {47.420n+ref0} 0)
xwords4_drv words4 words4_src vddl vss sg13g2_inv_1
vwords3_src words3_src 0 pwl(0 {vdd} {-0.630n+ref0} {vdd} {-0.580n+ref0} 0 
+ {23.370n+ref0} 0 {23.420n+ref0} {vdd} {39.370n+ref0} {vdd} {39.420n+ref0} 0)
xwords3_drv words3 words3_src vddl vss sg13g2_inv_1
vwords2_src words2_src 0 pwl(0 0 {-0.630n+ref0} 0 {-0.580n+ref0} {vdd} 
+ {15.370n+ref0} {vdd} {15.420n+ref0} 0 {23.370n+ref0} 0 {23.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0 {39.370n+ref0} 0 {39.420n+ref0} {vdd})
xwords2_drv words2 words2_src vddl vss sg13g2_inv_1
vwords1_src words1_src 0 pwl(0 {vdd} {-0.630n+ref0} {vdd} {-0.580n+ref0} 0 
+ {23.370n+ref0} 0 {23.420n+ref0} {vdd} {39.370n+ref0} {vdd} {39.420n+ref0} 0)
xwords1_drv words1 words1_src vddl vss sg13g2_inv_1
vwords0_src words0_src 0 pwl(0 0 {-0.630n+ref0} 0 {-0.580n+ref0} {vdd} 
+ {15.370n+ref0} {vdd} {15.420n+ref0} 0 {23.370n+ref0} 0 {23.420n+ref0} {vdd} 
+ {31.370n+ref0} {vdd} {31.420n+ref0} 0 {39.370n+ref0} 0 {39.420n+ref0} {vdd})
xwords0_drv words0 words0_src vddl vss sg13g2_inv_1
vsign_src sign_src 0 0
xsign_drv sign sign_src vddl vss sg13g2_inv_1

* ------------------------------------------------------------------ retimer
xdut ref div dtcout words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss code_retimer

* clk_logic starts low and rises on the first reference falling edge. The
* modulus register starts at 14 for the mmd's first count.
.ic v(xdut.toggle_s)={vdd} v(xdut.toggle_sb)=0 v(xdut.toggle_m)={vdd} v(xdut.toggle_mb)=0
.ic v(xdut.signs1_n)={vdd} v(xdut.signs0_n)={vdd}
* The other latches that are closed at the operating point start as in the
* whole loop (Gray count 000, code 0, ref_lost low), because source
* stepping fails with them free.
.ic v(xdut.xp1_reg.b)={vdd} v(xdut.xp0_reg.b)=0
.ic v(xdut.xgray2_reg.b)={vdd} v(xdut.xgray1_reg.b)={vdd} v(xdut.xgray0_reg.b)={vdd} v(xdut.xsign_b.x)=0
.ic v(xdut.xsign_d.x)={vdd} v(xdut.xsign_f.x)={vdd} v(xdut.loss1_b)={vdd} v(xdut.xloss2.b)={vdd}
.ic v(xdut.xloss3.b)={vdd} v(xdut.xloss4.b)={vdd} v(xdut.xcode9_reg.b)={vdd} v(xdut.xcode8_reg.b)={vdd}
.ic v(xdut.xcode7_reg.b)={vdd} v(xdut.xcode6_reg.b)={vdd} v(xdut.xcode5_reg.b)={vdd} v(xdut.xcode4_reg.b)={vdd}
.ic v(xdut.xcode3_reg.b)={vdd} v(xdut.xcode2_reg.b)={vdd} v(xdut.xcode1_reg.b)={vdd} v(xdut.xcode0_reg.b)={vdd}
.ic v(xdut.xword_b11.b)={vdd} v(xdut.xword_b10.b)=0 v(xdut.xword_b9.b)={vdd} v(xdut.xword_b8.b)={vdd}
.ic v(xdut.xword_b7.b)=0 v(xdut.xword_b6.b)=0 v(xdut.xword_b5.b)=0 v(xdut.xword_b4.b)=0
.ic v(xdut.xword_b3.b)={vdd} v(xdut.xword_b2.b)=0 v(xdut.xword_b1.b)={vdd} v(xdut.xword_b0.b)=0

* ------------------------------------------------------------------ loads
* Kit inverters stand in for the mmd, DTC and logic inputs.
xload_clk_logic clk_logic_load clk_logic vddl vss sg13g2_inv_1
xload_code9 code9_load code9 vddl vss sg13g2_inv_1
xload_code8 code8_load code8 vddl vss sg13g2_inv_1
xload_code7 code7_load code7 vddl vss sg13g2_inv_1
xload_code6 code6_load code6 vddl vss sg13g2_inv_1
xload_code5 code5_load code5 vddl vss sg13g2_inv_1
xload_code4 code4_load code4 vddl vss sg13g2_inv_1
xload_code3 code3_load code3 vddl vss sg13g2_inv_1
xload_code2 code2_load code2 vddl vss sg13g2_inv_1
xload_code1 code1_load code1 vddl vss sg13g2_inv_1
xload_code0 code0_load code0 vddl vss sg13g2_inv_1
xload_gray2 gray2_load gray2 vddl vss sg13g2_inv_1
xload_gray1 gray1_load gray1 vddl vss sg13g2_inv_1
xload_gray0 gray0_load gray0 vddl vss sg13g2_inv_1
xload_signs1 signs1_load signs1 vddl vss sg13g2_inv_1
xload_signs0 signs0_load signs0 vddl vss sg13g2_inv_1
xload_ref_lost ref_lost_load ref_lost vddl vss sg13g2_inv_1
* wire load estimate
cw_clk_logic clk_logic vss 10f

.endif

.control
set num_threads=1

* ------------------------------------------------------------------ intrinsic delay
alterparam dtc_code = 0
reset
tran 2p 7n 0 5p
let probe_half = v(vdd)[0] / 2
let tin = 0
let tout = -1
meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null
meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null
let delay = 0
if tout gt tin
  let delay = tout - tin
end
set delay_0 = "$&delay"
let probe_bad = $delay_0 le 0
set probe_bad = "$&probe_bad"

* ------------------------------------------------------------------ first divider edge
* The reference edges of this run follow an assumed first edge, but none
* of them reaches div before it, because p changes only on div edges.
* The run stops once div is high.
alterparam intrinsic = $delay_0
alterparam probe = 0
reset
let stop_level = 0.8 * vsupply
stop when v(div) > $&stop_level
tran 2p 20n 0 11.68p
let half = vsupply / 2
let first_run = 0
meas tran first_run when v(div)=$&half rise=1 > /dev/null
* the stop would end the main run as well
delete all
let probe_bad = $probe_bad or (first_run le 0)
set probe_bad = "$&probe_bad"
set first_run = "$&first_run"

* ------------------------------------------------------------------ main run
alterparam first_div = $first_run
reset
let run_stop = $first_run + 50n
* 25 points a divider input period, as the mmd bench's ratio run
tran 2p $&run_stop 0 11.68p
let half = mean(v(vdd)) / 2
let list_bad = 0
compose modulus values 13 14 14 13 14 14 13 14 14 14 13 14
if length(modulus) ne 12
  let list_bad = 1
end
compose residue values 0.0 0.7 0.4 0.1 0.8 0.5 0.2 0.9 0.6 0.3 0.0 0.7
if length(residue) ne 12
  let list_bad = 1
end

* ------------------------------------------------------------------ cycle lengths
* Cycle m runs from divider edge m to m + 1 and must last its word's modulus.
let cycle_errors = 0
let lead_error = 0
let lead_max = 0
let lead_min = 1
let k = 1
while k le 12
  let kk = k + 1
  meas tran ta when v(div)=$&half rise=$&k > /dev/null
  meas tran tb when v(div)=$&half rise=$&kk > /dev/null
  meas tran tr when v(ref)=$&half rise=$&k > /dev/null
  let length = (tb - ta) / tclk
  let cycle_errors = cycle_errors + (abs(length - modulus[k - 1]) gt 0.5)
  let lead = tr - ta
  let lead_max = lead_max + (lead - lead_max) * (lead gt lead_max)
  let lead_min = lead_min + (lead - lead_min) * (lead lt lead_min)
  let miss = abs(lead - intrinsic - residue[k - 1] * tclk)
  let lead_error = lead_error + (miss - lead_error) * (miss gt lead_error)
  let k = k + 1
end
meas tran first when v(div)=$&half rise=1 > /dev/null
let probe_bad = $probe_bad
if list_bad or probe_bad
  let cycle_errors = 1000
end
let first_ns = first * 1e9
let intrinsic_ps = $delay_0 * 1e12
let first_run_ns = $first_run * 1e9
let lead_max_ps = lead_max * 1e12
let lead_min_ps = lead_min * 1e12
let lead_error_ps = lead_error * 1e12
echo "p137_cycle_errors = $&cycle_errors"
echo "p137_cycles = 12"
echo "p137_lead_min_ps = $&lead_min_ps"
echo "p137_lead_max_ps = $&lead_max_ps"
echo "p137_lead_error_ps = $&lead_error_ps"
echo "p137_first_div_ns = $&first_ns"
echo "p137_dtc_intrinsic_ps = $&intrinsic_ps"
echo "p137_first_div_placed_ns = $&first_run_ns"
.endc
.end
