* -----------------------------------------------------------------------------
* code_retimer.sp    behavioural word selection and registers
* -----------------------------------------------------------------------------

.subckt code_retimer ref div dtcout
+ words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss

* ---------------------------------------------------------------------------
* Bridges in
* ---------------------------------------------------------------------------
ain [ref div dtcout sign] [ref_d div_d dtc_d sign_d] to_digital
awa [words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12]
+ [a11_in a10_in a9_in a8_in a7_in a6_in a5_in a4_in a3_in a2_in a1_in a0_in] to_digital
awb [words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0]
+ [b11_in b10_in b9_in b8_in b7_in b6_in b5_in b4_in b3_in b2_in b1_in b0_in] to_digital
* One threshold, so that no input passes through the unknown state
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* Register timing is not part of the loop, so every gate and flip-flop
* switches in 1 ps.
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or  d_or(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model tie_high d_pullup
atie one_d tie_high

* ---------------------------------------------------------------------------
* Logic clock, reference divided by 2 on its falling edge
* ---------------------------------------------------------------------------
* The logic clock starts high, so that the first divider edge takes word A
* and the first falling reference edge ends the logic's preload.
aclk clkb_d ~ref_d null null clk_d clkb_d flop_high
.model flop_high d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p
+ fall_delay=1p ic=1)

* ---------------------------------------------------------------------------
* Word register on the logic clock's rising edge
* ---------------------------------------------------------------------------
* Each pair is used one logic clock after its launch, as in the transistor
* cell. Until the first rising edge the register holds the loop deck's start
* words (start_word_a, start_word_b), accumulator steps -1 and 0, as the
* transistor register does by .ic.
areg_a11 a11_in clk_d null null a11_d null start_a11
areg_a10 a10_in clk_d null null a10_d null start_a10
areg_a9 a9_in clk_d null null a9_d null start_a9
areg_a8 a8_in clk_d null null a8_d null start_a8
areg_a7 a7_in clk_d null null a7_d null start_a7
areg_a6 a6_in clk_d null null a6_d null start_a6
areg_a5 a5_in clk_d null null a5_d null start_a5
areg_a4 a4_in clk_d null null a4_d null start_a4
areg_a3 a3_in clk_d null null a3_d null start_a3
areg_a2 a2_in clk_d null null a2_d null start_a2
areg_a1 a1_in clk_d null null a1_d null start_a1
areg_a0 a0_in clk_d null null a0_d null start_a0
areg_b11 b11_in clk_d null null b11_d null start_b11
areg_b10 b10_in clk_d null null b10_d null start_b10
areg_b9 b9_in clk_d null null b9_d null start_b9
areg_b8 b8_in clk_d null null b8_d null start_b8
areg_b7 b7_in clk_d null null b7_d null start_b7
areg_b6 b6_in clk_d null null b6_d null start_b6
areg_b5 b5_in clk_d null null b5_d null start_b5
areg_b4 b4_in clk_d null null b4_d null start_b4
areg_b3 b3_in clk_d null null b3_d null start_b3
areg_b2 b2_in clk_d null null b2_d null start_b2
areg_b1 b1_in clk_d null null b1_d null start_b1
areg_b0 b0_in clk_d null null b0_d null start_b0

.model start_a11  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 11)})
.model start_a10  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 10)})
.model start_a9   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 9)})
.model start_a8   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 8)})
.model start_a7   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 7)})
.model start_a6   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 6)})
.model start_a5   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 5)})
.model start_a4   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 4)})
.model start_a3   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 3)})
.model start_a2   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 2)})
.model start_a1   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 1)})
.model start_a0   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_a, 0)})
.model start_b11  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 11)})
.model start_b10  d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 10)})
.model start_b9   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 9)})
.model start_b8   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 8)})
.model start_b7   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 7)})
.model start_b6   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 6)})
.model start_b5   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 5)})
.model start_b4   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 4)})
.model start_b3   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 3)})
.model start_b2   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 2)})
.model start_b1   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 1)})
.model start_b0   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_word_b, 0)})

