# -----------------------------------------------------------------------------
# loopgain.py    Open-loop gain, crossover and phase margin
# -----------------------------------------------------------------------------

import argparse
import math

import numpy as np
from scipy.optimize import brentq


def filter_impedance(s, r1, c1, c2, r3=0.0, c3=0.0):
    """Transimpedance from the pump current to the varactor node: R1 in
    series with C1, C2 in parallel, and a third pole R3 C3 toward the
    varactors. With c3 = 0 the third branch is absent."""
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1))
    if c3:
        admittance = admittance + 1 / (r3 + 1 / (s * c3))
        return 1 / admittance / (1 + s * r3 * c3)
    return 1 / admittance


def open_loop_gain(f, icp, kvco, r1, c1, c2, n, r3=0.0, c3=0.0):
    """Icp Kvco Z(s) / (s N), with Kvco in Hz/V and f in Hz."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return icp * kvco * filter_impedance(s, r1, c1, c2, r3, c3) / (s * n)


def crossover(icp, kvco, r1, c1, c2, n, r3=0.0, c3=0.0):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def excess(log_f):
        return abs(open_loop_gain(10 ** log_f, icp, kvco, r1, c1, c2, n, r3, c3)) - 1

    if excess(3) <= 0 or excess(10) >= 0:
        raise ValueError("no unity-gain crossing between 1 kHz and 10 GHz")
    f_unity = 10 ** brentq(excess, 3, 10, xtol=1e-9)
    phase = math.degrees(np.angle(open_loop_gain(f_unity, icp, kvco, r1, c1, c2, n, r3, c3)))
    return f_unity, 180 + phase


def main():
    parser = argparse.ArgumentParser(description="Loop crossover and phase margin")
    parser.add_argument("--icp", type=float, default=260e-6)
    parser.add_argument("--kvco", type=float, default=240e6)
    parser.add_argument("--r1", type=float, default=12e3)
    parser.add_argument("--c1", type=float, default=13.3e-12)
    parser.add_argument("--c2", type=float, default=0.5e-12)
    parser.add_argument("--r3", type=float, default=2e3)
    parser.add_argument("--c3", type=float, default=0.2e-12,
                        help="cap at the varactor node, the varactors' own included")
    args = parser.parse_args()
    for n in (27.4, 28.0, 28.6):
        f_unity, margin = crossover(args.icp, args.kvco, args.r1, args.c1, args.c2, n,
                                    args.r3, args.c3)
        print(f"N = {n:5.1f}   bandwidth = {f_unity / 1e6:6.3f} MHz   phase margin = {margin:5.1f} deg")


if __name__ == "__main__":
    main()
