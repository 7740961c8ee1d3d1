# -----------------------------------------------------------------------------
# test_measure.py    Known-answer and bad-input cases for alloq.measure
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alloq import measure
from alloq.measure import (
    MeasureError,
    average_power,
    band_overlaps,
    crossings,
    frequency,
    largest_magnitude,
    load_wrdata,
    period_jitter,
    phase_errors,
    tone_amplitude,
    tuning_gain,
    window_frequency,
)

NAN = float("nan")


def pulse():
    """0 to 1.2 V pulse sampled every 10 ps. It rises over 100 ps from 1 ns
    and falls over 200 ps from 3 ns, so the 0.6 V crossings are at 1.05 ns
    and 3.10 ns."""
    time = np.arange(0, 5e-9 + 1e-13, 10e-12)
    value = np.interp(time, [0, 1.0e-9, 1.1e-9, 3.0e-9, 3.2e-9, 5e-9],
                      [0, 0, 1.2, 1.2, 0, 0])
    return time, value


def sine(freq, cycles=40, points=50, phase=0.3):
    time = np.arange(cycles * points + 1) / (freq * points)
    return time, 0.6 + 0.5 * np.sin(2 * math.pi * freq * time + phase)


# -----------------------------------------------------------------------------
# load_wrdata
# -----------------------------------------------------------------------------

def test_load_wrdata_splits_pairs(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 1.0 0.0 -1.0\n1e-9 2.0 1e-9 -2.0\n2e-9 3.0 2e-9 -3.0\n")
    time, columns = load_wrdata(path, ["a", "b"])
    assert time == pytest.approx([0, 1e-9, 2e-9])
    assert columns["a"] == pytest.approx([1, 2, 3])
    assert columns["b"] == pytest.approx([-1, -2, -3])


def test_load_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "absent.txt", ["a"])


def test_load_wrdata_wrong_column_count(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 2 1 3\n2 3 2 4\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["a"])
    with pytest.raises(MeasureError):
        load_wrdata(path, ["a", "b", "c"])


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("text", [
    "0 1\n1 nan\n2 3\n",
    "0 1\n2 2\n1 3\n",
    "0 1\n1 two\n2 3\n",
    "0 1\n1\n2 3\n",
    "0 1\n",
    "",
])
def test_load_wrdata_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_wrdata(path, ["a"])


# -----------------------------------------------------------------------------
# crossings
# -----------------------------------------------------------------------------

def test_crossings_rise_and_fall():
    time, value = pulse()
    assert crossings(time, value, 0.6, "rise") == pytest.approx([1.05e-9], abs=1e-15)
    assert crossings(time, value, 0.6, "fall") == pytest.approx([3.10e-9], abs=1e-15)


def test_crossings_follow_level():
    time, value = pulse()
    assert crossings(time, value, 0.3, "rise") == pytest.approx([1.025e-9], abs=1e-15)
    assert crossings(time, value, 0.3, "fall") == pytest.approx([3.15e-9], abs=1e-15)


def test_crossings_bad_edge():
    time, value = pulse()
    with pytest.raises(MeasureError):
        crossings(time, value, 0.6, "rising")


@pytest.mark.parametrize("time, value", [
    ([0, 1, 2], [0, NAN, 1]),
    ([0, NAN, 2], [0, 1, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, 1]),
    ([], []),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_crossings_garbled(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, "rise")


# -----------------------------------------------------------------------------
# frequency and period_jitter
# -----------------------------------------------------------------------------

def test_frequency_of_sine():
    time, value = sine(7.15e9)
    assert frequency(time, value, 0.6) == pytest.approx(7.15e9, rel=1e-3)
    assert frequency(time, value, 0.6, edge="fall") == pytest.approx(7.15e9, rel=1e-3)


def test_frequency_after_start():
    slow_time, slow_value = sine(3.5e9, cycles=20)
    fast_time, fast_value = sine(7e9, cycles=40, phase=0.3 + 2 * math.pi * 20)
    time = np.concatenate([slow_time, slow_time[-1] + fast_time[1:]])
    value = np.concatenate([slow_value, fast_value[1:]])
    start = slow_time[-1] + 1e-10
    assert frequency(time, value, 0.6, start=start) == pytest.approx(7e9, rel=1e-3)
    assert frequency(time, value, 0.6) < 6e9


def test_frequency_too_few_edges():
    time, value = sine(1e9, cycles=2)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.6)
    time, value = sine(1e9, cycles=20)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.6, start=time[-1] - 1.5e-9)


