"""Margin bench tests"""

import json
from pathlib import Path

import pytest

from benches import margin
from model import analysis, parameters
from sim.spur import largest_slope

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters.json"


def case(**changes):
    data = json.loads(CASE.read_text())
    data.pop("note")
    data.update(changes)
    return data


def test_filter_slip_moves_the_margin():
    """A quarter of C1 moved into C2 must lower the model's phase margin."""
    base = parameters.from_dict(case())
    c1, c2 = case()["c1_f"], case()["c2_f"]
    slipped = parameters.from_dict(case(c1_f=0.75 * c1, c2_f=c2 + 0.25 * c1))
    assert analysis.phase_margin_deg(slipped)[0] < analysis.phase_margin_deg(base)[0] - 10


def test_failed_inputs_names_only_what_the_bench_reads():
    failures = {"pump_pulse_age_s": "deck failed", "c2_f": "step not reached", "band": "no count"}
    assert margin.failed_inputs(failures) == ["band: no count", "c2_f: step not reached"]
    assert margin.failed_inputs({"pump_pulse_age_s": "deck failed"}) == []
    assert margin.failed_inputs({}) == []


@pytest.mark.parametrize("key", margin.USED)
def test_each_used_input_is_checked(key):
    assert margin.failed_inputs({key: "failed"}) == [f"{key}: failed"]


def test_sideband_gain_is_the_steepest_segment_in_the_window():
    """A curve whose second segment is twice as steep as its first gives the second's slope."""
    vctrl = [0.3, 0.6, 0.9, 1.2]
    frequency = [3.90e9, 3.93e9, 3.99e9, 4.02e9]
    assert largest_slope(vctrl, frequency, 0.35, 1.15) == pytest.approx(200e6)
    swapped = [3.90e9, 3.96e9, 3.99e9, 4.02e9]
    assert largest_slope(vctrl, swapped, 0.35, 1.15) == pytest.approx(200e6)
