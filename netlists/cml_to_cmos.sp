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

* ratio 6, 170 uA at tt.  Ratio 8 took the converter to 1.08 mW at fast.
xmtail   cs nref vss vss sg13_lv_nmos w=6u l=0.5u ng=6
+ as=1.44p ad=1.14p ps=10.88u pd=8.28u
* 10.6 uA/um in the pair, gm/ID 12.2 /V, fT 17 GHz at L 0.13 um (lv_nmos table)
xm1      d1 n1 cs vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm2      amp p1 cs vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
* mirror load, 10.6 uA/um, gm/ID 9.9 /V, fT 14 GHz at L 0.13 um (lv_pmos table)
xm3      d1 d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
xm4      amp d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u

* -----------------------------------------------------------------------------
* Self-biased inverters and driver
* -----------------------------------------------------------------------------

* Each inverter is AC-coupled and held at its own threshold by a resistor
* from its output, so no offset ahead of it reaches the duty.  A replica bias
* with the inverter DC-coupled to the driver spread the duty from 22 to 66 %
* over six mismatch seeds at slow, because the inverter gain carried the
* replica offset to the driver input.
* 75 fF coupling, 20 kohm feedback, 2 um nmos and 4 um pmos at L 0.13 um
xcc1     amp g1 cap_cmim w=7u l=7u
xrf1     inv1 g1 vss rppd w=0.5u l=37u
xmn1     inv1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1     inv1 g1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

* The second stage copies the driver's NMOS (sg13g2_inv_4) with a 4 um PMOS
* in place of 4.48 um, so its output rests a little below the driver's
* threshold.  That holds the duty near 50.8 % at slow and fast, where the
* mmd fails at 47.1 % and passes at 53.2 %.  A kit sg13g2_inv_4 here gave
* 49.3 % at slow.
xcc2     inv1 g2 cap_cmim w=7u l=7u
xrf2     inv2 g2 vss rppd w=0.5u l=37u
xmn2     inv2 g2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4
+ as=0.78p ad=0.56p ps=6.56u pd=4.48u
xmp2     inv2 g2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
+ as=1.06p ad=0.76p ps=8.0u pd=5.4u

* FO4 delay 63.7 ps rising, 66.9 ps falling (cells table)
xinvout  out inv2 vdd vss sg13g2_inv_4

* -----------------------------------------------------------------------------
* Wire load estimates
* -----------------------------------------------------------------------------

cwp1     p1   vss 1f
cwn1     n1   vss 1f
cwamp    amp  vss 1f
cwg1     g1   vss 1f
cwinv1   inv1 vss 1f
cwg2     g2   vss 1f
cwinv2   inv2 vss 1f
cwout    out  vss 3f

.ends cml_to_cmos
