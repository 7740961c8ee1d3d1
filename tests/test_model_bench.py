# -----------------------------------------------------------------------------
# test_model_bench.py    Readers and fits of the model bench
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alloq.model import bench, decks, response
from alloq.model.params import LoopParams, read_vco_table


def write(path, text):
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def test_noise_table_is_squared(tmp_path):
    write(tmp_path / "noise.txt", "1e3 2e-9\n1e4 1e-9\n1e5 1e-9\n")
    f, density = bench.read_noise(tmp_path)
    assert f.tolist() == [1e3, 1e4, 1e5]
    assert density[0] == pytest.approx(4e-18)


def test_missing_output_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_noise(tmp_path)
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_value(tmp_path / "trip.txt", "trip")


def test_garbled_output_fails(tmp_path):
    write(tmp_path / "noise.txt", "1e3 2e-9\n1e4 oops\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(tmp_path)
    write(tmp_path / "noise.txt", "1e3 2e-9 5\n1e4 1e-9 5\n")
    with pytest.raises(bench.BenchError, match="expected 2 columns"):
        bench.read_noise(tmp_path)
    write(tmp_path / "noise.txt", "1e3 nan\n1e4 1e-9\n")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_noise(tmp_path)
    write(tmp_path / "noise.txt", "1e3 1e-9\n")
    with pytest.raises(bench.BenchError):
        bench.read_noise(tmp_path)


def test_value_file(tmp_path):
    assert bench.read_value(write(tmp_path / "a.txt", "trip 0.613\n"), "trip") == 0.613
    with pytest.raises(bench.BenchError, match="expected 'trip VALUE'"):
        bench.read_value(write(tmp_path / "b.txt", "current 0.6\n"), "trip")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_value(write(tmp_path / "c.txt", "trip 0.6x\n"), "trip")
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.read_value(write(tmp_path / "d.txt", "trip inf\n"), "trip")


def test_not_under_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR"):
        bench.environment()


# -----------------------------------------------------------------------------
# Fits and waveform figures
# -----------------------------------------------------------------------------

def test_filter_fit_matches_impedance():
    # Z(s) has four free coefficients for five elements, so the fit is
    # judged on the impedance, the zero R1 C1 and the total capacitance.
    truth = LoopParams(r1=11.2e3, c1=14.1e-12, c2=0.45e-12, r3=2.3e3, c3=0.62e-12)
    f = np.logspace(4, 9.3, 80)
    measured = response.impedance(f, truth)
    fitted = truth.with_values(**bench.fit_filter(f, measured, LoopParams()))
    assert np.allclose(response.impedance(f, fitted), measured, rtol=1e-4)
    assert fitted.r1 * fitted.c1 == pytest.approx(truth.r1 * truth.c1, rel=1e-4)
    total = fitted.c1 + fitted.c2 + fitted.c3
    assert total == pytest.approx(truth.c1 + truth.c2 + truth.c3, rel=1e-4)


def test_filter_fit_rejects_foreign_impedance():
    f = np.logspace(4, 9, 80)
    inductor = 2j * np.pi * f * 1e-6 + 10
    with pytest.raises(bench.BenchError, match="filter fit"):
        bench.fit_filter(f, inductor, LoopParams())


def test_pulse_width_known_answer():
    t = np.linspace(0, 8e-9, 8001)
    phase = (t % 4e-9)
    value = np.where((phase >= 1e-9) & (phase < 1.45e-9), 1.2, 0.0)
    assert bench.pulse_width(t, value, 1.2, 4e-9, 8e-9) == pytest.approx(450e-12, rel=0.01)


# -----------------------------------------------------------------------------
# Pump charge gain
# -----------------------------------------------------------------------------

def pump_pulses(skew, up=180e-6, down=170e-6, reset=737e-12):
    """Held-node current of a detector and pump with fb skew after ref: up
    from the ref edge and down from the fb edge, both until the reset pulse
    after the later one."""
    stop = decks.gain_windows()[-1] + decks.GAIN_PERIOD
    t = np.arange(0, stop + 0.5e-12, 0.5e-12)
    half = decks.GAIN_PERIOD / 2
    phase = (t - decks.GAIN_EDGE + half) % decks.GAIN_PERIOD - half
    end = max(skew, 0.0) + reset
    up_on = (phase >= 0) & (phase < end)
    down_on = (phase >= skew) & (phase < end)
    return t, np.where(up_on, up, 0.0) - np.where(down_on, down, 0.0)


def write_charge_run(folder, skews, **pulses):
    folder.mkdir(parents=True, exist_ok=True)
    for index, skew in enumerate(skews):
        t, current = pump_pulses(skew, **pulses)
        rows = np.column_stack([t, current, np.zeros_like(t), np.zeros_like(t)])
        np.savetxt(folder / f"charge_{index}.txt", rows, header="time i(vhold) v(up) v(dn)",
                   comments="")
    return folder


def test_window_charge_known_answer():
    t, current = pump_pulses(20e-12)
    charges = bench.window_charges(t, current, decks.gain_windows(), decks.GAIN_PERIOD)
    expected = 180e-6 * (737e-12 + 20e-12) - 170e-6 * 737e-12
    assert charges == pytest.approx([expected] * decks.GAIN_PERIODS, rel=2e-3)


def test_window_outside_the_run_fails():
    t, current = pump_pulses(0.0)
    with pytest.raises(bench.BenchError, match="outside"):
        bench.window_charges(t, current, [t[-1] - 1e-9], decks.GAIN_PERIOD)


def test_charge_gain_known_answer(tmp_path):
    # up alone fills a late fb and down alone an early one, so the slope over
    # symmetric skews is the mean of the two currents, and the intercept is
    # their difference over the reset pulse
    folder = write_charge_run(tmp_path / "run", decks.GAIN_SKEWS)
    gain, offset = bench.charge_gain(decks.GAIN_SKEWS, bench.read_charges(folder))
    assert gain == pytest.approx(175e-6, rel=5e-3)
    assert offset == pytest.approx(10e-6 * 737e-12, rel=0.02)


def test_charge_gain_in_both_orders():
    skews = np.array([-20e-12, 0.0, 20e-12])
    charges = 150e-6 * skews - 2e-15
    forward = bench.charge_gain(skews, charges)
    backward = bench.charge_gain(skews[::-1], charges[::-1])
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(150e-6)


def test_charge_falling_with_skew_fails():
    skews = np.array([-20e-12, 0.0, 20e-12])
    with pytest.raises(bench.BenchError, match="falls"):
        bench.charge_gain(skews, -150e-6 * skews)


def test_charge_gain_needs_two_skews():
    with pytest.raises(bench.BenchError, match="two skews"):
        bench.charge_gain([10e-12, 10e-12], [1e-15, 2e-15])
    with pytest.raises(bench.BenchError, match="not finite"):
        bench.charge_gain([0.0, 10e-12], [1e-15, np.nan])


def test_missing_or_garbled_charge_run_fails(tmp_path):
    folder = write_charge_run(tmp_path / "run", decks.GAIN_SKEWS)
    (folder / "charge_2.txt").unlink()
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_charges(folder)
    write(folder / "charge_2.txt", "time i(vhold) v(up) v(dn)\n0 1e-6 0\n1e-9 1e-6 0\n")
    with pytest.raises(bench.BenchError, match="expected 4 columns"):
        bench.read_charges(folder)
    write(folder / "charge_2.txt", "time i(vhold) v(up) v(dn)\n0 1e-6 0 0\n1e-9 1e-6 0 0\n")
    with pytest.raises(bench.BenchError, match="outside"):
        bench.read_charges(folder)


def test_charge_deck_covers_its_windows():
    lines = decks.pump_charge("header.spice", "cells.spice", 1.2, 3, 0.55)
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == len(decks.GAIN_SKEWS)
    stop = float(runs[0].split()[2])
    assert stop >= decks.gain_windows()[-1] + decks.GAIN_PERIOD - 1e-15
    delays = [float(line.split("= [")[1].split()[2]) for line in lines if "@vfb_src" in line]
    assert np.diff(delays) == pytest.approx(np.diff(decks.GAIN_SKEWS))
    assert "vicp0 icp0 0 1.2" in lines and "vicp2 icp2 0 0" in lines


def test_edge_slope_of_a_sine():
    t = np.linspace(0, 20e-9, 20001)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 250e6 * t)
    slope = bench.edge_slope(t, value, 0.6)
    assert slope == pytest.approx(2 * np.pi * 250e6 * 0.5, rel=1e-3)


