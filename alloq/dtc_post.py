# -----------------------------------------------------------------------------
# dtc_post.py    Gain fit and linearity of the DTC code sweep
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from alloq.measure import MeasureError, run_post, signoff_environment

REFERENCE_PERIOD_PS = 4000.0
FULL_CODE = 1023
MID_CODE = 512
DATA_FILE = "dtc_delays.txt"
TEMPERATURE_STEP_K = 10.0

# channel of the INL tone: P = 14 + 1/64, residues k/64 in their order
TONE_P = 14 + 1 / 64
TONE_CYCLES = 64

ROLES = ("start", "channel", "sweep", "before", "after_short", "after_long")
STEP_RUNS = ("nominal", "supply", "hot")
EXTRAS = ("bypass", "power") + tuple(f"{run}_{code}" for run in STEP_RUNS
                                     for code in (MID_CODE, 0, FULL_CODE))


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasureError(f"{path}:{line_number}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line_number}: {text!r} is not finite")
    return value


def load_sweep(path):
    """Read the file the dtc bench writes. Returns (cycles, extras): cycles
    is a list of (role, code, delay_ps) in bench order, extras maps the
    single figures to their values. An output edge that is missing or that
    came after the input fell fails."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    cycles = []
    extras = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0]
        if key in ROLES and len(fields) == 4:
            code = _number(fields[1], path, number)
            if code != int(code) or not 0 <= code <= FULL_CODE:
                raise MeasureError(f"{path}:{number}: code {fields[1]} out of range")
            delay = _number(fields[2], path, number)
            high = _number(fields[3], path, number)
            if high <= 0:
                raise MeasureError(f"{path}:{number}: no falling input edge")
            if not 0 < delay < high:
                raise MeasureError(f"{path}:{number}: the output edge of code {int(code)} did "
                                   f"not come while the input was high ({delay:g} ps)")
            cycles.append((key, int(code), delay))
        elif key in EXTRAS and len(fields) == 2:
            if key in extras:
                raise MeasureError(f"{path}:{number}: {key} given twice")
            extras[key] = _number(fields[1], path, number)
        else:
            raise MeasureError(f"{path}:{number}: cannot parse {line!r}")

    if any(value <= 0 for value in extras.values()):
        raise MeasureError(f"{path}: a delay or the power is not positive (missing edge)")
    missing = [key for key in EXTRAS if key not in extras]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    channel = [cycle for cycle in cycles if cycle[0] == "channel"]
    if len(channel) != TONE_CYCLES:
        raise MeasureError(f"{path}: {len(channel)} channel codes, not {TONE_CYCLES}")
    for role in ("after_short", "after_long"):
        if sum(cycle[0] == role for cycle in cycles) != 1:
            raise MeasureError(f"{path}: needs exactly one {role} line")
    codes = {code for role, code, _ in cycles if role in ("channel", "sweep")}
    for needed in (0, MID_CODE, FULL_CODE):
        if needed not in codes:
            raise MeasureError(f"{path}: code {needed} is missing from the sweep")
    return cycles, extras


def transfer(cycles):
    """Delay of each swept code, the mean where a code comes more than once."""
    table = {}
    for role, code, delay in cycles:
        if role in ("channel", "sweep"):
            table.setdefault(code, []).append(delay)
    codes = np.array(sorted(table))
    delays = np.array([np.mean(table[code]) for code in codes])
    return codes, delays


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def fit_line(codes, delays):
    """Least-squares line through delay against code. Returns (offset, lsb,
    inl) with the INL of every point against the line, in the delay unit."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size or codes.size < 3:
        raise MeasureError("the fit needs three or more codes with a delay each")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(delays))):
        raise MeasureError("a code or delay is not finite")
    lsb, offset = np.polyfit(codes, delays, 1)
    if lsb <= 0:
        raise MeasureError(f"delay falls with code (slope {lsb:g})")
    inl = delays - (offset + lsb * codes)
    return float(offset), float(lsb), inl


def dnl_steps(codes, delays, lsb):
    """DNL in LSB of each step between neighbouring swept codes, spread over
    the codes the step covers."""
    codes = np.asarray(codes, dtype=float)
    steps = np.diff(np.asarray(delays, dtype=float))
    span = np.diff(codes)
    return steps / (lsb * span) - 1.0


