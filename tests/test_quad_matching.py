# -----------------------------------------------------------------------------
# test_quad_matching.py    Sigma and budget arithmetic of the matching run
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import quad_matching                                                    # noqa: E402
from quad_matching import (MatchingError, contribution, edit_cell,      # noqa: E402
                           offset_sigma, relative_sigma, root_sum_square,
                           sensitivity, split_samples)


# -----------------------------------------------------------------------------
# Sigma estimates
# -----------------------------------------------------------------------------

def test_offset_sigma_known_answer():
    # 100 devices at +10 uA and 100 at -10 uA about 1 mA, gm 10 mS
    currents = 1e-3 + 10e-6 * np.repeat([1.0, -1.0], 100)
    expected = 10e-6 * math.sqrt(200 / 199) / 10e-3
    assert offset_sigma(currents, 10e-3) == pytest.approx(expected, rel=1e-9)
    assert offset_sigma(currents, 10e-3) == pytest.approx(1.0025e-3, rel=1e-3)


def test_relative_sigma_known_answer():
    values = 300.0 * (1 + 0.004 * np.repeat([1.0, -1.0], 50))
    assert relative_sigma(values) == pytest.approx(0.004 * math.sqrt(100 / 99), rel=1e-9)


@pytest.mark.parametrize("currents, gm", [
    ([], 1e-3),
    ([1e-3] * 5, 1e-3),
    ([1e-3] * 20 + [math.nan], 1e-3),
    (["1e-3", "x"] * 10, 1e-3),
    (np.linspace(1e-3, 2e-3, 20), 0.0),
    (np.linspace(1e-3, 2e-3, 20), -1e-3),
    (np.linspace(1e-3, 2e-3, 20), math.inf),
    (np.ones((20, 2)), 1e-3),
])
def test_offset_sigma_rejects_bad_input(currents, gm):
    with pytest.raises(MatchingError):
        offset_sigma(currents, gm)


def test_relative_sigma_rejects_zero_mean():
    with pytest.raises(MatchingError):
        relative_sigma(np.repeat([1.0, -1.0], 10))


# -----------------------------------------------------------------------------
# Sensitivity and budget
# -----------------------------------------------------------------------------

def test_sensitivity_of_line_and_square():
    # 0.05 deg/mV and 0.002 deg/mV^2 about -0.005 deg, read at +-5 mV
    def response(x):
        return -0.005 + 0.05 * x + 0.002 * x ** 2
    slope, curvature = sensitivity(response(-5), response(0), response(5), 5.0)
    assert slope == pytest.approx(0.05, rel=1e-9)
    assert curvature == pytest.approx(0.002, rel=1e-9)


def test_contribution_known_answer():
    assert contribution(0.05, 0.0, 2.5) == pytest.approx(0.125, rel=1e-12)
    assert contribution(-0.05, 0.0, 2.5) == pytest.approx(0.125, rel=1e-12)
    # square term alone: sigma of c x^2 is sqrt(2) c sigma^2
    assert contribution(0.0, 0.01, 2.0) == pytest.approx(math.sqrt(2) * 0.04, rel=1e-12)


def test_root_sum_square_known_answer():
    assert root_sum_square([0.3, 0.4]) == pytest.approx(0.5, rel=1e-12)
    assert root_sum_square([0.1] * 4) == pytest.approx(0.2, rel=1e-12)


@pytest.mark.parametrize("contributions", [[], [0.1, math.nan], [0.1, -0.1], ["a"], None])
def test_root_sum_square_rejects_bad_input(contributions):
    with pytest.raises(MatchingError):
        root_sum_square(contributions)


@pytest.mark.parametrize("arguments", [
    (0.1, 0.0, 0.1, 0.0),
    (0.1, 0.0, 0.1, -5.0),
    (0.1, math.nan, 0.1, 5.0),
    (None, 0.0, 0.1, 5.0),
])
def test_sensitivity_rejects_bad_input(arguments):
    with pytest.raises(MatchingError):
        sensitivity(*arguments)


def test_contribution_rejects_negative_sigma():
    with pytest.raises(MatchingError):
        contribution(0.05, 0.0, -1.0)


# -----------------------------------------------------------------------------
# Split of sampled errors
# -----------------------------------------------------------------------------

def test_split_samples_recovers_divider_and_lane_sigma():
    generator = np.random.default_rng(3)
    shared = generator.normal(0, 0.3, (20000, 1))
    own = generator.normal(0, 0.1, (20000, 4))
    divider, lane = split_samples(shared + own)
    assert divider == pytest.approx(0.3, rel=0.02)
    assert lane == pytest.approx(0.1, rel=0.02)


@pytest.mark.parametrize("errors", [[[0.1, 0.2]], [0.1, 0.2, 0.3], [[0.1, math.nan], [0.2, 0.1]]])
def test_split_samples_rejects_bad_input(errors):
    with pytest.raises(MatchingError):
        split_samples(errors)


# -----------------------------------------------------------------------------
# Netlist edits
# -----------------------------------------------------------------------------

CELL = """.subckt pair a b vss
xm1 a g1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
+ as=5.16p ad=4.56p ps=33.16u pd=28.56u
xr1 vdd a vss rppd w=4u l=4.04u
.ends pair
"""


def test_edit_cell_inserts_offset():
    text = edit_cell(CELL, {"xm1": [quad_matching.gate_offset(5e-3)]})
    assert "xm1 a g1_offset vss vss sg13_lv_nmos w=24u l=0.13u ng=12" in text
    assert "vxm1_offset g1_offset g1 dc 0.005" in text
    assert "as=5.16p ad=4.56p ps=33.16u pd=28.56u" in text


def test_edit_cell_scales_resistor_both_ways():
    up = edit_cell(CELL, {"xr1": [quad_matching.scaled(0.02, 280.0)]})
    down = edit_cell(CELL, {"xr1": [quad_matching.scaled(-0.02, 280.0)]})
    assert "rxr1_series a_series a 5.6" in up
    # 280 ohm in parallel with 49 times 280 ohm is 2 % lower
    assert "rxr1_parallel vdd a 13720" in down


def test_edit_cell_rejects_missing_device():
    with pytest.raises(MatchingError):
        edit_cell(CELL, {"xm9": [quad_matching.gate_offset(5e-3)]})
