* -----------------------------------------------------------------------------
* vco_core.sp    Class-C NMOS core with banks and varactors
* -----------------------------------------------------------------------------

.subckt vco_core gp gn dp dn sp sn ctg cts vtune
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0
+ ibias vdd vss

* -----------------------------------------------------------------------------
* Cross-coupled pair
* -----------------------------------------------------------------------------
* Thin-oxide devices. Peak voltages at the fast corner are in the block notes.
* 192u: at 128u a 20 uV kick decayed at code 15 at the slow corner
* gm/ID 10 /V, 20.3 uA/um, fT 25.9 GHz at L 0.13 um (lv_nmos table), 21.2 uA/um at rest
XM1       dp        gp        sp     vss  sg13_lv_nmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u
XM2       dn        gn        sn     vss  sg13_lv_nmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u

* -----------------------------------------------------------------------------
* Tail and gate bias
* -----------------------------------------------------------------------------
* tail mirror, 1:88 from ibias, 11.8 mW at tt (vco bench)
* gm/ID 6.9 /V, 23.3 uA/um, fT 6.0 GHz, vdsat 0.25 V at L 0.5 um (lv_nmos table)
XMREF     ibias     ibias     vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 kOhm
XRTF      ibias     tailgate  vss rppd w=1u l=40u
XCTF      tailgate  vss       cap_cmim w=20u l=20u
* 8.1 mA at rest with VDS 0.35 V against vdsat 0.25 V (op, tt)
XMTAIL    cts       tailgate  vss    vss  sg13_lv_nmos w=352u l=0.5u ng=88 as=68.08p ad=66.88p ps=394u pd=385.4u
* holds cts through the current pulses
XCTAIL    cts       vss       cap_cmim w=50u l=50u

* class-C gate bias, ctg = ibias mirror into RG
* ctg sits about 0.6 V above cts, which keeps the tail saturated at start-up
* while the swing pushes the pair into class C (cts rises once running).
* same lv_nmos row as XMREF, 96 uA at tt (op)
XMGB      pgate     ibias     vss    vss  sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 4.9 /V, 13 uA/um, fT 2.2 GHz at L 0.5 um (lv_pmos table)
XMPD      pgate     pgate     vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* XMPG sits at VDS 0.26 V, below its vdsat 0.32 V, so it gives 83 of the 96 uA (op, tt).
XMPG      ctg       pgate     vdd    vdd  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* 11.5 kOhm, ctg 0.94 V at tt
XRG       ctg       vss       vss rppd w=1u l=44u
XCG       ctg       vss       cap_cmim w=30u l=30u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
* wire load estimate, pair and bank wiring to the coil ports
CWDp dp vss 15f
CWDn dn vss 15f
CWGp gp vss 10f
CWGn gn vss 10f
CWSp sp vss 10f
CWSn sn vss 10f

* -----------------------------------------------------------------------------
* Fixed tank capacitance
* -----------------------------------------------------------------------------
* drain caps set f_high to 7.50 GHz at tt (vco bench)
XCFDp     dp        vss       cap_cmim w=38.7u l=38.7u
XCFDn     dn        vss       cap_cmim w=38.7u l=38.7u
XCFSp     sp        vss       cap_cmim w=29.3u l=29.3u
XCFSn     sn        vss       cap_cmim w=29.3u l=29.3u

* -----------------------------------------------------------------------------
* Varactors
* -----------------------------------------------------------------------------
* Three groups per side at shifted gate bias spread the C-V step over the
* vtune window. Each gate is AC-coupled to the drain and biased through 21 kOhm.
* 30/0.5u with 0.70 pF coupling gives 137.5 MHz of fine range at code 15 (vco, tt).
* At vtune 0.57 V the groups see 0.18, 0.43 and 0.63 V gate to vtune (op, tt), where the
* lv_nmos table gives 1.57, 3.78 and 4.41 fF/um at L 0.5 um. That table is swept at
* VDS 0.6 V, not with source and drain tied, so the width was set in the vco bench.
XRV3      vdd       vbias2    vss rppd w=0.5u l=19u
XRV2      vbias2    vbias1    vss rppd w=0.5u l=24u
XRV1      vbias1    vss       vss rppd w=0.5u l=72u
XCV2      vbias2    vss       cap_cmim w=12u l=12u
XCV1      vbias1    vss       cap_cmim w=12u l=12u

