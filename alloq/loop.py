# -----------------------------------------------------------------------------
# loop.py    Whole transistor loop at one sign-off corner
# -----------------------------------------------------------------------------

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from alloq import dtc_post, loopdeck, measure
from alloq.model import bench as model_bench
from alloq.model.params import LoopParams
from alloq.model.step import fit_gain_scale, step_error_pct, step_sequence
from alloq.model.timeloop import pump_trim

P = 14.3
TARGET_HZ = 2 * P * loopdeck.F_REF
PHASE_ERROR = 50e-12
CYCLES = 40
HELD = 20
MAX_STEP = 2.8e-12
KICK = 0.1
WINDOW = (0.30, 0.84)

# Band whose window middle lies nearest 7.15 GHz in the vco bench at tt. When
# the fitted vtune leaves the window, the preset moves by the number of band
# steps (about 60 MHz, a higher code lower) between the channel and the
# band's frequency at mid window.
BAND_START = 5
BAND_TRIES = 4
BAND_STEP = 60e6
MID_WINDOW = 0.57

# Kvco range for a band decision from the low run alone. The secant Kvco of
# the preset runs lies between 289 and 332 MHz/V at tt, slow and fast.
KVCO_BOUNDS = (250e6, 420e6)

# Codes the channel uses: up to K / P, about 650 at P = 14.3. The gain is fitted
# over that span, as a calibration in this channel would find it.
DTC_CODES = (0, 160, 320, 480, 640)

# DTC input edges and stop. The first edge after the operating point only
# brings the converter to its periodic state, and the second is read. Its
# output comes at most 1.1 ns later (code 640 at slow).
DTC_EDGE = 0.2e-9
DTC_STOP = 5.7e-9

# The DTC runs take twice the loop's step. Against 2.8 ps this moved the
# fitted gain by 0.02% at tt and 0.01% at slow (doc/notes/bench_time.md).
DTC_STEP = 5.6e-12

# Residues of the channel's fraction taken for its code set. At P = 14.3 the
# 16-bit fraction 19661 gives ten residues near 0, 0.1 ... 0.9 over these steps.
CODE_STEPS = 10

# An edge of ref or fb with no edge of the other within a quarter period
# drives the pump alone until the other's next edge.
PAIR_WINDOW = loopdeck.T_REF / 4

# Reference buffer run that gives the self-bias level of its driven state:
# the period's excess falls by about 0.78 a period, so 50 periods leave
# 1e-5 of the start's, and the last three samples must agree to 0.05 mV
# (about 0.06 ps of edge time at the sine's slope).
REFERENCE_START = 0.1e-9
REFERENCE_PERIODS = 50
REFERENCE_SETTLED = 0.05e-3

# Oscillator settling before its frequency is read, and the reading window.
# The tail gate, varactor gate and varactor bias nodes take some 25 ns to
# settle once the oscillator runs, and the frequency rises by about 2 MHz
# meanwhile (doc/notes/loop.md), so the confirming run reads a late window too.
SETTLE = 12e-9
STOP = 20e-9
LATE_START = 52e-9
LATE_STOP = 64e-9

# The loop deck holds the pump node at the preset for HOLD_CYCLES reference
# periods from the first comparison, so that the oscillator's amplitude and
# bias have settled when the loop starts. The first fb edge is found with
# the reference held until HOLD_REFERENCE. With the extracted divider it
# comes at 6.83, 10.20 and 5.48 ns at tt, slow and fast, because at slow the
# divider and its converter give the mmd a clock only from 3.3 ns
# (first-edge runs, doc/notes/layout.md), so the hold leaves 2 ns beyond
# the latest.
HOLD_CYCLES = 2
HOLD_REFERENCE = 12.5e-9

# The first-edge run stops once the buffer's first rising edge has come,
# about 0.2 ns after the sine's first falling zero crossing.
FIRST_EDGE_READ = 0.6e-9

