* -----------------------------------------------------------------------------
* quad_divider.sp    CML master-slave divide-by-2, I/Q outputs
* -----------------------------------------------------------------------------

.subckt quad_divider clkp clkn ip in qp qn ibias vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* tail reference, gm/ID 10.5 /V, 12 uA/um, fT 8.4 GHz, vdsat 0.18 V at L 0.3 um (lv_nmos table)
* one 8u finger, the tails' own finger width, so the mirror ratio is a finger count
* matching: sigma Vos 2.5 mV, 0.0001 deg/mV, 0.0003 deg (doc/notes/quadrature.md, 5)
xmdiode  ibias ibias vss vss sg13_lv_nmos w=8u l=0.3u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Clock common mode at 0.83 vdd (1.0 V at tt).  At 0.58 vdd the tails sat at
* 68 mV and the divider did not start (divider bench, tt).
xrcmtop  vdd vcm vss rppd w=0.5u l=7.5u
xrcmbot  vcm vss vss rppd w=0.5u l=38.2u
xccm     vcm vss cap_cmim w=20u l=20u

* clock coupling, about 220 fF against 66 fF of gate on each phase
xccp     clkp gckp cap_cmim w=12u l=12u
xccn     clkn gckn cap_cmim w=12u l=12u
xrbp     gckp vcm vss rppd w=0.5u l=10u
xrbn     gckn vcm vss rppd w=0.5u l=10u

* -----------------------------------------------------------------------------
* Master latch (I), transparent while clkp is high
* -----------------------------------------------------------------------------

* ratio 26, 2.1 mA, gm/ID 11 /V, 11 uA/um, fT 8.0 GHz at L 0.3 um (lv_nmos table)
* It carries 10 uA/um at VDS 0.19 V, just above its 0.18 V vdsat, against 12 uA/um in
* the table at VDS 0.6 V, so the tail gets 2.1 mA rather than 2.6 mA.
* matching: sigma Vos 0.51 mV, 0.089 deg/mV, 0.05 deg (both tails 0.07 deg)
xmtm     tailm ibias vss vss sg13_lv_nmos w=208u l=0.3u ng=26
+ as=41.92p ad=39.52p ps=234.5u pd=217.9u

* switch, 88 uA/um when on, vdsat 0.30 V, fT 56 GHz at L 0.13 um (lv_nmos table)
* matching: sigma Vos 2.5 mV each, 0.055 and 0.039 deg/mV, 0.17 deg, the largest
* share of the divider's 0.90 deg at 3 sigma against its 1 deg budget
xmckm1   trackm gckp tailm vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmckm2   holdm gckn tailm vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u

* Data pair takes the slave output crossed.  With 16u data and 12u cross pairs
* the swing decayed at 7.15 GHz (divider bench, tt).
* 33 uA/um while tracking, gm/ID 8.5 /V, fT 34 GHz at L 0.13 um (lv_nmos table)
* matching: sigma Vos 2.6 mV each, 0.021 deg/mV each, 0.08 deg
xmdm1    in qn trackm vss sg13_lv_nmos w=32u l=0.13u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmdm2    ip qp trackm vss sg13_lv_nmos w=32u l=0.13u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

* 44 uA/um while holding, gm/ID 7.6 /V, fT 40 GHz at L 0.13 um (lv_nmos table)
* matching: sigma Vos 2.8 mV each, 0.025 and 0.022 deg/mV, 0.09 deg
xmxm1    in ip holdm vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmxm2    ip in holdm vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u

* about 280 ohm, sigma dR/R 0.36 %, under 0.001 deg/%
xrlip    vdd ip vss rppd w=4u l=4.04u
xrlin    vdd in vss rppd w=4u l=4.04u

* -----------------------------------------------------------------------------
* Slave latch (Q), transparent while clkn is high
* -----------------------------------------------------------------------------

* tail, switches and pairs as in the master, with the same shares of the budget
xmts     tails ibias vss vss sg13_lv_nmos w=208u l=0.3u ng=26
+ as=41.92p ad=39.52p ps=234.5u pd=217.9u

xmcks1   tracks gckn tails vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmcks2   holds gckp tails vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u

xmds1    qn ip tracks vss sg13_lv_nmos w=32u l=0.13u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xmds2    qp in tracks vss sg13_lv_nmos w=32u l=0.13u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

xmxs1    qn qp holds vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u
xmxs2    qp qn holds vss sg13_lv_nmos w=24u l=0.13u ng=8
+ as=5.46p ad=4.56p ps=33.64u pd=27.04u

xrlqp    vdd qp vss rppd w=4u l=4.04u
xrlqn    vdd qn vss rppd w=4u l=4.04u

.ends quad_divider
