# -----------------------------------------------------------------------------
# test_model_step.py    Phase-error sequence after a phase step
# -----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy import signal

from alloq.model.params import LoopParams
from alloq.model.step import fit_gain_scale, scaled_sequence, step_error_pct, step_sequence

N = 28.6


def continuous_error(params, n, times, initial_error=0.0, frequency_error=0.0):
    """fb - ref of the continuous loop: E(s) = 1 / (1 + G(s)) applied to a
    phase step and to the phase ramp of a frequency error. With
    D1 = 1 + s R1 C1, D3 = 1 + s R3 C3 and Q = C2 D1 D3 + C1 D3 + C3 D1,
    Z = D1 / (s Q) and 1 / (1 + G) = s^2 N Q / (s^2 N Q + Icp Kvco D1)."""
    p = params
    d1 = np.array([p.r1 * p.c1, 1.0])
    d3 = np.array([p.r3 * p.c3, 1.0])
    q = np.polyadd(np.polyadd(p.c2 * np.polymul(d1, d3), p.c1 * d3), p.c3 * d1)
    numerator = N * np.polymul(q, [1.0, 0.0, 0.0])
    denominator = np.polyadd(numerator, p.icp * p.kvco * d1)
    # phase step: e0 / s; frequency error: -(f / f_out) / s^2
    _, step = signal.step(signal.lti(numerator, denominator), T=times)
    ramp_numerator = np.polymul(numerator, [1.0])
    ramp_denominator = np.polymul(denominator, [1.0, 0.0])
    _, ramp = signal.step(signal.lti(ramp_numerator, ramp_denominator), T=times)
    return initial_error * step - frequency_error / (n * p.f_ref) * ramp


def fast_reference():
    """The design's loop with a reference 100 times faster than the
    bandwidth needs, where the sampled loop must follow the continuous one."""
    return LoopParams(f_ref=25e9)


def test_step_follows_continuous_loop():
    params = fast_reference()
    cycles = 4000
    modelled = step_sequence(params, N, 50e-12, cycles)
    expected = continuous_error(params, N, np.arange(cycles) * params.t_ref, initial_error=50e-12)
    assert np.max(np.abs(modelled - expected)) < 0.01 * 50e-12
    # the error falls, crosses zero and rings back (margin near 50 deg)
    assert modelled[0] == 50e-12
    assert modelled.min() < -2e-12


def test_frequency_error_follows_continuous_loop():
    params = fast_reference()
    cycles = 4000
    modelled = step_sequence(params, N, 0.0, cycles, frequency_error=-1e6)
    expected = continuous_error(params, N, np.arange(cycles) * params.t_ref,
                                frequency_error=-1e6)
    assert np.max(np.abs(modelled - expected)) < 0.01 * np.max(np.abs(expected))
    # a slow oscillator makes fb late first
    assert modelled[1] > 0


def test_pump_current_sets_the_response():
    # Twice the pump current must not give the same sequence.
    params = LoopParams()
    single = step_sequence(params, N, 50e-12, 40)
    double = step_sequence(params.with_values(icp=2 * params.icp), N, 50e-12, 40)
    assert double[1] < single[1] < 50e-12
    assert abs(double[1] - 50e-12) == pytest.approx(2 * abs(single[1] - 50e-12), rel=1e-9)


def test_sign_of_the_correction():
    # fb late (positive error) pumps up and brings fb earlier, and the
    # mirrored step gives the mirrored sequence.
    params = LoopParams()
    late = step_sequence(params, N, 50e-12, 40)
    early = step_sequence(params, N, -50e-12, 40)
    assert late[1] < late[0]
    np.testing.assert_allclose(early, -late, rtol=0, atol=1e-24)


def test_step_error_known_answer():
    modelled = np.linspace(50e-12, 0, 40)
    measured = modelled + 5e-12
    assert step_error_pct(measured, modelled, 50e-12) == pytest.approx(10.0)
    assert step_error_pct(modelled, measured, 50e-12) == pytest.approx(10.0)
    half = modelled.copy()
    half[::2] += 10e-12
    assert step_error_pct(half, modelled, 50e-12) == pytest.approx(100 * np.sqrt(0.5) * 10 / 50)


@pytest.mark.parametrize("measured, modelled, step", [
    (np.zeros(40), np.zeros(39), 50e-12),
    (np.zeros(1), np.zeros(1), 50e-12),
    (np.full(40, np.nan), np.zeros(40), 50e-12),
    (np.zeros(40), np.zeros(40), 0.0),
])
def test_step_error_refuses_garbled_input(measured, modelled, step):
    with pytest.raises(ValueError):
        step_error_pct(measured, modelled, step)


