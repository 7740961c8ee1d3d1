# -----------------------------------------------------------------------------
# test_model_tank.py    Tank noise deck and its reader
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alloq.model import bench, decks

POINT = {"gp": 0.91, "gn": 1.07, "sp": 0.46, "sn": 0.57, "dp": 1.23, "dn": 1.22,
         "vtune": 0.58}


def test_tank_deck_loads_the_windings_with_the_core():
    lines = decks.tank_noise("header.spice", "cells.spice", 1.2, 8, POINT)
    text = "\n".join(lines)
    assert any(line.startswith("xcore gp gn dp dn sp sn ctg cts vtune_vco") for line in lines)
    assert "xtank gp gn dp dn sp sn ctg vdd cts vco_tank" in lines
    for node in ("gp", "gn", "sp", "sn"):
        assert f"vhold_{node} hold_{node} 0 {POINT[node]:.6f}" in lines
        assert f"lfeed_{node} hold_{node} {node} 1000" in lines
        assert f"vhold_{node} {node} 0" not in text
    for node in ("ctg", "cts"):
        assert f"vhold_{node}" not in text
    assert f"vhold_dp hold_dp 0 {POINT['dp']:.6f} ac 1" in lines
    noise_line = next(line for line in lines if line.startswith("noise "))
    assert noise_line.endswith(" 1")
    written = next(line for line in lines if line.startswith("wrdata")).split()[2:]
    assert written == [f"onoise_r.xtank.{name}" for name in decks.TANK_RESISTORS]


def test_tank_noise_sums_the_resistors(tmp_path):
    # amplitude densities 1..6 nA/sqrt(Hz) give 91e-18 A^2/Hz
    rows = [[1e3] + [k * 1e-9 for k in range(1, 7)],
            [1e4] + [k * 2e-9 for k in range(1, 7)]]
    np.savetxt(tmp_path / "noise.txt", rows)
    f, density = bench.read_tank_noise(tmp_path)
    assert f.tolist() == [1e3, 1e4]
    assert density == pytest.approx([91e-18, 364e-18])


def test_tank_noise_refuses_a_short_or_missing_table(tmp_path):
    np.savetxt(tmp_path / "noise.txt", [[1e3, 1e-9], [1e4, 1e-9]])
    with pytest.raises(bench.BenchError, match="expected 7 columns"):
        bench.read_tank_noise(tmp_path)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_tank_noise(tmp_path / "none")
    np.savetxt(tmp_path / "noise.txt", [[1e3] + [np.nan] * 6, [1e4] + [1e-9] * 6])
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_tank_noise(tmp_path)
