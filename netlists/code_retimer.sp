* -----------------------------------------------------------------------------
* code_retimer.sp    word select and capture for divider and DTC
* -----------------------------------------------------------------------------

.subckt code_retimer ref div dtcout
+ words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic p2 p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss

* ------------------------------------------------------------------ clock inputs
* One small inverter on each input keeps the load on the mmd, DTC and
* reference buffer low. ref_n and refc rise on reference falling edges.
* The toggle takes ref_n straight from the input inverter, because every
* picosecond of clk_logic delay comes off the word A setup margin.
* FO4 at tt (cells.csv): inv_1 76/80 ps, inv_2 67/71 ps, inv_4 64/67 ps rise/fall
xref_in   ref_n   ref     vdd vss sg13g2_inv_1
xref_buf  ref_p   ref_n   vdd vss sg13g2_inv_2
xref_clk  refc    ref_p   vdd vss sg13g2_inv_2
xdiv_in   div_n   div     vdd vss sg13g2_inv_1
xdiv_clk  divc    div_n   vdd vss sg13g2_inv_4
xdtc_in   dtc_n   dtcout  vdd vss sg13g2_inv_1
xdtc_clk  dtcc    dtc_n   vdd vss sg13g2_inv_4
xtie      one             vdd vss sg13g2_tiehi

* ------------------------------------------------------------------ logic clock
* Reset-free toggle on reference falling edges. Its start phase is set by
* the level above (the testbench forces it with .ic).
* Q_N is two stages ahead of Q inside the flop, so both drivers invert Q_N.
* dfrbp_1 clock to Q is 224/203 ps rise/fall at FO4 (cells.csv), inv_4 adds 64/67 ps
xtoggle   toggle toggle_n ref_n toggle_n one vdd vss sg13g2_dfrbp_1
xclk_out  clk_logic toggle_n vdd vss sg13g2_inv_4
xsel_buf  select    toggle_n vdd vss sg13g2_inv_4

* ------------------------------------------------------------------ word select
* clk_logic changes about 2 ns away from every divider edge in lock, so it
* selects the word directly, for the divider and the DTC edge alike.
* mux2_1 132/147 ps rise/fall at FO4 (cells.csv), small against the 2 ns window
xmux_mod1 mod1 words11 words23 select vdd vss sg13g2_mux2_1
xmux_mod0 mod0 words10 words22 select vdd vss sg13g2_mux2_1
xmux_code9 next9 words9 words21 select vdd vss sg13g2_mux2_1
xmux_code8 next8 words8 words20 select vdd vss sg13g2_mux2_1
xmux_code7 next7 words7 words19 select vdd vss sg13g2_mux2_1
xmux_code6 next6 words6 words18 select vdd vss sg13g2_mux2_1
xmux_code5 next5 words5 words17 select vdd vss sg13g2_mux2_1
xmux_code4 next4 words4 words16 select vdd vss sg13g2_mux2_1
xmux_code3 next3 words3 words15 select vdd vss sg13g2_mux2_1
xmux_code2 next2 words2 words14 select vdd vss sg13g2_mux2_1
xmux_code1 next1 words1 words13 select vdd vss sg13g2_mux2_1
xmux_code0 next0 words0 words12 select vdd vss sg13g2_mux2_1

