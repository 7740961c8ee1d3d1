# -----------------------------------------------------------------------------
# test_step_scale.py    Loop-gain scale of a synthetic stored loop run
# -----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alloq.model import response
from alloq.model.params import LoopParams
from alloq.model.step import scaled_sequence

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "step_scale.py"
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
               f"icp_code = {code}\nstart_error_mhz = {START_ERROR / 1e6:.3f}\n")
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
    log = "icp_code = 2\nstart_error_mhz = -1.500\n"
    result = run(make_run(tmp_path, log=log))
    assert result.returncode != 0
    assert "kvco_mhz_per_v" in result.stderr


def test_garbled_figure_fails(tmp_path):
    log = "icp_code = 2\nkvco_mhz_per_v = 300.0x\nstart_error_mhz = -1.500\n"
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
