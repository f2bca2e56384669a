"""Loop bandwidth, phase margin and relock"""

import argparse
import math
import sys
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from model import parameters as parameter_set
from model.loop import LOCK_PPM, band_curve, phase_outside, simulate, trim_shift

REFERENCE_HZ = 125e6
RELOCK_REFERENCES_HZ = (120e6, 125e6)
RELOCK_PHASE_ERRORS_S = (0.0, -2e-9, -1e-9, 1e-9, 2e-9)
RELOCK_RUN_S = 4e-6
BANDWIDTH_WINDOW_MHZ = (1.5, 4.5)
GRID = np.logspace(2, 11, 3601)
LOGIC_DIVIDE = 2

# Reset values of the logic's registers: windows in reference cycles, waits in logic cycles
SEARCH_WINDOW_CYCLES = 64
LAST_WINDOW_CYCLES = 256
BAND_SETTLE_CYCLES = 8
TRIM_SETTLE_CYCLES = 8
BIAS_WAIT_CYCLES = 96
LOCK_WINDOW_REFERENCES = 128
TRIM_DECISIONS = 8
WAKE_WAIT_CYCLES = 16


class LoopFigures(NamedTuple):
    gain_hz_per_v: float
    crossover_hz: float
    minus3db_hz: float
    phase_margin_deg: float


class RelockCase(NamedTuple):
    reference_hz: float
    direction: str
    start: str
    band: int
    phase_error_s: float
    settle_s: float
    relock_s: float
    wake_to_output_s: float | None


