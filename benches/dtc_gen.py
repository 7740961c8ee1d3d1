# -----------------------------------------------------------------------------
# dtc_gen.py    writes the DTC testbench deck
# -----------------------------------------------------------------------------

import os

# times in ns
TREF    = 4.0      # reference period
HIGH    = 1.5      # input high time, longer than code 1023 at slow (1.27 ns)
CHANGE  = 1.35     # code changes this far after the input edge, after every output edge
EDGE    = 0.03     # source edge
BITS    = 10
MID     = 512      # code of the supply and temperature runs
WIDTH   = 100      # longest source line

# channel P = 14 + 1/64 at the gain word of a tt run
CHANNEL_P = 14 + 1 / 64
GAIN_NOMINAL = 11000


# ------------------------------------------------------------------ code sequence
# A start cycle, the 64 codes of the channel in the order its residues come,
# both sides of every carry of bits 6 to 9, full scale, and the memory pair:
# the mid code after code 0 and after code 1023.
def channel_codes(gain=GAIN_NOMINAL, p=CHANNEL_P):
    return [round(k / 64 * gain / p) for k in range(64)]

carries = []
for step in range(64, 1024, 64):
    carries += [step - 1, step]
codes = [0] + channel_codes() + carries + [1023, 0, MID, 1023, MID]
roles = (["start"] + ["channel"] * 64 + ["sweep"] * (len(carries) + 1)
         + ["before", "after_short", "before", "after_long"])
CYCLES = len(codes)
STEP_CODES = [MID, MID, MID, MID, 0, 1023]
STEP_STOP = 25.5

# The source drives a kit inverter, so it carries the complement.
def pwl_tokens(bit, sequence, scale):
    high = "{vdd*%s}" % scale
    level = (sequence[0] >> bit) & 1
    tokens = ["0", "0" if level else high]
    for k in range(1, len(sequence)):
        new = (sequence[k] >> bit) & 1
        if new != level:
            t = TREF * (k - 1) + 1.0 + CHANGE
            tokens += [f"{t:.2f}n", "0" if level else high, f"{t + EDGE:.2f}n",
                       "0" if new else high]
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
a("dtc bench: code sweep, channel codes, memory, bypass, power, supply and temperature steps")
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
a(".csparam tstop={(ncycles+1.5)*tref}")
a(".csparam tref={tref}")
a(".param supply=1 sweep=1")
a("")
a("* ---- supplies ---------------------------------------------------------------")
a("Vdd    vdd   0  {supply*vdd}")
a("Vdta   vdda  0  {supply*vdd}")
a("Btemp  temperature 0 v=temper")
a("")
a("* ---- 250 MHz edge through kit inverters -------------------------------------")
a(f"Vin    inraw 0  pulse(0 {{vdd}} 1n 30p 30p {HIGH:g}n {{tref}})")
a("Rin    inraw in0 200")
a("Xin1   in1   in0  vdd 0 sg13g2_inv_2")
a("Xin2   in    in1  vdd 0 sg13g2_inv_4")
a("")
a("* ---- code bus ---------------------------------------------------------------")
a(f"* Each code is loaded {CHANGE:g} ns after the input edge of the cycle before its")
a("* own, after that cycle's output edge and while the input is still high, as")
a("* the code retimer loads it. Two sources in series carry each bit, and")
a("* sweep selects the sequence of the sweep or of the supply and hot runs.")
for bit in range(BITS - 1, -1, -1):
    L += wrap(f"Vs{bit:<6d}b{bit}r   t{bit}r  ", pwl_tokens(bit, codes, "sweep"))
    L += wrap(f"Vt{bit:<6d}t{bit}r   0  ", pwl_tokens(bit, STEP_CODES, "(1-sweep)"))
    a(f"Xb{bit:<6d}c{bit:<5d}b{bit}r vdd 0 sg13g2_inv_1")
