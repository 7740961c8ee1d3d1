* -----------------------------------------------------------------------------
* charge_pump.sp    replica-biased charge pump with dump buffer
* -----------------------------------------------------------------------------
.subckt charge_pump up upb dn dnb out preset icp2 icp1 icp0 vdd vss

* -----------------------------------------------------------------------------
* Supply-fraction reference
* -----------------------------------------------------------------------------

* divider, 9/19 of vdd (rppd unit w=1u l=11.4u, 3.0 kOhm at tt)
* The tap is both the reference voltage and the preset level.
xdiv_t1  vdd   div1  vss rppd w=1u l=11.4u b=0
xdiv_t2  div1  div2  vss rppd w=1u l=11.4u b=0
xdiv_t3  div2  div3  vss rppd w=1u l=11.4u b=0
xdiv_t4  div3  div4  vss rppd w=1u l=11.4u b=0
xdiv_t5  div4  div5  vss rppd w=1u l=11.4u b=0
xdiv_t6  div5  div6  vss rppd w=1u l=11.4u b=0
xdiv_t7  div6  div7  vss rppd w=1u l=11.4u b=0
xdiv_t8  div7  div8  vss rppd w=1u l=11.4u b=0
xdiv_t9  div8  div9  vss rppd w=1u l=11.4u b=0
xdiv_t10 div9  tap   vss rppd w=1u l=11.4u b=0
xdiv_b1  tap   div11 vss rppd w=1u l=11.4u b=0
xdiv_b2  div11 div12 vss rppd w=1u l=11.4u b=0
xdiv_b3  div12 div13 vss rppd w=1u l=11.4u b=0
xdiv_b4  div13 div14 vss rppd w=1u l=11.4u b=0
xdiv_b5  div14 div15 vss rppd w=1u l=11.4u b=0
xdiv_b6  div15 div16 vss rppd w=1u l=11.4u b=0
xdiv_b7  div16 div17 vss rppd w=1u l=11.4u b=0
xdiv_b8  div17 div18 vss rppd w=1u l=11.4u b=0
xdiv_b9  div18 vss   vss rppd w=1u l=11.4u b=0
xtap_cap tap vss cap_cmim w=30u l=30u

* reference resistor, four units in series as R1 of the loop filter
* Icp R1 then depends on the supply alone.
xref_r1 rref  rref1 vss rppd w=1u l=11.4u b=0
xref_r2 rref1 rref2 vss rppd w=1u l=11.4u b=0
xref_r3 rref2 rref3 vss rppd w=1u l=11.4u b=0
xref_r4 rref3 vss   vss rppd w=1u l=11.4u b=0

* master, 20 units of 2.4 uA
* gm/ID 8.3 /V, 2.33 uA/um, fT 0.37 GHz, vdsat 0.21 V at L 1 um (lv_pmos table)
xref_master rref pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpbias_cap  vdd pbias cap_cmim w=45u l=45u

* reference amplifier bias (resistor fed, so it needs no start-up)
xamp_bias_r vdd    nbias1 vss    rppd w=0.5u l=20u b=3
* gm/ID 8.1 /V, 8.74 uA/um, fT 1.42 GHz at L 1 um (lv_nmos table)
xamp_bias_d nbias1 nbias1 vss vss sg13_lv_nmos w=1u l=1u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference amplifier, NMOS input (common mode 0.57 V)
* inputs gm/ID 20.6 /V, 1.08 uA/um, fT 1.39 GHz at L 0.5 um (lv_nmos table)
* loads gm/ID 6.5 /V, 3.88 uA/um at L 1 um (lv_pmos table)
* The tail sits at VDS 0.24 V, just above its vdsat 0.22 V, and gives 7.9 uA (op, tt).
xref_tail ref_t nbias1 vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_in1  ref_d rref   ref_t vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_in2  pbias tap    ref_t vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xref_ld1  ref_d ref_d  vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref_ld2  pbias ref_d  vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Current trim and down bias
* -----------------------------------------------------------------------------

* code and preset inversion
xicp2_inv icp2b   icp2   vdd vss sg13g2_inv_1
xicp1_inv icp1b   icp1   vdd vss sg13g2_inv_1
xicp0_inv icp0b   icp0   vdd vss sg13g2_inv_1
xpre_inv  presetb preset vdd vss sg13g2_inv_1

* scaled mirror, 16 + code units into the down diode
* same lv_pmos row as the master, 2.33 uA/um at gm/ID 8.3 /V
xscale_fix ngate pbias vdd   vdd sg13_lv_pmos w=1u l=1u    ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscale_2   sc2   pbias vdd   vdd sg13_lv_pmos w=1u l=1u    ng=1 m=4  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscale_1   sc1   pbias vdd   vdd sg13_lv_pmos w=1u l=1u    ng=1 m=2  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscale_0   sc0   pbias vdd   vdd sg13_lv_pmos w=1u l=1u    ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
* An on switch at VGS 0.68 V carries 9.5 uA/um against 24.3 uA/um in the lv_pmos table
* (vdsat 0.26 V at L 0.13 um), so it drops 0.20 V (op, tt).
xscsw_2    ngate icp2b sc2   vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscsw_1    ngate icp1b sc1   vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xscsw_0    ngate icp0b sc0   vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* down diode, 2 units against 11 in the down source
* gm/ID 9.3 /V, 11.4 uA/um, fT 4.3 GHz, vdsat 0.19 V at L 0.5 um (lv_nmos table)
xdn_diode  ngate ngate vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xngate_cap ngate vss cap_cmim w=20u l=20u

