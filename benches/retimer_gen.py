# -----------------------------------------------------------------------------
# retimer_gen.py    writes the code retimer testbench decks
# -----------------------------------------------------------------------------

import os
import random

HERE = os.path.dirname(os.path.abspath(__file__))

# times in ns; logic clock j rises at 8j + 2 plus the clk_logic delay
CLK_DELAY   = 0.37    # clk_logic after the reference source falls (retimer bench, tt)
VALID       = 1.0     # words valid this long after clk_logic rises
EARLY       = 0.3     # words of even main clocks change this soon after it
EDGE        = 0.05    # source edge
J_MAIN      = 16      # logic clocks of random words
J_SWEEP     = 16      # logic clocks of the word delay sweep
SWEEP_START = 6.0     # added delay of the first sweep clock
SWEEP_STEP  = 0.1
M_STOP      = 65      # last reference rising edge before the loss test
M_RETURN    = 72      # reference returns with this rising edge
T_END       = 300.0

# DTC runs ahead of the bench
P_RATIO     = 13.7                      # channel of the largest code, K / P
SPAN_CODES  = (0, 160, 320, 480, 640)   # line for K, as the loop's gain preset
PROBE_STOP  = 7.0                       # second input edge at 5 ns


# -----------------------------------------------------------------------------
# Deck helpers
# -----------------------------------------------------------------------------

def level_text(v):
    return "{vdd}" if v else "0"


def time_text(t, shift=""):
    return f"{{{t:.3f}n{shift}}}" if shift else f"{t:.3f}n"


def pwl(points, invert=True, shift=""):
    # The source drives a kit inverter, so it carries the complement.
    out = []
    level = None
    for t, v in points:
        v = 1 - v if invert else v
        if level is None:
            out.append(f"0 {level_text(v)}")
        elif v != level:
            out.append(f"{time_text(t, shift)} {level_text(level)} "
                       f"{time_text(t + EDGE, shift)} {level_text(v)}")
        level = v
    return out


def wrap(name, plus, minus, items):
    lines = []
    line = f"{name} {plus} {minus} pwl("
    for item in items:
        if len(line) + len(item) > 100:
            lines.append(line)
            line = "+ "
        line += item + " "
    lines.append(line.rstrip() + ")")
    return lines


def word_bits(word):
    mod, code = word
    return [(mod >> 1) & 1, mod & 1] + [(code >> i) & 1 for i in range(9, -1, -1)]


def expect(word):
    """p and code as one number, p = ratio - 8."""
    mod, code = word
    return 1024 * (mod + 5) + code


def sign_of(word):
    return word[1] & 1


