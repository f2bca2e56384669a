#!/usr/bin/env python3
"""Loop model parameters from the block benches"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from sim import measure, oscillator, phase_check
from sim.bench import Bench
from sim.loop_measure import (comparator_threshold, dead_zone, pulse_factors, pump_gain, settled_reading,
                               start_time, step_capacitance, vctrl_for_frequency, with_params)
from sim.measure import MeasurementError

BENCHES = Path(__file__).resolve().parent
REFERENCE_HZ = 125e6
DIVIDE = 32

# Band and trim registers' reset values: the logic runs its first trim search at this band
TRIM_BAND = 16
RESET_TRIM = 8
STEP_CHARGE_C = 100e-15
STEP_START_S = 14e-9
GENERATED = ("made by `make parameters` (benches/parameters.py) from the block benches at each corner; "
             "do not edit by hand")
KEYS = ["corner", "divide", "band", "tuning_vctrl_v", "tuning_frequency_hz", "band_vctrl_v",
        "band_frequency_hz", "pump_current_a", "pump_offset_s", "dead_zone_s", "resistance_ohm",
        "c1_f", "c2_f", "vmid_v", "vctrl_low_v", "vctrl_high_v", "bias_wake_s",
        "oscillator_start_s", "drift_hz", "trim_amplitude_v", "trim_amp_high",
        "amp_high_threshold_v", "trim_code", "table_trim_code", "trim_pull_hz", "temperature_c",
        "phase_bound_lead_s", "phase_bound_lag_s", "pump_pulse_age_s", "pump_up_factor", "pump_down_factor",
        "standby_vctrl_v"]


def deck(name, **values):
    return with_params((BENCHES / name).read_text(), values)


def trim_search(bench, band, vctrl, step="trim", header=None):
    """The logic's 4-bit search on the transistor detector and comparator at one band, with the
    bench's model header unless another is given."""
    figures, _ = bench.run(step, deck("trim.sp", band=band, vctrl=vctrl), header=header)
    for name in ("trim_code", "amplitude_v"):
        if name not in figures:
            raise RuntimeError(f"the {step} run printed no {name}")
    for weight in (8, 4, 2, 1):
        code = figures.get(f"trim_step_{weight}_code")
        high = figures.get(f"trim_step_{weight}_amp_high")
        if code is None or high is None:
            raise RuntimeError(f"the {step} search has no step of weight {weight}")
        bench.progress(f"{step} band {band} step {weight}: code {code:.0f}, amp_high {high:.2f} V, "
                       f"vpk {figures[f'trim_step_{weight}_vpk_v']:.4f} V, "
                       f"vref {figures[f'trim_step_{weight}_vref_v']:.4f} V, "
                       f"amplitude {figures[f'trim_step_{weight}_amplitude_v']:.4f} V")
    return int(figures["trim_code"]), figures["amplitude_v"]


def trim_pull(frequencies, code):
    """Mean frequency change of one trim code, with its sign, from readings one code either side."""
    neighbours = oscillator._neighbours(frequencies, code, "trim code")
    return sum((frequencies[other] - frequencies[code]) / (other - code) for other in neighbours) / len(neighbours)


def charge_points(figures, count):
    """Offsets and charges per cycle of a pump deck, which must have run count offsets."""
    (points,) = required(figures, "offset_points")
    if points != count:
        raise MeasurementError(f"the pump deck ran {points:.0f} offsets, not {count}")
    offsets = required(figures, *[f"offset_{index}_s" for index in range(count)])
    charges = required(figures, *[f"charge_{index}_c" for index in range(count)])
    return offsets, charges


