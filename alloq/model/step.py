# -----------------------------------------------------------------------------
# step.py    Phase-error sequence of the loop after a phase step
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.linalg import expm

from alloq.model.timeloop import filter_state_matrix


def period_matrix(params):
    """One reference period of the unforced filter. The augmented state is
    (pump node, C1, vtune, integral of vtune)."""
    a, _ = filter_state_matrix(params)
    m = np.zeros((4, 4))
    m[:3, :3] = a
    m[3, 2] = 1.0
    return expm(m * params.t_ref)


def step_sequence(params, n, initial_error, cycles, frequency_error=0.0):
    """fb - ref in seconds at each of `cycles` comparisons, the first
    holding initial_error. Each comparison puts Icp e into the pump node
    as an impulse, because e is a few per cent of the period. Over the
    period that follows, the oscillator's excess phase, Kvco times the
    integral of the vtune deviation plus a constant frequency error in Hz,
    moves the next fb edge by that many cycles of 1 / (N f_ref)."""
    if cycles < 1 or n <= 0:
        raise ValueError("cycles and N must be positive")
    for name in ("icp", "kvco", "f_ref"):
        if not getattr(params, name) > 0:
            raise ValueError(f"{name} must be positive")
    _, b = filter_state_matrix(params)
    phi = period_matrix(params)
    f_out = n * params.f_ref

    state = np.zeros(3)
    error = float(initial_error)
    errors = [error]
    for _ in range(cycles - 1):
        state = state + b * params.icp * error
        after = phi @ np.append(state, 0.0)
        state = after[:3]
        excess = params.kvco * after[3] + frequency_error * params.t_ref
        error = error - excess / f_out
        errors.append(error)
    return np.array(errors)


def step_error_pct(measured, modelled, step):
    """Root-mean-square difference of two phase-error sequences over the
    step, in per cent."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size < 2:
        raise ValueError(f"sequences of {measured.size} and {modelled.size} comparisons "
                         "cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a phase error is not finite")
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"step {step!r} is not a usable size")
    return 100 * math.sqrt(np.mean((measured - modelled) ** 2)) / abs(step)
