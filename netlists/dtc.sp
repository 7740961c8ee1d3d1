* -----------------------------------------------------------------------------
* dtc.sp    10-bit constant-slope digital-to-time converter
* -----------------------------------------------------------------------------

.subckt dtc in code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 bypass out vdd vss

* -----------------------------------------------------------------------------
* Filtered supply and supply-fraction reference
* -----------------------------------------------------------------------------

* The reset level, the DAC reference, the threshold stage and the ramp
* current all follow vf, so the delay is set by R C and ratios. The filter
* is kept at 25 Ohm because a slower vf carried the DAC charge of one code
* into the next edge (section 4 of the note, D9).
xrf    vdd vf vss rppd w=40u l=3.8u b=0 $ about 25 Ohm
xcf    vf  vss cap_cmim w=80u l=80u $ 9.6 pF, 6.6 GHz corner with xrf

* divider, 8 units of 6 kOhm: casc at 5/8, tap at 1/2 of vf
xdiv0  vf    dv1   vss rppd w=0.5u l=11.4u b=0
xdiv1  dv1   dv2   vss rppd w=0.5u l=11.4u b=0
xdiv2  dv2   casc  vss rppd w=0.5u l=11.4u b=0
xdiv3  casc  tap   vss rppd w=0.5u l=11.4u b=0
xdiv4  tap   dv5   vss rppd w=0.5u l=11.4u b=0
xdiv5  dv5   dv6   vss rppd w=0.5u l=11.4u b=0
xdiv6  dv6   dv7   vss rppd w=0.5u l=11.4u b=0
xdiv7  dv7   vss   vss rppd w=0.5u l=11.4u b=0
xtap_cap  tap  vss cap_cmim w=10u l=10u
xcasc_cap casc vss cap_cmim w=10u l=10u

* reference resistor, 15 kOhm: 37 uA at vf - tap = 0.6 V
xrr0   vf    rr1   vss rppd w=1u l=11.4u b=0
xrr1   rr1   rr2   vss rppd w=1u l=11.4u b=0
xrr2   rr2   rr3   vss rppd w=1u l=11.4u b=0
xrr3   rr3   rr4   vss rppd w=1u l=11.4u b=0
xrr4   rr4   rref  vss rppd w=1u l=11.4u b=0

* master, 1/12 of the sink, same L and finger width
* 9.4 uA/um, gm/ID 10.1 /V, vdsat 0.18 V at VGS 0.45 V, L 0.5 um (lv_nmos table)
xmst      rref   nbias  vss    vss  sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnbias_cap nbias vss cap_cmim w=40u l=40u $ 2.4 pF holds nbias against the sink's drain steps

* reference amplifier, as in the charge pump (resistor-fed tail, NMOS inputs)
xamp_bias_r vdd abias vss rppd w=0.5u l=20u b=3
xamp_bd   abias  abias  vss    vss  sg13_lv_nmos w=1u l=1u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xamp_t    amp_t  abias  vss    vss  sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* inputs gm/ID 20.6 /V at L 0.5 um, loads at L 1 um (lv_nmos, lv_pmos tables)
xamp_i1   amp_d  rref   amp_t  vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_i2   nbias  tap    amp_t  vss  sg13_lv_nmos w=2u l=0.5u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamp_l1   amp_d  amp_d  vdd    vdd  sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xamp_l2   nbias  amp_d  vdd    vdd  sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* -----------------------------------------------------------------------------
* Ramp sink and steering
* -----------------------------------------------------------------------------

* sink, 12 masters: about 0.44 mA at VGS 0.46 V (lv_nmos table, L 0.5 um)
xsrc      sdn    nbias  vss    vss  sg13_lv_nmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
* cascode, 18 uA/um at VGS 0.52 V, vdsat 0.19 V, L 0.3 um (lv_nmos table)
xcas      com    casc   sdn    vss  sg13_lv_nmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* ramp switch, 55 uA/um at VGS 0.73 V (lv_nmos table, L 0.13 um)
xswr      ramp   ina    mid    vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The stop switch opens once out has risen and the dump switch takes the
* current, so the sink stays saturated and its gate sees no code-dependent
* drain swing. It is on before every edge, so it is not in the timed path.
xstop     mid    outb   com    vss  sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xswd      vdd    dg     com    vss  sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdg    dg     ina    outb vdd vss sg13g2_nand2_1