def tone_codes(gain, p=TONE_P, cycles=TONE_CYCLES):
    """Codes that channel P visits over one residue pattern at gain word K."""
    return np.array([round(k / cycles * gain / p) for k in range(cycles)])


def inl_tone(codes, inl, gain, p=TONE_P, cycles=TONE_CYCLES):
    """Amplitude of the fundamental of the INL along the channel's sequence.
    The INL is interpolated at the codes round(k K / (64 P)), a line in code
    through those points is removed (the gain calibration takes it out),
    and the first harmonic over the 64 cycles is returned."""
    visited = tone_codes(gain, p, cycles)
    if visited.max() > np.max(codes) or visited.min() < np.min(codes):
        raise MeasureError(f"the channel's codes reach {visited.max()}, outside the sweep")
    values = np.interp(visited, codes, inl)
    slope, offset = np.polyfit(visited.astype(float), values, 1)
    values = values - (offset + slope * visited)
    phase = np.exp(-2j * np.pi * np.arange(cycles) / cycles)
    return float(2.0 * abs(np.sum(values * phase)) / cycles)


def channel_tone(cycles, bow):
    """Fundamental of the delays measured along the channel's own sequence
    (residues k/64 in their order), after a least-squares fit on 1 and r,
    and on 4 r (1 - r) as well when bow is set, as the calibration takes
    them out."""
    delays = np.array([delay for role, _, delay in cycles if role == "channel"], dtype=float)
    if delays.size != TONE_CYCLES:
        raise MeasureError(f"{delays.size} channel delays, not {TONE_CYCLES}")
    r = np.arange(TONE_CYCLES) / TONE_CYCLES
    columns = [np.ones_like(r), r] + ([4 * r * (1 - r)] if bow else [])
    basis = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, delays, rcond=None)
    left = delays - basis @ solution
    phase = np.exp(-2j * np.pi * np.arange(TONE_CYCLES) / TONE_CYCLES)
    return float(2.0 * abs(np.sum(left * phase)) / TONE_CYCLES)


def figures(cycles, extras):
    codes, delays = transfer(cycles)
    offset, lsb, inl = fit_line(codes, delays)
    dnl = dnl_steps(codes, delays, lsb)
    lookup = dict(zip(codes.tolist(), delays.tolist()))
    gain = REFERENCE_PERIOD_PS / lsb
    full_scale = lookup[FULL_CODE] - lookup[0]
    nominal_scale = extras["nominal_1023"] - extras["nominal_0"]
    hot_scale = extras["hot_1023"] - extras["hot_0"]
    if nominal_scale <= 0 or hot_scale <= 0:
        raise MeasureError("a short run's full scale is not positive")
    short = next(delay for role, _, delay in cycles if role == "after_short")
    long = next(delay for role, _, delay in cycles if role == "after_long")
    return {
        "dtc_range_ps": full_scale,
        "dtc_lsb_ps": lsb,
        "dtc_inl_ps": float(np.max(np.abs(inl))),
        "inl_pp_ps": float(np.ptp(inl)),
        "inl_tone_ps": inl_tone(codes, inl, gain),
        "channel_tone_ps": channel_tone(cycles, bow=False),
        "channel_tone_bow_ps": channel_tone(cycles, bow=True),
        "dtc_dnl_lsb": float(np.max(np.abs(dnl))),
        "dtc_offset_ps": lookup[0],
        "dtc_bypass_ps": extras["bypass"],
        "dtc_gain_codes_per_ref": gain,
        "dtc_gain_drift_ppm_per_k": 1e6 * (nominal_scale / hot_scale - 1.0) / TEMPERATURE_STEP_K,
        "dtc_memory_ps": long - short,
        "dtc_supply_sens_pct": 100.0 * (extras["supply_512"] - extras["nominal_512"])
                               / extras["nominal_512"],
        "dtc_power_mw": extras["power"],
        "dtc_monotonic": float(np.all(np.diff(delays) > 0)),
    }


def report():
    folder = signoff_environment(("SIGNOFF_DIR",))["SIGNOFF_DIR"]
    cycles, extras = load_sweep(os.path.join(folder, DATA_FILE))
    for name, value in figures(cycles, extras).items():
        print(f"{name} = {value:.6g}")


def main():
    return run_post("dtc_post", report)


if __name__ == "__main__":
    sys.exit(main())
