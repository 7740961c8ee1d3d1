# -----------------------------------------------------------------------------
# test_dtc_post.py    DTC gain fit and sweep file checks
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alloq.dtc_post import dnl_steps, figures, fit_line, load_sweep
from alloq.measure import MeasureError

CODES = np.array([0, 31, 32, 63, 64, 255, 256, 511, 512, 767, 768, 1023])


def write_sweep(path, codes, delays, extras="bypass 40\nsupply_mid 200\npower 0.5\n"):
    lines = ["# code delay_ps"]
    lines += [f"delay {code} {delay:.6f}" for code, delay in zip(codes, delays)]
    path.write_text("\n".join(lines) + "\n" + extras)
    return path


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_known_line():
    delays = 120.0 + 0.35 * CODES
    offset, lsb, inl = fit_line(CODES, delays)
    assert offset == pytest.approx(120.0, abs=1e-9)
    assert lsb == pytest.approx(0.35, rel=1e-12)
    assert np.max(np.abs(inl)) < 1e-9


def test_known_bow():
    # A bow of height h over every code leaves 2h/3 of INL at the ends of the line.
    codes = np.arange(1024)
    x = codes / 1023.0
    delays = 100.0 + 0.3 * codes + 2.0 * x * (1 - x)
    result = figures(codes, delays, {"bypass": 40.0, "supply_mid": 200.0, "power": 0.5})
    assert result["dtc_inl_ps"] == pytest.approx(1.0 / 3.0, rel=0.01)
    assert result["dtc_range_ps"] == pytest.approx(0.3 * 1023, abs=1e-9)


def test_gain_is_reference_over_lsb():
    delays = 80.0 + 0.4 * CODES
    result = figures(CODES, delays, {"bypass": 40.0, "supply_mid": 200.0, "power": 0.5})
    assert result["dtc_gain_codes_per_ref"] == pytest.approx(10000.0)
    assert result["dtc_offset_ps"] == pytest.approx(80.0)


def test_supply_sign():
    delays = 100.0 + 0.3 * CODES
    mid = 100.0 + 0.3 * 512
    faster = figures(CODES, delays, {"bypass": 1.0, "supply_mid": 0.99 * mid, "power": 0.5})
    assert faster["dtc_supply_sens_pct"] == pytest.approx(-1.0)


def test_dnl_single_wide_step():
    codes = np.array([0, 1, 2, 3])
    delays = np.array([0.0, 1.0, 3.0, 4.0])
    dnl = dnl_steps(codes, delays, 1.0)
    assert dnl.tolist() == [0.0, 1.0, 0.0]


def test_falling_delay_fails():
    with pytest.raises(MeasureError):
        fit_line(CODES, 500.0 - 0.3 * CODES)


def test_non_monotonic_flagged_both_orders():
    delays = 100.0 + 0.3 * CODES
    extras = {"bypass": 1.0, "supply_mid": 250.0, "power": 0.5}
    swapped = delays.copy()
    swapped[1], swapped[2] = delays[2], delays[1]
    assert figures(CODES, delays, extras)["dtc_monotonic"] == 1.0
    assert figures(CODES, swapped, extras)["dtc_monotonic"] == 0.0


# -----------------------------------------------------------------------------
# Sweep file
# -----------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", CODES[::-1], 50.0 + 0.3 * CODES[::-1])
    codes, delays, extras = load_sweep(path)
    assert codes.tolist() == sorted(CODES.tolist())
    assert delays[0] == pytest.approx(50.0)
    assert extras["power"] == pytest.approx(0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_sweep(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", CODES, 50.0 + 0.3 * CODES)
    path.write_text(path.read_text().replace("delay 512", "delay 5x2"))
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_missing_extra_fails(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", CODES, 50.0 + 0.3 * CODES,
                       extras="bypass 40\npower 0.5\n")
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_missing_full_code_fails(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", CODES[:-1], 50.0 + 0.3 * CODES[:-1])
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_nan_delay_fails(tmp_path):
    path = write_sweep(tmp_path / "dtc_delays.txt", CODES, 50.0 + 0.3 * CODES)
    path.write_text(path.read_text().replace("delay 0 50.000000", "delay 0 nan"))
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "dtc_delays.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        load_sweep(path)


def test_missing_edge_fails(tmp_path):
    # the bench clears each result, so a lost output edge leaves a negative delay
    delays = 50.0 + 0.3 * CODES
    delays[5] = -1.2e4
    path = write_sweep(tmp_path / "dtc_delays.txt", CODES, delays)
    with pytest.raises(MeasureError):
        load_sweep(path)
