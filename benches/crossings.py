#!/usr/bin/env python3
"""Block benches at the crossings"""

import json
import os
import re
import sys
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.parameters import (DIVIDE, REFERENCE_HZ, RESET_TRIM, TRIM_BAND, Collector, charge_points, deck,
                                trim_search)
from sim import crossings, ngspice, oscillator, phase_check
from sim.bench import Bench
from sim.loop_measure import dead_zone, pump_gain, with_params
from sim.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELLS = BENCHES / "cells"
OUTPUT = ROOT / "build/crossings"
JOBS = int(os.environ.get("CROSSING_JOBS", "3"))

REFERENCES_HZ = (125e6, 120e6)
TARGET_AMPLITUDE_V = 0.9
AMPLITUDE_TOLERANCE = 0.10
SPARE_CODES = 2
PUSHING_STEP_V = 0.01

# A window comparator's trip past its level on the slow ramp, and the upper one never below vhi
WINDOW_TRIP_MV = 20

# Comparators of the analog top level and the bias level each decides about
COMPARATOR_LEVELS = {"amp": "vref", "high": "vhi", "low": "vlo"}

# Bands from two below to seven above the chosen one cover the output range over the vctrl
# window at a 35 MHz band step and about 140 MHz/V, one band more than needed on each side
STARTUP_BANDS = (-2, 7)


@dataclass(frozen=True)
class Crossing:
    process: str
    vdd: float
    temperature: int
    rescap: str

    @property
    def corner(self):
        return f"{self.process}_{self.rescap}"

    @property
    def passives(self):
        resistor, capacitor = (part.split("_")[1] for part in self.rescap.split("__"))
        return resistor if resistor == capacitor else f"res {resistor} cap {capacitor}"

    @property
    def label(self):
        return f"{self.process} {self.vdd:.2f} V {self.temperature:+d} C passives {self.passives}"

    @property
    def tag(self):
        sign = "m" if self.temperature < 0 else "p"
        return f"{self.process}_{round(self.vdd * 100)}_{sign}{abs(self.temperature)}_{self.passives.replace(' ', '_')}"

    def header(self, folder):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(ngspice.corner_header(self.corner, vdd=self.vdd, temp=self.temperature))
        return path


HIGH, LOW = "res_high__cap_high", "res_low__cap_low"
CROSSINGS = [
    Crossing("ss", 1.71, -40, HIGH),
    Crossing("ss", 1.71, -40, LOW),
    Crossing("ff", 1.71, 125, LOW),
    Crossing("ff", 1.71, 125, HIGH),
    Crossing("ss", 1.71, 125, LOW),
    Crossing("tt", 1.80, 27, LOW),
    Crossing("tt", 1.80, 27, HIGH),
    Crossing("ff", 1.89, -40, HIGH),
]

# Other temperature end of the held-trim check, at the band and code found at -40 C
HELD_TRIM = (Crossing("ff", 1.89, -40, HIGH), Crossing("ff", 1.89, 125, HIGH))


def progress(text):
    print(f"# crossings: {text}", file=sys.stderr, flush=True)


class Task:
    """One bench at one crossing in its own folder, collecting rows as it runs."""

    def __init__(self, name, crossing, reference_hz=REFERENCE_HZ):
        self.name = name
        self.crossing = crossing
        self.reference_hz = reference_hz
        suffix = "" if reference_hz == REFERENCE_HZ else f"_ref{reference_hz / 1e6:.0f}"
        self.folder = OUTPUT / "runs" / crossing.tag / f"{name}{suffix}"
        self.header = crossing.header(self.folder)
        self.rows = []
        self.figures = {}

    def run(self, step, deck):
        figures, log = ngspice.run(deck, self.folder / step, header=self.header, corner=self.crossing.corner)
        for name, value in figures.items():
            self.figures[f"{step}.{name}"] = value
        return figures, log

    def bench(self):
        """A command bench object on this task's header and folder, for the parameter steps."""
        bench = Bench("crossings")
        bench.corner = self.crossing.corner
        bench.header = str(self.header)
        bench.vdd = self.crossing.vdd
        bench.folder = self.folder
        return bench

    def row(self, block, bench, figure, value, unit, limit, result, run, digits=4):
        self.rows.append({"block": block, "bench": bench, "crossing": self.crossing.label,
                          "reference_mhz": round(self.reference_hz / 1e6), "figure": figure,
                          "value": value if isinstance(value, str) else float(f"{value:.{digits}g}"),
                          "unit": unit, "limit": limit, "result": result, "run": run})


