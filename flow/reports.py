"""Readers of the flow's reports"""

import math
import re


class ReportError(Exception):
    pass


def route_violations(drc_report, route_log):
    """Violations left by the detailed router: the entries of its final DRC report, which must
    agree with the last count in its log."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    if "Complete detail routing" not in route_log:
        raise ReportError("the detailed router's log does not end its routing")

    entries = 0
    for line in drc_report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not re.match(r"^\s+(srcs:|bbox\s*=|comment:)", line):
            raise ReportError(f"unreadable line in the DRC report: {line!r}")
    if entries != int(counts[-1]):
        raise ReportError(f"the DRC report lists {entries} violations and the log counts {counts[-1]}")
    return entries


def cell_count(final_log):
    """Cells of the final design that are not fill or tap cells, from report_cell_usage."""
    tables = final_log.split("Cell type report:")
    if len(tables) != 2:
        raise ReportError(f"expected one cell type report in the final log, found {len(tables) - 1}")
    counts = {}
    for line in tables[1].splitlines()[1:]:
        row = re.match(r"^\s+([A-Za-z][A-Za-z -]*?)\s+(\d+)\s+[\d.]+\s*$", line)
        if not row:
            break
        counts[row.group(1)] = int(row.group(2))
    if "Total" not in counts:
        raise ReportError("the cell type report has no total")
    cells = counts.pop("Total")
    if sum(counts.values()) != cells:
        raise ReportError(f"the cell type report's rows add up to {sum(counts.values())}, not its total {cells}")
    return cells - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)


def timing_figures(timing_log):
    """Worst setup and hold slack (ns) of one corner's timing run."""
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        lines = re.findall(rf"^{name} = (\S+)\s*$", timing_log, re.MULTILINE)
        if len(lines) != 1:
            raise ReportError(f"expected one `{name} = X` line, found {len(lines)}")
        try:
            value = float(lines[0])
        except ValueError:
            raise ReportError(f"{name} is not a number: {lines[0]!r}") from None
        # OpenSTA gives a huge slack when no path is timed
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"{name} = {lines[0]} means that no path was timed")
        figures[name] = value
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def worst_figures(corners, required=("slow", "fast")):
    """Worst setup and hold slack over the corners, each corner's (setup, hold) given by name."""
    missing = [corner for corner in required if corner not in corners]
    if missing:
        raise ReportError(f"no timing at the {', '.join(missing)} corner")
    return (min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values()))
