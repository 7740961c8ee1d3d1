# -----------------------------------------------------------------------------
# test_quadrature_post.py    Known-answer and bad-input cases for the lanes
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alloq import quadrature_post
from alloq.measure import MeasureError
from alloq.quadrature_post import (duty_pct, edge_spacings_deg, measure_input,
                                   spacing_deg, worst_duty, worst_quadrature_error)

ROOT = Path(__file__).resolve().parents[1]

CLOCK  = 7.0e9
PERIOD = 2 / CLOCK
STEP   = 0.5e-12
STOP   = 11e-9
SWING  = 0.4


# -----------------------------------------------------------------------------
# Synthetic lane outputs
# -----------------------------------------------------------------------------

def lane_wave(time, centre, duty=0.5, period=PERIOD):
    """Differential CML-like clock whose high pulses are centred on
    centre + k period and last duty periods. The crossings are exact up to
    the linear interpolation between samples."""
    phase = 2 * math.pi * (time - centre) / period
    return SWING * np.tanh(4 * (np.cos(phase) - math.cos(math.pi * duty)))


def lane_pair(spacing=90.0, i_duty=0.5, q_duty=0.5, period=PERIOD, stop=STOP):
    time = np.arange(0, stop, STEP)
    centre = 0.1e-9
    i_value = lane_wave(time, centre, i_duty, period)
    q_value = lane_wave(time, centre + spacing / 360 * period, q_duty, period)
    return time, i_value, q_value


def write_run(path, lanes):
    columns = []
    for time, i_value, q_value in lanes:
        columns += [time, i_value, time, q_value]
    np.savetxt(path, np.column_stack(columns), fmt="%.15e")


def write_folder(folder, spacings, duties=None):
    """The run file with each input frequency in its own window, lane k with
    spacings[k] and I duty duties[k] in every window."""
    duties = duties or [0.5] * len(spacings)
    stop = quadrature_post.INPUTS[-1][3]
    lanes = []
    for spacing, duty in zip(spacings, duties):
        time = None
        i_value = q_value = 0
        for _, clock, start, _ in quadrature_post.INPUTS:
            time, i_step, q_step = lane_pair(spacing, duty, 0.5, 2 / clock, stop)
            late = time >= start - 1e-9
            i_value = np.where(late, i_step, i_value)
            q_value = np.where(late, q_step, q_value)
        lanes.append((time, i_value, q_value))
    write_run(folder / quadrature_post.RUN_FILE, lanes)


# -----------------------------------------------------------------------------
# Spacing and duty, known answers
# -----------------------------------------------------------------------------

def test_spacing_known_answer():
    time, i_value, q_value = lane_pair(spacing=92.0)
    assert spacing_deg(time, i_value, q_value, PERIOD) == pytest.approx(92.0, abs=0.01)


def test_spacing_error_is_not_doubled_or_halved():
    time, i_value, q_value = lane_pair(spacing=88.0)
    error = worst_quadrature_error([spacing_deg(time, i_value, q_value, PERIOD)])
    assert error == pytest.approx(2.0, abs=0.01)


def test_swapped_i_and_q_reads_half_a_period_off():
    time, i_value, q_value = lane_pair(spacing=90.0)
    swapped = spacing_deg(time, q_value, i_value, PERIOD)
    assert swapped == pytest.approx(270.0, abs=0.01)
    assert worst_quadrature_error([swapped]) == pytest.approx(180.0, abs=0.01)


def test_spacing_ignores_duty_error():
    time, i_value, q_value = lane_pair(spacing=90.0, i_duty=0.52, q_duty=0.49)
    assert spacing_deg(time, i_value, q_value, PERIOD) == pytest.approx(90.0, abs=0.01)


def test_edge_spacings_hold_duty_and_spacing():
    time, i_value, q_value = lane_pair(spacing=91.0, i_duty=0.52, q_duty=0.5)
    spacings = edge_spacings_deg(time, i_value, q_value, PERIOD)
    assert spacings == pytest.approx([94.6, 92.6, 87.4, 85.4], abs=0.01)
    assert sum(spacings) == pytest.approx(360.0, abs=0.01)


@pytest.mark.parametrize("spacing", [89.0, 91.0])
@pytest.mark.parametrize("start", [7.00e-9, 7.05e-9, 7.10e-9, 7.15e-9, 7.20e-9, 7.25e-9])
def test_spacing_for_any_start(spacing, start):
    time, i_value, q_value = lane_pair(spacing=spacing, i_duty=0.51)
    assert spacing_deg(time, i_value, q_value, PERIOD, start) == pytest.approx(spacing, abs=0.01)
    assert sum(edge_spacings_deg(time, i_value, q_value, PERIOD, start)) == pytest.approx(360, abs=0.01)