# Placement runs before the loop run. A second is made only when the first
# release run finds an fb edge that no reference edge answers.
PLACEMENTS = 2


def divider_start(vdd):
    """Initial conditions of the oscillator deck that start the quadrature
    divider with I high, which gives the divider clock a high level (the
    mmd's operating point fails with its clock low). The loop deck starts
    the divider in the same way."""
    return [f".ic v(phase_ip)={vdd - 0.2:.3f} v(phase_in)={vdd - 0.4:.3f}",
            f".ic v(mmd_clk)={vdd:.3f}"]


class LoopError(RuntimeError):
    """A preset or loop run that failed or gave no usable figure."""


def environment():
    return measure.signoff_environment(error=LoopError)


def setting():
    """Run folder, header, netlist, corner and supply that signoff gives a
    bench."""
    env = environment()
    return (Path(env["SIGNOFF_DIR"]), Path(env["SIGNOFF_HEADER"]).resolve(),
            Path(env["SIGNOFF_NETLIST"]).resolve(), env["SIGNOFF_CORNER"],
            float(env["SIGNOFF_VDD"]))


def print_bench_time(wall):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime:.0f}")
    print(f"bench_wall_s = {time.time() - wall:.0f}")


def run_bench(main, name, errors):
    """Exit with main's status, or 1 with the message of a bench error."""
    try:
        sys.exit(main())
    except errors as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def run_deck(deck, step):
    """Run a deck and add its CPU time to deck_cpu.txt of the bench folder."""
    cpu, wall = loopdeck.run(deck)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        with open(Path(folder) / "deck_cpu.txt", "a") as log:
            log.write(f"{step:<24} {cpu:8.1f}  {Path(deck).parent.name}\n")
    return cpu, wall


