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
* state. The levels give Gray count 000, modulus 0, ref_lost low and the
* start code of the parameter file, the code of accumulator step -2.
.ic v(xalloq.xcode_retimer.xgray0_reg.b)={vdd} v(xalloq.xcode_retimer.xgray1_reg.b)={vdd}
+ v(xalloq.xcode_retimer.xgray2_reg.b)={vdd}
.ic v(xalloq.xcode_retimer.xsign_b.x)=0 v(xalloq.xcode_retimer.xsign_d.x)={vdd}
+ v(xalloq.xcode_retimer.xsign_f.x)={vdd}
.ic v(xalloq.xcode_retimer.loss1_b)={vdd} v(xalloq.xcode_retimer.xloss2.b)={vdd}
+ v(xalloq.xcode_retimer.xloss3.b)={vdd} v(xalloq.xcode_retimer.xloss4.b)={vdd}
.ic v(xalloq.xcode_retimer.xp1_reg.b)=0 v(xalloq.xcode_retimer.xp0_reg.b)={vdd}
.ic v(xalloq.xcode_retimer.xcode9_reg.b)={vdd*(1 - bit(start_code, 9))} v(xalloq.xcode_retimer.xcode8_reg.b)={vdd*(1 - bit(start_code, 8))}
+ v(xalloq.xcode_retimer.xcode7_reg.b)={vdd*(1 - bit(start_code, 7))} v(xalloq.xcode_retimer.xcode6_reg.b)={vdd*(1 - bit(start_code, 6))}
+ v(xalloq.xcode_retimer.xcode5_reg.b)={vdd*(1 - bit(start_code, 5))} v(xalloq.xcode_retimer.xcode4_reg.b)={vdd*(1 - bit(start_code, 4))}
+ v(xalloq.xcode_retimer.xcode3_reg.b)={vdd*(1 - bit(start_code, 3))} v(xalloq.xcode_retimer.xcode2_reg.b)={vdd*(1 - bit(start_code, 2))}
+ v(xalloq.xcode_retimer.xcode1_reg.b)={vdd*(1 - bit(start_code, 1))} v(xalloq.xcode_retimer.xcode0_reg.b)={vdd*(1 - bit(start_code, 0))}

* The word register holds accumulator steps -1 (word A) and 0 (word B) until
* the first rising edge of clk_logic, as the start words of the parameter
* file give them. Word A latches and word B masters are closed at the
* operating point, and the open word B slaves are set to agree.
.ic v(xalloq.xcode_retimer.xword_a11.x)={vdd*bit(start_word_a, 11)} v(xalloq.xcode_retimer.xword_a10.x)={vdd*bit(start_word_a, 10)}
+ v(xalloq.xcode_retimer.xword_a9.x)={vdd*bit(start_word_a, 9)} v(xalloq.xcode_retimer.xword_a8.x)={vdd*bit(start_word_a, 8)}
+ v(xalloq.xcode_retimer.xword_a7.x)={vdd*bit(start_word_a, 7)} v(xalloq.xcode_retimer.xword_a6.x)={vdd*bit(start_word_a, 6)}
+ v(xalloq.xcode_retimer.xword_a5.x)={vdd*bit(start_word_a, 5)} v(xalloq.xcode_retimer.xword_a4.x)={vdd*bit(start_word_a, 4)}
+ v(xalloq.xcode_retimer.xword_a3.x)={vdd*bit(start_word_a, 3)} v(xalloq.xcode_retimer.xword_a2.x)={vdd*bit(start_word_a, 2)}
+ v(xalloq.xcode_retimer.xword_a1.x)={vdd*bit(start_word_a, 1)} v(xalloq.xcode_retimer.xword_a0.x)={vdd*bit(start_word_a, 0)}
.ic v(xalloq.xcode_retimer.xword_b11.a)={vdd*bit(start_word_b, 11)} v(xalloq.xcode_retimer.xword_b10.a)={vdd*bit(start_word_b, 10)}
+ v(xalloq.xcode_retimer.xword_b9.a)={vdd*bit(start_word_b, 9)} v(xalloq.xcode_retimer.xword_b8.a)={vdd*bit(start_word_b, 8)}
+ v(xalloq.xcode_retimer.xword_b7.a)={vdd*bit(start_word_b, 7)} v(xalloq.xcode_retimer.xword_b6.a)={vdd*bit(start_word_b, 6)}
+ v(xalloq.xcode_retimer.xword_b5.a)={vdd*bit(start_word_b, 5)} v(xalloq.xcode_retimer.xword_b4.a)={vdd*bit(start_word_b, 4)}
+ v(xalloq.xcode_retimer.xword_b3.a)={vdd*bit(start_word_b, 3)} v(xalloq.xcode_retimer.xword_b2.a)={vdd*bit(start_word_b, 2)}
+ v(xalloq.xcode_retimer.xword_b1.a)={vdd*bit(start_word_b, 1)} v(xalloq.xcode_retimer.xword_b0.a)={vdd*bit(start_word_b, 0)}
.ic v(xalloq.xcode_retimer.xword_b11.b)={vdd*(1 - bit(start_word_b, 11))} v(xalloq.xcode_retimer.xword_b10.b)={vdd*(1 - bit(start_word_b, 10))}
+ v(xalloq.xcode_retimer.xword_b9.b)={vdd*(1 - bit(start_word_b, 9))} v(xalloq.xcode_retimer.xword_b8.b)={vdd*(1 - bit(start_word_b, 8))}
+ v(xalloq.xcode_retimer.xword_b7.b)={vdd*(1 - bit(start_word_b, 7))} v(xalloq.xcode_retimer.xword_b6.b)={vdd*(1 - bit(start_word_b, 6))}
+ v(xalloq.xcode_retimer.xword_b5.b)={vdd*(1 - bit(start_word_b, 5))} v(xalloq.xcode_retimer.xword_b4.b)={vdd*(1 - bit(start_word_b, 4))}
+ v(xalloq.xcode_retimer.xword_b3.b)={vdd*(1 - bit(start_word_b, 3))} v(xalloq.xcode_retimer.xword_b2.b)={vdd*(1 - bit(start_word_b, 2))}
+ v(xalloq.xcode_retimer.xword_b1.b)={vdd*(1 - bit(start_word_b, 1))} v(xalloq.xcode_retimer.xword_b0.b)={vdd*(1 - bit(start_word_b, 0))}
