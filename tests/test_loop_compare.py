import json
from pathlib import Path

import numpy as np
import pytest

from model import loop, parameters
from sim.loop_compare import correction_sign, count_errors, gain_scale, gain_error_pct, trace_difference_pct
from sim.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
REFERENCE = 125e6


def step_traces():
    data = np.loadtxt(CASES / "loop_step_traces.txt")
    return data[:, 1] * 1e-12, data[:, 2] * 1e-12


# trace difference
def test_trace_difference_known_pair():
    measured, model = step_traces()
    assert trace_difference_pct(measured, model) == pytest.approx(100 * 60 / 1500)


def test_trace_difference_scaled_by_measured_not_model():
    measured = np.array([1000e-12, 200e-12])
    assert trace_difference_pct(measured, [2000e-12, 200e-12]) == pytest.approx(100.0)
    assert trace_difference_pct([2000e-12, 200e-12], measured) == pytest.approx(50.0)


def test_trace_difference_garbled_fails():
    measured, model = step_traces()
    with pytest.raises(MeasurementError):
        trace_difference_pct(measured, model[:-1])
    model[4] = np.nan
    with pytest.raises(MeasurementError):
        trace_difference_pct(measured, model)


# pump current scale that fits the run
def model_case():
    data = json.loads((CASES / "loop_parameters.json").read_text())
    data.pop("note")
    return parameters.from_dict(data)


def step_response(loop_parameters, gain, cycles=14, step=1.5e-9):
    """Model phase error after a reference step, pump current scaled by gain, from the lock point."""
    vctrl = loop.band_curve(loop_parameters, loop_parameters.band).lock_point(32 * REFERENCE)
    scaled = loop_parameters.replace(pump_current_a=gain * loop_parameters.pump_current_a)
    return loop.simulate(scaled, REFERENCE, vctrl, step, cycles).phase_error


@pytest.mark.parametrize("gain, figure", [(1.0, 0.0), (0.5, 50.0), (1.5, 50.0), (2.0, 100.0)])
def test_gain_scale_of_model_traces(gain, figure):
    loop_parameters = model_case()
    measured = step_response(loop_parameters, gain)
    scale = gain_scale(measured, lambda scale: step_response(loop_parameters, scale))
    assert scale == pytest.approx(gain, rel=1e-3)
    assert gain_error_pct(scale) == pytest.approx(figure, abs=0.2)
    assert (gain_error_pct(scale) <= 20) == (gain == 1.0)


def test_gain_scale_either_way_round():
    # the run at half the model's gain, and the model at half the run's
    loop_parameters = model_case()
    slow, fast = step_response(loop_parameters, 0.5), step_response(loop_parameters, 1.0)
    assert gain_scale(slow, lambda scale: step_response(loop_parameters, scale)) == pytest.approx(0.5, rel=1e-3)
    assert gain_scale(fast, lambda scale: step_response(loop_parameters, 0.5 * scale)) == pytest.approx(2.0, rel=1e-3)


def test_gain_scale_with_ripple():
    loop_parameters = model_case()
    measured = step_response(loop_parameters, 0.8) + 5e-12 * (-1.0) ** np.arange(14)
    scale = gain_scale(measured, lambda scale: step_response(loop_parameters, scale))
    assert scale == pytest.approx(0.8, rel=0.03)


def test_gain_scale_missing_edge_fails():
    loop_parameters = model_case()
    measured = step_response(loop_parameters, 1.0)
    measured[6] = np.nan
    with pytest.raises(MeasurementError):
        gain_scale(measured, lambda scale: step_response(loop_parameters, scale))

    def model_without_edge(scale):
        trace = step_response(loop_parameters, scale)
        trace[6] = np.nan
        return trace

    with pytest.raises(MeasurementError):
        gain_scale(step_response(loop_parameters, 1.0), model_without_edge)


def test_gain_scale_garbled_fails():
    loop_parameters = model_case()
    measured = step_response(loop_parameters, 1.0)
    with pytest.raises(MeasurementError):
        gain_scale(measured, lambda scale: step_response(loop_parameters, scale)[:-1])
    with pytest.raises(MeasurementError):
        gain_scale([], lambda scale: [])
    with pytest.raises(MeasurementError):
        gain_scale(np.zeros(14), lambda scale: step_response(loop_parameters, scale))


def test_gain_scale_beyond_the_grid_fails():
    # a trace that never falls fits only the smallest scale
    loop_parameters = model_case()
    with pytest.raises(MeasurementError):
        gain_scale(np.full(14, 1.5e-9), lambda scale: step_response(loop_parameters, scale))


@pytest.mark.parametrize("scale", [0.0, -1.0, np.nan])
def test_model_error_of_a_bad_scale_fails(scale):
    with pytest.raises(MeasurementError):
        gain_error_pct(scale)


# oscillator cycles per feedback cycle
def divided_edges(divide, cycles=10, oscillator_hz=4e9, start=20e-9):
    oscillator = start + np.arange(divide * (cycles + 2)) / oscillator_hz
    feedback = oscillator[divide::divide][:cycles + 1] + 150e-12
    return feedback, oscillator


def test_count_errors_divide_by_32():
    feedback, oscillator = divided_edges(32)
    assert count_errors(feedback, oscillator, 32) == 0


@pytest.mark.parametrize("divide", [31, 33])
def test_count_errors_wrong_divide(divide):
    feedback, oscillator = divided_edges(divide)
    assert count_errors(feedback, oscillator, 32) == 10


def test_count_errors_divide_by_two_clock():
    feedback, oscillator = divided_edges(32)
    assert count_errors(feedback, oscillator[::2], 16) == 0
    assert count_errors(feedback, oscillator[::2], 32) == 10


def test_count_errors_missing_edges():
    feedback, oscillator = divided_edges(32)
    assert count_errors(np.delete(feedback, 4), oscillator, 32) == 1
    assert count_errors(feedback, np.delete(oscillator, 100), 32) == 1


def test_count_errors_edge_on_a_feedback_edge():
    # a clock edge at a feedback edge belongs to the cycle that ends there
    oscillator = np.arange(200) * 250e-12
    feedback = oscillator[[10, 42, 74]]
    assert count_errors(feedback, oscillator, 32) == 0


def test_count_errors_garbled_input_fails():
    feedback, oscillator = divided_edges(32)
    with pytest.raises(MeasurementError):
        count_errors(feedback, [], 32)
    with pytest.raises(MeasurementError):
        count_errors(feedback[::-1], oscillator, 32)
    with pytest.raises(MeasurementError):
        count_errors(feedback, np.append(oscillator, np.nan), 32)
    with pytest.raises(MeasurementError):
        count_errors(feedback[:1], oscillator, 32)
    with pytest.raises(MeasurementError):
        count_errors(feedback, oscillator[oscillator > feedback[1]], 32)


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
