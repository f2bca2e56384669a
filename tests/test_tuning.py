"""Bank tuning figure tests"""

import numpy as np
import pytest

from sim import tuning
from sim.measure import MeasurementError

CONTROLS = np.array([0.4, 0.85, 1.3])


def bank(step, span, bands=32):
    """Bands falling by step with code, each spanning span over the control window."""
    centre = 4.5e9 - step * np.arange(bands)
    return centre[:, None] + span * (CONTROLS - 0.85)[None, :] / 0.9


def test_known_overlap():
    percent, pair = tuning.least_overlap(bank(35e6, 105e6))
    print(f"least overlap {percent:.1f} % at bands {pair}")
    assert percent == pytest.approx(200.0)
    assert tuning.least_overlap(bank(35e6, 35e6))[0] == pytest.approx(0.0, abs=1e-9)


def test_gap_is_negative():
    assert tuning.least_overlap(bank(40e6, 20e6))[0] == pytest.approx(-50.0)


def test_worst_pair_found_in_both_orders():
    table = bank(35e6, 105e6)
    table[5] = table[5, 1] + 10e6
    forward = tuning.least_overlap(table)
    backward = tuning.least_overlap(table[::-1])
    assert forward[0] == pytest.approx(backward[0])
    assert forward[0] == pytest.approx(100.0 * 7.5 / 45.0)
    assert sorted(forward[1]) == [5, 6]
    assert sorted(backward[1]) == [31 - 6, 31 - 5]


def test_bad_tables_fail():
    with pytest.raises(MeasurementError):
        tuning.least_overlap([[4e9, 4.1e9]])
    table = bank(35e6, 105e6)
    table[3, 1] = np.nan
    with pytest.raises(MeasurementError):
        tuning.least_overlap(table)


def test_window_frequency_reads_each_window():
    time = np.arange(0.0, 20e-9, 2e-12)
    frequency = np.where(time < 10e-9, 4.0e9, 3.9e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    signal = 0.4 * np.sin(phase)
    early = tuning.window_frequency(time, signal, 2e-9, 8e-9)
    late = tuning.window_frequency(time, signal, 12e-9, 19e-9)
    print(f"early {early / 1e9:.5f} GHz, late {late / 1e9:.5f} GHz")
    assert early == pytest.approx(4.0e9, rel=2e-4)
    assert late == pytest.approx(3.9e9, rel=2e-4)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(time, signal, 12e-9, 25e-9)
    with pytest.raises(MeasurementError):
        tuning.window_frequency(time, np.zeros_like(time), 2e-9, 8e-9)


def test_gain_points_and_spread():
    controls = np.linspace(0.4, 1.3, 10)
    frequencies = 3.9e9 + 120e6 * (controls - 0.4) + 20e6 * (controls - 0.4) ** 2
    middles, slopes = tuning.gains(controls, frequencies)
    assert middles[0] == pytest.approx(0.45)
    assert slopes[0] == pytest.approx(120e6 + 20e6 * 0.1, rel=1e-6)
    assert slopes[-1] == pytest.approx(120e6 + 20e6 * 1.7, rel=1e-6)
    spread = tuning.gain_spread(slopes)
    assert spread == pytest.approx(100 * 20e6 * 1.6 / (120e6 + 20e6 * 0.9) / 2, rel=1e-6)
    assert tuning.gain_spread(slopes[::-1]) == pytest.approx(spread)
    with pytest.raises(MeasurementError):
        tuning.gains(controls[::-1], frequencies[::-1])
    with pytest.raises(MeasurementError):
        tuning.gain_spread([-1e6, -2e6])


def test_settle_picks_the_largest_move():
    pairs = [(4.0e9, 4.0004e9), (3.9e9, 3.8961e9)]
    assert tuning.settle_ppm(pairs) == pytest.approx(1000.0)
    assert tuning.settle_ppm(pairs[::-1]) == pytest.approx(1000.0)
    with pytest.raises(MeasurementError):
        tuning.settle_ppm([(4.0e9, np.nan)])
    with pytest.raises(MeasurementError):
        tuning.settle_ppm([])


def test_schedule_and_steps():
    slots = tuning.schedule([(0, 0.4, None), (1, 0.4, 20e-9), (3, 0.85, None)], 8e-9, 5e-9, first_settle=40e-9)
    assert [slot.read_from for slot in slots] == pytest.approx([48e-9, 73e-9, 86e-9])
    assert slots[-1].stop == pytest.approx(91e-9)
    text = tuning.steps([0.4, 0.4, 0.85], [slot.start for slot in slots], 1e-10)
    assert text == "0 0.4 7.8e-08 0.4 7.81e-08 0.85"
    assert [tuning.gray(index) for index in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]
    with pytest.raises(MeasurementError):
        tuning.steps([0.4], [0.0, 1e-9], 1e-10)