* group 1, gate bias vbias1
XCC1p     dp        vg1p      cap_cmim w=21.5u l=21.5u
XMV1p     vtune     vg1p      vtune  vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u rfmode=1
XRB1p     vg1p      vbias1    vss rppd w=0.5u l=40u
XCC1n     dn        vg1n      cap_cmim w=21.5u l=21.5u
XMV1n     vtune     vg1n      vtune  vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u rfmode=1
XRB1n     vg1n      vbias1    vss rppd w=0.5u l=40u

* group 2, gate bias vbias2
XCC2p     dp        vg2p      cap_cmim w=21.5u l=21.5u
XMV2p     vtune     vg2p      vtune  vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u rfmode=1
XRB2p     vg2p      vbias2    vss rppd w=0.5u l=40u
XCC2n     dn        vg2n      cap_cmim w=21.5u l=21.5u
XMV2n     vtune     vg2n      vtune  vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u rfmode=1
XRB2n     vg2n      vbias2    vss rppd w=0.5u l=40u

* group 3, gate bias vdd
XCC3p     dp        vg3p      cap_cmim w=21.5u l=21.5u
XMV3p     vtune     vg3p      vtune  vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u rfmode=1
XRB3p     vg3p      vdd       vss rppd w=0.5u l=40u
XCC3n     dn        vg3n      cap_cmim w=21.5u l=21.5u
XMV3n     vtune     vg3n      vtune  vss  sg13_lv_nmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u rfmode=1
XRB3n     vg3n      vdd       vss rppd w=0.5u l=40u

* -----------------------------------------------------------------------------
* Drain and source banks
* -----------------------------------------------------------------------------
* One drain element per bit, and source elements on bits 3 to 13 (odd) and 14,
* so that the source capacitance moves in proportion with the drain capacitance.
* Drain elements grow with the bit to hold every step near 55 MHz, because the
* step scales with the cube of frequency. An off switch node is pulled to vdd
* through 21 kOhm to keep its junction reverse biased under the swing.
* Switches are 60u to cut the bank loss, part of the start-up fix at slow.
* On at VGS 1.2 V the lv_nmos table gives 352 uA/um and vdsat 0.50 V at L 0.13 um, and
* each switch shows 96.6 mS (op, tt). The width was set by the loss, not by the table.

* bit 0
XINV0     bandb0    band0     vdd vss sg13g2_inv_1
XCBD0p    dp        bd0p      cap_cmim w=7.84u l=7.84u
XMBD0p    bd0p      band0     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD0p    bd0p      bandb0    vss rppd w=0.5u l=40u
XCBD0n    dn        bd0n      cap_cmim w=7.84u l=7.84u
XMBD0n    bd0n      band0     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD0n    bd0n      bandb0    vss rppd w=0.5u l=40u

* bit 1
XINV1     bandb1    band1     vdd vss sg13g2_inv_1
XCBD1p    dp        bd1p      cap_cmim w=7.89u l=7.89u
XMBD1p    bd1p      band1     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD1p    bd1p      bandb1    vss rppd w=0.5u l=40u
XCBD1n    dn        bd1n      cap_cmim w=7.89u l=7.89u
XMBD1n    bd1n      band1     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD1n    bd1n      bandb1    vss rppd w=0.5u l=40u

* bit 2
XINV2     bandb2    band2     vdd vss sg13g2_inv_1
XCBD2p    dp        bd2p      cap_cmim w=7.95u l=7.95u
XMBD2p    bd2p      band2     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD2p    bd2p      bandb2    vss rppd w=0.5u l=40u
XCBD2n    dn        bd2n      cap_cmim w=7.95u l=7.95u
XMBD2n    bd2n      band2     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD2n    bd2n      bandb2    vss rppd w=0.5u l=40u

