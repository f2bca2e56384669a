"""Known answers of the cocotb harness's divider edges"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic" / "cocotb"))

from harness import count_levels, level_changes  # noqa: E402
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
