"""Committed-parameter comparison"""

import math

from benches.model_figures import differences

BASE = {"corner": "tt", "band": 12, "pump_current_a": 500e-6, "pump_offset_s": -18e-12,
        "tuning_frequency_hz": [3.94e9, 4.00e9, 4.06e9], "band_frequency_hz": [[4.0e9, 4.1e9], [3.9e9, 4.0e9]],
        "trim_amplitude_v": None}


def changed(**values):
    fresh = dict(BASE)
    fresh.update(values)
    return fresh


def test_equal_sets_differ_nowhere():
    assert differences(dict(BASE), dict(BASE)) == []


def test_four_percent_passes_six_fails():
    assert differences(changed(pump_current_a=520e-6), BASE) == []
    found = differences(changed(pump_current_a=530e-6), BASE)
    assert [key for key, _ in found] == ["pump_current_a"]
    assert found[0][1] == "6.0 %"


def test_factor_of_two_is_caught():
    assert [key for key, _ in differences(changed(pump_current_a=1e-3), BASE)] == ["pump_current_a"]


def test_worst_element_in_either_place():
    first = differences(changed(tuning_frequency_hz=[3.70e9, 4.00e9, 4.06e9]), BASE)
    last = differences(changed(tuning_frequency_hz=[3.94e9, 4.00e9, 4.30e9]), BASE)
    assert [key for key, _ in first] == [key for key, _ in last] == ["tuning_frequency_hz"]
    nested = differences(changed(band_frequency_hz=[[4.0e9, 4.1e9], [3.9e9, 4.4e9]]), BASE)
    assert [key for key, _ in nested] == ["band_frequency_hz"]


def test_offset_judged_on_its_scale():
    # 4 ps on a 100 ps span passes although it is 22 % of the value, 6 ps fails
    assert differences(changed(pump_offset_s=-22e-12), BASE) == []
    assert [key for key, _ in differences(changed(pump_offset_s=-24e-12), BASE)] == ["pump_offset_s"]


def test_band_change_is_caught():
    assert [key for key, _ in differences(changed(band=13), BASE)] == ["band"]


def test_missing_garbled_and_reshaped_values_count():
    missing = dict(BASE)
    del missing["pump_current_a"]
    assert [key for key, _ in differences(missing, BASE)] == ["pump_current_a"]
    assert [key for key, _ in differences(changed(pump_current_a="500u"), BASE)] == ["pump_current_a"]
    assert [key for key, _ in differences(changed(pump_current_a=math.nan), BASE)] == ["pump_current_a"]
    assert [key for key, _ in differences(changed(tuning_frequency_hz=[3.94e9, 4.00e9]), BASE)] == [
        "tuning_frequency_hz"]
    assert [key for key, _ in differences(changed(trim_amplitude_v=[0.9] * 16), BASE)] == ["trim_amplitude_v"]


class Printed:
    """A bench stand-in that keeps the printed figures."""

    def __init__(self):
        self.figures = {}

    def figure(self, name, value, digits=4):
        self.figures[name] = value

    def progress(self, text):
        pass


def test_stability_figures_give_the_worst_of_both_gains():
    from benches.model_figures import stability_figures
    from model import parameters

    bench = Printed()
    stability_figures(bench, parameters.from_dict(_case()))
    low, high = bench.figures["model_phase_margin_low_gain_deg"], bench.figures["model_phase_margin_high_gain_deg"]
    assert low != high
    assert bench.figures["phase_margin_deg"] == min(low, high)
    crossings = [bench.figures[f"model_{kind}_{row}_mhz"] for kind in ("crossover", "minus3db")
                 for row in ("low_gain", "high_gain")]
    assert min(crossings) <= bench.figures["bandwidth_mhz"] <= max(crossings)


def _case():
    import json
    from pathlib import Path

    data = json.loads((Path(__file__).resolve().parent / "cases" / "loop_parameters.json").read_text())
    data.pop("note")
    return data


class Printer:
    def __init__(self, corner):
        self.corner = corner
        self.figures = {}
        self.notes = []

    def figure(self, name, value, digits=4):
        self.figures[name] = value

    def progress(self, text):
        self.notes.append(text)


def committed_file(tmp_path, text):
    path = tmp_path / "corners.json"
    path.write_text(text)
    return path


def test_committed_comparison_counts_at_a_held_corner(tmp_path):
    import json
    from benches.model_figures import compare_committed
    path = committed_file(tmp_path, json.dumps({"corners": {"tt": BASE}}))
    bench = Printer("tt")
    found = compare_committed(bench, changed(pump_current_a=1e-3), path)
    assert [key for key, _ in found] == ["pump_current_a"]
    assert bench.figures == {"parameters_differing": 1}


def test_committed_comparison_prints_nothing_at_a_corner_it_lacks(tmp_path):
    import json
    from benches.model_figures import compare_committed
    path = committed_file(tmp_path, json.dumps({"corners": {"tt": BASE}}))
    bench = Printer("ss_cold_low")
    assert compare_committed(bench, dict(BASE), path) is None
    print(bench.notes)
    assert bench.figures == {}


def test_committed_comparison_of_a_broken_file_fails(tmp_path):
    import pytest
    from benches.model_figures import compare_committed
    for text in ("", "{\"sets\": {}}", "{\"corners\": [1, 2]}"):
        with pytest.raises(RuntimeError):
            compare_committed(Printer("tt"), dict(BASE), committed_file(tmp_path, text))
    with pytest.raises(RuntimeError):
        compare_committed(Printer("tt"), dict(BASE), tmp_path / "missing.json")
