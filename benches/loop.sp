ALLOQ closed loop
* -----------------------------------------------------------------------------
* loop.sp    Whole loop around the analog top
* -----------------------------------------------------------------------------

* The bench writes both files into the run folder beside a copy of this deck.
* The cell file holds the models header, the cell netlists, the analog top and
* the start-state flags of its transistor cells. The parameter file holds the
* run's values and the logic's model with its two words, because ngspice
* passes no parameter into the string arguments of d_cosim.
.include loop_cells.sp
.include loop_parameters.sp

.func bit(word, n) {floor(word/pow(2, n)) - 2*floor(word/pow(2, n + 1))}
.param trim_word = {trim_code + 64*(trim_code < 0)}
.param tank_kick = 0.1

* -----------------------------------------------------------------------------
* Supply and static levels
* -----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vband0   band0   0 {vdd*(band_count > 0)}
vband1   band1   0 {vdd*(band_count > 1)}
vband2   band2   0 {vdd*(band_count > 2)}
vband3   band3   0 {vdd*(band_count > 3)}
vband4   band4   0 {vdd*(band_count > 4)}
vband5   band5   0 {vdd*(band_count > 5)}
vband6   band6   0 {vdd*(band_count > 6)}
vband7   band7   0 {vdd*(band_count > 7)}
vband8   band8   0 {vdd*(band_count > 8)}
vband9   band9   0 {vdd*(band_count > 9)}
vband10  band10  0 {vdd*(band_count > 10)}
vband11  band11  0 {vdd*(band_count > 11)}
vband12  band12  0 {vdd*(band_count > 12)}
vband13  band13  0 {vdd*(band_count > 13)}
vband14  band14  0 {vdd*(band_count > 14)}
vicp0    icp0    0 {vdd*bit(pump_code, 0)}
vicp1    icp1    0 {vdd*bit(pump_code, 1)}
vicp2    icp2    0 {vdd*bit(pump_code, 2)}
vtrim0   trim0   0 {vdd*bit(trim_word, 0)}
vtrim1   trim1   0 {vdd*bit(trim_word, 1)}
vtrim2   trim2   0 {vdd*bit(trim_word, 2)}
vtrim3   trim3   0 {vdd*bit(trim_word, 3)}
vtrim4   trim4   0 {vdd*bit(trim_word, 4)}
vtrim5   trim5   0 {vdd*bit(trim_word, 5)}
vpreset  preset  0 0
vbypass  bypass  0 0
ven      en      0 {vdd}

* -----------------------------------------------------------------------------
* Reference, 0.5 V sine behind 50 Ohm
* -----------------------------------------------------------------------------

* The sine rests at zero and starts rising at ref_delay, so the AC-coupled
* buffer sees no DC step.
vref ref_source 0 sin(0 0.5 250meg {ref_delay})
rref ref_source ref_in 50

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------

* With reset_n high from the start, the logic's preload also fills its run
* synchronizer, so words A and B hold steps 1 and 2 until the first rising
* edge of clk_logic and advance from then on.
vreset reset_n 0 {vdd}
alogic_in [reset_n clk_logic] [reset_d clk_d] logic_in
alogic [reset_d clk_d]
+ [w23_d w22_d w21_d w20_d w19_d w18_d w17_d w16_d w15_d w14_d w13_d w12_d
+ w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] logic
alogic_out [w23_d w22_d w21_d w20_d w19_d w18_d w17_d w16_d w15_d w14_d w13_d w12_d
+ w11_d w10_d w9_d w8_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0] logic_out

* One threshold, because a level between two reads as unknown and the logic
* counts 0-x-1 as two rising edges. The tiny delay hands the first levels
* over before the logic's preload starts.
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-17
+ fall_delay=1e-17)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------

xalloq ref_in
+ words23 words22 words21 words20 words19 words18 words17 words16 words15 words14 words13 words12
+ words11 words10 words9 words8 words7 words6 words5 words4 words3 words2 words1 words0
+ clk_logic
+ band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4 band3 band2 band1 band0
+ icp2 icp1 icp0 trim5 trim4 trim3 trim2 trim1 trim0 preset bypass en vtune
+ lane0_ip lane0_in lane0_qp lane0_qn lane1_ip lane1_in lane1_qp lane1_qn
+ lane2_ip lane2_in lane2_qp lane2_qn lane3_ip lane3_in lane3_qp lane3_qn
+ gray2 gray1 gray0 signs1 signs0 ref_lost sign vdd 0 alloq_analog

