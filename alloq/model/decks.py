# -----------------------------------------------------------------------------
# decks.py    Block decks of the model bench
# -----------------------------------------------------------------------------

from alloq.loopdeck import bus


# Frequency runs follow the vco bench: 2.8 ps steps, read from 2.2 to 4.2 ns.
OSC_STEP = 2.8e-12
OSC_SETTLE = 2.2e-9
OSC_STOP = 4.2e-9

# The kick runs take 100 points a cycle, so that a 4 ps kick edge is resolved.
KICK_STEP = 1.4e-12
KICK_EDGE = 4e-12

# Pulse widths in lock are read over one reference period, 4.2 to 8.2 ns, so
# the lock run stops 0.2 ns after it.
LOCK_WINDOW = (4.2e-9, 8.2e-9)
LOCK_STOP = 8.4e-9

NOISE_SWEEP = "dec 10 1k 40g"
PMOS_MIRROR = "sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"


def head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"']


def control(*commands, names=False):
    """Control block of one ngspice thread, single-precision wrdata, with
    vector names on the first line where names is set."""
    return [".control", "set num_threads=1", "set wr_singlescale",
            *(["set wr_vecnames"] if names else []), *commands, ".endc", ".end"]


def noise_run(output, source, contributions="onoise_spectrum", points=""):
    """Noise sweep written to noise.txt."""
    sweep = f"{NOISE_SWEEP} {points}".strip()
    return [f"noise {output} {source} {sweep}", "setplot noise1",
            f"wrdata noise.txt {contributions}"]


def band_sources(band, vdd):
    """Thermometer code, bit k set when band > k, through 1 kOhm as in the
    vco bench."""
    lines = []
    for k in range(15):
        lines.append(f"vb{k} vb{k} 0 {vdd if band > k else 0}")
        lines.append(f"rb{k} vb{k} band{k} 1k")
    return lines


def oscillator_bias(vdd):
    """100 uA into the core and the divider through PMOS mirrors, on their
    own supply so that i(vsupply) is the oscillator's."""
    return [
        f"vsupply_bias vdd_bias 0 {vdd}",
        "iref pref 0 dc 100u",
        f"xmp_ref pref pref vdd_bias vdd_bias {PMOS_MIRROR}",
        f"xmp_core ibias pref vdd_bias vdd_bias {PMOS_MIRROR}",
        f"xmp_div ibdiv pref vdd_bias vdd_bias {PMOS_MIRROR}",
    ]


def drain_sense(point):
    """Drains held at their bias point, with the AC source on dp, and the
    differential drain current sensed as v(sense)."""
    return [f"vhold_dp hold_dp 0 {point['dp']:.6f} ac 1",
            f"vhold_dn hold_dn 0 {point['dn']:.6f}",
            "vsense_dp dp hold_dp 0",
            "vsense_dn dn hold_dn 0",
            "hsense_dp sense middle vsense_dp 0.5",
            "hsense_dn middle 0 vsense_dn -0.5"]


def core_instance(vtune_node):
    return ("xcore gp gn dp dn sp sn ctg cts " + vtune_node + " " + bus("band", 14)
            + " ibias vdd 0 vco_core")


# -----------------------------------------------------------------------------
# Oscillator transients
# -----------------------------------------------------------------------------

def oscillator(header, netlist, vdd, band, vtune, stop=OSC_STOP, step=OSC_STEP,
               kicks=(), charge=0.0, vectors=("v(dp)", "v(dn)")):
    """Core and tank loaded by the quadrature divider, vtune through the loop
    filter, started by a 40 mA kick as in the vco bench. kicks adds
    triangular charge kicks of the given charge between dp and dn."""
    peak = charge / KICK_EDGE
    points = ["0 0"]
    for when in kicks:
        points.append(f"{when - KICK_EDGE:.6e} 0")
        points.append(f"{when:.6e} {peak:.6e}")
        points.append(f"{when + KICK_EDGE:.6e} 0")
    lines = head("oscillator run of the model bench", header, netlist) + [
        f"vsupply vdd 0 {vdd}",
        f"vsupply_div vdd_div 0 {vdd}",
        f"vtune vtune 0 {vtune:.6f}",
        "xfilter vtune vtune_vco 0 loop_filter",
        *oscillator_bias(vdd),
        *band_sources(band, vdd),
        core_instance("vtune_vco"),
        "xtank gp gn dp dn sp sn ctg vdd cts vco_tank",
        "xdiv dp dn ip in qp qn ibdiv vdd_div 0 quad_divider",
        *[f"xload_{pin} {pin} 0 cap_cmim w=7u l=7u" for pin in ("ip", "in", "qp", "qn")],
        "istart dp dn pulse(0 40m 20p 10p 10p 50p 1)",
        "ikick dp dn pwl(" + " ".join(points) + ")",
        *control(f"tran {step:g} {stop:g} 0 {step:g}",
                 "wrdata oscillator.txt " + " ".join(vectors), names=True),
    ]
    return lines