def test_edge_slope_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(bench.BenchError):
        bench.edge_slope(t, np.zeros(100), 0.6)


def test_channel_inl_removes_the_line():
    codes = np.arange(0, 1024, 32)
    delays = 300e-12 + 0.48e-12 * codes + 1e-12 * np.sin(2 * np.pi * codes / 600)
    lsb, used, inl = bench.channel_inl(codes, delays, 14.0)
    assert used[-1] <= 4e-9 / 0.48e-12 / 14 + 32
    assert abs(np.mean(inl)) < 1e-15
    assert lsb == pytest.approx(0.48e-12, rel=0.02)


def test_missing_cold_start_is_reported(capsys, monkeypatch):
    import builtins
    real_import = builtins.__import__

    def refuse(name, *args, **kwargs):
        if name == "alloq.model.timeloop":
            raise ImportError("no module named alloq.model.timeloop")
        return real_import(name, *args, **kwargs)

    monkeypatch.setattr(builtins, "__import__", refuse)
    assert bench.cold_start_figures(LoopParams()) is None
    assert "not measured" in capsys.readouterr().err


def test_kick_times_step_through_the_period():
    times = bench.kick_times(7e9)
    period = 1 / 7e9
    phases = (times - times[0]) / period % 1.0
    assert np.allclose(np.sort(phases), np.arange(bench.KICKS) / bench.KICKS, atol=1e-9)
    assert math.isclose(np.min(np.diff(times)), (bench.KICK_SPACING + 1 / bench.KICKS) * period)


