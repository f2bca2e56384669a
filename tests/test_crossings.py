import math
from pathlib import Path

import pytest

from sim import crossings
from sim.measure import MeasurementError


def test_verdict_known_answers():
    assert crossings.verdict(0.55, maximum=1) == "met"
    assert crossings.verdict(1.1, maximum=1) == "missed"
    assert crossings.verdict(2.0, 1.99, 2.01) == "met"
    assert crossings.verdict(-60.0, -50, 50) == "missed"
    assert crossings.verdict(60.0, -50, 50) == "missed"
    assert crossings.verdict(-35.0, -50, 50) == "met"


def test_verdict_catches_a_factor_of_two_and_a_swapped_sign():
    assert crossings.verdict(2 * 0.7, maximum=1) == "missed"
    assert crossings.verdict(0.5 * 2.4, minimum=2) == "missed"
    assert crossings.verdict(-2.0, 1.99, 2.01) == "missed"


def test_verdict_refuses_garbled_values():
    for value in (math.nan, math.inf, None, "0.5"):
        with pytest.raises(MeasurementError):
            crossings.verdict(value, maximum=1)
    with pytest.raises(MeasurementError):
        crossings.verdict(0.5)


def test_farthest_picks_the_worst_in_both_orders():
    assert crossings.farthest([1.9994, 2.0003], 2.0) == 1.9994
    assert crossings.farthest([2.0003, 1.9994], 2.0) == 1.9994
    assert crossings.farthest([15.0, 16.0, 32.0], 16.0) == 32.0
    with pytest.raises(MeasurementError):
        crossings.farthest([], 2.0)
    with pytest.raises(MeasurementError):
        crossings.farthest([2.0, math.nan], 2.0)


def test_lowest_and_highest_in_both_orders():
    assert crossings.lowest({(9, 8): 2.4, (15, 13): 1.3}) == ((15, 13), 1.3)
    assert crossings.lowest({(15, 13): 1.3, (9, 8): 2.4}) == ((15, 13), 1.3)
    assert crossings.highest({"wake_vmid_s": 0.4e-6, "wake_vb3_s": 1.2e-6}) == ("wake_vb3_s", 1.2e-6)
    assert crossings.highest({"wake_vb3_s": 1.2e-6, "wake_vmid_s": 0.4e-6}) == ("wake_vb3_s", 1.2e-6)
    with pytest.raises(MeasurementError):
        crossings.lowest({})
    with pytest.raises(MeasurementError):
        crossings.highest({"a": math.nan})


def test_bias_wait_follows_the_reference():
    assert crossings.bias_wait_s(125e6) == pytest.approx(1.536e-6)
    assert crossings.bias_wait_s(120e6) == pytest.approx(1.6e-6)
    assert crossings.bias_wait_s(62.5e6) == pytest.approx(2 * 1.536e-6)
    with pytest.raises(MeasurementError):
        crossings.bias_wait_s(0)


def test_spare_codes():
    assert crossings.spare_codes(2) == 2
    assert crossings.spare_codes(13) == 2
    assert crossings.spare_codes(8) == 7
    for code in (-1, 16, 3.0, None):
        with pytest.raises(MeasurementError):
            crossings.spare_codes(code)


def test_amplitude_error_sign_and_size():
    assert crossings.amplitude_error_pct(0.786, 0.9) == pytest.approx(-12.67, abs=0.01)
    assert crossings.amplitude_error_pct(1.0, 0.9) == pytest.approx(11.11, abs=0.01)
    with pytest.raises(MeasurementError):
        crossings.amplitude_error_pct(-0.9, 0.9)
    with pytest.raises(MeasurementError):
        crossings.amplitude_error_pct(math.nan, 0.9)


def test_required_and_replace_once():
    assert crossings.required({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(MeasurementError):
        crossings.required({"a": 1.0}, "a", "b")
    with pytest.raises(MeasurementError):
        crossings.required({"a": "1.0"}, "a")
    assert crossings.replace_once("while k < 5\n", "k < 5", "k < 2") == "while k < 2\n"
    with pytest.raises(MeasurementError):
        crossings.replace_once("while k < 5\nwhile k < 5\n", "k < 5", "k < 2")
    with pytest.raises(MeasurementError):
        crossings.replace_once("while j < 5\n", "k < 5", "k < 2")


def test_comparator_offsets_from_a_levels_log():
    from sim.ngspice import parse_figures
    figures = parse_figures((Path(__file__).parent / "cases/comp_levels_log.txt").read_text())
    offsets = crossings.comparator_offsets(figures, ["amp", "high", "low"])
    assert offsets == {"amp": pytest.approx(10.35), "high": pytest.approx(-22.1), "low": None}


def test_comparator_offsets_refuse_a_missing_or_garbled_reading():
    with pytest.raises(MeasurementError):
        crossings.comparator_offsets({"decided_amp": 1}, ["amp"])
    with pytest.raises(MeasurementError):
        crossings.comparator_offsets({"offset_mv_amp": 1.0}, ["amp"])
    with pytest.raises(MeasurementError):
        crossings.comparator_offsets({"decided_amp": 0.5, "offset_mv_amp": 1.0}, ["amp"])
    with pytest.raises(MeasurementError):
        crossings.comparator_offsets({"decided_amp": 1, "offset_mv_amp": math.nan}, ["amp"])


def test_offset_spread_known_answer():
    mean, sigma, seed, worst = crossings.offset_spread({1: 2.0, 2: -4.0, 3: 8.0, 4: 2.0})
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(72 / 3))
    assert (seed, worst) == (3, 8.0)


def test_offset_spread_keeps_the_sign_of_the_worst_in_both_orders():
    assert crossings.offset_spread({1: 30.0, 2: -42.0})[2:] == (2, -42.0)
    assert crossings.offset_spread({2: -42.0, 1: 30.0})[2:] == (2, -42.0)
    assert crossings.offset_spread({1: -30.0, 2: 42.0})[2:] == (2, 42.0)


def test_offset_spread_refuses_too_few_or_garbled_offsets():
    with pytest.raises(MeasurementError):
        crossings.offset_spread({1: 3.0})
    with pytest.raises(MeasurementError):
        crossings.offset_spread({1: 3.0, 2: math.nan})
