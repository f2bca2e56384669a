"""Loop parameter measurements"""

import re

import numpy as np

from sim.measure import MeasurementError, crossings


def with_params(deck, values):
    """Deck text with the given .param values replaced."""
    text = deck
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=\S+", re.M | re.I)
        text, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value:.10g}"
                                   if isinstance(value, float) else f"{match.group(1)}{name}={value}",
                                   text, count=1)
        if count != 1:
            raise MeasurementError(f"no .param {name} in the deck")
    return text


def _finite_points(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("need two or more offsets with one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("NaN in the pump charges")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("two charges at one offset")
    return offsets, charges


def pump_gain(offsets, charges):
    """Effective pump current and the offset of zero net charge.

    offsets are fb edge minus ref edge (s), charges the net charge into vctrl per
    reference cycle (C). The current is the slope between the outermost offsets. The
    zero is interpolated between the two neighbouring offsets whose charges bracket it.
    """
    offsets, charges = _finite_points(offsets, charges)
    current = (charges[-1] - charges[0]) / (offsets[-1] - offsets[0])
    if not current > 0:
        raise MeasurementError("the pump charge does not rise with the fb delay")
    for index in range(offsets.size - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            return float(current), float(offsets[index])
        if low < 0 < high:
            share = -low / (high - low)
            zero = offsets[index] + share * (offsets[index + 1] - offsets[index])
            return float(current), float(zero)
    if charges[-1] == 0:
        return float(current), float(offsets[-1])
    raise MeasurementError("the pump charge does not cross zero inside the offsets")


def pulse_factors(offsets, charges):
    """Pump current against the age of a pulse, from the charge of one pulse at each offset.

    offsets (s, fb minus ref) hold the same widths on both sides. The small-signal current is
    the slope between the two smallest offsets. Between two widths a pulse's current is the
    charge's slope there over that current. Returns the ages (every width but the largest) and
    the up and down factors, 1 before the first age and one after each.
    """
    offsets, charges = _finite_points(offsets, charges)
    widths = offsets[offsets > 0]
    if widths.size < 2 or not np.array_equal(np.sort(-offsets[offsets < 0]), widths) or np.any(offsets == 0):
        raise MeasurementError("the offsets must hold two or more widths on both sides and no zero")
    up = charges[offsets > 0]
    down = -charges[offsets < 0][::-1]
    small = (up[0] + down[0]) / (2 * widths[0])
    if not small > 0:
        raise MeasurementError("the pump charge does not rise with the fb delay")

    def factors(charge):
        slopes = np.diff(charge) / np.diff(widths)
        return (1.0,) + tuple(float(slope / small) for slope in slopes)

    return tuple(float(width) for width in widths[:-1]), factors(up), factors(down)


def dead_zone(offsets, charges, tolerance=0.5):
    """Dead zone of detector and pump, and the nearest offset to the zero of charge that was run.

    The line is pump_gain's fit over the same points. A point is linear when its charge has
    the line's sign and lies within tolerance of the line's charge at its offset. The dead
    zone is the largest distance from the zero of a point that is not linear, and 0 when
    every point is, in the model's sense that a pair inside it gives no net charge.
    """
    offsets, charges = _finite_points(offsets, charges)
    current, zero = pump_gain(offsets, charges)
    distance = offsets - zero
    line = current * distance
    near = distance != 0
    if not np.any(near):
        raise MeasurementError("no offset away from the zero of charge")
    linear = (charges * line > 0) & (np.abs(charges - line) <= tolerance * np.abs(line))
    outside = near & ~linear
    width = float(np.max(np.abs(distance[outside]))) if np.any(outside) else 0.0
    return width, float(np.min(np.abs(distance[near])))


def _window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start:g} and {stop:g} s")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def step_capacitance(time, vctrl, zero, resistance, charge, start, width, window=1e-9):
    """Shunt capacitance on vctrl from a charge step through the filter.

    The charge arrives between start and start + width. vctrl is averaged over a window
    before the step and one after it, and the charge that left through the filter's
    series resistor (vctrl - zero over resistance) meanwhile is taken off the step.
    """
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    zero = np.asarray(zero, dtype=float)
    if time.ndim != 1 or time.shape != vctrl.shape or time.shape != zero.shape or time.size < 4:
        raise MeasurementError("time, vctrl and zero must be equal arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(zero))):
        raise MeasurementError("NaN in the step waveforms")
    if not (resistance > 0 and charge != 0 and width > 0 and window > 0):
        raise MeasurementError("resistance, width and window must be positive and the charge nonzero")
    before_start, after_stop = start - window, start + width + 0.5 * window + window
    if before_start < time[0] or after_stop > time[-1]:
        raise MeasurementError("the step windows fall outside the run")
    before = _window_mean(time, vctrl, before_start, start)
    after = _window_mean(time, vctrl, start + width + 0.5 * window, after_stop)
    first, last = start - 0.5 * window, start + width + window
    inside = (time >= first) & (time <= last)
    leak = float(np.trapezoid((vctrl[inside] - zero[inside]) / resistance, time[inside]))
    step = after - before
    if step * charge <= 0:
        raise MeasurementError("vctrl did not move with the charge step")
    return (charge - leak) / step


def settled_reading(first, second, tolerance=5e-4):
    """The later of two readings, if they agree within the relative tolerance."""
    first, second = float(first), float(second)
    if not (np.isfinite(first) and np.isfinite(second)) or first <= 0 or second <= 0:
        raise MeasurementError("a reading is missing or not positive")
    change = abs(second - first) / first
    if change > tolerance:
        raise MeasurementError(f"readings differ by {100 * change:.3f} %, not settled")
    return second


def vctrl_for_frequency(vctrl, frequency, target):
    """vctrl at which a rising tuning curve reaches the target, linearly interpolated."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 2:
        raise MeasurementError("need two or more tuning points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise MeasurementError("NaN in the tuning curve")
    order = np.argsort(vctrl)
    vctrl, frequency = vctrl[order], frequency[order]
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the tuning curve does not rise with vctrl")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target:g} Hz is outside the curve's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(target, frequency, vctrl))


def start_time(time, differential, start=0.0, share=0.1, final_cycles=20):
    """Time after start until the oscillation's cycle peaks stay within share of the final peak.

    The final peak is the mean of the last final_cycles cycle peaks.
    """
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= start]
    if edges.size < final_cycles + 2:
        raise MeasurementError(f"only {edges.size} cycles after {start:g} s")
    peaks = np.array([differential[(time >= first) & (time < second)].max(initial=-np.inf)
                      for first, second in zip(edges[:-1], edges[1:])])
    if not np.all(np.isfinite(peaks)):
        raise MeasurementError("a cycle has no samples")
    final = peaks[-final_cycles:].mean()
    if not final > 0:
        raise MeasurementError("no oscillation")
    tail = peaks[-final_cycles:]
    if tail.max() - tail.min() > 0.5 * share * final:
        raise MeasurementError("the amplitude is still moving in the final cycles")
    outside = np.nonzero(np.abs(peaks - final) > share * final)[0]
    settled = edges[outside[-1] + 1] if outside.size else edges[0]
    return float(settled - start)


def comparator_threshold(amplitudes, decisions, level):
    """Amplitude at which a comparator's output flips, from decisions at several amplitudes.

    A decision above level is high. The threshold lies midway between the largest amplitude
    read low and the smallest read high, which must not overlap.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != decisions.shape or amplitudes.size < 2:
        raise MeasurementError("need two or more amplitudes with one decision each")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(decisions))):
        raise MeasurementError("NaN in the comparator decisions")
    high = decisions > level
    if high.all() or not high.any():
        raise MeasurementError("the comparator did not flip inside the amplitudes read")
    below, above = amplitudes[~high].max(), amplitudes[high].min()
    if below >= above:
        raise MeasurementError(f"decisions overlap: low at {below:.4g} V, high at {above:.4g} V")
    return float((below + above) / 2)


# At lock the replica loop balances the sources, so the source that holds vctrl carries only
# leakage, and the integrator that sets the trim device stays clear of both rails
HOLD_CURRENT_LIMIT_A = 5e-6
RAIL_MARGIN_V = 0.1


def pump_at_lock(hold_current_a, trim_gate_v, vdd, limit_a=HOLD_CURRENT_LIMIT_A, margin_v=RAIL_MARGIN_V):
    """Refuse a pump operating point that is not lock: a holding current over the limit either
    way, or the trim device's gate within the margin of a rail."""
    for name, value in (("holding current", hold_current_a), ("trim gate", trim_gate_v), ("supply", vdd)):
        if not isinstance(value, (int, float)) or not np.isfinite(value):
            raise MeasurementError(f"the pump's {name} reads {value!r}")
    if abs(hold_current_a) > limit_a:
        raise MeasurementError(f"the source that holds vctrl carries {hold_current_a * 1e6:.1f} uA, more than "
                               f"{limit_a * 1e6:g} uA, so the pump is not at lock")
    if not margin_v <= trim_gate_v <= vdd - margin_v:
        raise MeasurementError(f"the replica amplifier's integrator sits at {trim_gate_v:.3f} V, within "
                               f"{margin_v} V of a rail of {vdd} V, so the pump is not at lock")