def test_cold_start_figures_for_every_channel():
    results = bench.cold_start_figures(LoopParams())
    assert set(results) == {(p, seed) for p in bench.COLD_START_CHANNELS
                            for seed in bench.COLD_START_SEEDS}
    for result in results.values():
        assert result["locked"]
        assert 0 < result["lock_time_us"] < 60


# -----------------------------------------------------------------------------
# Bank table and channel tuning
# -----------------------------------------------------------------------------

def secant_table(top=7.43e9, step=55e6, kvco=280e6):
    """Bank at the bench's secant points, code 0 highest."""
    codes = np.arange(16)[:, None]
    return top - codes * step + kvco * (np.array(bench.SECANT)[None, :] - 0.57)


@pytest.mark.parametrize("p, code", [(14.3, 5), (14.0, 8), (13.7, 10)])
def test_landing_code_is_the_logic_search_on_the_table(p, code):
    # 7.15 GHz lies 8 MHz from code 5 of the vco bench at tt, 6.85 GHz a
    # count from both 10 and 11, where the search keeps the code it kept
    vtunes, table = read_vco_table(bench.Path(__file__).parent / "cases" / "vco_tuning_tt.txt")
    assert bench.landing_code(vtunes, table, p) == code


def test_landing_code_moves_the_right_way():
    # a bank 110 MHz higher everywhere lands two codes higher
    low = bench.landing_code(bench.SECANT, secant_table(), 14.3)
    high = bench.landing_code(bench.SECANT, secant_table(top=7.54e9), 14.3)
    assert low == 5
    assert high == low + 2


class FakeOscillator:
    """oscillator_frequency on a table, logging the runs by name."""

    def __init__(self, table, fit_offset=0.0):
        self.table = table
        self.fit_offset = fit_offset
        self.names = []

    def __call__(self, runner, name, band, vtune):
        self.names.append(name)
        row = self.table[band]
        slope = (row[1] - row[0]) / (bench.SECANT[1] - bench.SECANT[0])
        offset = self.fit_offset if name.endswith("_fit") else 0.0
        return row[0] + slope * (vtune - bench.SECANT[0]) + offset


