# -----------------------------------------------------------------------------
# test_model_response.py    Loop response of the phase-domain model
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alloq.model.params import LoopParams
from alloq.model.response import (ModelError, bandwidth_margin, closed_loop, error_response,
                                  open_loop, peaking)


def second_order(f_unity=4e6, zero_ratio=4.0, n=28.0):
    """Type II second-order loop: C2 and the third pole removed, R1 and C1
    set so that the zero lies at f_unity / zero_ratio and |G| = 1 at f_unity."""
    icp, kvco = 260e-6, 240e6
    r1 = 2 * math.pi * f_unity * n / (icp * kvco)
    c1 = 1 / (2 * math.pi * (f_unity / zero_ratio) * r1)
    # |G(f_unity)| = Icp Kvco R1 |1 + 1/(j x)| / (2 pi f N), x = zero_ratio
    r1 = r1 / math.hypot(1, 1 / zero_ratio)
    c1 = 1 / (2 * math.pi * (f_unity / zero_ratio) * r1)
    return LoopParams(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=1e-21, r3=0.0, c3=0.0), n


def test_second_order_bandwidth_and_margin():
    # Textbook answer: the margin is atan(f_unity / f_zero) = atan(4) = 75.96 deg.
    params, n = second_order()
    f_unity, margin = bandwidth_margin(params, n)
    assert f_unity == pytest.approx(4e6, rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(4.0)), abs=0.05)


def test_second_order_margin_tracks_zero():
    params, n = second_order(zero_ratio=2.0)
    _, margin = bandwidth_margin(params, n)
    assert margin == pytest.approx(math.degrees(math.atan(2.0)), abs=0.05)


def test_closed_loop_and_error_sum_to_one():
    params, n = second_order()
    f = np.logspace(4, 8, 50)
    total = closed_loop(f, params, n) + error_response(f, params, n)
    assert np.allclose(total, 1.0, atol=1e-12)


def test_closed_loop_in_band_and_out_of_band():
    params, n = second_order()
    assert abs(closed_loop(1e4, params, n)) == pytest.approx(1.0, abs=1e-3)
    assert abs(closed_loop(1e9, params, n)) < 0.01


def test_gain_scales_with_pump_current():
    params, n = second_order()
    double = params.with_values(icp=2 * params.icp)
    ratio = open_loop(1e6, double, n) / open_loop(1e6, params, n)
    assert ratio == pytest.approx(2.0, rel=1e-12)


def test_third_pole_costs_margin():
    params, n = second_order()
    _, plain = bandwidth_margin(params, n)
    third = params.with_values(c2=0.5e-12, r3=2e3, c3=0.4e-12)
    _, reduced = bandwidth_margin(third, n)
    assert reduced < plain - 5


def test_peaking_of_second_order_loop():
    params, n = second_order(zero_ratio=2.0)
    peak_db, peak_frequency = peaking(params, n)
    assert 0.5 < peak_db < 4.0
    assert 1e6 < peak_frequency < 4e6


def test_no_crossing_fails():
    params, n = second_order()
    with pytest.raises(ModelError):
        bandwidth_margin(params.with_values(icp=1e-15), n)
    with pytest.raises(ModelError):
        bandwidth_margin(params.with_values(kvco=-1.0), n)