* ------------------------------------------------------------------ modulus register
* ratio - 8 = mod + 5, so p2 = 1, p1 = mod1 or mod0, p0 = not mod0
xp1_logic p1_next mod1 mod0 vdd vss sg13g2_or2_1
xp0_logic p0_next mod0      vdd vss sg13g2_inv_1
xp2_tie   p2                vdd vss sg13g2_tiehi
* p1 and p0 change 203 to 224 ps after divc, dfrbp_1 clock to Q at FO4 (cells.csv)
xp1_reg   p1 p1_q_n divc p1_next one vdd vss sg13g2_dfrbp_1
xp0_reg   p0 p0_q_n divc p0_next one vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ DTC code register
* dtcout comes 0.1 ns or more after div, so this path has more setup time
* than the modulus path, which sets the margin.
* dtcc trails dtcout by inv_1 and inv_4 (80 + 64 ps at FO4, cells.csv)
xcode9_reg code9 code9_q_n dtcc next9 one vdd vss sg13g2_dfrbp_1
xcode8_reg code8 code8_q_n dtcc next8 one vdd vss sg13g2_dfrbp_1
xcode7_reg code7 code7_q_n dtcc next7 one vdd vss sg13g2_dfrbp_1
xcode6_reg code6 code6_q_n dtcc next6 one vdd vss sg13g2_dfrbp_1
xcode5_reg code5 code5_q_n dtcc next5 one vdd vss sg13g2_dfrbp_1
xcode4_reg code4 code4_q_n dtcc next4 one vdd vss sg13g2_dfrbp_1
xcode3_reg code3 code3_q_n dtcc next3 one vdd vss sg13g2_dfrbp_1
xcode2_reg code2 code2_q_n dtcc next2 one vdd vss sg13g2_dfrbp_1
xcode1_reg code1 code1_q_n dtcc next1 one vdd vss sg13g2_dfrbp_1
xcode0_reg code0 code0_q_n dtcc next0 one vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ Gray count
* 000 001 011 010 110 111 101 100: even parity flips bit 0, odd parity
* flips the bit left of the lowest one.
xg_x21    gray21   gray2  gray1    vdd vss sg13g2_xor2_1
xg_par    parity   gray21 gray0    vdd vss sg13g2_xor2_1
xg_next0  gray0_next gray0 parity  vdd vss sg13g2_xnor2_1
xg_flip1  flip1    parity gray0    vdd vss sg13g2_and2_1
xg_flip2  flip2    gray0  parity   vdd vss sg13g2_nor2b_1
xg_next1  gray1_next gray1 flip1   vdd vss sg13g2_xor2_1
xg_next2  gray2_next gray2 flip2   vdd vss sg13g2_xor2_1
xgray0_reg gray0 gray0_q_n divc gray0_next one vdd vss sg13g2_dfrbp_1
xgray1_reg gray1 gray1_q_n divc gray1_next one vdd vss sg13g2_dfrbp_1
xgray2_reg gray2 gray2_q_n divc gray2_next one vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ sign capture
* Every reference falling edge shifts the sign in. The output pair loads
* only where clk_logic falls, half a logic period away from the logic's
* own sampling edge. select is still at its old level when refc rises.
* refc trails ref_n by two inv_2 (71 + 67 ps), select by a dfrbp_1 and an inv_4 (cells.csv)
xsign_latest sign_latest sign_latest_n refc sign        one vdd vss sg13g2_dfrbp_1
xsign_prev   sign_prev   sign_prev_n   refc sign_latest one vdd vss sg13g2_dfrbp_1
xmux_signs1  signs1_next signs1 sign_latest select vdd vss sg13g2_mux2_1
xmux_signs0  signs0_next signs0 sign_prev   select vdd vss sg13g2_mux2_1
xsigns1_reg  signs1 signs1_q_n refc signs1_next one vdd vss sg13g2_dfrbp_1
xsigns0_reg  signs0 signs0_q_n refc signs0_next one vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ reference loss
* Each reference edge, rising or falling, clears the chain with a short
* pulse, so a reference stuck at either level is caught. Four divider
* edges with no reference edge shift the 1 through to ref_lost.
* Two sd3 delay cells give a 0.67 ns pulse (tt). A single sd1 cell (0.1 ns)
* was too short to reach the reset threshold of the flip-flops.
* dlygate4sd3_1 has no entry in cells.csv, so the pulse width comes from the bench at tt.
xloss_dly1  ref_mid    ref_p   vdd vss sg13g2_dlygate4sd3_1
xloss_dly2  ref_late   ref_mid vdd vss sg13g2_dlygate4sd3_1
xloss_pulse loss_clear_n ref_p ref_late vdd vss sg13g2_xnor2_1
xloss1 loss1    loss1_n divc one   loss_clear_n vdd vss sg13g2_dfrbp_1
xloss2 loss2    loss2_n divc loss1 loss_clear_n vdd vss sg13g2_dfrbp_1
xloss3 loss3    loss3_n divc loss2 loss_clear_n vdd vss sg13g2_dfrbp_1
xloss4 ref_lost loss4_n divc loss3 loss_clear_n vdd vss sg13g2_dfrbp_1

* ------------------------------------------------------------------ wiring
* wire load estimate
cw_refc refc vss 6f
* wire load estimate
cw_divc divc vss 10f
* wire load estimate
cw_dtcc dtcc vss 10f
* wire load estimate
cw_select select vss 12f

.ends code_retimer
