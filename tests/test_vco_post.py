# -----------------------------------------------------------------------------
# test_vco_post.py    Oscillator bench figures from synthetic sweep files
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alloq import vco_post
from alloq.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

VDD      = 1.2
VTUNES   = np.array([float(v) for v in vco_post.VTUNES])
TOP      = 7.40e9     # code 0 at the lowest vtune
STEP     = 40e6       # band step, frequency falls with code
KVCO     = 240e6
SAMPLES  = 32         # per period
SUPPLY   = -5e-3      # source current, 6 mW at 1.2 V
SWING    = 0.8

# Every period holds a whole number of samples and starts on a sample, so each
# rising zero crossing falls exactly on a sample and the measured frequency is
# exact. The known answers below can then be checked to a few parts in 1e4.


# -----------------------------------------------------------------------------
# Synthetic run folder
# -----------------------------------------------------------------------------

def band_table(shifts=None):
    codes = np.arange(len(vco_post.CODES))[:, None]
    freq = TOP - STEP * codes + KVCO * (VTUNES - VTUNES[0])
    for code, shift in (shifts or {}).items():
        freq[code] += shift
    return freq


def write_wrdata(path, time, waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def run_waves(freq, swing=SWING, gate=SWING, start=vco_post.WINDOW[0]):
    """The reading window, from start to a sample at or just past its end."""
    n = np.arange(int(np.ceil((vco_post.WINDOW[1] - start) * SAMPLES * freq)) + 1)
    time = start + n / (SAMPLES * freq)
    sine = np.sin(2 * np.pi * n / SAMPLES)
    flat = np.ones_like(time)
    waves = {
        "dp": 0.6 + swing / 2 * sine,
        "dn": 0.6 - swing / 2 * sine,
        "gp": 0.9 - gate / 2 * sine,
        "gn": 0.9 + gate / 2 * sine,
        "sp": 0.0 * flat,
        "sn": 0.0 * flat,
        "cts": 0.2 * flat,
        "vg1p": 0.6 * flat,
        "vg3p": 0.6 * flat,
        "bd14p": 0.6 * flat,
        "ibias": 0.45 * flat,
        "ivdd": SUPPLY * flat,
        "vtune_vco": 0.0 * flat,
    }
    return time, [waves[name] for name in vco_post.COLUMNS]


def write_run(path, freq, swing=SWING, gate=SWING):
    write_wrdata(path, *run_waves(freq, swing, gate))


def write_startup(path, freq=7.0e9, rise=0.3e-9, stop=6e-9):
    time = np.arange(int(stop * freq * SAMPLES)) / (SAMPLES * freq)
    envelope = SWING * (1 - np.exp(-time / rise))
    sine = envelope * np.sin(2 * np.pi * freq * time)
    write_wrdata(path, time, [0.6 + sine / 2, 0.6 - sine / 2])


def make_folder(folder, freq, swings=None, gates=None):
    """swings and gates map (code, vtune text) to a drain and a gate swing
    other than SWING."""
    for code in vco_post.CODES:
        for k, vtune in enumerate(vco_post.VTUNES):
            key = (code, vtune)
            write_run(folder / f"vco_{code}_{vtune}.txt", freq[code, k],
                      (swings or {}).get(key, SWING), (gates or {}).get(key, SWING))
    write_startup(folder / "vco_startup.txt")
    return folder


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    vco_post.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_known_bands(tmp_path, monkeypatch, capsys):
    freq = band_table()
    figures = run_post(make_folder(tmp_path, freq), monkeypatch, capsys)
    fine = KVCO * (VTUNES[-1] - VTUNES[0])

    assert figures["f_low_ghz"] == pytest.approx((TOP - 15 * STEP) / 1e9, rel=2e-4)
    assert figures["f_high_ghz"] == pytest.approx((TOP + fine) / 1e9, rel=2e-4)
    assert figures["band_overlap_mhz"] == pytest.approx((fine - STEP) / 1e6, rel=1e-3)
    assert figures["fine_range_min_mhz"] == pytest.approx(fine / 1e6, rel=1e-3)
    assert figures["step_max_mhz"] == pytest.approx(STEP / 1e6, rel=1e-3)
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(KVCO / 1e6, rel=1e-3)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(KVCO / 1e6, rel=1e-3)
    assert figures["kvco_spread_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vco_power_mw"] == pytest.approx(-SUPPLY * VDD * 1e3, rel=1e-3)
    assert figures["swing_v"] == pytest.approx(SWING, rel=1e-3)
    assert figures["swing_max_v"] == pytest.approx(SWING, rel=1e-3)
    # 0.8 V against the 0.75 V target
    assert figures["swing_error_pct"] == pytest.approx(100 * (0.8 / 0.75 - 1), rel=1e-3)
    # gate to source: 0.9 V plus half of the 0.8 V gate swing
    assert figures["peak_device_v"] == pytest.approx(1.3, rel=1e-3)
    assert figures["window_drift_mhz"] == pytest.approx(0.0, abs=1e-3)
    assert figures["window_swing_drift_pct"] == pytest.approx(0.0, abs=1e-3)


# -----------------------------------------------------------------------------
# Swing and device voltage, worst of any run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high, expected", [
    ((3, "0.30"), (9, "0.84"), 100 * (0.95 / 0.75 - 1)),
    ((9, "0.84"), (3, "0.30"), 100 * (0.95 / 0.75 - 1)),
], ids=["low-first", "high-first"])
def test_swing_error_takes_the_worse_side(tmp_path, monkeypatch, capsys, low, high, expected):
    swings = {low: 0.6, high: 0.95}
    figures = run_post(make_folder(tmp_path, band_table(), swings), monkeypatch, capsys)
    assert figures["swing_v"] == pytest.approx(0.6, rel=1e-3)
    assert figures["swing_max_v"] == pytest.approx(0.95, rel=1e-3)
    assert figures["swing_error_pct"] == pytest.approx(expected, rel=1e-3)


