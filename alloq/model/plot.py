# -----------------------------------------------------------------------------
# plot.py    Phase noise by source from the model bench
# -----------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {
    "total": "total",
    "oscillator": "oscillator",
    "pump": "pump",
    "filter": "loop filter",
    "reference": "reference buffer",
    "dtc": "DTC",
    "oscillator_free": "oscillator, free running",
}


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    names = None
    for line in lines:
        if line.startswith("# frequency_hz"):
            names = line[2:].split()[1:]
    if names is None:
        raise ValueError(f"{path}: no '# frequency_hz' header line")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(data <= 0):
        raise ValueError(f"{path}: a density is not finite and positive")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def draw(f, curves, out, title):
    """Single-sideband phase noise of each curve (one-sided phase density in
    rad^2/Hz) on one axis, written to out."""
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, density in curves.items():
        style = {"linewidth": 2.0, "color": "black"} if name == "total" else {"linewidth": 1.0}
        if name == "oscillator_free":
            style = {"linewidth": 1.0, "linestyle": "--", "color": "grey"}
        axis.semilogx(f, 10 * np.log10(density / 2), label=LABELS.get(name, name), **style)
    axis.set_xlim(1e3, 1e9)
    axis.set_ylim(-180, -60)
    axis.axvspan(1e4, 1e8, color="0.93", zorder=0)
    axis.set_xlabel("Offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise by source")
    parser.add_argument("table", help="phase_noise.txt of a model bench run")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="Model estimate, P = 14, tt")
    args = parser.parse_args(argv)
    try:
        f, curves = load(args.table)
    except ValueError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    draw(f, curves, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
