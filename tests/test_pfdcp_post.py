# -----------------------------------------------------------------------------
# test_pfdcp_post.py    Reference spur from the vtune ripple
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alloq import pfdcp_post
from alloq.measure import MeasureError


def write_lock(path, ripple_v, second_v=0.0, ramp_v_per_s=0.0):
    time = np.linspace(0, 36e-9, 7201)
    vtune = (0.57 + ramp_v_per_s * time
             + ripple_v * np.sin(2 * np.pi * 250e6 * time + 0.3)
             + second_v * np.sin(2 * np.pi * 500e6 * time))
    ref = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 250e6 * time))
    columns = [vtune, ref, ref, vtune]
    data = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, data)


def figures_of(tmp_path, **wave):
    path = tmp_path / pfdcp_post.DATA_FILE
    write_lock(path, **wave)
    time, waves = pfdcp_post.load_wrdata(path, pfdcp_post.COLUMNS)
    return pfdcp_post.lock_figures(time, waves)


def test_spur_known_answer():
    # 1 mV at 250 MHz with 350 MHz/V: beta = 1.4e-3, sideband 7e-4
    assert pfdcp_post.reference_spur_dbc(1e-3) == pytest.approx(20 * math.log10(7e-4), abs=1e-9)
    assert pfdcp_post.reference_spur_dbc(1e-3) == pytest.approx(-63.098, abs=1e-3)


def test_double_ripple_is_six_db_more(tmp_path):
    low = figures_of(tmp_path, ripple_v=1e-3)
    high = figures_of(tmp_path, ripple_v=2e-3)
    assert low["ripple_mv"] == pytest.approx(1.0, rel=2e-3)
    assert high["ref_spur_dbc"] - low["ref_spur_dbc"] == pytest.approx(6.02, abs=0.02)


def test_second_harmonic_and_drift_are_not_the_spur(tmp_path):
    figures = figures_of(tmp_path, ripple_v=1e-3, second_v=5e-3, ramp_v_per_s=2e5)
    assert figures["ripple_mv"] == pytest.approx(1.0, rel=1e-2)


def test_no_ripple_fails():
    with pytest.raises(MeasureError):
        pfdcp_post.reference_spur_dbc(0.0)
    with pytest.raises(MeasureError):
        pfdcp_post.reference_spur_dbc(float("nan"))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfdcp_post.main() == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / pfdcp_post.DATA_FILE).write_text("0 0.5 0 1\nnot numbers\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pfdcp_post.main() == 1


def test_short_run_fails(tmp_path):
    path = tmp_path / pfdcp_post.DATA_FILE
    write_lock(path, ripple_v=1e-3)
    time, waves = pfdcp_post.load_wrdata(path, pfdcp_post.COLUMNS)
    keep = time < 15e-9
    with pytest.raises(MeasureError):
        pfdcp_post.lock_figures(time[keep], {k: v[keep] for k, v in waves.items()})