def test_swing_error_below_target(tmp_path, monkeypatch, capsys):
    # 0.60 V is 20 % under, 0.85 V 13.3 % over: the low side is the worse
    swings = {(4, "0.57"): 0.60, (11, "0.57"): 0.85}
    figures = run_post(make_folder(tmp_path, band_table(), swings), monkeypatch, capsys)
    assert figures["swing_error_pct"] == pytest.approx(20.0, rel=1e-3)


def test_peak_device_in_the_middle_of_the_window(tmp_path, monkeypatch, capsys):
    # a 1.6 V gate swing at mid window gives 0.9 + 0.8 V gate to source and
    # 0.3 + 1.2 V gate to drain; the end-of-window figures do not see it
    gates = {(7, "0.57"): 1.6}
    figures = run_post(make_folder(tmp_path, band_table(), gates=gates), monkeypatch, capsys)
    assert figures["peak_device_v"] == pytest.approx(1.7, rel=1e-3)
    assert figures["peak_vgs_v"] == pytest.approx(1.3, rel=1e-3)


def test_window_drift(tmp_path, monkeypatch, capsys):
    # the second half of one run 10 MHz fast and 4 % larger, phase continuous
    make_folder(tmp_path, band_table())
    freq = band_table()[9, 1]
    start, stop = vco_post.WINDOW
    middle = 0.5 * (start + stop)
    time, columns = run_waves(freq)
    time = np.arange(start, stop + 1e-12, 1e-13)
    late = time > middle
    phase = 2 * np.pi * freq * (time - start)
    phase[late] = 2 * np.pi * (freq * (middle - start) + (freq + 10e6) * (time[late] - middle))
    swing = np.where(late, SWING * 1.04, SWING)
    flat = np.ones_like(time)
    waves = {name: column[0] * flat for name, column in zip(vco_post.COLUMNS, columns)}
    waves["dp"] = 0.6 + swing / 2 * np.sin(phase)
    waves["dn"] = 0.6 - swing / 2 * np.sin(phase)
    write_wrdata(tmp_path / "vco_9_0.57.txt", time, [waves[name] for name in vco_post.COLUMNS])
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["window_drift_mhz"] == pytest.approx(10.0, rel=0.02)
    assert figures["window_swing_drift_pct"] == pytest.approx(4.0, rel=0.02)


