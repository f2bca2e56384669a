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


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "corners.json"
    path.write_text(json.dumps({"corners": {"tt": committed()}}))
    assert margin.committed_set("tt", path)["band"] == committed()["band"]
    with pytest.raises(SystemExit, match="ss"):
        margin.committed_set("ss", path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "corners.json"
    path.write_text("{corners: tt")
    with pytest.raises(SystemExit, match="no committed parameter set"):
        margin.committed_set("tt", path)