def test_duty_known_answer():
    time, i_value, _ = lane_pair(i_duty=0.47)
    assert duty_pct(time, i_value, PERIOD) == pytest.approx(47.0, abs=0.01)
    assert duty_pct(time, -i_value, PERIOD) == pytest.approx(53.0, abs=0.01)


def test_measure_input_reads_every_lane(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [lane_pair(90.0), lane_pair(91.0), lane_pair(89.5, 0.51),
                     lane_pair(90.0, 0.5, 0.485)])
    spacings, duties, edges = measure_input(path, CLOCK)
    assert spacings == pytest.approx([90.0, 91.0, 89.5, 90.0], abs=0.01)
    assert duties == pytest.approx([50, 50, 50, 50, 51, 50, 50, 48.5], abs=0.01)
    assert len(edges) == 16
    assert edges[4:8] == pytest.approx([91.0, 89.0, 91.0, 89.0], abs=0.01)


# -----------------------------------------------------------------------------
# Worst picks, both orders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("spacings", [[90.5, 88.5], [88.5, 90.5]])
def test_worst_quadrature_error_either_order(spacings):
    assert worst_quadrature_error(spacings) == pytest.approx(1.5)


@pytest.mark.parametrize("spacings", [[89.0, 92.0], [92.0, 89.0]])
def test_worst_quadrature_error_above_and_below(spacings):
    assert worst_quadrature_error(spacings) == pytest.approx(2.0)


@pytest.mark.parametrize("duties", [[51.0, 48.5], [48.5, 51.0]])
def test_worst_duty_low_side(duties):
    assert worst_duty(duties) == pytest.approx(48.5)


@pytest.mark.parametrize("duties", [[49.0, 52.5], [52.5, 49.0]])
def test_worst_duty_high_side(duties):
    assert worst_duty(duties) == pytest.approx(52.5)


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("pick", [worst_quadrature_error, worst_duty])
def test_worst_pick_rejects_empty_and_nan(pick):
    with pytest.raises(MeasureError):
        pick([])
    with pytest.raises(MeasureError):
        pick([90.0, float("nan")])


def test_flat_output_fails():
    time = np.arange(0, STOP, STEP)
    flat = np.full_like(time, 0.1)
    with pytest.raises(MeasureError):
        duty_pct(time, flat, PERIOD)
    with pytest.raises(MeasureError):
        spacing_deg(time, flat, flat, PERIOD)


def test_wrong_division_fails():
    time, i_value, q_value = lane_pair(period=2 * PERIOD)
    with pytest.raises(MeasureError):
        spacing_deg(time, i_value, q_value, PERIOD)
    with pytest.raises(MeasureError):
        duty_pct(time, i_value, PERIOD)


def test_nan_in_wave_fails():
    time, i_value, q_value = lane_pair()
    i_value[2000] = float("nan")
    with pytest.raises(MeasureError):
        spacing_deg(time, i_value, q_value, PERIOD)


def test_run_that_stops_early_fails():
    time, i_value, q_value = lane_pair()
    keep = time < 8e-9
    with pytest.raises(MeasureError):
        spacing_deg(time[keep], i_value[keep], q_value[keep], PERIOD)


def test_short_column_count_fails(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, [lane_pair()] * 3)
    with pytest.raises(MeasureError):
        measure_input(path, CLOCK)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0.0 0.1 0.0\nnot a number\n")
    with pytest.raises(MeasureError):
        measure_input(path, CLOCK)


# -----------------------------------------------------------------------------
# Post script as signoff runs it
# -----------------------------------------------------------------------------

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "alloq.quadrature_post"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_post_prints_worst_lane(tmp_path):
    write_folder(tmp_path, [90.0, 91.2, 89.4, 90.3], [0.5, 0.5, 0.487, 0.51])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["quad_error_deg"] == pytest.approx(1.2, abs=0.01)
    assert values["duty_pct"] == pytest.approx(48.7, abs=0.01)
    assert values["quad_error_high_deg"] == pytest.approx(1.2, abs=0.01)


def test_post_fails_on_missing_run(tmp_path):
    write_folder(tmp_path, [90.0] * 4)
    os.remove(tmp_path / quadrature_post.RUN_FILE)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "quad_error_deg" not in result.stdout


def test_post_fails_without_folder(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "alloq.quadrature_post"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
