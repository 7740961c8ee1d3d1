* -----------------------------------------------------------------------------
* mmd.sp    TSPC 8-15 multi-modulus divider, retimed output
* -----------------------------------------------------------------------------

.subckt mmd clk p2 p1 p0 out vdd vss

* clock buffer
* The six cell-1 flip-flops hold about 35 um of clock gate. The chain tapers
* by two a stage from the inv_2 pin, because inv_2 into inv_8 left ck1 high
* for 70% of the period at slow and 4.3 GHz, and stage 1 of cell 1 then had
* too little low time to charge.
Xbc1 clka clk  vdd vss sg13g2_inv_2
Xbc2 clkc clka vdd vss sg13g2_inv_4
Xbc3 clkb clkc vdd vss sg13g2_inv_8
Xbc4 ck1  clkb vdd vss sg13g2_inv_16

* ---- first 2/3 cell, input clock ------------------------------------------
* Every first stage is a NAND, so no pull-up has more than two PMOS in series.
* State x is low in A and high in B and C. The swallow flip-flop e is loaded
* only at the edge that leaves A, so x goes to C exactly when e is set in B.
* Sizes use the on current at VGS 1.2 V, L 0.13 um: nmos 352 uA/um, pmos
* 173 uA/um (lv tables). A 1.8 um PMOS pair in series matches 0.5 um NMOS.

* state x = nand(x, eb)
Xfx_p00     fx_u     x        vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ 1.8 um pair with the clock pmos, 0.9 um per level
Xfx_p01     fx_u     eb       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfx_pc      fx_a     ck1      fx_u     vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfx_n00     fx_d0    x        vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ 2-high stack, 0.5 um per level doubled
Xfx_n01     fx_a     eb       fx_d0    vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* A strong stage 2 and a 1.0 um stage-3 NMOS keep the dip of x small when x
* stays high into C, because the dip reaches ck2 through the inverters.
Xfx_p2      fx_b     ck1      vdd      vdd  sg13_lv_pmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xfx_n2a     fx_b     fx_a     fx_m     vss  sg13_lv_nmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
Xfx_n2c     fx_m     ck1      vss      vss  sg13_lv_nmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
Xfx_p3      x        fx_b     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ output drives xb, its own stage and the swallow inputs
Xfx_n3c     x        ck1      fx_k     vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfx_n3b     fx_k     fx_b     vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xxb xb x vdd vss sg13g2_inv_1

* lookahead g, set when cells 2 and 3 both enter A at the next ck2 edge
* The path from the ck1 edge that starts a cell-1 cycle through x, ck2, q1_2
* and u to fg_a takes close to two input periods at slow. Where it ends at
* the sampling ck1 edge, g is neither early nor late and the chain stops
* counting (F10), so the path is kept short and g's stages fast.
Xn3 nx3 q2b_3 p2 q1_3 vdd vss sg13g2_a21oi_1
Xq2n q1_2n q1_2 vdd vss sg13g2_inv_2 $ fan-out 2 into the nand2_2, 40 ps at slow
Xnu u q1_2n nx3 vdd vss sg13g2_nand2_2 $ drives 4.8 um of fg stage 1, 55 ps at slow
Xfg_p00     fg_u     u        vdd      vdd  sg13_lv_pmos w=4.00u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 $ 4.0 um pair, fg_a rises 62 ps after u falls at slow
Xfg_pc      fg_a     ck1      fg_u     vdd  sg13_lv_pmos w=4.00u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06
Xfg_n00     fg_a     u        vss      vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06 $ 280 uA against 350 uA of the pair (tables), so both edges of u are taken near the same instant
Xfg_p2      fg_b     ck1      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge, as in fe
Xfg_n2a     fg_b     fg_a     fg_m     vss  sg13_lv_nmos w=1.60u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06 $ 2-high stack, 0.8 um per level doubled
Xfg_n2c     fg_m     ck1      vss      vss  sg13_lv_nmos w=1.60u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06
Xfg_p3      g        fg_b     vdd      vdd  sg13_lv_pmos w=3.20u l=0.13u ng=1 as=1.09e-12 ad=1.09e-12 ps=7.08e-06 pd=7.08e-06 $ 3.2 um into 6.6 um of fe and fh gates, g rises within the high time
Xfg_n3c     g        ck1      fg_k     vss  sg13_lv_nmos w=1.30u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06
Xfg_n3b     fg_k     fg_b     vss      vss  sg13_lv_nmos w=1.30u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06

