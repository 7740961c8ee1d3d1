* -----------------------------------------------------------------------------
* bias.sp    constant-gm bias with start-up and enable
* -----------------------------------------------------------------------------

.subckt bias en iout_vco iout_div iout_lane0 iout_lane1 iout_lane2 iout_lane3 vdd vss

* ------------------------------------------------------------------ enable
xenp  enb en vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xenn  enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off state: pgate to vdd, ngate to vss
xoffp pgate en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn ngate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------ beta multiplier
* 25 uA a branch: nmos 12.7 uA/um at 0.53 V, gm/ID 6.9 /V, fT 1.69 GHz (lv_nmos table, L=1u)
xm1 ngate ngate vss    vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
* gm/ID 11.9 /V, 3.28 uA/um, fT 0.89 GHz at L 1 um (lv_nmos table)
xm2 pgate ngate source vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* gm/ID 5.0 /V, 6.5 uA/um, fT 0.59 GHz, vdsat 0.32 V at L 1 um (lv_pmos table)
xm3 ngate pgate vdd    vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u
xm4 pgate pgate vdd    vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u
* about 5 kOhm, length set for 101 uA outputs (bias bench, tt)
xrs source vss vss rppd w=1u l=19.4u b=0

* ------------------------------------------------------------------ start-up
* Weak pull-up, which the core overrides once M1 conducts.
* L 10 um is not in the swept tables. The leg draws 1.1 uA at tt once running (op).
xsup  kick  enb   vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsoff kick  enb   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* On at VGS 0.53 V it sinks 0.54 uA/um against 8.1 uA/um in the table, so kick stays at 5.5 mV.
xssen kick  ngate vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xskck pgate kick  vss vss sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------ outputs
* Four times the core pmos, 6.3 uA/um at VGS 0.74 V and vdsat 0.32 V (op, tt)
* gm/ID 5.0 /V, 6.5 uA/um, fT 0.59 GHz at L 1 um (lv_pmos table)
xovco  iout_vco   pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xodiv  iout_div   pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xol0   iout_lane0 pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xol1   iout_lane1 pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xol2   iout_lane2 pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xol3   iout_lane3 pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u

.ends bias
