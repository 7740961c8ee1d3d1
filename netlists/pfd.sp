* -----------------------------------------------------------------------------
* pfd.sp    tri-state PFD with trimmed sign sampler
* -----------------------------------------------------------------------------
.subckt pfd ref fb up upb dn dnb sign trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* -----------------------------------------------------------------------------
* Phase-frequency detector
* -----------------------------------------------------------------------------

* state flops, D tied high
xflop_up qup qupb ref vdd rstb vdd vss sg13g2_dfrbp_1
xflop_dn qdn qdnb fb  vdd rstb vdd vss sg13g2_dfrbp_1

* reset with delay chain
* Four inverters (31 ps each at this load, pumpdet tt) hold the reset back
* so that both pump switches are fully on before the flops clear. The kit
* flop adds about 200 ps clock to Q and 260 ps reset to Q of its own.
* At fan-out 4 the cells table gives inv_1 76 ps rise and 80 ps fall, nand2_1 103 and
* 110 ps, and dfrbp_1 224 and 203 ps clock to Q.
xreset_nand rst0 qup qdn vdd vss sg13g2_nand2_1
xreset_d1   rst1 rst0 vdd vss sg13g2_inv_1
xreset_d2   rst2 rst1 vdd vss sg13g2_inv_1
xreset_d3   rst3 rst2 vdd vss sg13g2_inv_1
xreset_d4   rstb rst3 vdd vss sg13g2_inv_1

* up outputs
* Q_N is one stage ahead of Q inside the flop. A pass gate on the Q_N path
* stands in for that stage, so up and upb cross together.
* On at VGS 1.2 V the tables give 352 uA/um (lv_nmos) and 173 uA/um (lv_pmos) at L 0.13 um.
xpass_up_n qupd vdd qupb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_up_p qupd vss qupb vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* inv_8 drivers, because the PMOS steering pair has twice the gate of the
* NMOS pair. The drivers set how long each source steers into out: with inv_2
* on both sides the pump put 2.5 fC a cycle more up than down at equal edges
* (9 ps of static phase error), with inv_4 1.4 fC, with inv_8 -0.6, -0.7 and
* +0.6 fC at tt, slow and fast (hand runs into a floating loop filter).
xdrive_up  up  qupd vdd vss sg13g2_inv_8
xdrive_upb upb qup  vdd vss sg13g2_inv_8

* down outputs
xpass_dn_n qdnd vdd qdnb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpass_dn_p qdnd vss qdnb vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* inv_2 drivers, 67 ps rise and 71 ps fall at fan-out 4 (cells table)
xdrive_dn  dn  qdnd vdd vss sg13g2_inv_2
xdrive_dnb dnb qdn  vdd vss sg13g2_inv_2

* -----------------------------------------------------------------------------
* Sign sampler
* -----------------------------------------------------------------------------

* input buffers, one trim node on each side
xbuf_ref1 ref_trim ref      vdd vss sg13g2_inv_2
xbuf_ref2 ref_s    ref_trim vdd vss sg13g2_inv_1
xbuf_fb1  fb_trim  fb       vdd vss sg13g2_inv_2
xbuf_fb2  fb_s     fb_trim  vdd vss sg13g2_inv_1

* trim decode
* Every bank gate has its own kit inverter, so both sides see the same gate
* drive. The MSB bank is switched in when trim5 is low, so the ref side
* carries trim+32 units against a fixed 32 units on the fb side.
xtrim4_inv trim4b trim4 vdd vss sg13g2_inv_1
xtrim3_inv trim3b trim3 vdd vss sg13g2_inv_1
xtrim2_inv trim2b trim2 vdd vss sg13g2_inv_1
xtrim1_inv trim1b trim1 vdd vss sg13g2_inv_1
xtrim0_inv trim0b trim0 vdd vss sg13g2_inv_1
xgate_r5 gate_r5 trim5  vdd vss sg13g2_inv_1
xgate_r4 gate_r4 trim4b vdd vss sg13g2_inv_1
xgate_r3 gate_r3 trim3b vdd vss sg13g2_inv_1
xgate_r2 gate_r2 trim2b vdd vss sg13g2_inv_1
xgate_r1 gate_r1 trim1b vdd vss sg13g2_inv_1
xgate_r0 gate_r0 trim0b vdd vss sg13g2_inv_1
xgate_fon  gate_f_on  vss vdd vss sg13g2_inv_1
xgate_foff gate_f_off vdd vdd vss sg13g2_inv_1

* ref trim bank
* Units are a gate cap (w=0.3u l=0.19u) from the buffer node, grounded by a
* switch at its far side. A switch on the near side was kicked off by the
* falling edge through its own gate capacitance.
* L 0.19 um is not in the swept tables. A unit holds 0.45 fF with its switch on (op, tt).
* Switches are on at VGS 1.2 V with 352 uA/um, vdsat 0.50 V at L 0.13 um (lv_nmos table).
xcap_r0 bank_r0 ref_trim bank_r0 vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap_r1 bank_r1 ref_trim bank_r1 vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=2  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap_r2 bank_r2 ref_trim bank_r2 vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=4  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap_r3 bank_r3 ref_trim bank_r3 vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=8  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap_r4 bank_r4 ref_trim bank_r4 vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap_r5 bank_r5 ref_trim bank_r5 vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_r0  bank_r0 gate_r0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_r1  bank_r1 gate_r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_r2  bank_r2 gate_r2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_r3  bank_r3 gate_r3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8  as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_r4  bank_r4 gate_r4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_r5  bank_r5 gate_r5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* fb half-range bank (32 units on, 31 off to match the ref side load)
xcap_fon  bank_f_on  fb_trim bank_f_on  vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap_foff bank_f_off fb_trim bank_f_off vss sg13_lv_nmos w=0.3u l=0.19u ng=1 m=31 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_fon   bank_f_on  gate_f_on  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsw_foff  bank_f_off gate_f_off vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=31 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* arbiter
xarb_ref grant_ref ref_s grant_fb  vdd vss sg13g2_nand2_1
xarb_fb  grant_fb  fb_s  grant_ref vdd vss sg13g2_nand2_1
xwon_ref ref_won grant_ref vdd vss sg13g2_inv_1
xwon_fb  fb_won  grant_fb  vdd vss sg13g2_inv_1

* capture window
* The sign latch follows the arbiter only while both inputs are high. Once
* either input falls the grant can pass to the other side, and the window
* closes (one gate) before that hand-over (three gates) reaches the latch.
* At fan-out 4 nand2_1 takes 103 ps rise and 110 ps fall (cells table). and2_1 is not
* in that table.
xwindow  window  ref_s fb_s vdd vss sg13g2_and2_1
xset     set_b   ref_won window vdd vss sg13g2_nand2_1
xclr     clr_b   fb_won  window vdd vss sg13g2_nand2_1

* sign latch and output buffer
xlatch_s sign_q set_b sign_qb vdd vss sg13g2_nand2_1
xlatch_c sign_qb clr_b sign_q vdd vss sg13g2_nand2_1
xsign_b1 sign_bn sign_q  vdd vss sg13g2_inv_1
xsign_b2 sign    sign_bn vdd vss sg13g2_inv_2

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

* wire load estimate
cw_up  up  vss 3f
cw_upb upb vss 3f
cw_dn  dn  vss 3f
cw_dnb dnb vss 3f
cw_rst rstb vss 2f
cw_rt  ref_trim vss 2f
cw_ft  fb_trim  vss 2f

.ends pfd