* bit 3
XINV3     bandb3    band3     vdd vss sg13g2_inv_1
XCBD3p    dp        bd3p      cap_cmim w=7.5u l=7.5u
XMBD3p    bd3p      band3     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD3p    bd3p      bandb3    vss rppd w=0.5u l=40u
XCBD3n    dn        bd3n      cap_cmim w=7.5u l=7.5u
XMBD3n    bd3n      band3     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD3n    bd3n      bandb3    vss rppd w=0.5u l=40u
XCBS3p    sp        bs3p      cap_cmim w=7u l=7u
XMBS3p    bs3p      band3     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS3p    bs3p      bandb3    vss rppd w=0.5u l=40u
XCBS3n    sn        bs3n      cap_cmim w=7u l=7u
XMBS3n    bs3n      band3     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS3n    bs3n      bandb3    vss rppd w=0.5u l=40u

* bit 4
XINV4     bandb4    band4     vdd vss sg13g2_inv_1
XCBD4p    dp        bd4p      cap_cmim w=8.05u l=8.05u
XMBD4p    bd4p      band4     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD4p    bd4p      bandb4    vss rppd w=0.5u l=40u
XCBD4n    dn        bd4n      cap_cmim w=8.05u l=8.05u
XMBD4n    bd4n      band4     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD4n    bd4n      bandb4    vss rppd w=0.5u l=40u

* bit 5
XINV5     bandb5    band5     vdd vss sg13g2_inv_1
XCBD5p    dp        bd5p      cap_cmim w=7.58u l=7.58u
XMBD5p    bd5p      band5     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD5p    bd5p      bandb5    vss rppd w=0.5u l=40u
XCBD5n    dn        bd5n      cap_cmim w=7.58u l=7.58u
XMBD5n    bd5n      band5     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD5n    bd5n      bandb5    vss rppd w=0.5u l=40u
XCBS5p    sp        bs5p      cap_cmim w=7u l=7u
XMBS5p    bs5p      band5     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS5p    bs5p      bandb5    vss rppd w=0.5u l=40u
XCBS5n    sn        bs5n      cap_cmim w=7u l=7u
XMBS5n    bs5n      band5     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS5n    bs5n      bandb5    vss rppd w=0.5u l=40u

* bit 6
XINV6     bandb6    band6     vdd vss sg13g2_inv_1
XCBD6p    dp        bd6p      cap_cmim w=8.01u l=8.01u
XMBD6p    bd6p      band6     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD6p    bd6p      bandb6    vss rppd w=0.5u l=40u
XCBD6n    dn        bd6n      cap_cmim w=8.01u l=8.01u
XMBD6n    bd6n      band6     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD6n    bd6n      bandb6    vss rppd w=0.5u l=40u

* bit 7
XINV7     bandb7    band7     vdd vss sg13g2_inv_1
XCBD7p    dp        bd7p      cap_cmim w=7.76u l=7.76u
XMBD7p    bd7p      band7     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD7p    bd7p      bandb7    vss rppd w=0.5u l=40u
XCBD7n    dn        bd7n      cap_cmim w=7.76u l=7.76u
XMBD7n    bd7n      band7     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD7n    bd7n      bandb7    vss rppd w=0.5u l=40u
XCBS7p    sp        bs7p      cap_cmim w=7u l=7u
XMBS7p    bs7p      band7     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS7p    bs7p      bandb7    vss rppd w=0.5u l=40u
XCBS7n    sn        bs7n      cap_cmim w=7u l=7u
XMBS7n    bs7n      band7     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS7n    bs7n      bandb7    vss rppd w=0.5u l=40u

* bit 8
XINV8     bandb8    band8     vdd vss sg13g2_inv_1
XCBD8p    dp        bd8p      cap_cmim w=8.26u l=8.26u
XMBD8p    bd8p      band8     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD8p    bd8p      bandb8    vss rppd w=0.5u l=40u
XCBD8n    dn        bd8n      cap_cmim w=8.26u l=8.26u
XMBD8n    bd8n      band8     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD8n    bd8n      bandb8    vss rppd w=0.5u l=40u

