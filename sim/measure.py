"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


# An end time printed by a deck may fall short of its stop time by its printed digits
PRINTED_DIGITS = 1e-3


def reached(figures, name, stop_s):
    """Fails unless the run's printed end time `name` reaches stop_s."""
    if name not in figures:
        raise MeasurementError(f"the run printed no {name}")
    if not figures[name] >= stop_s * (1 - PRINTED_DIGITS):
        raise MeasurementError(f"the run ended at {figures[name] * 1e9:g} ns, before {stop_s * 1e9:g} ns ({name})")


def load_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    if not header:
        raise MeasurementError(f"{path}: empty file")
    lookup = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in columns if name.lower() not in lookup]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a row is not numeric") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return [data[:, lookup[name.lower()]] for name in columns]


def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN in waveform")
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, level, start=0.0, minimum_cycles=5):
    """Mean frequency from rising crossings after start."""
    edges = crossings(time, signal, level)
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_amplitude(time, signal, level, start=0.0, minimum_cycles=5):
    """Mean half peak-to-peak over the whole cycles after start, from rising crossings of level.

    Returns the amplitude and the first and last edge, so that a mean over the same cycles can be
    taken beside it.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = crossings(time, signal, level)
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s")
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = signal[(time >= first) & (time <= second)]
        swings.append((inside.max() - inside.min()) / 2)
    return float(np.mean(swings)), float(edges[0]), float(edges[-1])


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge minus the nearest reference edge, one value for each reference edge.

    Positive means the feedback lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to compare")
    position = np.searchsorted(feedback_edges, reference_edges)
    before = feedback_edges[np.clip(position - 1, 0, feedback_edges.size - 1)]
    after = feedback_edges[np.clip(position, 0, feedback_edges.size - 1)]
    return np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges),
                    after - reference_edges, before - reference_edges)


def worst_absolute(values):
    """Largest absolute value and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index


def duty_cycle(time, signal, level, start=0.0):
    """High time over period, from whole cycles after start, in percent."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasurementError("fewer than three rising edges")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise MeasurementError("not one falling edge in a cycle")
        high.append((fall[0] - first) / (second - first))
    return 100.0 * float(np.mean(high))


def average(time, signal, start, stop):
    """Time average of a sampled signal between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time > start) & (time < stop)
    points_time = np.concatenate(([start], time[inside], [stop]))
    points = np.interp(points_time, time, signal)
    return float(np.trapezoid(points, points_time) / (stop - start))
