"""Standby power and relock after a wake"""

import numpy as np

from sim.measure import MeasurementError, average


def supply_power(time, current, supply_v, start, stop):
    """Mean power drawn from a supply source between start and stop, from its branch current.

    ngspice gives a source that delivers power a negative current, so a mean that is not
    negative fails rather than reading as a power.
    """
    if not supply_v > 0:
        raise MeasurementError(f"supply {supply_v!r} V is not positive")
    mean = average(time, current, start, stop)
    if not mean < 0:
        raise MeasurementError(f"mean supply current {mean:g} A over the window is not drawn from the source")
    return -mean * supply_v


def _edges(edges, minimum):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise MeasurementError(f"{edges.size} edges, at least {minimum} are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("NaN in the edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges are not strictly ascending")
    return edges


def period_errors_ppm(edges, period_s):
    """Error of every period between successive edges against period_s, in ppm, positive when slow."""
    if not period_s > 0:
        raise MeasurementError(f"period {period_s!r} s is not positive")
    return (np.diff(_edges(edges, 2)) / period_s - 1) * 1e6


def settled_edge(edges, period_s, ppm, cycles):
    """Time of the first edge from which every later period is within ppm of period_s.

    At least `cycles` periods must follow that edge, all of them within the bound, or the
    run is too short to show that the frequency has settled.
    """
    errors = period_errors_ppm(edges, period_s)
    outside = np.nonzero(~(np.abs(errors) < ppm))[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - first < cycles:
        raise MeasurementError(f"the last {errors.size - first} periods are within {ppm:g} ppm, "
                               f"fewer than the {cycles} needed")
    return float(np.asarray(edges, dtype=float)[first])


def stays_low(times, samples, threshold, count):
    """Time of the first sample from which every later sample is below threshold.

    At least `count` samples must follow from it, or the run is too short to tell.
    """
    times = _edges(times, 1)
    samples = np.asarray(samples, dtype=float)
    if samples.shape != times.shape:
        raise MeasurementError("sample times and samples differ in length")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("NaN in the samples")
    high = np.nonzero(~(samples < threshold))[0]
    first = 0 if high.size == 0 else int(high[-1]) + 1
    if samples.size - first < count:
        raise MeasurementError(f"the last {samples.size - first} samples are low, fewer than the {count} needed")
    return float(times[first])
