# -----------------------------------------------------------------------------
# response.py    Open and closed-loop response of the loop
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import brentq

from alloq.loopgain import filter_impedance


class ModelError(ValueError):
    """Raised when the model is given a parameter it cannot use."""


def impedance(f, params):
    """Z(s) from the pump current to the varactor node, in Ohm."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return filter_impedance(s, params.r1, params.c1, params.c2, params.r3, params.c3)


def open_loop(f, params, n):
    """G(s) = Icp Kvco Z(s) / (s N), with Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return params.icp * params.kvco * impedance(f, params) / (s * n)


def closed_loop(f, params, n):
    """H = G / (1 + G): reference phase to output phase, over N."""
    gain = open_loop(f, params, n)
    return gain / (1 + gain)


def error_response(f, params, n):
    """1 / (1 + G): oscillator phase to output phase."""
    return 1 / (1 + open_loop(f, params, n))


# -----------------------------------------------------------------------------
# Bandwidth, margin and peaking
# -----------------------------------------------------------------------------

def bandwidth_margin(params, n):
    """Unity-gain frequency of G in Hz and the phase margin in degrees."""
    def excess(log_f):
        return abs(open_loop(10 ** log_f, params, n)) - 1

    if not (params.icp > 0 and params.kvco > 0 and n > 0):
        raise ModelError("Icp, Kvco and N must be positive")
    if excess(3) <= 0 or excess(10) >= 0:
        raise ModelError("no unity-gain crossing between 1 kHz and 10 GHz")
    f_unity = 10 ** brentq(excess, 3, 10, xtol=1e-10)
    phase = math.degrees(np.angle(open_loop(f_unity, params, n)))
    return f_unity, 180 + phase


def peaking(params, n, f_low=1e4, f_high=1e9, points=4000):
    """Largest |H| in dB and the frequency where it falls."""
    f = np.logspace(math.log10(f_low), math.log10(f_high), points)
    magnitude = np.abs(closed_loop(f, params, n))
    index = int(np.argmax(magnitude))
    return 20 * math.log10(magnitude[index]), float(f[index])