def required(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the run")
    return [figures[name] for name in names]


class Collector:
    """Runs the block benches in the bench's folder and gathers the parameter set."""

    def __init__(self, bench, prefix="parameters", trim=None):
        self.bench = bench
        self.prefix = prefix
        self.trim = trim
        self.values = {key: None for key in KEYS}
        self.values.update(corner=bench.corner, divide=DIVIDE)
        self.failures = {}
        self.band_counts = {}
        self.vctrl_load_f = None
        self.pump_held_offset_s = None

    def run(self, step, text):
        return self.bench.run(f"{self.prefix}/{step}", text)

    def folder(self, step):
        return self.bench.folder / self.prefix / step

    def set(self, key, value, digits=6):
        self.values[key] = value
        if isinstance(value, (int, float)):
            self.bench.figure(key, value, digits)

    def fail(self, key, reason):
        self.failures[key] = reason
        self.bench.progress(f"{key} failed: {reason}")

    def attempt(self, step, key):
        """Run one step; a failed measurement is kept against its key, and False returned."""
        try:
            step()
        except (MeasurementError, RuntimeError) as error:
            self.fail(key, str(error))
            return False
        return True

    # bias levels and held-vctrl gain
    def pump(self):
        figures, _ = self.run("pump_gain", deck("pump_gain.sp"))
        vmid, low, high = required(figures, "vmid_v", "vctrl_low_v", "vctrl_high_v")
        self.set("vmid_v", vmid)
        self.set("vctrl_low_v", low)
        self.set("vctrl_high_v", high)
        current, offset = pump_gain(*charge_points(figures, 3))
        self.pump_held_offset_s = offset
        self.bench.figure("pump_held_current_a", current, 6)
        self.bench.figure("pump_held_offset_s", offset, 6)

    # dead zone about the held gain's zero
    def dead_zone(self):
        offset = self.pump_held_offset_s
        if offset is None:
            raise RuntimeError("no held pump offset to centre the dead zone on")
        figures, _ = self.run("dead_zone", deck("pump_gain.sp", center=offset, fine=1))
        width, nearest = dead_zone(*charge_points(figures, 8))
        self.bench.progress(f"pump charge linear down to {nearest * 1e12:.2f} ps from its zero"
                            if width == 0 else f"pump charge not linear within {width * 1e12:.2f} ps of its zero")
        self.bench.figure("dead_zone_nearest_s", nearest)
        self.set("dead_zone_s", width)

    # detector-and-pump gain into the filter and the running oscillator's vctrl load
    def pump_load(self):
        if self.values["band"] is None or self.trim is None:
            raise RuntimeError("no band or trim code for the pump's load")
        figures, _ = self.run("pump_load", deck("pump_load.sp", band=self.values["band"], trim=self.trim))
        current, offset = pump_gain(*charge_points(figures, 3))
        self.set("pump_current_a", current)
        self.set("pump_offset_s", offset)

    # trim searches as the logic runs them: first at its reset band, then at the chosen band
    def power_up_trim(self):
        self.trim, amplitude = trim_search(self.bench, TRIM_BAND, self.values["vmid_v"],
                                           step=f"{self.prefix}/trim_power_up")
        self.bench.figure("trim_power_up_code", self.trim)
        self.bench.figure("amplitude_power_up_v", amplitude)

    def retrim(self):
        self.trim, amplitude = trim_search(self.bench, self.values["band"], self.values["vmid_v"],
                                           step=f"{self.prefix}/trim")
        self.bench.figure("trim_code", self.trim)
        self.bench.figure("amplitude_v", amplitude)

    # frequency at one band and code, vctrl at vmid unless given
    def count(self, band, trim=None, vctrl=None, supply_offset=0.0):
        trim = self.trim if trim is None else trim
        vctrl = self.values["vmid_v"] if vctrl is None else vctrl
        key = (band, trim, vctrl, supply_offset)
        if trim is None:
            raise RuntimeError("no trim code for a count")
        if key not in self.band_counts:
            name = f"count_b{band:02d}_t{trim:02d}" + (f"_s{round(supply_offset * 1e3):+d}mv" if supply_offset else "")
            if vctrl != self.values["vmid_v"]:
                name += f"_v{round(vctrl * 1e3)}mv"
            figures, _ = self.run(name, deck("count.sp", band=band, trim=trim, vc=vctrl, dvdd=supply_offset))
            (self.band_counts[key],) = required(figures, "frequency_hz")
            self.bench.progress(f"band {band} trim {trim} vctrl {vctrl:.3f} V supply {supply_offset * 1e3:+.0f} mV: "
                                f"{self.band_counts[key] / 1e9:.5f} GHz")
        return self.band_counts[key]

    def choose_band(self, target=DIVIDE * REFERENCE_HZ):
        band = 0
        for bit in range(4, -1, -1):
            if self.count(band | 1 << bit) >= target:
                band |= 1 << bit
        candidates = [code for code in (band - 1, band, band + 1) if 0 <= code <= 31]
        chosen = min(candidates, key=lambda code: abs(self.count(code) - target))
        self.set("band", chosen)
        return chosen

    # tuning curve, start-up and drift of the chosen band, each point its own run from reset
    def tuning(self, drift=True):
        step = "tuning_curve"
        text = deck("tuning_curve.sp", band=self.values["band"], trim=self.trim, drift=int(drift))
        runs = self.bench.together(*[lambda index=index: self.run(f"{step}_{index}", with_params(text, {"only": index}))
                                     for index in range(9 if drift else 7)])
        figures = {}
        for index, (point, _) in enumerate(runs):
            names = [name for name in point if name.startswith("point_")]
            if any(not name.startswith(f"point_{index}_") for name in names):
                raise MeasurementError(f"the run of point {index} printed {', '.join(sorted(names))}")
            figures.update(point)
        points = []
        for index in range(9 if drift else 7):
            vctrl, first, later = required(figures, f"point_{index}_vctrl_v", f"point_{index}_first_hz",
                                           f"point_{index}_later_hz")
            points.append((vctrl, first, later))
            self.bench.progress(f"vctrl {vctrl:.3f} V: {first / 1e9:.5f} then {later / 1e9:.5f} GHz")

        unsettled = []
        for vctrl, first, later in points:
            try:
                settled_reading(first, later)
            except MeasurementError as error:
                unsettled.append(f"{vctrl:.3f} V ({error})")
        curve = sorted(points[:7])
        self.set("tuning_vctrl_v", [point[0] for point in curve])
        self.set("tuning_frequency_hz", [point[2] for point in curve])
        gains = np.diff([point[2] for point in curve]) / np.diff([point[0] for point in curve])
        self.bench.figure("gain_min_hz_per_v", float(gains.min()))
        self.bench.figure("gain_max_hz_per_v", float(gains.max()))
        if unsettled:
            self.fail("tuning_frequency_hz", "readings 50 ns apart differ by more than 0.05 % at "
                      + ", ".join(unsettled))
        if not drift:
            self.bench.progress("no drift points asked for, so drift_hz stays null")
        elif unsettled:
            self.bench.progress(f"drift from these readings {(points[8][2] - points[7][2]) / 1e6:.1f} MHz, "
                                "not used")
        else:
            self.set("drift_hz", points[8][2] - points[7][2])

        time, differential = measure.load_table(self.folder(f"{step}_0") / "start.txt", ["time", "vd"])
        self.set("oscillator_start_s", start_time(time, differential))

    # trim pull at the chosen band, vctrl at vmid, from counts given or run here
    def pull(self, frequencies=None):
        band, code = self.values["band"], self.trim
        if frequencies is None:
            frequencies = {other: self.count(band, trim=other) for other in (code - 1, code, code + 1)
                           if 0 <= other < 16}
        else:
            self.bench.progress(f"trim pull from the counts at codes {sorted(frequencies)} given by the caller")
        self.set("trim_pull_hz", trim_pull(frequencies, code))

    # shunt capacitance on vctrl and the filter's elements
    def capacitance(self):
        step = "vctrl_cap"
        figures, _ = self.run(step, deck("vctrl_cap.sp", band=self.values["band"], trim=self.trim,
                                         qstep=STEP_CHARGE_C, tstep=STEP_START_S))
        resistance, total, filter_c2, stop = required(figures, "resistance_ohm", "filter_c_total_f", "filter_c2_f",
                                                      "step_stop_s")
        measure.reached(figures, "step_end_s", stop)
        self.set("resistance_ohm", resistance)
        self.set("c1_f", total - filter_c2)
        time, vctrl, zero = measure.load_table(self.folder(step) / "step.txt",
                                               ["time", "v(vctrl)", "v(xpll.xfilter.zero)"])
        shunt = step_capacitance(time, vctrl, zero, resistance, STEP_CHARGE_C, STEP_START_S, 1e-9)
        self.vctrl_load_f = shunt - filter_c2
        self.bench.figure("c_vctrl_f", self.vctrl_load_f, 4)
        self.set("c2_f", shunt)

    # pump current against a pulse's age, one pulse from the band's lock point into the vctrl load
    def pulse(self):
        if self.vctrl_load_f is None or self.values["tuning_frequency_hz"] is None:
            raise RuntimeError("no vctrl load or tuning curve for the pump's pulses")
        lock = vctrl_for_frequency(self.values["tuning_vctrl_v"], self.values["tuning_frequency_hz"],
                                   DIVIDE * REFERENCE_HZ)
        figures, _ = self.run("pump_pulse", deck("pump_pulse.sp", vpre=lock, cvar=self.vctrl_load_f))
        (points,) = required(figures, "pulse_points")
        offsets = required(figures, *[f"pulse_{index}_s" for index in range(int(points))])
        charges = required(figures, *[f"pulse_{index}_c" for index in range(int(points))])
        ages, up, down = pulse_factors(offsets, charges)
        self.bench.progress(f"pump pulses from {lock:.3f} V: up factors {', '.join(f'{value:.3f}' for value in up)}, "
                            f"down factors {', '.join(f'{value:.3f}' for value in down)} after ages "
                            f"{', '.join(f'{age * 1e12:.0f}' for age in ages)} ps")
        self.set("pump_pulse_age_s", list(ages))
        self.set("pump_up_factor", list(up))
        self.set("pump_down_factor", list(down))
        self.bench.figure("pump_down_factor_last", down[-1], 4)

    # bias wake time from its own bench
    def wake(self):
        path = BENCHES / "cells/bias_wake.sp"
        if not path.exists():
            self.fail("bias_wake_s", "no wake bench")
            return
        figures, _ = self.run("bias_wake", path.read_text())
        if "bias_wake_s" not in figures:
            self.fail("bias_wake_s", "the wake bench printed no bias_wake_s")
            return
        self.set("bias_wake_s", figures["bias_wake_s"])

    # vctrl after a long standby at 125 C, the DC point of the standby state
    def standby_level(self):
        figures, _ = self.run("standby_vctrl", deck("standby_vctrl.sp", band=self.values["band"], trim=self.trim))
        level, corner_level = required(figures, "standby_vctrl_v", "standby_vctrl_corner_v")
        self.bench.figure("standby_vctrl_corner_v", corner_level)
        self.set("standby_vctrl_v", level)

    # bounds of the lock check on either side, from its own bench
    def phase_check(self):
        try:
            _, log = self.run("phase_check", (BENCHES / "cells/phase_check.sp").read_text())
            figures = phase_check.figures(log, self.bench.vdd)
        except (MeasurementError, RuntimeError) as error:
            for key in ("phase_bound_lead_s", "phase_bound_lag_s"):
                self.fail(key, str(error))
            return
        self.set("phase_bound_lead_s", figures["phase_bound_lead_s"])
        self.set("phase_bound_lag_s", figures["phase_bound_lag_s"])

    def collect(self, standby=True, pulse=True, dead_zone=True):
        """The whole set, or without the figures that only relock and cold lock use (bias wake, drift and the
        phase check's bounds, which only the lock check reads), without the pump's pulse factors, which
        only the transient model reads, and without the dead zone, which only the transient model reads.

        Runs that do not wait on each other's results run side by side, up to the bench's workers."""
        if not pulse:
            self.bench.progress("pump pulse factors not measured: the loop's gain and margin do not use them")
        if not standby:
            self.bench.progress("bias wake, drift and phase check bounds not measured: this set runs neither "
                                "relock nor cold lock, and without the bounds the model's lock check stays idle")
        if not dead_zone:
            self.bench.progress("dead zone not measured: this bench's figures do not use it")

        # the search in order: reset band's trim, band, trim at the band; a failure ends it
        def search():
            for step, key in [(self.power_up_trim, "trim"), (self.choose_band, "band"), (self.retrim, "trim")]:
                if not self.attempt(step, key):
                    return False
            return True

        if self.attempt(self.pump, "vmid_v"):
            beside = [lambda: self.attempt(self.dead_zone, "dead_zone_s")] if dead_zone else []
            if standby:
                beside += [lambda: self.attempt(self.phase_check, "phase_bound_lead_s"),
                           lambda: self.attempt(self.wake, "bias_wake_s")]
            found, *_ = self.bench.together(search, *beside)
            if found and standby:
                self.attempt(self.standby_level, "standby_vctrl_v")
            if found:
                self.bench.together(lambda: self.attempt(self.pump_load, "pump_current_a"),
                                    lambda: self.attempt(lambda: self.tuning(drift=standby), "tuning_frequency_hz"),
                                    lambda: self.attempt(self.capacitance, "c2_f"))
                if pulse:
                    self.attempt(self.pulse, "pump_pulse_age_s")
        for key in ("band_frequency_hz", "trim_amplitude_v", "trim_amp_high", "amp_high_threshold_v"):
            self.bench.progress(f"{key} left null, it comes from the blocks bench")
        result = dict(self.values)
        result["failures"] = dict(self.failures)
        return result


def merge(paths, output):
    corners = {}
    failed = []
    for path in paths:
        try:
            values = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise SystemExit(f"{path}: no parameter set ({error})")
        failed += [f"{values['corner']} {key}: {reason}" for key, reason in values.pop("failures", {}).items()]
        corners[values["corner"]] = values
    Path(output).write_text(json.dumps({"generated": GENERATED, "corners": corners}, indent=1) + "\n")
    print(f"wrote {output}", file=sys.stderr)
    if failed:
        raise SystemExit("parameters failed:\n  " + "\n  ".join(failed))


def parameter_set(bench, band, trim, controls, table, prefix="model", table_trim=None, trim_frequencies=None):
    """The model's parameters from the short block benches, at the band and code and with the tuning table given.

    table_trim is the code the table was measured at; without it table_trim_code stays null.
    trim_frequencies, counts at the band by trim code with vctrl at vmid, stand in for the pull's own counts.
    """
    collector = Collector(bench, prefix, trim)
    collector.set("band", band)
    collector.values.update(trim_code=trim, table_trim_code=table_trim,
                            temperature_c=bench.temperature)
    if table_trim is None:
        bench.progress("no trim code given for the band table, so table_trim_code stays null")
    collector.values["band_vctrl_v"] = [float(control) for control in controls]
    collector.values["band_frequency_hz"] = [[float(value) for value in row] for row in table]
    # the dead zone and the pull's own counts wait on vmid, the pulses on the curve and the vctrl load
    def held():
        if collector.attempt(collector.pump, "vmid_v"):
            bench.together(lambda: collector.attempt(collector.dead_zone, "dead_zone_s"),
                           lambda: collector.attempt(lambda: collector.pull(trim_frequencies), "trim_pull_hz"))

    def curve():
        bench.together(lambda: collector.attempt(collector.tuning, "tuning_frequency_hz"),
                       lambda: collector.attempt(collector.capacitance, "c2_f"))
        collector.attempt(collector.pulse, "pump_pulse_age_s")

    bench.together(held, curve,
                   lambda: collector.attempt(collector.pump_load, "pump_current_a"),
                   lambda: collector.attempt(collector.wake, "bias_wake_s"),
                   lambda: collector.attempt(collector.standby_level, "standby_vctrl_v"),
                   lambda: collector.attempt(collector.phase_check, "phase_bound_lead_s"))
    values = dict(collector.values)
    values["failures"] = dict(collector.failures)
    (bench.folder / f"{prefix}.json").write_text(json.dumps(values, indent=1) + "\n")
    if collector.failures:
        raise RuntimeError("parameters failed: " + "; ".join(
            f"{key}: {reason}" for key, reason in collector.failures.items()))
    return values


def trim_table(bench, values, vctrl):
    """Amplitude of every trim code at the chosen band, and the amplitude at which amp_high flips."""
    figures, _ = bench.run("trim_table", deck("trim.sp", band=values["band"], vctrl=vctrl, table=1))
    amplitudes = required(figures, *[f"trim_{code}_amplitude_v" for code in range(16)])
    decisions = required(figures, *[f"trim_{code}_amp_high" for code in range(16)])
    values["trim_amplitude_v"] = [float(value) for value in amplitudes]
    values["trim_amp_high"] = [bool(decision > bench.vdd / 2) for decision in decisions]

    # Leave the threshold null where every code reads the same, since the flip lies outside the range
    if len(set(values["trim_amp_high"])) == 1:
        side = "high" if values["trim_amp_high"][0] else "low"
        values["amp_high_threshold_v"] = None
        bench.progress(f"amp_high reads {side} at every trim code of band {values['band']}, so the model "
                       "takes the decisions and no threshold is measured")
        return
    values["amp_high_threshold_v"] = comparator_threshold(amplitudes, decisions, bench.vdd / 2)
    bench.figure("amp_high_threshold_v", values["amp_high_threshold_v"])


def main():
    parser = argparse.ArgumentParser(description="loop model parameters at one corner")
    parser.add_argument("--merge", nargs="+", metavar="JSON", help="corner sets to merge")
    parser.add_argument("--output", default="model/corners.json")
    arguments = parser.parse_args()
    if arguments.merge:
        merge(arguments.merge, arguments.output)
        return

    # Take the band table and the chosen band from the blocks bench's own tuning run
    from benches.blocks import CONTROLS, chosen_band, tuning_figures

    bench = Bench("parameters")
    power_up, _ = trim_search(bench, TRIM_BAND, CONTROLS[1], step="trim_power_up")
    _, table, _, _ = tuning_figures(bench, power_up)
    band, vctrl = chosen_band(bench, table)
    code, _ = trim_search(bench, band, vctrl)
    bench.figure("trim_code", code)
    values = parameter_set(bench, band, code, CONTROLS, table, table_trim=power_up)
    trim_table(bench, values, vctrl)
    path = bench.folder / "parameters.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    bench.progress(f"wrote {path}")
    bench.figure("parameters_cpu_s", bench.child_cpu_seconds(), 5)


if __name__ == "__main__":
    main()
