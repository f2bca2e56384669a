"""Readers of the logic flow's reports, on excerpts of a real run"""

from pathlib import Path

import pytest

from flow.reports import ReportError, cell_count, route_violations, timing_figures, worst_figures

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_route_clean():
    assert route_violations("", read("flow_route.log")) == 0


def test_route_three_violations():
    assert route_violations(read("flow_route_three_drc.rpt"), read("flow_route_three.log")) == 3


def test_route_report_and_log_disagree():
    with pytest.raises(ReportError, match="lists 3"):
        route_violations(read("flow_route_three_drc.rpt"), read("flow_route.log"))
    with pytest.raises(ReportError, match="lists 0"):
        route_violations("", read("flow_route_three.log"))


def test_route_unfinished_or_missing():
    unfinished = read("flow_route.log").replace("Complete detail routing", "")
    with pytest.raises(ReportError, match="does not end"):
        route_violations("", unfinished)
    with pytest.raises(ReportError, match="no violation count"):
        route_violations("", "")


def test_route_garbled_report():
    garbled = read("flow_route_three_drc.rpt").replace("violation type:", "violation kind:", 1)
    with pytest.raises(ReportError, match="unreadable"):
        route_violations(garbled, read("flow_route_three.log"))


def test_cells_without_fill_and_taps():
    # 8778 in all, less 5355 fill and 773 tap cells
    assert cell_count(read("flow_cells.log")) == 2650


def test_cells_garbled_or_missing():
    with pytest.raises(ReportError, match="add up"):
        cell_count(read("flow_cells.log").replace("5355", "5356"))
    with pytest.raises(ReportError, match="no total"):
        cell_count(read("flow_cells.log").replace("Total", "#"))
    with pytest.raises(ReportError, match="found 0"):
        cell_count("")


def test_timing_figures():
    assert timing_figures(read("flow_timing.log")) == (0.32, 0.3468)


def test_timing_negative_slack_kept():
    text = read("flow_timing.log").replace("setup_slack_ns = 0.3200", "setup_slack_ns = -0.3200")
    assert timing_figures(text) == (-0.32, 0.3468)


def test_timing_garbled_or_missing():
    with pytest.raises(ReportError, match="not a number"):
        timing_figures(read("flow_timing.log").replace("0.3468", "0.34.68"))
    with pytest.raises(ReportError, match="found 0"):
        timing_figures(read("flow_timing.log").replace("hold_slack_ns", "hold"))
    with pytest.raises(ReportError, match="found 2"):
        timing_figures(read("flow_timing.log") + "setup_slack_ns = 1.0\n")
    with pytest.raises(ReportError, match="no path"):
        timing_figures(read("flow_timing.log").replace("0.3200", "1e+30"))


def test_worst_of_the_corners_in_both_orders():
    assert worst_figures({"slow": (0.32, 0.35), "fast": (1.16, 0.10)}) == (0.32, 0.10)
    assert worst_figures({"fast": (0.32, 0.35), "slow": (1.16, 0.10)}) == (0.32, 0.10)
    assert worst_figures({"slow": (-0.5, 0.2), "fast": (0.1, -0.05)}) == (-0.5, -0.05)


def test_worst_needs_both_corners():
    with pytest.raises(ReportError, match="fast"):
        worst_figures({"slow": (0.32, 0.35)})
