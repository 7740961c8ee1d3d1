#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sweep_mos.py    gm/ID tables of the thin-oxide MOS devices
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np

from kit import prepare_sweep, run_main, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "sweep_mos"

LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH_UM = 10.0
FINGERS = 10
VDS = 0.6
VGS_STOP = 1.2
VGS_STEP = 0.01

CORNER_TEMPERATURE = {"tt": 27.0, "ss": 125.0, "ff": -40.0}

DEVICES = {
    "lv_nmos": ("sg13_lv_nmos", +1),
    "lv_pmos": ("sg13_lv_pmos", -1),
}

COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "ft_ghz",
           "cgg_ff_per_um", "cdd_ff_per_um", "vdsat", "corner"]

OPERATING_POINT = ["ids", "gm", "cgg", "cgsol", "cgdol", "cdd", "cjd", "vdss"]


# -----------------------------------------------------------------------------
# Junction geometry
# -----------------------------------------------------------------------------

def junction_geometry(width, fingers, z1=0.34e-6, z2=0.38e-6, wmin=0.15e-6):
    """Drain and source areas and perimeters, the kit's formulas for an even
    finger count (sg13g2_moslv_mod.lib)."""
    if fingers % 2:
        raise ValueError("junction_geometry covers even finger counts only")
    finger = max(width / fingers, wmin)
    inner = max(fingers - 2, 0) / 2
    area_source = finger * (2 * z1 + inner * z2)
    area_drain = finger * z2 / 2 * fingers
    perimeter_source = 2 * (finger * (2 + inner) + 2 * z1 + inner * z2)
    perimeter_drain = (finger + z2) * fingers
    return area_source, area_drain, perimeter_source, perimeter_drain


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def write_deck(kit, device, polarity, corner, path, data_file):
    width = WIDTH_UM * 1e-6
    area_source, area_drain, perimeter_source, perimeter_drain = \
        junction_geometry(width, FINGERS)
    library = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"

    lines = [f"{device} gm/ID sweep at {corner}",
             f".lib {library} mos_{corner}",
             f".temp {CORNER_TEMPERATURE[corner]:g}",
             f"vd d 0 {polarity * VDS:g}",
             "vg g 0 0"]
    saves = []
    for k, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{k} d g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS}"
                     f" as={area_source:.4e} ad={area_drain:.4e}"
                     f" ps={perimeter_source:.4e} pd={perimeter_drain:.4e}")
        saves += [f"@n.xm{k}.n{device}[{name}]" for name in OPERATING_POINT]

    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(saves),
              f"dc vg 0 {polarity * VGS_STOP:g} {polarity * VGS_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {data_file} " + " ".join(saves),
              ".endc",
              ".end"]
    path.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Table rows
# -----------------------------------------------------------------------------

def read_sweep(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 10:
        sys.exit(f"sweep_mos: {path} holds {data.shape} values for {len(header)} names")
    if not np.all(np.isfinite(data)):
        sys.exit(f"sweep_mos: {path} holds a value that is not finite")
    return {name: data[:, k] for k, name in enumerate(header)}


def header_scale(sweep):
    scale = [name for name in sweep if not name.startswith("@")]
    if len(scale) != 1:
        sys.exit(f"sweep_mos: expected one sweep column, found {scale}")
    return scale[0]


def table_rows(device, sweep, corner):
    vgs = np.abs(sweep[header_scale(sweep)])
    rows = []
    for k, length in enumerate(LENGTHS_UM):
        def value(name):
            return sweep[f"@n.xm{k}.n{device}[{name}]"]

        current = np.abs(value("ids"))
        gm = np.abs(value("gm"))

        # PSP cgg and cdd are intrinsic only, so overlap and junction terms are added
        gate = value("cgg") + value("cgsol") + value("cgdol")
        drain = value("cdd") + value("cgdol") + value("cjd")
        for j in range(vgs.size):
            rows.append([length, vgs[j],
                         current[j] / WIDTH_UM,
                         gm[j] / current[j],
                         gm[j] / (2 * math.pi * gate[j]) / 1e9,
                         gate[j] / WIDTH_UM * 1e15,
                         drain[j] / WIDTH_UM * 1e15,
                         abs(value("vdss")[j]),
                         corner])
    return rows


def write_table(path, device, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# scripts/sweep_mos.py  {device}  W={WIDTH_UM:g} um  ng={FINGERS}"
                     f"  |VDS|={VDS:g} V  magnitudes for pmos\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Sweep sg13_lv_nmos and sg13_lv_pmos.")
    parser.add_argument("--out", default="build/tables", help="table folder")
    parser.add_argument("--corner", nargs="+", default=["tt"],
                        choices=sorted(CORNER_TEMPERATURE),
                        help="model corners (tt 27 C, ss 125 C, ff -40 C)")
    args = parser.parse_args()

    start = time.time()
    kit, out = prepare_sweep(RUN_DIR, args.out)

    for table, (device, polarity) in DEVICES.items():
        rows = []
        for corner in args.corner:
            deck = RUN_DIR / f"{table}_{corner}.sp"
            data_file = f"{table}_{corner}.txt"
            write_deck(kit, device, polarity, corner, deck, data_file)
            run_ngspice(deck)
            rows += table_rows(device, read_sweep(RUN_DIR / data_file), corner)
        write_table(out / f"{table}.csv", device, rows)
        print(f"wrote {out / (table + '.csv')} ({len(rows)} rows)")

    print(f"sweep_mos took {time.time() - start:.1f} s")


if __name__ == "__main__":
    run_main(main, "sweep_mos")
