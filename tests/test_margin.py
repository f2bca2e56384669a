"""Margin bench merge tests"""

import json
from pathlib import Path

import pytest

from benches import margin
from model import analysis, parameters

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters.json"


def committed():
    data = json.loads(CASE.read_text())
    data.pop("note")
    return data


def fresh(**changes):
    data = {key: committed()[key] for key in margin.MEASURED}
    data.update(changes)
    return data


def test_merge_takes_measured_keys_only():
    measured = fresh(c1_f=committed()["c1_f"] * 0.75, pump_current_a=123e-6, band=3, drift_hz=1.0)
    values = margin.merged(committed(), measured)
    assert values["c1_f"] == pytest.approx(committed()["c1_f"] * 0.75)
    assert values["pump_current_a"] == 123e-6
    assert values["band"] == committed()["band"]
    assert values["drift_hz"] == committed()["drift_hz"]


def test_merge_moves_the_margin():
    """A quarter of C1 moved into C2 must lower the model's phase margin."""
    base = parameters.from_dict(margin.merged(committed(), fresh()))
    c1, c2 = committed()["c1_f"], committed()["c2_f"]
    slipped = parameters.from_dict(margin.merged(committed(), fresh(c1_f=0.75 * c1, c2_f=c2 + 0.25 * c1)))
    assert analysis.phase_margin_deg(slipped)[0] < analysis.phase_margin_deg(base)[0] - 10


@pytest.mark.parametrize("key", ["c1_f", "resistance_ohm", "pump_current_a"])
def test_unmeasured_key_fails(key):
    with pytest.raises(SystemExit, match=key):
        margin.merged(committed(), fresh(**{key: None}))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_corner_takes_a_fresh_measurement(corner):
    """Each committed corner, as the bench loads it, merges with a measured set into a valid one."""
    committed = parameters.load(margin.COMMITTED, corner).as_dict()
    measured = {key: committed[key] for key in margin.MEASURED}
    measured["c1_f"] = 2 * committed["c1_f"]
    loop = parameters.from_dict(margin.merged(committed, measured))
    assert loop.c1_f == 2 * committed["c1_f"] and loop.band == committed["band"]
