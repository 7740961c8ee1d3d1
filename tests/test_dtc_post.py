# -----------------------------------------------------------------------------
# test_dtc_post.py    DTC gain fit, INL tone and sweep file checks
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alloq.dtc_post import (TONE_P, channel_tone, dnl_steps, figures, fit_line, inl_tone,
                            load_sweep, tone_codes)
from alloq.measure import MeasureError

GAIN = 11000.0
CARRIES = [code for step in range(64, 1024, 64) for code in (step - 1, step)]
EXTRAS = {"bypass": 40.0, "power": 0.5,
          "nominal_512": 253.6, "nominal_0": 100.0, "nominal_1023": 406.9,
          "supply_512": 253.6, "supply_0": 100.0, "supply_1023": 406.9,
          "hot_512": 253.6, "hot_0": 100.0, "hot_1023": 406.9}


def bench_cycles(delay, gain=GAIN):
    """Cycles in the bench's order with delay(code) in ps."""
    channel = tone_codes(gain).tolist()
    cycles = [("start", 0, delay(0))]
    cycles += [("channel", code, delay(code)) for code in channel]
    cycles += [("sweep", code, delay(code)) for code in CARRIES + [1023]]
    cycles += [("before", 0, delay(0)), ("after_short", 512, delay(512)),
               ("before", 1023, delay(1023)), ("after_long", 512, delay(512))]
    return cycles


