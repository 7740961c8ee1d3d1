# -----------------------------------------------------------------------------
# loopdeck.py    Closed-loop ngspice deck writer and runner
# -----------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from alloq import measure

ROOT = Path(__file__).resolve().parent.parent

CELLS = (
    "ref_buffer", "pfd", "charge_pump", "loop_filter", "bias",
    "vco_core", "vco_tank", "quad_divider", "lane_buffer", "cml_to_cmos",
    "mmd", "dtc", "code_retimer",
)

# The oscillator core and its tank are swapped as one block.
GROUPS = {"vco": ("vco_core", "vco_tank")}

F_REF = 250e6
T_REF = 1 / F_REF
DTC_LSB = 0.35e-12
LOGIC_VVP = ROOT / "build" / "rtl" / "loop_logic.vvp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Behavioural oscillator fit: f = f_top - f_step count + kvco (vtune - v_mid)
VCO_FIT = {"f_top": 7.47e9, "f_step": 59e6, "kvco": 240e6, "v_mid": 0.57}

# Vectors written by the deck, in order. The pump node is vtune, the
# varactor node vtune_vco, c1 the top of C1, and clock the mmd's input.
VECTORS = {
    "ref":       "v(xalloq.ref)",
    "fb":        "v(xalloq.fb)",
    "vtune":     "v(vtune)",
    "supply":    "i(vsupply)",
    "vtune_vco": "v(xalloq.vtune_vco)",
    "c1":        "v(xalloq.xloop_filter.mid)",
    "clock":     "v(xalloq.mmd_clk)",
}
COLUMNS = tuple(VECTORS)
CORE_COLUMNS = 4


# -----------------------------------------------------------------------------
# Small helpers
# -----------------------------------------------------------------------------

def bus(name, high, low=0):
    return " ".join(f"{name}{i}" for i in range(high, low - 1, -1))


def cell_set(names):
    """Expand 'all', 'none', group names and comma lists into leaf cells."""
    if isinstance(names, str):
        names = [n for n in names.split(",") if n]
    cells = set()
    for name in names:
        if name == "all":
            cells.update(CELLS)
        elif name == "none":
            continue
        elif name in GROUPS:
            cells.update(GROUPS[name])
        elif name in CELLS:
            cells.add(name)
        else:
            raise ValueError(f"unknown cell {name!r}")
    return cells


def gain_code(lsb=DTC_LSB):
    """DTC codes in one reference period."""
    return T_REF / lsb


def preset_vtune(p, band, fit=None):
    """Tuning voltage that puts the behavioural oscillator on 2 P F_REF."""
    fit = dict(VCO_FIT, **(fit or {}))
    target = 2 * p * F_REF
    return fit["v_mid"] + (target - fit["f_top"] + fit["f_step"] * band) / fit["kvco"]


def write_header(path, process="tt", temp=27, vdd=1.2):
    """Kit models at the typical corner, with the same .lib sections as sign-off."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_spiceinit(folder):
    """Start-up file for a run outside sign-off, which loads the kit's OSDI models."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi '{path}'" for path in sorted(osdi.glob("*.osdi"))]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Cell netlists
# -----------------------------------------------------------------------------

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def drop_subckts(text, names):
    """The netlist text without the subcircuits named, nested ones included."""
    kept = []
    depth = 0
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if depth:
            if match:
                depth += 1
            elif ENDS.match(line):
                depth -= 1
            continue
        if match and match.group(1).lower() in names:
            depth = 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def needs_stdcells(texts):
    """True when a transistor netlist calls kit standard cells it does not define."""
    joined = "\n".join(texts)
    called = re.search(r"^\s*x\S*\s.*\bsg13g2_\w+", joined, re.I | re.M)
    defined = re.search(r"^\s*(\.subckt\s+sg13g2_|\.(include|lib)\b.*sg13g2_stdcell)",
                        joined, re.I | re.M)
    return bool(called) and not defined