* swallow enable eb = nand(xb, g, p0), and hb for the unswallowed end
Xfe_p00     fe_u     p0       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfe_p01     fe_u     g        vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfe_p02     fe_u     xb       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfe_pc      fe_a     ck1      fe_u     vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfe_n00     fe_d0    p0       vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ 3-high stack, 0.5 um per level tripled
Xfe_n01     fe_d1    g        fe_d0    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfe_n02     fe_a     xb       fe_d1    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfe_p2      fe_b     ck1      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfe_n2a     fe_b     fe_a     fe_m     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfe_n2c     fe_m     ck1      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfe_p3      eb       fe_b     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ eb falls through n3c and n3b one stage after ck1, the swallow path
Xfe_n3c     eb       ck1      fe_k     vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xfe_n3b     fe_k     fe_b     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xp0b p0b p0 vdd vss sg13g2_inv_1
Xfh_p00     fh_u     p0b      vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfh_p01     fh_u     g        vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfh_p02     fh_u     xb       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfh_pc      fh_a     ck1      fh_u     vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfh_n00     fh_d0    p0b      vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ 3-high stack as in fe
Xfh_n01     fh_d1    g        fh_d0    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfh_n02     fh_a     xb       fh_d1    vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfh_p2      fh_b     ck1      vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfh_n2a     fh_b     fh_a     fh_m     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
Xfh_n2c     fh_m     ck1      vss      vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
Xfh_p3      hb       fh_b     vdd      vdd  sg13_lv_pmos w=1.60u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06
Xfh_n3c     hb       ck1      fh_k     vss  sg13_lv_nmos w=1.30u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06
Xfh_n3b     fh_k     fh_b     vss      vss  sg13_lv_nmos w=1.30u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06
Xei e eb vdd vss sg13g2_inv_1

* state C marker cb = not e, one period later
Xfc_p00     fc_u     e        vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfc_pc      fc_a     ck1      fc_u     vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfc_n00     fc_a     e        vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xfc_p2      fc_b     ck1      vdd      vdd  sg13_lv_pmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfc_n2a     fc_b     fc_a     fc_m     vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
Xfc_n2c     fc_m     ck1      vss      vss  sg13_lv_nmos w=0.80u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28e-06 pd=2.28e-06
Xfc_p3      cb       fc_b     vdd      vdd  sg13_lv_pmos w=1.60u l=0.13u ng=1 as=5.44e-13 ad=5.44e-13 ps=3.88e-06 pd=3.88e-06
Xfc_n3c     cb       ck1      fc_k     vss  sg13_lv_nmos w=1.30u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06
Xfc_n3b     fc_k     fc_b     vss      vss  sg13_lv_nmos w=1.30u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06

* end of the last cell-1 cycle: pulse = nand(hb, cb)
* The and2 gives the flip-flop one input. With hb and cb as a series pair,
* the stage-1 stack held different charge for 14 than for 13 and 15, and
* pulse rose 10 ps later for 13 and 15 at tt. The and2 has a full period
* less the hb and cb clock-to-output, and fp_a crosses mid supply 39 ps
* before the launching edge at slow and 4.3 GHz.
Xpd pd hb cb vdd vss sg13g2_and2_1
Xfp_p00     fp_u     pd       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ 1.8 um pair with the clock pmos, as in fc
Xfp_pc      fp_a     ck1      fp_u     vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfp_n00     fp_a     pd       vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xfp_p2      fp_b     ck1      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfp_n2a     fp_b     fp_a     fp_m     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfp_n2c     fp_m     ck1      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfp_p3      pulse    fp_b     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ full output stage, it launches out
Xfp_n3c     pulse    ck1      fp_k     vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xfp_n3b     fp_k     fp_b     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* cell-2 clock, rising as cell 1 enters A
* Fan-out 2 and 1.9 from xb to the 13.9 um of cell-2 clock gates, 220 ps
* from x to ck2 at slow against 233 ps with inv_1 into inv_2. x itself takes
* no more load, because an inv_2 at xb stopped the 4.3 GHz count at slow.
Xc2a ck2b xb vdd vss sg13g2_inv_2
Xc2b ck2 ck2b vdd vss sg13g2_inv_4

* ---- second 2/3 cell ------------------------------------------------------
* state a2 = not(q1_2 + q2b_2 p1 q1_3), p1 read in the first stage
Xf12_p00    f12_u0   q1_2     vdd      vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06 $ 3-high stack, 0.9 um per level
Xf12_p10    f12_u1   q2b_2    f12_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_p11    f12_u1   p1       f12_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_p12    f12_u1   q1_3     f12_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_pc     f12_a    ck2      f12_u1   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_n00    f12_a    q1_2     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf12_n10    f12_d10  q1_3     vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ 3-high stack, 0.5 um per level tripled
Xf12_n11    f12_d11  q2b_2    f12_d10  vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xf12_n12    f12_a    p1       f12_d11  vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xf12_p2     f12_b    ck2      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf12_n2a    f12_b    f12_a    f12_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf12_n2c    f12_m    ck2      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf12_p3     q1_2     f12_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
Xf12_n3c    q1_2     ck2      f12_k    vss  sg13_lv_nmos w=3.00u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06 $ q1_2 falls on the lookahead path, 3.0 um stack
Xf12_n3b    f12_k    f12_b    vss      vss  sg13_lv_nmos w=3.00u l=0.13u ng=1 as=1.02e-12 ad=1.02e-12 ps=6.68e-06 pd=6.68e-06

