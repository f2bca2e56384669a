"""Known answers of the cocotb harness's divider edges"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic" / "cocotb"))

from harness import Harness, count_levels, level_changes, merged_changes  # noqa: E402
from model import loop, parameters  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters.json"


def test_levels_match_the_model():
    model = loop.Loop(parameters.load(CASE, "tt"), 125e6, 0.85, 0.0)
    for count in range(16):
        model.divider_phase = 2.0 * count + 0.5
        assert count_levels(count) == model.divider_levels()
    assert count_levels(0) == (1, 1, 1)
    assert count_levels(14) == (0, 0, 0)


def test_changes_at_a_steady_frequency():
    # 4 GHz: a feedback edge every 8 ns, a level change every 1 ns
    changes = level_changes(0.0, 28.0, 8e-9, 28.0, [1e-9], 32)
    assert [count for _, count in changes] == [0, 2, 4, 6, 8, 10, 12, 14]
    assert [time for time, _ in changes] == pytest.approx([step * 1e-9 for step in range(1, 9)], abs=1e-18)


def test_changes_follow_the_feedback_edge_not_the_mean_rate():
    # A faster first segment: the edge sits at 0.5 ns and the rest spreads over 7.5 ns
    changes = level_changes(0.0, 30.0, 8e-9, 30.0, [0.5e-9], 32)
    assert changes[0] == (0.5e-9, 0)
    assert changes[1][0] == pytest.approx(0.5e-9 + 7.5e-9 * 4 / 30, abs=1e-18)
    assert changes[-1][1] == 14
    assert level_changes(0.0, 5.0, 1e-9, 7.9, [], 32) == []
    assert level_changes(0.0, 5.0, 1e-9, 8.0, [], 32) == [(1e-9, 4)]


@pytest.mark.parametrize("arguments", [
    (1e-9, 0.0, 0.0, 4.0, [], 32),
    (0.0, 0.0, 1e-9, 4.0, [2e-9], 32),
    (0.0, 0.0, 1e-9, 4.0, [0.0], 32),
    (0.0, -1.0, 1e-9, 4.0, [], 32),
    (0.0, 0.0, 1e-9, 32.0, [], 32),
])
def test_garbled_intervals_fail(arguments):
    with pytest.raises(ValueError):
        level_changes(*arguments)


class Port:
    value = 0


class Logic:
    """The ports the harness touches before a simulation starts."""

    def __init__(self, phase_port=True):
        if phase_port:
            self.phase_high = Port()


def harness(**options):
    return Harness(Logic(), parameters.load(CASE, "tt"), 125e6, **options)


def test_changes_merge_in_time_order():
    rows = merged_changes([(1e-9, 0), (3e-9, 2)], [(2e-9, 1), (0.5e-9, 0)])
    assert rows == [(0.5e-9, "phase_high", 0), (1e-9, "count", 0), (2e-9, "phase_high", 1), (3e-9, "count", 2)]


@pytest.mark.parametrize("level, start, first, restore", [(1, 1.0, 2.0, 12.0), (0, 0.5, 1.0, 11.0)])
def test_reference_hold_edges(level, start, first, restore):
    period = 1 / 125e6
    bench = harness()
    times = bench.hold_reference(level, 10)
    assert times == pytest.approx((first * period, restore * period), rel=1e-12)
    (begin, end), = bench.loop.reference_gaps
    assert begin == pytest.approx(start * period, rel=1e-12)
    assert end == pytest.approx((start + 10) * period + (period / 2 if level else 0.0), rel=1e-12)
    assert not bench.reference_held(begin) and bench.reference_held(first * period)
    assert not bench.reference_held(restore * period)


def test_temperature_ramp_steps():
    bench = harness(temperature_c=-40.0)
    assert bench.loop.temperature == -40.0
    bench.ramp_temperature([(0.0, -40.0), (1e-6, 125.0)], step_s=1e-7)
    (when, action), = bench.events
    assert when == pytest.approx(1e-7)
    action()
    assert bench.loop.temperature == pytest.approx(-40.0 + 16.5)
    with pytest.raises(ValueError, match="do not rise"):
        bench.ramp_temperature([(0.0, 25.0), (0.0, 30.0)])


def test_harness_refuses_a_set_without_the_phase_bounds():
    with pytest.raises(ValueError, match="phase_bound_lag_s"):
        Harness(Logic(), parameters.load(CASE, "tt").replace(phase_bound_lag_s=None), 125e6)


def test_missing_phase_port_is_logged():
    notes = []
    bench = Harness(Logic(phase_port=False), parameters.load(CASE, "tt"), 125e6, log=notes.append)
    assert bench.phase_port is None
    assert "no phase_high input" in notes[0]