def limit_text(minimum=None, maximum=None):
    if minimum is not None and maximum is not None:
        return f"{minimum:g} to {maximum:g}"
    return f"at least {minimum:g}" if minimum is not None else f"at most {maximum:g}"


def judged(task, block, bench, figure, value, unit, run, minimum=None, maximum=None, digits=4):
    task.row(block, bench, figure, value, unit, limit_text(minimum, maximum),
             crossings.verdict(value, minimum, maximum), run, digits)


SCHEMATIC = "schematic"
EXTRACTED = "schematic, extracted divider"


# vco_core, vco_bank, vco_varactor with the trim search and supply pushing
def oscillator_chain(task):
    bias, _ = task.run("bias_levels", (CELLS / "bias_levels.sp").read_text())
    (vmid,) = crossings.required(bias, "vmid_v")
    bench = task.bench()
    collector = Collector(bench, "count")
    collector.values["vmid_v"] = vmid

    power_up, power_up_amplitude = trim_search(bench, TRIM_BAND, vmid, step="trim_power_up")
    task.row("trim", "trim.sp", f"power-up code at band {TRIM_BAND}, spare codes", crossings.spare_codes(power_up),
             "codes", f"at least {SPARE_CODES}",
             "met" if crossings.spare_codes(power_up) >= SPARE_CODES else "missed", EXTRACTED)
    judged(task, "trim", "trim.sp", f"amplitude at power-up code {power_up}", power_up_amplitude, "V", EXTRACTED,
           TARGET_AMPLITUDE_V * (1 - AMPLITUDE_TOLERANCE), TARGET_AMPLITUDE_V * (1 + AMPLITUDE_TOLERANCE))
    collector.trim = power_up
    band = collector.choose_band(DIVIDE * REFERENCE_HZ)
    code, amplitude = trim_search(bench, band, vmid, step="trim")
    collector.trim = code
    task.row("trim", "trim.sp", f"kept code at band {band}, spare codes", crossings.spare_codes(code), "codes",
             f"at least {SPARE_CODES}", "met" if crossings.spare_codes(code) >= SPARE_CODES else "missed", EXTRACTED)
    judged(task, "trim", "trim.sp", f"amplitude at kept code {code}", amplitude, "V", EXTRACTED,
           TARGET_AMPLITUDE_V * (1 - AMPLITUDE_TOLERANCE), TARGET_AMPLITUDE_V * (1 + AMPLITUDE_TOLERANCE))
    task.figures.update(band=band, trim_power_up=power_up, trim_code=code, vmid_v=vmid,
                        amplitude_v=amplitude)

    # Supply pushing at the kept codes and vmid
    centre = collector.count(band)
    low = collector.count(band, supply_offset=-PUSHING_STEP_V)
    high = collector.count(band, supply_offset=PUSHING_STEP_V)
    pushing = oscillator.pushing(task.crossing.vdd - PUSHING_STEP_V, low, task.crossing.vdd + PUSHING_STEP_V, high)
    task.row("vco_core", "count.sp", f"band {band} code {code} at vmid", centre / 1e9, "GHz", "none", "reading",
             EXTRACTED, 6)
    judged(task, "vco_core", "count.sp", "supply_pushing", pushing / 1e6, "MHz/V", EXTRACTED, -50, 50, 4)

    # Tuning reading twice, 50 ns apart, at the kept codes
    tune, _ = task.run("vco_tune", with_params((CELLS / "vco_tune.sp").read_text(), {"band": band, "trim": code,
                                                                                    "vc": vmid}))
    early, settle = crossings.required(tune, "f_early_ghz", "settle_ppm")
    task.row("vco_bank, vco_varactor", "vco_tune", f"band {band} code {code} at vmid", early, "GHz", "none",
             "reading", SCHEMATIC, 6)
    judged(task, "vco_bank, vco_varactor", "vco_tune", "varactor_settle", settle, "ppm", SCHEMATIC, maximum=500)

    # Start-up gain at the trim's codes over the output range
    codes = sorted({RESET_TRIM, power_up, code})
    bands = [other for other in range(band + STARTUP_BANDS[0], band + STARTUP_BANDS[1] + 1) if 0 <= other <= 31]
    text = (CELLS / "vco_startup.sp").read_text()
    text = crossings.replace_once(text, "foreach trimcode 00 08\n",
                                  "foreach trimcode " + " ".join(f"{other:02d}" for other in [0] + codes) + "\n")
    text = crossings.replace_once(text, "foreach bandcode 00 08 16 24 31\n",
                                  "foreach bandcode " + " ".join(f"{other:02d}" for other in bands) + "\n")
    startup, _ = task.run("vco_startup", text)
    gains = {(other, trim): crossings.required(startup, f"startup_gain_b{other:02d}_t{trim:02d}")[0]
             for other in bands for trim in [0] + codes}
    (worst_band, worst_code), worst = crossings.lowest({key: value for key, value in gains.items() if key[1] in codes})
    judged(task, "vco_core", "vco_startup", f"startup_gain (band {worst_band}, code {worst_code})", worst, "",
           SCHEMATIC, minimum=2)
    (zero_band, _), zero = crossings.lowest({key: value for key, value in gains.items() if key[1] == 0})
    task.row("vco_core", "vco_startup", f"startup_gain_code_0 (band {zero_band})", zero, "", "none", "reading",
             SCHEMATIC, 3)


