"""Loop parameter loading tests"""

import json
import math
from pathlib import Path

import pytest

from benches.parameters import trim_pull
from model import parameters
from sim.measure import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters.json"


def case():
    data = json.loads(CASE.read_text())
    data.pop("note")
    return data


def test_case_file_loads():
    loaded = parameters.load(CASE, "tt")
    assert loaded.divide == 32
    assert loaded.band == 13
    assert len(loaded.band_frequency_hz) == 32
    assert loaded.c2_f == pytest.approx(2.35e-12)


def test_corners_file_picks_the_corner(tmp_path):
    slow = dict(case(), corner="ss", pump_current_a=400e-6)
    path = tmp_path / "corners.json"
    path.write_text(json.dumps({"generated": "test", "corners": {"tt": case(), "ss": slow}}))
    assert parameters.load(path, "ss").pump_current_a == pytest.approx(400e-6)
    assert parameters.load(path, "tt").pump_current_a == pytest.approx(480e-6)
    with pytest.raises(ValueError, match="no corner 'ff'"):
        parameters.load(path, "ff")


def test_optional_tables_may_be_null():
    data = dict(case(), band_vctrl_v=None, band_frequency_hz=None, trim_amplitude_v=None, amp_high_threshold_v=None)
    assert parameters.from_dict(data).band_frequency_hz is None


@pytest.mark.parametrize("key", ["c1_f", "tuning_frequency_hz", "band_frequency_hz", "drift_hz", "corner",
                                 "trim_amp_high"])
def test_missing_key_fails(key):
    data = case()
    del data[key]
    with pytest.raises(ValueError, match=key):
        parameters.from_dict(data)


@pytest.mark.parametrize("key, value, message", [
    ("pump_current_a", math.nan, "not finite"),
    ("resistance_ohm", math.inf, "not finite"),
    ("c1_f", "38p", "not a number"),
    ("c2_f", -1e-12, "must not be negative"),
    ("c1_f", 0.0, "must be positive"),
    ("divide", 32.5, "integer"),
    ("band", 32, "integer"),
    ("dead_zone_s", True, "not a number"),
    ("vmid_v", 1.4, "does not hold vmid"),
    ("tuning_vctrl_v", [0.3, 0.5, 0.4, 0.9, 1.2, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5, 1.5], "ascending"),
    ("tuning_frequency_hz", [4e9] * 12, "12 entries"),
    ("band_frequency_hz", [[4e9, 4.05e9, 4.1e9]] * 31, "expected 32 bands"),
    ("band_frequency_hz", [[4e9, 4.05e9]] * 32, "2 entries"),
    ("trim_amplitude_v", [0.9] * 15, "15 entries"),
    ("trim_amplitude_v", [0.9] * 15 + [math.nan], "not finite"),
    ("trim_amp_high", [True] * 15, "expected 16 decisions"),
    ("trim_amp_high", [True] * 15 + [1.8], "true or false"),
    ("trim_amp_high", "high", "expected 16 decisions"),
])
def test_garbled_value_fails(key, value, message):
    data = case()
    data[key] = value
    with pytest.raises(ValueError, match=message):
        parameters.from_dict(data)


def test_half_band_table_fails():
    data = dict(case(), band_vctrl_v=None)
    with pytest.raises(ValueError, match="both"):
        parameters.from_dict(data)


def test_short_curve_fails():
    data = dict(case(), tuning_vctrl_v=[0.3, 0.6, 0.9, 1.5], tuning_frequency_hz=[3.9e9, 3.95e9, 4.0e9, 4.1e9])
    with pytest.raises(ValueError, match="at least 5"):
        parameters.from_dict(data)


