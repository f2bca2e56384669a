"""Bank tuning figures"""

import numpy as np

from sim.measure import MeasurementError


def band_ranges(frequencies):
    """Lowest and highest frequency of each band over the control points.

    frequencies is an array of bands by control points.
    """
    table = np.asarray(frequencies, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise MeasurementError("need two bands or more, each at two control points or more")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("a band has no valid frequency")
    return table.min(axis=1), table.max(axis=1)


def overlaps(frequencies):
    """Overlap of each pair of bands adjacent in frequency, as a percentage of their step.

    Bands are ordered by the centre of their range. The overlap of a lower band L and the
    next band U is (top of L - bottom of U) / (centre of U - centre of L); a gap is negative.
    Returns the percentages and the band numbers of each pair, lower band first.
    """
    low, high = band_ranges(frequencies)
    centre = (low + high) / 2
    order = np.argsort(centre)
    step = np.diff(centre[order])
    if np.any(step <= 0):
        raise MeasurementError("two bands share one centre frequency")
    overlap = high[order[:-1]] - low[order[1:]]
    return 100.0 * overlap / step, list(zip(order[:-1].tolist(), order[1:].tolist()))


def least_overlap(frequencies):
    percentages, pairs = overlaps(frequencies)
    index = int(np.argmin(percentages))
    return float(percentages[index]), pairs[index]