# Window and amplitude comparators at the crossing's own vref, vhi and vlo
def comparator_levels(task):
    bias, _ = task.run("bias_levels", (CELLS / "bias_levels.sp").read_text())
    vlo, vhi, vb_room, ivco = crossings.required(bias, "vlo_v", "vhi_v", "vb_headroom_v", "ibias_vco_ua")
    for name, value, unit in (("vlo", vlo, "V"), ("vhi", vhi, "V"), ("vb_headroom", vb_room, "V"),
                              ("ibias_vco", ivco, "uA")):
        task.row("bias", "bias_levels", name, value, unit, "none", "reading", SCHEMATIC)

    # Each comparator deciding about its own level
    figures, _ = task.run("comp_levels", (CELLS / "comp_levels.sp").read_text())
    offsets = crossings.comparator_offsets(figures, COMPARATOR_LEVELS)
    for name, level in COMPARATOR_LEVELS.items():
        (value,) = crossings.required(figures, f"{level}_op_v")
        figure = f"{name} comparator, offset at {level} {value:.3f} V"
        if offsets[name] is None:
            task.row("comp, comp_high", "comp_levels", figure, "no decision", "mV", "decides", "missed", SCHEMATIC)
        else:
            task.row("comp, comp_high", "comp_levels", figure, offsets[name], "mV", "decides", "met", SCHEMATIC, 3)


