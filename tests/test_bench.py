"""Bench settings tests"""

import pytest

from sim.bench import Bench, BenchError


def signoff_environment(tmp_path, **changes):
    environment = {"SIGNOFF_CORNER": "ss_cold_low", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "-40",
                   "SIGNOFF_DIR": str(tmp_path)}
    environment.update(changes)
    return {key: value for key, value in environment.items() if value is not None}


def test_any_corner_name_takes_the_settings_signoff_gives(tmp_path):
    bench = Bench("settings", signoff_environment(tmp_path))
    print(f"{bench.corner}: {bench.process} {bench.vdd} V {bench.temperature} C")
    assert (bench.process, bench.vdd, bench.temperature) == ("ss", 1.71, -40.0)


def test_a_locked_name_does_not_override_the_settings(tmp_path):
    bench = Bench("settings", signoff_environment(tmp_path, SIGNOFF_CORNER="tt"))
    assert (bench.process, bench.vdd, bench.temperature) == ("ss", 1.71, -40.0)


@pytest.mark.parametrize("missing", ["SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_a_signoff_run_without_a_setting_fails(tmp_path, missing):
    with pytest.raises(BenchError):
        Bench("settings", signoff_environment(tmp_path, **{missing: None}))


def test_a_garbled_setting_fails(tmp_path):
    with pytest.raises(BenchError):
        Bench("settings", signoff_environment(tmp_path, SIGNOFF_TEMP="cold"))


def test_a_run_by_hand_takes_its_corner_name(tmp_path):
    bench = Bench("settings", {"SIGNOFF_CORNER": "ff", "SIGNOFF_DIR": str(tmp_path)})
    assert (bench.process, bench.vdd, bench.temperature) == ("ff", 1.89, -40.0)
    with pytest.raises(KeyError):
        Bench("settings", {"SIGNOFF_CORNER": "ss_cold_low", "SIGNOFF_DIR": str(tmp_path)})


@pytest.mark.parametrize("process, vdd, temperature, wanted", [
    ("tt", 1.8, 27.0, True), ("tt", 1.80000000001, 27, True), ("ss", 1.8, 27.0, False),
    ("tt", 1.71, 27.0, False), ("tt", 1.8, -40.0, False), ("ff", 1.89, -40.0, False)])
def test_jitter_runs_at_the_specified_settings_only(process, vdd, temperature, wanted):
    from benches import jitter
    print(f"{process} {vdd} V {temperature} C: {'estimate' if wanted else 'no estimate'}")
    assert jitter.specified(process, vdd, temperature) is wanted