def open_loop(parameters, gain_hz_per_v, frequency_hz, reference_hz=REFERENCE_HZ, delay=True):
    """Open-loop gain G(j 2 pi f), with the half-period sampling delay when asked."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c1, c2, resistance = parameters.c1_f, parameters.c2_f, parameters.resistance_ohm
    impedance = (1 + s * resistance * c1) / (s * (c1 + c2) * (1 + s * resistance * c1 * c2 / (c1 + c2)))
    gain = parameters.pump_current_a / (2 * np.pi) * impedance * 2 * np.pi * gain_hz_per_v / (parameters.divide * s)
    if delay:
        gain = gain * np.exp(-s / (2 * reference_hz))
    return gain


def _crossing(function, grid, label):
    """First frequency of the grid where a function falls through zero, refined by brentq."""
    values = function(grid)
    falls = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    if not len(falls):
        raise ValueError(f"no {label} between {grid[0]:.3g} and {grid[-1]:.3g} Hz")
    index = falls[0]
    logarithm = brentq(lambda x: float(function(np.array([10.0 ** x]))[0]),
                       math.log10(grid[index]), math.log10(grid[index + 1]), xtol=1e-12)
    return 10.0 ** logarithm


def loop_figures(parameters, gain_hz_per_v, reference_hz=REFERENCE_HZ, delay=True):
    """Crossover, closed-loop -3 dB frequency and phase margin at one oscillator gain."""
    if not gain_hz_per_v > 0 or not parameters.pump_current_a > 0:
        raise ValueError(f"no crossover: gain {gain_hz_per_v} Hz/V and pump current "
                         f"{parameters.pump_current_a} A must both be positive")

    def magnitude(frequency):
        return np.log(np.abs(open_loop(parameters, gain_hz_per_v, frequency, reference_hz, delay)))

    def closed(frequency):
        gain = open_loop(parameters, gain_hz_per_v, frequency, reference_hz, delay)
        return np.abs(gain / (1 + gain))

    crossover = _crossing(magnitude, GRID, "crossover")

    # Search the -3 dB point above the peaking
    peak = int(np.argmax(closed(GRID)))
    minus3db = _crossing(lambda frequency: closed(frequency) - 1 / math.sqrt(2), GRID[peak:], "-3 dB point")

    # Phase at crossover, without wrapping
    omega = 2 * math.pi * crossover
    pole = parameters.resistance_ohm * parameters.c1_f * parameters.c2_f / (parameters.c1_f + parameters.c2_f)
    phase = (-math.pi + math.atan(omega * parameters.resistance_ohm * parameters.c1_f) - math.atan(omega * pole)
             - (omega / (2 * reference_hz) if delay else 0.0))
    return LoopFigures(gain_hz_per_v, crossover, minus3db, 180.0 + math.degrees(phase))


def window_gains(parameters):
    """Lowest and highest oscillator gain (Hz/V) of the chosen band inside the vctrl window."""
    curve = band_curve(parameters, parameters.band)
    low, high = parameters.vctrl_low_v, parameters.vctrl_high_v
    vctrl = np.union1d(np.linspace(low, high, 2001), [v for v in curve.breaks if low <= v <= high])
    gain = curve.gain(vctrl)
    return float(gain.min()), float(gain.max())


def worst_bandwidth(values_mhz, window=BANDWIDTH_WINDOW_MHZ):
    """The value furthest outside the window, or nearest its edge when all are inside."""
    low, high = window
    values = [float(value) for value in values_mhz]
    if not values:
        raise ValueError("no bandwidth to judge")
    return min(values, key=lambda value: min(value - low, high - value))


def worst_phase_margin(values_deg):
    values = [float(value) for value in values_deg]
    if not values:
        raise ValueError("no phase margin to judge")
    return min(values)


def bandwidth_figures(parameters, reference_hz=REFERENCE_HZ):
    """Loop figures at the lowest and highest gain in the window."""
    low, high = window_gains(parameters)
    return {"low_gain": loop_figures(parameters, low, reference_hz),
            "high_gain": loop_figures(parameters, high, reference_hz)}


def bandwidth_mhz(parameters, reference_hz=REFERENCE_HZ):
    """(worst, four points): crossover and -3 dB at both ends of the gain, in MHz."""
    figures = bandwidth_figures(parameters, reference_hz)
    points = {}
    for row, figure in figures.items():
        points[f"crossover_{row}"] = figure.crossover_hz / 1e6
        points[f"minus3db_{row}"] = figure.minus3db_hz / 1e6
    return worst_bandwidth(points.values()), points


def phase_margin_deg(parameters, reference_hz=REFERENCE_HZ):
    """(worst, both points) of the phase margin at crossover."""
    figures = bandwidth_figures(parameters, reference_hz)
    points = {row: figure.phase_margin_deg for row, figure in figures.items()}
    return worst_phase_margin(points.values()), points


def relock_band(parameters, reference_hz):
    """Band whose curve at vmid is nearest the target, as the search leaves it."""
    target = parameters.divide * reference_hz
    if parameters.band_frequency_hz is None:
        return parameters.band
    distance = [abs(float(band_curve(parameters, band)(parameters.vmid_v)) - target) for band in range(32)]
    return int(np.argmin(distance))


def settle_time(trace, target_hz, ppm=LOCK_PPM):
    """Time of the first reference edge from which the mean frequency stays within ppm of the target.

    The frequency must then hold for at least the second half of the run.
    """
    outside = np.nonzero(~(np.abs(trace.frequency / target_hz - 1) < ppm * 1e-6))[0]
    if not len(outside):
        return float(trace.time[0])
    last = outside[-1]
    if last >= len(trace.time) // 2:
        raise ValueError(f"frequency not within {ppm} ppm of {target_hz:.6g} Hz "
                         f"for the second half of a {trace.time[-1] * 1e6:.3g} us run")
    return float(trace.time[last + 1])


def relock_settle(parameters, reference_hz, vctrl_v, phase_error_s, frequency_shift_hz, band, run_s,
                  with_trace=False):
    """Settling time from release, with the run doubled up to three times until it is long enough."""
    for attempt in range(4):
        trace = simulate(parameters, reference_hz, vctrl_v, phase_error_s, int(round(run_s * reference_hz)),
                         frequency_shift_hz=frequency_shift_hz, band=band)
        try:
            settled = settle_time(trace, parameters.divide * reference_hz)
        except ValueError:
            if attempt == 3:
                raise
            run_s *= 2
            continue
        return (settled, trace) if with_trace else settled


def first_clean_window(parameters, trace, window=LOCK_WINDOW_REFERENCES):
    """End time of the first whole lock window after the release in which every pair is within the bounds.

    The logic restarts its window at every pair outside the bounds, so the window is the first
    run of that many pairs in a row. A pair that never closed (a nan error) counts as outside.
    None when the trace holds no such run.
    """
    parameter_set.require(parameters, parameter_set.PHASE_BOUNDS, "the wake-to-output time")
    run = 0
    for index, error in enumerate(trace.phase_error):
        run = run + 1 if math.isfinite(error) and not phase_outside(parameters, error) else 0
        if run == window:
            return float(trace.time[index])
    return None


def standby_measured(parameters, names=("bias_wake_s", "drift_hz")):
    """Cold lock needs the bias wake time and the drift between temperature extremes, relock the drift."""
    missing = [name for name in names if getattr(parameters, name) is None]
    if missing:
        raise ValueError(f"the parameter set has no {', '.join(missing)}")


def wake_times_s(reference_hz, wait_cycles=WAKE_WAIT_CYCLES):
    """(en, release) after the clock edge that takes the wake write.

    The controls leave the logic on the reference's falling edge, so en rises a logic cycle and
    half a reference period after that edge, and the release WAKE_TIME + 1 logic cycles after en.
    """
    logic = LOGIC_DIVIDE / reference_hz
    half = 0.5 / reference_hz
    return logic + half, (wait_cycles + 2) * logic + half


def relock_cases(parameters, references_hz=RELOCK_REFERENCES_HZ, phase_errors_s=RELOCK_PHASE_ERRORS_S,
                 run_s=RELOCK_RUN_S, progress=None):
    """Relock from the wake write across the temperature range, both ways, at each reference and phase error.

    The bias block stays on in standby, so the wake waits for the oscillator's start alone. In
    standby the pump's keeper takes vctrl from the lock point held on C1 towards vmid, so a short
    standby leaves it at the lock point and a long one at the DC point of the standby state at 125 C.
    """
    standby_measured(parameters, ("drift_hz", "standby_vctrl_v"))
    bounded = all(getattr(parameters, name) is not None for name in parameter_set.PHASE_BOUNDS)
    cases = []
    shifts = {"cold_to_hot": (-parameters.drift_hz / 2, parameters.drift_hz / 2),
              "hot_to_cold": (parameters.drift_hz / 2, -parameters.drift_hz / 2)}
    for reference in references_hz:
        target = parameters.divide * reference
        band = relock_band(parameters, reference)
        curve = band_curve(parameters, band)
        enable, release = wake_times_s(reference)
        if parameters.oscillator_start_s > release - enable:
            raise ValueError(f"the oscillator starts in {parameters.oscillator_start_s * 1e9:.1f} ns, after the "
                             f"wake's {(release - enable) * 1e9:.1f} ns wait")
        for direction, (start, end) in shifts.items():

            # Lock point at the first extreme held on C1, or the level of a long standby
            starts = {"held": curve.lock_point(target - start), "long_standby": parameters.standby_vctrl_v}
            for name, vctrl in starts.items():
                for phase_error in phase_errors_s:
                    settle, trace = relock_settle(parameters, reference, vctrl, phase_error, end, band, run_s,
                                                  with_trace=True)
                    total = release + settle
                    output = None
                    if bounded:
                        clean = first_clean_window(parameters, trace)
                        output = math.inf if clean is None else release + clean
                    cases.append(RelockCase(reference, direction, name, band, phase_error, settle, total, output))
                    if progress:
                        shown = "" if output is None else f", output {output * 1e6:.3f} us"
                        progress(f"relock {reference / 1e6:g} MHz {direction} {name} at {vctrl:.3f} V band {band} "
                                 f"phase error {phase_error * 1e9:+.1f} ns: {total * 1e6:.3f} us{shown}")
    return cases


def worst_time(seconds):
    values = [float(value) for value in seconds]
    if not values:
        raise ValueError("no case to judge")
    return max(values)


def relock_us(parameters, **options):
    """(worst relock time from the wake write in us, cases)."""
    cases = relock_cases(parameters, **options)
    return worst_time(case.relock_s for case in cases) * 1e6, cases


def long_standby_relock_us(cases):
    """Worst relock time from the wake write in us over the cases that start after a long standby."""
    return worst_time(case.relock_s for case in cases if case.start == "long_standby") * 1e6


def wake_to_output_us(cases, parameters):
    """Worst time from the wake write to out_en over the relock cases, in us.

    out_en follows the first whole lock window after the release with every pair within the
    phase check's bounds, so a case without such a window gives an infinite time.
    """
    parameter_set.require(parameters, parameter_set.PHASE_BOUNDS, "the wake-to-output time")
    return worst_time(case.wake_to_output_s for case in cases) * 1e6


class ColdLockCase(NamedTuple):
    reference_hz: float
    frequency_shift_hz: float
    band: int
    search_s: float
    settle_s: float
    recentred: bool
    cold_lock_s: float


def window_count(parameters, band, reference_hz, reference_cycles, frequency_shift_hz=0.0, trim=None):
    """Feedback count in a window of reference cycles at vmid, with the two fractional bits from q4 and q8."""
    curve = band_curve(parameters, band)
    frequency = float(curve(parameters.vmid_v)) + trim_shift(parameters, band, trim) + frequency_shift_hz
    window = reference_cycles / reference_hz
    return math.floor(4 * frequency * window / parameters.divide) / 4, window


def band_settle_s(reference_hz):
    """Wait after each band change, in logic cycles of the reference divided by two."""
    return BAND_SETTLE_CYCLES * LOGIC_DIVIDE / reference_hz


def band_search(parameters, reference_hz, frequency_shift_hz=0.0):
    """(band, search time) of the search and the last decision, with vctrl preset to vmid.

    The upper four bits are searched at the power-up trim, where the band table was measured,
    and give the centre band code | 1. Bands fall in frequency as the code rises, so a bit
    stays set while the count is still high. The decision then counts the centre and its
    neighbour towards the target at the kept trim, with its pull, and takes the nearer.
    """
    if parameters.band_frequency_hz is None:
        raise ValueError("band search needs the band table")
    parameter_set.require(parameters, parameter_set.TRIM, "the last band decision")
    code = 0
    elapsed = 0.0
    for bit in range(4, 0, -1):
        trial = code | 1 << bit
        count, window = window_count(parameters, trial, reference_hz, SEARCH_WINDOW_CYCLES, frequency_shift_hz,
                                     parameters.table_trim_code)
        if count > SEARCH_WINDOW_CYCLES:
            code = trial
        elapsed += band_settle_s(reference_hz) + window

    # Centre and its neighbour towards the target, at the kept trim
    target = LAST_WINDOW_CYCLES
    centre = code | 1
    count, window = window_count(parameters, centre, reference_hz, LAST_WINDOW_CYCLES, frequency_shift_hz,
                                 parameters.trim_code)
    elapsed += band_settle_s(reference_hz) + window
    neighbour = centre + 1 if count > target else centre - 1
    if not 0 <= neighbour < 32:
        return centre, elapsed
    other, window = window_count(parameters, neighbour, reference_hz, LAST_WINDOW_CYCLES, frequency_shift_hz,
                                 parameters.trim_code)
    elapsed += band_settle_s(reference_hz) + window
    return (centre if abs(count - target) <= abs(other - target) else neighbour), elapsed


def cold_lock_cases(parameters, references_hz=RELOCK_REFERENCES_HZ, trim_step_s=None, run_s=RELOCK_RUN_S,
                    progress=None):
    """Cold lock at each reference and temperature extreme: wake, trim, search, retrim, decision and settling.

    The settling runs on the band's curve at the kept trim, with the pull against the code
    that curve was measured at.
    """
    standby_measured(parameters)
    cases = []
    for reference in references_hz:
        trim_step = max(parameters.oscillator_start_s, TRIM_SETTLE_CYCLES * LOGIC_DIVIDE / reference) \
            if trim_step_s is None else trim_step_s
        trim = TRIM_DECISIONS * trim_step

        # The logic waits its bias time, or longer where the bias block is slower
        bias = max(parameters.bias_wake_s, BIAS_WAIT_CYCLES * LOGIC_DIVIDE / reference)
        cases += _cold_lock_at(parameters, reference, trim, bias, run_s, progress)
    return cases


def _cold_lock_at(parameters, reference, trim, bias, run_s, progress):
    """Cold lock cases at one reference, both temperature extremes."""
    cases = []
    target = parameters.divide * reference
    for shift in (-parameters.drift_hz / 2, parameters.drift_hz / 2):
        band, search = band_search(parameters, reference, shift)
        pulled = shift + trim_shift(parameters, band, parameters.trim_code)
        try:
            vctrl = band_curve(parameters, band).lock_point(target - pulled)
        except ValueError as error:
            raise ValueError(f"{reference / 1e6:g} MHz reference: search ended at band {band}, {error}") from None
        settle = relock_settle(parameters, reference, parameters.vmid_v, 0.0, pulled, band, run_s)

        # Step the band once when the lock point is outside the window
        recentred = not parameters.vctrl_low_v <= vctrl <= parameters.vctrl_high_v
        if recentred:
            band += -1 if vctrl > parameters.vctrl_high_v else 1
            pulled = shift + trim_shift(parameters, band, parameters.trim_code)
            settle += relock_settle(parameters, reference, parameters.vmid_v, 0.0, pulled, band, run_s)
        total = bias + parameters.oscillator_start_s + trim + search + settle
        cases.append(ColdLockCase(reference, shift, band, search, settle, recentred, total))
        if progress:
            progress(f"cold lock {reference / 1e6:g} MHz shift {shift / 1e6:+g} MHz band {band}"
                     f"{' re-centred' if recentred else ''}: search {search * 1e6:.3f} us, "
                     f"settling {settle * 1e6:.3f} us, total {total * 1e6:.3f} us")
    return cases


def cold_lock_us(parameters, **options):
    """(worst cold lock time in us, cases)."""
    cases = cold_lock_cases(parameters, **options)
    return worst_time(case.cold_lock_s for case in cases) * 1e6, cases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop", description="Loop figures of the edge-by-edge model")
    parser.add_argument("path", nargs="?", default=str(parameter_set.CORNERS_FILE),
                        help="corners file or single parameter set (JSON)")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)

    def progress(text):
        print(f"# model {arguments.corner}: {text}", file=sys.stderr, flush=True)

    try:
        parameters = parameter_set.load(arguments.path, arguments.corner)
        low, high = window_gains(parameters)
        figures = bandwidth_figures(parameters)
        bandwidth, _ = bandwidth_mhz(parameters)
        margin, _ = phase_margin_deg(parameters)
        relock, cases = relock_us(parameters, progress=progress)
        wake_to_output = None
        try:
            wake_to_output = wake_to_output_us(cases, parameters)
        except ValueError as error:
            progress(f"no wake-to-output time: {error}")
        cold_lock = None
        if parameters.band_frequency_hz is None:
            progress("cold lock not modelled: the parameter set has no band table")
        else:
            try:
                cold_lock, _ = cold_lock_us(parameters, progress=progress)
            except ValueError as error:
                progress(f"no cold lock: {error}")
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print the figures
    progress(f"figures from the edge-by-edge model, parameters {arguments.path}")
    print(f"model_gain_low_mhz_per_v = {low / 1e6:.4g}")
    print(f"model_gain_high_mhz_per_v = {high / 1e6:.4g}")
    for row, figure in figures.items():
        print(f"model_crossover_{row}_mhz = {figure.crossover_hz / 1e6:.4g}")
        print(f"model_minus3db_{row}_mhz = {figure.minus3db_hz / 1e6:.4g}")
        print(f"model_phase_margin_{row}_deg = {figure.phase_margin_deg:.4g}")
    print(f"bandwidth_mhz = {bandwidth:.4g}")
    print(f"phase_margin_deg = {margin:.4g}")
    print(f"relock_us = {relock:.4g}")
    print(f"relock_long_standby_us = {long_standby_relock_us(cases):.4g}")
    if wake_to_output is not None:
        print(f"wake_to_output_us = {wake_to_output:.4g}")
    if cold_lock is not None:
        print(f"cold_lock_us = {cold_lock:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
