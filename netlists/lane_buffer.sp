* -----------------------------------------------------------------------------
* lane_buffer.sp    CML I/Q buffer for one lane
* -----------------------------------------------------------------------------

.subckt lane_buffer ip in qp qn oip oin oqp oqn ibias vdd vss

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

* gm/ID 10.5 /V, 12 uA/um, fT 8.4 GHz, vdsat 0.18 V at L 0.3 um (lv_nmos table)
xmdiode  ibias ibias vss vss sg13_lv_nmos w=8u l=0.3u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u

* -----------------------------------------------------------------------------
* Input coupling
* -----------------------------------------------------------------------------

* Each gate is AC-coupled and biased from its own drain, so the divider
* offset is blocked and the pair offset is divided by 1 + gm R.  With the pairs
* DC-coupled, lane duty over mismatch left its 48 to 52 % range.
* about 150 fF against 20 fF of gate, corner near 100 MHz
xccip    ip  gip cap_cmim w=10u l=10u
xccin    in  gin cap_cmim w=10u l=10u
xccqp    qp  gqp cap_cmim w=10u l=10u
xccqn    qn  gqn cap_cmim w=10u l=10u

* About 10 kOhm, gates at 0.90 V (op, tt).  With 20 kOhm the bias was still
* settling 7 ns after start, and the Q duty read 49.71 % (quadrature bench, tt).
xrbip    gip oin vss rppd w=0.5u l=19u
xrbin    gin oip vss rppd w=0.5u l=19u
xrbqp    gqp oqn vss rppd w=0.5u l=19u
xrbqn    gqn oqp vss rppd w=0.5u l=19u

* -----------------------------------------------------------------------------
* I stage
* -----------------------------------------------------------------------------

* ratio 27, 2.0 mA, 9.1 uA/um against 12 uA/um at gm/ID 10.5 /V, L 0.3 um (lv_nmos table)
* The tail sits at VDS 0.12 V, below its 0.18 V vdsat, so it carries 2.0 mA, not 2.7 mA.
xmti     taili ibias vss vss sg13_lv_nmos w=216u l=0.3u ng=108
+ as=41.64p ad=41.04p ps=261.6u pd=257u

* 82 uA/um, gm/ID 5.8 /V, fT 55 GHz at L 0.13 um (lv_nmos table).  Kept at 12u because
* four lanes load the divider.  With 24u the divider stopped at 7.15 GHz
* (divider bench, tt), and with 16u the converter lost its clock at 7.47 GHz
* (slow, 0.8 V drive).
xmi1     oin gip taili vss sg13_lv_nmos w=12u l=0.13u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmi2     oip gin taili vss sg13_lv_nmos w=12u l=0.13u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u

* about 300 ohm, 35 ps into 100 fF
xrlip    vdd oip vss rppd w=4u l=4.35u
xrlin    vdd oin vss rppd w=4u l=4.35u

* -----------------------------------------------------------------------------
* Q stage
* -----------------------------------------------------------------------------

xmtq     tailq ibias vss vss sg13_lv_nmos w=216u l=0.3u ng=108
+ as=41.64p ad=41.04p ps=261.6u pd=257u

xmq1     oqn gqp tailq vss sg13_lv_nmos w=12u l=0.13u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u
xmq2     oqp gqn tailq vss sg13_lv_nmos w=12u l=0.13u ng=6
+ as=2.88p ad=2.28p ps=18.88u pd=14.28u

xrlqp    vdd oqp vss rppd w=4u l=4.35u
xrlqn    vdd oqn vss rppd w=4u l=4.35u

* -----------------------------------------------------------------------------
* Wire load estimates
* -----------------------------------------------------------------------------

cwip     ip  vss 2f
cwin     in  vss 2f
cwqp     qp  vss 2f
cwqn     qn  vss 2f
cwoip    oip vss 5f
cwoin    oin vss 5f
cwoqp    oqp vss 5f
cwoqn    oqn vss 5f

.ends lane_buffer