def test_bad_files_fail(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        parameters.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", ')
    with pytest.raises(ValueError, match="not JSON"):
        parameters.load(garbled)
    other = tmp_path / "other.json"
    other.write_text(json.dumps(dict(case(), corner="ff")))
    with pytest.raises(ValueError, match="not 'tt'"):
        parameters.load(other, "tt")


def test_standby_figures_may_be_null():
    loop_parameters = parameters.from_dict(dict(case(), drift_hz=None, bias_wake_s=None))
    assert loop_parameters.drift_hz is None and loop_parameters.bias_wake_s is None


@pytest.mark.parametrize("key, value", [("drift_hz", "fast"), ("bias_wake_s", -1e-9)])
def test_garbled_standby_figure_fails(key, value):
    with pytest.raises(ValueError, match=key):
        parameters.from_dict(dict(case(), **{key: value}))


# Phase bounds, trim and temperature
LATER = dict(phase_bound_lead_s=100e-12, phase_bound_lag_s=120e-12, trim_code=6, table_trim_code=9,
             trim_pull_hz=-4e6, temperature_c=27.0)


def test_later_keys_load():
    loaded = parameters.from_dict(dict(case(), **LATER))
    assert (loaded.phase_bound_lead_s, loaded.phase_bound_lag_s) == (100e-12, 120e-12)
    assert (loaded.trim_code, loaded.table_trim_code) == (6, 9)
    assert loaded.trim_pull_hz == -4e6 and loaded.temperature_c == 27.0
    assert loaded.replace(trim_code=7).trim_code == 7


def test_later_keys_absent_read_as_null_and_a_run_that_needs_them_refuses():
    older = {key: value for key, value in case().items() if key not in parameters.LATER}
    loaded = parameters.from_dict(older)
    assert loaded.phase_bound_lead_s is None and loaded.trim_pull_hz is None
    with pytest.raises(ValueError, match="phase_bound_lead_s, phase_bound_lag_s, which the tt parameter set lacks"):
        parameters.require(loaded, parameters.PHASE_BOUNDS, "the harness")
    parameters.require(parameters.from_dict(dict(case(), **LATER)), parameters.LATER, "the harness")


@pytest.mark.parametrize("key, value, message", [
    ("phase_bound_lead_s", 2e-9, "outside"),
    ("phase_bound_lag_s", -100e-12, "outside"),
    ("phase_bound_lag_s", "100p", "not a number"),
    ("trim_code", 16, "integer"),
    ("table_trim_code", 8.5, "integer"),
    ("trim_pull_hz", math.nan, "not finite"),
    ("temperature_c", 300.0, "corner temperature"),
])
def test_garbled_later_key_fails(key, value, message):
    with pytest.raises(ValueError, match=f"{key}.*{message}|{message}"):
        parameters.from_dict(dict(case(), **dict(LATER, **{key: value})))


# Trim pull from the counts either side of the kept code
def test_trim_pull_known_answer_and_sign():
    assert trim_pull({5: 4.03e9, 6: 4.02e9, 7: 4.01e9}, 6) == pytest.approx(-10e6)
    assert trim_pull({5: 4.01e9, 6: 4.02e9, 7: 4.03e9}, 6) == pytest.approx(10e6)
    assert trim_pull({14: 4.04e9, 15: 4.02e9}, 15) == pytest.approx(-20e6)
    assert trim_pull({0: 4.02e9, 1: 4.04e9}, 0) == pytest.approx(20e6)


@pytest.mark.parametrize("readings, code", [({5: 4.03e9, 7: 4.01e9}, 6), ({6: 4.02e9}, 6),
                                            ({5: math.nan, 6: 4.02e9}, 6)])
def test_trim_pull_without_readings_fails(readings, code):
    with pytest.raises(MeasurementError):
        trim_pull(readings, code)


def test_a_set_without_the_dead_zone_loads_and_the_transient_model_refuses_it():
    from model import analysis
    from model.loop import simulate
    loaded = parameters.from_dict(dict(case(), dead_zone_s=None))
    assert loaded.dead_zone_s is None
    low, high = analysis.window_gains(loaded)
    assert 0 < low < high
    with pytest.raises(ValueError, match="no dead zone"):
        simulate(loaded, 125e6, loaded.vmid_v, 100e-12, 4)
    assert simulate(parameters.from_dict(case()), 125e6, loaded.vmid_v, 100e-12, 4).phase_error.size == 4


def test_a_negative_dead_zone_fails():
    with pytest.raises(ValueError, match="dead_zone_s"):
        parameters.from_dict(dict(case(), dead_zone_s=-1e-12))
