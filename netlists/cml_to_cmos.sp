* -----------------------------------------------------------------------------
* cml_to_cmos.sp    CML to rail-to-rail clock converter
* -----------------------------------------------------------------------------

.subckt cml_to_cmos inp inn out vdd vss

* -----------------------------------------------------------------------------
* Local bias
* -----------------------------------------------------------------------------

* 31 uA reference at tt, VGS 0.60 V, gm/ID 6.0 /V, fT 6.8 GHz at L 0.5 um (lv_nmos table)
xrref    vdd nref vss rppd w=0.5u l=38u
xmref    nref nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------

* A symmetric resistor-loaded pair isolates the divider from the Miller
* capacitance of the single-ended stage.  Driving that stage directly put
* 1.15 deg of quadrature error on the lanes (divider bench, tt).
* ratio 6, 164 uA, 27 uA/um at VDS 0.28 V against 31 uA/um in the table at L 0.5 um
xmt1     cs1 nref vss vss sg13_lv_nmos w=6u l=0.5u ng=6
+ as=1.44p ad=1.14p ps=10.88u pd=8.28u
* 21 uA/um in the pair, gm/ID 10 /V, fT 26 GHz at L 0.13 um (lv_nmos table)
xm1a     p1 inp cs1 vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u
xm1b     n1 inn cs1 vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

* about 3.3 kohm, 0.3 V drop at 90 uA
xr1a     vdd n1 vss rppd w=0.5u l=6.1u
xr1b     vdd p1 vss rppd w=0.5u l=6.1u

* -----------------------------------------------------------------------------
* Differential to single-ended amplifier
* -----------------------------------------------------------------------------

* ratio 8, 223 uA, 28 uA/um at VDS 0.31 V against 31 uA/um in the table at L 0.5 um
xmtail   cs nref vss vss sg13_lv_nmos w=8u l=0.5u ng=8
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u
* 13 uA/um in the pair, gm/ID 11.5 /V, fT 20 GHz at L 0.13 um (lv_nmos table)
xm1      d1 n1 cs vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2      amp p1 cs vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
* mirror load, 14 uA/um, gm/ID 8.9 /V, fT 16.5 GHz at L 0.13 um (lv_pmos table)
xm3      d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm4      amp d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u

* -----------------------------------------------------------------------------
* AC-coupled inverter and driver
* -----------------------------------------------------------------------------

* The replica holds the gate at the inverter threshold, so the duty cycle
* does not depend on the amplifier output level.  At its 0.61 V trip point the tables
* give nmos 22 uA/um, gm/ID 9.7 /V and pmos 12 uA/um, gm/ID 9.5 /V at L 0.13 um.
xmrn     vm vm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp     vm vm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u
xcvm     vm vss cap_cmim w=7u l=7u

xcc      amp g cap_cmim w=7u l=7u
xrb      g vm vss rppd w=0.5u l=20u
xmin     inv g vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmip     inv g vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

* FO4 delay 67.5 ps rising, 71 ps falling (cells table)
xinvout  out inv vdd vss sg13g2_inv_2

* -----------------------------------------------------------------------------
* Wire load estimates
* -----------------------------------------------------------------------------

cwp1     p1  vss 1f
cwn1     n1  vss 1f
cwamp    amp vss 1f
cwg      g   vss 1f
cwinv    inv vss 1f
cwout    out vss 3f

.ends cml_to_cmos