# -----------------------------------------------------------------------------
# Oscillator noise at a bias point of the cycle
# -----------------------------------------------------------------------------

def core_noise(header, netlist, vdd, band, point):
    """The core with its ports held at one bias point of the cycle. The
    drain currents are sensed by noiseless CCVS, and v(sense) is the
    differential current (i_dp - i_dn) / 2 into the ports."""
    holds = []
    for node in ("gp", "gn", "sp", "sn"):
        holds.append(f"vhold_{node} {node} 0 {point[node]:.6f}")
    lines = head("oscillator core noise at one bias point", header, netlist) + [
        f"vsupply vdd 0 {vdd}",
        *oscillator_bias(vdd),
        *band_sources(band, vdd),
        f"vtune vtune_vco 0 {point['vtune']:.6f}",
        core_instance("vtune_vco"),
        "xload_ibdiv ibdiv 0 cap_cmim w=7u l=7u",
        *holds,
        *drain_sense(point),
        *control(*noise_run("v(sense)", "vhold_dp")),
    ]
    return lines


# Feeds that hold the gate and source ports at a bias point. They are open at
# every frequency of the noise sweep (6 MOhm at 1 kHz), and the amperes of DC
# that the held ports drive through the windings do not change a linear coil.
FEED_INDUCTANCE = 1e3

# Loss resistors of the coil model, whose noise is the tank's.
TANK_RESISTORS = ("rga", "rgb", "rda", "rdb", "rsa", "rsb")


def tank_noise(header, netlist, vdd, band, point):
    """The coil model with its gate and source windings on the core, held
    at one bias point of the cycle as in the core deck, the drain pair
    sensed as there. The contribution of each coil resistor is written
    alone, because the core's own noise is taken by the core deck."""
    feeds = []
    for node in ("gp", "gn", "sp", "sn"):
        feeds.append(f"vhold_{node} hold_{node} 0 {point[node]:.6f}")
        feeds.append(f"lfeed_{node} hold_{node} {node} {FEED_INDUCTANCE:g}")
    contributions = " ".join(f"onoise_r.xtank.{name}" for name in TANK_RESISTORS)
    lines = head("tank noise at the drain pair with the windings on the core",
                 header, netlist) + [
        f"vsupply vdd 0 {vdd}",
        *oscillator_bias(vdd),
        *band_sources(band, vdd),
        f"vtune vtune_vco 0 {point['vtune']:.6f}",
        core_instance("vtune_vco"),
        "xtank gp gn dp dn sp sn ctg vdd cts vco_tank",
        "xload_ibdiv ibdiv 0 cap_cmim w=7u l=7u",
        *feeds,
        *drain_sense(point),
        *control(*noise_run("v(sense)", "vhold_dp", contributions, points="1")),
    ]
    return lines


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

def filter_impedance(header, netlist, vdd, band, vtune):
    """Transimpedance from a current into the pump node to the varactor
    node, with the oscillator core on that node at its DC bias. A
    noiseless 1 pS conductance sets the DC level of the pump node. The
    sweep stops at 500 MHz because above it the lumped five-element filter
    no longer follows the measured phase at the slow corner."""
    lines = head("loop filter impedance with the varactor load", header, netlist) + [
        f"vsupply vdd 0 {vdd}",
        *oscillator_bias(vdd),
        *band_sources(band, vdd),
        f"vlevel level 0 {vtune:.6f}",
        "gdc vtune level vtune level 1e-12",
        "iinject 0 vtune dc 0 ac 1",
        "xfilter vtune vtune_vco 0 loop_filter",
        core_instance("vtune_vco"),
        "xtank gp gn dp dn sp sn ctg vdd cts vco_tank",
        "xload_ibdiv ibdiv 0 cap_cmim w=7u l=7u",
        *control("ac dec 20 10k 500meg",
                 "wrdata impedance.txt real(v(vtune_vco)) imag(v(vtune_vco))"),
    ]
    return lines


