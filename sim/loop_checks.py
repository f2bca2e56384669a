"""Checks of the logic bench's loop runs"""

import math

import numpy as np


class CheckError(ValueError):
    pass


def _series(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CheckError(f"{name}: not a list of numbers") from None
    if array.ndim != 1 or not len(array):
        raise CheckError(f"{name}: expected a non-empty list of numbers")
    if length is not None and len(array) != length:
        raise CheckError(f"{name}: {len(array)} values, expected {length}")
    if not np.all(np.isfinite(array)):
        raise CheckError(f"{name}: holds a value that is not finite")
    return array


def _ascending(name, times):
    if np.any(np.diff(times) <= 0):
        raise CheckError(f"{name}: times are not strictly ascending")


def period_frequencies(reference_log):
    """(end time, mean oscillator frequency) of every reference period of a model's reference log."""
    if len(reference_log) < 2:
        raise CheckError("reference log: at least two reference edges are needed")
    try:
        times = _series("reference log times", [entry[1] for entry in reference_log])
        cycles = _series("reference log cycles", [entry[3] for entry in reference_log])
    except (TypeError, IndexError):
        raise CheckError("reference log: entries must be (index, time, vctrl, cycles)") from None
    _ascending("reference log", times)
    if np.any(np.diff(cycles) < 0):
        raise CheckError("reference log: oscillator cycles run backwards")
    return times[1:], np.diff(cycles) / np.diff(times)


def error_ppm(frequency_hz, reference_hz, divide):
    """Error of an oscillator frequency from divide times the reference, in ppm."""
    if not (math.isfinite(reference_hz) and reference_hz > 0 and divide > 0):
        raise CheckError(f"reference {reference_hz!r} Hz and divide {divide!r} must be positive")
    frequency = _series("frequency", np.atleast_1d(frequency_hz))
    return (frequency / (divide * reference_hz) - 1) * 1e6


def worst_ppm(frequencies_hz, reference_hz, divide):
    """The largest error in ppm, with its sign, over a list of frequencies."""
    errors = error_ppm(frequencies_hz, reference_hz, divide)
    return float(errors[np.argmax(np.abs(errors))])


def mean_frequency(reference_log, periods):
    """Mean oscillator frequency over the last periods of a reference log."""
    if periods < 1 or len(reference_log) <= periods:
        raise CheckError(f"reference log of {len(reference_log)} edges has no {periods} whole periods")
    period_frequencies(reference_log)
    first, last = reference_log[-1 - periods], reference_log[-1]
    return (last[3] - first[3]) / (last[1] - first[1])


def settle_time(times, frequencies_hz, reference_hz, divide, ppm):
    """First time from which every frequency stays within ppm of divide times the reference.

    None when the last frequency is still outside.
    """
    times = _series("times", times)
    _ascending("times", times)
    errors = np.abs(error_ppm(_series("frequencies", frequencies_hz, len(times)), reference_hz, divide))
    outside = np.nonzero(errors > ppm)[0]
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(times) - 1:
        return None
    return float(times[outside[-1] + 1])


def rise_together(first_s, second_s, reference_edges_s, tolerance_s):
    """Whether two signals rose at one time, and on one of the reference edges."""
    first = _series("first rise", [first_s])[0]
    second = _series("second rise", [second_s])[0]
    edges = _series("reference edges", reference_edges_s)
    if not tolerance_s > 0:
        raise CheckError(f"tolerance {tolerance_s!r} must be positive")
    on_edge = np.min(np.abs(edges - first)) <= tolerance_s
    return bool(abs(first - second) <= tolerance_s and on_edge)
