"""Loop run checks and the model comparison"""

import numpy as np
from scipy.optimize import minimize_scalar

from sim.measure import MeasurementError

SCALE_RANGE = (0.25, 4.0)
SCALE_POINTS = 25


def _edges(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name}: no edges")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: an edge is missing or not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name}: edges are not ascending")
    return values


def count_errors(feedback_edges, clock_edges, divide):
    """Feedback cycles that do not hold exactly divide clock edges.

    A cycle runs from one feedback edge up to the next, and a clock edge at the earlier
    feedback edge is left to the cycle before. The clock edges must span the feedback edges.
    """
    feedback_edges = _edges("feedback", feedback_edges)
    clock_edges = _edges("clock", clock_edges)
    if feedback_edges.size < 2:
        raise MeasurementError("feedback: need two edges or more")
    if not divide >= 1:
        raise MeasurementError(f"divide {divide} must be 1 or more")
    if clock_edges[0] > feedback_edges[0] or clock_edges[-1] < feedback_edges[-1]:
        raise MeasurementError("the clock edges do not span the feedback edges")
    counts = np.diff(np.searchsorted(clock_edges, feedback_edges, side="right"))
    return int(np.count_nonzero(counts != divide))


def _trace(name, values, size=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name}: a trace must be a non-empty list of phase errors")
    if size is not None and values.size != size:
        raise MeasurementError(f"{name}: {values.size} edges against {size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: a trace has a missing edge")
    return values


def trace_difference_pct(measured, model):
    """Largest difference of two phase error traces over the measured trace's largest error, in %.

    Both traces hold one phase error for each of the same reference edges.
    """
    measured = _trace("measured", measured)
    model = _trace("model", model, measured.size)
    largest = np.max(np.abs(measured))
    if not largest > 0:
        raise MeasurementError("the measured trace has no phase error")
    return float(100 * np.max(np.abs(model - measured)) / largest)


def gain_scale(measured, model_at, low=SCALE_RANGE[0], high=SCALE_RANGE[1], points=SCALE_POINTS):
    """Scale of the model's pump current whose trace fits the measured one best, by least squares.

    model_at(scale) gives the model's phase error at each reference edge of the measured trace
    with the pump current scaled. The scales are searched on a logarithmic grid and refined
    between the best point's neighbours. A best fit at either end of the grid fails, because
    the true fit may lie beyond it.
    """
    measured = _trace("measured", measured)
    if not np.max(np.abs(measured)) > 0:
        raise MeasurementError("the measured trace has no phase error")

    def residual(logarithm):
        scale = float(np.exp(logarithm))
        model = _trace(f"model at scale {scale:.4g}", model_at(scale), measured.size)
        return float(np.sum((model - measured) ** 2))

    grid = np.linspace(np.log(low), np.log(high), points)
    residuals = [residual(value) for value in grid]
    best = int(np.argmin(residuals))
    if best in (0, points - 1):
        raise MeasurementError(f"the best fit lies at an end of the scales {low:g} to {high:g}")
    fit = minimize_scalar(residual, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                          options={"xatol": 1e-5})
    return float(np.exp(fit.x if fit.fun <= residuals[best] else grid[best]))


def gain_error_pct(scale):
    """Distance of the best-fitting pump current scale from the model's own, in %."""
    if not (np.isfinite(scale) and scale > 0):
        raise MeasurementError(f"pump current scale {scale} is not a positive number")
    return float(100 * abs(scale - 1))


def correction_sign(errors, vctrl_means, vctrl_start, early_cycles=4):
    """1 when the phase error falls and vctrl first moves the way that corrects it.

    errors are the phase errors at each reference edge from the step on (positive when the
    feedback lags), vctrl_means the mean vctrl over each following reference period and
    vctrl_start its mean over the period before the step. The error has fallen when the
    largest magnitude over the last quarter is under half the first. A lagging feedback
    edge must raise vctrl. Gives -1 when vctrl moves the wrong way and 0 when it moves
    the right way but the error does not fall.
    """
    errors = np.asarray(errors, dtype=float)
    vctrl_means = np.asarray(vctrl_means, dtype=float)
    if errors.ndim != 1 or errors.size < 8:
        raise MeasurementError("need eight phase errors or more")
    if vctrl_means.ndim != 1 or vctrl_means.size < early_cycles:
        raise MeasurementError(f"need {early_cycles} vctrl means or more")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl_means)) and np.isfinite(vctrl_start)):
        raise MeasurementError("a phase error or vctrl mean is missing")
    if errors[0] == 0:
        raise MeasurementError("no phase step to correct")
    move = np.mean(vctrl_means[:early_cycles]) - vctrl_start
    if move * errors[0] <= 0:
        return -1
    tail = max(2, errors.size // 4)
    if np.max(np.abs(errors[-tail:])) >= 0.5 * abs(errors[0]):
        return 0
    return 1