def filter_noise(header, netlist, vtune):
    """Open-circuit noise at the varactor node with the pump off."""
    lines = head("loop filter noise at the varactor node", header, netlist) + [
        f"vlevel level 0 {vtune:.6f}",
        "gdc vtune level vtune level 1e-12",
        "iinject 0 vtune dc 0 ac 1",
        "xfilter vtune vtune_vco 0 loop_filter",
        *control(*noise_run("v(vtune_vco)", "iinject")),
    ]
    return lines


# -----------------------------------------------------------------------------
# Pump and detector
# -----------------------------------------------------------------------------

def pump_levels(code, vdd):
    return [f"vicp{k} icp{k} 0 {vdd if code >> k & 1 else 0}" for k in range(3)]


def detector_and_pump(vdd, code, vtune):
    """Supplies, edge drivers, detector, pump at a trim code and filter, the
    pump's output held at vtune through 10 Ohm, as in the pumpdet bench.
    The ref_src and fb_src sources are the caller's."""
    return [
        f"vdd_pfd vdd_pfd 0 {vdd}",
        f"vdd_pump vdd_pump 0 {vdd}",
        f"vdd_drv vdd_drv 0 {vdd}",
        "rref_src ref_src ref_r 100",
        "rfb_src fb_src fb_r 100",
        "xref_d1 ref_i ref_r vdd_drv 0 sg13g2_inv_2",
        "xref_d2 ref ref_i vdd_drv 0 sg13g2_inv_4",
        "xfb_d1 fb_i fb_r vdd_drv 0 sg13g2_inv_2",
        "xfb_d2 fb fb_i vdd_drv 0 sg13g2_inv_4",
        *[f"vtrim{k} trim{k} 0 0" for k in range(6)],
        *pump_levels(code, vdd),
        "vpreset preset 0 0",
        "xpfd ref fb up upb dn dnb sign trim5 trim4 trim3 trim2 trim1 trim0 vdd_pfd 0 pfd",
        "xpump up upb dn dnb out preset icp2 icp1 icp0 vdd_pump 0 charge_pump",
        "xlf out lf_vco 0 loop_filter",
        "xsign_load sign_b sign vdd_drv 0 sg13g2_inv_1",
        f"vhold hold 0 {vtune:.6f}",
        "rhold hold out 10",
        f".nodeset v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}",
        f".nodeset v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}",
    ]


def pump_current(header, netlist, vdd, code, vtune, lock=True):
    """Detector and pump as in the pumpdet bench. The first run has aligned
    edges and gives the pulse widths in lock, the next two stop one input
    so that the hold source sees the up or the down current alone. Without
    lock only the two current runs are made."""
    lines = head("pump current and pulse width", header, netlist) + [
        f".param refon=1 fbon={int(lock)}",
        f"vref_src ref_src 0 pulse(0 {{{vdd}*refon}} 0.2n 30p 30p 1.97n 4n)",
        f"vfb_src fb_src 0 pulse(0 {{{vdd}*fbon}} 0.2n 30p 30p 1.97n 4n)",
        *detector_and_pump(vdd, code, vtune),
        *control(*([f"tran 1p {LOCK_STOP:g} 0 5p",
                    "wrdata lock.txt v(up) v(dn)",
                    "alterparam fbon=0",
                    "reset"] if lock else []),
                 "tran 1p 3.2n 0 20p",
                 "wrdata up.txt i(vhold)",
                 "alterparam fbon=1",
                 "alterparam refon=0",
                 "reset",
                 "tran 1p 3.2n 0 20p",
                 "wrdata down.txt i(vhold)", names=True),
    ]
    return lines