# Both window comparators on a slow vctrl ramp through the sense filter
def comp_window(task):
    try:
        _, log = task.run("comp_window", (CELLS / "comp_window.sp").read_text())
    except ngspice.SimulationError as error:
        # a comparator that never decides leaves a failed measure in the log, which is read below
        log = (task.folder / "comp_window/deck.log").read_text(errors="replace")
        task.figures["comp_window_error"] = str(error)
    figures = ngspice.parse_figures(log)
    (step,) = crossings.required(figures, "ramp_step_mv")
    for side, level, minimum in (("upper", "vhi", 0), ("lower", "vlo", -WINDOW_TRIP_MV)):
        (decided,) = crossings.required(figures, f"{side}_decided")
        if decided == 1:
            trip, settled, past, end = crossings.required(figures, f"{side}_trip_mv", f"{side}_settled_trip_mv",
                                                          f"{side}_vctrl_past_mv", f"{side}_high_at_end")
            judged(task, "comp, comp_high", "comp_window", f"{side} comparator, sense past {level} over the "
                   f"period of its first decision, {step:g} mV a period", trip, "mV", SCHEMATIC, minimum,
                   WINDOW_TRIP_MV, 3)
            judged(task, "comp, comp_high", "comp_window", f"{side} comparator, the same from its last rise",
                   settled, "mV", SCHEMATIC, minimum, WINDOW_TRIP_MV, 3)
            task.row("comp, comp_high", "comp_window", f"{side} comparator, vctrl past {level} at its first decision",
                     past, "mV", "none", "reading", SCHEMATIC, 3)
            task.row("comp, comp_high", "comp_window", f"{side} output high at the ramp's end", end, "", "1",
                     "met" if end == 1 else "missed", SCHEMATIC)
        else:
            (past,) = crossings.required(figures, f"{side}_past_without_decision_mv")
            task.row("comp, comp_high", "comp_window", f"{side} comparator, sense up to {past:.0f} mV past {level}",
                     "no decision", "mV", limit_text(minimum, WINDOW_TRIP_MV), "missed", SCHEMATIC)
    for name, label in (("high_before_ramp_v", "upper output"), ("low_before_ramp_v", "lower output")):
        (level,) = crossings.required(figures, name)
        judged(task, "comp, comp_high", "comp_window", f"{label} with the sense node 20 mV short of its level",
               level, "V", SCHEMATIC, maximum=0.1 * task.crossing.vdd, digits=3)


def cell_deck(task, deck):
    figures, log = task.run(deck.stem, deck.read_text())
    return figures, log


def div2_toggle(task):
    figures, _ = cell_deck(task, CELLS / "div2_toggle.sp")
    ratio_min, ratio_max, failed = crossings.required(figures, "div2_ratio_min", "div2_ratio_max",
                                                      "div2_failed_points")
    worst = crossings.farthest([ratio_min, ratio_max], 2.0)
    judged(task, "div2, div2_bias", "div2_toggle", "div2_toggle (worst of 12 points)", worst, "", EXTRACTED,
           1.99, 2.01, 5)
    task.row("div2, div2_bias", "div2_toggle", "points that did not divide", failed, "", "0",
             "met" if failed == 0 else "missed", EXTRACTED)


def cml2cmos_duty(task):
    figures, _ = cell_deck(task, CELLS / "cml2cmos_duty.sp")
    failures = [name for name in figures if name.startswith(("duty_fail_", "wake_fail_"))]
    low, high = crossings.required(figures, "duty_min_pct", "duty_max_pct")
    task.row("cml2cmos", "cml2cmos_duty", "duty cycle, lowest", low, "%", "none", "reading", SCHEMATIC, 3)
    task.row("cml2cmos", "cml2cmos_duty", "duty cycle, highest", high, "%", "none", "reading", SCHEMATIC, 3)
    task.row("cml2cmos", "cml2cmos_duty", "points that failed to switch or wake", len(failures), "", "0",
             "met" if not failures else "missed", SCHEMATIC)


