"""Oscillator sensitivity figure tests"""

import math

import numpy as np
import pytest

from sim import oscillator
from sim.measure import MeasurementError


def test_pushing_known_answer_and_sign():
    # 4.000 GHz at 1.79 V and 3.999 GHz at 1.81 V is -50 MHz/V
    value = oscillator.pushing(1.79, 4.000e9, 1.81, 3.999e9)
    print(f"pushing {value / 1e6:.2f} MHz/V")
    assert value == pytest.approx(-50e6, rel=1e-9)
    assert oscillator.pushing(1.79, 3.999e9, 1.81, 4.000e9) == pytest.approx(50e6, rel=1e-9)


def test_pushing_bad_input_fails():
    for arguments in [(1.81, 4e9, 1.79, 4e9), (1.79, 4e9, 1.79, 4e9), (1.79, math.nan, 1.81, 4e9),
                      (1.79, -4e9, 1.81, 4e9), (1.79, None, 1.81, 4e9)]:
        with pytest.raises(MeasurementError):
            oscillator.pushing(*arguments)


def test_trim_pull_known_answer_both_orders():
    step = 30e6
    rising = {5: 4.010e9, 6: 4.000e9, 7: 3.995e9}
    assert oscillator.trim_pull_steps(rising, 6, step) == pytest.approx(1 / 3)
    falling = {5: 4.005e9, 6: 4.000e9, 7: 3.990e9}
    assert oscillator.trim_pull_steps(falling, 6, step) == pytest.approx(1 / 3)
    assert oscillator.trim_pull_steps({0: 4.0e9, 1: 4.006e9}, 0, step) == pytest.approx(0.2)


def test_trim_pull_bad_input_fails():
    with pytest.raises(MeasurementError):
        oscillator.trim_pull_steps({5: 4e9, 7: 4e9}, 6, 30e6)
    with pytest.raises(MeasurementError):
        oscillator.trim_pull_steps({6: 4e9}, 6, 30e6)
    with pytest.raises(MeasurementError):
        oscillator.trim_pull_steps({5: math.nan, 6: 4e9}, 6, 30e6)
    with pytest.raises(MeasurementError):
        oscillator.trim_pull_steps({5: 4e9, 6: 4e9}, 6, 0.0)


def test_band_step_known_answer():
    # 40 MHz down to the next code and 44 MHz up to the one before is a 42 MHz mean step
    frequencies = {8: 4.044e9, 9: 4.000e9, 10: 3.960e9}
    value = oscillator.band_step(frequencies, 9)
    print(f"band step {value / 1e6:.2f} MHz")
    assert value == pytest.approx(42e6, rel=1e-9)
    assert oscillator.band_step({9: 4.000e9, 10: 3.960e9}, 9) == pytest.approx(40e6, rel=1e-9)
    assert oscillator.band_step({0: 4.500e9, 1: 4.444e9}, 0) == pytest.approx(56e6, rel=1e-9)


def test_band_step_swapped_or_bad_input_fails():
    # frequencies that rise with the code are a swapped bank or swapped readings
    with pytest.raises(MeasurementError):
        oscillator.band_step({8: 3.960e9, 9: 4.000e9, 10: 4.044e9}, 9)
    with pytest.raises(MeasurementError):
        oscillator.band_step({8: 4.044e9, 9: 4.000e9, 10: 4.010e9}, 9)
    with pytest.raises(MeasurementError):
        oscillator.band_step({8: 4.044e9, 10: 3.960e9}, 9)
    with pytest.raises(MeasurementError):
        oscillator.band_step({9: 4.000e9}, 9)
    with pytest.raises(MeasurementError):
        oscillator.band_step({8: math.nan, 9: 4.000e9}, 9)


def test_reach_margin_known_answer():
    # 30 MHz step: 0.6 residual, 15 MHz drift is 0.5, 50 MHz/V over 0.18 V is 0.3
    margin, side = oscillator.reach_margin_steps(1.6, 1.9, -15e6, -50e6, 30e6)
    print(f"reach margin {margin:.3f} steps on the {side} side")
    assert margin == pytest.approx(0.2)
    assert side == "down"
    margin, side = oscillator.reach_margin_steps(1.9, 1.6, 15e6, 50e6, 30e6)
    assert margin == pytest.approx(0.2)
    assert side == "up"


def test_reach_margin_takes_drift_and_pushing_of_either_sign():
    first = oscillator.reach_margin_steps(2.0, 2.0, -30e6, 40e6, 30e6)[0]
    second = oscillator.reach_margin_steps(2.0, 2.0, 30e6, -40e6, 30e6)[0]
    assert first == pytest.approx(second)
    assert first == pytest.approx(2.0 - 0.6 - 1.0 - 0.24)


def test_reach_margin_bad_input_fails():
    with pytest.raises(MeasurementError):
        oscillator.reach_margin_steps(1.0, 1.0, math.nan, 0.0, 30e6)
    with pytest.raises(MeasurementError):
        oscillator.reach_margin_steps(1.0, 1.0, 0.0, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        oscillator.reach_margin_steps(-0.2, 1.0, 0.0, 0.0, 30e6)


def test_window_bands():
    controls = [0.4, 0.85, 1.3]
    centre = 4.5e9 - 35e6 * np.arange(32)
    table = centre[:, None] + 100e6 * (np.array(controls) - 0.85)[None, :] / 0.9
    bands = oscillator.window_bands(table, controls, 3.84e9, 4.00e9)
    print(f"window bands {bands}")
    # band b spans centre - 50 MHz to centre + 50 MHz
    expected = [band for band in range(32) if centre[band] - 50e6 <= 4.00e9 and centre[band] + 50e6 >= 3.84e9]
    assert bands == expected
    assert bands[0] == 13 and bands[-1] == 20
    with pytest.raises(MeasurementError):
        oscillator.window_bands(table, controls, 5.0e9, 5.1e9)
    with pytest.raises(MeasurementError):
        oscillator.window_bands(table[:, :2], controls, 3.84e9, 4.00e9)


def test_worst_gain_both_orders():
    gains = {(13, 8): 2.5, (18, 8): 2.1, (18, 6): 2.3}
    assert oscillator.worst_gain(gains) == (2.1, (18, 8))
    reverse = dict(reversed(list(gains.items())))
    assert oscillator.worst_gain(reverse) == (2.1, (18, 8))
    with pytest.raises(MeasurementError):
        oscillator.worst_gain({})
    with pytest.raises(MeasurementError):
        oscillator.worst_gain({(1, 1): math.nan})