* ---------------------------------------------------------------------------
* Word selection at the divider edge
* ---------------------------------------------------------------------------
* Word A when the edge finds the logic clock high, word B otherwise
asa11 [a11_d clk_d] pa11_d gate_and
asb11 [b11_d ~clk_d] pb11_d gate_and
amx11 [pa11_d pb11_d] m11_d gate_or
asel11 m11_d div_d null null s11_d null flop
asa10 [a10_d clk_d] pa10_d gate_and
asb10 [b10_d ~clk_d] pb10_d gate_and
amx10 [pa10_d pb10_d] m10_d gate_or
asel10 m10_d div_d null null s10_d null flop
asa9 [a9_d clk_d] pa9_d gate_and
asb9 [b9_d ~clk_d] pb9_d gate_and
amx9 [pa9_d pb9_d] m9_d gate_or
asel9 m9_d div_d null null s9_d null flop
asa8 [a8_d clk_d] pa8_d gate_and
asb8 [b8_d ~clk_d] pb8_d gate_and
amx8 [pa8_d pb8_d] m8_d gate_or
asel8 m8_d div_d null null s8_d null flop
asa7 [a7_d clk_d] pa7_d gate_and
asb7 [b7_d ~clk_d] pb7_d gate_and
amx7 [pa7_d pb7_d] m7_d gate_or
asel7 m7_d div_d null null s7_d null flop
asa6 [a6_d clk_d] pa6_d gate_and
asb6 [b6_d ~clk_d] pb6_d gate_and
amx6 [pa6_d pb6_d] m6_d gate_or
asel6 m6_d div_d null null s6_d null flop
asa5 [a5_d clk_d] pa5_d gate_and
asb5 [b5_d ~clk_d] pb5_d gate_and
amx5 [pa5_d pb5_d] m5_d gate_or
asel5 m5_d div_d null null s5_d null flop
asa4 [a4_d clk_d] pa4_d gate_and
asb4 [b4_d ~clk_d] pb4_d gate_and
amx4 [pa4_d pb4_d] m4_d gate_or
asel4 m4_d div_d null null s4_d null flop
asa3 [a3_d clk_d] pa3_d gate_and
asb3 [b3_d ~clk_d] pb3_d gate_and
amx3 [pa3_d pb3_d] m3_d gate_or
asel3 m3_d div_d null null s3_d null flop
asa2 [a2_d clk_d] pa2_d gate_and
asb2 [b2_d ~clk_d] pb2_d gate_and
amx2 [pa2_d pb2_d] m2_d gate_or
asel2 m2_d div_d null null s2_d null flop
asa1 [a1_d clk_d] pa1_d gate_and
asb1 [b1_d ~clk_d] pb1_d gate_and
amx1 [pa1_d pb1_d] m1_d gate_or
asel1 m1_d div_d null null s1_d null flop
asa0 [a0_d clk_d] pa0_d gate_and
asb0 [b0_d ~clk_d] pb0_d gate_and
amx0 [pa0_d pb0_d] m0_d gate_or
asel0 m0_d div_d null null s0_d null flop

* Ratio is the modulus plus 13, so p = mod + 5
ap1 [s11_d s10_d] p1_d gate_or
ap0 [s11_d ~s10_d] p0_d gate_or

* ---------------------------------------------------------------------------
* DTC code register at the DTC edge
* ---------------------------------------------------------------------------
acode9 s9_d dtc_d null null c9_d null start_c9
acode8 s8_d dtc_d null null c8_d null start_c8
acode7 s7_d dtc_d null null c7_d null start_c7
acode6 s6_d dtc_d null null c6_d null start_c6
acode5 s5_d dtc_d null null c5_d null start_c5
acode4 s4_d dtc_d null null c4_d null start_c4
acode3 s3_d dtc_d null null c3_d null start_c3
acode2 s2_d dtc_d null null c2_d null start_c2
acode1 s1_d dtc_d null null c1_d null start_c1
acode0 s0_d dtc_d null null c0_d null start_c0

.model start_c9   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 9)})
.model start_c8   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 8)})
.model start_c7   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 7)})
.model start_c6   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 6)})
.model start_c5   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 5)})
.model start_c4   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 4)})
.model start_c3   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 3)})
.model start_c2   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 2)})
.model start_c1   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 1)})
.model start_c0   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic={bit(start_code, 0)})

* ---------------------------------------------------------------------------
* Gray count of divider edges
* ---------------------------------------------------------------------------
ab0 ~n0_d div_d null null n0_d null flop
ax1 [n1_d n0_d] t1_d gate_xor
ab1 t1_d div_d null null n1_d null flop
aa2 [n1_d n0_d] c01_d gate_and
ax2 [n2_d c01_d] t2_d gate_xor
ab2 t2_d div_d null null n2_d null flop
ag1 [n2_d n1_d] g1_d gate_xor
ag0 [n1_d n0_d] g0_d gate_xor

