* -----------------------------------------------------------------------------
* mmd.sp    behavioural multi-modulus divider on the clock phase
* -----------------------------------------------------------------------------

.subckt mmd clk p2 p1 p0 out vdd vss
.param delay=356.91p  rise=25p  tau=15p

* ---------------------------------------------------------------------------
* Input phase
* ---------------------------------------------------------------------------
* clk carries the input rate in GHz above vss. The phase in cycles is its
* integral, held at zero for the operating point.
brun   run   0 v=time > 0 ? 1 : 0
bphase 0 phase i=v(run)*v(clk,vss)*1e-3
cphase phase 0 1p
rphase phase 0 1e15

* ---------------------------------------------------------------------------
* Launch and next launch
* ---------------------------------------------------------------------------
* launch is the clock edge, in whole cycles of phase, that starts the present
* output cycle, and next the edge that ends it. Both are stored less the
* first launch at 8 cycles, because the operating point leaves every state
* node at zero. next loads launch + N over the period before the p0 read, and
* launch follows next at every other time.
blaunch launch 0 v=nint(v(lreg)) + 8
bnext   next   0 v=nint(v(treg)) + 8
bsince  since  0 v=v(phase) - v(launch)

* The edges and the reads wait while launch differs from next, that is from
* the load of next until launch has followed it.
bvalid valid 0 v=abs(v(lreg) + 8 - v(next)) < 0.25 ? 1 : 0

* ---------------------------------------------------------------------------
* Ratio bits
* ---------------------------------------------------------------------------
* p1 is read two and p2 seven clock periods after out rises, each over the
* period before its read. p2 is stored inverted, so that the divider starts
* as if it had read p2 high.
blag lag 0 v=delay*1e9*v(clk,vss)
bread1 0 b1 i=(1p/tau)*v(valid)*(v(since) >= v(lag) + 1 && v(since) < v(lag) + 2 ? 1 : 0)
+ *((v(p1,vss) > 0.5*v(vdd,vss) ? 1 : 0) - v(b1))
cb1 b1 0 1p
rb1 b1 0 1e15
bread2 0 nb2 i=(1p/tau)*v(valid)*(v(since) >= v(lag) + 6 && v(since) < v(lag) + 7 ? 1 : 0)
+ *((v(p2,vss) > 0.5*v(vdd,vss) ? 0 : 1) - v(nb2))
cnb2 nb2 0 1p
rnb2 nb2 0 1e15
bbit1 bit1 0 v=v(b1) > 0.5 ? 1 : 0
bbit2 bit2 0 v=v(nb2) < 0.5 ? 1 : 0

* ---------------------------------------------------------------------------
* Registers
* ---------------------------------------------------------------------------
* p0 is read at the clock edge that leaves state A in the last cell-1 cycle,
* 7 + 4 p2 + 2 p1 periods after the launch, so next loads over the period
* before that edge with p0 taken live. p2 must stay high (ratios 12 to 15),
* because for lower ratios the load would come ahead of the p2 read.
btrig_load trig_load 0 v=v(valid) > 0.5 && v(since) >= 6 + 4*v(bit2) + 2*v(bit1) ? 1 : 0
bleft_load left_load 0 v=(6.95 + 4*v(bit2) + 2*v(bit1) - v(since))/max(v(clk,vss), 0.1) - 0.003
aload trig_load left_load NULL load load_shot
btreg 0 treg i=(1p/tau)*v(load)*(v(launch) + 4*v(bit2) + 2*v(bit1)
+ + (v(p0,vss) > 0.5*v(vdd,vss) ? 1 : 0) - v(treg))
ctreg treg 0 1p
rtreg treg 0 1e15
blreg 0 lreg i=(1p/tau)*(1 - v(load))*(nint(v(treg)) - v(lreg))
clreg lreg 0 1p
rlreg lreg 0 1e15

* The load window is a one-shot, so that its breakpoints put time points
* into the window however long the step. The trapezoidal rule rings on a
* relaxation that is stepped coarsely and would leave next off its integer.
.model load_shot oneshot(cntl_array=[-1 0 1] pw_array=[0 0 1e-9] clk_trig=0.5 pos_edge_trig=true
+ out_low=0 out_high=1 rise_delay=1e-12 rise_time=1e-12 fall_delay=0 fall_time=1e-12
+ retrig=false)

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* Each edge is the falling ramp of a one-shot triggered at the clock edge
* that launches it, with the pulse width set to the time left to the edge's
* centre: delay after the launch for the rising edge, and five clock
* periods later for the falling edge. The one-shot places time points at
* both ends of its ramp, so the crossing time comes from the integral and
* not from the time step.
btrig_rise trig_rise 0 v=v(valid) > 0.5 && v(since) >= 0 && v(since) < 5 ? 1 : 0
btrig_fall trig_fall 0 v=v(valid) > 0.5 && v(since) >= 5 && v(since) < 9 ? 1 : 0
bleft_rise left_rise 0 v=delay*1e9 - v(since)/max(v(clk,vss), 0.1) - rise*0.5e9
bleft_fall left_fall 0 v=delay*1e9 - (v(since) - 5)/max(v(clk,vss), 0.1) - rise*0.5e9
arise trig_rise left_rise NULL hold_rise edge_shot
afall trig_fall left_fall NULL hold_fall edge_shot
.model edge_shot oneshot(cntl_array=[-1 0 1] pw_array=[0 0 1e-9] clk_trig=0.5 pos_edge_trig=true
+ out_low=0 out_high=1 rise_delay=-1e-12 rise_time=1e-12 fall_delay=0 fall_time={rise}
+ retrig=false)

bout out 0 v=v(vss) + v(vdd,vss)*(v(trig_rise) > 0.5 ? 1 - v(hold_rise)
+ : (v(trig_fall) > 0.5 ? v(hold_fall) : 0))

.ends mmd