# Charge gain runs: fb - ref skews, the periods let pass from the operating
# point and the whole periods over which the held node's charge is read.
GAIN_SKEWS = (-20e-12, 0.0, 20e-12)
GAIN_SETTLE = 2
GAIN_PERIODS = 2
GAIN_EDGE = 1e-9
GAIN_PERIOD = 4e-9


def gain_windows(settle=GAIN_SETTLE, periods=GAIN_PERIODS):
    """Start of each read period, 1 ns before its edge pair, where the
    pulses of the pair before have long ended."""
    return [GAIN_EDGE - 1e-9 + (settle + k) * GAIN_PERIOD for k in range(periods)]


def pump_charge(header, netlist, vdd, code, vtune, skews=GAIN_SKEWS, settle=GAIN_SETTLE,
                periods=GAIN_PERIODS):
    """Detector and pump as in pump_current with both inputs running, fb
    skewed against ref by each of skews in turn. The fb source is changed
    with alter, because a reset parses the whole cell file again. A 6 ps
    step gave the slope within 0.1 % of a 2 ps step at tt, in a third of
    the CPU time."""
    stop = gain_windows(settle, periods)[-1] + GAIN_PERIOD
    runs = []
    for index, skew in enumerate(skews):
        runs += [f"alter @vfb_src[pulse] = [ 0 {vdd} {GAIN_EDGE + skew:.6e} 30p 30p 1.97n 4n ]",
                 f"tran 2p {stop:g} 0 6p",
                 f"wrdata charge_{index}.txt i(vhold) v(up) v(dn)"]
    lines = head("pump charge against edge skew", header, netlist) + [
        f"vref_src ref_src 0 pulse(0 {vdd} {GAIN_EDGE:g} 30p 30p 1.97n 4n)",
        f"vfb_src fb_src 0 pulse(0 {vdd} {GAIN_EDGE:g} 30p 30p 1.97n 4n)",
        *detector_and_pump(vdd, code, vtune),
        *control(*runs, names=True),
    ]
    return lines


def pump_noise(header, netlist, vdd, code, vtune):
    """Pump with up and down both on, as during the reset pulse in lock,
    its output held at vtune and its current sensed."""
    lines = head("pump noise with both sources on", header, netlist) + [
        f"vsupply vdd 0 {vdd}",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        f"vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        "vpreset preset 0 0",
        *pump_levels(code, vdd),
        "xpump up upb dn dnb out preset icp2 icp1 icp0 vdd 0 charge_pump",
        f"vhold hold 0 {vtune:.6f} ac 1",
        "vsense out hold 0",
        "hsense sense 0 vsense 1",
        *control(*noise_run("v(sense)", "vhold")),
    ]
    return lines


# -----------------------------------------------------------------------------
# Reference buffer
# -----------------------------------------------------------------------------

def reference_lines(vdd, source):
    return [
        f"vsup vdd 0 {vdd}",
        f"vld vddl 0 {vdd}",
        f"vref src 0 {source}",
        "rsrc src in 50",
        "xdut in out vdd 0 ref_buffer",
        "xff1 q1 qn1 out qn1 vddl vddl 0 sg13g2_dfrbp_1",
        "xff2 q2 qn2 out qn2 vddl vddl 0 sg13g2_dfrbp_1",
        "cwire out 0 12f",
    ]


def reference_noise(header, netlist, vdd):
    """Self-biased first stage at its trip point, the bias point of its
    edges. The noise is read on that stage's output."""
    lines = head("reference buffer noise at the trip point", header, netlist) + [
        *reference_lines(vdd, "dc 0 ac 1"),
        *control("op",
                 "let trip = v(xdut.stage1)",
                 "echo \"trip $&trip\" > trip.txt",
                 *noise_run("v(xdut.stage1)", "vref")),
    ]
    return lines


def reference_edges(header, netlist, vdd):
    """The 0.5 V sine of the refbuf bench, for the slope of the first stage."""
    lines = head("reference buffer slope", header, netlist) + [
        *reference_lines(vdd, "sin(0 0.5 250meg)"),
        *control("tran 1p 14n 0 2p", "wrdata edges.txt v(xdut.stage1)", names=True),
    ]
    return lines


# -----------------------------------------------------------------------------
# DTC
# -----------------------------------------------------------------------------

