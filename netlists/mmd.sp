* -----------------------------------------------------------------------------
* mmd.sp    TSPC 8-15 multi-modulus divider, retimed output
* -----------------------------------------------------------------------------

.subckt mmd clk p2 p1 p0 out vdd vss

* clock buffer
Xbc1 clkb clk vdd vss sg13g2_inv_2
Xbc2 ck1 clkb vdd vss sg13g2_inv_4

* ---- first 2/3 cell, input clock ------------------------------------------
Xs1i sw1 sw1b vdd vss sg13g2_inv_2
* state a1 (first output phase)
* The dynamic flops have no bias point. Sizes follow the on current at VGS 1.2 V, L 0.13 um.
* pmos 173 uA/um against nmos 352 uA/um (lv tables), hence pull-ups near twice the width
Xf11_p00    f11_u0   q1_1     vdd      vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06 $ 3-high stack, 0.9 um per level
Xf11_p10    f11_u1   q2b_1    f11_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf11_p11    f11_u1   sw1      f11_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf11_pc     f11_a    ck1      f11_u1   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
* single pull-down 0.5 um at 352 uA/um (lv_nmos table), series pairs doubled to 1.0 um
Xf11_n00    f11_a    q1_1     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf11_n10    f11_a    q2b_1    f11_d10  vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xf11_n11    f11_d10  sw1      vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
* precharge 1.5 um at 173 uA/um (lv_pmos table) against the 1.2 um series pair below
Xf11_p2     f11_b    ck1      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf11_n2a    f11_b    f11_a    f11_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
* clock foot on at 1.74 mS (op at tt, clock high), vdsat 0.50 V at VGS 1.2 V (lv_nmos table)
Xf11_n2c    f11_m    ck1      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
* output stage 2.4 um pmos at 173 uA/um, 2.0 um nmos pair at 352 uA/um (lv tables)
Xf11_p3     q1_1     f11_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xf11_n3c    q1_1     ck1      f11_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf11_n3b    f11_k    f11_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* swallow state c1
* 3.6 um keeps 0.9 um per level of the 173 uA/um pmos (lv_pmos table) in the deeper stack
Xf21_p00    f21_u0   q1_1     vdd      vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 $ 4-high stack, 0.9 um per level
Xf21_p10    f21_u1   q2_1     f21_u0   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf21_p20    f21_u2   sw1b     f21_u1   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf21_pc     f21_a    ck1      f21_u2   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf21_n00    f21_a    q1_1     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf21_n10    f21_a    q2_1     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf21_n20    f21_a    sw1b     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf21_p2     f21_b    ck1      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf21_n2a    f21_b    f21_a    f21_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf21_n2c    f21_m    ck1      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf21_p3     q2_1     f21_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xf21_n3c    q2_1     ck1      f21_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf21_n3b    f21_k    f21_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xi1q2 q2b_1 q2_1 vdd vss sg13g2_inv_1
* end-of-cycle pulse: p' = not(q1 + q2b*sw + m1b)
Xfp_p00     fp_u0    q1_1     vdd      vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 $ 4-high stack, 0.9 um per level
Xfp_p10     fp_u1    m1b      fp_u0    vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xfp_p20     fp_u2    q2b_1    fp_u1    vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xfp_p21     fp_u2    sw1      fp_u1    vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xfp_pc      fp_a     ck1      fp_u2    vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xfp_n00     fp_a     q1_1     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xfp_n10     fp_a     m1b      vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xfp_n20     fp_a     q2b_1    fp_d20   vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfp_n21     fp_d20   sw1      vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfp_p2      fp_b     ck1      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xfp_n2a     fp_b     fp_a     fp_m     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfp_n2c     fp_m     ck1      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfp_p3      pulse    fp_b     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xfp_n3c     pulse    ck1      fp_k     vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xfp_n3b     fp_k     fp_b     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06