def tspc_div16_count(task):
    figures, _ = cell_deck(task, CELLS / "tspc_div16_count.sp")
    failures = [name for name in figures if name.startswith("count_fail_")]
    ratios = {name: value for name, value in figures.items() if name.startswith("fb_ratio_")}
    if len(ratios) + len(failures) != 4:
        raise MeasurementError(f"the count deck gave {len(ratios)} ratios and {len(failures)} failures, not 4 points")
    if ratios:
        worst = crossings.farthest(ratios.values(), 16.0)
        judged(task, "tspc_div16", "tspc_div16_count", "fb ratio, worst of 2.0 and 2.4 GHz", worst, "", SCHEMATIC,
               15.99, 16.01, 5)
    task.row("tspc_div16", "tspc_div16_count", "points that did not count", len(failures), "", "0",
             "met" if not failures else "missed", SCHEMATIC)
    (hold,) = crossings.required(figures, "reset_hold_max_v")
    judged(task, "tspc_div16", "tspc_div16_count", "outputs held in reset, highest", hold, "V", SCHEMATIC,
           maximum=0.1 * task.crossing.vdd)


def pfd_reset(task):
    period = 1 / task.reference_hz
    figures, _ = task.run("pfd_reset", with_params((CELLS / "pfd_reset.sp").read_text(), {"tper": period}))
    pulse, up, down = crossings.required(figures, "reset_pulse_ps", "up_pulse_ps", "dn_pulse_ps")
    held = max(crossings.required(figures, "up_held_max_v", "dn_held_max_v"))
    task.row("pfd", "pfd_reset", "reset pulse", pulse, "ps", "none", "reading", SCHEMATIC)
    task.row("pfd", "pfd_reset", "up and dn pulses", f"{up:.0f}, {down:.0f}", "ps", "none", "reading", SCHEMATIC)
    judged(task, "pfd", "pfd_reset", "outputs held in reset, highest", held, "V", SCHEMATIC,
           maximum=0.1 * task.crossing.vdd)


def phase_check_bounds(task):
    period = 1 / task.reference_hz
    _, log = task.run("phase_check", with_params((CELLS / "phase_check.sp").read_text(), {"tper": period}))
    figures = phase_check.figures(log, task.crossing.vdd)
    judged(task, "phase_check", "phase_check", "phase_check_bound_lag", figures["phase_bound_lag_s"] * 1e12, "ps",
           SCHEMATIC, 60, 200)
    judged(task, "phase_check", "phase_check", "phase_check_bound_lead", figures["phase_bound_lead_s"] * 1e12, "ps",
           SCHEMATIC, 60, 200)
    judged(task, "phase_check", "phase_check", "phase_check_settle", figures["phase_settle_s"] * 1e9, "ns",
           SCHEMATIC, maximum=4)
    judged(task, "phase_check", "phase_check", "phase_check_missing_reference",
           figures["phase_missing_reference_high"], "", SCHEMATIC, minimum=1)


def pfdcp(task):
    period = 1 / task.reference_hz
    figures, _ = task.run("pfdcp", with_params((BENCHES / "pfdcp.sp").read_text(), {"tper": period}))
    (error,) = crossings.required(figures, "static_phase_error_ps")
    judged(task, "pfd, cp", "pfdcp (no mismatch)", "static_phase_error", error, "ps", SCHEMATIC, maximum=60, digits=3)


def pump_dead_zone(task):
    period = 1 / task.reference_hz
    figures, _ = task.run("pump_gain", deck("pump_gain.sp", tref=period))
    current, offset = pump_gain(*charge_points(figures, 3))
    task.row("pfd, cp", "pump_gain", "held-vctrl pump current", current * 1e6, "uA", "none", "reading", SCHEMATIC)
    figures, _ = task.run("dead_zone", deck("pump_gain.sp", tref=period, center=offset, fine=1))
    width, nearest = dead_zone(*charge_points(figures, 8))
    task.row("pfd, cp", "pump_gain", f"dead zone (charge linear down to {nearest * 1e12:.1f} ps)", width * 1e12,
             "ps", "0, as the model takes it", crossings.verdict(width, maximum=0), SCHEMATIC, 3)


