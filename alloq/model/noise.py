# -----------------------------------------------------------------------------
# noise.py    Phase noise by source and integrated jitter
# -----------------------------------------------------------------------------

import math

import numpy as np

from alloq.model.response import ModelError, closed_loop, error_response

JITTER_BAND = (10e3, 100e6)


def _spectrum(f, density):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise ModelError("a spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise ModelError("a spectrum holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError("spectrum frequencies must be positive and rising")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    return f, density


def interpolate(f, f_table, density):
    """Density at f, straight lines in log-log between table points and
    held flat beyond the ends."""
    f_table, density = _spectrum(f_table, density)
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(f_table), np.log(floor)))


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def integrate(f, density, f_low, f_high):
    """Integral of a one-sided density between f_low and f_high, exact for
    a power law between neighbouring points."""
    f, density = _spectrum(f, density)
    if not (f[0] <= f_low < f_high <= f[-1] * (1 + 1e-12)):
        raise ModelError(f"band {f_low:g} to {f_high:g} Hz is outside the spectrum")
    edges = np.unique(np.concatenate(([f_low, f_high], f[(f > f_low) & (f < f_high)])))
    values = interpolate(edges, f, density)
    total = 0.0
    for f0, f1, s0, s1 in zip(edges[:-1], edges[1:], values[:-1], values[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def rms_jitter(f, phase_density, f_out, band=JITTER_BAND):
    """RMS jitter in seconds from a one-sided phase density in rad^2/Hz at
    the output frequency f_out."""
    if f_out <= 0:
        raise ModelError("output frequency must be positive")
    return math.sqrt(integrate(f, phase_density, *band)) / (2 * math.pi * f_out)


def single_sideband_dbc(phase_density):
    """L(f) in dBc/Hz from the one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


def figure_of_merit(phase_density_at_offset, f_carrier, offset, power):
    """Oscillator figure of merit in dB, power in W."""
    if power <= 0:
        raise ModelError("oscillator power must be positive")
    ssb = float(single_sideband_dbc(phase_density_at_offset))
    return -ssb + 20 * math.log10(f_carrier / offset) - 10 * math.log10(power / 1e-3)


# -----------------------------------------------------------------------------
# Sampled edge noise
# -----------------------------------------------------------------------------

def edge_jitter_density(f, f_table, voltage_density, slope, f_ref):
    """One-sided density in s^2/Hz of the timing error of edges sampled once
    a reference period. The node noise below f_ref / 2 passes as it is,
    and the part above folds down as a flat floor of the same power."""
    f_table, voltage_density = _spectrum(f_table, voltage_density)
    if slope <= 0:
        raise ModelError("edge slope must be positive")
    nyquist = f_ref / 2
    if f_table[-1] <= nyquist:
        raise ModelError("edge noise must be given above f_ref / 2")
    folded = integrate(f_table, voltage_density, nyquist, f_table[-1]) / nyquist
    base = interpolate(np.asarray(f), f_table, voltage_density)
    return (base + folded) / slope ** 2


# -----------------------------------------------------------------------------
# Sources referred to the output
# -----------------------------------------------------------------------------

def output_phase_noise(f, params, n, sources):
    """Phase density at the output of each source, rad^2/Hz. sources
    holds any of these, each a density on the frequency grid f:

        oscillator    free-running oscillator phase, rad^2/Hz
        pump          pump current in lock, already scaled by its on time, A^2/Hz
        filter        open-circuit voltage at the varactor node, V^2/Hz
        reference     reference edge timing, s^2/Hz
        dtc           DTC edge timing, s^2/Hz
    """
    f = np.asarray(f, dtype=float)
    f_out = n * params.f_ref
    through = np.abs(closed_loop(f, params, n)) ** 2
    high_pass = np.abs(error_response(f, params, n)) ** 2
    gain = {
        "oscillator": high_pass,
        "pump": (2 * math.pi * n / params.icp) ** 2 * through,
        "filter": (params.kvco / f) ** 2 * high_pass,
        "reference": (2 * math.pi * f_out) ** 2 * through,
        "dtc": (2 * math.pi * f_out) ** 2 * through,
    }
    result = {}
    for name, density in sources.items():
        if name not in gain:
            raise ModelError(f"unknown noise source {name!r}")
        density = np.asarray(density, dtype=float)
        if density.shape != f.shape:
            raise ModelError(f"source {name} is not on the frequency grid")
        result[name] = density * gain[name]
    return result


def ramp_jitter_density(f, f_table, current_density, current, ramp_time, f_ref,
                        f_white=1e9):
    """One-sided density in s^2/Hz of the timing error of a ramp charged by
    a current with the given noise. White noise integrates over the ramp,
    a variance of S t / 2 in charge each edge. Noise slower than the ramp
    (flicker above the white floor) shifts the whole ramp."""
    f_table, current_density = _spectrum(f_table, current_density)
    if current <= 0 or ramp_time <= 0:
        raise ModelError("ramp current and ramp time must be positive")
    white = float(interpolate(f_white, f_table, current_density))
    slow = np.maximum(interpolate(np.asarray(f), f_table, current_density) - white, 0.0)
    return slow * (ramp_time / current) ** 2 + white * ramp_time / (current ** 2 * f_ref)


def pulsed_current_density(f, f_table, current_density, on_time, f_ref):
    """Average current density of a source that conducts for on_time each
    reference period. Noise faster than the pulse (its power between
    f_ref / 2 and 1 / (2 on_time)) is sampled afresh each pulse and scales
    with the duty. Slower noise above that floor holds through the pulse,
    so its charge scales with on_time and the density with the duty squared."""
    f_table, current_density = _spectrum(f_table, current_density)
    duty = on_time * f_ref
    if not 0 < duty < 1:
        raise ModelError(f"pulse of {on_time:g} s does not fit the reference period")
    low, high = f_ref / 2, 1 / (2 * on_time)
    if high <= low or f_table[-1] < high:
        raise ModelError("pump noise must be given up to 1 / (2 on_time)")
    white = integrate(f_table, current_density, low, high) / (high - low)
    slow = np.maximum(interpolate(np.asarray(f), f_table, current_density) - white, 0.0)
    return slow * duty ** 2 + white * duty
