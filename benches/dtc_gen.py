# -----------------------------------------------------------------------------
# dtc_gen.py    writes the DTC testbench deck
# -----------------------------------------------------------------------------

import os

# times in ns
TREF    = 4.0      # reference period
CYCLES  = 64       # cycles of the code sweep
CHANGE  = 2.5      # code changes this far into the cycle before its own
EDGE    = 0.03     # source edge
BITS    = 10
MID     = 512      # code of the supply run
WIDTH   = 100      # longest source line


# ------------------------------------------------------------------ code sequence
# 64 codes from 0 to 1023 that straddle every carry of bit 5 and up
def code(k):
    return 32 * ((k + 1) // 2) - k % 2

codes = [code(k) for k in range(CYCLES)]

# The source drives a kit inverter, so it carries the complement. With
# sweep=0 every level is that of the mid code, for the supply run.
def level_text(bit, value):
    if (MID >> bit) & 1:
        return "0" if value else "{vdd*sweep}"
    return "{vdd*(1-sweep)}" if value else "{vdd}"

def pwl_tokens(bit):
    level = (codes[0] >> bit) & 1
    tokens = ["0", level_text(bit, level)]
    for k in range(1, CYCLES):
        new = (codes[k] >> bit) & 1
        if new != level:
            t = TREF * (k - 1) + CHANGE
            tokens += [f"{t:.2f}n", level_text(bit, level), f"{t + EDGE:.2f}n",
                       level_text(bit, new)]
        level = new
    return tokens

def wrap(head, tokens):
    lines = []
    line = head + "pwl("
    for token in tokens:
        if len(line) + len(token) > WIDTH:
            lines.append(line)
            line = "+ "
        line += token + " "
    lines.append(line.rstrip() + ")")
    return lines


# ------------------------------------------------------------------ deck
L = []
a = L.append
a("dtc bench: code sweep, bypass, supply step, power")
a("* -----------------------------------------------------------------------------")
a("* dtc.sp    Digital-to-time converter testbench")
a("* -----------------------------------------------------------------------------")
a("")
a("* Written by benches/dtc_gen.py, which holds the code sequence.")
a("")
a(f".param tref={TREF:g}n")
a(".csparam vhalf={vdd/2}")
a(".csparam vsupply={vdd}")
a(f".param ncycles={CYCLES}")
a(".csparam ncycles={ncycles}")
a(".csparam tstop={(ncycles+2.5)*tref}")
a(".param sweep=1 supply=1")
a("")
a("* ---- supplies ---------------------------------------------------------------")
a("Vdd    vdd   0  {supply*vdd}")
a("Vdta   vdda  0  {supply*vdd}")
a("Vdds   vdds  0  {1.01*vdd}")
a("")
a("* ---- 250 MHz edge through kit inverters -------------------------------------")
a("* High time is that of the shortest divider output pulse (4 input periods).")
a("Vin    inraw 0  pulse(0 {vdd} 1n 30p 30p 1.1n {tref})")
a("Rin    inraw in0 200")
a("Xin1   in1   in0  vdd 0 sg13g2_inv_2")
a("Xin2   in    in1  vdd 0 sg13g2_inv_4")
a("")
a("* ---- code bus ---------------------------------------------------------------")
a("* Cycle k carries code 32*floor((k+1)/2) - (k mod 2), 64 codes from 0 to")
a("* 1023 around every carry of bit 5 and up. A code changes 2.5 ns into the")
a("* cycle before its own, after the delayed edge. Sources are inverted.")
for bit in range(BITS - 1, -1, -1):
    L += wrap(f"Vb{bit:<6d}b{bit}r   0  ", pwl_tokens(bit))
    a(f"Xb{bit:<6d}c{bit:<5d}b{bit}r vdd 0 sg13g2_inv_1")
a("Vbp    bpr   0  pwl(0 {vdd} {ncycles*tref-1.5n} {vdd} {ncycles*tref-1.47n} 0)")
a("Xbp    bp    bpr  vdd 0 sg13g2_inv_1")
a("")
a("* ---- converter under test ---------------------------------------------------")
a("Xdut   in " + " ".join(f"c{bit}" for bit in range(BITS - 1, -1, -1)) + " bp out vdda 0 dtc")
a("")
a("* ---- second input buffer on the supply 1% higher -----------------------------")
a("* It drives nothing. It stays as a load on in0, so that the input edge is that")
a("* of the bench with a second converter, whose supply step is now a second run.")
a("Xsin1  sin1  in0  vdds 0 sg13g2_inv_2")
a("Xsin2  sin   sin1 vdds 0 sg13g2_inv_4")
a("")
a("* ---- loads: pfd fb and code_retimer dtcout clock pins ------------------------")
a("Xl1   q1 qn1 out vdd vdd vdd 0 sg13g2_dfrbp_1")
a("Xl2   q2 qn2 out vdd vdd vdd 0 sg13g2_dfrbp_1")
a("Cl    out 0 3f")
a("")
a(".control")
a("set num_threads=1")
a("option reltol=1e-4")
a("")
a("* The bypass edge is read at 265 ns, so the sweep stops 1 ns after it.")
a("tran 1p $&tstop 0 10p")
a("")
a("* ---- delay of every cycle ---------------------------------------------------")
a("* A failed meas keeps its old value, so each result is cleared first and a")
a("* missing edge reaches the post script as a delay that is not positive.")
a('echo "# code delay_ps" > dtc_delays.txt')
a("let k = 0")
a("repeat $&ncycles")
a("  let code = 32 * floor((k + 1) / 2) - (k - 2 * floor(k / 2))")
a("  let tfrom = k * 4n + 0.5n")
a("  let tin = 0")
a("  let tout = 0")
a("  meas tran tin when v(in)=$&vhalf rise=1 td=$&tfrom > /dev/null")
a("  meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null")
a("  let delay = (tout - tin) * 1e12")
a('  echo "delay $&code $&delay" >> dtc_delays.txt')
a("  let k = k + 1")
a("end")
a("")
a("* ---- bypass, supply step, power ---------------------------------------------")
a("let tfrom = (ncycles + 2) * 4n + 0.5n")
a("let tin = 0")
a("let tout = 0")
a("meas tran tin when v(in)=$&vhalf rise=1 td=$&tfrom > /dev/null")
a("meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null")
a("let delay = (tout - tin) * 1e12")
a('echo "bypass $&delay" >> dtc_delays.txt')
a("let tsweep = ncycles * 4n")
a("let imean = 0")
a("meas tran imean avg i(vdta) from=0.5n to=$&tsweep > /dev/null")
a("let power = -imean * vsupply * 1e3")
a('echo "power $&power" >> dtc_delays.txt')
a("")
a("* ---- mid code on a 1% higher supply -----------------------------------------")
a("* Converter, its input buffer, code drivers and loads all move to 1.01 vdd,")
a("* and the third edge is read, as on the separate converter this replaces.")
a("alterparam sweep=0")
a("alterparam supply=1.01")
a("reset")
a("tran 1p 11n 0 10p")
a("let vsup = 1.01 * vhalf")
a("let tin = 0")
a("let tout = 0")
a("meas tran tin when v(in)=$&vsup rise=1 td=8.5n > /dev/null")
a("meas tran tout when v(out)=$&vsup rise=1 td=$&tin > /dev/null")
a("let delay = (tout - tin) * 1e12")
a('echo "supply_mid $&delay" >> dtc_delays.txt')
a(".endc")
a(".end")
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "dtc.sp"), "w") as deck:
    deck.write("\n".join(L) + "\n")
