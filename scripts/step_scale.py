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
from alloq.model import decks                                           # noqa: E402
from alloq.model.params import LoopParams                               # noqa: E402
from alloq.model.step import fit_gain_scale, step_error_pct, step_sequence  # noqa: E402

# The stored model column is printed to 1e-4 ps, and kvco_mhz_per_v and
# start_error_mhz to 0.1 MHz/V and 1 kHz, which move the rebuilt sequence by
# a few thousandths of a picosecond over 40 cycles.
MODEL_MATCH = 0.05e-12

# The run's Icp is read again from its pump sub-run and must agree with the
# printed model_icp_ua, which is rounded to 0.1 uA.
ICP_MATCH = 0.06e-6

FIGURES = ("icp_code", "kvco_mhz_per_v", "start_error_mhz", "model_icp_ua")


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


def run_icp(folder, code, printed):
    """Icp that the run's model took: the charge gain of its pump gain
    sub-run, or the DC current of its pump current sub-run in runs made
    before the model took the charge gain."""
    model = Path(folder) / "model"
    gain_folder = model / f"pump_gain_code{code}"
    try:
        if gain_folder.is_dir():
            charges = model_bench.read_charges(gain_folder)
            icp, _ = model_bench.charge_gain(decks.GAIN_SKEWS, charges)
        else:
            icp = 0.5 * sum(model_bench.pump_currents(model / f"pump_current_code{code}", code))
    except model_bench.BenchError as error:
        raise StoredRunError(str(error)) from error
    if abs(icp - printed) > ICP_MATCH:
        raise StoredRunError(f"{folder}: the pump sub-run gives {icp * 1e6:.2f} uA, the run "
                             f"printed model_icp_ua = {printed * 1e6:.1f}")
    return icp


def stored_model(folder):
    """The model parameters and start frequency error of a loop run, from
    its pump and filter sub-runs and its printed Kvco and start error."""
    folder = Path(folder)
    figures = printed_figures(folder / "command.log")
    code = int(figures["icp_code"])
    icp = run_icp(folder, code, figures["model_icp_ua"] * 1e-6)
    try:
        data = model_bench.read_table(folder / "model" / "filter_ac" / "impedance.txt", 3)
        start = LoopParams(f_ref=loopdeck.F_REF)
        values = model_bench.fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2], start)
    except model_bench.BenchError as error:
        raise StoredRunError(str(error)) from error
    params = start.with_values(icp=icp, kvco=figures["kvco_mhz_per_v"] * 1e6, **values)
    return params, figures["start_error_mhz"] * 1e6


def stored_scale(folder):
    """Gain scale, step error in per cent and the largest difference between
    the rebuilt and the stored model sequence for one stored run, with the
    rebuilt model, its start frequency error and the transistor sequence. A
    run whose model cannot be rebuilt within MODEL_MATCH fails."""
    params, frequency_error = stored_model(folder)
    errors, stored = phase_errors(Path(folder) / "phase_error.txt")
    rebuilt = step_sequence(params, 2 * loop.P, errors[0], errors.size,
                            frequency_error=frequency_error)
    difference = float(np.max(np.abs(rebuilt - stored)))
    if difference > MODEL_MATCH:
        raise StoredRunError(f"{folder}: the rebuilt model differs from the stored one by "
                             f"{difference * 1e12:.3f} ps")
    scale = fit_gain_scale(params, 2 * loop.P, errors, frequency_error=frequency_error)
    return {"scale": scale, "step_error": step_error_pct(errors, rebuilt, loop.PHASE_ERROR),
            "difference": difference, "params": params, "frequency_error": frequency_error,
            "errors": errors}


def parameter(path, name):
    """Value of '.param name = value' in a deck file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StoredRunError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise StoredRunError(f"{path} holds {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError as error:
        raise StoredRunError(f"{path}: {name} = {found[0]!r} is not a number") from error


def measured_gain(folder, output):
    """Charge gain of the pump at the run's trim code and preset vtune, run
    in output with the run's own models header and cell file."""
    folder = Path(folder)
    code = int(printed_figures(folder / "command.log")["icp_code"])
    vtune = parameter(folder / "loop" / "loop_parameters.sp", "vtune_preset")
    vdd = parameter(folder / "header.spice", "vdd")
    runner = model_bench.Runner(output, folder / "header.spice", folder / "cells.spice", vdd)
    try:
        return model_bench.pump_gain(runner, code, vtune)
    except model_bench.BenchError as error:
        raise StoredRunError(str(error)) from error


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the loop-gain scale of stored loop runs.")
    parser.add_argument("folders", type=Path, nargs="+", help="loop run folders from signoff")
    parser.add_argument("--gain-dir", type=Path,
                        help="also run the pump's charge gain for each run in a folder of this "
                             "one named as the run, and fit the scale with it as Icp")
    args = parser.parse_args(arguments)
    names = [folder.resolve().name for folder in args.folders]
    if args.gain_dir and len(set(names)) != len(names):
        sys.exit("step_scale: runs of the same folder name would share a gain folder")
    for folder, name in zip(args.folders, names):
        try:
            run = stored_scale(folder)
            line = (f"{folder}: step_gain_scale = {run['scale']:.3f}  step_error_pct = "
                    f"{run['step_error']:.2f}  model_rebuilt_ps = {run['difference'] * 1e12:.4f}")
            if args.gain_dir:
                gain = measured_gain(folder, args.gain_dir / name)
                at_gain = fit_gain_scale(run["params"].with_values(icp=gain), 2 * loop.P,
                                         run["errors"], frequency_error=run["frequency_error"])
                line += (f"  pump_gain_ua = {gain * 1e6:.2f}  gain_over_icp = "
                         f"{gain / run['params'].icp:.4f}  step_gain_scale_at_gain = {at_gain:.3f}")
        except (StoredRunError, ValueError, RuntimeError) as error:
            sys.exit(f"step_scale: {error}")
        print(line)


if __name__ == "__main__":
    main()
