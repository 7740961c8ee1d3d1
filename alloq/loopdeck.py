# -----------------------------------------------------------------------------
# loopdeck.py    Run files and runner of the closed-loop deck
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from alloq import measure

ROOT = Path(__file__).resolve().parent.parent

# The deck and the includes that it holds, copied into every run folder
DECK = ROOT / "benches" / "loop.sp"
DECK_INCLUDES = (ROOT / "benches" / "loop_retimer_start.sp",)
CELL_FILE = "loop_cells.sp"
PARAMETER_FILE = "loop_parameters.sp"

CELLS = (
    "ref_buffer", "pfd", "charge_pump", "loop_filter", "bias",
    "vco_core", "vco_tank", "quad_divider", "lane_buffer", "cml_to_cmos",
    "mmd", "dtc", "code_retimer",
)

# The oscillator core and its tank are swapped as one block.
GROUPS = {"vco": ("vco_core", "vco_tank")}

# Start states of the deck, each set when its cell is a transistor netlist
START_FLAGS = {
    "tank_start":      "vco_core",
    "divider_start":   "quad_divider",
    "reference_start": "ref_buffer",
    "detector_start":  "pfd",
    "retimer_start":   "code_retimer",
}

# Values of the parameter file: .param for the circuit, .csparam for the
# control section, and the two words of the logic's model
PARAMETERS = ("band_count", "vtune_preset", "pump_code", "trim_code", "ref_delay",
              "release_time", "ref_self", "start_word_a", "start_word_b", "start_code")
CONTROL_PARAMETERS = ("stop_time", "max_step", "restore_trtol")
WORDS = ("freq_word", "gain_word")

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


class DeckError(ValueError):
    """A run file of the loop deck that is missing, incomplete or garbled."""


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


def cell_text(path, values):
    """A behavioural cell with some of its .param values replaced."""
    path = Path(path)
    text = path.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.6g}", text, count=1)
        if count != 1:
            raise ValueError(f"{path.name} has no parameter {name}")
    return text


def vco_text(fit, phase=False):
    """The behavioural oscillator with its fit parameters replaced."""
    return cell_text(behavioural_path("vco_core", phase), fit)


def phase_cells():
    """Cells that have a carrier-free model in behavioural/phase/."""
    return {path.stem for path in (ROOT / "behavioural" / "phase").glob("*.sp")}


def behavioural_path(cell, phase=False):
    """Behavioural model of a cell: the carrier-free one of
    behavioural/phase/ when phase is set and the cell has one, else the
    one of behavioural/."""
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r}")
    if phase and cell in phase_cells():
        return ROOT / "behavioural" / "phase" / f"{cell}.sp"
    return ROOT / "behavioural" / f"{cell}.sp"


# -----------------------------------------------------------------------------
# Run files
# -----------------------------------------------------------------------------

