"""Clock tone on vctrl and its sideband"""

import math

import numpy as np

from sim.measure import MeasurementError

# Samples a period on the even grid that the tone is taken on
GRID_POINTS = 2000


def tone_amplitude(time, signal, frequency, start, periods, drift_periods=1):
    """Peak amplitude of the component at frequency over whole periods from start (see tone_phasor)."""
    return abs(tone_phasor(time, signal, frequency, start, periods, drift_periods))


def tone_phasor(time, signal, frequency, start, periods, drift_periods=1):
    """Complex peak of the component at frequency over whole periods from start, phase taken at start.

    A straight line through the means of the first and last drift_periods periods is taken off
    first, so that a slow drift of vctrl does not leak into the term; over whole periods the line
    leaves the tone itself untouched. A tone at a subharmonic bends that line unless each mean
    spans whole periods of it too, so give drift_periods as the ratio (2 for a tone at half the
    frequency).
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 4:
        raise MeasurementError("time and signal must be equal arrays of four points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("NaN in the waveform")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if not (frequency > 0 and int(periods) == periods and periods >= 2):
        raise MeasurementError("the frequency must be positive and the periods a whole number of two or more")
    if not (int(drift_periods) == drift_periods and 1 <= drift_periods and 2 * drift_periods <= periods):
        raise MeasurementError("the drift means must span a whole number of periods, at most half the run")
    periods, drift_periods = int(periods), int(drift_periods)
    period = 1 / frequency
    stop = start + periods * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"{periods} periods from {start * 1e9:g} ns fall outside the run")

    # resample evenly over whole periods
    grid = start + np.arange(periods * GRID_POINTS + 1) * (period / GRID_POINTS)
    values = np.interp(grid, time, signal)

    # take off the drift
    width = drift_periods * GRID_POINTS
    first = values[:width].mean()
    last = values[-width - 1:-1].mean()
    span = (periods - drift_periods) * period
    values = values - (first + (last - first) * (grid - start - drift_periods * period / 2) / span)

    term = 2 * np.trapezoid(values * np.exp(-2j * np.pi * frequency * (grid - start)), grid) / (periods * period)
    return complex(term)


def largest_slope(vctrl, frequency, low, high):
    """Largest tuning slope (Hz/V) of a piecewise-linear curve over the segments that reach into low to high."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise MeasurementError("the curve must be two equal arrays of two points or more")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("NaN in the tuning curve")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("the curve's vctrl does not increase")
    if not high > low:
        raise MeasurementError("the window's top is not above its bottom")
    inside = (vctrl[1:] > low) & (vctrl[:-1] < high)
    if not np.any(inside):
        raise MeasurementError("the curve does not reach into the window")
    slopes = np.diff(frequency) / np.diff(vctrl)
    return float(np.max(np.abs(slopes[inside])))


def sideband_dbc(gain, amplitude, frequency):
    """Sideband of a tone of peak amplitude (V) on vctrl at frequency, through gain (Hz/V), narrow-band FM."""
    if not (gain > 0 and amplitude > 0 and frequency > 0):
        raise MeasurementError("gain, amplitude and frequency must be positive")
    return 20 * math.log10(gain * amplitude / (2 * frequency))