def cp_match(task):
    figures, _ = cell_deck(task, CELLS / "cp_match.sp")
    mismatch, hot = crossings.required(figures, "mismatch_max_pct", "mismatch_hot_max_pct")
    judged(task, "cp", "cp_match", "pump_match", mismatch, "%", SCHEMATIC, maximum=1, digits=3)
    task.row("cp", "cp_match", "mismatch_hot_max_pct (125 C, 1.71 V)", hot, "%", "none", "reading", SCHEMATIC, 3)


def loop_filter_values(task):
    figures, _ = cell_deck(task, CELLS / "loop_filter_values.sp")
    resistance, c1, c2 = crossings.required(figures, "r_kohm", "c1_pf", "c2_pf")
    task.row("loop_filter", "loop_filter_values", "R, C1, C2", f"{resistance:.3f} kOhm, {c1:.2f} pF, {c2:.3f} pF",
             "", "none", "reading", SCHEMATIC)


def bias_wake(task):
    figures, _ = cell_deck(task, CELLS / "bias_wake.sp")
    (wake,) = crossings.required(figures, "bias_wake_s")
    slowest, _ = crossings.highest({name: value for name, value in figures.items() if name.startswith("wake_")})
    wait = min(crossings.bias_wait_s(reference) for reference in REFERENCES_HZ)
    task.row("bias", "bias_wake", f"bias wake ({slowest[5:-2]} last)", wake * 1e6, "us",
             f"at most {wait * 1e6:.3f} (BIAS_TIME)", crossings.verdict(wake, maximum=wait), SCHEMATIC, 3)


def comp_offset(task):
    figures, _ = cell_deck(task, CELLS / "comp_offset.sp")
    for cell, prefix, delay_name in (("comp", "offset_mv_cm", "delay_ps"),
                                     ("comp_high", "offset_mv_high_cm", "delay_high_ps")):
        offsets = {name: value for name, value in figures.items() if name.startswith(prefix)}
        if len(offsets) != 5:
            raise MeasurementError(f"{cell} decided at {len(offsets)} of 5 common modes")
        name, worst = max(offsets.items(), key=lambda item: abs(item[1]))
        task.row(cell, "comp_offset", f"largest offset of 5 common modes ({name[len(prefix):]} mV)", worst, "mV",
                 "none", "reading", SCHEMATIC, 3)
        (delay,) = crossings.required(figures, delay_name)
        task.row(cell, "comp_offset", "longest delay", delay, "ps", "none", "reading", SCHEMATIC, 3)


def amp_detect_level(task):
    figures, _ = cell_deck(task, CELLS / "amp_detect_level.sp")
    trips = {name: value for name, value in figures.items() if name.startswith("amp_at_trip_v_cm")}
    if len(trips) != 3:
        raise MeasurementError(f"the detector printed {len(trips)} trip amplitudes, not 3")
    worst = crossings.farthest(trips.values(), TARGET_AMPLITUDE_V)
    judged(task, "amp_detect", "amp_detect_level", "amplitude at the trip, worst of 3 common modes", worst, "V",
           SCHEMATIC, TARGET_AMPLITUDE_V * (1 - AMPLITUDE_TOLERANCE), TARGET_AMPLITUDE_V * (1 + AMPLITUDE_TOLERANCE))


