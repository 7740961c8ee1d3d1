# -----------------------------------------------------------------------------
# retimer_gen.py    writes the code retimer testbench deck
# -----------------------------------------------------------------------------

import os
import random

# times in ns; logic clock j rises at 8j + 2 plus the clk_logic delay
rng = random.Random(7)
VALID      = 1.0     # words valid this long after clk_logic rises
CLK_DELAY  = 0.37    # clk_logic after the reference source falls (retimer bench, tt)
EDGE       = 0.05    # source edge
J_MAIN     = 16      # logic clocks of random words
J_SWEEP    = 13      # logic clocks of the word A delay sweep
SWEEP_STEP = 0.05
M_STOP     = 59      # last reference rising edge before the loss test
M_RETURN   = 66      # reference returns with this rising edge
T_END      = 276.0

# ------------------------------------------------------------------ patterns
# words, one pair per logic clock j
words = []
for j in range(J_MAIN + J_SWEEP):
    b = (rng.randrange(3), rng.randrange(1024))
    if j < J_MAIN - 1:
        a = (rng.randrange(3), rng.randrange(1024))
    else:
        a = (1, 0x155) if j % 2 == 0 else (2, 0x2AA)
    words.append((a, b))

def delta(j):
    return 0.0 if j < J_MAIN else SWEEP_STEP * (j - J_MAIN)

def word_bits(word):
    mod, code = word
    return [(mod >> 1) & 1, mod & 1] + [(code >> i) & 1 for i in range(9, -1, -1)]

# sign pattern, one bit per comparison at 4m
signs = [rng.randrange(2) for m in range(80)]

def level_text(v):
    return "{vdd}" if v else "0"

def pwl(points, invert=True):
    # The source drives a kit inverter, so it carries the complement.
    out = []
    level = None
    for t, v in points:
        v = 1 - v if invert else v
        if level is None:
            out.append(f"0 {level_text(v)}")
        elif v != level:
            out.append(f"{t:.2f}n {level_text(level)} {t + EDGE:.2f}n {level_text(v)}")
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

# reference: high at start, falls at 4m+2, rises at 4m
ref = [(0, 1)]
for m in range(0, 70):
    if m >= 1 and (m <= M_STOP or m >= M_RETURN):
        ref.append((4 * m, 1))
    if m <= M_STOP or m >= M_RETURN:
        ref.append((4 * m + 2, 0))
ref_points = [p for p in ref if p[0] < T_END]

div_times = [4 * m - 0.2 for m in range(1, 70) if 4 * m - 0.2 < T_END - 1]
div_points = [(0, 0)]
dtc_points = [(0, 0)]
for m, t in enumerate(div_times, start=1):
    div_points += [(t, 1), (t + 1.0, 0)]
    d = 0.1 + 0.1 * (m % 4) if m <= 2 * J_MAIN else 0.1
    dtc_points += [(t + d, 1), (t + d + 1.0, 0)]

sign_points = [(0, signs[0])] + [(4 * m + 1.0, signs[m]) for m in range(1, 69)]

word_points = [[(0, bit)] for bit in word_bits(words[0][0]) + word_bits(words[0][1])]
for j in range(1, len(words)):
    launch = 8 * j + 2 + CLK_DELAY + VALID
    bits_a = word_bits(words[j][0])
    bits_b = word_bits(words[j][1])
    for i in range(12):
        word_points[i].append((launch + delta(j), bits_a[i]))
        word_points[12 + i].append((launch, bits_b[i]))

# expected p and code after each divider edge (2 ns after it), p = ratio - 8
def expect(word):
    mod, code = word
    ratio = 13 + mod
    return 1024 * (ratio - 8) + code

checks = []  # (time, expected, region): 0 main, 1 sweep word B, j sweep word A
for m, t in enumerate(div_times, start=1):
    if m > 2 * (J_MAIN + J_SWEEP):
        break
    if m % 2:
        j = (m - 1) // 2
        word = words[j][0]
    else:
        j = (m - 2) // 2
        word = words[j][1]
    region = j if (j >= J_MAIN and m % 2) else (1 if j >= J_MAIN else 0)
    checks.append((t + 2.0, expect(word), region))

gray_times = [t + 2.0 for t in div_times]

sign_checks = []
for j in range(2, J_MAIN + J_SWEEP):
    sign_checks.append((8 * j + 2 + CLK_DELAY, signs[2 * j - 2], signs[2 * j - 3]))

# reference loss
t_last = 4 * M_STOP + 2
after = [t for t in div_times if t > t_last][:4]
t_return = 4 * M_RETURN