def write_sweep(path, cycles, extras=EXTRAS, high=1400.0):
    lines = ["# role code delay_ps high_ps"]
    lines += [f"{role} {code} {delay:.6f} {high:.1f}" for role, code, delay in cycles]
    lines += [f"{key} {value}" for key, value in extras.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def line(code):
    return 100.0 + 0.3 * code


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_known_line():
    codes = np.array([0, 31, 32, 511, 512, 1023])
    offset, lsb, inl = fit_line(codes, 120.0 + 0.35 * codes)
    assert offset == pytest.approx(120.0, abs=1e-9)
    assert lsb == pytest.approx(0.35, rel=1e-12)
    assert np.max(np.abs(inl)) < 1e-9


def test_known_bow():
    # A bow of height h over every code leaves 2h/3 of INL at the ends of the
    # line and h/3 below it in the middle, so h/2 peak to peak.
    codes = np.arange(1024)
    x = codes / 1023
    _, _, inl = fit_line(codes, line(codes) + 2.0 * x * (1 - x))
    assert np.max(np.abs(inl)) == pytest.approx(1.0 / 3.0, rel=0.01)
    assert np.ptp(inl) == pytest.approx(0.5, rel=0.01)


def test_bow_through_the_bench_codes():
    bow = lambda code: line(code) + 2.0 * (code / 1023) * (1 - code / 1023)
    cycles = bench_cycles(bow)
    result = figures(cycles, EXTRAS)
    codes = np.array(sorted({code for role, code, _ in cycles if role in ("channel", "sweep")}))
    matrix = np.vstack([np.ones(codes.size), codes]).T
    solution = np.linalg.lstsq(matrix, bow(codes), rcond=None)[0]
    residue = bow(codes) - matrix @ solution
    assert result["inl_pp_ps"] == pytest.approx(np.ptp(residue), rel=1e-6)
    assert result["dtc_inl_ps"] == pytest.approx(np.max(np.abs(residue)), rel=1e-6)
    assert result["dtc_range_ps"] == pytest.approx(0.3 * 1023, abs=1e-9)


def test_gain_offset_and_drift():
    result = figures(bench_cycles(lambda code: 80.0 + 0.4 * code),
                     dict(EXTRAS, nominal_0=80.0, nominal_1023=80.0 + 0.4 * 1023,
                          hot_0=80.0, hot_1023=80.0 + 0.4 * 1023 * 1.001))
    assert result["dtc_gain_codes_per_ref"] == pytest.approx(10000.0)
    assert result["dtc_offset_ps"] == pytest.approx(80.0)
    # 0.1 % more delay 10 K hotter is 1000 / 1.001 ppm less gain over 10 K
    assert result["dtc_gain_drift_ppm_per_k"] == pytest.approx(-99.9, rel=1e-3)


def test_supply_sign():
    result = figures(bench_cycles(line), dict(EXTRAS, supply_512=0.99 * EXTRAS["nominal_512"]))
    assert result["dtc_supply_sens_pct"] == pytest.approx(-1.0)
    result = figures(bench_cycles(line), dict(EXTRAS, nominal_512=0.99 * EXTRAS["supply_512"]))
    assert result["dtc_supply_sens_pct"] == pytest.approx(100.0 * (1 / 0.99 - 1))


def test_memory_sign():
    cycles = bench_cycles(line)
    cycles[-1] = ("after_long", 512, line(512) + 0.7)
    assert figures(cycles, EXTRAS)["dtc_memory_ps"] == pytest.approx(0.7)
    cycles[-1] = ("after_long", 512, line(512))
    cycles[-3] = ("after_short", 512, line(512) + 0.7)
    assert figures(cycles, EXTRAS)["dtc_memory_ps"] == pytest.approx(-0.7)


def test_dnl_single_wide_step():
    dnl = dnl_steps(np.array([0, 1, 2, 3]), np.array([0.0, 1.0, 3.0, 4.0]), 1.0)
    assert dnl.tolist() == [0.0, 1.0, 0.0]


def test_falling_delay_fails():
    codes = np.array([0, 512, 1023])
    with pytest.raises(MeasureError):
        fit_line(codes, 500.0 - 0.3 * codes)


def test_non_monotonic_flagged_both_orders():
    cycles = bench_cycles(line)
    assert figures(cycles, EXTRAS)["dtc_monotonic"] == 1.0
    swapped = [(role, code, line(512) if code == 511 else line(511) if code == 512 else delay)
               for role, code, delay in cycles]
    assert figures(swapped, EXTRAS)["dtc_monotonic"] == 0.0


# -----------------------------------------------------------------------------
# INL tone
# -----------------------------------------------------------------------------

def test_tone_codes_of_the_channel():
    codes = tone_codes(GAIN)
    assert codes[0] == 0 and codes.size == 64
    assert codes[32] == round(0.5 * GAIN / TONE_P)


def test_tone_of_a_sine_along_the_sequence():
    # A sine of 0.3 ps over the channel's residue less its line in code: the
    # line is 6/pi of the sine's fundamental in phase, so 0.3 * sqrt(1 - (...)^2)
    # is left, computed here in closed form for 64 points.
    every = np.arange(1024)
    span = GAIN / TONE_P
    inl = 0.3 * np.sin(2 * np.pi * every / span)
    k = np.arange(64)
    line = np.polyval(np.polyfit(k, np.sin(2 * np.pi * k / 64), 1), k)
    leftover = 2 * abs(np.sum((np.sin(2 * np.pi * k / 64) - line)
                              * np.exp(-2j * np.pi * k / 64))) / 64
    assert leftover == pytest.approx(1 - 6 / np.pi ** 2, rel=0.02)
    assert inl_tone(every, inl, GAIN) == pytest.approx(0.3 * leftover, rel=0.03)


def test_tone_ignores_a_line_and_halves_with_amplitude():
    every = np.arange(1024)
    span = GAIN / TONE_P
    inl = 0.2 * np.cos(2 * np.pi * every / span) + 0.01 * every
    assert inl_tone(every, inl, GAIN) == pytest.approx(0.2, rel=0.02)
    assert inl_tone(every, inl / 2, GAIN) == pytest.approx(0.1, rel=0.02)


def test_tone_of_a_bow():
    # the fundamental of a parabola k(64 - k) sampled over one period, line removed
    every = np.arange(1024)
    span = GAIN / TONE_P
    inl = (every / span) * (1 - every / span)
    k = np.arange(64) / 64
    values = k * (1 - k)
    values = values - np.polyval(np.polyfit(k, values, 1), k)
    expected = 2 * abs(np.sum(values * np.exp(-2j * np.pi * np.arange(64) / 64))) / 64
    assert inl_tone(every, inl, GAIN) == pytest.approx(expected, rel=0.02)
    assert expected == pytest.approx(1 / np.pi ** 2, rel=0.05)


def test_tone_outside_sweep_fails():
    with pytest.raises(MeasureError):
        inl_tone(np.arange(300), np.zeros(300), GAIN)


# -----------------------------------------------------------------------------
# Tone along the channel's own sequence
# -----------------------------------------------------------------------------

def channel_cycles(extra):
    """Bench cycles whose channel delays carry extra(r) on a line, with
    r = k/64 the residue of cycle k."""
    cycles = bench_cycles(line)
    channel = [index for index, cycle in enumerate(cycles) if cycle[0] == "channel"]
    for k, index in enumerate(channel):
        role, code, delay = cycles[index]
        cycles[index] = (role, code, delay + extra(k / 64))
    return cycles


def test_channel_tone_of_a_bow():
    # A bow of height 2 ps, 4 r (1 - r), has a fundamental of 8 / pi^2 ps.
    # A line leaves it whole, and a line with the square term removes it down
    # to the rounding of the codes (0.3 ps a code).
    cycles = channel_cycles(lambda r: 2.0 * 4 * r * (1 - r))
    assert channel_tone(cycles, bow=False) == pytest.approx(8 / np.pi ** 2, rel=0.01)
    assert channel_tone(cycles, bow=True) < 0.01


def test_channel_tone_of_a_sine():
    # sin(2 pi r) of 0.5 ps leaves 0.5 (1 - 6/pi^2) ps after the line, with or
    # without the square term, which is even about r = 1/2
    cycles = channel_cycles(lambda r: 0.5 * np.sin(2 * np.pi * r))
    expected = 0.5 * (1 - 6 / np.pi ** 2)
    assert channel_tone(cycles, bow=False) == pytest.approx(expected, rel=0.03)
    assert channel_tone(cycles, bow=True) == pytest.approx(expected, rel=0.03)


def test_channel_tone_needs_every_cycle():
    cycles = [cycle for cycle in bench_cycles(line) if cycle[0] != "channel"][:-1]
    with pytest.raises(MeasureError):
        channel_tone(cycles, bow=True)


# -----------------------------------------------------------------------------
# Sweep file
# -----------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", bench_cycles(line))
    cycles, extras = load_sweep(path)
    assert cycles[0] == ("start", 0, pytest.approx(100.0))
    assert extras["power"] == pytest.approx(0.5)
    assert figures(cycles, extras)["inl_tone_ps"] < 1e-6


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_sweep(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", bench_cycles(line))
    path.write_text(path.read_text().replace("sweep 512", "sweep 5x2"))
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_missing_extra_fails(tmp_path):
    extras = {key: value for key, value in EXTRAS.items() if key != "hot_0"}
    path = write_sweep(tmp_path / "dtc_delays.txt", bench_cycles(line), extras)
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_missing_full_code_fails(tmp_path):
    cycles = [cycle for cycle in bench_cycles(line) if cycle[1] != 1023]
    path = write_sweep(tmp_path / "dtc_delays.txt", cycles)
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_short_channel_fails(tmp_path):
    cycles = bench_cycles(line)
    del cycles[10]
    path = write_sweep(tmp_path / "dtc_delays.txt", cycles)
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_nan_delay_fails(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", bench_cycles(line))
    path.write_text(path.read_text().replace("start 0 100.000000", "start 0 nan"))
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "dtc_delays.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_missing_edge_fails(tmp_path):
    # the bench sets each output time to -1 first, so a lost edge leaves a negative delay
    cycles = bench_cycles(line)
    cycles[5] = ("channel", cycles[5][1], -1.2e4)
    path = write_sweep(tmp_path / "dtc_delays.txt", cycles)
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_edge_after_input_fell_fails(tmp_path):
    # an output edge later than the input's high time was reset, not timed
    cycles = bench_cycles(lambda code: 900.0 + 0.6 * code)
    path = write_sweep(tmp_path / "dtc_delays.txt", cycles, high=1400.0)
    with pytest.raises(MeasureError):
        load_sweep(path)