* ---------------------------------------------------------------------------
* Sign capture on the falling reference edge
* ---------------------------------------------------------------------------
* The pair loads at the reference rising edge that ends the low phase after
* a falling logic clock, as in the transistor cell, so at a rising logic
* clock signs1 holds the comparison 2.5 reference periods earlier and signs0
* the one before it.
asg0 sign_d ~ref_d null null sg0_d null flop
asg1 sg0_d ~ref_d null null sg1_d null flop
asg2 sg1_d ~ref_d null null sg2_d null flop
apair [ref_d ~clk_d] pair_clk_d gate_and
aps1 sg1_d pair_clk_d null null ps1_d null flop
aps0 sg2_d pair_clk_d null null ps0_d null flop

* ---------------------------------------------------------------------------
* Reference activity
* ---------------------------------------------------------------------------
* A reference edge sets seen, and a pulse 5 to 15 ps after each divider edge
* clears it once the chain has sampled it. Four divider edges in a row with
* seen low raise ref_lost.
adl5  div_d late5_d  delay5
adl15 div_d late15_d delay15
.model delay5  d_buffer(rise_delay=5p  fall_delay=5p)
.model delay15 d_buffer(rise_delay=15p fall_delay=15p)
aclr [late5_d ~late15_d] clear_d gate_and
aseen one_d ref_d null clear_d seen_d null flop
alost1 ~seen_d div_d null null l1_d null flop
aand2 [l1_d ~seen_d] k2_d gate_and
alost2 k2_d div_d null null l2_d null flop
aand3 [l2_d ~seen_d] k3_d gate_and
alost3 k3_d div_d null null l3_d null flop
aand4 [l3_d ~seen_d] k4_d gate_and
alost4 k4_d div_d null null l4_d null flop

* ---------------------------------------------------------------------------
* Bridges out, scaled to the supply
* ---------------------------------------------------------------------------
aout [clk_d one_d p1_d p0_d c9_d c8_d c7_d]
+ [clk_logic_unit p2_unit p1_unit p0_unit code9_unit code8_unit code7_unit] to_analog
aout2 [c6_d c5_d c4_d c3_d c2_d c1_d c0_d n2_d g1_d g0_d ps1_d ps0_d l4_d]
+ [code6_unit code5_unit code4_unit code3_unit code2_unit code1_unit code0_unit gray2_unit gray1_unit gray0_unit signs1_unit signs0_unit ref_lost_unit] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
bclk_logic clk_logic vss v=v(clk_logic_unit)*v(vdd,vss)
bp2        p2        vss v=v(p2_unit)*v(vdd,vss)
bp1        p1        vss v=v(p1_unit)*v(vdd,vss)
bp0        p0        vss v=v(p0_unit)*v(vdd,vss)
bcode9     code9     vss v=v(code9_unit)*v(vdd,vss)
bcode8     code8     vss v=v(code8_unit)*v(vdd,vss)
bcode7     code7     vss v=v(code7_unit)*v(vdd,vss)
bcode6     code6     vss v=v(code6_unit)*v(vdd,vss)
bcode5     code5     vss v=v(code5_unit)*v(vdd,vss)
bcode4     code4     vss v=v(code4_unit)*v(vdd,vss)
bcode3     code3     vss v=v(code3_unit)*v(vdd,vss)
bcode2     code2     vss v=v(code2_unit)*v(vdd,vss)
bcode1     code1     vss v=v(code1_unit)*v(vdd,vss)
bcode0     code0     vss v=v(code0_unit)*v(vdd,vss)
bgray2     gray2     vss v=v(gray2_unit)*v(vdd,vss)
bgray1     gray1     vss v=v(gray1_unit)*v(vdd,vss)
bgray0     gray0     vss v=v(gray0_unit)*v(vdd,vss)
bsigns1    signs1    vss v=v(signs1_unit)*v(vdd,vss)
bsigns0    signs0    vss v=v(signs0_unit)*v(vdd,vss)
bref_lost  ref_lost  vss v=v(ref_lost_unit)*v(vdd,vss)

.ends code_retimer