* -----------------------------------------------------------------------------
* Input and reset timing
* -----------------------------------------------------------------------------

* timed path: in, inb, ina to the ramp switch
xbi1   inb    in     vdd vss sg13g2_inv_1
xbi2   ina    inb    vdd vss sg13g2_inv_4
xbi3   inb2   ina    vdd vss sg13g2_inv_2

* reset pulse, about 0.7 ns from the falling input (two delay cells)
xdly1  dly1   inb2   vdd vss sg13g2_dlygate4sd3_1
xdly2  dly    dly1   vdd vss sg13g2_dlygate4sd3_1
xdlyb  dlyb   dly    vdd vss sg13g2_inv_1
xrst   rst    inb2   dlyb vdd vss sg13g2_and2_1
xrst1  rstb   rst    vdd vss sg13g2_inv_1
xrst2  rstg   rstb   vdd vss sg13g2_inv_4
xrst3  rstp   rstg   vdd vss sg13g2_inv_4

* DAC enable, two stages after the reset switch opens
xen1   en1    rstp   vdd vss sg13g2_inv_1
xen2   en     en1    vdd vss sg13g2_inv_2

* bypass selects code 0 at the next reset
xbp1   bypb   bypass vdd vss sg13g2_inv_1
xbp2   byp    bypb   vdd vss sg13g2_inv_2

* reset to vf, 173 uA/um at VSG 1.2 V (lv_pmos table): 1.4 mA for the 0.22 pF ramp
xmr       ramp   rstp   vf     vf   sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The bridge node is reset to vf with a PMOS, because it swings below ground
* when the LSB bits fall and an NMOS reset there conducted (D8).
xml       lsb    rstp   vf     vf   sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* -----------------------------------------------------------------------------
* Capacitor DAC
* -----------------------------------------------------------------------------

* Unit 1.14 um square cap_cmim (1.95 fF, Mim.a minimum), repeated by m so every
* ratio is exact. Six binary MSBs sit on the ramp, four LSBs behind a one-unit
* bridge: 1 / (15 + 1) of a unit per LSB with no termination capacitor.
xc4    ramp  bot4 cap_cmim w=1.14u l=1.14u m=1
xc5    ramp  bot5 cap_cmim w=1.14u l=1.14u m=2
xc6    ramp  bot6 cap_cmim w=1.14u l=1.14u m=4
xc7    ramp  bot7 cap_cmim w=1.14u l=1.14u m=8
xc8    ramp  bot8 cap_cmim w=1.14u l=1.14u m=16
xc9    ramp  bot9 cap_cmim w=1.14u l=1.14u m=32
xc0    lsb   bot0 cap_cmim w=1.14u l=1.14u m=1
xc1    lsb   bot1 cap_cmim w=1.14u l=1.14u m=2
xc2    lsb   bot2 cap_cmim w=1.14u l=1.14u m=4
xc3    lsb   bot3 cap_cmim w=1.14u l=1.14u m=8
xcb    ramp  lsb  cap_cmim w=1.14u l=1.14u m=1
xcfix  ramp  vss  cap_cmim w=6.4u l=6.4u $ fixed part, start of code 0 about 70 mV above the trip

* -----------------------------------------------------------------------------
* Code path
* -----------------------------------------------------------------------------