* swallow state, q2b_2 = nand(q1_2b, q1_3, q2b_2, p1)
Xf22_p00    f22_u    ck3b     vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf22_p01    f22_u    q1_3     vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf22_p02    f22_u    q2b_2    vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf22_p03    f22_u    p1       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf22_pc     f22_a    ck2      f22_u    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf22_n00    f22_d0   ck3b     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 $ 4-high stack, 0.5 um per level times four
Xf22_n01    f22_d1   q1_3     f22_d0   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf22_n02    f22_d2   q2b_2    f22_d1   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf22_n03    f22_a    p1       f22_d2   vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf22_p2     f22_b    ck2      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xf22_n2a    f22_b    f22_a    f22_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf22_n2c    f22_m    ck2      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf22_p3     q2b_2    f22_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
Xf22_n3c    q2b_2    ck2      f22_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf22_n3b    f22_k    f22_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* cell-3 clock
Xb2a ck3b q1_2 vdd vss sg13g2_inv_1
Xb2b ck3 ck3b vdd vss sg13g2_inv_1

* ---- third 2/3 cell --------------------------------------------------------
* state a3 = not(q1_3 + q2b_3 p2)
Xf13_p00    f13_u0   q1_3     vdd      vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06 $ 3-high stack, 0.9 um per level
Xf13_p10    f13_u1   q2b_3    f13_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf13_p11    f13_u1   p2       f13_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf13_pc     f13_a    ck3      f13_u1   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf13_n00    f13_a    q1_3     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf13_n10    f13_a    q2b_3    f13_d10  vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 $ 2-high stack, 0.5 um per level doubled
Xf13_n11    f13_d10  p2       vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xf13_p2     f13_b    ck3      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf13_n2a    f13_b    f13_a    f13_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf13_n2c    f13_m    ck3      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf13_p3     q1_3     f13_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
Xf13_n3c    q1_3     ck3      f13_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf13_n3b    f13_k    f13_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* swallow state, q2b_3 = nand(q1_3b, q2b_3, p2)
Xi3q1 q1_3b q1_3 vdd vss sg13g2_inv_1
Xf23_p00    f23_u    q1_3b    vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf23_p01    f23_u    q2b_3    vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf23_p02    f23_u    p2       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf23_pc     f23_a    ck3      f23_u    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xf23_n00    f23_d0   q1_3b    vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ 3-high stack, 0.5 um per level tripled
Xf23_n01    f23_d1   q2b_3    f23_d0   vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xf23_n02    f23_a    p2       f23_d1   vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xf23_p2     f23_b    ck3      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xf23_n2a    f23_b    f23_a    f23_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf23_n2c    f23_m    ck3      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf23_p3     q2b_3    f23_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06
Xf23_n3c    q2b_3    ck3      f23_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf23_n3b    f23_k    f23_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xi3q2 q2_3 q2b_3 vdd vss sg13g2_inv_1

* ---- output latch ----------------------------------------------------------
Xr rstb q1_3 q2_3 q1_2 vdd vss sg13g2_or3_1
Xpi pulseb pulse vdd vss sg13g2_inv_1
Xl1 hold pulseb holdb vdd vss sg13g2_nand2_1
Xl2 holdb hold rstb vdd vss sg13g2_nand2_1
Xo1 outb hold vdd vss sg13g2_inv_1
Xo2 out outb vdd vss sg13g2_inv_4

* wire load estimates
Cw_ck1    ck1    vss 4f
Cw_x      x      vss 2f
Cw_ck2    ck2    vss 2f
Cw_ck3    ck3    vss 2f
Cw_pulse  pulse  vss 1f
Cw_out    out    vss 3f

* start state
* The dynamic nodes float in DC, so the operating point fails or lands
* between the rails. The chain starts with every cell in A and out low, which
* it leaves on its own. The clock must be high at time zero.
.ic v(x)=0 v(fx_a)=0 v(fx_b)=1.2 v(xb)=1.2
.ic v(eb)=1.2 v(fe_a)=1.2 v(fe_b)=0 v(hb)=1.2 v(fh_a)=1.2 v(fh_b)=0
.ic v(g)=0 v(fg_a)=0 v(fg_b)=1.2 v(cb)=1.2 v(fc_a)=1.2 v(fc_b)=0
.ic v(pulse)=0 v(fp_a)=0 v(fp_b)=1.2 v(hold)=0 v(holdb)=1.2
.ic v(q1_2)=1.2 v(f12_a)=1.2 v(f12_b)=0 v(q2b_2)=1.2 v(f22_a)=1.2 v(f22_b)=0
.ic v(q1_3)=1.2 v(f13_a)=1.2 v(f13_b)=0 v(q2b_3)=1.2 v(f23_a)=1.2 v(f23_b)=0

.ends mmd
