#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_tuning.py    Oscillator tuning curves for every band code
# -----------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load_table(path):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"plot_tuning: cannot read {path}: {error}")
    if data.shape[1] != 3 or data.shape[0] < 2:
        sys.exit(f"plot_tuning: {path} must hold rows of code, vtune and frequency")
    return data


def main():
    parser = argparse.ArgumentParser(description="Draw frequency against vtune for every band code.")
    parser.add_argument("table", help="vco_tuning.txt from the vco bench run folder")
    parser.add_argument("--out", default="doc/plots/tuning_curves.png")
    args = parser.parse_args()

    data = load_table(args.table)
    figure, axes = plt.subplots(figsize=(5.5, 4.0), dpi=90)

    # one curve per code
    for code in np.unique(data[:, 0]).astype(int):
        rows = data[data[:, 0] == code]
        rows = rows[np.argsort(rows[:, 1])]
        axes.plot(rows[:, 1], rows[:, 2] / 1e9, marker="o", markersize=3,
                  linewidth=1, label=str(code))

    # specification range
    for edge in (6.85, 7.15):
        axes.axhline(edge, color="grey", linestyle="--", linewidth=0.8)

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("vco_core band codes")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2,
                loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