a("Vbp    bpr   0  pwl(0 {vdd} {(ncycles-0.5)*tref} {vdd} {(ncycles-0.5)*tref+30p} 0)")
a("Xbp    bp    bpr  vdd 0 sg13g2_inv_1")
a("")
a("* ---- converter under test ---------------------------------------------------")
a("Xdut   in " + " ".join(f"c{bit}" for bit in range(BITS - 1, -1, -1)) + " bp out vdda 0 dtc")
a("")
a("* ---- loads: pfd fb and code_retimer dtcout clock pins, wire ------------------")
a("Xl1   q1 qn1 out vdd vdd vdd 0 sg13g2_dfrbp_1")
a("Xl2   q2 qn2 out vdd vdd vdd 0 sg13g2_dfrbp_1")
a("Cl    out 0 10f")
a("")
a(".control")
a("set num_threads=1")
a("option reltol=1e-4")
a("tran 1p $&tstop 0 10p")
a("")
a("* ---- delay of every cycle ---------------------------------------------------")
a("* A failed meas keeps its old value, so each result is cleared first. The")
a("* high time of the input is written beside each delay, and the post script")
a("* fails an output edge that did not come while the input was high.")
a('echo "# role code delay_ps high_ps" > dtc_delays.txt')
for k, code in enumerate(codes):
    a(f"let tin = 0")
    a(f"let tout = -1")
    a(f"let tfall = 0")
    a(f"meas tran tin when v(in)=$&vhalf rise=1 td={k * TREF + 0.5:g}n > /dev/null")
    a(f"meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null")
    a(f"meas tran tfall when v(in)=$&vhalf fall=1 td=$&tin > /dev/null")
    a(f"let delay = (tout - tin) * 1e12")
    a(f"let high = (tfall - tin) * 1e12")
    a(f'echo "{roles[k]} {code} $&delay $&high" >> dtc_delays.txt')
a("")
a("* ---- bypass and power -------------------------------------------------------")
a("let tfrom = ncycles * tref + 0.5n")
a("let tin = 0")
a("let tout = -1")
a("meas tran tin when v(in)=$&vhalf rise=1 td=$&tfrom > /dev/null")
a("meas tran tout when v(out)=$&vhalf rise=1 td=$&tin > /dev/null")
a("let delay = (tout - tin) * 1e12")
a('echo "bypass $&delay" >> dtc_delays.txt')
a("let tsweep = (ncycles - 1) * tref")
a("let imean = 0")
a("meas tran imean avg i(vdta) from=$&tref to=$&tsweep > /dev/null")
a("let power = -imean * vsupply * 1e3")
a('echo "power $&power" >> dtc_delays.txt')
a("")
a("* ---- short runs: nominal, 1% higher supply, 10 K hotter --------------------")
a("* Each runs the same codes, so the start of the bias loop is the same in all")
a("* three. Edge 4 carries the mid code, edges 5 and 6 codes 0 and 1023.")
a("alterparam sweep=0")
a("* A reset would restore the corner temperature, so the hot run sets it after.")
for name, change, after in (
        ("nominal", [], []),
        ("supply", ["alterparam supply=1.01"], []),
        ("hot", ["alterparam supply=1"],
         ["let temp_hot = v(temperature)[0] + 10", "option temp=$&temp_hot"])):
    L.extend(change)
    a("reset")
    L.extend(after)
    a(f"tran 1p {STEP_STOP:g}n 0 10p")
    a("let level = v(vdd)[0] / 2")
    for edge, code in ((4, MID), (5, 0), (6, 1023)):
        a("let tin = 0")
        a("let tout = -1")
        a(f"meas tran tin when v(in)=$&level rise={edge} > /dev/null")
        a("meas tran tout when v(out)=$&level rise=1 td=$&tin > /dev/null")
        a("let delay = (tout - tin) * 1e12")
        a(f'echo "{name}_{code} $&delay" >> dtc_delays.txt')
a(".endc")
a(".end")
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "dtc.sp"), "w") as deck:
    deck.write("\n".join(L) + "\n")
