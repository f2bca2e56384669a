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
