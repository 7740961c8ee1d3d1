#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py    Phase error and vtune of the transistor loop
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TITLE = "Lock at P = 14.3 (7.15 GHz), transistor loop with the extracted divider, tt"
VTUNE = "v(vtune)"


def fail(message):
    sys.exit(f"plot_lock: {message}")


def load_phase_error(path):
    if not path.is_file():
        fail(f"missing {path}")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 3:
        fail(f"{path} must hold two or more rows of time_ns, fb_minus_ref_ps and model_ps")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


def load_vtune(path):
    if not path.is_file():
        fail(f"missing {path}")
    try:
        with open(path) as wrdata:
            names = wrdata.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if VTUNE not in names:
        fail(f"{path} has no {VTUNE} column in its header line")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        fail(f"{path} must hold two or more rows of {len(names)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        fail(f"{path} holds a value that is not finite or a time that decreases")
    return data[:, 0] * 1e9, data[:, names.index(VTUNE)]


def main():
    parser = argparse.ArgumentParser(description="Draw the lock transient of a loop run.")
    parser.add_argument("folder", type=Path, help="loop run folder from signoff")
    parser.add_argument("out", nargs="?", default="doc/plots/lock_transient.png")
    args = parser.parse_args()

    error_time, error, model = load_phase_error(args.folder / "phase_error.txt")
    time, vtune = load_vtune(args.folder / "loop" / "loop.txt")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)

    # phase error
    top.axhline(0, color="grey", linewidth=0.6)
    top.plot(error_time, error, marker="o", markersize=2.5, linewidth=0.8, label="transistors")
    top.plot(error_time, model, linestyle="--", linewidth=0.8, color="black",
             label="phase-domain model")
    top.legend(fontsize=7)
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)

    # tuning voltage
    bottom.plot(time, vtune, linewidth=0.8, color="tab:red")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("vtune (V)")
    bottom.grid(True, linewidth=0.3)

    top.set_title(TITLE, fontsize=9)
    figure.tight_layout()
    try:
        figure.savefig(args.out)
    except OSError as error:
        fail(f"cannot write {args.out}: {error}")


if __name__ == "__main__":
    main()