# Every 32nd code over the span that the channels use (up to K / P, about 620),
# and full scale for the range.
SWEEP_CODES = tuple(range(0, 672, 32)) + (1023,)
SWEEP_PERIOD = 4e-9
SWEEP_EDGE = 1e-9


def dtc_sweep(header, netlist, vdd, codes=SWEEP_CODES):
    """One input edge a reference period, driven through kit inverters as in
    the dtc bench, with the code changed half way between edges. A last
    period runs in bypass. Loads are the detector input and a retimer clock
    pin, as in the loop. The input stays high for 1.5 ns, not the dtc
    bench's 1.1 ns, because a falling input resets the ramp and full scale
    takes 1.28 ns at the slow corner."""
    count = len(codes) + 1
    lines = head("DTC code sweep of the model bench", header, netlist) + [
        f"vdd vdd 0 {vdd}",
        f"vdd_drive vdd_drive 0 {vdd}",
        f"vin in_source 0 pulse(0 {vdd} {SWEEP_EDGE:g} 30p 30p 1.5n {SWEEP_PERIOD:g})",
        "rin in_source in_drive 200",
        "xin1 in_mid in_drive vdd_drive 0 sg13g2_inv_2",
        "xin2 div in_mid vdd_drive 0 sg13g2_inv_4",
    ]

    # bits through kit inverters, so the PWL level is the inverse
    def pwl(levels):
        points = [f"0 {levels[0]}"]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                when = index * SWEEP_PERIOD - 1.5e-9
                points.append(f"{when:.5e} {levels[index - 1]}")
                points.append(f"{when + 30e-12:.5e} {levels[index]}")
        return "pwl(" + " ".join(points) + ")"

    sequence = list(codes) + [0]
    for bit in range(10):
        levels = [0 if code >> bit & 1 else vdd for code in sequence]
        lines.append(f"vbit{bit} bit{bit}_source 0 {pwl(levels)}")
        lines.append(f"xbit{bit} code{bit} bit{bit}_source vdd_drive 0 sg13g2_inv_1")
    bypass = [vdd] * len(codes) + [0]
    lines += [
        f"vbypass bypass_source 0 {pwl(bypass)}",
        "xbypass bypass bypass_source vdd_drive 0 sg13g2_inv_1",
        "xdtc div " + bus("code", 9) + " bypass fb vdd 0 dtc",
        "vref ref 0 0",
        *[f"vt{k} t{k} 0 0" for k in range(6)],
        "xpfd ref fb up upb dn dnb sign t5 t4 t3 t2 t1 t0 vdd 0 pfd",
        "xret q qn fb vdd vdd vdd 0 sg13g2_dfrbp_1",
        f".nodeset v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}",
        f".nodeset v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}",
        *control(f"tran 1p {count * SWEEP_PERIOD:g} 0 10p",
                 "wrdata sweep.txt v(div) v(fb)", names=True),
    ]
    return lines


def dtc_ramp(header, netlist, vdd, code, trip=None):
    """DTC during its ramp: input high, so the ramp source conducts, with the
    ramp node held. Without trip, a DC sweep of the held level finds the
    threshold stage's trip. With it, the current noise into the ramp node
    is taken there."""
    bits = [f"vcode{k} code{k} 0 {vdd if code >> k & 1 else 0}" for k in range(10)]
    lines = head("DTC ramp at its threshold", header, netlist) + [
        f"vsupply vdd 0 {vdd}",
        f"vin in 0 {vdd}",
        "vbypass bypass 0 0",
        *bits,
        "xdtc in " + bus("code", 9) + " bypass out vdd 0 dtc",
        "xload_out load_b out vdd 0 sg13g2_inv_1",
        f"vhold hold 0 {trip if trip is not None else vdd / 2:.6f} ac 1",
        "vsense xdtc.ramp hold 0",
        "hsense sense 0 vsense 1",
    ]
    if trip is None:
        lines += control(f"dc vhold {0.25 * vdd:.4f} {0.75 * vdd:.4f} 0.002",
                         "set wr_vecnames",
                         "wrdata transfer.txt v(xdtc.rampb)")
    else:
        lines += control("op",
                         "let current = i(vsense)",
                         "echo \"current $&current\" > current.txt",
                         *noise_run("v(sense)", "vhold"))
    return lines
