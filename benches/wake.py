#!/usr/bin/env python3
"""Standby and wake of the whole transistor loop"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from benches.parameters import DIVIDE, REFERENCE_HZ, Collector, deck
from model import analysis
from model import parameters as model_parameters
from sim import measure, wake
from sim.bench import Bench
from sim.measure import MeasurementError
from sim.ngspice import SimulationError, parse_figures

PERIOD_S = 1 / REFERENCE_HZ
LOGIC_PERIOD_S = 2 * PERIOD_S
CLOCK_TO_OUTPUT_S = 0.4e-9
REFERENCE_DELAY_S = 5e-9

# The divider's first fb edge comes about 1 ns after div_rst_n rises
DIVIDER_LATENCY_S = 1e-9

# Reference edges from the first release to the standby write, logic cycles in standby,
# WAKE_TIME at its reset value
LOCKED_REFERENCES = 6
STANDBY_LOGIC_CYCLES = 3
WAKE_TIME_CYCLES = 16

# Standby power over one logic cycle from 24 ns after the controls fall. out_en falls 12 ns after
# the other controls and the supply current takes about 8 ns more to settle.
POWER_WINDOW_S = (24e-9, 40e-9)

# Lock: every fb period within 100 ppm of the reference for at least 16 periods to the end of
# the run; the deck stops once 20 periods near its end are within 90 ppm, checked every 8
# references from 30 references after the release
LOCK_PPM = 100
LOCK_CYCLES = 16
STOP_PPM = 90
STOP_CYCLES = 20
FIRST_CHECK_S = 30 * PERIOD_S
CHECK_S = 8 * PERIOD_S
LONGEST_RELOCK_S = 2e-6

# Secant steps on the count deck to the lock point
LOCK_POINT_STEP_V = 0.1
LOCK_POINT_STEPS = 4
LOCK_POINT_PPM = 50


def schedule():
    """Control times of the run, on the reference edges at which the logic moves them."""
    rising = lambda index: REFERENCE_DELAY_S + index * PERIOD_S
    falling = lambda index: rising(index) + PERIOD_S / 2 + CLOCK_TO_OUTPUT_S
    standby = falling(2 + LOCKED_REFERENCES)
    wake_edge = standby + STANDBY_LOGIC_CYCLES * LOGIC_PERIOD_S
    release = wake_edge + (WAKE_TIME_CYCLES + 1) * LOGIC_PERIOD_S
    return {"tdelay": REFERENCE_DELAY_S, "tclkq": CLOCK_TO_OUTPUT_S, "tref": PERIOD_S,
            "trelease": rising(2) - DIVIDER_LATENCY_S, "tstandby": standby, "twake": wake_edge,
            "trewake": release, "tfirst": release + FIRST_CHECK_S, "tcheck": CHECK_S,
            "tstop": release + LONGEST_RELOCK_S, "hold": STOP_CYCLES, "ppm": STOP_PPM}


def lock_point(bench, collector, target):
    """vctrl at which the chosen band's count meets the target, by secant steps from vmid."""
    band = collector.values["band"]
    points = [collector.values["vmid_v"]]
    points.append(points[0] + LOCK_POINT_STEP_V)
    counts = [collector.count(band, vctrl=vctrl) for vctrl in points]
    for _ in range(LOCK_POINT_STEPS):
        slope = (counts[-1] - counts[-2]) / (points[-1] - points[-2])
        if not slope > 0:
            raise MeasurementError(f"band {band} does not rise with vctrl near {points[-1]:.3f} V")
        points.append(points[-1] + (target - counts[-1]) / slope)
        counts.append(collector.count(band, vctrl=points[-1]))
        if abs(counts[-1] / target - 1) < LOCK_POINT_PPM * 1e-6:
            break
    else:
        raise MeasurementError(f"no vctrl within {LOCK_POINT_PPM} ppm of the target after {LOCK_POINT_STEPS} steps")
    bench.progress(f"lock point {points[-1]:.4f} V, {(counts[-1] / target - 1) * 1e6:+.0f} ppm by count")
    return points[-1]