# ------------------------------------------------------------------ deck
L = []
a = L.append
a("ALLOQ code retimer testbench")
a("* -----------------------------------------------------------------------------")
a("* retimer.sp    word capture, Gray count, sign map and reference loss")
a("* -----------------------------------------------------------------------------")
a("")
a("* Written by benches/retimer_gen.py, which holds the word and sign patterns.")
a("")
a("* ------------------------------------------------------------------ supplies")
a("vsup vdd  0 {vdd}")
a("vld  vddl 0 {vdd}")
a("vss  vss  0 0")
a("")
a("* ------------------------------------------------------------------ clocks")
a("* Reference at 250 MHz, high at the start, stopped low after "
  f"{t_last:.0f} ns and")
a(f"* back at {t_return:.0f} ns. Divider rises 0.2 ns before each reference rising edge,")
a("* DTC output 0.1 to 0.4 ns after the divider (0.1 ns from the sweep on).")
L += wrap("vref_src", "ref_src", "0", pwl(ref_points))
L += wrap("vdiv_src", "div_src", "0", pwl(div_points))
L += wrap("vdtc_src", "dtc_src", "0", pwl(dtc_points))
a("xref_drv ref    ref_src vddl vddl vss sg13g2_inv_2".replace("vddl vddl", "vddl"))
a("xdiv_drv div    div_src vddl vss sg13g2_inv_2")
a("xdtc_drv dtcout dtc_src vddl vss sg13g2_inv_2")
a("")
a("* ------------------------------------------------------------------ words and sign")
a(f"* Words change {CLK_DELAY + VALID:.2f} ns after the reference source falls, which is {VALID:.1f} ns")
a(f"* after clk_logic rises at tt. From logic clock {J_MAIN} on, word A changes")
a(f"* {SWEEP_STEP * 1000:.0f} ps later on every clock to find the capture margin.")
names = [f"words{i}" for i in range(23, -1, -1)]
for i, name in enumerate(names):
    L += wrap(f"v{name}_src", f"{name}_src", "0", pwl(word_points[i]))
    a(f"x{name}_drv {name} {name}_src vddl vss sg13g2_inv_1")
a("* sign changes 1 ns after each reference rising edge")
L += wrap("vsign_src", "sign_src", "0", pwl(sign_points))
a("xsign_drv sign sign_src vddl vss sg13g2_inv_1")
a("")
a("* ------------------------------------------------------------------ device under test")
a("xdut ref div dtcout " + " ".join(names[:12]))
a("+ " + " ".join(names[12:]))
a("+ clk_logic p2 p1 p0 " + " ".join(f"code{i}" for i in range(9, -1, -1)))
a("+ sign gray2 gray1 gray0 signs1 signs0 ref_lost vdd vss code_retimer")
a("")
a("* The logic clock toggle has no reset. It is started with clk_logic low by")
a("* forcing its latches, with the reference high so the slave holds and the")
a("* master follows it. The sign pair starts low.")
a(".ic v(xdut.toggle_s)={vdd} v(xdut.toggle_sb)=0 v(xdut.toggle_m)={vdd} v(xdut.toggle_mb)=0")
a(".ic v(xdut.signs1_n)={vdd} v(xdut.signs0_n)={vdd}")
a("")
a("* ------------------------------------------------------------------ loads")
a("* Kit inverters stand in for the mmd, DTC and bridge inputs.")
outs = ["clk_logic", "p2", "p1", "p0"] + [f"code{i}" for i in range(9, -1, -1)] + \
       ["gray2", "gray1", "gray0", "signs1", "signs0", "ref_lost"]
for o in outs:
    a(f"xload_{o} {o}_load {o} vddl vss sg13g2_inv_1")
a("* wire load estimate")
a("cw_clk_logic clk_logic vss 10f")
a("")
a(".control")
a("set num_threads=1")
a(f"tran 20p {T_END:.0f}n 0 50p")
vecs = ["v(vdd)", "i(vsup)", "v(ref)", "v(ref_lost)", "v(clk_logic)", "v(p2)", "v(p1)", "v(p0)"] + \
       [f"v(code{i})" for i in range(10)] + ["v(gray2)", "v(gray1)", "v(gray0)", "v(signs1)", "v(signs0)"]
