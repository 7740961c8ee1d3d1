# -----------------------------------------------------------------------------
# oscillator.py    Impulse sensitivity and oscillator phase noise
# -----------------------------------------------------------------------------

import math

import numpy as np

from alloq.model.noise import interpolate
from alloq.model.response import ModelError

HARMONICS = 5


def phase_shifts(reference_edges, kicked_edges, kick_times, period):
    """Phase step of each kick in rad from the rising zero crossings of a
    plain and a kicked run. The step is the change of the kicked run's
    lag between the last crossing before the kick and the last crossing
    before the next kick (or the end)."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    count = min(reference_edges.size, kicked_edges.size)
    if count < 4 or kick_times.size < 3:
        raise ModelError("too few crossings or kicks for the sensitivity")
    reference_edges = reference_edges[:count]
    lag = kicked_edges[:count] - reference_edges
    if np.max(np.abs(lag)) > period / 4:
        raise ModelError("kicked and plain runs drifted apart by more than a quarter period")
    phase = -2 * math.pi * lag / period
    bounds = np.append(kick_times, reference_edges[-1] + 1e-15)
    steps = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        before = np.nonzero(reference_edges < start)[0]
        after = np.nonzero(reference_edges < stop)[0]
        if before.size == 0 or after.size == 0 or after[-1] <= before[-1]:
            raise ModelError(f"no crossing between the kicks at {start:g} and {stop:g} s")
        steps.append(phase[after[-1]] - phase[before[-1]])
    return np.array(steps)


def kick_phases(reference_edges, kick_times, period):
    """Phase of each kick in rad after the last rising crossing before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for when in np.asarray(kick_times, dtype=float):
        before = reference_edges[reference_edges <= when]
        if before.size == 0:
            raise ModelError(f"kick at {when:g} s comes before the first crossing")
        phases.append(2 * math.pi * ((when - before[-1]) / period % 1.0))
    return np.array(phases)


# -----------------------------------------------------------------------------
# Fourier series of the sensitivity
# -----------------------------------------------------------------------------

def fit_series(phases, values, harmonics=HARMONICS):
    """Complex coefficients c_0 .. c_H of a real periodic function,
    h(theta) = sum c_n exp(j n theta) over n = -H .. H, by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size != values.size or phases.size < 2 * harmonics + 1:
        raise ModelError(f"{phases.size} points cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    coefficients = [complex(solution[0])]
    for k in range(1, harmonics + 1):
        a, b = solution[2 * k - 1], solution[2 * k]
        coefficients.append(complex(a / 2, -b / 2))
    return np.array(coefficients)


def evaluate_series(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    value = np.full(phases.shape, coefficients[0].real)
    for k, c in enumerate(coefficients[1:], start=1):
        value = value + 2 * (c * np.exp(1j * k * phases)).real
    return value


# -----------------------------------------------------------------------------
# Phase noise
# -----------------------------------------------------------------------------

def device_phase_noise(f, sensitivity, bias_densities, white_densities):
    """Free-running phase density in rad^2/Hz from noise that the devices
    give at K bias points of the cycle. sensitivity holds h at those points
    (rad/C), bias_densities[k] the density at f (A^2/Hz), and
    white_densities[k] the density near the carrier. The white part enters
    through every harmonic of h, the low-frequency part through its
    average alone."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(sensitivity, dtype=float)
    low = np.asarray(bias_densities, dtype=float)
    white = np.asarray(white_densities, dtype=float)
    if low.shape != (h.size, f.size) or white.shape != (h.size,):
        raise ModelError("bias-point densities do not match the sensitivity points")
    white_part = np.mean(h ** 2 * white) - np.mean(h * np.sqrt(white)) ** 2
    low_part = np.mean(h[:, None] * np.sqrt(low), axis=0) ** 2
    return (white_part + low_part) / (2 * math.pi * f) ** 2


def stationary_phase_noise(f, coefficients, f_carrier, f_table, density):
    """Free-running phase density from a stationary source at the tank,
    given as a density table that reaches the highest harmonic used."""
    f = np.asarray(f, dtype=float)
    harmonics = np.arange(1, len(coefficients))
    if f_table[-1] < harmonics[-1] * f_carrier * 0.999:
        raise ModelError("tank noise must reach the highest harmonic of the sensitivity")
    at_harmonics = interpolate(harmonics * f_carrier, f_table, density)
    total = abs(coefficients[0]) ** 2 * interpolate(f, f_table, density)
    total = total + 2 * np.sum(np.abs(coefficients[1:]) ** 2 * at_harmonics)
    return total / (2 * math.pi * f) ** 2
