Co-simulation check of the loop logic wrapper

* -----------------------------------------------------------------------------
* cosim_check.sp    d_cosim smoke test of loop_logic
* -----------------------------------------------------------------------------

.param vdd=1.2
vdd vdd 0 {vdd}

* -----------------------------------------------------------------------------
* Clock and reset
* -----------------------------------------------------------------------------

vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
rclk clk_src clk_logic 100
vrst rst_src 0 pwl(0 0 20n 0 20.05n {vdd})
rrst rst_src reset_n 100

.model clock_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
aclk [reset_n clk_logic] [reset_n_d clk_logic_d] clock_in

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------

.model loop_logic d_cosim simulation="ivlng" delay=0.8n
+ sim_args=["build/rtl/loop_logic.vvp" "+freq_word=937165" "+gain_word=200000"]
alogic [reset_n_d clk_logic_d]
+ [w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12
+  w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] loop_logic

.model word_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p
awords [w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12
+       w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0]
+      [words23 words22 words21 words20 words19 words18 words17 words16
+       words15 words14 words13 words12 words11 words10 words9 words8
+       words7 words6 words5 words4 words3 words2 words1 words0] word_out

* -----------------------------------------------------------------------------
* Word decode
* -----------------------------------------------------------------------------

bword_a word_a 0 v = (v(words23) > 0.6) * 2048 + (v(words22) > 0.6) * 1024
+ + (v(words21) > 0.6) * 512 + (v(words20) > 0.6) * 256 + (v(words19) > 0.6) * 128
+ + (v(words18) > 0.6) * 64  + (v(words17) > 0.6) * 32  + (v(words16) > 0.6) * 16
+ + (v(words15) > 0.6) * 8   + (v(words14) > 0.6) * 4   + (v(words13) > 0.6) * 2
+ + (v(words12) > 0.6)
bword_b word_b 0 v = (v(words11) > 0.6) * 2048 + (v(words10) > 0.6) * 1024
+ + (v(words9) > 0.6) * 512 + (v(words8) > 0.6) * 256 + (v(words7) > 0.6) * 128
+ + (v(words6) > 0.6) * 64  + (v(words5) > 0.6) * 32  + (v(words4) > 0.6) * 16
+ + (v(words3) > 0.6) * 8   + (v(words2) > 0.6) * 4   + (v(words1) > 0.6) * 2
+ + (v(words0) > 0.6)

.control
set num_threads=1
tran 10p 60n
meas tran word_delay trig v(clk_logic) val=0.6 rise=6 targ v(words21) val=0.6 rise=1
let sample = 1n
while sample < 60n
  meas tran word_a_at find v(word_a) at=$&sample
  meas tran word_b_at find v(word_b) at=$&sample
  echo "t $&sample word_a $&word_a_at word_b $&word_b_at"
  let sample = sample + 4n
end
.endc

.end
