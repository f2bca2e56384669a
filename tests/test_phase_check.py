"""Phase check reading tests"""

from pathlib import Path

import pytest

from sim import phase_check
from sim.measure import MeasurementError

LOG = (Path(__file__).resolve().parent / "cases/phase_check_log.txt").read_text()
VDD = 1.8


def lines_without(prefix):
    return "\n".join(line for line in LOG.splitlines() if not line.startswith(prefix))


def replaced(old, new):
    assert old in LOG
    return LOG.replace(old, new, 1)


def test_bounds_of_both_sides_from_the_flip():
    figures = phase_check.figures(LOG, VDD)
    print(figures)
    assert figures["phase_bound_lag_s"] == pytest.approx(100.5e-12, abs=1e-15)
    assert figures["phase_bound_lead_s"] == pytest.approx(60.5e-12, abs=1e-15)
    assert figures["phase_missing_reference_high"] == 1.0


def test_case_order_does_not_move_the_bounds():
    lines = LOG.splitlines()
    reordered = "\n".join([lines[0]] + lines[:0:-1])
    figures = phase_check.figures(reordered, VDD)
    assert figures["phase_bound_lag_s"] == pytest.approx(100.5e-12, abs=1e-15)
    assert figures["phase_bound_lead_s"] == pytest.approx(60.5e-12, abs=1e-15)


@pytest.mark.parametrize("reverse", [False, True])
def test_settling_takes_the_longest_in_either_order(reverse):
    lines = LOG.splitlines()
    if reverse:
        lines = [lines[0]] + lines[:0:-1]
    figures = phase_check.figures("\n".join(lines), VDD)
    assert figures["phase_settle_s"] == pytest.approx(1.4e-9)


def test_a_reference_that_stops_and_reads_low_gives_zero():
    text = replaced("phase_missing: levels 1e-08 4e-09 1.8 1.8 1.8 1.8",
                    "phase_missing: levels 1e-08 4e-09 1.8 1.8 1e-08 1e-08")
    assert phase_check.figures(text, VDD)["phase_missing_reference_high"] == 0.0


@pytest.mark.parametrize("text, message", [
    (lines_without("phase_missing"), "no missing-reference run"),
    (lines_without("phase_case"), "no phase_case"),
    (lines_without("phase_settle: offset 1.01e-10"), "no settling time"),
    (replaced("offset 1e-10 levels 1e-08 4e-09 2e-08", "offset 1e-10 levels 1e-08 4e-09 0.9"), "neither rail"),
    (replaced("offset 8e-11 levels 1e-08 4e-09 3e-08 4e-09 3e-08 4e-09",
              "offset 8e-11 levels 1e-08 4e-09 1.8 1.8 1.8 1.8"), "above a high case"),
    (replaced("offset 1e-10 levels 1e-08 4e-09 2e-08 4e-09 2e-08 4e-09 1e-08 1e-08",
              "offset 1e-10 levels 1e-08 4e-09 2e-08 4e-09 2e-08 4e-09 1.8 1.8"), "in-phase cycle"),
    (replaced("offset 1e-10 levels 1e-08 4e-09 2e-08 4e-09 2e-08 4e-09",
              "offset 1e-10 levels 1e-08 4e-09 2e-08 4e-09 1.8 1.8"), "cycles 1 and 2"),
    (replaced("offset 1e-10 levels 1e-08 4e-09 2e-08 4e-09", "offset 1e-10 levels 1e-08 4e-09 2e-08 1.8"),
     "between 4 and 7.5 ns"),
    (replaced("offset 1.2e-10 levels 1e-08 4e-09 1.8 1.8 1.8 1.8 -2e-07 -2e-07",
              "offset 1.2e-10 levels 1e-08 4e-09 1.8 1.8 1.8 1.8 -2e-07"), "readings"),
    (replaced("phase_case: offset -4e-11", "phase_case: offset x4e-11"), "unreadable"),
    (replaced("phase_missing: levels 1e-08 4e-09", "phase_missing: levels 1.8 1.8"), "before the reference stops"),
])
def test_garbled_or_missing_readings_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        phase_check.figures(text, VDD)


def test_a_side_with_no_high_case_fails():
    text = "\n".join(line for line in LOG.splitlines()
                     if not (line.startswith(("phase_case: offset -", "phase_settle: offset -"))
                             and "-0 " not in line and "-4e-11" not in line and "-6e-11" not in line))
    with pytest.raises(MeasurementError, match="no high case on the lead side"):
        phase_check.figures(text, VDD)


def test_a_search_left_wide_fails():
    text = "\n".join(line for line in LOG.splitlines() if "offset 1.01e-10" not in line)
    with pytest.raises(MeasurementError, match="wider than"):
        phase_check.figures(text, VDD)


class StubBench:
    corner = "tt"
    vdd = VDD

    def __init__(self, log):
        self.log = log

    def run(self, step, deck):
        assert "phase_check" in deck
        return {}, self.log

    def progress(self, text):
        print(text)

    def figure(self, name, value, digits=4):
        print(f"{name} = {value}")


def test_collector_sets_both_bounds():
    from benches.parameters import Collector
    collector = Collector(StubBench(LOG))
    collector.phase_check()
    assert collector.values["phase_bound_lag_s"] == pytest.approx(100.5e-12, abs=1e-15)
    assert collector.values["phase_bound_lead_s"] == pytest.approx(60.5e-12, abs=1e-15)
    assert not collector.failures


def test_collector_fails_both_bounds_on_a_run_without_cases():
    from benches.parameters import Collector
    collector = Collector(StubBench(lines_without("phase_case")))
    collector.phase_check()
    assert set(collector.failures) == {"phase_bound_lag_s", "phase_bound_lead_s"}
    assert collector.values["phase_bound_lag_s"] is None