* Each bit: one kit inverter at the pin, bypass, a latch open during the reset
* pulse, and a driver scaled with its capacitor. A bit at 0 pulls its bottom
* plate from vf to ground when the DAC is enabled, so the ramp starts lower
* and the delay grows with the code.
* driver unit per capacitor unit: NMOS 0.3 um, PMOS 0.6 um, about 5 ps on 1.95 fF
xcb9   cb9   code9 vdd vss sg13g2_inv_1
xor9   d9    cb9   byp vdd vss sg13g2_or2_1
xlat9  q9    d9    rstg vdd vss sg13g2_dlhq_1
xg9    g9    q9    en vdd vss sg13g2_and2_2
xdn9      bot9   g9     vss    vss  sg13_lv_nmos w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u
xdp9      bot9   g9     vf     vf   sg13_lv_pmos w=19.2u l=0.13u ng=16 as=4.008p ad=3.648p ps=28.28u pd=25.28u
xcb8   cb8   code8 vdd vss sg13g2_inv_1
xor8   d8    cb8   byp vdd vss sg13g2_or2_1
xlat8  q8    d8    rstg vdd vss sg13g2_dlhq_1
xg8    g8    q8    en vdd vss sg13g2_and2_2
xdn8      bot8   g8     vss    vss  sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xdp8      bot8   g8     vf     vf   sg13_lv_pmos w=9.6u l=0.13u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u
xcb7   cb7   code7 vdd vss sg13g2_inv_1
xor7   d7    cb7   byp vdd vss sg13g2_or2_1
xlat7  q7    d7    rstg vdd vss sg13g2_dlhq_1
xg7    g7    q7    en vdd vss sg13g2_and2_1
xdn7      bot7   g7     vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xdp7      bot7   g7     vf     vf   sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcb6   cb6   code6 vdd vss sg13g2_inv_1
xor6   d6    cb6   byp vdd vss sg13g2_or2_1
xlat6  q6    d6    rstg vdd vss sg13g2_dlhq_1
xg6    g6    q6    en vdd vss sg13g2_and2_1
xdn6      bot6   g6     vss    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdp6      bot6   g6     vf     vf   sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xcb5   cb5   code5 vdd vss sg13g2_inv_1
xor5   d5    cb5   byp vdd vss sg13g2_or2_1
xlat5  q5    d5    rstg vdd vss sg13g2_dlhq_1
xg5    g5    q5    en vdd vss sg13g2_and2_1
xdn5      bot5   g5     vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp5      bot5   g5     vf     vf   sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcb4   cb4   code4 vdd vss sg13g2_inv_1
xor4   d4    cb4   byp vdd vss sg13g2_or2_1
xlat4  q4    d4    rstg vdd vss sg13g2_dlhq_1
xg4    g4    q4    en vdd vss sg13g2_and2_1
xdn4      bot4   g4     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp4      bot4   g4     vf     vf   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcb3   cb3   code3 vdd vss sg13g2_inv_1
xor3   d3    cb3   byp vdd vss sg13g2_or2_1
xlat3  q3    d3    rstg vdd vss sg13g2_dlhq_1
xg3    g3    q3    en vdd vss sg13g2_and2_1
xdn3      bot3   g3     vss    vss  sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xdp3      bot3   g3     vf     vf   sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xcb2   cb2   code2 vdd vss sg13g2_inv_1
xor2   d2    cb2   byp vdd vss sg13g2_or2_1
xlat2  q2    d2    rstg vdd vss sg13g2_dlhq_1
xg2    g2    q2    en vdd vss sg13g2_and2_1
xdn2      bot2   g2     vss    vss  sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xdp2      bot2   g2     vf     vf   sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xcb1   cb1   code1 vdd vss sg13g2_inv_1
xor1   d1    cb1   byp vdd vss sg13g2_or2_1
xlat1  q1    d1    rstg vdd vss sg13g2_dlhq_1
xg1    g1    q1    en vdd vss sg13g2_and2_1
xdn1      bot1   g1     vss    vss  sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp1      bot1   g1     vf     vf   sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xcb0   cb0   code0 vdd vss sg13g2_inv_1
xor0   d0    cb0   byp vdd vss sg13g2_or2_1
xlat0  q0    d0    rstg vdd vss sg13g2_dlhq_1
xg0    g0    q0    en vdd vss sg13g2_and2_1
xdn0      bot0   g0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp0      bot0   g0     vf     vf   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* -----------------------------------------------------------------------------
* Threshold and output
* -----------------------------------------------------------------------------

* The header is off while the input is low, so the stage draws no current
* while the ramp waits at its start. Trip about 0.40 V (hand run, tt).
xthh      hd     inb2   vf     vf   sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xthp      thr    ramp   hd     vf   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xthn      thr    ramp   vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* skewed low, so ob falls early on the rising thr
xo1n      ob     thr    vss    vss  sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xo1p      ob     thr    vf     vf   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* inv_8 gives out a 34 ps rise into the detector, a retimer clock pin and 10 fF
xo2    out    ob     vf vss sg13g2_inv_8
xo3    outb   out    vf vss sg13g2_inv_1

* wire load estimates
cw_ramp ramp vss 5f
cw_lsb  lsb  vss 0.3f
cw_out  out  vss 3f

.ends dtc
