"""Held trim measurement"""

import pytest

from sim import held_trim
from sim.measure import MeasurementError

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.temp 27\n.option seed=1\n"


def test_temperature_line_is_replaced():
    text = held_trim.at_temperature(HEADER, -40)
    assert ".temp -40\n" in text
    assert ".temp 27" not in text


def test_header_without_one_temperature_line_fails():
    with pytest.raises(MeasurementError):
        held_trim.at_temperature("* tt\n.param MC_MM_SWITCH=0\n", 125)
    with pytest.raises(MeasurementError):
        held_trim.at_temperature(HEADER + ".temp 50\n", 125)


def test_errors_are_signed_percent_of_the_target():
    errors = held_trim.held_errors({-40: 6, 125: 8}, {-40: 0.99, 125: 0.81}, 0.9)
    assert errors[-40] == pytest.approx(10.0)
    assert errors[125] == pytest.approx(-10.0)


def test_half_amplitude_reads_minus_fifty():
    errors = held_trim.held_errors({-40: 3, 125: 5}, {-40: 0.9, 125: 0.45}, 0.9)
    assert errors[125] == pytest.approx(-50.0)
    assert errors[-40] == pytest.approx(0.0)


def test_other_end():
    assert held_trim.other(-40) == 125
    assert held_trim.other(125) == -40
    with pytest.raises(MeasurementError):
        held_trim.other(27)


def test_worst_is_largest_size_in_both_orders():
    assert held_trim.worst({"a": -12.0, "b": 5.0}) == ("a", -12.0)
    assert held_trim.worst({"b": 5.0, "a": -12.0}) == ("a", -12.0)
    assert held_trim.worst({"a": 3.0, "b": -2.0}) == ("a", 3.0)
    assert held_trim.worst({"b": -2.0, "a": 3.0}) == ("a", 3.0)


def test_missing_or_garbled_input_fails():
    with pytest.raises(MeasurementError):
        held_trim.held_errors({-40: 6}, {-40: 0.9, 125: 0.9}, 0.9)
    with pytest.raises(MeasurementError):
        held_trim.held_errors({-40: 6, 125: 8}, {-40: 0.9}, 0.9)
    with pytest.raises(MeasurementError):
        held_trim.held_errors({-40: 6, 125: 8}, {-40: 0.9, 125: -1.0}, 0.9)
    with pytest.raises(MeasurementError):
        held_trim.worst({})
