# -----------------------------------------------------------------------------
# dtc_post.py    Gain fit and linearity of the DTC code sweep
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from alloq.measure import MeasureError

REFERENCE_PERIOD_PS = 4000.0
FULL_CODE = 1023
MID_CODE = 512
DATA_FILE = "dtc_delays.txt"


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
    """Read the file the dtc bench writes. Returns (codes, delays_ps, extras)
    where extras maps bypass, supply_mid and power to their values."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    codes = []
    delays = []
    extras = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        key = fields[0]
        if key == "delay" and len(fields) == 3:
            code = _number(fields[1], path, number)
            if code != int(code) or not 0 <= code <= FULL_CODE:
                raise MeasureError(f"{path}:{number}: code {fields[1]} out of range")
            codes.append(int(code))
            delays.append(_number(fields[2], path, number))
        elif key in ("bypass", "supply_mid", "power") and len(fields) == 2:
            if key in extras:
                raise MeasureError(f"{path}:{number}: {key} given twice")
            extras[key] = _number(fields[1], path, number)
        else:
            raise MeasureError(f"{path}:{number}: cannot parse {line!r}")

    if any(delay <= 0 for delay in delays) or any(value <= 0 for value in extras.values()):
        raise MeasureError(f"{path}: a delay or the power is not positive (missing edge)")

    missing = [key for key in ("bypass", "supply_mid", "power") if key not in extras]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)} line")
    if len(set(codes)) != len(codes):
        raise MeasureError(f"{path}: a code appears twice")
    for needed in (0, MID_CODE, FULL_CODE):
        if needed not in codes:
            raise MeasureError(f"{path}: code {needed} is missing from the sweep")
    order = np.argsort(codes)
    return np.array(codes)[order], np.array(delays)[order], extras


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


def figures(codes, delays, extras):
    offset, lsb, inl = fit_line(codes, delays)
    dnl = dnl_steps(codes, delays, lsb)
    lookup = dict(zip(codes.tolist(), delays.tolist()))
    mid = lookup[MID_CODE]
    return {
        "dtc_range_ps": lookup[FULL_CODE] - lookup[0],
        "dtc_lsb_ps": lsb,
        "dtc_inl_ps": float(np.max(np.abs(inl))),
        "dtc_dnl_lsb": float(np.max(np.abs(dnl))),
        "dtc_offset_ps": lookup[0],
        "dtc_bypass_ps": extras["bypass"],
        "dtc_gain_codes_per_ref": REFERENCE_PERIOD_PS / lsb,
        "dtc_supply_sens_pct": 100.0 * (extras["supply_mid"] - mid) / mid,
        "dtc_power_mw": extras["power"],
        "dtc_monotonic": float(np.all(np.diff(delays) > 0)),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dtc_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        codes, delays, extras = load_sweep(os.path.join(folder, DATA_FILE))
        result = figures(codes, delays, extras)
    except MeasureError as error:
        print(f"dtc_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
