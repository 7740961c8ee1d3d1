#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# step_scale.py    Loop-gain scale of a stored loop run
# -----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alloq import loop, loopdeck                                        # noqa: E402
from alloq.model import bench as model_bench                            # noqa: E402
from alloq.model.params import LoopParams                               # noqa: E402
from alloq.model.step import fit_gain_scale, step_error_pct, step_sequence  # noqa: E402

# The stored model column is printed to 1e-4 ps, and kvco_mhz_per_v and
# start_error_mhz to 0.1 MHz/V and 1 kHz, which move the rebuilt sequence by
# a few thousandths of a picosecond over 40 cycles.
MODEL_MATCH = 0.05e-12

FIGURES = ("icp_code", "kvco_mhz_per_v", "start_error_mhz")


class StoredRunError(RuntimeError):
    """A stored loop run that lacks a file or figure, or whose model cannot
    be rebuilt."""


def printed_figures(path):
    """Figures that a run printed as 'name = number'."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StoredRunError(f"cannot read {path}: {error}") from error
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise StoredRunError(f"{path}: {name} = {value!r} is not a number") from error
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise StoredRunError(f"{path} does not print " + ", ".join(missing))
    if not all(np.isfinite(figures[name]) for name in FIGURES):
        raise StoredRunError(f"{path}: a figure of the model is not finite")
    return figures


def phase_errors(path):
    """Transistor and model sequences of phase_error.txt, in seconds."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise StoredRunError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise StoredRunError(f"{path} must hold finite rows of time_ns, fb_minus_ref_ps "
                             "and model_ps")
    return data[:, 1] * 1e-12, data[:, 2] * 1e-12


def stored_model(folder):
    """The model parameters and start frequency error of a loop run, from
    its pump and filter sub-runs and its printed Kvco and start error."""
    folder = Path(folder)
    figures = printed_figures(folder / "command.log")
    code = int(figures["icp_code"])
    try:
        icp = 0.5 * sum(model_bench.pump_currents(folder / "model" / f"pump_current_code{code}",
                                                  code))
        data = model_bench.read_table(folder / "model" / "filter_ac" / "impedance.txt", 3)
        start = LoopParams(f_ref=loopdeck.F_REF)
        values = model_bench.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], start)
    except model_bench.BenchError as error:
        raise StoredRunError(str(error)) from error
    params = start.with_values(icp=icp, kvco=figures["kvco_mhz_per_v"] * 1e6, **values)
    return params, figures["start_error_mhz"] * 1e6


def stored_scale(folder):
    """Gain scale, step error in per cent and the largest difference between
    the rebuilt and the stored model sequence, for one stored run. A run
    whose model cannot be rebuilt within MODEL_MATCH fails."""
    params, frequency_error = stored_model(folder)
    errors, stored = phase_errors(Path(folder) / "phase_error.txt")
    rebuilt = step_sequence(params, 2 * loop.P, errors[0], errors.size,
                            frequency_error=frequency_error)
    difference = float(np.max(np.abs(rebuilt - stored)))
    if difference > MODEL_MATCH:
        raise StoredRunError(f"{folder}: the rebuilt model differs from the stored one by "
                             f"{difference * 1e12:.3f} ps")
    scale = fit_gain_scale(params, 2 * loop.P, errors, frequency_error=frequency_error)
    return scale, step_error_pct(errors, rebuilt, loop.PHASE_ERROR), difference


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the loop-gain scale of stored loop runs.")
    parser.add_argument("folders", type=Path, nargs="+", help="loop run folders from signoff")
    args = parser.parse_args(arguments)
    for folder in args.folders:
        try:
            scale, step_error, difference = stored_scale(folder)
        except (StoredRunError, ValueError) as error:
            sys.exit(f"step_scale: {error}")
        print(f"{folder}: step_gain_scale = {scale:.3f}  step_error_pct = {step_error:.2f}  "
              f"model_rebuilt_ps = {difference * 1e12:.4f}")


if __name__ == "__main__":
    main()