* bit 9
XINV9     bandb9    band9     vdd vss sg13g2_inv_1
XCBD9p    dp        bd9p      cap_cmim w=7.81u l=7.81u
XMBD9p    bd9p      band9     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD9p    bd9p      bandb9    vss rppd w=0.5u l=40u
XCBD9n    dn        bd9n      cap_cmim w=7.81u l=7.81u
XMBD9n    bd9n      band9     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD9n    bd9n      bandb9    vss rppd w=0.5u l=40u
XCBS9p    sp        bs9p      cap_cmim w=7u l=7u
XMBS9p    bs9p      band9     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS9p    bs9p      bandb9    vss rppd w=0.5u l=40u
XCBS9n    sn        bs9n      cap_cmim w=7u l=7u
XMBS9n    bs9n      band9     vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS9n    bs9n      bandb9    vss rppd w=0.5u l=40u

* bit 10
XINV10    bandb10   band10    vdd vss sg13g2_inv_1
XCBD10p   dp        bd10p     cap_cmim w=8.39u l=8.39u
XMBD10p   bd10p     band10    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD10p   bd10p     bandb10   vss rppd w=0.5u l=40u
XCBD10n   dn        bd10n     cap_cmim w=8.39u l=8.39u
XMBD10n   bd10n     band10    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD10n   bd10n     bandb10   vss rppd w=0.5u l=40u

* bit 11
XINV11    bandb11   band11    vdd vss sg13g2_inv_1
XCBD11p   dp        bd11p     cap_cmim w=7.94u l=7.94u
XMBD11p   bd11p     band11    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD11p   bd11p     bandb11   vss rppd w=0.5u l=40u
XCBD11n   dn        bd11n     cap_cmim w=7.94u l=7.94u
XMBD11n   bd11n     band11    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD11n   bd11n     bandb11   vss rppd w=0.5u l=40u
XCBS11p   sp        bs11p     cap_cmim w=7u l=7u
XMBS11p   bs11p     band11    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS11p   bs11p     bandb11   vss rppd w=0.5u l=40u
XCBS11n   sn        bs11n     cap_cmim w=7u l=7u
XMBS11n   bs11n     band11    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS11n   bs11n     bandb11   vss rppd w=0.5u l=40u

* bit 12
XINV12    bandb12   band12    vdd vss sg13g2_inv_1
XCBD12p   dp        bd12p     cap_cmim w=8.52u l=8.52u
XMBD12p   bd12p     band12    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD12p   bd12p     bandb12   vss rppd w=0.5u l=40u
XCBD12n   dn        bd12n     cap_cmim w=8.52u l=8.52u
XMBD12n   bd12n     band12    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD12n   bd12n     bandb12   vss rppd w=0.5u l=40u

* bit 13
XINV13    bandb13   band13    vdd vss sg13g2_inv_1
XCBD13p   dp        bd13p     cap_cmim w=8.14u l=8.14u
XMBD13p   bd13p     band13    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD13p   bd13p     bandb13   vss rppd w=0.5u l=40u
XCBD13n   dn        bd13n     cap_cmim w=8.14u l=8.14u
XMBD13n   bd13n     band13    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD13n   bd13n     bandb13   vss rppd w=0.5u l=40u
XCBS13p   sp        bs13p     cap_cmim w=7u l=7u
XMBS13p   bs13p     band13    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS13p   bs13p     bandb13   vss rppd w=0.5u l=40u
XCBS13n   sn        bs13n     cap_cmim w=7u l=7u
XMBS13n   bs13n     band13    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS13n   bs13n     bandb13   vss rppd w=0.5u l=40u

* bit 14
XINV14    bandb14   band14    vdd vss sg13g2_inv_1
XCBD14p   dp        bd14p     cap_cmim w=8.23u l=8.23u
XMBD14p   bd14p     band14    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD14p   bd14p     bandb14   vss rppd w=0.5u l=40u
XCBD14n   dn        bd14n     cap_cmim w=8.23u l=8.23u
XMBD14n   bd14n     band14    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBD14n   bd14n     bandb14   vss rppd w=0.5u l=40u
XCBS14p   sp        bs14p     cap_cmim w=7u l=7u
XMBS14p   bs14p     band14    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS14p   bs14p     bandb14   vss rppd w=0.5u l=40u
XCBS14n   sn        bs14n     cap_cmim w=7u l=7u
XMBS14n   bs14n     band14    vss    vss  sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XRBS14n   bs14n     bandb14   vss rppd w=0.5u l=40u

.ends vco_core