* Preset grounds the down bias and lifts the up bias, so no pump current
* fights the preset switch. The replica amplifier alone cannot shut the up
* source, because it holds rep at out and out follows the up current.
xpre_kill_n ngate preset  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_kill_p pgate presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplifier tail bias, 9.5 uA
xamp_bias_p nbias pbias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/ID 13.1 /V, 2.56 uA/um, fT 0.79 GHz at L 1 um (lv_nmos table)
xamp_bias_n nbias nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Pump core
* -----------------------------------------------------------------------------

* up source and steering, 11 units (source 22)
* gm/ID 9.3 /V, 3.38 uA/um, fT 1.19 GHz at L 0.5 um (lv_pmos table).
* The op run gives 3.0 uA/um at VDS 0.54 V. The source is twice as wide
* as first drawn, so pgate stays above the low limit of the replica
* amplifier at 0.84 V and the slow corner.
xup_src  src_up pgate vdd    vdd sg13_lv_pmos w=4u l=0.5u  ng=1 m=22 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* An on switch at VGS 0.66 V carries 6.1 uA/um against 21 uA/um in the lv_pmos table
* (vdsat 0.25 V at L 0.13 um), so VDS stays at 0.10 V (op, tt).
xup_out  out    upb   src_up vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=11 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xup_dump dump   up    src_up vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=11 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* down source and steering, 11 units
* gm/ID 9.0 /V, 12.5 uA/um, fT 4.45 GHz, vdsat 0.20 V at L 0.5 um (lv_nmos table)
xdn_src  src_dn ngate vss    vss sg13_lv_nmos w=2u l=0.5u  ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* An on switch at VGS 0.69 V carries 12.1 uA/um against 41.3 uA/um in the lv_nmos table
* (vdsat 0.23 V at L 0.13 um), so VDS stays at 0.06 V (op, tt).
xdn_out  out    dn    src_dn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn_dump dump   dnb   src_dn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=11 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica branch, 2 units (source 4) with switches held on
* same densities as the pump sources and switches (op, tt)
xrep_psrc rep_p pgate vdd   vdd sg13_lv_pmos w=4u l=0.5u  ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrep_psw  rep   vss   rep_p vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrep_nsw  rep   vdd   rep_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrep_nsrc rep_n ngate vss   vss sg13_lv_nmos w=2u l=0.5u  ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* -----------------------------------------------------------------------------
* Replica amplifier (holds rep at out through pgate)
* -----------------------------------------------------------------------------

* Two complementary pairs share one output, so the amplifier works over the
* whole 0.30 to 0.84 V window. Each pair has a 4.7 uA tail.

* NMOS pair, gm/ID 20.6 /V, 1.08 uA/um, fT 1.39 GHz at L 0.5 um (lv_nmos table)
* tail gm/ID 13.7 /V, 2.24 uA/um at L 1 um (lv_nmos table), 4.5 uA (op, tt)
* loads on the master row of the lv_pmos table
xra_ntail ra_nt nbias vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra_nin1  ra_nd rep   ra_nt vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra_nin2  pgate out   ra_nt vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xra_pld1  ra_nd ra_nd vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra_pld2  pgate ra_nd vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS pair, gm/ID 18.4 /V, 0.54 uA/um, fT 0.47 GHz at L 0.5 um (lv_pmos table)
* The tail sits at VDS 0.18 V, below its vdsat 0.22 V, and gives 4.3 uA (op, tt).
* loads gm/ID 13.7 /V, 2.24 uA/um at L 1 um (lv_nmos table)
xra_ptail ra_pt pbias vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra_pin1  ra_pd rep   ra_pt vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra_pin2  pgate out   ra_pt vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xra_nld1  ra_pd ra_pd vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xra_nld2  pgate ra_pd vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dominant pole
* The loop gain also holds gm R of the replica node, so the pole at pgate
* must be low. The small tails keep this capacitor to 3.8 pF.
xpgate_cap vdd pgate cap_cmim w=50u l=50u

* -----------------------------------------------------------------------------
* Dump buffer (unity gain, dump follows out)
* -----------------------------------------------------------------------------

* NMOS pair, 19 uA tail
* gm/ID 16.6 /V, 2.27 uA/um, fT 1.96 GHz at L 0.5 um (lv_nmos table)
* tail 17.6 uA at tt (op), loads gm/ID 6.1 /V, 4.41 uA/um at L 1 um (lv_pmos table)
xda_ntail da_nt nbias vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xda_nin1  da_nd out   da_nt vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xda_nin2  dump  dump  da_nt vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xda_pld1  da_nd da_nd vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xda_pld2  dump  da_nd vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS pair, 19 uA tail
* gm/ID 14.8 /V, 1.05 uA/um, fT 0.66 GHz at L 0.5 um (lv_pmos table)
* The tail sits at VDS 0.15 V, below its vdsat 0.22 V, and gives 16.3 uA (op, tt).
* loads gm/ID 10.9 /V, 4.12 uA/um at L 1 um (lv_nmos table)
xda_ptail da_pt pbias vdd   vdd sg13_lv_pmos w=1u l=1u   ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xda_pin1  da_pd out   da_pt vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xda_pin2  dump  dump  da_pt vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xda_nld1  da_pd da_pd vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xda_nld2  dump  da_pd vss   vss sg13_lv_nmos w=1u l=1u   ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xdump_cap dump vss cap_cmim w=18u l=18u

* -----------------------------------------------------------------------------
* Preset switch
* -----------------------------------------------------------------------------

* On with VGS 0.63 V (n) and 0.57 V (p), the tables give 24.7 and 9.5 uA/um at L 0.13 um.
xpre_n out preset  tap vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpre_p out presetb tap vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

* wire load estimate
cw_out  out    vss 10f
cw_dump dump   vss 5f
cw_sup  src_up vss 3f
cw_sdn  src_dn vss 3f
cw_rep  rep    vss 3f

.ends charge_pump
