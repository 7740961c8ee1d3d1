#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sweep_cells.py    Fan-out-of-4 delays of kit standard cells
# -----------------------------------------------------------------------------

import argparse
import csv
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alloq.measure import MeasureError, crossings, load_wrdata  # noqa: E402
from kit import prepare_sweep, run_main, run_ngspice  # noqa: E402

RUN_DIR = ROOT / "build" / "sweep_cells"

VDD = 1.2
TEMPERATURE = 27.0
FANOUT = 4
PERIOD = 2e-9
EDGE = 50e-12
STEP = 1e-12
STOP = 2.25 * PERIOD

COLUMNS = ["cell", "edge", "delay_ps", "slew_ps", "load_ff"]

# Pin templates with {out} and {inp}. Side inputs sit at their
# non-controlling level, so each cell is measured from input A (A0).
GATES = {
    "sg13g2_inv_1":   "{out} {inp} vdd 0",
    "sg13g2_inv_2":   "{out} {inp} vdd 0",
    "sg13g2_inv_4":   "{out} {inp} vdd 0",
    "sg13g2_nand2_1": "{out} {inp} vdd vdd 0",
    "sg13g2_nor2_1":  "{out} {inp} 0 vdd 0",
    "sg13g2_mux2_1":  "{out} {inp} 0 0 vdd 0",
}
FLOP = "sg13g2_dfrbp_1"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

CLOCK_SOURCE = (f"vin src 0 pulse(0 {VDD:g} {PERIOD / 4:g} {EDGE:g} {EDGE:g}"
                f" {PERIOD / 2 - EDGE:g} {PERIOD:g})")


def deck_head(kit, title):
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    return [title,
            f".lib {models} mos_tt",
            f".include {cells}",
            f".temp {TEMPERATURE:g}",
            f"vdd vdd 0 {VDD:g}"]


def deck_tail(data_file):
    return [".control",
            "set num_threads=1",
            f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
            f"wrdata {data_file} v(inp) v(out) i(vsense)",
            ".endc",
            ".end"]


def stage(name, cell, template, inp, out, dummies):
    """One cell driving the next stage plus dummies of the same cell."""
    lines = [f"x{name} {template.format(out=out, inp=inp)} {cell}"]
    for k in range(dummies):
        lines.append(f"x{name}_fan{k} {template.format(out=f'{name}_open{k}', inp=out)} {cell}")
    return lines


def gate_deck(kit, cell, data_file):
    template = GATES[cell]
    lines = deck_head(kit, f"{cell} fan-out-of-4 delay")

    # pulse into two shaping stages, so the cell sees a fan-out-of-4 edge
    lines.append(CLOCK_SOURCE)
    lines += stage("shape1", cell, template, "src", "mid", FANOUT - 1)
    lines += stage("shape2", cell, template, "mid", "inp", FANOUT - 1)

    # cell under test and its load
    lines.append(f"xdut {template.format(out='out', inp='inp')} {cell}")
    lines.append("vsense out load 0")
    for k in range(FANOUT):
        lines.append(f"xload{k} {template.format(out=f'load_open{k}', inp='load')} {cell}")

    lines += deck_tail(data_file)
    return lines


def flop_deck(kit, data_file):
    lines = deck_head(kit, f"{FLOP} clock-to-Q delay")

    # reset released through a resistor before the first clock edge
    lines.append(f"vreset reset_src 0 pwl(0 0 {PERIOD / 8:g} 0 {PERIOD / 8 + EDGE:g} {VDD:g})")
    lines.append("rreset reset_src reset 1k")

    # clock through two inverter stages, the last loaded by four flops
    lines.append(CLOCK_SOURCE)
    lines += stage("shape1", "sg13g2_inv_1", "{out} {inp} vdd 0", "src", "clkb", FANOUT - 1)
    lines.append("xshape2 inp clkb vdd 0 sg13g2_inv_1")
    for k in range(FANOUT - 1):
        lines.append(f"xclk_fan{k} clk_q{k} clk_qn{k} inp 0 vdd vdd 0 {FLOP}")

    # toggle flop loaded by the D inputs of four flops
    lines.append(f"xdut out qn inp qn reset vdd 0 {FLOP}")
    lines.append("vsense out load 0")
    for k in range(FANOUT):
        lines.append(f"xload{k} load_q{k} load_qn{k} 0 load vdd vdd 0 {FLOP}")

    lines += deck_tail(data_file)
    return lines


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

def measure_cell(cell, path, inverting, clocked):
    """Delay, slew and charge-based load for the last output edge of each
    direction."""
    time_axis, wave = load_wrdata(path, ["inp", "out", "isense"])
    half = VDD / 2
    rows = []
    for edge in ("rise", "fall"):
        if clocked:
            input_edge = "rise"
        elif inverting:
            input_edge = "fall" if edge == "rise" else "rise"
        else:
            input_edge = edge
        starts = crossings(time_axis, wave["inp"], half, input_edge)
        ends = crossings(time_axis, wave["out"], half, edge)
        if ends.size == 0:
            raise MeasureError(f"{cell}: no {edge} edge at the output")
        end = ends[-1]
        before = starts[starts < end]
        if before.size == 0:
            raise MeasureError(f"{cell}: no input edge before the {edge} output edge")
        start = before[-1]

        low = crossings(time_axis, wave["out"], 0.2 * VDD, edge)
        high = crossings(time_axis, wave["out"], 0.8 * VDD, edge)
        first, last = (low, high) if edge == "rise" else (high, low)
        slew = last[last > start][0] - first[first > start][0]

        # load from the charge into the fan-out over half a clock period
        window = (time_axis >= start) & (time_axis <= start + PERIOD / 2)
        charge = np.trapezoid(wave["isense"][window], time_axis[window])
        load = abs(charge) / VDD

        rows.append([cell, edge, (end - start) * 1e12, slew * 1e12, load * 1e15])
    return rows


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Delays of kit standard cells at tt.")
    parser.add_argument("--out", default="build/tables", help="table folder")
    args = parser.parse_args()

    start = time.time()
    kit, out = prepare_sweep(RUN_DIR, args.out)

    rows = []
    for cell in list(GATES) + [FLOP]:
        deck = RUN_DIR / f"{cell}.sp"
        data_file = f"{cell}.txt"
        if cell == FLOP:
            lines = flop_deck(kit, data_file)
        else:
            lines = gate_deck(kit, cell, data_file)
        deck.write_text("\n".join(lines) + "\n")
        run_ngspice(deck)
        inverting = cell.startswith(("sg13g2_inv", "sg13g2_nand", "sg13g2_nor"))
        try:
            rows += measure_cell(cell, RUN_DIR / data_file, inverting, cell == FLOP)
        except (MeasureError, IndexError) as error:
            sys.exit(f"sweep_cells: {cell}: {error}")

    table = out / "cells.csv"
    with open(table, "w", newline="") as handle:
        handle.write(f"# scripts/sweep_cells.py  tt {VDD:g} V {TEMPERATURE:g} C  fan-out {FANOUT}"
                     "  delay 50 % to 50 %  slew 20 % to 80 %  dfrbp_1 is clock to Q\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(row[:2] + [f"{x:.4g}" for x in row[2:]])
    print(f"wrote {table} ({len(rows)} rows)")
    print(f"sweep_cells took {time.time() - start:.1f} s")


if __name__ == "__main__":
    run_main(main, "sweep_cells")
