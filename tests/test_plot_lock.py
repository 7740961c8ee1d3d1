# -----------------------------------------------------------------------------
# test_plot_lock.py    Lock transient plot from a synthetic run folder
# -----------------------------------------------------------------------------

import os
import runpy
import struct
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_lock.py"
HEADER = "time v(xalloq.ref) v(xalloq.fb) v(vtune) i(vsupply)"


# -----------------------------------------------------------------------------
# Synthetic run folder
# -----------------------------------------------------------------------------

def make_folder(folder, cycles=40):
    # error settles from 150 ps, vtune from 0.52 V to 0.57 V
    edges = 4.0 * np.arange(1, cycles + 1)
    error = 150.0 * np.exp(-edges / 40.0) * np.cos(edges / 12.0)
    model = 150.0 * np.exp(-edges / 38.0) * np.cos(edges / 12.5)
    lines = ["# time_ns  fb_minus_ref_ps  model_ps"]
    lines += [f"{t:10.4f} {e:10.4f} {m:10.4f}" for t, e, m in zip(edges, error, model)]
    (folder / "phase_error.txt").write_text("\n".join(lines) + "\n")

    time = np.linspace(0.0, 4e-9 * (cycles + 1), 2000)
    ref = 0.6 + 0.6 * np.sin(2 * np.pi * 250e6 * time)
    fb = 0.6 + 0.6 * np.sin(2 * np.pi * 250e6 * time - 0.1)
    vtune = 0.57 - 0.05 * np.exp(-time / 40e-9)
    supply = np.full_like(time, -4e-3)
    (folder / "loop").mkdir()
    with open(folder / "loop" / "loop.txt", "w") as wrdata:
        wrdata.write(HEADER + "\n")
        np.savetxt(wrdata, np.column_stack([time, ref, fb, vtune, supply]), fmt="%.9e")
    return folder


def plot(folder, out, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plot_lock.py", str(folder), str(out)])
    runpy.run_path(str(SCRIPT), run_name="__main__")


def png_size(path):
    with open(path, "rb") as png:
        head = png.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# -----------------------------------------------------------------------------
# Plot
# -----------------------------------------------------------------------------

def test_writes_small_png(tmp_path, monkeypatch):
    folder = make_folder(tmp_path)
    out = tmp_path / "lock_transient.png"
    plot(folder, out, monkeypatch)
    assert png_size(out) == (600, 400)
    assert out.stat().st_size < 60_000


def test_exit_status(tmp_path):
    folder = make_folder(tmp_path)
    out = tmp_path / "lock.png"
    env = dict(os.environ, MPLBACKEND="Agg")
    good = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(out)],
                          env=env, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert out.is_file()

    (folder / "phase_error.txt").unlink()
    bad = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(tmp_path / "bad.png")],
                         env=env, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "plot_lock: missing" in bad.stderr
    assert not (tmp_path / "bad.png").exists()


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["phase_error.txt", "loop/loop.txt"])
def test_missing_file(tmp_path, monkeypatch, name):
    folder = make_folder(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SystemExit, match=f"missing .*{name}"):
        plot(folder, tmp_path / "out.png", monkeypatch)


@pytest.mark.parametrize("text, message", [
    ("# time_ns  fb_minus_ref_ps  model_ps\n4.0 12.5 12.0\n8.0 run stopped\n", "cannot read"),
    ("# time_ns  fb_minus_ref_ps\n4.0 12.5\n8.0 10.1\n", "two or more rows"),
    ("# time_ns  fb_minus_ref_ps  model_ps\n4.0 12.5 12.0\n", "two or more rows"),
    ("# time_ns  fb_minus_ref_ps  model_ps\n4.0 12.5 12.0\n8.0 nan 10.0\n", "not finite"),
], ids=["text", "columns", "short", "nan"])
def test_garbled_phase_error(tmp_path, monkeypatch, text, message):
    folder = make_folder(tmp_path)
    (folder / "phase_error.txt").write_text(text)
    with pytest.raises(SystemExit, match=message):
        plot(folder, tmp_path / "out.png", monkeypatch)


@pytest.mark.parametrize("text, message", [
    ("time v(xalloq.ref) v(xalloq.fb) i(vsupply)\n0 0 0 0\n1e-9 0 0 0\n", "no v\\(vtune\\)"),
    (HEADER + "\n0 0 0 0.5 0\n1e-9 0 0\n", "cannot read"),
    (HEADER + "\n0 0 0 0.5\n1e-9 0 0 0.5\n", "rows of 5 columns"),
    (HEADER + "\n1e-9 0 0 0.5 0\n0 0 0 0.5 0\n", "decreases"),
], ids=["header", "ragged", "columns", "time"])
def test_garbled_loop_file(tmp_path, monkeypatch, text, message):
    folder = make_folder(tmp_path)
    (folder / "loop" / "loop.txt").write_text(text)
    with pytest.raises(SystemExit, match=message):
        plot(folder, tmp_path / "out.png", monkeypatch)