# Held trim: the code found at one temperature end run at the other
def held_trim(task, cold, hot):
    """Trim search at both ends at the band chosen cold, then each end at the other's code."""
    ends = {"cold": Task("held_trim", cold), "hot": Task("held_trim", hot)}
    vmid = {}
    for end, end_task in ends.items():
        bias, _ = end_task.run("bias_levels", (CELLS / "bias_levels.sp").read_text())
        (vmid[end],) = crossings.required(bias, "vmid_v")
    collector = Collector(ends["cold"].bench(), "count")
    collector.values["vmid_v"] = vmid["cold"]
    collector.trim, _ = trim_search(ends["cold"].bench(), TRIM_BAND, vmid["cold"], step="trim_power_up")
    band = collector.choose_band(DIVIDE * REFERENCE_HZ)
    codes = {end: trim_search(end_task.bench(), band, vmid[end], step=f"trim_b{band:02d}")[0]
             for end, end_task in ends.items()}
    for end, end_task in ends.items():
        other = codes["hot" if end == "cold" else "cold"]
        text = with_params((BENCHES / "trim.sp").read_text(), {"band": band, "vctrl": vmid[end], "table": 1})
        text = crossings.replace_once(text, "foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15\n",
                                      f"foreach code {other}\n")
        figures, _ = end_task.run(f"held_{other:02d}", text)
        (amplitude,) = crossings.required(figures, f"trim_{other}_amplitude_v")
        task.crossing = end_task.crossing
        judged(task, "trim", "trim.sp", f"band {band}, code {other} found at the other end "
               f"(codes {codes['cold']} cold, {codes['hot']} hot), amplitude", amplitude, "V", EXTRACTED,
               TARGET_AMPLITUDE_V * (1 - AMPLITUDE_TOLERANCE), TARGET_AMPLITUDE_V * (1 + AMPLITUDE_TOLERANCE))
        task.row("trim", "trim.sp", f"code {other} held, amplitude from {TARGET_AMPLITUDE_V} V",
                 crossings.amplitude_error_pct(amplitude, TARGET_AMPLITUDE_V), "%", "none", "reading", EXTRACTED, 3)


BENCHES_AT_CROSSING = [
    ("oscillator", oscillator_chain, False),
    ("comparator_levels", comparator_levels, False),
    ("div2_toggle", div2_toggle, False),
    ("cml2cmos_duty", cml2cmos_duty, False),
    ("tspc_div16_count", tspc_div16_count, False),
    ("pfd_reset", pfd_reset, True),
    ("phase_check", phase_check_bounds, True),
    ("pfdcp", pfdcp, True),
    ("pump_gain", pump_dead_zone, True),
    ("cp_match", cp_match, False),
    ("loop_filter_values", loop_filter_values, False),
    ("bias_wake", bias_wake, False),
    ("comp_offset", comp_offset, False),
    ("comp_window", comp_window, False),
    ("amp_detect_level", amp_detect_level, False),
]


def execute(name, crossing, reference_hz):
    """Run one task in a worker; returns its rows, figures, CPU seconds and any failure."""
    started_cpu = os.times()
    started = time.time()
    if name == "held_trim":
        task = Task(name, HELD_TRIM[0], reference_hz)
        function = lambda current: held_trim(current, *HELD_TRIM)
    else:
        task = Task(name, crossing, reference_hz)
        function = dict((key, value) for key, value, _ in BENCHES_AT_CROSSING)[name]
    failure = None
    try:
        function(task)
    except (MeasurementError, ngspice.SimulationError, RuntimeError, KeyError, ValueError) as error:
        failure = f"{type(error).__name__}: {error}"
        (task.folder / "failure.txt").write_text(traceback.format_exc())
    usage = os.times()
    cpu = usage.children_user + usage.children_system - started_cpu.children_user - started_cpu.children_system
    return {"name": name, "crossing": task.crossing.label, "reference_mhz": round(reference_hz / 1e6),
            "rows": task.rows, "figures": task.figures, "cpu_s": cpu, "wall_s": time.time() - started,
            "failure": failure}


def jobs(selected, only=None):
    """Tasks, longest first so that the three workers finish together."""
    order = ["oscillator", "comp_offset", "comp_window", "amp_detect_level", "phase_check", "comparator_levels", "cml2cmos_duty",
             "pfdcp", "pump_gain", "div2_toggle", "tspc_div16_count", "cp_match", "bias_wake", "pfd_reset", "loop_filter_values"]
    listed = []
    if "held_trim" in selected and only is None:
        listed.append(("held_trim", HELD_TRIM[0], REFERENCE_HZ))
    for name in order:
        if name not in selected:
            continue
        reference = next(both for key, _, both in BENCHES_AT_CROSSING if key == name)
        for crossing in CROSSINGS if only is None else [only]:
            for reference_hz in (REFERENCES_HZ if reference else (REFERENCE_HZ,)):
                listed.append((name, crossing, reference_hz))
    return listed


