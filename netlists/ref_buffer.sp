* -----------------------------------------------------------------------------
* ref_buffer.sp    self-biased AC-coupled reference buffer
* -----------------------------------------------------------------------------

.subckt ref_buffer in out vdd vss

* ------------------------------------------------------------------ coupling
* 30 um square MIM (1.35 pF) keeps the gate divider loss near 10%
xcac in self cap_cmim w=30u l=30u

* ------------------------------------------------------------------ self-biased stage
* Wide enough for an estimated 0.18 ps rms edge jitter (refbuf bench, tt).
* At the 0.61 V trip point the tables give nmos 20 uA/um, gm/ID 10 /V, fT 26 GHz and
* pmos 11.6 uA/um, gm/ID 9.6 /V, fT 15 GHz at L 0.13 um, so the pmos is twice as wide.
* The nmos carries 23 uA/um at this bias, 1.1 times its table density.
xn1 stage1 self vss vss sg13_lv_nmos w=12u l=0.13u ng=8  as=2.73p ad=2.28p ps=18.64u pd=15.04u
xp1 stage1 self vdd vdd sg13_lv_pmos w=24u l=0.13u ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u
* 20 kOhm feedback, 6 MHz high-pass corner with the coupling cap
xrfb stage1 self vss rppd w=0.5u l=39u b=0

* ------------------------------------------------------------------ hysteresis stage
* Without a sine stage1 rests at the trip point. The second stage is a
* Schmitt inverter, so that it keeps a rail there and out rests at a logic
* level instead of mid-rail. Its stacks have the first stage's pmos to nmos
* ratio, so its thresholds centre on the first stage's rest level. The
* feedback pair sets them 0.572 and 0.643 V at tt (DC sweep), about 5 ps of
* edge shift at the slope of stage1, the same on both edges.
xn2a stage2_n stage1 vss      vss sg13_lv_nmos w=6u  l=0.13u ng=4 as=1.53p ad=1.14p ps=10.04u pd=7.52u
xn2b stage2   stage1 stage2_n vss sg13_lv_nmos w=6u  l=0.13u ng=4 as=1.53p ad=1.14p ps=10.04u pd=7.52u
xp2a stage2_p stage1 vdd      vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
xp2b stage2   stage1 stage2_p vdd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u
xn2f stage2_n stage2 vdd      vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.87u pd=1.87u
xp2f stage2_p stage2 vss      vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.07u pd=3.07u

* ------------------------------------------------------------------ output inverter
* Same pmos to nmos ratio as the first stage, so the duty cycle stays near 50%.
xn3 out    stage2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xp3 out    stage2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u

* ------------------------------------------------------------------ wiring
* wire load estimate
cw1 stage1 vss 2f
* wire load estimate
cw2 stage2 vss 2f

.ends ref_buffer
