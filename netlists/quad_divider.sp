* -----------------------------------------------------------------------------
* quad_divider.sp    CML master-slave divide-by-2, I/Q outputs
* -----------------------------------------------------------------------------

.subckt quad_divider clkp clkn ip in qp qn ibias vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* tail reference, gm/ID 10.5 /V, 12 uA/um, fT 8.4 GHz, vdsat 0.18 V at L 0.3 um (lv_nmos table)
xmdiode  ibias ibias vss vss sg13_lv_nmos w=8u l=0.3u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u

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
xmtm     tailm ibias vss vss sg13_lv_nmos w=208u l=0.3u ng=104
+ as=40.12p ad=39.52p ps=252.1u pd=247.5u

* switch, 88 uA/um when on, vdsat 0.30 V, fT 56 GHz at L 0.13 um (lv_nmos table)
xmckm1   trackm gckp tailm vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
xmckm2   holdm gckn tailm vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u

* Data pair takes the slave output crossed.  With 16u data and 12u cross pairs
* the swing decayed at 7.15 GHz (divider bench, tt).
* 33 uA/um while tracking, gm/ID 8.5 /V, fT 34 GHz at L 0.13 um (lv_nmos table)
xmdm1    in qn trackm vss sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u
xmdm2    ip qp trackm vss sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u

* 44 uA/um while holding, gm/ID 7.6 /V, fT 40 GHz at L 0.13 um (lv_nmos table)
xmxm1    in ip holdm vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
xmxm2    ip in holdm vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u

* about 280 ohm
xrlip    vdd ip vss rppd w=4u l=4.04u
xrlin    vdd in vss rppd w=4u l=4.04u

* -----------------------------------------------------------------------------
* Slave latch (Q), transparent while clkn is high
* -----------------------------------------------------------------------------

xmts     tails ibias vss vss sg13_lv_nmos w=208u l=0.3u ng=104
+ as=40.12p ad=39.52p ps=252.1u pd=247.5u

xmcks1   tracks gckn tails vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
xmcks2   holds gckp tails vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u

xmds1    qn ip tracks vss sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u
xmds2    qp in tracks vss sg13_lv_nmos w=32u l=0.13u ng=16
+ as=6.68p ad=6.08p ps=42.68u pd=38.08u

xmxs1    qn qp holds vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
xmxs2    qp qn holds vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u

xrlqp    vdd qp vss rppd w=4u l=4.04u
xrlqn    vdd qn vss rppd w=4u l=4.04u

* -----------------------------------------------------------------------------
* Wire load estimates
* -----------------------------------------------------------------------------

cwip     ip   vss 5f
cwin     in   vss 5f
cwqp     qp   vss 5f
cwqn     qn   vss 5f
cwgckp   gckp vss 3f
cwgckn   gckn vss 3f

.ends quad_divider