a("linearize " + " ".join(vecs[:10]))
a("+ " + " ".join(vecs[10:]))
a("let dt = 20p")
a("let vsupply = mean(v(vdd))")
a("let half = vsupply / 2")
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
a("* 2 ns after each divider edge; region 0 is the main pattern, region j the")
a("* sweep clock j, 1 a sweep word B (not counted)")
a("compose check_time values " + " ".join(f"{c[0]:.2f}n" for c in checks))
a("compose check_word values " + " ".join(str(c[1]) for c in checks))
a("compose check_region values " + " ".join(str(c[2]) for c in checks))
a("let errors = 0")
a("let sweep_last = -1")
a("let sweep_open = 1")
a("let i = 0")
a("while i < length(check_time)")
a("  let k = floor(check_time[i] / dt)")
a("  let wrong = abs(captured[k] - check_word[i]) gt 0.5")
a("  if check_region[i] eq 0")
a("    let errors = errors + wrong")
a("  end")
a("  if check_region[i] gt 1")
a("    if wrong")
a("      let sweep_open = 0")
a("    end")
a("    if sweep_open")
a("      let sweep_last = check_region[i]")
a("    end")
a("  end")
a("  let i = i + 1")
a("end")
a("* a list that did not parse to its full length voids the check")
a(f"if length(check_word) ne {len(checks)} or length(check_region) ne {len(checks)}")
a("  let errors = 1000")
a("  let sweep_last = -1")
a("end")
a("* Word A alternates, so each step tests one polarity of p0 and the code.")
a("* The margin is the last step at which both polarities had passed.")
a(f"let margin = {SWEEP_STEP} * (sweep_last - {J_MAIN} - 1)")
a(f"if sweep_last lt {J_MAIN + 1}")
a("  let margin = -1")
a("end")
a("")
a("* ------------------------------------------------------------------ Gray count")
a("compose gray_time values " + " ".join(f"{t:.2f}n" for t in gray_times))
a("let gray_bad = 0")
a("let i = 1")
a("while i < length(gray_time)")
a("  let k = floor(gray_time[i] / dt)")
a("  let kp = floor(gray_time[i - 1] / dt)")
a("  let step = gcount[k] - gcount[kp] + 8")
a("  let step = step - 8 * floor(step / 8)")
a("  let gray_bad = gray_bad + (abs(step - 1) gt 0.5)")
a("  let i = i + 1")
a("end")
a(f"let gray_ok = (gray_bad eq 0) and (length(gray_time) eq {len(gray_times)})")
a("")
a("* ------------------------------------------------------------------ sign map")
a("* at logic clock edge j: signs1 = comparison 8j-8 ns, signs0 = 8j-12 ns")
a("compose sign_time values " + " ".join(f"{c[0]:.2f}n" for c in sign_checks))
a("compose sign_one values " + " ".join(str(c[1]) for c in sign_checks))
a("compose sign_zero values " + " ".join(str(c[2]) for c in sign_checks))
a("let sign_bad = 0")
a("let i = 0")
a("while i < length(sign_time)")
a("  let k = floor(sign_time[i] / dt)")
a("  let got1 = v(signs1)[k] gt half")
a("  let got0 = v(signs0)[k] gt half")
a("  let sign_bad = sign_bad + abs(got1 - sign_one[i]) + abs(got0 - sign_zero[i])")
a("  let i = i + 1")
a("end")
a(f"let sign_map_ok = (sign_bad eq 0) and (length(sign_zero) eq {len(sign_checks)})")
a("")
a("* ------------------------------------------------------------------ reference loss")
a(f"* last reference edge {t_last:.0f} ns, fourth divider edge after it {after[3]:.1f} ns,")
a(f"* reference back at {t_return:.0f} ns")
a(f"let kquiet = floor({t_last:.0f}n / dt)")
a("let quiet = v(ref_lost)[200,kquiet]")
a("let early = mean(quiet gt half) eq 0")
a(f"let third = v(ref_lost)[floor({after[2] + 1.0:.1f}n / dt)] lt half")
a(f"let fourth = v(ref_lost)[floor({after[3] + 1.0:.1f}n / dt)] gt half")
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
a(f"let kp0 = floor(8n / dt)")
a(f"let kp1 = floor({8 * J_MAIN + 8}n / dt)")
a("let power = -1000 * vsupply * mean(i(vsup)[kp0,kp1])")
a("")
a('echo "retimer_errors = $&errors"')
a('echo "retimer_capture_margin_ns = $&margin"')
a('echo "refloss_ok = $&refloss_ok"')
a('echo "gray_ok = $&gray_ok"')
a('echo "sign_map_ok = $&sign_map_ok"')
a('echo "retimer_power_mw = $&power"')
a('echo "retimer_clk_delay_ps = $&clk_delay_ps"')
a(".endc")
a(".end")
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "retimer.sp"), "w") as deck:
    deck.write("\n".join(L) + "\n")