def word_at(words, m):
    """Word used at divider edge m. The pair launched at logic clock j serves
    edges 2j + 3 (A) and 2j + 4 (B), and the pair present from the start is
    taken by clock 0 and serves edges 1 to 4."""
    j = max(0, (m + 1) // 2 - 2)
    return words[j][0] if m % 2 else words[j][1]


def comparison_sign(words, m):
    """Sign of comparison m (reference rising edge m), set by the code of
    divider edge m - 1, which gave the delay of the fb edge compared there."""
    return sign_of(word_at(words, m - 1))


def pair_signs(words, j):
    """(signs1, signs0) expected at logic clock j: word A launched three
    clocks before and word B launched four clocks before."""
    return sign_of(words[j - 3][0]), sign_of(words[j - 4][1])


def list_check(name, values, count, flag="list_bad"):
    return [f"compose {name} values " + " ".join(values),
            f"if length({name}) ne {count}",
            f"  let {flag} = 1",
            "end"]


def deck_head(title, banner, holds):
    """Title line and banner of a generated deck, naming this generator."""
    rule = "* " + "-" * 77
    return [f"{title}, written by benches/retimer_gen.py", rule, f"* {banner}", rule, "",
            f"* Written by benches/retimer_gen.py, which holds {holds}.", ""]


def time_checks(names, rows):
    """list_check lines for rows of (time in ns, value, value ...): the first
    name takes the times, each further name one column of values."""
    lines = list_check(names[0], [f"{row[0]:.2f}n" for row in rows], len(rows))
    for column, name in enumerate(names[1:], start=1):
        lines += list_check(name, [str(row[column]) for row in rows], len(rows))
    return lines


def slave_ic(word):
    """.ic lines that start the word B flops' slaves, closed at the operating
    point, with the given word (the slave node holds its complement)."""
    bits = word_bits(word)
    items = [f"v(xdut.xword_b{11 - i}.b)={'0' if bit else '{vdd}'}" for i, bit in enumerate(bits)]
    return [".ic " + " ".join(items[s:s + 4]) for s in range(0, 12, 4)]


# -----------------------------------------------------------------------------
# DTC alone, run before the bench
# -----------------------------------------------------------------------------

def code_bit_level(bit):
    """Level of one code bit of parameter dtc_code."""
    return f"{{vdd * (floor(dtc_code / {1 << bit}) - 2 * floor(dtc_code / {2 << bit}))}}"


def probe_lines():
    # The input stays high for 1.5 ns, longer than code 1023 at slow, because
    # a falling input resets the ramp.
    lines = ["* input and loads as in the dtc bench",
             "vprobe_src probe_src 0 pulse(0 {vdd} 1n 30p 30p 1.5n 4n)",
             "rprobe     probe_src probe_in0 200",
             "xprobe_in1 probe_in1 probe_in0 vdd vss sg13g2_inv_2",
             "xprobe_in2 probe_in  probe_in1 vdd vss sg13g2_inv_4"]
    lines += [f"vprobe_code{bit} probe_code{bit} 0 {code_bit_level(bit)}" for bit in range(9, -1, -1)]
    lines += ["vprobe_bypass probe_bypass 0 0",
              "xprobe probe_in " + " ".join(f"probe_code{bit}" for bit in range(9, -1, -1)),
              "+ probe_bypass probe_out vdd vss dtc",
              "xprobe_load1 probe_q1 probe_qn1 probe_out vdd vdd vdd vss sg13g2_dfrbp_1",
              "xprobe_load2 probe_q2 probe_qn2 probe_out vdd vdd vdd vss sg13g2_dfrbp_1",
              "cprobe_load  probe_out vss 10f"]
    return lines


def supply_and_probe_lines():
    """Supplies of both decks and the DTC-alone branch of their probe runs,
    which opens the .if that the bench itself closes."""
    return ["* ------------------------------------------------------------------ supplies",
            "vsup vdd  0 {vdd}",
            "vld  vddl 0 {vdd}",
            "vss  vss  0 0",
            "",
            ".if (probe == 1)",
            "",
            "* ------------------------------------------------------------------ DTC alone",
            *probe_lines(),
            "",
            ".else",
            ""]


def probe_run(code, name):
    """Control lines that run the DTC alone at code and keep the delay of its
    second edge in variable name, 0 if it gave no output edge."""
    return [f"alterparam dtc_code = {code}",
            "reset",
            f"tran 2p {PROBE_STOP:.0f}n 0 5p",
            "let probe_half = v(vdd)[0] / 2",
            "let tin = 0",
            "let tout = -1",
            "meas tran tin when v(probe_in)=$&probe_half rise=2 > /dev/null",
            "meas tran tout when v(probe_out)=$&probe_half rise=1 td=$&tin > /dev/null",
            "let delay = 0",
            "if tout gt tin",
            "  let delay = tout - tin",
            "end",
            f'set {name} = "$&delay"']


NAMES = [f"words{i}" for i in range(23, -1, -1)]
OUTS = ["clk_logic", "p2", "p1", "p0"] + [f"code{i}" for i in range(9, -1, -1)] + \
       ["gray2", "gray1", "gray0", "signs1", "signs0", "ref_lost"]


def dut_lines():
    return ["xdut ref div dtcout " + " ".join(NAMES[:12]),
            "+ " + " ".join(NAMES[12:]),
            "+ clk_logic p2 p1 p0 " + " ".join(f"code{i}" for i in range(9, -1, -1)),
            "+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss code_retimer"]


def word_sources(word_points):
    lines = []
    for i, name in enumerate(NAMES):
        lines += wrap(f"v{name}_src", f"{name}_src", "0", pwl(word_points[i]))
        lines.append(f"x{name}_drv {name} {name}_src vddl vss sg13g2_inv_1")
    return lines


def loads_and_control(skip=()):
    """Output loads, the end of the netlist and the head of the control
    block."""
    lines = ["* ------------------------------------------------------------------ loads",
             "* Kit inverters stand in for the mmd, DTC and logic inputs."]
    for o in OUTS:
        if o not in skip:
            lines.append(f"xload_{o} {o}_load {o} vddl vss sg13g2_inv_1")
    lines += ["* wire load estimate", "cw_clk_logic clk_logic vss 10f",
              "", ".endif", "", ".control", "set num_threads=1", ""]
    return lines


# -----------------------------------------------------------------------------
# Retimer bench: word capture, margin, Gray count, sign map, reference loss
# -----------------------------------------------------------------------------

def retimer_deck():
    rng = random.Random(7)
    n_words = J_MAIN + J_SWEEP
    words = []
    for j in range(n_words):
        if j < J_MAIN:
            a = (rng.randrange(3), rng.randrange(1024))
            b = (rng.randrange(3), rng.randrange(1024))
        else:
            a = (1, 0x155) if j % 2 == 0 else (2, 0x2AA)
            b = (2, 0x2AA) if j % 2 == 0 else (1, 0x155)
        words.append((a, b))

    def delta(j):
        if j < J_MAIN:
            return EARLY - VALID if j % 2 == 0 else 0.0
        return SWEEP_START + SWEEP_STEP * (j - J_MAIN)

    n_div = 2 * n_words + 2
    signs = [rng.randrange(2) for _ in range(M_RETURN + 4)]
    for m in range(2, n_div + 1):
        signs[m] = comparison_sign(words, m)

    # reference: high at start, falls at 4m + 2, rises at 4m
    ref = [(0, 1)]
    for m in range(0, M_RETURN + 4):
        if m >= 1 and (m <= M_STOP or m >= M_RETURN):
            ref.append((4 * m, 1))
        if m <= M_STOP or m >= M_RETURN:
            ref.append((4 * m + 2, 0))
    ref_points = [p for p in ref if p[0] < T_END]

    # div leads each reference rising edge by lead, and the DTC edge comes
    # lead after div less 0, 0.1, 0.2 or 0.3 ns in turn
    div_times = [4 * m for m in range(1, M_RETURN + 4) if 4 * m < T_END - 1]
    div_points = [(0, 0)]
    dtc_points = [(0, 0)]
    for m, t in enumerate(div_times, start=1):
        div_points += [(t, 1), (t + 1.0, 0)]
        early = 0.1 * (m % 4) if m <= 2 * J_MAIN else 0.0
        dtc_points += [(t - early, 1), (t - early + 1.0, 0)]

    sign_points = [(0, signs[0])] + [(4 * m + 1.0, signs[m]) for m in range(1, len(signs))]

    word_points = [[(0, bit)] for bit in word_bits(words[0][0]) + word_bits(words[0][1])]
    for j in range(1, n_words):
        launch = 8 * j + 2 + CLK_DELAY + VALID + delta(j)
        bits = word_bits(words[j][0]) + word_bits(words[j][1])
        for i in range(24):
            word_points[i].append((launch, bits[i]))

    # expected p and code 2 ns after each divider edge (times less lead);
    # region 0 is the main pattern, region j the sweep clock j
    checks = []
    for m in range(1, n_div + 1):
        j = max(0, (m + 1) // 2 - 2)
        region = j if j >= J_MAIN else 0
        checks.append((div_times[m - 1] + 2.0, expect(word_at(words, m)), region))

    gray_times = [t + 2.0 for t in div_times]

    # pair at logic clock j: signs1 from word A launched three clocks
    # before, signs0 from word B launched four clocks before
    sign_checks = [(8 * j + 2 + CLK_DELAY,) + pair_signs(words, j)
                   for j in range(4, n_words + 1)]

    t_last = 4 * M_STOP + 2
    after = [t for t in div_times if t > t_last][:4]
    t_return = 4 * M_RETURN

    L = deck_head("ALLOQ code retimer testbench",
                  "retimer.sp    word capture, Gray count, sign map and reference loss",
                  "the word and sign patterns")
    a = L.append
    a("* The DTC runs alone first (probe 1), and lead is set from its delay at the")
    a("* largest code before the bench runs.")
    a(".param probe = 1")
    a(".param dtc_code = 0")
    a(".param lead = 0")
    a(".csparam lead = {lead}")
    a("")
    L.extend(supply_and_probe_lines())
    a("* ------------------------------------------------------------------ clocks")
    a("* Reference at 250 MHz, high at the start, stopped low after "
      f"{t_last:.0f} ns and")
    a(f"* back at {t_return:.0f} ns. div leads each reference rising edge by the")
    a("* largest DTC delay of the corner, and the DTC edge follows div by that delay")
    a(f"* less 0 to 0.3 ns (0 from the sweep on).")
    L.extend(wrap("vref_src", "ref_src", "0", pwl(ref_points)))
    L.extend(wrap("vdiv_src", "div_src", "0", pwl(div_points, shift="-lead")))
    L.extend(wrap("vdtc_src", "dtc_src", "0", pwl(dtc_points)))
    a("xref_drv ref    ref_src vddl vss sg13g2_inv_2")
    a("xdiv_drv div    div_src vddl vss sg13g2_inv_2")
    a("xdtc_drv dtcout dtc_src vddl vss sg13g2_inv_2")
    a("")
    a("* ------------------------------------------------------------------ words and sign")
    a(f"* Words are valid {VALID:.1f} ns after clk_logic rises at tt ({CLK_DELAY + VALID:.2f} ns after")
    a(f"* the reference source falls), and on even main clocks they change {EARLY:.1f} ns")
    a(f"* after it. From logic clock {J_MAIN} on both words come {SWEEP_START:.1f} ns later and")
    a(f"* {SWEEP_STEP * 1000:.0f} ps more on every clock to find the capture margin.")
    L.extend(word_sources(word_points))
    a("* sign changes 1 ns after each reference rising edge")
    L.extend(wrap("vsign_src", "sign_src", "0", pwl(sign_points)))
    a("xsign_drv sign sign_src vddl vss sg13g2_inv_1")
    a("")
    a("* ------------------------------------------------------------------ device under test")
    L.extend(dut_lines())
    a("")
    a("* The logic clock toggle has no reset. It is started with clk_logic low by")
    a("* forcing its latches, with the reference high so the slave holds and the")
    a("* master follows it. The sign pair starts low.")
    a(".ic v(xdut.toggle_s)={vdd} v(xdut.toggle_sb)=0 v(xdut.toggle_m)={vdd} v(xdut.toggle_mb)=0")
    a(".ic v(xdut.signs1_n)={vdd} v(xdut.signs0_n)={vdd}")
    a("* The word B slaves are closed while clk_logic is low and start with the")
    a("* first word B, because the operating point fails with them free.")
    L.extend(slave_ic(words[0][1]))
    a("")
    L.extend(loads_and_control())
    a("* ------------------------------------------------------------------ DTC over the span")
    for code in SPAN_CODES:
        L.extend(probe_run(code, f"delay_{code}"))
    a("")
    a("* ------------------------------------------------------------------ largest code")
    a("* K from a line over the span, and the code of one whole divider input period")
    a(f"* at P = {P_RATIO}, K / P")
    a("let probe_bad = 0")
    count = len(SPAN_CODES)
    L.extend(list_check("span_code", [str(code) for code in SPAN_CODES], count, "probe_bad"))
    L.extend(list_check("span_delay", [f"$delay_{code}" for code in SPAN_CODES], count, "probe_bad"))
    a("let code_offset = span_code - mean(span_code)")
    a("let slope = mean(code_offset * span_delay) / mean(code_offset * code_offset)")
    a("let probe_bad = probe_bad or (vecmin(span_delay) le 0) or (slope le 0)")
    a("* a failed run adds 1 to the slope, which keeps the division finite")
    a(f"let largest_code = floor(4n / (slope + probe_bad) / {P_RATIO} + 0.5)")
    a("let largest_code = largest_code - (largest_code - 1023) * (largest_code gt 1023)")
    a('set largest_code = "$&largest_code"')
    a('set probe_bad = "$&probe_bad"')
    L.extend(probe_run("$largest_code", "delay_largest"))
    a("let probe_bad = $probe_bad or ($delay_largest le 0)")
    a('set probe_bad = "$&probe_bad"')
    a("")
    a("* ------------------------------------------------------------------ bench")
    a("alterparam lead = $delay_largest")
    a("alterparam probe = 0")
    a("reset")
    a(f"tran 20p {T_END:.0f}n 0 50p")
    vecs = ["v(vdd)", "i(vsup)", "v(ref)", "v(ref_lost)", "v(clk_logic)", "v(p2)", "v(p1)",
            "v(p0)"] + [f"v(code{i})" for i in range(10)] + \
           ["v(gray2)", "v(gray1)", "v(gray0)", "v(signs1)", "v(signs0)"]
    a("linearize " + " ".join(vecs[:10]))
    a("+ " + " ".join(vecs[10:]))
    a("let dt = 20p")
    a("let vsupply = mean(v(vdd))")
    a("let half = vsupply / 2")
    a("let list_bad = 0")
    a("")
    a("* ------------------------------------------------------------------ digital views")
    a("let pword = 4096 * (v(p2) gt half) + 2048 * (v(p1) gt half) + 1024 * (v(p0) gt half)")
    a("let cword = 0 * v(vdd)")
    for i in range(10):
        a(f"let cword = cword + {1 << i} * (v(code{i}) gt half)")
    a("let captured = pword + cword")
    a("let g2 = v(gray2) gt half")
    a("let g1 = v(gray1) gt half")
    a("let g0 = v(gray0) gt half")
    a("let b1 = g2 + g1 - 2 * g2 * g1")
    a("let b0 = b1 + g0 - 2 * b1 * g0")
    a("let gcount = 4 * g2 + 2 * b1 + b0")
    a("")
    a("* ------------------------------------------------------------------ captured words")
    a("* 2 ns after each divider edge (times less lead); region 0 is the main")
    a("* pattern, region j the sweep clock j")
    L.extend(time_checks(("check_time", "check_word", "check_region"), checks))
    a("let errors = 0")
    a("let sweep_last = -1")
    a("let sweep_open = 1")
    a("let sweep_region = -1")
    a("let sweep_wrong = 0")
    a("let i = 0")
    a("while i < length(check_time)")
    a("  let k = floor((check_time[i] - lead) / dt)")
    a("  let wrong = abs(captured[k] - check_word[i]) gt 0.5")
    a("  if check_region[i] eq 0")
    a("    let errors = errors + wrong")
    a("  else")
    a("    if check_region[i] ne sweep_region")
    a("      if sweep_region gt 0 and sweep_open and sweep_wrong eq 0")
    a("        let sweep_last = sweep_region")
    a("      end")
    a("      if sweep_wrong")
    a("        let sweep_open = 0")
    a("      end")
    a("      let sweep_region = check_region[i]")
    a("      let sweep_wrong = 0")
    a("    end")
    a("    let sweep_wrong = sweep_wrong + wrong")
    a("  end")
    a("  let i = i + 1")
    a("end")
    a("if sweep_open and sweep_wrong eq 0")
    a("  let sweep_last = sweep_region")
    a("end")
    a("* Both words alternate, so each step tests one polarity of every bit. The")
    a("* margin is one step below the last step at which every capture held.")
    a(f"let margin = {SWEEP_START} + {SWEEP_STEP} * (sweep_last - {J_MAIN} - 1)")
    a(f"if sweep_last lt {J_MAIN + 1}")
    a("  let margin = -1")
    a("end")
    a("")
    a("* ------------------------------------------------------------------ Gray count")
    L.extend(list_check("gray_time", [f"{t:.2f}n" for t in gray_times], len(gray_times)))
    a("let gray_bad = 0")
    a("let i = 1")
    a("while i < length(gray_time)")
    a("  let k = floor((gray_time[i] - lead) / dt)")
    a("  let kp = floor((gray_time[i - 1] - lead) / dt)")
    a("  let step = gcount[k] - gcount[kp] + 8")
    a("  let step = step - 8 * floor(step / 8)")
    a("  let gray_bad = gray_bad + (abs(step - 1) gt 0.5)")
    a("  let i = i + 1")
    a("end")
    a("let gray_ok = gray_bad eq 0")
    a("")
    a("* ------------------------------------------------------------------ sign map")
    a("* at logic clock edge j: signs1 = word A of clock j-3, signs0 = word B of j-4")
    L.extend(time_checks(("sign_time", "sign_one", "sign_zero"), sign_checks))
    a("let sign_bad = 0")
    a("let i = 0")
    a("while i < length(sign_time)")
    a("  let k = floor(sign_time[i] / dt)")
    a("  let got1 = v(signs1)[k] gt half")
    a("  let got0 = v(signs0)[k] gt half")
    a("  let sign_bad = sign_bad + abs(got1 - sign_one[i]) + abs(got0 - sign_zero[i])")
    a("  let i = i + 1")
    a("end")
    a("let sign_map_ok = sign_bad eq 0")
    a("")
    a("* ------------------------------------------------------------------ reference loss")
    a(f"* last reference edge {t_last:.0f} ns, fourth divider edge after it {after[3]:.1f} ns")
    a(f"* less lead, reference back at {t_return:.0f} ns")
    a(f"let kquiet = floor({t_last:.0f}n / dt)")
    a("let quiet = v(ref_lost)[200,kquiet]")
    a("let early = mean(quiet gt half) eq 0")
    a(f"let third = v(ref_lost)[floor(({after[2] + 1.0:.1f}n - lead) / dt)] lt half")
    a(f"let fourth = v(ref_lost)[floor(({after[3] + 1.0:.1f}n - lead) / dt)] gt half")
    a(f"let held = v(ref_lost)[floor({t_return - 0.2:.1f}n / dt)] gt half")
    a(f"let cleared = v(ref_lost)[floor({t_return + 1.0:.1f}n / dt)] lt half")
    a("let refloss_ok = early and third and fourth and held and cleared")
    a("")
    a("* ------------------------------------------------------------------ logic clock delay")
    a("* reference falling to clk_logic rising at the pins, 9 to 12 ns")
    a("let kc0 = floor(9n / dt)")
    a("let kc1 = floor(12n / dt)")
    a("let tw = time[kc0,kc1]")
    a("let nw = length(tw)")
    a("let t0 = tw[0,nw-2]")
    a("let vc = v(clk_logic)[kc0,kc1]")
    a("let chi = vc gt half")
    a("let cup = (chi[1,nw-1] - chi[0,nw-2]) gt 0.5")
    a("let ca = vc[0,nw-2]")
    a("let cb = vc[1,nw-1]")
    a("let tclk = mean(cup * (t0 + (half - ca) / (cb - ca + 1 - cup) * dt)) / mean(cup)")
    a("let vr = v(ref)[kc0,kc1]")
    a("let rhi = vr gt half")
    a("let rdown = (rhi[0,nw-2] - rhi[1,nw-1]) gt 0.5")
    a("let ra = vr[0,nw-2]")
    a("let rb = vr[1,nw-1]")
    a("let tref = mean(rdown * (t0 + (half - ra) / (rb - ra + 1 - rdown) * dt)) / mean(rdown)")
    a("let clk_delay_ps = 1e12 * (tclk - tref)")
    a("")
    a("* ------------------------------------------------------------------ power")
    a("let kp0 = floor(8n / dt)")
    a(f"let kp1 = floor({8 * J_MAIN + 8}n / dt)")
    a("let power = -1000 * vsupply * mean(i(vsup)[kp0,kp1])")
    a("")
    a("* A list that did not parse to its full length, or a DTC run without an")
    a("* output edge, voids every check.")
    a("let probe_bad = $probe_bad")
    a("if list_bad or probe_bad")
    a("  let errors = 1000")
    a("  let margin = -1")
    a("  let gray_ok = 0")
    a("  let sign_map_ok = 0")
    a("end")
    a("let lead_ns = lead * 1e9")
    a("let lead_ok = (errors eq 0) and (margin ge 0)")
    a("")
    a('echo "retimer_errors = $&errors"')
    a('echo "retimer_capture_margin_ns = $&margin"')
    a('echo "retimer_div_lead_ns = $&lead_ns"')
    a('echo "retimer_lead_ok = $&lead_ok"')
    a('echo "refloss_ok = $&refloss_ok"')
    a('echo "gray_ok = $&gray_ok"')
    a('echo "sign_map_ok = $&sign_map_ok"')
    a('echo "retimer_power_mw = $&power"')
    a('echo "retimer_clk_delay_ps = $&clk_delay_ps"')
    a("let intrinsic_ps = $delay_0 * 1e12")
    a("let largest_ps = $delay_largest * 1e12")
    a('echo "retimer_dtc_intrinsic_ps = $&intrinsic_ps"')
    a('echo "retimer_dtc_largest_code = $largest_code"')
    a('echo "retimer_dtc_largest_ps = $&largest_ps"')
    a(".endc")
    a(".end")
    return L



# -----------------------------------------------------------------------------
# P = 13.7 through the transistor retimer and mmd
# -----------------------------------------------------------------------------

P_CYCLES = 12         # divider cycles checked, the ten-step pattern and two more
K_OVER_P = 612        # codes per unit residue (K / P at tt)

FIRST_GUESS = 4.9      # first divider edge assumed by the first-edge run
FIRST_LIMIT = 20.0     # first-edge run gives up here
AFTER_FIRST = 50.0     # main run stops this long after the first divider edge


def accumulator_steps(count):
    """(modulus, code, residue) for steps 1 to count at P = 13.7 from residue 0."""
    steps = []
    tenths = 0
    for _ in range(count):
        carry = tenths + 7 >= 10
        tenths = (tenths + 7) % 10
        steps.append((1 if carry else 0, round(tenths / 10 * K_OVER_P), tenths / 10))
    return steps


def p137_deck():
    steps = accumulator_steps(P_CYCLES + 4)
    pairs = [((steps[2 * c][0], steps[2 * c][1]), (steps[2 * c + 1][0], steps[2 * c + 1][1]))
             for c in range(len(steps) // 2)]

    # Reference rising edge m comes at first_div + intrinsic + 4 (m - 1) ns.
    # The logic clock rises on the first falling edge, 2 ns before edge 1.
    n_ref = P_CYCLES + 3
    ref_points = [(0, 1)]
    for m in range(1, n_ref + 1):
        ref_points += [(4 * (m - 1) - 2, 0), (4 * (m - 1), 1)]
    dtc_points = [(0, 0)]
    for m in range(1, n_ref + 1):
        dtc_points += [(4 * (m - 1), 1), (4 * (m - 1) + 1.0, 0)]

    # Pair c + 1 (steps 2c + 3 and 2c + 4) is launched at logic clock c,
    # VALID after it, and serves divider edges 2c + 3 and 2c + 4. The first
    # pair is present from the start and is taken by clock 0.
    word_points = [[(0, bit)] for bit in word_bits(pairs[0][0]) + word_bits(pairs[0][1])]
    for c in range(0, len(pairs) - 1):
        launch = 8 * c - 2 + CLK_DELAY + VALID
        bits = word_bits(pairs[c + 1][0]) + word_bits(pairs[c + 1][1])
        for i in range(24):
            word_points[i].append((launch, bits[i]))

    moduli = [13 + s[0] for s in steps[:P_CYCLES]]
    leads = [0.0] + [s[2] for s in steps[:P_CYCLES - 1]]

    L = deck_head("ALLOQ code retimer and mmd at P = 13.7",
                  "retimer_p137.sp    P = 13.7 words through the retimer into the mmd",
                  "the word pattern")
    a = L.append
    a("* The DTC runs alone first (probe 1) for its intrinsic delay, and a short")
    a("* run of the bench then gives the first divider edge. Both are set here")
    a("* before the main run.")
    a(".param probe = 1")
    a(".param dtc_code = 0")
    a(".param tclk = 291.97p")
    a(".param intrinsic = 0")
    a(f".param first_div = {FIRST_GUESS:.1f}n")
    a("* The reference source leads its pin by about 50 ps (half its edge and the")
    a("* driver).")
    a(".param ref0 = {first_div + intrinsic - 50p}")
    a(".csparam vsupply = {vdd}")
    a(".csparam tclk = {tclk}")
    a(".csparam intrinsic = {intrinsic}")
    a(".csparam ref0 = {ref0}")
    a("")
    L.extend(supply_and_probe_lines())
    a("* ------------------------------------------------------------------ divider clock")
    a("* 13.7 x 250 MHz rail to rail behind 200 Ohm and two kit inverters, as in")
    a("* the mmd bench. It starts high, as the mmd's start state needs.")
    a("vck  ck_src 0 pulse({vdd} 0 0 25p 25p {tclk/2-25p} {tclk})")
    a("rck  ck_src ck0 200")
    a("xck1 ck1 ck0 vddl vss sg13g2_inv_2")
    a("xck2 clk ck1 vddl vss sg13g2_inv_4")
    a("xmmd clk p2 p1 p0 div vdd vss mmd")
    a("* DTC input")
    a("xload_div div_load div vddl vss sg13g2_inv_1")
    a("")
    a("* ------------------------------------------------------------------ reference and DTC edge")
    a("* In lock fb meets ref, so div leads ref by the DTC delay, intrinsic delay")
    a("* plus the residue of the code in divider input periods. The DTC edge")
    a("* stands at the reference edge. Times are counted from ref0.")
    L.extend(wrap("vref_src", "ref_src", "0", pwl(ref_points, shift="+ref0")))
    L.extend(wrap("vdtc_src", "dtc_src", "0", pwl(dtc_points, shift="+ref0")))
    a("xref_drv ref    ref_src vddl vss sg13g2_inv_2")
    a("xdtc_drv dtcout dtc_src vddl vss sg13g2_inv_2")
    a("")
    a("* ------------------------------------------------------------------ words")
    a(f"* P = 13.7 from residue 0, code = residue x {K_OVER_P}. Words are valid {VALID:.1f} ns after")
    a("* clk_logic rises at tt.")
    for i, name in enumerate(NAMES):
        L.extend(wrap(f"v{name}_src", f"{name}_src", "0", pwl(word_points[i], shift="+ref0")))
        a(f"x{name}_drv {name} {name}_src vddl vss sg13g2_inv_1")
    a("vsign_src sign_src 0 0")
    a("xsign_drv sign sign_src vddl vss sg13g2_inv_1")
    a("")
    a("* ------------------------------------------------------------------ retimer")
    L.extend(dut_lines())
    a("")
    a("* clk_logic starts low and rises on the first reference falling edge. The")
    a("* modulus register starts at 14 for the mmd's first count.")
    a(".ic v(xdut.toggle_s)={vdd} v(xdut.toggle_sb)=0 v(xdut.toggle_m)={vdd} v(xdut.toggle_mb)=0")
    a(".ic v(xdut.signs1_n)={vdd} v(xdut.signs0_n)={vdd}")
    a("* The other latches that are closed at the operating point start as in the")
    a("* whole loop (Gray count 000, code 0, ref_lost low), because source")
    a("* stepping fails with them free.")
    a(".ic v(xdut.xp1_reg.b)={vdd} v(xdut.xp0_reg.b)=0")
    closed = ["v(xdut.xgray2_reg.b)={vdd}", "v(xdut.xgray1_reg.b)={vdd}",
              "v(xdut.xgray0_reg.b)={vdd}", "v(xdut.xsign_b.x)=0", "v(xdut.xsign_d.x)={vdd}",
              "v(xdut.xsign_f.x)={vdd}", "v(xdut.loss1_b)={vdd}", "v(xdut.xloss2.b)={vdd}",
              "v(xdut.xloss3.b)={vdd}", "v(xdut.xloss4.b)={vdd}"]
    closed += [f"v(xdut.xcode{bit}_reg.b)={{vdd}}" for bit in range(9, -1, -1)]
    L.extend(".ic " + " ".join(closed[s:s + 4]) for s in range(0, len(closed), 4))
    L.extend(slave_ic(pairs[0][1]))
    a("")
    L.extend(loads_and_control(skip=("p2", "p1", "p0")))
    a("* ------------------------------------------------------------------ intrinsic delay")
    L.extend(probe_run(0, "delay_0"))
    a("let probe_bad = $delay_0 le 0")
    a('set probe_bad = "$&probe_bad"')
    a("")
    a("* ------------------------------------------------------------------ first divider edge")
    a("* The reference edges of this run follow an assumed first edge, but none")
    a("* of them reaches div before it, because p changes only on div edges.")
    a("* The run stops once div is high.")
    a("alterparam intrinsic = $delay_0")
    a("alterparam probe = 0")
    a("reset")
    a("let stop_level = 0.8 * vsupply")
    a("stop when v(div) > $&stop_level")
    a(f"tran 2p {FIRST_LIMIT:.0f}n 0 11.68p")
    a("let half = vsupply / 2")
    a("let first_run = 0")
    a("meas tran first_run when v(div)=$&half rise=1 > /dev/null")
    a("* the stop would end the main run as well")
    a("delete all")
    a("let probe_bad = $probe_bad or (first_run le 0)")
    a('set probe_bad = "$&probe_bad"')
    a('set first_run = "$&first_run"')
    a("")
    a("* ------------------------------------------------------------------ main run")
    a("alterparam first_div = $first_run")
    a("reset")
    a(f"let run_stop = $first_run + {AFTER_FIRST:.0f}n")
    a("* 25 points a divider input period, as the mmd bench's ratio run")
    a("tran 2p $&run_stop 0 11.68p")
    a("let half = mean(v(vdd)) / 2")
    a("let list_bad = 0")
    L.extend(list_check("modulus", [str(n) for n in moduli], P_CYCLES))
    L.extend(list_check("residue", [f"{r:.1f}" for r in leads], P_CYCLES))
    a("")
    a("* ------------------------------------------------------------------ cycle lengths")
    a("* Cycle m runs from divider edge m to m + 1 and must last its word's modulus.")
    a("let cycle_errors = 0")
    a("let lead_error = 0")
    a("let lead_max = 0")
    a("let lead_min = 1")
    a("let k = 1")
    a(f"while k le {P_CYCLES}")
    a("  let kk = k + 1")
    a("  meas tran ta when v(div)=$&half rise=$&k > /dev/null")
    a("  meas tran tb when v(div)=$&half rise=$&kk > /dev/null")
    a("  meas tran tr when v(ref)=$&half rise=$&k > /dev/null")
    a("  let length = (tb - ta) / tclk")
    a("  let cycle_errors = cycle_errors + (abs(length - modulus[k - 1]) gt 0.5)")
    a("  let lead = tr - ta")
    a("  let lead_max = lead_max + (lead - lead_max) * (lead gt lead_max)")
    a("  let lead_min = lead_min + (lead - lead_min) * (lead lt lead_min)")
    a("  let miss = abs(lead - intrinsic - residue[k - 1] * tclk)")
    a("  let lead_error = lead_error + (miss - lead_error) * (miss gt lead_error)")
    a("  let k = k + 1")
    a("end")
    a("meas tran first when v(div)=$&half rise=1 > /dev/null")
    a("let probe_bad = $probe_bad")
    a("if list_bad or probe_bad")
    a("  let cycle_errors = 1000")
    a("end")
    a("let first_ns = first * 1e9")
    a("let intrinsic_ps = $delay_0 * 1e12")
    a("let first_run_ns = $first_run * 1e9")
    a("let lead_max_ps = lead_max * 1e12")
    a("let lead_min_ps = lead_min * 1e12")
    a("let lead_error_ps = lead_error * 1e12")
    a('echo "p137_cycle_errors = $&cycle_errors"')
    a(f'echo "p137_cycles = {P_CYCLES}"')
    a('echo "p137_lead_min_ps = $&lead_min_ps"')
    a('echo "p137_lead_max_ps = $&lead_max_ps"')
    a('echo "p137_lead_error_ps = $&lead_error_ps"')
    a('echo "p137_first_div_ns = $&first_ns"')
    a('echo "p137_dtc_intrinsic_ps = $&intrinsic_ps"')
    a('echo "p137_first_div_placed_ns = $&first_run_ns"')
    a(".endc")
    a(".end")
    return L


if __name__ == "__main__":
    with open(os.path.join(HERE, "retimer.sp"), "w") as deck:
        deck.write("\n".join(retimer_deck()) + "\n")
    with open(os.path.join(HERE, "retimer_p137.sp"), "w") as deck:
        deck.write("\n".join(p137_deck()) + "\n")
