#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# quad_matching.py    Quadrature budget from the kit mismatch models
# -----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alloq.measure import MeasureError                                  # noqa: E402
from alloq.quadrature_post import SPACING_DEG, measure_input             # noqa: E402
from kit import KitError, kit_root, prepare_run_dir, run_ngspice         # noqa: E402

RUN_DIR = ROOT / "build" / "quad_matching"
BENCH = ROOT / "benches" / "quadrature.sp"

SAMPLES = 200
SEED = 1
JOBS = 2
BUDGET_DEG = 1.0

CLOCK_HZ = 7.0e9
READ_START = 7e-9
READ_STOP = 11e-9

# The op of the bench holds the clock balanced, which is the crossing point
# of the clock switches.  The data and cross pairs cross with the whole tail
# in them, so a second op steers each switch gate by the clock's peak there
# (0.28 V a side in the transient).
CLOCK_STEER = 0.28

# Geometries of the mismatch deck.  A MOS geometry takes the bias of the
# named device in the balanced or the steered op, and a resistor the drop
# between two nodes of the balanced op.
MOS_GEOMETRIES = {
    "tail":      (208, 0.3,  26,  "balanced", "xquad_divider.xmtm"),
    "diode":     (8,   0.3,  1,   "balanced", "xquad_divider.xmdiode"),
    "clock":     (24,  0.13, 8,   "balanced", "xquad_divider.xmckm1"),
    "data":      (32,  0.13, 8,   "steered",  "xquad_divider.xmdm1"),
    "cross":     (24,  0.13, 8,   "steered",  "xquad_divider.xmxs1"),
    "lane_pair": (12,  0.13, 6,   "balanced", "xlane_buffer0.xmi1"),
    "lane_tail": (216, 0.3,  108, "balanced", "xlane_buffer0.xmti"),
}
RES_GEOMETRIES = {
    "load":      (4,   4.04, ("vdd", "phase_ip")),
    "lane_load": (4,   4.35, ("vdd", "lane0_ip")),
    "lane_bias": (0.5, 19,   None),
}

# The gate bias resistors carry no DC current, so they are read at this drop.
IDLE_DROP = 0.1

# Groups of the budget: cell, devices, geometry, kind of step and step size
# (mV at a gate or percent of a resistor).  The first device is stepped both
# ways to check linearity, and the others up only, with the first one's
# curvature.  Each device is stepped on its own, because the data and cross
# pairs move the quadrature through their common mode, so the two halves of
# a pair do not mirror each other.
GROUPS = [
    ("divider", "data pair, master",  ("xmdm1", "xmdm2"),     "data",      "gate", 5.0),
    ("divider", "data pair, slave",   ("xmds1", "xmds2"),     "data",      "gate", 5.0),
    ("divider", "cross pair, master", ("xmxm1", "xmxm2"),     "cross",     "gate", 5.0),
    ("divider", "cross pair, slave",  ("xmxs1", "xmxs2"),     "cross",     "gate", 5.0),
    ("divider", "clock pair, master", ("xmckm1", "xmckm2"),   "clock",     "gate", 5.0),
    ("divider", "clock pair, slave",  ("xmcks1", "xmcks2"),   "clock",     "gate", 5.0),
    ("divider", "tails",              ("xmtm", "xmts"),       "tail",      "gate", 5.0),
    ("divider", "bias diode",         ("xmdiode",),           "diode",     "gate", 5.0),
    ("divider", "loads, master",      ("xrlip", "xrlin"),     "load",      "load", 2.0),
    ("divider", "loads, slave",       ("xrlqp", "xrlqn"),     "load",      "load", 2.0),
    ("lane",    "I pair",             ("xmi1", "xmi2"),       "lane_pair", "gate", 5.0),
    ("lane",    "Q pair",             ("xmq1", "xmq2"),       "lane_pair", "gate", 5.0),
    ("lane",    "tails",              ("xmti", "xmtq"),       "lane_tail", "gate", 5.0),
    ("lane",    "I loads",            ("xrlip", "xrlin"),     "lane_load", "load", 2.0),
    ("lane",    "Q loads",            ("xrlqp", "xrlqn"),     "lane_load", "load", 2.0),
    ("lane",    "I gate bias",        ("xrbip", "xrbin"),     "lane_bias", "load", 2.0),
    ("lane",    "Q gate bias",        ("xrbqp", "xrbqn"),     "lane_bias", "load", 2.0),
]