def test_step_sequence_refuses_bad_parameters():
    with pytest.raises(ValueError):
        step_sequence(LoopParams(), N, 50e-12, 0)
    with pytest.raises(ValueError):
        step_sequence(LoopParams(icp=-1e-6), N, 50e-12, 40)


# -----------------------------------------------------------------------------
# Loop-gain scale
# -----------------------------------------------------------------------------

START_ERROR = -1.75e6


def sequence_at(scale, cycles=40, frequency_error=START_ERROR):
    return scaled_sequence(LoopParams(), N, 50e-12, cycles, scale, frequency_error)


def test_scale_multiplies_icp_kvco():
    params = LoopParams()
    by_pump = scaled_sequence(params, N, 50e-12, 40, 1.3, START_ERROR)
    by_oscillator = step_sequence(params.with_values(kvco=1.3 * params.kvco), N, 50e-12, 40,
                                  frequency_error=START_ERROR)
    np.testing.assert_allclose(by_pump, by_oscillator, rtol=0, atol=1e-20)
    np.testing.assert_array_equal(scaled_sequence(params, N, 50e-12, 40, 1.0, START_ERROR),
                                  step_sequence(params, N, 50e-12, 40,
                                                frequency_error=START_ERROR))


@pytest.mark.parametrize("cycles", [10, 40])
@pytest.mark.parametrize("scale", [0.5, 0.7, 0.85, 1.0, 1.15, 1.3, 2.0])
def test_scale_known_answer(scale, cycles):
    measured = sequence_at(scale, cycles)
    assert fit_gain_scale(LoopParams(), N, measured, START_ERROR) == pytest.approx(scale, abs=1e-3)


def test_scale_without_frequency_error():
    measured = sequence_at(0.7, frequency_error=0.0)
    assert fit_gain_scale(LoopParams(), N, measured) == pytest.approx(0.7, abs=1e-3)


def test_faster_loop_gives_a_scale_above_one():
    # a faster loop has corrected more of the step by cycle 5
    fast = sequence_at(1.3)
    slow = sequence_at(0.7)
    nominal = sequence_at(1.0)
    assert fast[5] < nominal[5] < slow[5]
    assert fit_gain_scale(LoopParams(), N, fast, START_ERROR) > 1.2
    assert fit_gain_scale(LoopParams(), N, slow, START_ERROR) < 0.8


def test_scale_refers_to_the_model():
    # the same measured sequence against a model with twice the pump
    # current needs half the scale
    measured = sequence_at(1.0)
    params = LoopParams()
    doubled = params.with_values(icp=2 * params.icp)
    assert fit_gain_scale(doubled, N, measured, START_ERROR) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("cycles, tolerance", [(40, 0.05), (10, 0.15)])
def test_scale_with_noise(cycles, tolerance):
    # 2 ps rms, fixed seed. Over 200 seeds the fitted scale spread by 0.015
    # rms at 40 cycles and 0.05 at ten.
    rng = np.random.default_rng(1)
    measured = sequence_at(1.3, cycles)
    measured[1:] += rng.normal(0.0, 2e-12, cycles - 1)
    assert fit_gain_scale(LoopParams(), N, measured, START_ERROR) == pytest.approx(1.3,
                                                                                   abs=tolerance)


def test_scale_beyond_the_bounds_fails():
    measured = sequence_at(8.0)
    with pytest.raises(ValueError, match="bound"):
        fit_gain_scale(LoopParams(), N, measured, START_ERROR)


def nan_inside():
    measured = sequence_at(1.0)
    measured[7] = np.nan
    return measured


@pytest.mark.parametrize("measured, frequency_error", [
    (np.array([]), START_ERROR),
    (sequence_at(1.0, 4), START_ERROR),
    (sequence_at(1.0).reshape(4, 10), START_ERROR),
    (nan_inside(), START_ERROR),
    (sequence_at(1.0), np.inf),
    (np.zeros(40), 0.0),
])
def test_scale_refuses_garbled_input(measured, frequency_error):
    with pytest.raises(ValueError):
        fit_gain_scale(LoopParams(), N, measured, frequency_error)


def test_scale_refuses_bad_bounds():
    with pytest.raises(ValueError):
        fit_gain_scale(LoopParams(), N, sequence_at(1.0), START_ERROR, bounds=(2.0, 0.5))
    with pytest.raises(ValueError):
        fit_gain_scale(LoopParams(), N, sequence_at(1.0), START_ERROR, bounds=(0.0, 5.0))
