"""Loop run checks and the model comparison"""

import numpy as np

from sim.measure import MeasurementError


def _edges(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{name}: no edges")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name}: an edge is missing or not finite")
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{name}: edges are not ascending")
    return values


def count_errors(reference_edges, feedback_edges):
    """Reference periods that do not hold exactly one feedback edge.

    Each period runs from one reference edge up to the next, so a steady phase offset of
    either sign still gives one feedback edge in every period.
    """
    reference_edges = _edges("reference", reference_edges)
    feedback_edges = _edges("feedback", feedback_edges)
    if reference_edges.size < 2:
        raise MeasurementError("reference: need two edges or more")
    counts = np.diff(np.searchsorted(feedback_edges, reference_edges, side="left"))
    return int(np.count_nonzero(counts != 1))


def model_error_pct(measured, model):
    """Largest difference of two phase error traces over the measured trace's largest error, in %.

    Both traces hold one phase error for each of the same reference edges.
    """
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or model.ndim != 1 or measured.size == 0:
        raise MeasurementError("traces must be non-empty lists of phase errors")
    if measured.size != model.size:
        raise MeasurementError(f"traces of {measured.size} and {model.size} edges")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasurementError("a trace has a missing edge")
    largest = np.max(np.abs(measured))
    if not largest > 0:
        raise MeasurementError("the measured trace has no phase error")
    return float(100 * np.max(np.abs(model - measured)) / largest)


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
