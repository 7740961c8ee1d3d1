# -----------------------------------------------------------------------------
# test_loopgain.py    Crossover and phase margin of the loop
# -----------------------------------------------------------------------------

import math

import pytest

from alloq.loopgain import crossover, open_loop_gain

ICP  = 260e-6
KVCO = 240e6
R1   = 12e3
C1   = 13.3e-12
C2   = 0.88e-12
N    = 28


def test_resistor_only_limit():
    # With C1 a short and C2 open the gain is Icp Kvco R1 / (2 pi f N).
    f_unity, margin = crossover(ICP, KVCO, R1, 1e-6, 1e-18, N)
    expected = ICP * KVCO * R1 / (2 * math.pi * N)
    assert expected == pytest.approx(4.26e6, rel=0.01)
    assert f_unity == pytest.approx(expected, rel=0.02)
    assert margin == pytest.approx(90.0, abs=1.0)


def test_first_cut():
    f_unity, margin = crossover(ICP, KVCO, R1, C1, C2, N)
    assert f_unity == pytest.approx(3.99e6, rel=0.01)
    assert margin == pytest.approx(62.0, rel=0.01)


def test_unity_gain_at_crossover():
    f_unity, _ = crossover(ICP, KVCO, R1, C1, C2, N)
    assert abs(open_loop_gain(f_unity, ICP, KVCO, R1, C1, C2, N)) == pytest.approx(1.0, rel=1e-6)


def test_more_current_raises_crossover():
    base, _ = crossover(ICP, KVCO, R1, C1, C2, N)
    doubled, _ = crossover(2 * ICP, KVCO, R1, C1, C2, N)
    assert doubled > 1.2 * base


def test_larger_division_lowers_crossover():
    low, _ = crossover(ICP, KVCO, R1, C1, C2, 27.4)
    high, _ = crossover(ICP, KVCO, R1, C1, C2, 28.6)
    assert high < low


@pytest.mark.parametrize("icp, kvco", [(0.0, KVCO), (ICP, 0.0)], ids=["icp", "kvco"])
def test_zero_gain_raises(icp, kvco):
    with pytest.raises(ValueError):
        crossover(icp, kvco, R1, C1, C2, N)