def write_cells(folder, header, behavioural=CELLS, netlist=None, vco_fit=None, phase=None):
    """Write the cell file of a run into FOLDER and return its path.

    header       models file: $SIGNOFF_HEADER, or one from write_header()
    behavioural  cells (or 'vco', 'all', 'none') taken from behavioural/;
                 the others are transistors
    netlist      one combined transistor netlist ($SIGNOFF_NETLIST); without
                 it each transistor cell comes from netlists/CELL.sp
    vco_fit      replaces entries of VCO_FIT in the behavioural oscillator
    phase        parameter values by cell for the carrier-free cells of
                 behavioural/phase/, which then replace their carrier
                 twins ({} for their own values; None keeps the carrier)
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = cell_set(behavioural)
    transistor = [cell for cell in CELLS if cell not in behavioural]
    fit = dict(VCO_FIT, **(vco_fit or {}))
    lines = [f"* {CELL_FILE}    written by alloq.loopdeck", "",
             f'.include "{Path(header).resolve()}"']

    # The carrier-free cells pass a rate in place of a clock, so they replace
    # the whole chain from the oscillator to the mmd or none of it.
    if phase is not None:
        missing = sorted(phase_cells() - behavioural)
        if missing:
            raise ValueError("the carrier-free chain needs behavioural " + ", ".join(missing))
        unknown = sorted(set(phase) - phase_cells())
        if unknown:
            raise ValueError("no carrier-free model of " + ", ".join(unknown))

    # behavioural cells
    for cell in CELLS:
        if cell not in behavioural:
            continue
        values = dict((phase or {}).get(cell, {}))
        if cell == "vco_core" and fit != VCO_FIT:
            values.update(fit)
        source = behavioural_path(cell, phase is not None)
        if values:
            path = folder / f"{cell}_fit.sp"
            path.write_text(cell_text(source, values))
        else:
            path = source
        lines.append(f'.include "{path}"')

    # transistor cells
    texts = []
    if transistor and netlist:
        path = Path(netlist).resolve()
        text = path.read_text()
        if behavioural:
            text = drop_subckts(text, behavioural)
            path = folder / "transistor_cells.sp"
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

    # start-state flags
    lines.append("")
    for flag, cell in START_FLAGS.items():
        lines.append(f".param {flag:<15} = {int(cell in transistor)}")

    path = folder / CELL_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


def accumulator_step(p, k, step):
    """Modulus index (P minus 13) and DTC code of accumulator step STEP of
    channel P, counted so that step 0 ends at residue 0 after a carry."""
    freq_word = round(p * 65536)
    base = 14 if freq_word >= 14 << 16 else 13
    fraction = freq_word - (base << 16)
    if not 0 <= fraction < 1 << 16:
        raise ValueError(f"channel {p} outside 13 to 15")
    residue = step * fraction % 65536
    carry = int((step - 1) * fraction % 65536 + fraction >= 65536)
    code = min(math.floor(residue / freq_word * k + 0.5), 1023)
    return base - 13 + carry, code


def start_words(p, k):
    """Retimer start state of channel P: words A and B (mod << 10 | code) of
    accumulator steps -1 and 0, and the code of step -2.

    The code retimer's word register holds the two words until the first
    rising edge of clk_logic, after which it takes the logic's preload words,
    steps 1 and 2 from residue 0. The code register delays the first fb edge
    by the code of the step before them, so moduli and codes form one
    sequence from the first divider edge.
    """
    words = [modulus << 10 | code for modulus, code in
             (accumulator_step(p, k, step) for step in (-1, 0))]
    return words[0], words[1], accumulator_step(p, k, -2)[1]


def write_parameters(folder, p=14.3, k=None, vtune=None, band=5, icp=4, trim=0,
                     ref_delay=2.5e-9, stop=None, cycles=40, max_step=2.8e-12,
                     release=None, ref_self=None, restore_trtol=False, vvp=LOGIC_VVP):
    """Write the parameter file of a run into FOLDER and return its path.

    p              average modulus (N = 2 P)
    k              DTC codes per reference period (default 4 ns / 0.35 ps)
    vtune          preset tuning voltage, set by .ic (default from the
                   behavioural fit for band and p)
    band           bank code: number of band bits high, band0 upwards
    icp, trim      pump current code (4 nominal) and sampler trim (-32..31)
    ref_delay      start of the reference sine (its first rising zero crossing)
    stop           stop time in seconds (default ref_delay + cycles periods)
    max_step       largest time step
    release        time at which the testbench releases the pump node, held
                   at vtune until then (None: free from the start)
    ref_self       level at which the reference buffer's self-bias node is
                   held until ref_delay (None: free from the start)
    restore_trtol  set trtol back to 7 after the logic's bridges cut it
    vvp            compiled logic, run in d_cosim with +freq_word and +gain_word
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    k = gain_code() if k is None else k
    vtune = preset_vtune(p, band) if vtune is None else vtune
    stop = ref_delay + cycles * T_REF if stop is None else stop
    if not 0 <= band <= 15 or not 0 <= icp <= 7 or not -32 <= trim <= 31:
        raise ValueError("band, icp or trim code out of range")
    if release is not None and not release > 0:
        raise ValueError(f"release time {release} is not positive")
    if ref_self is not None and not 0 < ref_self < 2:
        raise ValueError(f"reference self-bias level {ref_self} V is out of range")
    if not (stop > 0 and max_step > 0 and ref_delay >= 0):
        raise ValueError("stop time, maximum step and reference delay must be positive")

    # d_cosim only notes a missing file in the log and runs on with its
    # outputs low, which is a loop without words.
    if not Path(vvp).is_file():
        raise FileNotFoundError(f"compiled logic {vvp} is missing (make builds it)")

    word_a, word_b, start_code = start_words(p, k)
    lines = [
        f"* {PARAMETER_FILE}    written by alloq.loopdeck",
        "",
        f".param   band_count    = {band}",
        f".param   vtune_preset  = {vtune:.6f}",
        f".param   pump_code     = {icp}",
        f".param   trim_code     = {trim}",
        f".param   ref_delay     = {ref_delay:.6g}",
        f".param   release_time  = {0 if release is None else format(release, '.6g')}",
        f".param   ref_self      = {0 if ref_self is None else format(ref_self, '.6f')}",
        f".param   start_word_a  = {word_a}",
        f".param   start_word_b  = {word_b}",
        f".param   start_code    = {start_code}",
        f".csparam stop_time     = {stop:g}",
        f".csparam max_step      = {max_step:g}",
        f".csparam restore_trtol = {int(bool(restore_trtol))}",
        "",
        "* channel word P x 65536 and gain word K x 16",
        '.model logic d_cosim simulation="ivlng" delay=0.8n',
        f'+ sim_args=["{Path(vvp).resolve()}"',
        f'+ "+freq_word={round(p * 65536)}" "+gain_word={round(k * 16)}"]',
    ]
    path = folder / PARAMETER_FILE
    path.write_text("\n".join(lines) + "\n")
    return path