def test_frequency_garbled():
    time, value = sine(7e9)
    value[100] = NAN
    with pytest.raises(MeasureError):
        frequency(time, value, 0.6)


def test_period_jitter():
    edges = np.cumsum([0, 100e-12, 102e-12, 99e-12, 101e-12])
    assert period_jitter(edges) == pytest.approx(3e-12, abs=1e-18)


@pytest.mark.parametrize("edges", [[0, 1e-10], [], [0, 1e-10, NAN, 3e-10], [0, 2e-10, 1e-10, 3e-10]])
def test_period_jitter_garbled(edges):
    with pytest.raises(MeasureError):
        period_jitter(edges)


# -----------------------------------------------------------------------------
# phase_errors and largest_magnitude
# -----------------------------------------------------------------------------

PERIOD = 4e-9
REFERENCE = np.arange(10) * PERIOD + 1e-9


def test_phase_error_lagging_feedback_is_positive():
    times, errors = phase_errors(REFERENCE, REFERENCE + 50e-12, PERIOD)
    assert times == pytest.approx(REFERENCE)
    assert errors == pytest.approx(np.full(10, 50e-12), abs=1e-16)


def test_phase_error_leading_feedback_is_negative():
    _, errors = phase_errors(REFERENCE, REFERENCE - 30e-12, PERIOD)
    assert errors == pytest.approx(np.full(10, -30e-12), abs=1e-16)


def test_phase_error_skips_unmatched_reference_edges():
    feedback = REFERENCE[:6] + 20e-12
    times, errors = phase_errors(REFERENCE, feedback, PERIOD)
    assert times == pytest.approx(REFERENCE[:6])
    assert errors == pytest.approx(np.full(6, 20e-12), abs=1e-16)


@pytest.mark.parametrize("reference, feedback, period", [
    (REFERENCE, REFERENCE, 0.0),
    (REFERENCE, REFERENCE, -PERIOD),
    (REFERENCE, REFERENCE, NAN),
    ([], REFERENCE, PERIOD),
    (REFERENCE, [], PERIOD),
    (REFERENCE, REFERENCE + 1e-6, PERIOD),
    (np.where(np.arange(10) == 3, NAN, REFERENCE), REFERENCE, PERIOD),
    (REFERENCE, np.where(np.arange(10) == 3, NAN, REFERENCE), PERIOD),
])
def test_phase_errors_garbled(reference, feedback, period):
    with pytest.raises(MeasureError):
        phase_errors(reference, feedback, period)


@pytest.mark.parametrize("values, expected", [
    ([-30, 20], -30),
    ([20, -30], -30),
    ([30, -20], 30),
    ([-20, 30], 30),
    ([5, -7, 6], -7),
])
def test_largest_magnitude_keeps_sign(values, expected):
    assert largest_magnitude(values) == expected


def test_largest_magnitude_of_phase_errors():
    feedback = REFERENCE + np.where(np.arange(10) == 4, -45e-12, 20e-12)
    _, errors = phase_errors(REFERENCE, feedback, PERIOD)
    assert largest_magnitude(errors) == pytest.approx(-45e-12, abs=1e-16)


@pytest.mark.parametrize("values", [[], [1.0, NAN], [float("inf"), 1.0]])
def test_largest_magnitude_garbled(values):
    with pytest.raises(MeasureError):
        largest_magnitude(values)


# -----------------------------------------------------------------------------
# average_power
# -----------------------------------------------------------------------------

def test_average_power_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -1e-3)
    assert average_power(time, current, 1.2) == pytest.approx(1.2e-3, rel=1e-9)


def test_average_power_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert average_power(time, current, 1.2, start=6e-9, stop=10e-9) == \
        pytest.approx(3.6e-3, rel=1e-9)
    assert average_power(time, current, 1.2, start=0, stop=4e-9) == \
        pytest.approx(1.2e-3, rel=1e-9)