def after(edges, start):
    return edges[edges > start]


def relock_figures(bench, times, path, figures):
    """Standby power, held vctrl, first error and wake-to-lock of the transistor run, into figures,
    which keeps those measured before a failure."""
    time, reference, feedback, vctrl, current, phase_high = measure.load_table(
        path, ["time", "v(ref)", "v(fb)", "v(vctrl)", "i(vdd)", "v(phase_high)"])
    level = bench.vdd / 2
    reference_edges = measure.crossings(time, reference, level)
    reference_falls = measure.crossings(time, reference, level, rising=False)
    feedback_edges = measure.crossings(time, feedback, level)

    # lock before standby
    locked = feedback_edges[(feedback_edges > times["trelease"]) & (feedback_edges < times["tstandby"])]
    errors = wake.period_errors_ppm(locked, PERIOD_S)
    bench.progress(f"before standby: {errors.size} fb periods, "
                   f"{', '.join(f'{value:+.0f}' for value in errors)} ppm")
    figures["locked_worst_ppm"] = float(np.max(np.abs(errors)))
    start_errors = measure.phase_errors(after(reference_edges, times["trelease"]), locked)
    figures["start_error_ps"] = float(start_errors[0] * 1e12)

    # standby power and held vctrl
    low, high = (times["tstandby"] + offset for offset in POWER_WINDOW_S)
    figures["standby_uw"] = wake.supply_power(time, current, bench.vdd, low, high) * 1e6
    figures["vctrl_standby_v"] = measure.average(time, vctrl, low, high)

    # first error after the wake's release, and vctrl there
    released = after(feedback_edges, times["trewake"])
    references = after(reference_edges, times["trewake"])
    figures["release_error_ps"] = float(measure.phase_errors(references[:1], released)[0] * 1e12)
    figures["first_reference_s"] = float(references[0])
    figures["vctrl_release_v"] = measure.average(time, vctrl, times["trewake"] - PERIOD_S, times["trewake"])

    # relock on fb, and the phase check read on every reference falling edge as the logic reads it
    settled = wake.settled_edge(released, PERIOD_S, LOCK_PPM, LOCK_CYCLES)
    figures["wake_to_lock_us"] = (settled - times["twake"]) * 1e6
    figures["release_to_lock_us"] = (settled - times["trewake"]) * 1e6
    samples = after(reference_falls, times["trewake"])
    try:
        clear = wake.stays_low(samples, np.interp(samples, time, phase_high), level, LOCK_CYCLES)
        figures["phase_low_us"] = (clear - times["twake"]) * 1e6
    except MeasurementError as error:
        bench.progress(f"phase_high does not stay low: {error}")