* ---- second 2/3 cell ------------------------------------------------------
Xs2n sw2b p1 q1_3 vdd vss sg13g2_nand2_1
Xs2i sw2 sw2b vdd vss sg13g2_inv_1
Xb1a ck2b q1_1 vdd vss sg13g2_inv_1
Xb1b ck2 ck2b vdd vss sg13g2_inv_2
* state a2 (first output phase)
Xf12_p00    f12_u0   q1_2     vdd      vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06 $ 3-high stack, 0.9 um per level
Xf12_p10    f12_u1   q2b_2    f12_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_p11    f12_u1   sw2      f12_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_pc     f12_a    ck2      f12_u1   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf12_n00    f12_a    q1_2     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf12_n10    f12_a    q2b_2    f12_d10  vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xf12_n11    f12_d10  sw2      vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xf12_p2     f12_b    ck2      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf12_n2a    f12_b    f12_a    f12_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf12_n2c    f12_m    ck2      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf12_p3     q1_2     f12_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xf12_n3c    q1_2     ck2      f12_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf12_n3b    f12_k    f12_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* swallow state c2
Xf22_p00    f22_u0   q1_2     vdd      vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 $ 4-high stack, 0.9 um per level
Xf22_p10    f22_u1   q2_2     f22_u0   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf22_p20    f22_u2   sw2b     f22_u1   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf22_pc     f22_a    ck2      f22_u2   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf22_n00    f22_a    q1_2     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf22_n10    f22_a    q2_2     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf22_n20    f22_a    sw2b     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf22_p2     f22_b    ck2      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf22_n2a    f22_b    f22_a    f22_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf22_n2c    f22_m    ck2      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf22_p3     q2_2     f22_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xf22_n3c    q2_2     ck2      f22_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf22_n3b    f22_k    f22_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xi2q2 q2b_2 q2_2 vdd vss sg13g2_inv_1
* modulus window for the first cell, registered so it cannot glitch
Xn2 nx2 q2b_2 sw2 q1_2 vdd vss sg13g2_a21oi_1
Xn3 nx3 q2b_3 p2 q1_3 vdd vss sg13g2_a21oi_1
Xfm_p00     fm_u0    nx2      vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ 2-high stack, 0.9 um per level
Xfm_p01     fm_u0    nx3      vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfm_pc      fm_a     ck2      fm_u0    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfm_n00     fm_a     nx2      fm_d00   vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfm_n01     fm_d00   nx3      vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xfm_p2      fm_b     ck2      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xfm_n2a     fm_b     fm_a     fm_m     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfm_n2c     fm_m     ck2      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfm_p3      m1b      fm_b     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xfm_n3c     m1b      ck2      fm_k     vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xfm_n3b     fm_k     fm_b     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* first-cell swallow enable, p0 merged to save two gates in the 2T path
Xfs_p00     fs_u0    nx2      vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06 $ 2-high stack, 0.9 um per level
Xfs_p01     fs_u0    nx3      vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfs_p02     fs_u0    p0       vdd      vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
Xfs_pc      fs_a     ck2      fs_u0    vdd  sg13_lv_pmos w=1.80u l=0.13u ng=1 as=6.12e-13 ad=6.12e-13 ps=4.28e-06 pd=4.28e-06
* 3-high nmos stack widened to 1.5 um per level at 352 uA/um (lv_nmos table)
Xfs_n00     fs_a     nx2      fs_d00   vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfs_n01     fs_d00   nx3      fs_d01   vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfs_n02     fs_d01   p0       vss      vss  sg13_lv_nmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06
Xfs_p2      fs_b     ck2      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xfs_n2a     fs_b     fs_a     fs_m     vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfs_n2c     fs_m     ck2      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xfs_p3      sw1b     fs_b     vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xfs_n3c     sw1b     ck2      fs_k     vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xfs_n3b     fs_k     fs_b     vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xm1 m1 m1b vdd vss sg13g2_inv_1
Xb2a ck3b q1_2 vdd vss sg13g2_inv_1
Xb2b ck3 ck3b vdd vss sg13g2_inv_1

* ---- third 2/3 cell, modulus input tied high -------------------------------
Xs3i sw3b p2 vdd vss sg13g2_inv_1
* state a3 (first output phase)
Xf13_p00    f13_u0   q1_3     vdd      vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06 $ 3-high stack, 0.9 um per level
Xf13_p10    f13_u1   q2b_3    f13_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf13_p11    f13_u1   p2       f13_u0   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf13_pc     f13_a    ck3      f13_u1   vdd  sg13_lv_pmos w=2.70u l=0.13u ng=1 as=9.18e-13 ad=9.18e-13 ps=6.08e-06 pd=6.08e-06
Xf13_n00    f13_a    q1_3     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf13_n10    f13_a    q2b_3    f13_d10  vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xf13_n11    f13_d10  p2       vss      vss  sg13_lv_nmos w=1.00u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06
Xf13_p2     f13_b    ck3      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf13_n2a    f13_b    f13_a    f13_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf13_n2c    f13_m    ck3      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf13_p3     q1_3     f13_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xf13_n3c    q1_3     ck3      f13_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf13_n3b    f13_k    f13_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
* swallow state c3
Xf23_p00    f23_u0   q1_3     vdd      vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06 $ 4-high stack, 0.9 um per level
Xf23_p10    f23_u1   q2_3     f23_u0   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf23_p20    f23_u2   sw3b     f23_u1   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf23_pc     f23_a    ck3      f23_u2   vdd  sg13_lv_pmos w=3.60u l=0.13u ng=1 as=1.224e-12 ad=1.224e-12 ps=7.88e-06 pd=7.88e-06
Xf23_n00    f23_a    q1_3     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf23_n10    f23_a    q2_3     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf23_n20    f23_a    sw3b     vss      vss  sg13_lv_nmos w=0.50u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06
Xf23_p2     f23_b    ck3      vdd      vdd  sg13_lv_pmos w=1.50u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68e-06 pd=3.68e-06 $ precharge
Xf23_n2a    f23_b    f23_a    f23_m    vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf23_n2c    f23_m    ck3      vss      vss  sg13_lv_nmos w=1.20u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xf23_p3     q2_3     f23_b    vdd      vdd  sg13_lv_pmos w=2.40u l=0.13u ng=1 as=8.16e-13 ad=8.16e-13 ps=5.48e-06 pd=5.48e-06 $ clock to q1_1 120 ps, cell run at tt
Xf23_n3c    q2_3     ck3      f23_k    vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xf23_n3b    f23_k    f23_b    vss      vss  sg13_lv_nmos w=2.00u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06
Xi3q2 q2b_3 q2_3 vdd vss sg13g2_inv_1

* ---- output latch ----------------------------------------------------------
Xr rstb q1_3 q2_3 q1_2 vdd vss sg13g2_or3_1
Xpi pulseb pulse vdd vss sg13g2_inv_1
Xl1 hold pulseb holdb vdd vss sg13g2_nand2_1
Xl2 holdb hold rstb vdd vss sg13g2_nand2_1
Xo1 outb hold vdd vss sg13g2_inv_1
Xo2 out outb vdd vss sg13g2_inv_4

* wire load estimates
Cw_ck1    ck1    vss 3f
Cw_q1_1   q1_1   vss 2f
Cw_ck2    ck2    vss 2f
Cw_ck3    ck3    vss 2f
Cw_pulse  pulse  vss 1f
Cw_out    out    vss 3f

.ends mmd