def test_average_power_of_ripple():
    time = np.linspace(0, 10e-9, 10001)
    current = -2e-3 + 1e-3 * np.sin(2 * math.pi * 1e9 * time)
    assert average_power(time, current, 1.2) == pytest.approx(2.4e-3, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (2e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_average_power_window_outside(start, stop):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        average_power(time, np.full(101, -1e-3), 1.2, start=start, stop=stop)


@pytest.mark.parametrize("time, current", [
    ([0, 1e-9, 2e-9], [-1e-3, NAN, -1e-3]),
    ([0, 2e-9, 1e-9], [-1e-3, -1e-3, -1e-3]),
    ([0, 1e-9, 2e-9], [-1e-3, -1e-3]),
    ([], []),
])
def test_average_power_garbled(time, current):
    with pytest.raises(MeasureError):
        average_power(time, current, 1.2)


# -----------------------------------------------------------------------------
# band_overlaps and tuning_gain
# -----------------------------------------------------------------------------

BANDS = [(6.80e9, 6.95e9), (6.90e9, 7.05e9), (7.02e9, 7.20e9)]


def test_band_overlaps_both_directions():
    rising = band_overlaps(BANDS)
    falling = band_overlaps(BANDS[::-1])
    assert rising == pytest.approx([50e6, 30e6], abs=1.0)
    assert falling == pytest.approx([30e6, 50e6], abs=1.0)
    assert rising.min() == pytest.approx(30e6, abs=1.0)
    assert falling.min() == pytest.approx(30e6, abs=1.0)


def test_band_out_of_place_is_a_gap():
    overlaps = band_overlaps([BANDS[1], BANDS[2], BANDS[0]])
    assert overlaps == pytest.approx([30e6, -70e6], abs=1.0)


def test_band_gap_is_negative():
    overlaps = band_overlaps([(7.00e9, 7.10e9), (6.80e9, 6.96e9)])
    assert overlaps == pytest.approx([-40e6], abs=1.0)


@pytest.mark.parametrize("bands", [
    [],
    [BANDS[0]],
    [BANDS[0], (7.1e9, 7.0e9)],
    [BANDS[0], (7.0e9, 7.1e9, 7.2e9)],
    [BANDS[0], (NAN, 7.1e9)],
])
def test_band_overlaps_garbled(bands):
    with pytest.raises(MeasureError):
        band_overlaps(bands)


def test_tuning_gain_slope_and_sign():
    vtune = np.linspace(0.3, 0.9, 7)
    assert tuning_gain(vtune, 6.9e9 + 240e6 * vtune) == pytest.approx(240e6, rel=1e-9)
    assert tuning_gain(vtune, 7.1e9 - 240e6 * vtune) == pytest.approx(-240e6, rel=1e-9)


@pytest.mark.parametrize("vtune, freq", [
    ([0.5], [7e9]),
    ([0.3, 0.6], [7e9]),
    ([0.5, 0.5, 0.5], [6.9e9, 7e9, 7.1e9]),
    ([0.3, NAN, 0.9], [6.9e9, 7e9, 7.1e9]),
    ([0.3, 0.6, 0.9], [6.9e9, NAN, 7.1e9]),
])
def test_tuning_gain_garbled(vtune, freq):
    with pytest.raises(MeasureError):
        tuning_gain(vtune, freq)


# -----------------------------------------------------------------------------
# Windowed frequency and tone amplitude
# -----------------------------------------------------------------------------

def test_window_frequency_reads_only_the_window():
    time = np.linspace(0, 20e-9, 200001)
    # 1 GHz up to 10 ns, 1.25 GHz after
    phase = np.where(time < 10e-9, 1e9 * time, 10.0 + 1.25e9 * (time - 10e-9))
    wave = np.sin(2 * np.pi * phase)
    assert window_frequency(time, wave, 0.0, 1e-9, 9e-9) == pytest.approx(1e9, rel=1e-4)
    assert window_frequency(time, wave, 0.0, 11e-9, 19e-9) == pytest.approx(1.25e9, rel=1e-4)


def test_window_frequency_empty_window_fails():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        window_frequency(time, wave, 0.0, 5e-9, 5.5e-9)
    with pytest.raises(MeasureError):
        window_frequency(time, wave, 0.0, 5e-9, 4e-9)


def test_tone_amplitude_known_answer():
    # 1 mV at 14.3 GHz on a 0.58 V level with a slow ramp and an uneven grid
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 4e-9, 4000))
    wave = 0.58 + 2e6 * time + 1e-3 * np.sin(2 * np.pi * 14.3e9 * time + 0.3)
    amplitude = tone_amplitude(time, wave, 14.3e9, 0.5e-9, 3.5e-9)
    assert amplitude == pytest.approx(1e-3, rel=0.02)


