#!/usr/bin/env python3
"""Phase check bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import phase_check
from sim.bench import Bench
from sim.measure import MeasurementError

DECK = Path(__file__).resolve().parent / "cells/phase_check.sp"


def main():
    bench = Bench("phase")
    _, log = bench.run("phase_check", DECK.read_text())
    try:
        figures = phase_check.figures(log, bench.vdd)
    except MeasurementError as error:
        raise SystemExit(f"phase check: {error}")
    bench.figure("phase_bound_lag_s", figures["phase_bound_lag_s"])
    bench.figure("phase_bound_lead_s", figures["phase_bound_lead_s"])
    bench.figure("phase_settle_s", figures["phase_settle_s"])
    bench.figure("phase_missing_reference_high", figures["phase_missing_reference_high"], 1)
    bench.figure("phase_check_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
