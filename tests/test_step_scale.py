# -----------------------------------------------------------------------------
# test_step_scale.py    Loop-gain scale of a synthetic stored loop run
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alloq.model import bench as model_bench
from alloq.model import decks, response
from alloq.model.params import LoopParams
from alloq.model.step import scaled_sequence

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "step_scale.py"
sys.path.insert(0, str(ROOT / "scripts"))
import step_scale                                                       # noqa: E402
N = 28.6
ICP = 200e-6
KVCO = 300e6
START_ERROR = -1.5e6


def loop_params():
    return LoopParams(icp=ICP, kvco=KVCO, r1=11.5e3, c1=14e-12, c2=0.45e-12, r3=2.1e3,
                      c3=0.7e-12)


def make_run(folder, scale=1.3, model_scale=1.0, cycles=40, code=2, log=None):
    """A loop run folder whose transistor sequence is the model's at scale
    and whose stored model column is at model_scale."""
    params = loop_params()
    measured = scaled_sequence(params, N, 50e-12, cycles, scale, START_ERROR)
    modelled = scaled_sequence(params, N, 50e-12, cycles, model_scale, START_ERROR)
    lines = ["# time_ns  fb_minus_ref_ps  model_ps"]
    lines += [f"{12 + 4 * k:10.4f} {e * 1e12:10.4f} {m * 1e12:10.4f}"
              for k, (e, m) in enumerate(zip(measured, modelled))]
    (folder / "phase_error.txt").write_text("\n".join(lines) + "\n")

    if log is None:
        log = (f"lock_error_ps = 5.000\nstep_error_pct = 9.99\nkvco_mhz_per_v = {KVCO / 1e6:.1f}\n"
               f"icp_code = {code}\nstart_error_mhz = {START_ERROR / 1e6:.3f}\n"
               f"model_icp_ua = {ICP * 1e6:.1f}\n")
    (folder / "command.log").write_text(log)

    pump = folder / "model" / f"pump_current_code{code}"
    pump.mkdir(parents=True)
    time = np.linspace(0, 4e-9, 401)
    for name, current in (("up", ICP), ("down", -ICP)):
        rows = np.column_stack([time, np.full_like(time, current)])
        np.savetxt(pump / f"{name}.txt", rows, header="time i(vhold)", comments="")

    impedance = folder / "model" / "filter_ac"
    impedance.mkdir(parents=True)
    f = np.geomspace(1e4, 1e9, 101)
    z = response.impedance(f, params)
    np.savetxt(impedance / "impedance.txt", np.column_stack([f, z.real, z.imag]))
    return folder


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)],
                          capture_output=True, text=True, cwd=ROOT)


def scale_of(output):
    return float(output.split("step_gain_scale = ")[1].split()[0])


@pytest.mark.parametrize("scale", [0.7, 1.3])
def test_scale_of_a_stored_run(tmp_path, scale):
    result = run(make_run(tmp_path, scale=scale))
    assert result.returncode == 0, result.stderr
    assert scale_of(result.stdout) == pytest.approx(scale, abs=2e-3)


def test_runs_in_both_orders(tmp_path):
    (tmp_path / "slow").mkdir()
    (tmp_path / "fast").mkdir()
    slow = make_run(tmp_path / "slow", scale=0.7)
    fast = make_run(tmp_path / "fast", scale=1.3)
    for order, expected in (((slow, fast), (0.7, 1.3)), ((fast, slow), (1.3, 0.7))):
        result = run(*order)
        assert result.returncode == 0, result.stderr
        lines = result.stdout.splitlines()
        assert [scale_of(line) for line in lines] == pytest.approx(expected, abs=2e-3)


def test_model_that_differs_from_the_stored_one_fails(tmp_path):
    result = run(make_run(tmp_path, model_scale=1.1))
    assert result.returncode != 0
    assert "differs" in result.stderr


def test_missing_figure_fails(tmp_path):
    log = "icp_code = 2\nstart_error_mhz = -1.500\nmodel_icp_ua = 200.0\n"
    result = run(make_run(tmp_path, log=log))
    assert result.returncode != 0
    assert "kvco_mhz_per_v" in result.stderr


def test_garbled_figure_fails(tmp_path):
    log = "icp_code = 2\nkvco_mhz_per_v = 300.0x\nstart_error_mhz = -1.500\nmodel_icp_ua = 200.0\n"
    result = run(make_run(tmp_path, log=log))
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_garbled_phase_error_fails(tmp_path):
    folder = make_run(tmp_path)
    lines = (folder / "phase_error.txt").read_text().splitlines()
    fields = lines[3].split()
    lines[3] = f"{fields[0]} nan {fields[2]}"
    (folder / "phase_error.txt").write_text("\n".join(lines) + "\n")
    assert run(folder).returncode != 0