def test_channel_tuning_takes_the_secant_from_the_table(monkeypatch):
    table = secant_table()
    fake = FakeOscillator(table, fit_offset=2.8e6)
    monkeypatch.setattr(bench, "oscillator_frequency", fake)
    vtunes, swept = bench.bank_table(None)
    assert np.allclose(swept, table)
    assert len(fake.names) == 32
    result = bench.channel_tuning(None, 14.3, vtunes, swept)
    assert fake.names[-1] == f"kvco_14.3_b{result['band']}_fit" and len(fake.names) == 33
    target = 7.15e9
    assert result["band"] == 5
    expected_vtune = 0.57 + (target - (7.43e9 - 5 * 55e6)) / 280e6
    assert result["vtune"] == pytest.approx(expected_vtune)
    # the fit run reads 2.8 MHz above the secant, 10 mV from the nearer point
    near = min(bench.SECANT, key=lambda vtune: abs(vtune - expected_vtune))
    assert result["kvco"] == pytest.approx(280e6 + 2.8e6 / (expected_vtune - near))


def test_bank_sweep_rising_with_code_fails(monkeypatch):
    monkeypatch.setattr(bench, "oscillator_frequency", FakeOscillator(secant_table()[::-1]))
    with pytest.raises(bench.BenchError, match="fall as bank bits"):
        bench.bank_table(None)


def test_channel_outside_the_window_fails(monkeypatch):
    # a bank with 200 MHz steps leaves 7.15 GHz outside the fine range
    table = secant_table(top=8.1e9, step=200e6, kvco=100e6)
    monkeypatch.setattr(bench, "oscillator_frequency", FakeOscillator(table))
    with pytest.raises(bench.BenchError, match="outside the window"):
        bench.channel_tuning(None, 14.3, bench.SECANT, table)


def test_plot_table_checks(tmp_path):
    from alloq.model import plot
    good = write(tmp_path / "good.txt", "# frequency_hz total pump\n1e3 1e-8 1e-9\n1e4 1e-9 1e-10\n")
    f, curves = plot.load(good)
    assert list(curves) == ["total", "pump"]
    with pytest.raises(ValueError, match="header"):
        plot.load(write(tmp_path / "bare.txt", "1e3 1e-8 1e-9\n1e4 1e-9 1e-10\n"))
    with pytest.raises(ValueError, match="columns"):
        plot.load(write(tmp_path / "short.txt", "# frequency_hz total pump\n1e3 1e-8\n1e4 1e-9\n"))
    with pytest.raises(ValueError, match="cannot read"):
        plot.load(tmp_path / "missing.txt")


# -----------------------------------------------------------------------------
# Gain as the calibration models it
# -----------------------------------------------------------------------------

def test_fitted_gain_ignores_a_bow_and_follows_the_slope():
    # A sag of 5 ps over the codes of P = 14 leaves the gain at T / LSB, and a
    # slope 1 % steeper gives a gain 1 % lower. A line-only fit of the sag at
    # its one end would not.
    lsb = 0.475e-12
    loop = LoopParams(dtc_lsb=lsb)
    top = int(loop.t_ref / lsb / 14.0)
    x = np.arange(1024) / top
    sag = -5e-12 * np.clip(4 * x * (1 - x), 0, None)
    assert bench.fitted_gain(loop.with_values(dtc_inl=sag), 14.0) == pytest.approx(
        loop.t_ref / lsb, rel=1e-6)
    steeper = 0.01 * lsb * np.arange(1024)
    assert bench.fitted_gain(loop.with_values(dtc_inl=steeper), 14.0) == pytest.approx(
        loop.t_ref / lsb / 1.01, rel=2e-3)


def test_fitted_gain_rejects_a_dtc_too_short():
    loop = LoopParams(dtc_lsb=0.1e-12)
    with pytest.raises(bench.BenchError):
        bench.fitted_gain(loop, 14.0)
    falling = LoopParams(dtc_lsb=0.475e-12, dtc_inl=-0.6e-12 * np.arange(1024))
    with pytest.raises(bench.BenchError):
        bench.fitted_gain(falling, 14.0)