def vco_text(fit):
    """The behavioural oscillator with its fit parameters replaced."""
    text = (ROOT / "behavioural" / "vco_core.sp").read_text()
    for name, value in fit.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.6g}", text, count=1)
        if count != 1:
            raise ValueError(f"vco_core.sp has no parameter {name}")
    return text


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def write_deck(out, header, behavioural=CELLS, netlist=None, p=14.3, k=None,
               vtune=None, band=5, icp=4, trim=0, ref_delay=2.5e-9,
               cycles=40, stop=None, max_step=2.8e-12, logic="cosim",
               vvp=LOGIC_VVP, reset_time=None, vco_fit=None, kick=0.1,
               hold=None, extra=()):
    """Write a closed-loop deck as OUT/loop.sp and return its path.

    out          output folder (the deck's working directory)
    header       models file: $SIGNOFF_HEADER, or one from write_header()
    behavioural  cells (or 'vco', 'all', 'none') taken from behavioural/;
                 the others are transistors
    netlist      one combined transistor netlist ($SIGNOFF_NETLIST); without
                 it each transistor cell comes from netlists/CELL.sp
    p            average modulus (N = 2 P)
    k            DTC codes per reference period (default 4 ns / 0.35 ps)
    vtune        preset tuning voltage, set by .ic (default from the
                 behavioural fit for band and p)
    band         bank code: number of band bits high, band0 upwards
    icp, trim    pump current code (4 nominal) and sampler trim (-32..31)
    ref_delay    start of the reference sine (its first rising zero crossing)
    cycles       reference cycles run after ref_delay (used when stop is None)
    stop         stop time in seconds
    max_step     largest time step
    logic        'cosim' runs loop_logic in d_cosim with +freq_word and
                 +gain_word; 'fixed' holds both words at modulus p, code 0,
                 with the DTC bypassed (integer channel only)
    vvp          compiled logic for 'cosim'
    reset_time   release of the logic's reset_n (None: high from the start)
    vco_fit      replaces entries of VCO_FIT in the behavioural oscillator
    kick         differential start voltage on the drains of a transistor
                 oscillator, set by .ic
    hold         time at which the testbench releases the pump node, held
                 at vtune until then (None: free from the start)
    extra        further deck lines placed before the control block
    """
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    behavioural = cell_set(behavioural)
    transistor = [cell for cell in CELLS if cell not in behavioural]
    fit = dict(VCO_FIT, **(vco_fit or {}))
    k = gain_code() if k is None else k
    vtune = preset_vtune(p, band, fit) if vtune is None else vtune
    if stop is None:
        stop = ref_delay + cycles * T_REF
    if not 0 <= band <= 15 or not 0 <= icp <= 7 or not -32 <= trim <= 31:
        raise ValueError("band, icp or trim code out of range")
    if logic == "fixed" and abs(p - round(p)) > 1e-9:
        raise ValueError("fixed words need an integer p")

    lines = [
        "ALLOQ closed loop",
        "",
        "* " + "-" * 77,
        "* Models",
        "* " + "-" * 77,
        f'.include "{Path(header).resolve()}"',
        "",
        "* " + "-" * 77,
        "* Cells",
        "* " + "-" * 77,
    ]

    # behavioural cells
    for cell in CELLS:
        if cell not in behavioural:
            continue
        if cell == "vco_core" and fit != VCO_FIT:
            path = out / "vco_core_fit.sp"
            path.write_text(vco_text(fit))
        else:
            path = ROOT / "behavioural" / f"{cell}.sp"
        lines.append(f'.include "{path}"')

    # transistor cells
    texts = []
    if transistor and netlist:
        text = drop_subckts(Path(netlist).read_text(), behavioural)
        path = out / "cells.sp"
        path.write_text(text)
        texts.append(text)
        lines.append(f'.include "{path}"')
    else:
        for cell in transistor:
            path = ROOT / "netlists" / f"{cell}.sp"
            if not path.is_file():
                raise FileNotFoundError(f"no transistor netlist {path}")
            texts.append(path.read_text())
            lines.append(f'.include "{path}"')
    if needs_stdcells(texts):
        lines.append(f'.include "{Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL}"')
    lines.append(f'.include "{ROOT / "netlists" / "top" / "alloq_analog.sp"}"')

    # levels
    high = "{vdd}"
    levels = {f"band{i}": i < band for i in range(15)}
    levels.update({f"icp{i}": bool(icp >> i & 1) for i in range(3)})
    levels.update({f"trim{i}": bool((trim & 63) >> i & 1) for i in range(6)})
    levels.update({"preset": False, "bypass": logic == "fixed", "en": True})
    lines += [
        "",
        "* " + "-" * 77,
        "* Supply and static levels",
        "* " + "-" * 77,
        f"vsupply vdd 0 {high}",
    ]
    for name, value in levels.items():
        lines.append(f"v{name:<7} {name:<7} 0 {high if value else 0}")

    # reference
    lines += [
        "",
        "* " + "-" * 77,
        "* Reference, 0.5 V sine behind 50 Ohm",
        "* " + "-" * 77,
        "* The sine rests at zero and starts rising at ref_delay, so the",
        "* AC-coupled buffer sees no DC step.",
        f"vref ref_source 0 sin(0 0.5 {F_REF:g} {ref_delay:.6g})",
        "rref ref_source ref_in 50",
    ]

    # logic
    lines += [
        "",
        "* " + "-" * 77,
        "* Logic",
        "* " + "-" * 77,
    ]
    word_nodes = bus("words", 23)
    if logic == "cosim":
        # d_cosim only notes a missing file in the log and runs on with its
        # outputs low, which is a loop without words.
        if not Path(vvp).is_file():
            raise FileNotFoundError(f"compiled logic {vvp} is missing (make builds it)")
        freq_word = round(p * 65536)
        gain_word = round(k * 16)
        if reset_time is None:
            reset = f"vreset reset_n 0 {high}"
        else:
            reset = f"vreset reset_n 0 pwl(0 0 {reset_time:g} 0 {reset_time + 20e-12:g} {high})"
        lines += [
            "* With reset_n high from the start, the logic's preload also fills its",
            "* run synchronizer, so words A and B hold steps 1 and 2 until the first",
            "* rising edge of clk_logic and advance from then on.",
            reset,
            "alogic_in [reset_n clk_logic] [reset_d clk_d] logic_in",
            "alogic [reset_d clk_d]",
            "+ [" + " ".join(f"w{i}_d" for i in range(23, -1, -1)) + "] logic",
            "alogic_out [" + " ".join(f"w{i}_d" for i in range(23, -1, -1)) + "]",
            f"+ [{word_nodes}] logic_out",
            "* One threshold, because a level between two reads as unknown and the",
            "* logic counts 0-x-1 as two rising edges. The tiny delay hands the first",
            "* levels over before the logic's preload starts.",
            ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-17",
            "+ fall_delay=1e-17)",
            ".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
            f'.model logic d_cosim simulation="ivlng" delay=0.8n',
            f'+ sim_args=["{Path(vvp).resolve()}"',
            f'+ "+freq_word={freq_word}" "+gain_word={gain_word}"]',
        ]
    elif logic == "fixed":
        word = (round(p) - 13) << 10
        for i in range(23, -1, -1):
            value = (word >> (i % 12)) & 1
            lines.append(f"vwords{i:<2} words{i:<2} 0 {high if value else 0}")
    else:
        raise ValueError(f"logic must be 'cosim' or 'fixed', not {logic!r}")

    # A transistor tank has no DC reason to leave its symmetric point, so the
    # drains start kick volts apart.
    start_conditions = []
    if "vco_core" not in behavioural and kick:
        start_conditions = [
            f".ic v(xalloq.drain_p)={{vdd+{kick / 2:g}}} v(xalloq.drain_n)={{vdd-{kick / 2:g}}}",
        ]

    # Without a sine the reference buffer's hysteresis stage keeps a rail,
    # and the retimer's start states below assume that ref rests high.
    if "ref_buffer" not in behavioural:
        start_conditions.append(".ic v(xalloq.xref_buffer.stage2)=0")

    # The transistor retimer's logic clock toggle has no reset. It must start
    # high, as the behavioural one does, so both of its latches are forced
    # consistently. The sign pair latches have no preferred state either.
    if "code_retimer" not in behavioural:
        retimer = "xalloq.xcode_retimer"
        start_conditions += [
            f".ic v({retimer}.toggle_s)=0 v({retimer}.toggle_sb)={{vdd}}"
            f" v({retimer}.toggle_m)=0 v({retimer}.toggle_mb)={{vdd}}",
            f".ic v({retimer}.signs1_n)={{vdd}} v({retimer}.signs0_n)={{vdd}}",
        ]

        # Source stepping of the whole loop fails unless the latches that are
        # closed at the operating point (reference high, div and dtcout low)
        # start in a set state. The levels give Gray count 000, modulus 0,
        # code 0 and ref_lost low.
        closed = {"xgray0_reg.b": "{vdd}", "xgray1_reg.b": "{vdd}", "xgray2_reg.b": "{vdd}",
                  "xsign_b.x": "0", "xsign_d.x": "{vdd}", "xsign_f.x": "{vdd}",
                  "loss1_b": "{vdd}", "xloss2.b": "{vdd}", "xloss3.b": "{vdd}",
                  "xloss4.b": "{vdd}", "xp1_reg.b": "0", "xp0_reg.b": "{vdd}"}
        closed.update({f"xcode{bit}_reg.b": "{vdd}" for bit in range(9, -1, -1)})
        items = [f"v({retimer}.{node})={level}" for node, level in closed.items()]
        start_conditions += [".ic " + " ".join(items[start:start + 4])
                             for start in range(0, len(items), 4)]

    # top
    lanes = " ".join(f"lane{n}_{pin}" for n in range(4) for pin in ("ip", "in", "qp", "qn"))
    lines += [
        "",
        "* " + "-" * 77,
        "* Loop",
        "* " + "-" * 77,
        "xalloq ref_in",
        f"+ {word_nodes}",
        "+ clk_logic",
        f"+ {bus('band', 14)}",
        f"+ {bus('icp', 2)} {bus('trim', 5)} preset bypass en vtune",
        f"+ {lanes}",
        "+ gray2 gray1 gray0 signs1 signs0 ref_lost sign vdd 0 alloq_analog",
        "",
        f".ic v(vtune)={vtune:.6f}",
        *start_conditions,
    ]

    # preset hold
    if hold is not None:
        lines += [
            "",
            "* " + "-" * 77,
            "* Preset hold",
            "* " + "-" * 77,
            "* The testbench holds the pump node at the preset until the oscillator's",
            "* amplitude and bias have settled, then opens the switch between two",
            "* comparisons. Nothing of it stays in the loop after release.",
            f"vhold hold_source 0 {vtune:.6f}",
            f"vhold_gate hold_gate 0 pwl(0 1 {hold:.6g} 1 {hold + 10e-12:.6g} 0)",
            "shold hold_source vtune hold_gate 0 hold_switch",
            ".model hold_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)",
        ]

    vectors = " ".join(VECTORS.values())
    lines += [
        *extra,
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {max_step:g} {stop:g} 0 {max_step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata loop.txt {vectors}",
        ".endc",
        ".end",
    ]
    deck = out / "loop.sp"
    deck.write_text("\n".join(lines) + "\n")
    (out / "loop.cfg").write_text(
        f"p = {p}\nk = {k}\nvtune = {vtune}\nband = {band}\n"
        f"ref_delay = {ref_delay}\nstop = {stop}\nmax_step = {max_step}\n"
        f"behavioural = {','.join(sorted(behavioural))}\n")
    return deck


# -----------------------------------------------------------------------------
# Run and measure
# -----------------------------------------------------------------------------

def run(deck, hand=True):
    """Run ngspice on a deck in its own folder. Returns CPU seconds."""
    deck = Path(deck)
    if hand and "SPICE_USERINIT_DIR" not in os.environ:
        write_spiceinit(deck.parent)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    log_path = deck.with_suffix(".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error\b", text, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {deck}, see {log_path}")
    return cpu, time.time() - wall


def read_wrdata(path):
    """wrdata file written with a single time scale and vector names. The
    columns follow COLUMNS, of which the first CORE_COLUMNS must be there."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    count = data.shape[1] - 1
    if data.shape[0] < 2 or not CORE_COLUMNS <= count <= len(COLUMNS):
        raise measure.MeasureError(f"{path}: expected {1 + CORE_COLUMNS} to "
                                   f"{1 + len(COLUMNS)} columns, found {data.shape[1]}")
    return data[:, 0], {name: data[:, i + 1] for i, name in enumerate(COLUMNS[:count])}


def phase_error_sequence(folder, vdd=1.2):
    """Reference edge times and fb - ref in seconds, one per reference edge."""
    time_axis, waves = read_wrdata(Path(folder) / "loop.txt")
    ref = measure.crossings(time_axis, waves["ref"], vdd / 2)
    fb = measure.crossings(time_axis, waves["fb"], vdd / 2)
    return measure.phase_errors(ref, fb, T_REF)


def lock_error(folder, last=20, vdd=1.2):
    """Largest |fb - ref| over the last reference cycles, in seconds."""
    times, errors = phase_error_sequence(folder, vdd)
    if times.size < last + 1:
        raise measure.MeasureError(f"only {times.size} reference edges with a fb edge")
    return abs(measure.largest_magnitude(errors[-last:]))


def calibrate_ref_delay(out, phase_error, vdd=1.2, **deck_args):
    """Reference delay that puts the first reference edge phase_error ahead
    of the first fb edge. One short run with the reference held until 8 ns
    gives the first fb edge, which only the detector's down output has seen,
    and the delay from the start of the sine to the first rising edge at the
    buffer output (half a period more when the buffer inverts)."""
    held = 8e-9
    deck_args = dict(deck_args, ref_delay=held, stop=held + 3e-9)
    deck = write_deck(out, **deck_args)
    run(deck)
    time_axis, waves = read_wrdata(Path(out) / "loop.txt")
    ref = measure.crossings(time_axis, waves["ref"], vdd / 2)
    fb = measure.crossings(time_axis, waves["fb"], vdd / 2)
    if ref.size == 0 or fb.size == 0:
        raise measure.MeasureError("calibration run gave no reference or no fb edge")
    ref_delay = fb[0] - phase_error - (ref[0] - held)
    if ref_delay < 0:
        raise ValueError(f"the first fb edge at {fb[0] * 1e9:.3f} ns comes before the "
                         f"reference buffer's delay of {(ref[0] - held) * 1e9:.3f} ns allows")
    return ref_delay


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alloq.loopdeck",
                                     description="Write and optionally run a closed-loop deck.")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--behavioural", default="all",
                        help="cells from behavioural/ (comma list, vco, all or none)")
    parser.add_argument("--netlist", help="combined transistor netlist")
    parser.add_argument("--header", help="models header (default: build/loop/header_tt.spice)")
    parser.add_argument("--p", type=float, default=14.3)
    parser.add_argument("--k", type=float)
    parser.add_argument("--vtune", type=float)
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--icp", type=int, default=4)
    parser.add_argument("--trim", type=int, default=0)
    parser.add_argument("--ref-delay", type=float, default=2.5e-9,
                        help="first rising zero crossing of the reference, s")
    parser.add_argument("--phase-error", type=float,
                        help="initial fb - ref in s; sets the reference delay from a short run")
    parser.add_argument("--cycles", type=int, default=40)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--max-step", type=float, default=2.8e-12)
    parser.add_argument("--logic", choices=("cosim", "fixed"), default="cosim")
    parser.add_argument("--run", action="store_true", help="run ngspice and print the lock error")
    args = parser.parse_args(argv)

    header = args.header or write_header(ROOT / "build" / "loop" / "header_tt.spice")
    deck_args = dict(header=header, behavioural=args.behavioural, netlist=args.netlist,
                     p=args.p, k=args.k, vtune=args.vtune, band=args.band, icp=args.icp,
                     trim=args.trim, max_step=args.max_step, logic=args.logic)
    ref_delay = args.ref_delay
    if args.phase_error is not None:
        ref_delay = calibrate_ref_delay(Path(args.out) / "calibration", args.phase_error,
                                        **deck_args)
        print(f"ref_delay: {ref_delay * 1e9:.4f} ns")
    deck = write_deck(args.out, ref_delay=ref_delay, cycles=args.cycles, stop=args.stop,
                      **deck_args)
    print(f"deck: {deck}")
    if not args.run:
        return 0
    cpu, wall = run(deck)
    times, errors = phase_error_sequence(deck.parent)
    for when, error in zip(times, errors):
        print(f"  {when * 1e9:8.3f} ns  {error * 1e12:9.3f} ps")
    print(f"lock_error_ps = {lock_error(deck.parent) * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
