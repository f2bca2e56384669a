"""Bank tuning figures"""

import numpy as np

from sim.measure import MeasurementError, crossings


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



class Slot:
    """One band and control voltage held in a tuning run, read over the end of the hold."""

    def __init__(self, band, control, start, settle, count):
        self.band = band
        self.control = control
        self.start = start
        self.read_from = start + settle
        self.stop = start + settle + count


def schedule(points, settle, count, first_settle=0.0, start=0.0):
    """Slots for (band, control, settle) points held one after another.

    settle may be None in a point to use the default; the first slot also waits first_settle.
    """
    slots = []
    time = start
    for index, (band, control, own_settle) in enumerate(points):
        wait = (settle if own_settle is None else own_settle) + (first_settle if index == 0 else 0.0)
        slot = Slot(band, control, time, wait, count)
        slots.append(slot)
        time = slot.stop
    return slots


def steps(values, times, edge):
    """PWL pairs for a level that takes each value from its time on, with edges of edge."""
    if len(values) != len(times) or not values:
        raise MeasurementError("need one time for each value")
    pairs = [(0.0, values[0])]
    for value, time, previous in zip(values[1:], times[1:], values[:-1]):
        if value != previous:
            pairs += [(time, previous), (time + edge, value)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in pairs)


def gray(index):
    return index ^ (index >> 1)


def window_frequency(time, signal, start, stop, minimum_cycles=10):
    """Mean frequency from the rising zero crossings between start and stop."""
    edges = crossings_between(time, signal, start, stop)
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges from {start:g} to {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def crossings_between(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the run")
    edges = crossings(time, signal, 0.0)
    return edges[(edges >= start) & (edges <= stop)]


def gains(controls, frequencies):
    """Slope between neighbouring points, at the middle of each interval."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != frequencies.shape or controls.size < 2:
        raise MeasurementError("need equal control and frequency lists of two points or more")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise MeasurementError("a gain point is not finite")
    if np.any(np.diff(controls) <= 0):
        raise MeasurementError("control points must rise")
    return (controls[:-1] + controls[1:]) / 2, np.diff(frequencies) / np.diff(controls)


def gain_spread(slopes):
    """Half the spread of the gain over its mean, in percent."""
    slopes = np.asarray(slopes, dtype=float)
    if slopes.size < 2 or not np.all(np.isfinite(slopes)):
        raise MeasurementError("need two finite gains or more")
    mean = slopes.mean()
    if mean <= 0:
        raise MeasurementError("the mean gain is not positive")
    return 100.0 * (slopes.max() - slopes.min()) / mean / 2


def settle_ppm(pairs):
    """Largest change between two readings of one point, in ppm of the first."""
    pairs = np.asarray(pairs, dtype=float)
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] == 0:
        raise MeasurementError("need pairs of readings")
    if not np.all(np.isfinite(pairs)) or np.any(pairs <= 0):
        raise MeasurementError("a reading is not a positive frequency")
    return float(np.max(np.abs(pairs[:, 1] - pairs[:, 0]) / pairs[:, 0]) * 1e6)
