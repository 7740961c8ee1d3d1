# -----------------------------------------------------------------------------
# measure.py    Edge, phase, frequency and power measurements
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    """Raised when a waveform or a list of figures cannot be measured."""


# -----------------------------------------------------------------------------
# Runs under signoff
# -----------------------------------------------------------------------------

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD")


def signoff_environment(names=SIGNOFF_NAMES, error=MeasureError):
    """The variables that signoff sets for a bench, or error naming those
    that are unset."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise error("not run under signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def run_post(name, report):
    """Exit status of a post script: 1, with the message, where report
    raises a MeasureError."""
    try:
        report()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points and value {value.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    return time, value


def load_wrdata(path, columns):
    """Read an ngspice wrdata file (time and value pairs) into a time vector
    and one vector for each named column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(
            f"{path}: expected {2 * len(columns)} columns of data, "
            f"found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time must not decrease")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(columns)}


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _series(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, edge="rise"):
    """Mean frequency from the edges after start: edge count over the span."""
    edges = crossings(time, value, level, edge)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_frequency(time, value, level, start, stop, edge="rise"):
    """Mean frequency from the edges that fall inside [start, stop]."""
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    edges = crossings(time, value, level, edge)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} edges between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def tone_amplitude(time, value, frequency, start, stop, points_per_period=32, harmonics=4):
    """Amplitude of the sine at one frequency in [start, stop]. The window is
    cut to an even number of periods and resampled evenly. An offset, a
    straight trend and the first harmonics are fitted together by least
    squares, because over a few periods a trend taken off first would also
    take part of the tone (a ramp is not orthogonal to a sine)."""
    time, value = _series(time, value)
    if frequency <= 0 or not math.isfinite(frequency):
        raise MeasureError(f"frequency must be positive, not {frequency}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    periods = 2 * math.floor((stop - start) * frequency / 2)
    if periods < 2:
        raise MeasureError("the window holds fewer than two periods")
    samples = periods * points_per_period
    grid = start + np.arange(samples) / (points_per_period * frequency)
    wave = np.interp(grid, time, value)
    span = grid - start
    phase = 2 * math.pi * frequency * span
    basis = [np.ones_like(span), span / span[-1]]
    for harmonic in range(1, harmonics + 1):
        basis += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), wave, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


def period_jitter(edges):
    """Peak-to-peak spread of the periods between successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("period spread needs at least three edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be finite and rising in time")
    periods = np.diff(edges)
    return float(periods.max() - periods.min())


# -----------------------------------------------------------------------------
# Phase error at the detector
# -----------------------------------------------------------------------------

def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge time less reference edge time, one value for each
    reference edge that has a feedback edge within half a period. A positive
    error means that the feedback edge lags."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if period <= 0 or not math.isfinite(period):
        raise MeasureError(f"period must be positive, not {period}")
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not finite")
    times = []
    errors = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return np.array(times), np.array(errors)


def grid_drift(edges, period):
    """Peak-to-peak departure of edge times from a grid of the given period
    with a free start, so a source that runs at exactly that period gives
    zero and one whose period settles gives the settling's total drift."""
    edges = np.asarray(edges, dtype=float)
    if period <= 0 or not math.isfinite(period):
        raise MeasureError(f"period must be positive, not {period}")
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("grid drift needs at least two edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be finite and rising in time")
    counts = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(counts) != 1):
        raise MeasureError("edges are not one period apart; an edge is missing or extra")
    departure = edges - edges[0] - counts * period
    return float(departure.max() - departure.min())


def unpaired_edges(reference_edges, feedback_edges, window):
    """Number of edges of either input with no edge of the other within
    window. The detector answers such an edge with a pump pulse that lasts
    until the other input's next edge."""
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if window <= 0 or not math.isfinite(window):
        raise MeasureError(f"window must be positive, not {window}")
    if reference.ndim != 1 or feedback.ndim != 1:
        raise MeasureError("edge lists must be one-dimensional")
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasureError("an edge time is not finite")

    def alone(edges, others):
        gaps = np.abs(edges[:, None] - others[None, :]).min(axis=1)
        return int(np.count_nonzero(gaps >= window))

    return alone(reference, feedback) + alone(feedback, reference)


def largest_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(values[np.argmax(np.abs(values))])


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------

def average_power(time, supply_current, supply_voltage, start=None, stop=None):
    """Mean power drawn from a supply over [start, stop]. The current is that
    of the ngspice voltage source, which is negative when the source delivers
    power, so the sign is turned here."""
    time, current = _series(time, supply_current)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    keep = (time >= start) & (time <= stop)
    span_time = time[keep]
    span_current = current[keep]
    if span_time.size < 2:
        raise MeasureError("too few points in the power window")
    charge = np.trapezoid(span_current, span_time)
    return -supply_voltage * charge / (span_time[-1] - span_time[0])


# -----------------------------------------------------------------------------
# Oscillator bands
# -----------------------------------------------------------------------------

def band_overlaps(bands):
    """Overlap of adjacent bank codes in Hz. bands holds (lowest, highest)
    frequency for each code, in code order. Each pair of neighbouring codes
    gives the lower of their highest frequencies less the higher of their
    lowest ones, so a code out of its place shows as a gap. A negative value
    is a gap."""
    if len(bands) < 2:
        raise MeasureError("overlap needs at least two bands")
    pairs = []
    for band in bands:
        if len(band) != 2:
            raise MeasureError(f"a band is a (low, high) pair, not {band!r}")
        low, high = float(band[0]), float(band[1])
        if not (math.isfinite(low) and math.isfinite(high)) or low > high:
            raise MeasureError(f"band {band!r} is not a (low, high) pair")
        pairs.append((low, high))
    return np.array([min(pairs[k][1], pairs[k + 1][1]) - max(pairs[k][0], pairs[k + 1][0])
                     for k in range(len(pairs) - 1)])


def tuning_gain(vtune, freq):
    """Least-squares slope of frequency against tuning voltage."""
    vtune = np.asarray(vtune, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vtune.size != freq.size or vtune.size < 2:
        raise MeasureError("tuning gain needs two or more matching points")
    if not (np.all(np.isfinite(vtune)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning point is not finite")
    if np.ptp(vtune) == 0:
        raise MeasureError("tuning voltages are all equal")
    return float(np.polyfit(vtune, freq, 1)[0])