def write_lines(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def band_levels(band, vdd):
    return [f"vband{i} band{i} 0 {vdd if i < band else 0}" for i in range(15)]


# -----------------------------------------------------------------------------
# Oscillator preset
# -----------------------------------------------------------------------------

def oscillator_deck(folder, header, netlist, vdd, band, vtune, stop=STOP):
    """The oscillator with its bias, quadrature divider, lane buffers and
    converters, as in the loop, tuned through the loop filter. The pump node
    is held at vtune through the same switch as in the loop's preset hold, so
    the varactors see the filter's own ripple. Same method and maximum step
    as the loop deck. The idle pump is left off the held node, where it
    moved the frequency by 3 kHz and took 40% of the run's CPU time."""
    lanes = []
    for n in range(4):
        outputs = " ".join(f"l{n}{pin}" for pin in ("ip", "in", "qp", "qn"))
        lanes.append(f"xlane{n} phase_ip phase_in phase_qp phase_qn {outputs} ibl{n} vdd 0 lane_buffer")
        lanes += [f"xload{n}{pin} l{n}{pin} 0 cap_cmim w=8.11u l=8.11u"
                  for pin in ("ip", "in", "qp", "qn")]
    lines = [
        "oscillator preset at the loop step",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        *band_levels(band, vdd),
        "* pump node held as in the loop's preset hold",
        f"vhold hold_source 0 {vtune:.6f}",
        "vhold_gate hold_gate 0 1",
        "shold hold_source vtune hold_gate 0 hold_switch",
        ".model hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)",
        "xfilter vtune vtune_vco 0 loop_filter",
        f".ic v(vtune)={vtune:.6f}",
        "xbias en ibv ibd ibl0 ibl1 ibl2 ibl3 vdd 0 bias",
        "xcore gp gn dp dn sp sn ctg cts vtune_vco " + loopdeck.bus("band", 14) + " ibv vdd 0 vco_core",
        "xtank gp gn dp dn sp sn ctg vdd cts vco_tank",
        "xdiv dp dn phase_ip phase_in phase_qp phase_qn ibd vdd 0 quad_divider",
        *lanes,
        "xconv_i phase_ip phase_in mmd_clk vdd 0 cml_to_cmos",
        "xconv_q phase_qp phase_qn q_dummy vdd 0 cml_to_cmos",
        "xclock_load mmd_clk_b mmd_clk vdd 0 sg13g2_inv_2",
        "* tank start, as in the loop deck",
        f".ic v(dp)={vdd + KICK / 2:.3f} v(dn)={vdd - KICK / 2:.3f}",
        *divider_start(vdd),
        ".control",
        "set num_threads=1",
        "save v(dp) v(dn)",
        f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "wrdata oscillator.txt v(dp) v(dn)",
        ".endc",
        ".end",
    ]
    return write_lines(folder / "oscillator.sp", lines)


def oscillator_frequency(folder, header, netlist, vdd, band, vtune, windows=((SETTLE, STOP),)):
    """Oscillator frequency in each (start, stop) window of one run."""
    stop = max(window[1] for window in windows)
    deck = oscillator_deck(folder, header, netlist, vdd, band, vtune, stop)
    run_deck(deck, "oscillator")
    data = np.loadtxt(folder / "oscillator.txt", ndmin=2)
    if data.shape[1] != 3:
        raise LoopError(f"{folder / 'oscillator.txt'}: expected 3 columns")
    return [measure.window_frequency(data[:, 0], data[:, 1] - data[:, 2], 0.0, start, end)
            for start, end in windows]


def band_shift(low, kvco):
    """Secant vtune on a band from its low run and a Kvco, and the number of
    band steps between the channel and the band's frequency at mid window."""
    vtune = 0.45 + (TARGET_HZ - low) / kvco
    middle = low + (MID_WINDOW - 0.45) * kvco
    shift = round((middle - TARGET_HZ) / BAND_STEP) or (1 if vtune < WINDOW[0] else -1)
    return vtune, shift


def clearly_outside(low):
    """Band shift when the low run alone puts the channel outside the window
    for every Kvco between KVCO_BOUNDS, with the same shift at both bounds,
    else None. The secant would then leave the window and move by that
    shift, so the high run is not needed."""
    ends = [band_shift(low, kvco) for kvco in KVCO_BOUNDS]
    outside = all(vtune > WINDOW[1] for vtune, _ in ends) or all(vtune < WINDOW[0] for vtune, _ in ends)
    if outside and ends[0][1] == ends[1][1]:
        return ends[0][1]
    return None


def oscillator_preset(folder, header, netlist, vdd):
    """Band and vtune that put the oscillator on the channel, by a secant
    step from two runs and a confirming third run. The confirming run goes
    on until the oscillator's slow bias nodes have settled, and vtune moves
    by its drift, so that the loop ends on the preset rather than starts on
    it. Returns band, vtune, the confirming run's early error, the drift
    and Kvco."""
    band = BAND_START
    tried = set()
    for attempt in range(BAND_TRIES):
        tried.add(band)
        low, = oscillator_frequency(folder / f"b{band}_low", header, netlist, vdd, band, 0.45)
        shift = clearly_outside(low)
        following = None if shift is None else min(15, max(0, band + shift))
        if following is not None and following not in tried:
            band = following
            continue
        high, = oscillator_frequency(folder / f"b{band}_high", header, netlist, vdd, band, 0.70)
        if high <= low:
            raise LoopError(f"band {band}: frequency does not rise with vtune")
        kvco = (high - low) / 0.25
        vtune, shift = band_shift(low, kvco)
        if not WINDOW[0] <= vtune <= WINDOW[1]:
            following = min(15, max(0, band + shift))
            if following not in tried:
                band = following
                continue
        if not WINDOW[0] <= vtune <= WINDOW[1]:
            raise LoopError(f"no band puts {TARGET_HZ / 1e9:.3f} GHz inside the window")
        early, late = oscillator_frequency(folder / f"b{band}_preset", header, netlist, vdd,
                                           band, vtune, ((SETTLE, STOP), (LATE_START, LATE_STOP)))
        settled = vtune - (late - TARGET_HZ) / kvco
        if not WINDOW[0] <= settled <= WINDOW[1]:
            raise LoopError(f"band {band}: the settled oscillator needs vtune {settled:.3f} V, "
                            "outside the window")
        return band, settled, early - TARGET_HZ, late - early, kvco
    raise LoopError(f"band search stopped after {BAND_TRIES} bands")


# -----------------------------------------------------------------------------
# Reference buffer start
# -----------------------------------------------------------------------------

def reference_deck(folder, header, netlist, vdd):
    """The reference buffer alone on the loop's 0.5 V sine behind 50 Ohm,
    loaded by two flip-flop clock pins as in the refbuf bench."""
    stop = REFERENCE_START + REFERENCE_PERIODS * loopdeck.T_REF
    lines = [
        "reference buffer start",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}",
        f"vref ref_source 0 sin(0 0.5 250meg {REFERENCE_START:g})",
        "rref ref_source ref_in 50",
        "xbuffer ref_in ref vdd 0 ref_buffer",
        "xff1 q1 qn1 ref qn1 vdd vdd 0 sg13g2_dfrbp_1",
        "xff2 q2 qn2 ref qn2 vdd vdd 0 sg13g2_dfrbp_1",
        ".ic v(xbuffer.stage2)=0",
        ".control",
        "set num_threads=1",
        "save v(xbuffer.self)",
        f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}",
        "set wr_singlescale",
        "wrdata reference.txt v(xbuffer.self)",
        ".endc",
        ".end",
    ]
    return write_lines(folder / "reference.sp", lines)


