* -----------------------------------------------------------------------------
* dtc.sp    10-bit switched-capacitor digital-to-time converter
* -----------------------------------------------------------------------------

.subckt dtc in code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bypass out vdd vss

* input buffer
Xbi1   inb    in     vdd vss sg13g2_inv_1
Xbi2   inbb   inb    vdd vss sg13g2_inv_2
Xbi3   drv    inbb   vdd vss sg13g2_inv_4

* charging inverter, ramp node
* on at 5.7 mS (op at tt), 352 uA/um at VGS 1.2 V, VDS 0.6 V (lv_nmos table)
Xmnc      ramp   drv    vss    vss  sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06 $ resets 2 pF within the 2.9 ns low phase
* on at 7.0 mS (op at tt), 173 uA/um, vdsat 0.62 V, fT 39 GHz at VGS 1.2 V (lv_pmos table)
Xmpc      ramp   drv    vdd    vdd  sg13_lv_pmos w=14u l=0.13u ng=4 as=3.71e-12 ad=2.66e-12 ps=2.312e-05 pd=1.552e-05 $ 173 uA/um at 0.6 V (lv_pmos L=0.13u), range set for 292 ps at fast

* binary capacitor bank
Xc0     ramp   bot0   cap_cmim w=1.14u l=1.14u $ unit 1.14 um square, Mim.a minimum width
* Switches give 1.45 mS/um on (op at tt, VGS 1.2 V) from bit 3 up, 1.37 mS/um at bits 1 and 2
* Bit 0 at minimum width gives 345 uS, 0.84 of bit 1 rather than half (op at tt).
Xms0      bot0   sw0    vss    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 $ 0.15 um per unit, minimum width
Xc1     ramp   bot1   cap_cmim w=1.14u l=2.28u
Xms1      bot1   sw1    vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06
Xc2     ramp   bot2   cap_cmim w=2.28u l=2.28u
Xms2      bot2   sw2    vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06
Xc3     ramp   bot3   cap_cmim w=2.28u l=4.56u
Xms3      bot3   sw3    vss    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08e-06 pd=3.08e-06
Xc4     ramp   bot4   cap_cmim w=4.56u l=4.56u
Xms4      bot4   sw4    vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=8.16e-13 ad=4.56e-13 ps=6.16e-06 pd=3.16e-06
Xc5     ramp   bot5   cap_cmim w=4.56u l=9.12u
Xms5      bot5   sw5    vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272e-12 ad=9.12e-13 ps=9.32e-06 pd=6.32e-06
Xc6     ramp   bot6   cap_cmim w=9.12u l=9.12u
Xms6      bot6   sw6    vss    vss  sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.184e-12 ad=1.824e-12 ps=1.564e-05 pd=1.264e-05
Xc7     ramp   bot7   cap_cmim w=9.12u l=18.24u
Xms7      bot7   sw7    vss    vss  sg13_lv_nmos w=19.2u l=0.13u ng=16 as=4.008e-12 ad=3.648e-12 ps=2.828e-05 pd=2.528e-05
Xc8     ramp   bot8   cap_cmim w=18.24u l=18.24u
Xms8      bot8   sw8    vss    vss  sg13_lv_nmos w=38.4u l=0.13u ng=32 as=7.656e-12 ad=7.296e-12 ps=5.356e-05 pd=5.056e-05
Xc9     ramp   bot9   cap_cmim w=18.24u l=36.48u
Xms9      bot9   sw9    vss    vss  sg13_lv_nmos w=76.8u l=0.13u ng=64 as=1.495e-11 ad=1.459e-11 ps=0.0001041 pd=0.0001011


* code buffers
Xcb0a  cb0    code0  vdd vss sg13g2_inv_1
Xcb0b  sw0    cb0    vdd vss sg13g2_inv_1
Xcb1a  cb1    code1  vdd vss sg13g2_inv_1
Xcb1b  sw1    cb1    vdd vss sg13g2_inv_1
Xcb2a  cb2    code2  vdd vss sg13g2_inv_1
Xcb2b  sw2    cb2    vdd vss sg13g2_inv_1
Xcb3a  cb3    code3  vdd vss sg13g2_inv_1
Xcb3b  sw3    cb3    vdd vss sg13g2_inv_1
Xcb4a  cb4    code4  vdd vss sg13g2_inv_1
Xcb4b  sw4    cb4    vdd vss sg13g2_inv_1
Xcb5a  cb5    code5  vdd vss sg13g2_inv_1
Xcb5b  sw5    cb5    vdd vss sg13g2_inv_1
Xcb6a  cb6    code6  vdd vss sg13g2_inv_1
Xcb6b  sw6    cb6    vdd vss sg13g2_inv_2
Xcb7a  cb7    code7  vdd vss sg13g2_inv_1
Xcb7b  sw7    cb7    vdd vss sg13g2_inv_2
Xcb8a  cb8    code8  vdd vss sg13g2_inv_1
Xcb8b  sw8    cb8    vdd vss sg13g2_inv_4
Xcb9a  cb9    code9  vdd vss sg13g2_inv_1
Xcb9b  sw9    cb9    vdd vss sg13g2_inv_4

* threshold stage and bypass select
Xth    rampb  ramp   vdd vss sg13g2_inv_4
Xsel   mx     rampb  inb    bypass vdd vss sg13g2_mux2_1
* Three stages after the mux, so fb rises in about 30 ps like ref. With one
* inv_4 fb rose in 48 ps against 27 ps for ref, and the slower edge reaches
* the detector's flop later at the same half-supply crossing, which held the
* loop 6 ps off (hand runs of pump and detector into the loop filter).
Xo1    mxb    mx     vdd vss sg13g2_inv_2
Xo2    mxbb   mxb    vdd vss sg13g2_inv_4
Xo3    out    mxbb   vdd vss sg13g2_inv_8

* wire load estimates
Cw_ramp ramp  vss 10f
Cw_out  out   vss 3f

.ends dtc