# sign-off mismatch run of the quadrature bench, tt, extracted divider
MEASURED_SIGMA_DEG    = 0.18
MEASURED_SMALLEST_DEG = 0.11
MEASURED_LARGEST_DEG  = 0.88
MEASURED_SAMPLES     = 30


class MatchingError(RuntimeError):
    """A run failed or a value could not be read."""


# -----------------------------------------------------------------------------
# Arithmetic
# -----------------------------------------------------------------------------

def _values(values, what, least=2):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MatchingError(f"{what}: not numbers") from error
    if values.ndim != 1 or values.size < least:
        raise MatchingError(f"{what}: needs at least {least} values")
    if not np.all(np.isfinite(values)):
        raise MatchingError(f"{what}: a value is not finite")
    return values


def offset_sigma(currents, gm):
    """Input-referred offset of one device at one sigma (V): the spread of
    the drain currents of identical devices over their gm."""
    currents = _values(currents, "drain currents", least=10)
    gm = float(gm)
    if not gm > 0 or not math.isfinite(gm):
        raise MatchingError(f"gm {gm!r} is not positive")
    return float(np.std(currents, ddof=1) / gm)


def relative_sigma(values):
    """Spread of values over their mean, at one sigma."""
    values = _values(values, "values", least=10)
    mean = np.mean(values)
    if mean == 0:
        raise MatchingError("values have a mean of zero")
    return float(np.std(values, ddof=1) / abs(mean))


def sensitivity(minus, nominal, plus, step):
    """Slope and curvature of a response read at -step, 0 and +step."""
    minus, nominal, plus = _values([minus, nominal, plus], "responses", least=3)
    if not step > 0:
        raise MatchingError(f"step {step!r} is not positive")
    slope = (plus - minus) / (2 * step)
    curvature = (plus + minus - 2 * nominal) / (2 * step ** 2)
    return float(slope), float(curvature)


def contribution(slope, curvature, sigma):
    """One sigma of a + b x + c x^2 for x normal with the given sigma."""
    slope, curvature, sigma = _values([slope, curvature, sigma], "contribution", least=3)
    if sigma < 0:
        raise MatchingError("sigma is negative")
    return float(math.hypot(slope * sigma, math.sqrt(2) * curvature * sigma ** 2))


def root_sum_square(contributions):
    """Total sigma of independent contributions."""
    contributions = _values(contributions, "contributions", least=1)
    if np.any(contributions < 0):
        raise MatchingError("a contribution is negative")
    return float(math.sqrt(np.sum(contributions ** 2)))


def bench_figures(divider_sigma, lane_sigma, samples, lanes=4, seed=SEED):
    """Draws of the bench figure, the largest quadrature error of the lanes,
    when the divider error is shared and each lane adds its own."""
    generator = np.random.default_rng(seed)
    shared = generator.normal(0, divider_sigma, (samples, 1))
    own = generator.normal(0, lane_sigma, (samples, lanes))
    return np.max(np.abs(shared + own), axis=1)


