#!/usr/bin/env python3
"""Closed loop on transistors"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.parameters import DIVIDE, REFERENCE_HZ, TRIM_CODE, Collector, deck
from sim import measure
from sim.bench import Bench
from sim.loop_measure import vctrl_for_frequency

RELEASE_S = 20e-9
REFERENCE_LEAD_S = 2.6e-9
STOP_S = 1.1e-6
MINIMUM_INITIAL_ERROR_S = 1e-9
LAST_CYCLES = 16


def main():
    bench = Bench("loop")

    # parameter set at this corner
    collector = Collector(bench)
    values = collector.collect()
    (bench.folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    if values["band"] is None or values["tuning_frequency_hz"] is None:
        raise SystemExit("no band or tuning curve, so the loop cannot be preset")

    # preset at the curve's lock point, reference late by a few ns
    target = DIVIDE * REFERENCE_HZ
    preset = vctrl_for_frequency(values["tuning_vctrl_v"], values["tuning_frequency_hz"], target)
    bench.figure("vctrl_preset_v", preset)
    period = 1 / REFERENCE_HZ
    delay = RELEASE_S % period + REFERENCE_LEAD_S
    text = deck("loop.sp", band=values["band"], trim=TRIM_CODE, vpre=preset, tref=period,
                trelease=RELEASE_S, tdelay=delay, tstop=STOP_S)
    figures, _ = bench.run("loop", text)
    if figures.get("loop_done") != 1:
        raise SystemExit("the loop run did not finish")

    # phase error at each reference edge after release
    time, reference, feedback, vctrl, current = measure.load_table(
        bench.folder / "loop" / "loop.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vdd)"])
    level = bench.vdd / 2
    reference_edges = measure.crossings(time, reference, level)
    feedback_edges = measure.crossings(time, feedback, level)
    reference_edges = reference_edges[reference_edges > RELEASE_S]
    if reference_edges.size < 2 * LAST_CYCLES + 1 or feedback_edges.size < 2 * LAST_CYCLES:
        raise SystemExit("too few edges in the loop run")
    errors = measure.phase_errors(reference_edges, feedback_edges)
    np.savetxt(bench.folder / "phase_error.txt", np.column_stack([reference_edges, errors]),
               header="reference_edge_s phase_error_s")
    bench.figure("initial_error_ps", errors[0] * 1e12)
    if abs(errors[0]) < MINIMUM_INITIAL_ERROR_S:
        raise SystemExit(f"initial phase error {errors[0] * 1e12:.0f} ps is under 1 ns")
    earlier, _ = measure.worst_absolute(errors[-2 * LAST_CYCLES:-LAST_CYCLES])
    worst, _ = measure.worst_absolute(errors[-LAST_CYCLES:])
    bench.progress(f"largest error {earlier * 1e12:.1f} ps over the 16 cycles before the last 16")
    bench.figure("lock_error_ps", worst * 1e12)
    start, stop = reference_edges[-LAST_CYCLES - 1], reference_edges[-1]
    bench.figure("vctrl_locked_v", measure.average(time, vctrl, start, stop))
    bench.figure("power_mw", -measure.average(time, current, start, stop) * bench.vdd * 1e3)
    bench.figure("loop_cpu_s", bench.child_cpu_seconds(), 5)

    if values["failures"]:
        raise SystemExit("parameters failed: " + "; ".join(
            f"{key}: {reason}" for key, reason in values["failures"].items()))


if __name__ == "__main__":
    main()
