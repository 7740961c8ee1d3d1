# -----------------------------------------------------------------------------
# test_phase_cells.py    Carrier-free oscillator, dividers and mmd
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alloq import loopdeck, measure

DECK = Path(__file__).resolve().parent / "cases" / "phase_chain.sp"
VDD = 1.2

# Known answer of the deck: band 5 and 0.5 V on the default fit, the mmd's
# default delay, the first launch at 8 cycles and the ratios counted
RATE = 0.5 * (7.47e9 - 5 * 59e6 + 240e6 * (0.5 - 0.57))
DELAY = 356.91e-12
RATIOS = (14, 13, 15, 15, 12, 15, 13, 14, 15, 13, 14)


def launches():
    phase = [8]
    for ratio in RATIOS:
        phase.append(phase[-1] + ratio)
    return np.array(phase, dtype=float)


@pytest.fixture(scope="module")
def chain_runs(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("phase_chain")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: np.loadtxt(folder / f"phase_chain_{name}.txt", ndmin=2)
            for name in ("fine", "coarse")}


# -----------------------------------------------------------------------------
# Edges against the integral
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("run", ["fine", "coarse"])
def test_edges_fall_on_the_integral(chain_runs, run):
    data = chain_runs[run]
    rise = measure.crossings(data[:, 0], data[:, 1], VDD / 2, "rise")
    fall = measure.crossings(data[:, 0], data[:, 1], VDD / 2, "fall")
    assert rise.size == fall.size == len(RATIOS) + 1

    # rising edge delay after each launch, falling edge five cycles later
    assert np.max(np.abs(rise - (launches() / RATE + DELAY))) < 0.01e-12
    assert np.max(np.abs(fall - ((launches() + 5) / RATE + DELAY))) < 0.01e-12


@pytest.mark.parametrize("run", ["fine", "coarse"])
def test_ratios_follow_the_reads(chain_runs, run):
    data = chain_runs[run]
    rise = measure.crossings(data[:, 0], data[:, 1], VDD / 2, "rise")
    assert np.array_equal(np.round(np.diff(rise) * RATE, 6), RATIOS)


def test_dividers_pass_half_the_rate(chain_runs):
    clock = chain_runs["fine"][:, 2]
    assert np.allclose(clock, RATE * 1e-9, rtol=0, atol=1e-12)


# -----------------------------------------------------------------------------
# Cell file
# -----------------------------------------------------------------------------

def test_cell_file_takes_the_carrier_free_chain(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    cells = "vco_core,vco_tank,quad_divider,cml_to_cmos,mmd,lane_buffer"
    path = loopdeck.write_cells(tmp_path / "run", header, cells,
                                vco_fit={"kvco": 300e6}, phase={"mmd": {"delay": 2.5e-10}})
    text = path.read_text()
    for cell in ("quad_divider", "cml_to_cmos", "lane_buffer"):
        assert f"behavioural/phase/{cell}.sp" in text
    assert "behavioural/vco_tank.sp" in text
    assert "delay=2.5e-10" in (tmp_path / "run" / "mmd_fit.sp").read_text()
    oscillator = (tmp_path / "run" / "vco_core_fit.sp").read_text()
    assert "kvco=3e+08" in oscillator
    assert "frequency on the drains" in oscillator


def test_cell_file_keeps_the_carrier_without_phase(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    text = loopdeck.write_cells(tmp_path, header, "all").read_text()
    assert "behavioural/phase" not in text
    assert "behavioural/mmd.sp" in text


def test_cell_file_refuses_a_partial_chain(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    with pytest.raises(ValueError):
        loopdeck.write_cells(tmp_path, header, "vco_core,vco_tank,mmd", phase={})


def test_cell_file_refuses_unknown_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    with pytest.raises(ValueError):
        loopdeck.write_cells(tmp_path, header, "all", phase={"mmd": {"lag": 1e-10}})
    with pytest.raises(ValueError):
        loopdeck.write_cells(tmp_path, header, "all", phase={"pfd": {"delay": 1e-10}})


def test_phase_cells_cover_the_chain():
    assert loopdeck.phase_cells() == {"vco_core", "quad_divider", "lane_buffer",
                                      "cml_to_cmos", "mmd"}


def test_behavioural_path_picks_the_model():
    root = loopdeck.ROOT / "behavioural"
    assert loopdeck.behavioural_path("mmd") == root / "mmd.sp"
    assert loopdeck.behavioural_path("mmd", phase=True) == root / "phase" / "mmd.sp"
    assert loopdeck.behavioural_path("vco_tank", phase=True) == root / "vco_tank.sp"
    with pytest.raises(ValueError):
        loopdeck.behavioural_path("mmd_phase", phase=True)


def test_cell_text_replaces_values(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a b\n.param delay=1p  rise=2p\n.ends cell\n")
    text = loopdeck.cell_text(cell, {"rise": 3e-12})
    assert "rise=3e-12" in text
    assert "delay=1p" in text
    with pytest.raises(ValueError):
        loopdeck.cell_text(cell, {"fall": 3e-12})
    with pytest.raises(FileNotFoundError):
        loopdeck.cell_text(tmp_path / "missing.sp", {})