def test_window_not_covered(tmp_path, monkeypatch, capsys):
    # a run that stopped before the end of the window must fail, not read short
    make_folder(tmp_path, band_table())
    path = tmp_path / "vco_6_0.84.txt"
    start, stop = vco_post.WINDOW
    rows = np.loadtxt(path)
    np.savetxt(path, rows[rows[:, 0] < stop - 0.5e-9], fmt="%.15e")
    with pytest.raises(MeasureError, match=f"does not cover {start * 1e9:g} to {stop * 1e9:g} ns"):
        run_post(tmp_path, monkeypatch, capsys)


def test_channel_band(tmp_path, monkeypatch, capsys):
    # middle of code 8 is 7.1448 GHz, the closest to 7.15 GHz
    figures = run_post(make_folder(tmp_path, band_table()), monkeypatch, capsys)
    assert figures["band_for_7p15"] == 8
    assert figures["kvco_7p15_mhz_per_v"] == pytest.approx(KVCO / 1e6, rel=1e-3)


def test_tuning_table(tmp_path, monkeypatch, capsys):
    freq = band_table()
    run_post(make_folder(tmp_path, freq), monkeypatch, capsys)
    rows = np.loadtxt(tmp_path / vco_post.TABLE_NAME, comments="#")
    assert rows.shape == (freq.size, 3)
    for code, vtune, value in rows:
        k = int(np.argmin(np.abs(VTUNES - vtune)))
        assert value == pytest.approx(freq[int(code), k], rel=1e-6)


def test_startup_time(tmp_path, monkeypatch, capsys):
    # The envelope reaches 90% at rise ln 10. Peaks are found per half
    # cycle, so the answer can be late by up to one period.
    figures = run_post(make_folder(tmp_path, band_table()), monkeypatch, capsys)
    expected = 0.3 * np.log(10) - 0.02
    assert expected - 0.05 < figures["startup_ns"] < expected + 1 / 7.0


# -----------------------------------------------------------------------------
# Worst overlap
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("code, shift", [(0, 50e6), (15, -50e6)], ids=["first", "last"])
def test_smallest_overlap_at_either_end(tmp_path, monkeypatch, capsys, code, shift):
    figures = run_post(make_folder(tmp_path, band_table({code: shift})), monkeypatch, capsys)
    fine = KVCO * (VTUNES[-1] - VTUNES[0])
    assert figures["band_overlap_mhz"] == pytest.approx((fine - STEP - 50e6) / 1e6, rel=1e-3)


def test_gap_is_negative(tmp_path, monkeypatch, capsys):
    lower = {code: -150e6 for code in range(8, 16)}
    figures = run_post(make_folder(tmp_path, band_table(lower)), monkeypatch, capsys)
    fine = KVCO * (VTUNES[-1] - VTUNES[0])
    assert figures["band_overlap_mhz"] == pytest.approx((fine - STEP - 150e6) / 1e6, rel=1e-3)
    assert figures["band_overlap_mhz"] < 0


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

def test_missing_sweep_file(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, band_table())
    (tmp_path / "vco_5_0.57.txt").unlink()
    with pytest.raises(MeasureError, match="missing sweep file"):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_startup_file(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, band_table())
    (tmp_path / "vco_startup.txt").unlink()
    with pytest.raises(MeasureError, match="missing start-up file"):
        run_post(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("text", [
    "0 0.6 0 0.6\nsimulation interrupted\n",
    "0 0.6 0 0.6 0 0.9\n1e-12 0.7 1e-12 0.5 1e-12 0.8\n",
    "",
], ids=["text", "columns", "empty"])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_garbled_sweep_file(tmp_path, monkeypatch, capsys, text):
    make_folder(tmp_path, band_table())
    (tmp_path / "vco_2_0.84.txt").write_text(text)
    with pytest.raises(MeasureError, match="vco_2_0.84.txt"):
        run_post(tmp_path, monkeypatch, capsys)


def test_unset_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        vco_post.main()


def test_exit_status(tmp_path):
    make_folder(tmp_path, band_table())
    (tmp_path / "vco_0_0.30.txt").write_text("garbled\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD),
               PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "alloq.vco_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "vco_0_0.30.txt" in result.stderr
