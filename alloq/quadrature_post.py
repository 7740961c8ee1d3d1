# -----------------------------------------------------------------------------
# quadrature_post.py    Lane quadrature error and duty from the bench
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

from alloq.measure import MeasureError, crossings, load_wrdata, run_post, signoff_environment

LANES = 4
COLUMNS = [f"lane{lane}_{phase}" for lane in range(LANES) for phase in ("i", "q")]
RUN_FILE = "quadrature.txt"

# Input frequency and read window of each step of the run (Hz, s). The first
# window leaves 7 ns from the operating point, the others 1.5 ns from their
# step, and each ends at the next step.
INPUTS = (("mid",  7.0e9,  7.0e-9, 11.0e-9),
          ("low",  6.85e9, 12.5e-9, 16.5e-9),
          ("high", 7.15e9, 18.0e-9, 22.0e-9))

START = 7e-9
MIN_CYCLES = 8
PERIOD_TOLERANCE = 0.005

# Q lags I by a quarter period, because the slave latch follows the master
# half an input period later.
SPACING_DEG = 90.0


# -----------------------------------------------------------------------------
# Edges of one differential output
# -----------------------------------------------------------------------------

def edges(time, value, start):
    """Rising and falling zero crossings after start, trimmed so that the
    list begins with a rising edge and holds as many falls as rises."""
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    rises = rises[rises >= start]
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    count = min(rises.size, falls.size)
    if count < MIN_CYCLES + 1:
        raise MeasureError(f"only {count} whole cycles after {start:g} s")
    return rises[:count], falls[:count]


def period(rises, expected):
    """Mean period from the rising edges, which must be within the tolerance
    of the expected period."""
    value = (rises[-1] - rises[0]) / (rises.size - 1)
    if abs(value / expected - 1) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"period {value:.4e} s is not the expected {expected:.4e} s")
    return value


# -----------------------------------------------------------------------------
# Duty and spacing
# -----------------------------------------------------------------------------

def duty_pct(time, value, expected_period, start=START):
    """Mean time above zero over the cycles after start, in percent."""
    rises, falls = edges(time, value, start)
    span = period(rises, expected_period)
    high = falls[:-1] - rises[:-1]
    if np.any(high <= 0) or np.any(falls[:-1] >= rises[1:]):
        raise MeasureError("rising and falling edges do not alternate")
    return float(100 * np.mean(high) / span)


def _mean_delay(from_edges, to_edges, span):
    """Mean delay from each edge of one list to the next edge of the other.
    Edges before the first of the other list are left out, since the lists
    need not start in the same period."""
    following = np.searchsorted(to_edges, from_edges, side="right")
    keep = (following < to_edges.size) & (from_edges >= to_edges[0])
    delay = to_edges[following[keep]] - from_edges[keep]
    if delay.size < MIN_CYCLES or np.any(delay >= span):
        raise MeasureError("the edges of I and Q do not alternate once a period")
    return float(np.mean(delay))


def _lane_edges(time, i_value, q_value, expected_period, start):
    i_rises, i_falls = edges(time, i_value, start)
    q_rises, q_falls = edges(time, q_value, start)
    span = period(i_rises, expected_period)
    period(q_rises, expected_period)
    return i_rises, i_falls, q_rises, q_falls, span


def spacing_deg(time, i_value, q_value, expected_period, start=START):
    """Mean delay from each I edge to the next Q edge of the same sense, in
    degrees of the output period. Rising and falling edges are averaged, so
    the figure is the spacing of the pulse centres and a duty error does not
    enter it."""
    i_rises, i_falls, q_rises, q_falls, span = _lane_edges(
        time, i_value, q_value, expected_period, start)
    delay = (_mean_delay(i_rises, q_rises, span) + _mean_delay(i_falls, q_falls, span)) / 2
    return 360 * delay / span


def edge_spacings_deg(time, i_value, q_value, expected_period, start=START):
    """Spacings of the four lane edges in turn (I rise, Q rise, I fall,
    Q fall), in degrees. Duty and quadrature errors both enter them."""
    i_rises, i_falls, q_rises, q_falls, span = _lane_edges(
        time, i_value, q_value, expected_period, start)
    pairs = ((i_rises, q_rises), (q_rises, i_falls), (i_falls, q_falls), (q_falls, i_rises))
    return [360 * _mean_delay(first, second, span) / span for first, second in pairs]


# -----------------------------------------------------------------------------
# Worst picks
# -----------------------------------------------------------------------------

def _finite(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return values


def worst_quadrature_error(spacings):
    """Largest distance of an I to Q spacing from a quarter period."""
    return float(np.max(np.abs(_finite(spacings) - SPACING_DEG)))


def worst_duty(duties):
    """The duty furthest from 50 %, as measured, so that one figure holds
    both bounds."""
    duties = _finite(duties)
    return float(duties[np.argmax(np.abs(duties - 50))])


# -----------------------------------------------------------------------------
# One run of the deck
# -----------------------------------------------------------------------------

def measure_input(path, clock_hz, start=START, stop=None):
    """Spacing of every lane, duty of every lane phase and the spacings of
    successive lane edges from one file, read from start to stop."""
    time, data = load_wrdata(path, COLUMNS)
    if stop is not None:
        keep = time <= stop
        time = time[keep]
        data = {name: value[keep] for name, value in data.items()}
    expected = 2 / clock_hz
    spacings = []
    duties = []
    edge_spacings = []
    for lane in range(LANES):
        i_value = data[f"lane{lane}_i"]
        q_value = data[f"lane{lane}_q"]
        spacings.append(spacing_deg(time, i_value, q_value, expected, start))
        duties.append(duty_pct(time, i_value, expected, start))
        duties.append(duty_pct(time, q_value, expected, start))
        edge_spacings += edge_spacings_deg(time, i_value, q_value, expected, start)
    return spacings, duties, edge_spacings


def main():
    folder = signoff_environment(("SIGNOFF_DIR",))["SIGNOFF_DIR"]
    figures = []
    all_spacings = []
    all_duties = []
    all_edges = []
    path = os.path.join(folder, RUN_FILE)
    if not os.path.isfile(path):
        raise MeasureError(f"missing run file {path}")
    for label, clock, start, stop in INPUTS:
        spacings, duties, edge_spacings = measure_input(path, clock, start, stop)
        all_spacings += spacings
        all_duties += duties
        all_edges += edge_spacings
        figures.append((f"quad_error_{label}_deg", worst_quadrature_error(spacings)))
        figures.append((f"duty_{label}_pct", worst_duty(duties)))

    figures.append(("quad_error_deg", worst_quadrature_error(all_spacings)))
    figures.append(("duty_pct", worst_duty(all_duties)))
    figures.append(("edge_error_deg", worst_quadrature_error(all_edges)))
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    sys.exit(run_post("quadrature_post", main))
