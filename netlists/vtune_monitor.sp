* -----------------------------------------------------------------------------
* vtune_monitor.sp    window comparators on vtune with hysteresis
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Schmitt inverter
* -----------------------------------------------------------------------------

* The tap switches must see rail levels, or both can be off with the reference
* floating while the second stage passes through mid supply, and the outputs
* then oscillate. The trigger snaps through that region.
.subckt vtune_monitor_schmitt out in vdd vss
* 0.5 um length limits the crossing current while in moves slowly
xp_top  pmid in  vdd  vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp_bot  out  in  pmid vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn_top  out  in  nmid vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_bot  nmid in  vss  vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Feedback pair. The 0.5 um length softens the snap, and with minimum devices
* the transient stalled at the edge (fast corner, 125 C, 1.14 V).
xp_fb   pmid out vss  vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_fb   nmid out vdd  vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends vtune_monitor_schmitt

.subckt vtune_monitor vtune low high vdd vss

* -----------------------------------------------------------------------------
* Bias (beta multiplier in weak inversion)
* -----------------------------------------------------------------------------

* W/L 10 keeps the pair in weak inversion at 2.3 uA, so the current is close
* to n UT ln 4 over the source resistor and rises with temperature.
xbn_diode nb    nb    vss    vss sg13_lv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbn_wide  pb    nb    bsrc   vss sg13_lv_nmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 4/2 um keeps VSG near 0.5 V, so the mirrors keep 0.3 V of drain headroom at 1.14 V
xbp_mirror nb   pb    vdd    vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbp_diode pb    pb    vdd    vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* source resistor, five string units
xrs_1 bsrc  bs1   vss rppd w=0.5u l=9.6u b=0
xrs_2 bs1   bs2   vss rppd w=0.5u l=9.6u b=0
xrs_3 bs2   bs3   vss rppd w=0.5u l=9.6u b=0
xrs_4 bs3   bs4   vss rppd w=0.5u l=9.6u b=0
xrs_5 bs4   vss   vss rppd w=0.5u l=9.6u b=0

* Bias line decoupling, about 0.23 pF each. They hold nb and pb against the
* output edges that reach them through the second-stage gates, and without
* them the transient stalled at nb (timestep too small).
xnb_cap nb  vss cap_cmim w=12u l=12u
xpb_cap vdd pb  cap_cmim w=12u l=12u

* start-up
* The long pull-up lifts kick while nb is dead, and kick pulls pb down until
* the core conducts. Once running, nb holds kick near ground.
xsu_pull  kick  vss   vdd    vdd sg13_lv_pmos w=0.3u l=20u  ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsu_sense kick  nb    vss    vss sg13_lv_nmos w=10u  l=1u   ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u
xsu_kick  pb    kick  vss    vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* -----------------------------------------------------------------------------
* Reference string
* -----------------------------------------------------------------------------

* The top tap is a fraction of vdd plus the bias current times the string
* resistance. The current term grows at the hot, low-supply corner and shrinks
* at the cold, high-supply one, so the taps hold within about 1% of tt at slow
* and fast. Every unit is the same rppd (w 0.5 um, l 9.6 um, 5.1 kOhm at tt).

* injection into the top tap, 4.2 um for a top tap of 0.81 V at tt
xinj top pb vdd vdd sg13_lv_pmos w=4.2u l=2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u

* upper leg, 22 units from vdd to the top tap
xra_1  vdd  ra1  vss rppd w=0.5u l=9.6u b=0
xra_2  ra1  ra2  vss rppd w=0.5u l=9.6u b=0
xra_3  ra2  ra3  vss rppd w=0.5u l=9.6u b=0
xra_4  ra3  ra4  vss rppd w=0.5u l=9.6u b=0
xra_5  ra4  ra5  vss rppd w=0.5u l=9.6u b=0
xra_6  ra5  ra6  vss rppd w=0.5u l=9.6u b=0
xra_7  ra6  ra7  vss rppd w=0.5u l=9.6u b=0
xra_8  ra7  ra8  vss rppd w=0.5u l=9.6u b=0
xra_9  ra8  ra9  vss rppd w=0.5u l=9.6u b=0
xra_10 ra9  ra10 vss rppd w=0.5u l=9.6u b=0
xra_11 ra10 ra11 vss rppd w=0.5u l=9.6u b=0
xra_12 ra11 ra12 vss rppd w=0.5u l=9.6u b=0
xra_13 ra12 ra13 vss rppd w=0.5u l=9.6u b=0
xra_14 ra13 ra14 vss rppd w=0.5u l=9.6u b=0
xra_15 ra14 ra15 vss rppd w=0.5u l=9.6u b=0
xra_16 ra15 ra16 vss rppd w=0.5u l=9.6u b=0
xra_17 ra16 ra17 vss rppd w=0.5u l=9.6u b=0
xra_18 ra17 ra18 vss rppd w=0.5u l=9.6u b=0
xra_19 ra18 ra19 vss rppd w=0.5u l=9.6u b=0
xra_20 ra19 ra20 vss rppd w=0.5u l=9.6u b=0
xra_21 ra20 ra21 vss rppd w=0.5u l=9.6u b=0
xra_22 ra21 top  vss rppd w=0.5u l=9.6u b=0

