# -----------------------------------------------------------------------------
# test_loop.py    Loop bench measurements and presets
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alloq import loop, loopdeck
from alloq.measure import MeasureError

T_REF = 4e-9
VDD = 1.2


def write_loop_table(folder, errors, start=2e-9, points=40):
    """A loop.txt with square ref and fb waves, fb shifted by errors[k] at
    reference edge k."""
    time_axis = []
    ref = []
    fb = []
    for k, error in enumerate(errors):
        edge = start + k * T_REF
        for t in np.linspace(edge - T_REF / 2, edge + T_REF / 2, points, endpoint=False):
            time_axis.append(t)
            ref.append(VDD if t >= edge and t < edge + T_REF / 4 else 0.0)
            fb.append(VDD if t >= edge + error and t < edge + error + T_REF / 4 else 0.0)
    rows = np.column_stack([time_axis, ref, fb, np.full(len(time_axis), 0.5),
                            np.full(len(time_axis), -0.04)])
    header = "time v(xalloq.ref) v(xalloq.fb) v(vtune) i(vsupply)"
    np.savetxt(folder / "loop.txt", rows, header=header, comments="")


# -----------------------------------------------------------------------------
# Phase error sequence and lock error
# -----------------------------------------------------------------------------

def test_phase_error_sign_and_size(tmp_path):
    errors = [50e-12, -20e-12, 10e-12]
    write_loop_table(tmp_path, errors, points=4000)
    _, measured = loopdeck.phase_error_sequence(tmp_path, VDD)
    assert measured == pytest.approx(errors, abs=1.5e-12)


@pytest.mark.parametrize("worst", [-30e-12, 30e-12])
def test_lock_error_takes_the_last_cycles(tmp_path, worst):
    # a large early error must not count, the worst held one must
    errors = [200e-12] + [2e-12] * 10 + [worst] + [-5e-12] * 19
    write_loop_table(tmp_path, errors, points=4000)
    assert loopdeck.lock_error(tmp_path, last=20, vdd=VDD) == pytest.approx(30e-12, abs=1.5e-12)


@pytest.mark.parametrize("order", [[-12e-12, 8e-12], [8e-12, -12e-12]])
def test_lock_error_worst_in_both_orders(tmp_path, order):
    errors = [0.0] * 20 + order + [1e-12] * 18
    write_loop_table(tmp_path, errors, points=4000)
    assert loopdeck.lock_error(tmp_path, last=20, vdd=VDD) == pytest.approx(12e-12, abs=1.5e-12)


def test_lock_error_needs_enough_cycles(tmp_path):
    write_loop_table(tmp_path, [0.0] * 10, points=400)
    with pytest.raises(MeasureError):
        loopdeck.lock_error(tmp_path, last=20, vdd=VDD)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time v(xalloq.ref)\n0 1 2\nnot numbers\n")
    with pytest.raises(MeasureError):
        loopdeck.phase_error_sequence(tmp_path, VDD)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopdeck.phase_error_sequence(tmp_path, VDD)


# -----------------------------------------------------------------------------
# Presets
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("kvco, code", [(240e6, 4), (300e6, 0), (218e6, 6), (150e6, 7)])
def test_pump_code(kvco, code):
    assert loop.pump_code(kvco) == code


def test_start_conditions_name_the_loop_nodes():
    lines = loop.start_conditions("xalloq.", VDD)
    text = "\n".join(lines)
    assert "v(xalloq.phase_ip)=1.000" in text
    assert "v(xalloq.phase_in)=0.800" in text
    assert "v(xalloq.mmd_clk)=1.200" in text
    assert "v(xalloq.xpfd.qup)=0" in text
    assert all(line.startswith(".ic ") for line in lines)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(loop.LoopError):
        loop.environment()


# -----------------------------------------------------------------------------
# Preset hold
# -----------------------------------------------------------------------------

def test_release_falls_between_comparisons():
    release = loop.release_time(2.8e-9)
    assert release == pytest.approx(2.8e-9 + (loop.HOLD_CYCLES - 0.5) * T_REF)


def test_errors_after_release_only(tmp_path):
    errors = [80e-12, 60e-12, 50e-12, -10e-12, 5e-12]
    write_loop_table(tmp_path, errors, points=4000)
    # reference edges at 2, 6, 10, 14 and 18 ns; release at 8 ns
    times, measured = loop.errors_after(tmp_path, 8e-9, VDD)
    assert times == pytest.approx([10e-9, 14e-9, 18e-9], abs=1e-12)
    assert measured == pytest.approx(errors[2:], abs=1.5e-12)


# -----------------------------------------------------------------------------
# DTC codes of the channel
# -----------------------------------------------------------------------------

def test_channel_codes_known_answer():
    # P = 14.3: residues near 0, 0.1 ... 0.9 of K / P = 572 codes
    assert loop.channel_codes(8180) == (0, 57, 114, 172, 229, 286, 343, 400, 458, 515)


def test_channel_codes_scale_with_gain():
    low = loop.channel_codes(4000)
    high = loop.channel_codes(8000)
    assert len(low) == len(high) == 10
    assert all(abs(2 * a - b) <= 1 for a, b in zip(low, high))


def test_deck_without_compiled_logic_fails(tmp_path):
    header = loopdeck.write_header(tmp_path / "header.spice")
    with pytest.raises(FileNotFoundError, match="missing"):
        loopdeck.write_deck(tmp_path / "deck", header, vvp=tmp_path / "nowhere.vvp")