PARAMETER_LINE = re.compile(r"^\.(?:cs)?param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
WORD_ARGUMENT = re.compile(r'"\+(\w+)=(\d+)"')
VVP_ARGUMENT = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"')


def read_parameters(path):
    """Values of a parameter file by name, the logic's words and its
    compiled file included. Raises DeckError for a missing or garbled file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from error
    values = {}
    for line in text.splitlines():
        match = PARAMETER_LINE.match(line.strip())
        if line.lstrip().lower().startswith((".param", ".csparam")) and not match:
            raise DeckError(f"{path}: cannot read '{line.strip()}'")
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DeckError(f"{path}: {match.group(1)} is not a number") from error
    values.update({name: int(value) for name, value in WORD_ARGUMENT.findall(text)})
    vvp = VVP_ARGUMENT.search(text)
    if vvp:
        values["vvp"] = vvp.group(1)
    return values


def check_run(folder):
    """Stop before ngspice when a run folder lacks the deck, a value of the
    parameter file, a start flag of the cell file or the compiled logic."""
    folder = Path(folder)
    for source in (DECK, *DECK_INCLUDES):
        if not (folder / source.name).is_file():
            raise DeckError(f"{folder}: no copy of {source.name}")
    values = read_parameters(folder / PARAMETER_FILE)
    missing = [name for name in PARAMETERS + CONTROL_PARAMETERS + WORDS + ("vvp",)
               if name not in values]
    if missing:
        raise DeckError(f"{folder / PARAMETER_FILE} lacks " + ", ".join(missing))
    if not Path(values["vvp"]).is_file():
        raise FileNotFoundError(f"compiled logic {values['vvp']} is missing (make builds it)")
    flags = read_parameters(folder / CELL_FILE)
    missing = [flag for flag in START_FLAGS if flag not in flags]
    if missing:
        raise DeckError(f"{folder / CELL_FILE} lacks " + ", ".join(missing))


def prepare(folder, cells, **parameters):
    """Copy the deck and its includes into FOLDER and write its cell file
    (cells: arguments of write_cells) and parameter file (parameters:
    arguments of write_parameters). Returns the path of the deck's copy."""
    folder = Path(folder).resolve()
    write_cells(folder, **cells)
    write_parameters(folder, **parameters)
    for source in (DECK, *DECK_INCLUDES):
        shutil.copyfile(source, folder / source.name)
    check_run(folder)
    return folder / DECK.name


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


def calibrate_ref_delay(out, phase_error, cells, vdd=1.2, **parameters):
    """Reference delay that puts the first reference edge phase_error ahead
    of the first fb edge. One short run with the reference held until 8 ns
    gives the first fb edge, which only the detector's down output has seen,
    and the delay from the start of the sine to the first rising edge at the
    buffer output (half a period more when the buffer inverts)."""
    held = 8e-9
    parameters = dict(parameters, ref_delay=held, stop=held + 3e-9)
    deck = prepare(out, cells, **parameters)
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
                                     description="Prepare and optionally run the closed-loop deck.")
    parser.add_argument("--out", required=True, help="run folder")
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
    parser.add_argument("--restore-trtol", action="store_true",
                        help="set trtol back to 7, as the transistor benches do")
    parser.add_argument("--run", action="store_true", help="run ngspice and print the lock error")
    args = parser.parse_args(argv)

    header = args.header or write_header(ROOT / "build" / "loop" / "header_tt.spice")
    cells = dict(header=header, behavioural=args.behavioural, netlist=args.netlist)
    parameters = dict(p=args.p, k=args.k, vtune=args.vtune, band=args.band, icp=args.icp,
                      trim=args.trim, max_step=args.max_step,
                      restore_trtol=args.restore_trtol)
    ref_delay = args.ref_delay
    if args.phase_error is not None:
        ref_delay = calibrate_ref_delay(Path(args.out) / "calibration", args.phase_error,
                                        cells, **parameters)
        print(f"ref_delay: {ref_delay * 1e9:.4f} ns")
    deck = prepare(args.out, cells, ref_delay=ref_delay, cycles=args.cycles, stop=args.stop,
                   **parameters)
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