* high taps, hi_up is the top tap itself
* 1.8 um sets 6 mV between the two taps
xrh_hi top  hi_dn vss rppd w=0.5u l=1.8u b=0

* middle leg, 16 units
xrm_1  hi_dn rm1  vss rppd w=0.5u l=9.6u b=0
xrm_2  rm1   rm2  vss rppd w=0.5u l=9.6u b=0
xrm_3  rm2   rm3  vss rppd w=0.5u l=9.6u b=0
xrm_4  rm3   rm4  vss rppd w=0.5u l=9.6u b=0
xrm_5  rm4   rm5  vss rppd w=0.5u l=9.6u b=0
xrm_6  rm5   rm6  vss rppd w=0.5u l=9.6u b=0
xrm_7  rm6   rm7  vss rppd w=0.5u l=9.6u b=0
xrm_8  rm7   rm8  vss rppd w=0.5u l=9.6u b=0
xrm_9  rm8   rm9  vss rppd w=0.5u l=9.6u b=0
xrm_10 rm9   rm10 vss rppd w=0.5u l=9.6u b=0
xrm_11 rm10  rm11 vss rppd w=0.5u l=9.6u b=0
xrm_12 rm11  rm12 vss rppd w=0.5u l=9.6u b=0
xrm_13 rm12  rm13 vss rppd w=0.5u l=9.6u b=0
xrm_14 rm13  rm14 vss rppd w=0.5u l=9.6u b=0
xrm_15 rm14  rm15 vss rppd w=0.5u l=9.6u b=0
xrm_16 rm15  lo_up vss rppd w=0.5u l=9.6u b=0

* low taps, 6 mV apart
xrh_lo lo_up lo_dn vss rppd w=0.5u l=1.8u b=0

* lower leg, 11 units
xrl_1  lo_dn rl1  vss rppd w=0.5u l=9.6u b=0
xrl_2  rl1   rl2  vss rppd w=0.5u l=9.6u b=0
xrl_3  rl2   rl3  vss rppd w=0.5u l=9.6u b=0
xrl_4  rl3   rl4  vss rppd w=0.5u l=9.6u b=0
xrl_5  rl4   rl5  vss rppd w=0.5u l=9.6u b=0
xrl_6  rl5   rl6  vss rppd w=0.5u l=9.6u b=0
xrl_7  rl6   rl7  vss rppd w=0.5u l=9.6u b=0
xrl_8  rl7   rl8  vss rppd w=0.5u l=9.6u b=0
xrl_9  rl8   rl9  vss rppd w=0.5u l=9.6u b=0
xrl_10 rl9   rl10 vss rppd w=0.5u l=9.6u b=0
xrl_11 rl10  vss  vss rppd w=0.5u l=9.6u b=0

* -----------------------------------------------------------------------------
* Low comparator (PMOS pair, vtune near 0.33 V)
* -----------------------------------------------------------------------------

* tail, one bias unit
xlo_tail lt    pb    vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1/2 um: 2 um2 of gate for offset, about 10 fF on vtune
xlo_in   la    vtune lt  vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo_ref  lo    lref  lt  vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The diode sits on the vtune side, so the output swing stays off vtune.
* 1/4 um loads run in strong inversion, far below the pair's gm/ID.
xlo_ld_d la    la    vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo_ld_m lo    la    vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Second stage, a copy of the load at the load's current (half a bias unit),
* so lo balances at the diode voltage and the pair sees no systematic offset.
* l1 rises while vtune is below lref.
xlo_cs   l1 lo vss vss sg13_lv_nmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo_src  l1 pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trigger, switch driver and output
xlo_trig l2 l1 vdd vss vtune_monitor_schmitt
xlo_i3p  l3 l2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlo_i3n  l3 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo_out  low l2 vdd vss sg13g2_inv_1

* hysteresis: lref moves to the upper tap while low is asserted
xlo_sw_up lref l3 lo_up vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlo_sw_dn lref l2 lo_dn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* High comparator (NMOS pair, vtune near 0.81 V)
* -----------------------------------------------------------------------------

* tail, same device as the bias diode
xhi_tail ht    nb    vss vss sg13_lv_nmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 1/2 um: 2 um2 of gate for offset, and a VGS high enough to keep the tail
* node low
xhi_in   ha    vtune ht  vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhi_ref  ho    href  ht  vss sg13_lv_nmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Diode on the vtune side. Wide 4/2 um loads keep VSG small, so the pair
* stays in saturation with vtune at 0.81 V and a 1.14 V supply.
xhi_ld_d ha    ha    vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhi_ld_m ho    ha    vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage, a copy of the load at the load's current
* h1 falls while vtune is above href.
xhi_cs   h1 ho vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* half the bias diode at its length, 1.15 uA
xhi_snk  h1 nb vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* trigger, switch driver and output
xhi_trig h2 h1 vdd vss vtune_monitor_schmitt
xhi_i3p  h3 h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xhi_i3n  h3 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_out  high h3 vdd vss sg13g2_inv_1

* hysteresis: href moves to the lower tap while high is asserted
* PMOS switches, because the taps sit near 0.81 V
xhi_sw_up href h2 top   vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhi_sw_dn href h3 hi_dn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

* wire load estimate
cw_vtune vtune vss 3f
cw_lref  lref  vss 2f
cw_href  href  vss 2f

.ends vtune_monitor