.ic v(vtune)={vtune_preset}

* -----------------------------------------------------------------------------
* Start states of the transistor cells
* -----------------------------------------------------------------------------

* A transistor tank has no DC reason to leave its symmetric point, so the
* drains start tank_kick apart.
.if (tank_start == 1)
.ic v(xalloq.drain_p)={vdd+tank_kick/2} v(xalloq.drain_n)={vdd-tank_kick/2}
.endif

* The quadrature divider starts with I high, which gives the mmd a high
* clock. Its TSPC stages do not converge with a mid-level clock.
.if (divider_start == 1)
.ic v(xalloq.phase_ip)={vdd-0.2} v(xalloq.phase_in)={vdd-0.4}
.ic v(xalloq.mmd_clk)={vdd}
.endif

* Without a sine the reference buffer's hysteresis stage keeps a rail, and
* the retimer's start states assume that ref rests high.
.if (reference_start == 1)
.ic v(xalloq.xref_buffer.stage2)=0
.endif

* The detector's flip-flops, its sign latch and the pump drivers start reset.
.if (detector_start == 1)
.ic v(xalloq.xpfd.qup)=0 v(xalloq.xpfd.qdn)=0 v(xalloq.xpfd.qupb)={vdd} v(xalloq.xpfd.qdnb)={vdd}
.ic v(xalloq.xpfd.sign_q)=0 v(xalloq.xpfd.sign_qb)={vdd}
.ic v(xalloq.up)=0 v(xalloq.upb)={vdd} v(xalloq.down)=0 v(xalloq.downb)={vdd}
.endif

.if (retimer_start == 1)
.include loop_retimer_start.sp
.endif

* -----------------------------------------------------------------------------
* Reference buffer start
* -----------------------------------------------------------------------------

* The buffer's self-bias node settles over some 20 reference periods once the
* sine runs. The testbench holds it at the level that the buffer's own
* driven run reaches at the sine's rising zero crossing, and lets go as the
* sine starts, so that the edges run at 4 ns from the first. A level of 0
* leaves the node free.
.if (ref_self > 0)
vself_hold self_source 0 {ref_self}
vself_gate self_gate 0 pwl(0 1 {ref_delay} 1 {ref_delay + 10e-12} 0)
sself self_source xalloq.xref_buffer.self self_gate 0 self_switch
.model self_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
.endif

* -----------------------------------------------------------------------------
* Preset hold
* -----------------------------------------------------------------------------

* The testbench holds the pump node at the preset until the oscillator's
* amplitude and bias have settled, then opens the switch between two
* comparisons. Nothing of it stays in the loop after release. A release
* time of 0 leaves the pump node free from the start.
.if (release_time > 0)
vhold hold_source 0 {vtune_preset}
vhold_gate hold_gate 0 pwl(0 1 {release_time} 1 {release_time + 10e-12} 0)
shold hold_source vtune hold_gate 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
.endif

* -----------------------------------------------------------------------------
* Solver and output
* -----------------------------------------------------------------------------

.save v(xalloq.ref) v(xalloq.fb) v(vtune) i(vsupply) v(xalloq.vtune_vco)
+ v(xalloq.xloop_filter.mid) v(xalloq.mmd_clk)

* The logic's bridges make ngspice cut trtol to 1, which doubles the time
* points on every digital edge. Where the maximum step already resolves the
* tank, the usual trtol of 7 is restored. It is set here because ngspice
* applies .options even inside a false .if block.
.control
set num_threads=1
if restore_trtol = 1
  option xtrtol=7
end
tran $&max_step $&stop_time 0 $&max_step
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(xalloq.ref) v(xalloq.fb) v(vtune) i(vsupply) v(xalloq.vtune_vco)
+ v(xalloq.xloop_filter.mid) v(xalloq.mmd_clk)
.endc

.end