def model_figures(bench, collector, figures, times):
    """The relock row's worst case at 125 MHz, and the model started as the transistor run's release."""
    values = dict(collector.values)
    values.update(trim_code=collector.trim, temperature_c=bench.temperature)
    (bench.folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    parameters = model_parameters.from_dict(values)
    relock, cases = analysis.relock_us(parameters, references_hz=(REFERENCE_HZ,))
    worst = max(cases, key=lambda case: case.relock_s)
    bench.progress(f"model relock {worst.direction}, phase error {worst.phase_error_s * 1e9:+.1f} ns")
    result = {"model_relock_us": relock}

    # Model time 0 is the reference edge a period before the first one that the run's first error names
    settle = analysis.relock_settle(parameters, REFERENCE_HZ, figures["vctrl_release_v"],
                                    figures["release_error_ps"] * 1e-12, 0.0, parameters.band,
                                    analysis.RELOCK_RUN_S)
    settled = figures["first_reference_s"] - PERIOD_S + settle
    result["model_release_to_lock_us"] = (settled - times["trewake"]) * 1e6
    return result


def run(bench):
    failed = []
    collector = Collector(bench, prefix="parameters")

    # band and trim as the loop bench finds them, then the lock point by count
    collector.pump()
    for step in (collector.power_up_trim, collector.choose_band, collector.retrim):
        step()
    vctrl = lock_point(bench, collector, DIVIDE * REFERENCE_HZ)
    bench.figure("vctrl_lock_v", vctrl)
    bench.figure("setup_cpu_s", bench.child_cpu_seconds(), 4)

    # transistor run through standby and the wake
    times = schedule()
    bench.progress("control times " + ", ".join(f"{name} {times[name] * 1e9:.1f} ns" for name in
                                                 ("trelease", "tstandby", "twake", "trewake", "tstop")))
    used = bench.child_cpu_seconds()
    try:
        deck_figures, _ = bench.run("transistors", deck("wake.sp", band=collector.values["band"], trim=collector.trim,
                                                        vpre=vctrl, **times), pauses=True)
    except SimulationError as error:
        failed.append(str(error))
        deck_figures = parse_figures((bench.folder / "transistors/deck.log").read_text(errors="replace"))
    bench.figure("transistor_cpu_s", bench.child_cpu_seconds() - used, 4)
    if "wake_end_s" not in deck_figures or "wake_stopped_in_lock" not in deck_figures:
        raise SystemExit("the transistor run printed no end time: " + "; ".join(failed))
    bench.progress(f"transistor run ended at {deck_figures['wake_end_s'] * 1e9:.0f} ns, "
                   + ("in lock by the deck's check" if deck_figures["wake_stopped_in_lock"] > 0.5
                      else "at its longest, without lock by the deck's check"))
    figures = {}
    try:
        relock_figures(bench, times, bench.folder / "transistors/wake.txt", figures)
    except MeasurementError as error:
        failed.append(f"transistor run: {error}")
    for name in ("standby_uw", "vctrl_standby_v", "locked_worst_ppm", "start_error_ps", "release_error_ps",
                 "vctrl_release_v", "wake_to_lock_us", "release_to_lock_us", "phase_low_us"):
        if name in figures:
            bench.figure(name, figures[name], 5)
        elif name == "phase_low_us":
            failed.append("phase_high did not stay low within the run")

    # model relock from this run's own parameter set
    used = bench.child_cpu_seconds()
    bench.together(collector.dead_zone, collector.pump_load, lambda: collector.tuning(drift=True),
                   collector.capacitance)
    collector.pulse()
    if "release_error_ps" in figures:
        try:
            for name, value in model_figures(bench, collector, figures, times).items():
                bench.figure(name, value, 4)
        except (ValueError, MeasurementError) as error:
            failed.append(f"model: {error}")
    bench.figure("model_cpu_s", bench.child_cpu_seconds() - used, 4)
    bench.figure("wake_cpu_s", bench.child_cpu_seconds(), 5)
    if collector.failures:
        failed += [f"{key}: {reason}" for key, reason in collector.failures.items()]
    if failed:
        raise SystemExit("failed: " + "; ".join(failed))


def summary(paths):
    """Table of the corners' figures, failing where a corner's run failed or lacks a figure.

    A failed run leaves its figures in run.txt beside the file it did not write.
    """
    columns = ("standby_uw", "wake_to_lock_us", "release_to_lock_us", "phase_low_us", "model_relock_us",
               "model_release_to_lock_us", "transistor_cpu_s", "wake_cpu_s")
    print("corner " + " ".join(columns))
    missing = []
    for path in map(Path, paths):
        corner = path.parent.name
        if not path.exists():
            missing.append(f"{corner} (run failed)")
            path = path.with_name("run.txt")
        try:
            figures = parse_figures(path.read_text())
        except OSError:
            missing.append(f"{corner} (no run)")
            continue
        print(corner + " " + " ".join(f"{figures[name]:.4g}" if name in figures else "-" for name in columns))
        missing += [f"{corner} {name}" for name in columns if name not in figures]
    if missing:
        raise SystemExit("no figures for " + ", ".join(missing))


def main():
    parser = argparse.ArgumentParser(description="standby and wake on the transistor loop at one corner")
    parser.add_argument("--summary", nargs="+", metavar="FIGURES", help="corner figure files to tabulate")
    arguments = parser.parse_args()
    if arguments.summary:
        summary(arguments.summary)
        return
    run(Bench("wake"))


if __name__ == "__main__":
    main()
