# -----------------------------------------------------------------------------
# test_model_noise.py    Jitter integration and phase noise of the model
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alloq.model import noise, oscillator
from alloq.model.params import LoopParams
from alloq.model.response import ModelError

F = np.logspace(3, 9, 601)


def test_flat_phase_noise_closed_form():
    # S = 1e-12 rad^2/Hz from 10 kHz to 100 MHz at 7 GHz:
    # sqrt(1e-12 * 99.99e6) / (2 pi 7e9) = 0.2273 ps
    density = np.full(F.size, 1e-12)
    jitter = noise.rms_jitter(F, density, 7e9)
    expected = math.sqrt(1e-12 * (100e6 - 10e3)) / (2 * math.pi * 7e9)
    assert jitter == pytest.approx(expected, rel=1e-9)
    assert jitter * 1e12 == pytest.approx(0.2273, abs=1e-4)


def test_slope_of_twenty_db_closed_form():
    # S = a / f^2 integrates to a (1/f1 - 1/f2)
    density = 1e-2 / F ** 2
    total = noise.integrate(F, density, 1e4, 1e8)
    assert total == pytest.approx(1e-2 * (1e-4 - 1e-8), rel=1e-9)


def test_band_outside_spectrum_fails():
    with pytest.raises(ModelError):
        noise.integrate(F, np.ones(F.size), 10.0, 1e8)


def test_garbled_spectrum_fails():
    with pytest.raises(ModelError):
        noise.integrate(F, np.full(F.size, np.nan), 1e4, 1e8)
    with pytest.raises(ModelError):
        noise.integrate(F[::-1], np.ones(F.size), 1e4, 1e8)
    with pytest.raises(ModelError):
        noise.integrate(F, -np.ones(F.size), 1e4, 1e8)
    with pytest.raises(ModelError):
        noise.integrate(F, np.ones(F.size - 1), 1e4, 1e8)


def test_figure_of_merit_known_answer():
    # L(1 MHz) = -120 dBc/Hz at 7 GHz with 10 mW gives 120 + 76.90 - 10 = 186.90 dB
    density = 2 * 10 ** (-120 / 10)
    fom = noise.figure_of_merit(density, 7e9, 1e6, 10e-3)
    assert fom == pytest.approx(186.902, abs=1e-3)


def test_sampled_white_edge_noise_keeps_its_power():
    # White node noise to 10 GHz over a slope of 1 V/ns: the folded floor
    # holds the variance, sigma^2 = S B / slope^2.
    f_table = np.logspace(3, 10, 71)
    density = np.full(f_table.size, 1e-16)
    timing = noise.edge_jitter_density(F, f_table, density, 1e9, 250e6)
    variance = noise.integrate(F, timing, 1e3, 125e6 - 1)
    assert variance == pytest.approx(1e-16 * (1e10 - 1e3) / 1e18, rel=1e-3)


def test_ramp_white_noise_closed_form():
    # S t / 2 in charge over I^2, a white sequence at 250 MHz
    f_table = np.logspace(3, 10, 71)
    density = np.full(f_table.size, 1e-22)
    timing = noise.ramp_jitter_density(F, f_table, density, 1e-3, 200e-12, 250e6)
    sigma_squared = 1e-22 * 200e-12 / 2 / 1e-6
    assert timing[0] == pytest.approx(2 * sigma_squared / 250e6, rel=1e-9)


def test_output_noise_routes_each_source():
    params = LoopParams()
    flat = np.full(F.size, 1.0)
    output = noise.output_phase_noise(F, params, 28.0, {"oscillator": flat, "reference": flat})
    # oscillator is high-passed, reference low-passed and scaled by (2 pi f_out)^2
    assert output["oscillator"][0] < 1e-3
    assert output["oscillator"][-1] == pytest.approx(1.0, rel=1e-2)
    assert output["reference"][0] == pytest.approx((2 * math.pi * 7e9) ** 2, rel=1e-3)
    with pytest.raises(ModelError):
        noise.output_phase_noise(F, params, 28.0, {"divider": flat})


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------

def test_series_fit_recovers_known_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False) + 0.1
    values = 0.3 + np.cos(phases) - 0.5 * np.sin(2 * phases)
    series = oscillator.fit_series(phases, values)
    assert series[0].real == pytest.approx(0.3, abs=1e-12)
    assert abs(series[1]) == pytest.approx(0.5, abs=1e-12)
    assert abs(series[2]) == pytest.approx(0.25, abs=1e-12)
    assert np.allclose(oscillator.evaluate_series(series, phases), values)


def test_phase_shifts_of_known_kicks():
    period = 1e-10
    reference = np.arange(100) * period
    kicks = np.array([1.225e-9, 3.225e-9, 5.225e-9])
    # each kick delays the later edges by 1 ps, a phase step of -2 pi / 100
    kicked = reference + 1e-12 * np.searchsorted(kicks, reference)
    steps = oscillator.phase_shifts(reference, kicked, kicks, period)
    assert np.allclose(steps, -2 * np.pi * 0.01)
    phases = oscillator.kick_phases(reference, kicks, period)
    assert np.allclose(phases, np.pi / 2)


def test_phase_shifts_reject_drift():
    period = 1e-10
    reference = np.arange(100) * period
    with pytest.raises(ModelError):
        oscillator.phase_shifts(reference, reference + 0.3 * period,
                                np.array([1e-9, 2e-9, 3e-9]), period)


def test_white_device_noise_uses_mean_square_sensitivity():
    # Constant density S at every bias point: S mean(h^2) / (2 pi f)^2
    h = np.array([1.0, -1.0, 2.0, -2.0])
    low = np.full((4, F.size), 3.0)
    white = np.full(4, 3.0)
    density = oscillator.device_phase_noise(F, h, low, white)
    assert density[0] == pytest.approx(3.0 * 2.5 / (2 * np.pi * F[0]) ** 2, rel=1e-12)


def test_flicker_enters_through_average_sensitivity():
    # Zero average sensitivity rejects low-frequency noise above the white
    h = np.array([1.0, -1.0, 1.0, -1.0])
    low = np.full((4, F.size), 100.0)
    white = np.full(4, 1.0)
    density = oscillator.device_phase_noise(F, h, low, white)
    assert density[0] == pytest.approx(1.0 / (2 * np.pi * F[0]) ** 2, rel=1e-12)


def test_pulsed_white_noise_scales_with_duty():
    f_table = np.logspace(3, 10, 71)
    density = np.full(f_table.size, 4e-22)
    pulsed = noise.pulsed_current_density(F, f_table, density, 400e-12, 250e6)
    assert np.allclose(pulsed, 4e-22 * 0.1, rtol=1e-9)


def test_pulsed_slow_noise_scales_with_duty_squared():
    f_table = np.logspace(3, 10, 71)
    density = 1e-22 + 1e-16 / f_table
    pulsed = noise.pulsed_current_density(F, f_table, density, 400e-12, 250e6)
    white = noise.integrate(f_table, density, 125e6, 1.25e9) / (1.25e9 - 125e6)
    assert pulsed[0] == pytest.approx((1e-16 / 1e3 + 1e-22 - white) * 0.01 + white * 0.1,
                                      rel=1e-6)
    with pytest.raises(ModelError):
        noise.pulsed_current_density(F, f_table, density, 5e-9, 250e6)
