* -----------------------------------------------------------------------------
* cml_to_cmos.sp    CML to rail-to-rail clock converter
* -----------------------------------------------------------------------------

.subckt cml_to_cmos inp inn out vdd vss

* -----------------------------------------------------------------------------
* Local bias
* -----------------------------------------------------------------------------

* 30 uA reference at tt, vgs 0.60 V (lv_nmos L=0.5u)
xrref    vdd nref vss rppd w=0.5u l=38u
xmref    nref nref vss vss sg13_lv_nmos w=1u l=0.5u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------

* A symmetric resistor-loaded pair isolates the divider from the Miller
* capacitance of the single-ended stage.  Driving that stage directly put
* 1.15 deg of quadrature error on the lanes (divider bench, tt).
* ratio 6, 22 uA/um in the pair, gm/ID 9.7 /V, fT 27 GHz (lv_nmos L=0.13u)
xmt1     cs1 nref vss vss sg13_lv_nmos w=6u l=0.5u ng=6
+ as=1.44p ad=1.14p ps=10.88u pd=8.28u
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

* ratio 8, 15 uA/um in the pair, gm/ID 11 /V, fT 21 GHz (lv_nmos L=0.13u)
xmtail   cs nref vss vss sg13_lv_nmos w=8u l=0.5u ng=8
+ as=1.82p ad=1.52p ps=13.64u pd=11.04u
xm1      d1 n1 cs vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2      amp p1 cs vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm3      d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm4      amp d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u

* -----------------------------------------------------------------------------
* AC-coupled inverter and driver
* -----------------------------------------------------------------------------

* The replica holds the gate at the inverter threshold, so the duty cycle
* does not depend on the amplifier output level.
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