def print_result(result):
    for row in result["rows"]:
        where = f"{row['crossing']}, {row['reference_mhz']} MHz"
        value = row["value"] if isinstance(row["value"], str) else f"{row['value']:g}"
        print(f"{row['block']:<24} {row['bench']:<20} {where:<46} {row['figure']}: {value} {row['unit']}"
              f" [{row['limit']}] {row['result']}", flush=True)
    if result["failure"]:
        where = f"{result['crossing']}, {result['reference_mhz']} MHz"
        print(f"{'':<24} {result['name']:<20} {where:<46} failed: {result['failure']}", flush=True)


def main():
    arguments = sys.argv[1:]
    only = None
    if arguments[:1] == ["--crossing"]:
        # one crossing of process, supply, temperature and kit corner, for a trial (tt,1.8,27,res_low__cap_low)
        process, vdd, temperature, rescap = arguments[1].split(",")
        only = Crossing(process, float(vdd), int(temperature), rescap)
        arguments = arguments[2:]
    selected = arguments or [name for name, _, _ in BENCHES_AT_CROSSING] + ["held_trim"]
    unknown = set(selected) - {name for name, _, _ in BENCHES_AT_CROSSING} - {"held_trim"}
    if unknown:
        raise SystemExit(f"no bench {', '.join(sorted(unknown))} at the crossings")
    listed = jobs(selected, only)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    progress(f"{len(listed)} runs over {1 if only else len(CROSSINGS)} crossings, {JOBS} at once, one ngspice thread each")
    started = time.time()
    results = []
    with ProcessPoolExecutor(JOBS) as pool:
        futures = {pool.submit(execute, *job): job for job in listed}
        for future in as_completed(futures):
            result = future.result()
            results.append(result)
            progress(f"{result['name']} at {result['crossing']}, {result['reference_mhz']} MHz done in "
                     f"{result['wall_s']:.0f} s, {result['cpu_s']:.0f} s CPU ({len(results)} of {len(listed)})")
            print_result(result)

    # Figures and rows into build/
    rows = [dict(row, cpu_s=round(result["cpu_s"], 1)) for result in results for row in result["rows"]]
    failures = [result for result in results if result["failure"]]
    missed = [row for row in rows if row["result"] == "missed"]
    cpu = sum(result["cpu_s"] for result in results)
    # a run of some benches or one crossing keeps the whole run's files
    suffix = "" if only is None and not arguments else "_" + "_".join(arguments + ([only.tag] if only else []))
    (OUTPUT / f"results{suffix}.json").write_text(json.dumps({"results": results, "cpu_s": cpu,
                                                     "wall_s": time.time() - started}, indent=1) + "\n")
    with open(OUTPUT / f"figures{suffix}.txt", "w") as out:
        for result in results:
            for name, value in sorted(result["figures"].items()):
                if isinstance(value, (int, float)):
                    tag = re.sub(r"\W+", "_", f"{result['crossing']}_{result['reference_mhz']}mhz_{result['name']}")
                    out.write(f"{tag}.{name} = {value:.6g}\n")
    progress(f"{len(rows)} rows, {len(missed)} missed, {len(failures)} runs failed, "
             f"{cpu:.0f} s CPU in {time.time() - started:.0f} s")
    print(f"crossings_rows = {len(rows)}")
    print(f"crossings_missed = {len(missed)}")
    print(f"crossings_failed_runs = {len(failures)}")
    print(f"crossings_cpu_s = {cpu:.0f}")
    return 1 if missed or failures else 0


if __name__ == "__main__":
    sys.exit(main())
