# -----------------------------------------------------------------------------
# tables.py    Lookups in the swept device and cell tables
# -----------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

import numpy as np

TABLE_DIR = Path(__file__).resolve().parent.parent / "build" / "tables"

LOOKUP_COLUMNS = ["vgs", "id_per_um", "ft_ghz", "cgg_ff_per_um", "cdd_ff_per_um", "vdsat"]


class TableError(ValueError):
    """Raised when a table is missing, garbled or asked for a point it lacks."""


# -----------------------------------------------------------------------------
# Loading
# -----------------------------------------------------------------------------

def load(name, corner=None):
    """Read a table by name (lv_nmos, cells) from build/tables, or by path.
    Numeric columns become float arrays, the others string arrays. With a
    corner, only the rows of that corner are kept."""
    path = Path(name)
    if path.suffix != ".csv":
        path = TABLE_DIR / f"{name}.csv"
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error

    rows = list(csv.reader(lines))
    if len(rows) < 2:
        raise TableError(f"{path}: no data rows")
    header, body = rows[0], rows[1:]
    if any(len(row) != len(header) for row in body):
        raise TableError(f"{path}: a row does not have {len(header)} fields")

    table = {}
    for k, column in enumerate(header):
        text = [row[k] for row in body]
        try:
            values = np.array(text, dtype=float)
        except ValueError:
            table[column] = np.array(text)
            continue
        if not np.all(np.isfinite(values)):
            raise TableError(f"{path}: column {column} holds a value that is not finite")
        table[column] = values

    if corner is not None:
        if "corner" not in table:
            raise TableError(f"{path}: no corner column")
        keep = table["corner"] == corner
        if not np.any(keep):
            raise TableError(f"{path}: no rows at corner {corner}")
        table = {column: values[keep] for column, values in table.items()}
    return table


# -----------------------------------------------------------------------------
# Device lookups
# -----------------------------------------------------------------------------

def at_gm_id(table, length_um, gm_id):
    """Current density, fT, capacitances, VGS and VDSAT at a gm/ID for one
    swept length. Only the branch above the gm/ID peak is used, because the
    curve folds back in deep weak inversion."""
    if "corner" in table and np.unique(table["corner"]).size > 1:
        raise TableError("table holds more than one corner, load it with corner=")
    lengths = np.unique(table["l_um"])
    match = np.isclose(lengths, length_um, rtol=1e-6)
    if not np.any(match):
        raise TableError(f"L = {length_um} um is not swept (have {list(lengths)})")
    rows = table["l_um"] == lengths[match][0]

    order = np.argsort(table["vgs"][rows])
    curve = {column: table[column][rows][order] for column in ["gm_id"] + LOOKUP_COLUMNS}
    peak = int(np.argmax(curve["gm_id"]))
    falling = curve["gm_id"][peak:]
    if np.any(np.diff(falling) >= 0):
        raise TableError(f"gm/ID does not fall steadily with VGS at L = {length_um} um")
    if not falling[-1] <= gm_id <= falling[0]:
        raise TableError(f"gm/ID = {gm_id} /V lies outside {falling[-1]:.3g} to "
                         f"{falling[0]:.3g} /V at L = {length_um} um")

    # np.interp needs a rising abscissa
    return {column: float(np.interp(gm_id, falling[::-1], curve[column][peak:][::-1]))
            for column in LOOKUP_COLUMNS}


def cell_delay(table, cell, edge):
    """Fan-out-of-4 delay in ps of a kit cell for one output edge."""
    match = (table["cell"] == cell) & (table["edge"] == edge)
    if np.count_nonzero(match) != 1:
        raise TableError(f"no single {edge} row for {cell}")
    return float(table["delay_ps"][match][0])


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def summary():
    for name in ("lv_nmos", "lv_pmos"):
        table = load(name, corner="tt")
        print(f"{name} at tt")
        print(f"  {'L um':>6} {'gm/ID':>6} {'uA/um':>8} {'fT GHz':>7} {'Cgg fF/um':>10} {'VGS':>6}")
        for length in np.unique(table["l_um"]):
            for gm_id in (5, 10, 15, 20):
                try:
                    point = at_gm_id(table, length, gm_id)
                except TableError:
                    continue
                print(f"  {length:6.2f} {gm_id:6.0f} {point['id_per_um'] * 1e6:8.2f}"
                      f" {point['ft_ghz']:7.1f} {point['cgg_ff_per_um']:10.3f}"
                      f" {point['vgs']:6.3f}")

    cells = load("cells")
    print("cells at tt, fan-out of 4")
    print(f"  {'cell':<16} {'edge':<5} {'delay ps':>9} {'slew ps':>8} {'load fF':>8}")
    for k in range(cells["cell"].size):
        print(f"  {cells['cell'][k]:<16} {cells['edge'][k]:<5} {cells['delay_ps'][k]:9.1f}"
              f" {cells['slew_ps'][k]:8.1f} {cells['load_ff'][k]:8.2f}")


if __name__ == "__main__":
    try:
        summary()
    except TableError as error:
        sys.exit(f"tables: {error}")
