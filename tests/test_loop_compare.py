from pathlib import Path

import numpy as np
import pytest

from sim.loop_compare import correction_sign, count_errors, model_error_pct
from sim.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9


def step_traces():
    data = np.loadtxt(CASES / "loop_step_traces.txt")
    return data[:, 1] * 1e-12, data[:, 2] * 1e-12


# model comparison
def test_model_error_known_pair():
    measured, model = step_traces()
    assert model_error_pct(measured, model) == pytest.approx(100 * 60 / 1500)


def test_model_error_factor_of_two():
    measured, _ = step_traces()
    assert model_error_pct(measured, 2 * measured) == pytest.approx(100.0)
    assert model_error_pct(measured, 0.5 * measured) == pytest.approx(50.0)


def test_model_error_worst_at_either_end():
    measured = np.array([1000e-12, 500e-12, 100e-12])
    first = measured + [80e-12, 10e-12, 0.0]
    last = measured + [0.0, 10e-12, -80e-12]
    assert model_error_pct(measured, first) == pytest.approx(8.0)
    assert model_error_pct(measured, last) == pytest.approx(8.0)


def test_model_error_scaled_by_measured_not_model():
    measured = np.array([1000e-12, 200e-12])
    assert model_error_pct(measured, [2000e-12, 200e-12]) == pytest.approx(100.0)
    assert model_error_pct([2000e-12, 200e-12], measured) == pytest.approx(50.0)


def test_model_error_unequal_length_fails():
    measured, model = step_traces()
    with pytest.raises(MeasurementError):
        model_error_pct(measured, model[:-1])
    with pytest.raises(MeasurementError):
        model_error_pct(measured[:-1], model)


def test_model_error_missing_edge_fails():
    measured, model = step_traces()
    model[4] = np.nan
    with pytest.raises(MeasurementError):
        model_error_pct(measured, model)
    with pytest.raises(MeasurementError):
        model_error_pct([], [])
    with pytest.raises(MeasurementError):
        model_error_pct(np.zeros(3), np.ones(3))


# edge count
def test_count_errors_lag_and_lead():
    reference = np.arange(12) * PERIOD
    assert count_errors(reference, reference + 1.5e-9) == 0
    assert count_errors(reference, reference[1:] - 1.5e-9) == 0


def test_count_errors_missing_and_extra_edge():
    reference = np.arange(12) * PERIOD
    feedback = reference + 1e-9
    assert count_errors(reference, np.delete(feedback, 5)) == 1
    assert count_errors(reference, np.sort(np.append(feedback, feedback[5] + 3e-9))) == 1
    assert count_errors(reference, feedback[::2]) == 5


def test_count_errors_garbled_input_fails():
    reference = np.arange(12) * PERIOD
    with pytest.raises(MeasurementError):
        count_errors(reference, [])
    with pytest.raises(MeasurementError):
        count_errors(reference[::-1], reference)
    with pytest.raises(MeasurementError):
        count_errors(reference, np.append(reference, np.nan))


# correction sign
def test_correction_sign_lag_raises_vctrl():
    errors, _ = step_traces()
    means = 0.85 + np.array([0.2, 0.15, 0.1, 0.08, 0.05, 0.03, 0.02, 0.01])
    assert correction_sign(errors, means, 0.85) == 1
    assert correction_sign(errors, 1.7 - means, 0.85) == -1


def test_correction_sign_lead_lowers_vctrl():
    errors, _ = step_traces()
    means = 0.85 - np.array([0.2, 0.15, 0.1, 0.08])
    assert correction_sign(-errors, means, 0.85) == 1
    assert correction_sign(errors, means, 0.85) == -1


def test_correction_sign_error_that_stays():
    errors = np.full(10, 1.2e-9)
    assert correction_sign(errors, np.full(4, 0.9), 0.85) == 0


def test_correction_sign_garbled_input_fails():
    errors, _ = step_traces()
    with pytest.raises(MeasurementError):
        correction_sign(errors[:5], np.full(4, 0.9), 0.85)
    with pytest.raises(MeasurementError):
        correction_sign(errors, [0.9, np.nan, 0.9, 0.9], 0.85)
    with pytest.raises(MeasurementError):
        correction_sign(np.zeros(10), np.full(4, 0.9), 0.85)