def settled_level(time_axis, level, start=REFERENCE_START, period=loopdeck.T_REF):
    """The self-bias node at each rising zero crossing of the sine, and its
    last value once the last three agree to REFERENCE_SETTLED."""
    time_axis = np.asarray(time_axis, dtype=float)
    level = np.asarray(level, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != level.shape or time_axis.size < 2:
        raise LoopError("the reference run gave no usable self-bias waveform")
    if not (np.all(np.isfinite(time_axis)) and np.all(np.isfinite(level))):
        raise LoopError("the reference run's self-bias node holds a value that is not finite")
    count = int(np.floor((time_axis[-1] - start) / period + 1e-9))
    if count < 3:
        raise LoopError("the reference run is too short to show its self-bias level settled")
    samples = np.interp(start + period * np.arange(1, count + 1), time_axis, level)
    if np.ptp(samples[-3:]) > REFERENCE_SETTLED:
        raise LoopError(f"the reference buffer's self-bias node moved {np.ptp(samples[-3:]) * 1e3:.3f} mV "
                        "over its last three periods")
    return float(samples[-1]), samples


def reference_start(folder, header, netlist, vdd):
    """Self-bias level of the driven reference buffer at the sine's rising
    zero crossing, from a run of the buffer alone."""
    deck = reference_deck(folder, header, netlist, vdd)
    run_deck(deck, "reference")
    data = np.loadtxt(folder / "reference.txt", ndmin=2)
    if data.shape[1] != 2:
        raise LoopError(f"{folder / 'reference.txt'}: expected 2 columns")
    level, _ = settled_level(data[:, 0], data[:, 1])
    return level


# -----------------------------------------------------------------------------
# DTC gain preset
# -----------------------------------------------------------------------------

def dtc_deck(folder, header, netlist, vdd, codes=DTC_CODES):
    """The DTC loaded by the detector's fb input and a retimer clock pin,
    one code per run, two input edges each. The code bits are changed with
    alter, because a reset parses the whole cell file again."""
    runs = []
    for code in codes:
        runs += [f"alter @vcode{i}[dc] = {vdd * (code >> i & 1)}" for i in range(10)]
        runs += [f"tran {DTC_STEP:g} {DTC_STOP:g} 0 {DTC_STEP:g}",
                 f"wrdata dtc_{code}.txt v(div) v(fb)"]
    lines = [
        "DTC gain preset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vsupply vdd 0 {vdd}",
        *[f"vcode{i} code{i} 0 dc 0" for i in range(10)],
        "vbypass bypass 0 0",
        f"vin in_source 0 pulse(0 {vdd} {DTC_EDGE:g} 30p 30p 1.9n 4n)",
        "rin in_source in_drive 200",
        "xin1 in_mid in_drive vdd 0 sg13g2_inv_2",
        "xin2 div in_mid vdd 0 sg13g2_inv_4",
        "xdtc div " + loopdeck.bus("code", 9) + " bypass fb vdd 0 dtc",
        "* loads: the detector's fb input and a retimer clock pin",
        "vref ref 0 0",
        "xpfd ref fb up upb dn dnb sign t5 t4 t3 t2 t1 t0 vdd 0 pfd",
        *[f"vt{i} t{i} 0 0" for i in range(6)],
        "xret q qn fb vdd vdd vdd 0 sg13g2_dfrbp_1",
        "* the detector's flip-flops and sign latch need a state for the DC solution",
        f".nodeset v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.qupb)={vdd} v(xpfd.qdnb)={vdd}",
        f".nodeset v(xpfd.sign_q)=0 v(xpfd.sign_qb)={vdd}",
        ".save v(div) v(fb)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *runs,
        ".endc",
        ".end",
    ]
    return write_lines(folder / "dtc.sp", lines)


def channel_codes(gain):
    """The DTC codes that the channel uses with gain word K: r K / P for the
    residues r of the fraction, which repeat after ten cycles at P = 14.3."""
    fraction = round((P - int(P)) * 65536)
    residues = {(step * fraction) % 65536 for step in range(CODE_STEPS)}
    return tuple(sorted({round(residue / 65536 * gain / P) for residue in residues}))


def dtc_delays(folder, header, netlist, vdd, codes, known=None):
    """Delay of the second edge at each code. Codes already in known are
    taken from there and not run again."""
    known = {} if known is None else known
    missing = [code for code in codes if code not in known]
    if missing:
        deck = dtc_deck(folder, header, netlist, vdd, missing)
        run_deck(deck, "dtc")
    for code in missing:
        data = np.loadtxt(folder / f"dtc_{code}.txt", ndmin=2)
        if data.shape[1] != 3:
            raise LoopError(f"dtc_{code}.txt: expected 3 columns")
        start = measure.crossings(data[:, 0], data[:, 1], vdd / 2)
        end = measure.crossings(data[:, 0], data[:, 2], vdd / 2)
        if start.size < 2 or end.size < 2:
            raise LoopError(f"DTC run at code {code} gave too few edges")
        known[code] = end[1] - start[1]
    return [known[code] for code in codes]


def dtc_preset(folder, header, netlist, vdd):
    """Codes per reference period from a least-squares fit of delay on code,
    first over the span, then over the codes that the channel uses with
    that gain, as a calibration in this channel would find it."""
    known = {}
    delays = dtc_delays(folder / "span", header, netlist, vdd, DTC_CODES, known)
    _, lsb, _ = dtc_post.fit_line(DTC_CODES, delays)
    codes = channel_codes(loopdeck.T_REF / lsb)
    delays = dtc_delays(folder / "channel", header, netlist, vdd, codes, known)
    _, lsb, _ = dtc_post.fit_line(codes, delays)
    return loopdeck.T_REF / lsb, lsb


# -----------------------------------------------------------------------------
# Model of the same step
# -----------------------------------------------------------------------------

def model_step(folder, header, netlist, vdd, band, vtune, icp_code, kvco, errors, start_error):
    """The phase-domain model's sequence for the transistor loop's own
    start: its first comparison's error and the oscillator's frequency
    error over the last period of the hold. Icp (the pump's charge gain)
    and the filter come from the model bench's pump and filter decks run
    here at this corner, Kvco from the preset."""
    runner = model_bench.Runner(folder, header, netlist, vdd)
    icp = model_bench.pump_gain(runner, icp_code, vtune)
    start = LoopParams(f_ref=loopdeck.F_REF)
    values = model_bench.filter_values(runner, band, vtune, start)
    params = start.with_values(icp=icp, kvco=kvco, **values)
    modelled = step_sequence(params, 2 * P, errors[0], errors.size, frequency_error=start_error)
    return modelled, params


# -----------------------------------------------------------------------------
# Loop
# -----------------------------------------------------------------------------

def first_fb_edge(folder, deck_args, vdd, hold_reference=HOLD_REFERENCE):
    """First fb edge and the reference buffer's delay to its first rising
    edge. One run with the reference held until HOLD_REFERENCE gives both:
    the first fb edge comes before any reference edge, and the buffer's
    first rising edge follows the sine's falling zero crossing half a
    period after its start. The run holds the pump node through the same
    switch as the loop run, released after its stop, because the
    oscillator's start and with it the mmd's first edge change with any
    difference of the deck before the sine starts. deck_args holds the
    cells and the run parameters of loopdeck.prepare."""
    stop = hold_reference + loopdeck.T_REF / 2 + FIRST_EDGE_READ
    deck = loopdeck.prepare(folder, ref_delay=hold_reference, stop=stop,
                            release=stop + loopdeck.T_REF, **deck_args)
    run_deck(deck, "first_edge")
    time_axis, waves = loopdeck.read_wrdata(folder / "loop.txt")
    rise = measure.crossings(time_axis, waves["ref"], vdd / 2)
    fb = measure.crossings(time_axis, waves["fb"], vdd / 2)
    rise = rise[rise > hold_reference]
    if rise.size == 0 or fb.size == 0 or fb[0] > hold_reference:
        raise LoopError("calibration run gave no reference edge or no fb edge before the reference")
    return fb[0], rise[0] - hold_reference


def release_time(first_reference):
    """Release of the preset hold, half a reference period before the
    comparison HOLD_CYCLES after the first one."""
    return first_reference + (HOLD_CYCLES - 0.5) * loopdeck.T_REF


def errors_after(folder, release, vdd):
    """Reference edge times and fb - ref of the comparisons after release."""
    times, errors = loopdeck.phase_error_sequence(folder, vdd)
    keep = times > release
    return times[keep], errors[keep]


def unanswered_fb(reference, feedback):
    """fb edges that come before the first reference edge by PAIR_WINDOW or
    more, which the detector answers with a pulse on its own."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise LoopError("a placement run gave no reference or no fb edge")
    return feedback[feedback <= reference[0] - PAIR_WINDOW]


def place_reference(folder, deck_args, vdd, hold_reference=HOLD_REFERENCE):
    """Reference start and release time that give PHASE_ERROR at the first
    comparison after release. The first reference edge is placed
    PHASE_ERROR ahead of the first fb edge. A run through the release then
    gives the error that the hold left, and the reference moves by its
    difference, well inside the 2 ns that the word selection allows. The
    release is timed from that run's first reference edge, because the
    first-edge run only estimates the buffer's delay. When the release run
    finds an fb edge ahead of every reference edge, the reference is placed
    again on that edge. Returns the reference delay, the release and the
    hold's error."""
    first_fb, buffer_delay = first_fb_edge(folder / "first_edge", deck_args, vdd,
                                           hold_reference)
    for placement in range(PLACEMENTS):
        first_reference = first_fb - PHASE_ERROR
        ref_delay = first_reference - buffer_delay
        if ref_delay < 0:
            raise LoopError(f"the first fb edge at {first_fb * 1e9:.3f} ns comes before the "
                            f"reference buffer's delay of {buffer_delay * 1e9:.3f} ns allows")
        release = release_time(first_reference)
        name = "release" if placement == 0 else f"release{placement + 1}"
        deck = loopdeck.prepare(folder / name, ref_delay=ref_delay, release=release,
                                stop=release + loopdeck.T_REF * 0.75, **deck_args)
        run_deck(deck, "release")
        time_axis, waves = loopdeck.read_wrdata(deck.parent / "loop.txt")
        rising = measure.crossings(time_axis, waves["ref"], vdd / 2)
        rising = rising[rising > ref_delay]
        early = unanswered_fb(rising, measure.crossings(time_axis, waves["fb"], vdd / 2))
        if early.size == 0:
            break
        first_fb = early[0]
    else:
        raise LoopError(f"after {PLACEMENTS} placements an fb edge at {first_fb * 1e9:.3f} ns "
                        "still comes before every reference edge")
    _, errors = errors_after(deck.parent, release, vdd)
    if errors.size == 0:
        raise LoopError("the release run gave no comparison after the release")
    shift = errors[0] - PHASE_ERROR
    return ref_delay + shift, release_time(rising[0] + shift), errors[0]


def start_frequency(time_axis, waves, release, vdd):
    """Oscillator frequency over the last reference period of the hold, from
    the mmd's input clock (the oscillator over 2). The fb period would carry
    the DTC's INL, several MHz over a few cycles."""
    clock = measure.window_frequency(time_axis, waves["clock"], vdd / 2,
                                     release - loopdeck.T_REF, release)
    return 2 * clock


def second_harmonic(time_axis, waves, edge):
    """Peak-to-peak second harmonic of the oscillator on the pump node,
    between the comparison at edge and the next, clear of the pump pulses."""
    start = edge + 0.5e-9
    stop = edge + loopdeck.T_REF - 0.5e-9
    return 2 * measure.tone_amplitude(time_axis, waves["vtune"], 2 * TARGET_HZ, start, stop)


# -----------------------------------------------------------------------------
# Start figures
# -----------------------------------------------------------------------------

def start_figures(time_axis, waves, vdd, compared):
    """First reference and fb edges of a run, the number of edges that no
    edge of the other input answers within PAIR_WINDOW (edges too near the
    run's end for an answer are left out), and the reference's drift from a
    250 MHz grid over the compared cycles."""
    reference = measure.crossings(time_axis, waves["ref"], vdd / 2)
    feedback = measure.crossings(time_axis, waves["fb"], vdd / 2)
    if reference.size == 0 or feedback.size == 0:
        raise LoopError("the loop run gave no reference or no fb edge")
    end = time_axis[-1] - PAIR_WINDOW
    unpaired = measure.unpaired_edges(reference[reference < end], feedback[feedback < end],
                                      PAIR_WINDOW)
    compared = reference[(reference > compared[0] - PAIR_WINDOW)
                         & (reference < compared[-1] + PAIR_WINDOW)]
    drift = measure.grid_drift(compared, loopdeck.T_REF)
    return reference[0], feedback[0], unpaired, drift


def first_edge_run_fb(folder, vdd):
    """The first fb edge of the placement's first-edge run."""
    time_axis, waves = loopdeck.read_wrdata(Path(folder) / "first_edge" / "loop.txt")
    feedback = measure.crossings(time_axis, waves["fb"], vdd / 2)
    if feedback.size == 0:
        raise LoopError("the first-edge run gave no fb edge")
    return feedback[0]


def main():
    folder, header, netlist, corner, vdd = setting()
    wall = time.time()

    band, vtune, preset_error, drift, kvco = oscillator_preset(folder / "oscillator", header,
                                                                netlist, vdd)
    gain, lsb = dtc_preset(folder / "dtc", header, netlist, vdd)
    icp = pump_trim(band)
    ref_self = reference_start(folder / "reference", header, netlist, vdd)

    cells = dict(header=header, netlist=netlist, behavioural="none")
    deck_args = dict(cells=cells, p=P, k=gain, vtune=vtune, band=band, icp=icp,
                     max_step=MAX_STEP, restore_trtol=True, ref_self=ref_self)
    ref_delay, release, hold_error = place_reference(folder / "calibration", deck_args, vdd)
    deck = loopdeck.prepare(folder / "loop", ref_delay=ref_delay, release=release,
                            stop=release + CYCLES * loopdeck.T_REF, **deck_args)
    cpu, _ = run_deck(deck, "loop")

    times, errors = errors_after(deck.parent, release, vdd)
    if times.size < CYCLES - 2:
        raise LoopError(f"only {times.size} of {CYCLES} reference edges after the release "
                        "found a fb edge")
    held = errors[-HELD:]
    time_axis, waves = loopdeck.read_wrdata(deck.parent / "loop.txt")
    for name in loopdeck.COLUMNS:
        if name not in waves:
            raise LoopError(f"loop.txt has no column {name}")
    first_reference, first_fb, unpaired, ref_drift = start_figures(time_axis, waves, vdd, times)
    power = measure.average_power(time_axis, waves["supply"], vdd,
                                  start=times[-HELD], stop=time_axis[-1])
    start_error = start_frequency(time_axis, waves, release, vdd) - TARGET_HZ
    end_error = 2 * measure.window_frequency(time_axis, waves["clock"], vdd / 2,
                                             times[-5], times[-1]) - TARGET_HZ
    tail = time_axis >= times[-5]
    c1_offset = np.mean(waves["c1"][tail]) - np.mean(waves["vtune"][tail])
    ripple = second_harmonic(time_axis, waves, times[-2])
    modelled, model = model_step(folder / "model", header, netlist, vdd, band, vtune, icp,
                                 kvco, errors, start_error)
    step_error = step_error_pct(errors, modelled, PHASE_ERROR)

    with open(folder / "phase_error.txt", "w") as table:
        table.write("# time_ns  fb_minus_ref_ps  model_ps\n")
        for when, error, expected in zip(times, errors, modelled):
            table.write(f"{when * 1e9:10.4f} {error * 1e12:10.4f} {expected * 1e12:10.4f}\n")
    gain_scale = fit_gain_scale(model, 2 * P, errors, frequency_error=start_error)

    print(f"lock_error_ps = {abs(measure.largest_magnitude(held)) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.3f}")
    print(f"step_error_pct = {step_error:.2f}")
    print(f"step_gain_scale = {gain_scale:.3f}")
    print(f"model_icp_ua = {model.icp * 1e6:.1f}")
    print(f"ref_drift_ps = {ref_drift * 1e12:.3f}")
    print(f"unpaired_edges = {unpaired}")
    print(f"first_ref_edge_ns = {first_reference * 1e9:.4f}")
    print(f"first_fb_edge_ns = {first_fb * 1e9:.4f}")
    print(f"first_edge_run_fb_ns = {first_edge_run_fb(folder / 'calibration', vdd) * 1e9:.4f}")
    print(f"ref_self_v = {ref_self:.5f}")
    print(f"hold_error_ps = {hold_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"preset_error_mhz = {preset_error / 1e6:.3f}")
    print(f"oscillator_drift_mhz = {drift / 1e6:.3f}")
    print(f"start_error_mhz = {start_error / 1e6:.3f}")
    print(f"end_error_mhz = {end_error / 1e6:.3f}")
    print(f"c1_offset_mv = {c1_offset * 1e3:.3f}")
    print(f"pump_second_harmonic_mv = {ripple * 1e3:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vtune_v = {vtune:.4f}")
    print(f"release_ns = {release * 1e9:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"icp_code = {icp}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"gain_codes_per_ref = {gain:.1f}")
    print(f"loop_cpu_s = {cpu:.0f}")
    print_bench_time(wall)
    return 0


if __name__ == "__main__":
    run_bench(main, "loop", (LoopError, measure.MeasureError, RuntimeError, OSError, ValueError))
