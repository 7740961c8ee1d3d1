* -----------------------------------------------------------------------------
* loop_retimer_start.sp    Code retimer start states in the loop
* -----------------------------------------------------------------------------

* The logic clock toggle has no reset. It must start high, as the behavioural
* one does, so both of its latches are forced consistently. The sign pair
* latches have no preferred state either.
.ic v(xalloq.xcode_retimer.toggle_s)=0 v(xalloq.xcode_retimer.toggle_sb)={vdd}
+ v(xalloq.xcode_retimer.toggle_m)=0 v(xalloq.xcode_retimer.toggle_mb)={vdd}
.ic v(xalloq.xcode_retimer.signs1_n)={vdd} v(xalloq.xcode_retimer.signs0_n)={vdd}

* Source stepping of the whole loop fails unless the latches that are closed
* at the operating point (reference high, div and dtcout low) start in a set
* state. The levels give Gray count 000, modulus 0, code 0 and ref_lost low.
.ic v(xalloq.xcode_retimer.xgray0_reg.b)={vdd} v(xalloq.xcode_retimer.xgray1_reg.b)={vdd}
+ v(xalloq.xcode_retimer.xgray2_reg.b)={vdd}
.ic v(xalloq.xcode_retimer.xsign_b.x)=0 v(xalloq.xcode_retimer.xsign_d.x)={vdd}
+ v(xalloq.xcode_retimer.xsign_f.x)={vdd}
.ic v(xalloq.xcode_retimer.loss1_b)={vdd} v(xalloq.xcode_retimer.xloss2.b)={vdd}
+ v(xalloq.xcode_retimer.xloss3.b)={vdd} v(xalloq.xcode_retimer.xloss4.b)={vdd}
.ic v(xalloq.xcode_retimer.xp1_reg.b)=0 v(xalloq.xcode_retimer.xp0_reg.b)={vdd}
.ic v(xalloq.xcode_retimer.xcode9_reg.b)={vdd} v(xalloq.xcode_retimer.xcode8_reg.b)={vdd}
+ v(xalloq.xcode_retimer.xcode7_reg.b)={vdd} v(xalloq.xcode_retimer.xcode6_reg.b)={vdd}
+ v(xalloq.xcode_retimer.xcode5_reg.b)={vdd} v(xalloq.xcode_retimer.xcode4_reg.b)={vdd}
+ v(xalloq.xcode_retimer.xcode3_reg.b)={vdd} v(xalloq.xcode_retimer.xcode2_reg.b)={vdd}
+ v(xalloq.xcode_retimer.xcode1_reg.b)={vdd} v(xalloq.xcode_retimer.xcode0_reg.b)={vdd}
