# -----------------------------------------------------------------------------
# step.py    Phase-error sequence of the loop after a phase step
# -----------------------------------------------------------------------------

import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize_scalar

from alloq.model.timeloop import filter_state_matrix

# Gain scale search
SCALE_BOUNDS = (0.2, 5.0)
SCALE_GRID = 61
SCALE_TOLERANCE = 1e-6
FIT_CYCLES_MIN = 5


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


def scaled_sequence(params, n, initial_error, cycles, scale, frequency_error=0.0):
    """step_sequence with Icp Kvco multiplied by scale, applied to icp. The
    sequence depends on the product alone, and the frequency error is left
    as it is."""
    return step_sequence(params.with_values(icp=scale * params.icp), n, initial_error, cycles,
                         frequency_error=frequency_error)


def fit_gain_scale(params, n, measured, frequency_error=0.0, bounds=SCALE_BOUNDS):
    """Scale s of the model's Icp Kvco whose sequence fits the measured
    phase errors best in least squares. The model starts from measured[0]
    and frequency_error, as in the comparison, so s > 1 means that the
    measured loop corrects faster than the model. The search takes the best
    point of a logarithmic grid over bounds and refines it between its
    neighbours, because the sum of squares need not have one minimum over
    so wide a span."""
    measured = np.asarray(measured, dtype=float)
    if measured.ndim != 1 or measured.size < FIT_CYCLES_MIN:
        raise ValueError(f"a fit needs at least {FIT_CYCLES_MIN} comparisons, "
                         f"found {measured.size}")
    if not np.all(np.isfinite(measured)) or not math.isfinite(frequency_error):
        raise ValueError("a phase error or the frequency error is not finite")
    low, high = bounds
    if not 0 < low < high:
        raise ValueError(f"scale bounds {bounds!r} are not usable")

    # sum of squares in ps^2
    def cost(scale):
        modelled = scaled_sequence(params, n, measured[0], measured.size, scale,
                                   frequency_error)
        return float(np.sum(((modelled - measured) * 1e12) ** 2))

    grid = np.geomspace(low, high, SCALE_GRID)
    costs = np.array([cost(scale) for scale in grid])
    if not np.all(np.isfinite(costs)):
        raise ValueError("the model's sequence is not finite inside the scale bounds")
    if costs.max() - costs.min() <= 1e-9 * max(costs.max(), 1e-30):
        raise ValueError("the model's sequence does not depend on the gain scale")

    best = int(np.argmin(costs))
    bracket = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    result = minimize_scalar(cost, bounds=bracket, method="bounded",
                             options={"xatol": SCALE_TOLERANCE})
    if not result.success or not math.isfinite(result.x):
        raise ValueError(f"the gain scale fit did not converge: {result.message}")
    scale = float(result.x)
    if scale <= low * (1 + 1e-3) or scale >= high * (1 - 1e-3):
        raise ValueError(f"the gain scale fit stops at a bound ({scale:.3f} in {low:g} "
                         f"to {high:g})")
    return scale