def split_samples(errors):
    """Divider and lane sigma from signed errors of samples by lanes.  The
    lane mean holds the divider error and a quarter of the lanes' variance."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[0] < 2 or errors.shape[1] < 2:
        raise MatchingError("errors must be at least two samples of two lanes")
    if not np.all(np.isfinite(errors)):
        raise MatchingError("an error is not finite")
    lanes = errors.shape[1]
    shared = errors.mean(axis=1)
    spread = errors - shared[:, None]
    lane_sigma = math.sqrt(np.sum(spread ** 2) / (errors.shape[0] * (lanes - 1)))
    divider_variance = np.var(shared, ddof=1) - lane_sigma ** 2 / lanes
    return math.sqrt(max(divider_variance, 0.0)), lane_sigma


# -----------------------------------------------------------------------------
# Kit models and parallel runs
# -----------------------------------------------------------------------------

def model_lines(kit, seed=None):
    models = kit / "libs.tech" / "ngspice" / "models"
    end = "_mismatch" if seed else ""
    return [f".lib {models}/cornerMOSlv.lib mos_tt{end}",
            f".lib {models}/cornerMOShv.lib mos_tt{end}",
            f".lib {models}/cornerRES.lib res_typ{end}",
            f".lib {models}/cornerCAP.lib cap_typ{end}",
            f".option seed={seed or SEED}",
            ".temp 27",
            ".param vdd=1.2"]


def run_all(decks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(run_ngspice, decks))


def printed(log, names):
    """Values that ngspice printed as 'name = number', in the order asked."""
    found = dict(re.findall(r"^(\S+) = (\S+)\s*$", log, re.M))
    values = []
    for name in names:
        if name not in found:
            raise MatchingError(f"ngspice printed no value for {name}")
        try:
            values.append(float(found[name]))
        except ValueError as error:
            raise MatchingError(f"{name} = {found[name]!r} is not a number") from error
    return values


# -----------------------------------------------------------------------------
# Netlist copies
# -----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def edit_cell(text, edits, name=None):
    """Cell text with devices changed.  edits maps an instance to a list of
    functions, each taking the device's words and returning new words and
    any lines to add."""
    lines = []
    found = set()
    for line in logical_lines(text):
        words = line.split()
        instance = words[0].lower() if words else ""
        added = []
        for edit in edits.get(instance, []):
            words, extra = edit(words)
            added += extra
            found.add(instance)
        lines += [" ".join(words) if instance in found else line] + added
    missing = set(edits) - found
    if missing:
        raise MatchingError("no device " + ", ".join(sorted(missing)) + " in the cell")
    text = "\n".join(lines) + "\n"
    if name:
        text = re.sub(r"(?im)^(\.subckt\s+)\S+", rf"\g<1>{name}", text)
    return text


def gate_offset(volts):
    def edit(words):
        gate = words[2]
        source = f"v{words[0]}_offset {gate}_offset {gate} dc {volts:.6g}"
        return words[:2] + [f"{gate}_offset"] + words[3:], [source]
    return edit


def scaled(fraction, ohms):
    # A lower value is made with a resistor in parallel, because a negative
    # series resistor stopped the transient (timestep too small).
    def edit(words):
        node = words[2]
        if fraction > 0:
            return words[:2] + [f"{node}_series"] + words[3:], \
                [f"r{words[0]}_series {node}_series {node} {fraction * ohms:.6g}"]
        return words, [f"r{words[0]}_parallel {words[1]} {node}"
                       f" {(1 + fraction) / -fraction * ohms:.6g}"]
    return edit


def divider_text(extra=None):
    return edit_cell((ROOT / "netlists" / "quad_divider.sp").read_text(), dict(extra or {}))


def cells_text(kit, divider, lane_offset=None):
    texts = [divider, (ROOT / "netlists" / "lane_buffer.sp").read_text()]
    if lane_offset:
        texts.append(edit_cell(texts[1], lane_offset, "lane_buffer_offset"))
    texts += [(ROOT / "netlists" / f"{cell}.sp").read_text() for cell in ("cml_to_cmos", "bias")]
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return f".include {stdcells}\n" + "\n".join(texts)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def bench_body(name, control, keep_ic=True, lane_offset=False):
    """The quadrature bench up to its control block, with the cells of the
    run's own file and a new control block."""
    text = BENCH.read_text()
    title, body = text.split("\n", 1)
    body = body[:body.index(".control")]
    if not keep_ic:
        body = re.sub(r"(?m)^\.ic .*$", "", body)
    if lane_offset:
        body, count = re.subn(r"(ibias_lane0 vdd 0) lane_buffer\b", r"\1 lane_buffer_offset", body)
        if count != 1:
            raise MatchingError(f"{BENCH.name}: lane 0 is not one lane_buffer instance")
    return "\n".join([title, f".include {name}_cells.sp", body,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def write_deck(name, kit, lines, cells=None, seed=None):
    deck = RUN_DIR / f"{name}.sp"
    title, rest = lines.split("\n", 1)
    deck.write_text("\n".join([title, *model_lines(kit, seed), rest]))
    if cells is not None:
        (RUN_DIR / f"{name}_cells.sp").write_text(cells)
    return deck


def op_names(mos_devices, nodes):
    names = [f"@n.{device}.nsg13_lv_nmos[{item}]" for device in mos_devices
             for item in ("ids", "gm", "vds", "vgs", "vsb")]
    return names + [f"v({node})" for node in nodes]


def op_decks(kit):
    """Operating points of the bench drive, with the clock balanced and
    with each switch gate steered by the clock peak."""
    steer = {"xmckm1": CLOCK_STEER, "xmckm2": -CLOCK_STEER,
             "xmcks1": -CLOCK_STEER, "xmcks2": CLOCK_STEER}
    decks = {}
    for state, extra in (("balanced", {}), ("steered", steer)):
        devices = [spec[4] for spec in MOS_GEOMETRIES.values() if spec[3] == state]
        nodes = sorted({node for _, _, pair in RES_GEOMETRIES.values() if pair
                        for node in pair} if state == "balanced" else ())
        names = op_names(devices, nodes)
        control = ["op"] + [f"print {name}" for name in names]
        divider = divider_text({key: [gate_offset(value)] for key, value in extra.items()})
        decks[state] = (write_deck(f"op_{state}", kit,
                                   bench_body(f"op_{state}", control, keep_ic=False),
                                   cells_text(kit, divider)), names)
    return decks


def mismatch_deck(kit, points):
    """SAMPLES copies of every geometry at its operating point, kit mismatch on."""
    lines = ["kit mismatch of the divider and lane buffer geometries"]
    control = ["op"]
    for geometry, (width, length, count, _, _) in MOS_GEOMETRIES.items():
        drain, gate, source = (points[geometry][key] for key in ("vd", "vg", "vs"))
        lines += [f"vd_{geometry} d_{geometry} 0 {drain:.6g}",
                  f"vg_{geometry} g_{geometry} 0 {gate:.6g}",
                  f"vs_{geometry} s_{geometry} 0 {source:.6g}"]
        for k in range(SAMPLES):
            lines.append(f"x{geometry}_{k} d_{geometry} g_{geometry} s_{geometry} 0 sg13_lv_nmos"
                         f" w={width:g}u l={length:g}u ng={count}")
            control.append(f"print @n.x{geometry}_{k}.nsg13_lv_nmos[ids]"
                           f" @n.x{geometry}_{k}.nsg13_lv_nmos[gm]")
    for geometry, (width, length, _) in RES_GEOMETRIES.items():
        for k in range(SAMPLES):
            lines += [f"v{geometry}_{k} a_{geometry}_{k} 0 {points[geometry]['v']:.6g}",
                      f"x{geometry}_{k} a_{geometry}_{k} 0 0 rppd w={width:g}u l={length:g}u"]
            control.append(f"print i(v{geometry}_{k})")
    text = "\n".join([*lines, ".control", "set num_threads=1", *control, ".endc", ".end", ""])
    return write_deck("mismatch", kit, text, seed=SEED)


def transient_deck(kit, name, divider_edits=None, lane_edits=None, seed=None):
    control = ["tran 2.5p 11n 0 2.5p"]
    control += [f"let lane{lane}_{phase} = v(lane{lane}_{phase}p) - v(lane{lane}_{phase}n)"
                for lane in range(4) for phase in "iq"]
    control.append(f"wrdata {name}.txt " + " ".join(
        f"lane{lane}_{phase}" for lane in range(4) for phase in "iq"))
    body = bench_body(name, control, lane_offset=bool(lane_edits))
    return write_deck(name, kit, body, cells_text(kit, divider_text(divider_edits), lane_edits),
                      seed)


# -----------------------------------------------------------------------------
# Steps
# -----------------------------------------------------------------------------

def operating_points(kit):
    points = {}
    decks = op_decks(kit)
    logs = dict(zip(decks, run_all([deck for deck, _ in decks.values()])))
    values = {state: dict(zip(names, printed(logs[state], names)))
              for state, (_, names) in decks.items()}
    for geometry, (_, _, _, state, device) in MOS_GEOMETRIES.items():
        item = {key: values[state][f"@n.{device}.nsg13_lv_nmos[{key}]"]
                for key in ("ids", "gm", "vds", "vgs", "vsb")}
        points[geometry] = dict(item, vs=item["vsb"], vg=item["vgs"] + item["vsb"],
                                vd=item["vds"] + item["vsb"])
    for geometry, (_, _, pair) in RES_GEOMETRIES.items():
        drop = values["balanced"][f"v({pair[0]})"] - values["balanced"][f"v({pair[1]})"] \
            if pair else IDLE_DROP
        points[geometry] = {"v": drop}
    return points


def kit_mismatch(kit, points):
    """One-device sigma of every geometry: offset (V) or dR/R, and the
    mean resistance of each resistor geometry."""
    log = run_ngspice(mismatch_deck(kit, points))
    sigma = {}
    for geometry in MOS_GEOMETRIES:
        names = [f"@n.x{geometry}_{k}.nsg13_lv_nmos[{item}]"
                 for k in range(SAMPLES) for item in ("ids", "gm")]
        values = np.array(printed(log, names)).reshape(SAMPLES, 2)
        sigma[geometry] = offset_sigma(values[:, 0], np.mean(values[:, 1]))
    for geometry in RES_GEOMETRIES:
        currents = np.array(printed(log, [f"i(v{geometry}_{k})" for k in range(SAMPLES)]))
        sigma[geometry] = relative_sigma(currents)
        points[geometry]["ohms"] = points[geometry]["v"] / abs(np.mean(currents))
    return sigma


def group_edit(kind, step, points, geometry, sign):
    if kind == "gate":
        return gate_offset(sign * step * 1e-3)
    return scaled(sign * step * 1e-2, points[geometry]["ohms"])


def quadrature_errors(name):
    """I to Q spacing less 90 degrees of each lane over the read window."""
    spacings, _, _ = measure_input(RUN_DIR / f"{name}.txt", CLOCK_HZ, READ_START, READ_STOP)
    return np.array(spacings) - SPACING_DEG


def steps():
    """Runs of the groups: cell, device, geometry, kind, step and sign."""
    for cell, _, devices, geometry, kind, step in GROUPS:
        for index, device in enumerate(devices):
            for sign in (-1, 1) if index == 0 else (1,):
                yield cell, device, geometry, kind, step, sign


def run_name(cell, device, sign):
    return f"{cell}_{device}_{'plus' if sign > 0 else 'minus'}"


def sensitivities(kit, points):
    """Quadrature error of every run, keyed by its name."""
    decks = [transient_deck(kit, "nominal")]
    for cell, device, geometry, kind, step, sign in steps():
        edit = {device: [group_edit(kind, step, points, geometry, sign)]}
        name = run_name(cell, device, sign)
        if cell == "divider":
            decks.append(transient_deck(kit, name, divider_edits=edit))
        else:
            decks.append(transient_deck(kit, name, lane_edits=edit))
    run_all(decks)

    # A divider error is the same in every lane, and a lane error is read on
    # lane 0, which alone holds the changed device.
    errors = {"nominal": quadrature_errors("nominal")}
    for cell, device, *_, sign in steps():
        name = run_name(cell, device, sign)
        values = quadrature_errors(name)
        errors[name] = float(np.mean(values) if cell == "divider" else values[0])
    return errors


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def print_mismatch(points, sigma):
    print(f"\nKit mismatch, {SAMPLES} devices a geometry, seed {SEED}, tt, 27 C")
    print(f"{'geometry':<10} {'W/L (um)':>11} {'ng':>4} {'ID (mA)':>8} {'gm/ID':>6}"
          f" {'VDS (V)':>8} {'Vos one (mV)':>13} {'Vos pair (mV)':>14}")
    for geometry, (width, length, count, _, _) in MOS_GEOMETRIES.items():
        point = points[geometry]
        print(f"{geometry:<10} {f'{width:g}/{length:g}':>11} {count:>4}"
              f" {point['ids'] * 1e3:>8.3f} {point['gm'] / point['ids']:>6.2f}"
              f" {point['vds']:>8.3f} {sigma[geometry] * 1e3:>13.2f}"
              f" {sigma[geometry] * 1e3 * math.sqrt(2):>14.2f}")
    print(f"{'geometry':<10} {'W/L (um)':>11} {'R (ohm)':>13} {'V (V)':>8}"
          f" {'dR/R one (%)':>13} {'dR/R pair (%)':>14}")
    for geometry, (width, length, _) in RES_GEOMETRIES.items():
        point = points[geometry]
        print(f"{geometry:<10} {f'{width:g}/{length:g}':>11} {point['ohms']:>13.1f}"
              f" {point['v']:>8.3f} {sigma[geometry] * 100:>13.3f}"
              f" {sigma[geometry] * 100 * math.sqrt(2):>14.3f}")


def budget_rows(sigma, errors):
    rows = []
    for cell, label, devices, geometry, kind, step in GROUPS:
        nominal = float(np.mean(errors["nominal"]) if cell == "divider"
                        else errors["nominal"][0])
        minus, plus = (errors[run_name(cell, devices[0], sign)] for sign in (-1, 1))
        slope, curvature = sensitivity(minus, nominal, plus, step)
        slopes = [slope] + [(errors[run_name(cell, device, 1)] - nominal) / step
                            for device in devices[1:]]
        one = sigma[geometry] * (1e3 if kind == "gate" else 1e2)
        total = root_sum_square([contribution(value, curvature, one) for value in slopes])
        rows.append((cell, label, devices, kind, step, one, (minus, plus), slopes, total))
    return rows


def print_budget(rows):
    print("\nQuadrature error at 7.0 GHz (deg), each device stepped alone, tt")
    print(f"{'cell':<8} {'group':<19} {'devices':<15} {'sigma one':>10} {'step':>7}"
          f" {'first -':>9} {'first +':>9} {'slopes (deg/unit)':>19} {'1 sigma':>8}")
    for cell, label, devices, kind, step, one, response, slopes, total in rows:
        unit = "mV" if kind == "gate" else "%"
        slope_text = " ".join(f"{value:+.4f}" for value in slopes)
        print(f"{cell:<8} {label:<19} {' '.join(devices):<15} {one:>7.2f} {unit:<2}"
              f" {step:>4.1f} {unit:<2} {response[0]:>9.4f} {response[1]:>9.4f}"
              f" {slope_text:>19} {total:>8.4f}")
    totals = {}
    print(f"\n{'cell':<8} {'1 sigma (deg)':>14} {'3 sigma (deg)':>14} {'budget (deg)':>13}")
    for cell in ("divider", "lane"):
        totals[cell] = root_sum_square([row[-1] for row in rows if row[0] == cell])
        verdict = "met" if 3 * totals[cell] <= BUDGET_DEG else "missed"
        print(f"{cell:<8} {totals[cell]:>14.3f} {3 * totals[cell]:>14.3f}"
              f" {BUDGET_DEG:>13.1f}   {verdict}")
    return totals


def figure_row(label, figures, divider, lane):
    # Smallest and largest are those of a set of 30, averaged over the sets.
    figures = np.asarray(figures)
    sets = figures[:figures.size // MEASURED_SAMPLES * MEASURED_SAMPLES]
    sets = sets.reshape(-1, MEASURED_SAMPLES)
    print(f"{label:<30} {divider:>9.3f} {lane:>9.3f} {np.mean(figures):>9.3f}"
          f" {np.std(figures, ddof=1):>9.3f} {np.mean(np.min(sets, axis=1)):>9.3f}"
          f" {np.mean(np.max(sets, axis=1)):>9.3f}")


def print_comparison(totals, errors=None):
    print("\nBench figure (largest quadrature error of the four lanes, deg) against"
          f" the {MEASURED_SAMPLES}-sample run")
    print(f"{'source':<30} {'divider':>9} {'lane':>9} {'mean':>9} {'sigma':>9}"
          f" {'smallest':>9} {'largest':>9}")
    figure_row("budget above, normal draws", bench_figures(
        totals["divider"], totals["lane"], 300_000), totals["divider"], totals["lane"])
    if errors is not None:
        divider, lane = split_samples(errors)
        figure_row(f"{len(errors)} samples at 7.0 GHz", np.max(np.abs(errors), axis=1),
                   divider, lane)
    print(f"{'sign-off run, extracted':<30} {'':>9} {'':>9} {'':>9}"
          f" {MEASURED_SIGMA_DEG:>9.2f} {MEASURED_SMALLEST_DEG:>9.2f}"
          f" {MEASURED_LARGEST_DEG:>9.2f}")


def direct_samples(kit, count):
    """Signed quadrature error of every lane over mismatch samples of the
    whole deck, as sign-off draws them, at 7.0 GHz alone."""
    run_all([transient_deck(kit, f"sample{seed}", seed=seed) for seed in range(1, count + 1)])
    return np.array([quadrature_errors(f"sample{seed}") for seed in range(1, count + 1)])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Quadrature matching budget.")
    parser.add_argument("--samples", type=int, default=0,
                        help="also run this many mismatch samples of the whole deck")
    args = parser.parse_args()
    if args.samples < 0 or args.samples == 1:
        parser.error("--samples takes 0, or 2 or more")

    start = time.time()
    kit = kit_root()
    shutil.rmtree(RUN_DIR, ignore_errors=True)
    prepare_run_dir(RUN_DIR, kit)

    points = operating_points(kit)
    sigma = kit_mismatch(kit, points)
    errors = sensitivities(kit, points)
    samples = direct_samples(kit, args.samples) if args.samples else None

    print_mismatch(points, sigma)
    print("\nNominal quadrature error of the lanes (deg): "
          + " ".join(f"{value:.4f}" for value in errors["nominal"]))
    totals = print_budget(budget_rows(sigma, errors))
    print_comparison(totals, samples)
    print(f"\nquad_matching took {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (MatchingError, MeasureError, KitError) as error:
        sys.exit(f"quad_matching: {error}")
