#!/usr/bin/env python3
"""Closed loop in two runs, with the model beside each"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np
from scipy.optimize import brentq

from benches.parameters import DIVIDE, REFERENCE_HZ, Collector, deck
from model import loop as loop_model
from model import parameters as model_parameters
from sim import measure
from sim.bench import Bench
from sim.loop_compare import correction_sign, count_errors, gain_error_pct, gain_scale, trace_difference_pct
from sim.loop_measure import vctrl_for_frequency

PERIOD_S = 1 / REFERENCE_HZ
RELEASE_S = 20e-9
REFERENCE_LEAD_S = 2.6e-9
MINIMUM_INITIAL_ERROR_S = 1e-9
LAST_CYCLES = 16
SETTLING_LAG_S = 1.5e-9
SETTLING_CYCLES = 240
SETTLED_S = 5e-12
TRANSISTOR_CYCLES = 14
POWER_CYCLES = 8
CURVE_POINTS = 7


def edges_after_release(bench, path, columns, minimum):
    """Waveforms, reference edges after release with a whole feedback edge each, and their errors."""
    waves = measure.load_table(path, ["time", "v(ref)", "v(fb)"] + columns)
    time, reference, feedback = waves[:3]
    level = bench.vdd / 2
    reference_edges = measure.crossings(time, reference, level)
    feedback_edges = measure.crossings(time, feedback, level)
    reference_edges = reference_edges[(reference_edges > RELEASE_S) & (reference_edges < time[-1] - PERIOD_S / 2)]
    if reference_edges.size < minimum or feedback_edges.size < minimum:
        raise SystemExit(f"too few edges in {path.name}")
    errors = measure.phase_errors(reference_edges, feedback_edges)
    if abs(errors[0]) < MINIMUM_INITIAL_ERROR_S:
        raise SystemExit(f"initial phase error {errors[0] * 1e12:.0f} ps in {path.name} is under 1 ns")
    return waves, reference_edges, feedback_edges, errors


def model_trace(parameters, vctrl, errors, scale=1.0):
    """Model phase error at the same reference edges, from the run's preset and first error.

    The model's start error is the lag the first feedback edge would have at the preset
    frequency, while the run's first error already has the first up pulse's speed-up in it.
    The start error is solved so that the model's first edge matches the run's. scale
    multiplies the model's pump current.
    """
    if scale != 1.0:
        parameters = parameters.replace(pump_current_a=scale * parameters.pump_current_a)

    def first(start):
        trace = loop_model.simulate(parameters, REFERENCE_HZ, vctrl, start, 1, band=parameters.band)
        return float(trace.phase_error[0]) - float(errors[0])

    margin = 0.2 * abs(errors[0])
    start = brentq(first, errors[0] - margin, errors[0] + margin, xtol=1e-15)
    trace = loop_model.simulate(parameters, REFERENCE_HZ, vctrl, start, errors.size, band=parameters.band)
    return trace.phase_error


def save_trace(path, edges, measured, model):
    np.savetxt(path, np.column_stack([edges, measured, model]),
               header="reference_edge_s run_phase_error_s model_phase_error_s")


def main():
    bench = Bench("loop")

    # parameter set at this corner
    collector = Collector(bench)
    values = collector.collect(standby=False)
    (bench.folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    if values["band"] is None or values["tuning_frequency_hz"] is None or collector.vctrl_load_f is None:
        raise SystemExit("no band, tuning curve or vctrl load, so the loop cannot be built")
    parameters = model_parameters.from_dict(values)

    # settling run, behavioural oscillator and dividers on the curve
    target = DIVIDE * REFERENCE_HZ
    preset = vctrl_for_frequency(values["tuning_vctrl_v"], values["tuning_frequency_hz"], target)
    bench.figure("vctrl_preset_v", preset)
    delay = RELEASE_S % PERIOD_S + REFERENCE_LEAD_S
    first_reference = delay + np.ceil((RELEASE_S - delay) / PERIOD_S) * PERIOD_S
    if len(values["tuning_vctrl_v"]) != CURVE_POINTS:
        raise SystemExit(f"the settling deck takes a curve of {CURVE_POINTS} points")
    curve = {f"v{index}": vctrl for index, vctrl in enumerate(values["tuning_vctrl_v"])}
    curve.update({f"f{index}": frequency for index, frequency in enumerate(values["tuning_frequency_hz"])})
    phase = 360 * ((0.5 - REFERENCE_HZ * (first_reference + SETTLING_LAG_S)) % 1)
    stop = first_reference + (SETTLING_CYCLES + 0.6) * PERIOD_S
    text = deck("loop_settling.sp", **curve, cvar=collector.vctrl_load_f, vpre=preset, phase0=phase,
                tref=PERIOD_S, trelease=RELEASE_S, tdelay=delay, tstop=stop)
    figures, _ = bench.run("settling", text)
    measure.reached(figures, "settling_end_s", stop)
    waves, edges, _, errors = edges_after_release(bench, bench.folder / "settling/settling.txt", ["v(vctrl)"],
                                                2 * LAST_CYCLES)
    time, vctrl = waves[0], waves[3]
    bench.progress(f"settling run: initial phase error {errors[0] * 1e12:.0f} ps over {errors.size} cycles")
    earlier, _ = measure.worst_absolute(errors[-2 * LAST_CYCLES:-LAST_CYCLES])
    worst, _ = measure.worst_absolute(errors[-LAST_CYCLES:])
    bench.progress(f"settling run: largest error {earlier * 1e12:.1f} ps over the 16 cycles before the last 16")
    if abs(worst - earlier) > SETTLED_S:
        raise SystemExit(f"the settling run has not settled: {earlier * 1e12:.1f} then {worst * 1e12:.1f} ps")

    # lock figures from the settling run
    bench.progress("settling run: lock_error_ps and vctrl_locked_v")
    bench.figure("lock_error_ps", worst * 1e12)
    locked = measure.average(time, vctrl, edges[-LAST_CYCLES - 1], edges[-1])
    bench.figure("vctrl_locked_v", locked)

    # model against the settling run
    model = model_trace(parameters, preset, errors)
    save_trace(bench.folder / "settling_trace.txt", edges, errors, model)
    bench.progress("settling run against the model: model_error_settling_pct")
    bench.figure("model_error_settling_pct", trace_difference_pct(errors, model))

    # transistor run, started at the settling run's locked vctrl with a reference phase step
    stop = first_reference + (TRANSISTOR_CYCLES + 0.6) * PERIOD_S
    text = deck("loop.sp", band=values["band"], trim=collector.trim, vpre=locked, tref=PERIOD_S,
                trelease=RELEASE_S, tdelay=delay, tstop=stop)
    figures, _ = bench.run("transistors", text)
    measure.reached(figures, "loop_end_s", stop)
    waves, edges, feedback_edges, errors = edges_after_release(
        bench, bench.folder / "transistors/loop.txt", ["v(vctrl)", "i(vdd)", "v(xpll.outp)", "v(xpll.outn)"],
        TRANSISTOR_CYCLES)
    time, vctrl, current = waves[0], waves[3], waves[4]
    np.savetxt(bench.folder / "phase_error.txt", np.column_stack([edges, errors]),
               header="reference_edge_s phase_error_s")

    # count, sign and power from the transistor run
    bench.progress(f"transistor run: {errors.size} cycles, initial_error_ps, count_errors, "
                   "correction_sign, power_mw")
    bench.figure("initial_error_ps", errors[0] * 1e12)
    oscillator_edges = measure.crossings(time, waves[5] - waves[6], 0.0)
    counted = feedback_edges[feedback_edges > RELEASE_S]
    counts = count_errors(counted, oscillator_edges, DIVIDE)
    bench.progress(f"transistor run: {DIVIDE} oscillator cycles expected in each of {counted.size - 1} feedback cycles")
    bench.figure("count_errors", counts)
    means = [measure.average(time, vctrl, first, second) for first, second in zip(edges[:-1], edges[1:])]
    start = measure.average(time, vctrl, edges[0] - PERIOD_S, edges[0])
    sign = correction_sign(errors, means, start)
    bench.figure("correction_sign", sign)
    bench.figure("power_mw", -measure.average(time, current, edges[-POWER_CYCLES - 1], edges[-1]) * bench.vdd * 1e3)

    # model against the transistor run
    model = model_trace(parameters, locked, errors)
    save_trace(bench.folder / "transistor_trace.txt", edges, errors, model)
    # Judge the model by the gain scale that fits the transistor run best, which a wrong gain moves;
    # the trace difference passes half and 1.5 times the gain, so it is printed only
    bench.progress("transistor run against the model: model_gain_scale, model_error_pct (gain fit), "
                   "model_trace_difference_pct")
    scale = gain_scale(errors, lambda scale: model_trace(parameters, locked, errors, scale))
    bench.figure("model_gain_scale", scale)
    bench.figure("model_error_pct", gain_error_pct(scale))
    bench.figure("model_trace_difference_pct", trace_difference_pct(errors, model))
    bench.figure("loop_cpu_s", bench.child_cpu_seconds(), 5)

    failed = []
    if counts != 0:
        failed.append(f"{counts} feedback cycles without exactly {DIVIDE} oscillator cycles")
    if sign != 1:
        failed.append(f"correction sign {sign}")
    failed += [f"parameters {key}: {reason}" for key, reason in values["failures"].items()]
    if failed:
        raise SystemExit("failed: " + "; ".join(failed))


if __name__ == "__main__":
    main()
