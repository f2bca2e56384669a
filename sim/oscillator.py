"""Oscillator sensitivity figures"""

import math

import numpy as np

from sim.measure import MeasurementError

SEARCH_RESIDUAL_STEPS = 0.6
SUPPLY_SPAN_V = 0.18


def _finite(*values):
    for value in values:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"value {value} is not a finite number")


def pushing(low_supply_v, low_hz, high_supply_v, high_hz):
    """Frequency change over a supply step, in Hz/V, with its sign."""
    _finite(low_supply_v, low_hz, high_supply_v, high_hz)
    if low_hz <= 0 or high_hz <= 0:
        raise MeasurementError("a pushing reading is not a positive frequency")
    if high_supply_v <= low_supply_v:
        raise MeasurementError("the supply step must rise")
    return (high_hz - low_hz) / (high_supply_v - low_supply_v)


def _neighbours(frequencies, code, name):
    """Codes one either side of code that have readings, after checking every reading used."""
    if code not in frequencies:
        raise MeasurementError(f"no reading at {name} {code}")
    neighbours = [other for other in (code - 1, code + 1) if other in frequencies]
    if not neighbours:
        raise MeasurementError(f"no reading one {name} either side of {code}")
    _finite(*(frequencies[other] for other in [code] + neighbours))
    return neighbours


def band_step(frequencies, band):
    """Mean frequency change of one band code either side of band, in Hz.

    frequencies maps band codes to settled frequencies at one trim code and vctrl. A higher
    band code switches in more bank capacitance, so the frequency must fall with the code.
    """
    steps = []
    for other in _neighbours(frequencies, band, "band"):
        step = (frequencies[other] - frequencies[band]) * (band - other)
        if step <= 0:
            low, high = sorted((band, other))
            raise MeasurementError(f"the frequency does not fall from band {low} to band {high}")
        steps.append(step)
    return sum(steps) / len(steps)


def trim_pull_steps(frequencies, code, step_hz):
    """Largest change of one trim code either side of code, in band steps.

    frequencies maps trim codes to the frequency of the chosen band at that code.
    """
    _finite(step_hz)
    if step_hz <= 0:
        raise MeasurementError("the band step must be positive")
    neighbours = _neighbours(frequencies, code, "trim code")
    return max(abs(frequencies[other] - frequencies[code]) for other in neighbours) / step_hz


def reach_margin_steps(reach_down_steps, reach_up_steps, drift_hz, pushing_hz_per_v, step_hz,
                       residual_steps=SEARCH_RESIDUAL_STEPS, supply_span_v=SUPPLY_SPAN_V):
    """Fine reach left on each side after the search residual, the drift and the pushing.

    A lock at one temperature and supply end can wake at the other, so either side must hold
    the whole drift and the whole pushing over the supply range. Returns the smaller margin
    in band steps and the side that has it.
    """
    _finite(reach_down_steps, reach_up_steps, drift_hz, pushing_hz_per_v, step_hz)
    if step_hz <= 0:
        raise MeasurementError("the band step must be positive")
    if reach_down_steps < 0 or reach_up_steps < 0:
        raise MeasurementError("a reach is negative, so the tuning curve does not rise")
    taken = residual_steps + (abs(drift_hz) + abs(pushing_hz_per_v) * supply_span_v) / step_hz
    down, up = reach_down_steps - taken, reach_up_steps - taken
    return (down, "down") if down <= up else (up, "up")


def window_bands(table, controls, low_hz, high_hz):
    """Bands whose range over the control points meets the output range low_hz to high_hz."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(controls) or table.shape[0] == 0:
        raise MeasurementError("the tuning table has no band by control shape")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("a band has no valid frequency")
    bands = [band for band in range(table.shape[0])
             if table[band].min() <= high_hz and table[band].max() >= low_hz]
    if not bands:
        raise MeasurementError(f"no band reaches {low_hz / 1e9:.3f} to {high_hz / 1e9:.3f} GHz")
    return bands


def worst_gain(gains):
    """Lowest start-up gain of (band, code) keys, with its key."""
    if not gains:
        raise MeasurementError("no start-up gain")
    _finite(*gains.values())
    key = min(gains, key=lambda item: gains[item])
    return gains[key], key