def test_tone_amplitude_picks_its_own_tone():
    # a tone at the fundamental must not read as the second harmonic
    time = np.linspace(0, 4e-9, 20001)
    wave = 5e-3 * np.sin(2 * np.pi * 7.15e9 * time) + 2e-3 * np.cos(2 * np.pi * 14.3e9 * time)
    assert tone_amplitude(time, wave, 14.3e9, 0.2e-9, 3.8e-9) == pytest.approx(2e-3, rel=0.02)
    assert tone_amplitude(time, wave, 7.15e9, 0.2e-9, 3.8e-9) == pytest.approx(5e-3, rel=0.02)


def test_tone_amplitude_bad_input_fails():
    time = np.linspace(0, 1e-9, 101)
    wave = np.sin(2 * np.pi * 14.3e9 * time)
    with pytest.raises(MeasureError):
        tone_amplitude(time, wave, 14.3e9, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(time, wave, 14.3e9, 0.1e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        tone_amplitude(time, wave, 0.0, 0.1e-9, 0.9e-9)
    wave[50] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, wave, 14.3e9, 0.1e-9, 0.9e-9)


# -----------------------------------------------------------------------------
# Grid drift and unpaired edges
# -----------------------------------------------------------------------------

def test_grid_drift_of_settling_source():
    # period excess of 8 ps falling by 0.78 a period: total 8 / 0.22 = 36.4 ps
    period = 4e-9
    excess = 8e-12 * 0.78 ** np.arange(60)
    edges = 1e-9 + np.concatenate(([0.0], np.cumsum(period + excess)))
    assert measure.grid_drift(edges, period) == pytest.approx(8e-12 * (1 - 0.78 ** 60) / 0.22, rel=1e-6)


def test_grid_drift_of_exact_grid_is_zero():
    edges = 3e-9 + 4e-9 * np.arange(40)
    assert measure.grid_drift(edges, 4e-9) == pytest.approx(0.0, abs=1e-18)


def test_grid_drift_against_wrong_period():
    # a 4 ns grid read against 4.002 ns drifts 2 ps a period
    edges = 4e-9 * np.arange(11)
    assert measure.grid_drift(edges, 4.002e-9) == pytest.approx(20e-12, rel=1e-6)


def test_grid_drift_sign_does_not_matter():
    period = 4e-9
    early = period * np.arange(10) - 1e-12 * np.arange(10)
    late = period * np.arange(10) + 1e-12 * np.arange(10)
    assert measure.grid_drift(early, period) == pytest.approx(9e-12, rel=1e-6)
    assert measure.grid_drift(late, period) == pytest.approx(9e-12, rel=1e-6)


@pytest.mark.parametrize("edges, period", [
    ([1e-9], 4e-9),
    ([1e-9, 9e-9], 4e-9),
    ([1e-9, 5e-9, 5e-9], 4e-9),
    ([1e-9, float("nan")], 4e-9),
    ([1e-9, 5e-9], 0.0),
    ([], 4e-9),
])
def test_grid_drift_garbled(edges, period):
    with pytest.raises(measure.MeasureError):
        measure.grid_drift(edges, period)


def test_unpaired_edges_counts_both_inputs():
    reference = np.array([10.0, 14.0, 18.0]) * 1e-9
    paired = reference + 50e-12
    assert measure.unpaired_edges(reference, paired, 1e-9) == 0
    # an fb edge 4.2 ns before the first reference edge, as at slow
    early = np.concatenate(([5.83e-9], paired))
    assert measure.unpaired_edges(reference, early, 1e-9) == 1
    assert measure.unpaired_edges(early, reference, 1e-9) == 1
    # a lost fb edge leaves its reference edge alone
    assert measure.unpaired_edges(reference, paired[1:], 1e-9) == 1
    assert measure.unpaired_edges(reference, paired[1:], 4.1e-9) == 0


def test_unpaired_edges_window_edge():
    assert measure.unpaired_edges([0.0], [1e-9], 1e-9) == 2
    assert measure.unpaired_edges([0.0], [0.999e-9], 1e-9) == 0


@pytest.mark.parametrize("reference, feedback, window", [
    ([], [1e-9], 1e-9),
    ([1e-9], [], 1e-9),
    ([1e-9], [float("inf")], 1e-9),
    ([1e-9], [1e-9], 0.0),
    ([[1e-9]], [1e-9], 1e-9),
])
def test_unpaired_edges_garbled(reference, feedback, window):
    with pytest.raises(measure.MeasureError):
        measure.unpaired_edges(reference, feedback, window)