@pytest.mark.parametrize("name", ["model/filter_ac/impedance.txt",
                                  "model/pump_current_code2/up.txt", "phase_error.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = make_run(tmp_path)
    (folder / name).unlink()
    assert run(folder).returncode != 0


# -----------------------------------------------------------------------------
# Runs whose model takes the pump's charge gain
# -----------------------------------------------------------------------------

def gain_run(folder, code, gain, offset=-2e-15):
    """A pump gain sub-run whose charge a period is offset + gain skew."""
    pump = folder / "model" / f"pump_gain_code{code}"
    pump.mkdir(parents=True)
    stop = decks.gain_windows()[-1] + decks.GAIN_PERIOD
    time = np.linspace(0, stop, 1601)
    for index, skew in enumerate(decks.GAIN_SKEWS):
        current = np.full_like(time, (offset + gain * skew) / decks.GAIN_PERIOD)
        rows = np.column_stack([time, current, np.zeros_like(time), np.zeros_like(time)])
        np.savetxt(pump / f"charge_{index}.txt", rows, header="time i(vhold) v(up) v(dn)",
                   comments="")


def test_run_with_a_gain_sub_run_takes_the_gain(tmp_path):
    folder = make_run(tmp_path, scale=1.3)
    gain_run(folder, 2, ICP)
    (folder / "model" / "pump_current_code2" / "up.txt").unlink()
    result = run(folder)
    assert result.returncode == 0, result.stderr
    assert scale_of(result.stdout) == pytest.approx(1.3, abs=2e-3)


def test_printed_icp_that_the_sub_run_does_not_give_fails(tmp_path):
    folder = make_run(tmp_path)
    gain_run(folder, 2, 0.9 * ICP)
    result = run(folder)
    assert result.returncode != 0
    assert "model_icp_ua" in result.stderr


def write_deck_files(folder, vdd="1.14", vtune="0.541829"):
    (folder / "header.spice").write_text(f"* slow\n.temp 125\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "loop").mkdir()
    (folder / "loop" / "loop_parameters.sp").write_text(
        f".param   band_count    = 2\n.param   vtune_preset  = {vtune}\n")


@pytest.mark.parametrize("ratio", [0.8, 1.25])
def test_scale_at_a_measured_gain(tmp_path, monkeypatch, capsys, ratio):
    # the sequence depends on Icp Kvco alone, so a gain of ratio times the
    # run's Icp must give the run's scale over ratio
    (tmp_path / "slow").mkdir()
    folder = make_run(tmp_path / "slow", scale=1.3)
    write_deck_files(folder)
    calls = []

    def fake_gain(runner, code, vtune):
        calls.append((code, vtune, runner.vdd, runner.header.name))
        return ratio * ICP

    monkeypatch.setattr(model_bench, "pump_gain", fake_gain)
    step_scale.main([str(folder), "--gain-dir", str(tmp_path / "gain")])
    output = capsys.readouterr().out
    assert calls == [(2, 0.541829, 1.14, "header.spice")]
    assert float(output.split("step_gain_scale_at_gain = ")[1].split()[0]) == \
        pytest.approx(1.3 / ratio, abs=3e-3)
    assert float(output.split("gain_over_icp = ")[1].split()[0]) == pytest.approx(ratio)


@pytest.mark.parametrize("text", ["", ".param vtune_preset = 0.5x\n",
                                  ".param vtune_preset = 0.5\n.param vtune_preset = 0.6\n"])
def test_missing_or_garbled_parameter_fails(tmp_path, text):
    path = tmp_path / "loop_parameters.sp"
    path.write_text(text)
    with pytest.raises(step_scale.StoredRunError):
        step_scale.parameter(path, "vtune_preset")
    with pytest.raises(step_scale.StoredRunError, match="cannot read"):
        step_scale.parameter(tmp_path / "missing.sp", "vtune_preset")


def test_parameter_of_a_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* fast\n.temp -40\n.param vdd=1.26\n")
    assert step_scale.parameter(path, "vdd") == 1.26


def test_gain_run_missing_a_skew_fails(tmp_path):
    folder = make_run(tmp_path)
    gain_run(folder, 2, ICP)
    (folder / "model" / "pump_gain_code2" / "charge_1.txt").unlink()
    result = run(folder)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
