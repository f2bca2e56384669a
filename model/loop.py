"""Edge-by-edge loop model"""

import bisect
import copy
import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import parameters as parameter_set
from model.parameters import TRIM_CODES

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(8)
STEP_VCTRL_V = 0.02
LINEAR_SWING_V = 2e-3
STEP_TIME_S = 1e-9
MAXIMUM_STEPS = 2000
EDGE_TOLERANCE_S = 1e-17
DIVIDER_STAGES = 16
RELEASE_CYCLES = 4
LOCK_PPM = 100.0
TEMPERATURE_SPAN_C = 165.0
PHASE_CHECK_DELAY_S = 1e-9
AGE_TOLERANCE_S = 1e-15


class Curve:
    """Oscillator frequency against vctrl, monotone cubic through the measured points.

    Outside the points the frequency is held at the end values, because the varactor's
    capacitance flattens there and a linear extension would invent gain.
    """

    def __init__(self, vctrl, frequency):
        vctrl = np.asarray(vctrl, dtype=float)
        frequency = np.asarray(frequency, dtype=float)
        self.interpolator = PchipInterpolator(vctrl, frequency, extrapolate=False)
        self.breaks = vctrl
        self.coefficients = self.interpolator.c
        self.low = vctrl[0]
        self.high = vctrl[-1]
        self.break_list = [float(value) for value in vctrl[:-1]]
        self.rows = [tuple(float(value) for value in column) for column in self.coefficients.T]

    def value(self, vctrl):
        """The curve at one vctrl, in plain floats."""
        vctrl = min(max(vctrl, self.low), self.high)
        index = max(0, bisect.bisect_right(self.break_list, vctrl) - 1)
        offset = vctrl - self.break_list[index]
        c = self.rows[index]
        return ((c[0] * offset + c[1]) * offset + c[2]) * offset + c[3]

    def __call__(self, vctrl):
        vctrl = np.minimum(np.maximum(vctrl, self.low), self.high)
        index = np.minimum(np.searchsorted(self.breaks, vctrl, side="right") - 1, len(self.breaks) - 2)
        offset = vctrl - self.breaks[index]
        c = self.coefficients[:, index]
        return ((c[0] * offset + c[1]) * offset + c[2]) * offset + c[3]

    def gain(self, vctrl):
        """Oscillator gain in Hz/V, zero outside the points."""
        vctrl = np.asarray(vctrl, dtype=float)
        inside = (vctrl >= self.low) & (vctrl <= self.high)
        slope = self.interpolator.derivative()(np.clip(vctrl, self.low, self.high))
        return np.where(inside, slope, 0.0)

    def lock_point(self, frequency):
        """vctrl at which the curve reaches a frequency."""
        grid = np.linspace(self.low, self.high, 4001)
        values = self(grid) - frequency
        crossings = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
        if values[0] == 0:
            return float(grid[0])
        if not len(crossings):
            raise ValueError(f"curve {self(self.low):.6g} to {self(self.high):.6g} Hz "
                             f"does not reach {frequency:.6g} Hz")
        index = crossings[0]
        return float(brentq(lambda v: float(self(v)) - frequency, grid[index], grid[index + 1], xtol=1e-12))


def band_curve(parameters, band):
    """Tuning curve of a band: the measured curve for the chosen band, else the band table."""
    if band == parameters.band:
        return Curve(parameters.tuning_vctrl_v, parameters.tuning_frequency_hz)
    if not 0 <= band < 32:
        raise ValueError(f"band {band} is outside 0 to 31")
    if parameters.band_frequency_hz is None:
        raise ValueError(f"band {band} has no curve: the parameter set has no band table")
    return Curve(parameters.band_vctrl_v, parameters.band_frequency_hz[band])


def curve_trim_code(parameters, band):
    """Trim code at which a band's curve was measured: the retrim's for the chosen band, else the table's."""
    return parameters.trim_code if band == parameters.band else parameters.table_trim_code


def trim_shift(parameters, band, trim):
    """Frequency change of a trim code against the code of the band's own curve.

    f = curve(vctrl) + trim_pull_hz (trim - code of the curve)
    """
    if trim is None:
        return 0.0
    parameter_set.require(parameters, ("trim_pull_hz", "trim_code", "table_trim_code"), "a trim code")
    return parameters.trim_pull_hz * (trim - curve_trim_code(parameters, band))


def temperature_shift(parameters, celsius):
    """Frequency change at a temperature against the corner's own, linear over -40 to 125 C.

    f = curve(vctrl) + drift_hz (T - temperature_c) / 165
    """
    if celsius is None:
        return 0.0
    parameter_set.require(parameters, ("drift_hz", "temperature_c"), "a temperature")
    return parameters.drift_hz * (celsius - parameters.temperature_c) / TEMPERATURE_SPAN_C


def phase_outside(parameters, error_s):
    """Phase check of one pair: the error (fb minus ref) beyond the bound on its own side.

    A feedback edge early by more than phase_bound_lead_s, or late by more than
    phase_bound_lag_s, sets the bit.
    """
    parameter_set.require(parameters, parameter_set.PHASE_BOUNDS, "the phase check")
    if error_s < 0:
        return -error_s > parameters.phase_bound_lead_s
    return error_s > parameters.phase_bound_lag_s


class Filter:
    """Series R and C1 in shunt with C2, driven by a constant current."""

    def __init__(self, resistance, c1, c2):
        self.resistance = resistance
        self.c1 = c1
        self.c2 = c2
        self.total = c1 + c2
        self.tau = resistance * c1 * c2 / self.total

    def response(self, v_c1, v_ctrl, current, time):
        """(v_c1, v_ctrl) after a time (scalar or array) from a start state."""
        charge = self.c1 * v_c1 + self.c2 * v_ctrl + current * time
        if self.c2 == 0:
            new_c1 = v_c1 + current * time / self.c1
            return new_c1, new_c1 + self.resistance * current
        final = current * self.resistance * self.c1 / self.total
        decay = math.exp(-time / self.tau) if isinstance(time, float) else np.exp(-np.asarray(time) / self.tau)
        difference = final + (v_ctrl - v_c1 - final) * decay
        return (charge - self.c2 * difference) / self.total, (charge + self.c1 * difference) / self.total

    def mean_vctrl(self, v_c1, v_ctrl, current, time):
        """Mean of vctrl over a time from a start state, the integral of response's second value."""
        charge = self.c1 * v_c1 + self.c2 * v_ctrl
        if self.c2 == 0:
            return v_c1 + current * time / (2 * self.c1) + self.resistance * current
        final = current * self.resistance * self.c1 / self.total
        decay = (v_ctrl - v_c1 - final) * self.tau * -math.expm1(-time / self.tau) / time
        return (charge + current * time / 2 + self.c1 * (final + decay)) / self.total

    def swing(self, v_c1, v_ctrl, current, time):
        """Bound on the vctrl change over a time."""
        ramp = abs(current) * time / self.total
        if self.c2 == 0:
            return abs(current) * time / self.c1
        final = current * self.resistance * self.c1 / self.total
        decay = abs(v_ctrl - v_c1 - final) * self.c1 / self.total * -math.expm1(-time / self.tau)
        return ramp + decay


class Trace(NamedTuple):
    time: np.ndarray
    phase_error: np.ndarray
    vctrl: np.ndarray
    frequency: np.ndarray


class Loop:
    """Detector, pump, filter, oscillator and divider, advanced from edge to edge.

    Time starts at a reference edge at 0. The loop starts with both capacitors at vctrl_v and
    the divider placed so that, at that vctrl, the first feedback edge lags the next reference
    edge by phase_error_s.

    The oscillator frequency is

        f = curve(vctrl) + trim_pull_hz (trim - code of the curve)
            + drift_hz (T - temperature_c) / 165 + frequency_shift_hz

    where the trim and temperature terms are zero until set_trim and set_temperature are called.
    """

    def __init__(self, parameters, reference_hz, vctrl_v, phase_error_s, frequency_shift_hz=0.0, band=None):
        if parameters.dead_zone_s is None:
            raise ValueError(f"the parameter set at {parameters.corner} has no dead zone, which the transient model reads")
        self.parameters = parameters
        self.divide = parameters.divide
        self.pump_current = parameters.pump_current_a
        self.filter = Filter(parameters.resistance_ohm, parameters.c1_f, parameters.c2_f)
        self.band = parameters.band if band is None else band
        self.curve = band_curve(parameters, self.band)
        self.frequency_shift = float(frequency_shift_hz)
        self.trim = None
        self.temperature = None
        self.offset = self.frequency_shift
        self.reference_gaps = []
        self.set_reference(reference_hz, last_edge=0.0)

        # Loop state
        self.time = 0.0
        self.v_c1 = float(vctrl_v)
        self.v_ctrl = float(vctrl_v)
        self.vco_cycles = 0.0
        self.detector = 0
        self.detector_since = 0.0
        self.correction_end = None
        self.correction_current = 0.0

        # Phase check
        self.check_time = None
        self.last_error = None
        self.phase_high = 0
        self.phase_changes = []

        # Controls
        self.pump_enabled = True
        self.preset = False
        self.detector_reset = False
        self.divider_reset = False
        self.standby = False

        # Edge records
        self.reference_index = 0
        self.waiting_references = []
        self.pairs = []
        self.reference_log = [(0, 0.0, self.v_ctrl, 0.0)]
        self.feedback_edges = []

        if not abs(phase_error_s) < self.period:
            raise ValueError(f"initial phase error {phase_error_s} s is not within one reference period")
        self.divider_phase = self.divide - self.oscillator_frequency() * (self.period + phase_error_s)

    # Reference
    def set_reference(self, reference_hz, last_edge=None):
        """Change the reference frequency from its last edge on."""
        if not (math.isfinite(reference_hz) and reference_hz > 0):
            raise ValueError(f"reference frequency {reference_hz!r} must be positive")
        if last_edge is None:
            last_edge = self.next_reference - self.period
        self.reference_hz = float(reference_hz)
        self.period = 1.0 / self.reference_hz
        self.reference_origin = last_edge
        self.reference_count = 1

    def shift_reference(self, delay_s):
        """Delay every later reference edge, a phase step of the reference."""
        if self.next_reference + delay_s < self.time:
            raise ValueError(f"a shift of {delay_s} s moves the next reference edge into the past")
        self.reference_origin += delay_s

    def hold_reference(self, start_s, end_s):
        """Drop every reference edge after start_s and before end_s, the reference held low or high."""
        if not self.time <= start_s < end_s:
            raise ValueError(f"a reference hold from {start_s} to {end_s} s must start at or after "
                             f"{self.time} s and end after it starts")
        self.reference_gaps.append((float(start_s), float(end_s)))

    def reference_missing(self, time_s):
        """Whether a reference edge at a time falls inside a hold."""
        return any(start < time_s < end for start, end in self.reference_gaps)

    @property
    def next_reference(self):
        return self.reference_origin + self.reference_count * self.period

    # Oscillator
    def oscillator_frequency(self, vctrl=None):
        if self.standby:
            return 0.0
        frequency = float(self.curve(self.v_ctrl if vctrl is None else vctrl)) + self.offset
        if frequency <= 0:
            raise ValueError(f"oscillator frequency {frequency} Hz is not positive")
        return frequency

    def _running(self):
        return not self.standby

    def _dividing(self):
        return not (self.standby or self.divider_reset)

    def _pump_output(self):
        if self.standby or self.preset or self.detector_reset or not self.pump_enabled:
            return 0.0
        current = self.pump_current * self.detector * self._pulse_factor()
        if self.correction_end is not None:
            current += self.correction_current
        return current

    # Pump current on long pulses: the measured small-signal current times the factor of the
    # pulse's age, since a long pulse takes vctrl far enough for the pump to lose current
    def _pulse_factor(self):
        ages = self.parameters.pump_pulse_age_s
        if self.detector == 0 or ages is None:
            return 1.0
        factors = self.parameters.pump_up_factor if self.detector > 0 else self.parameters.pump_down_factor
        return factors[bisect.bisect_right(ages, self.time - self.detector_since + AGE_TOLERANCE_S)]

    def _next_pulse_age(self):
        """Time of the pulse's next age boundary, or None."""
        ages = self.parameters.pump_pulse_age_s
        if self.detector == 0 or ages is None:
            return None
        index = bisect.bisect_right(ages, self.time - self.detector_since + AGE_TOLERANCE_S)
        return self.detector_since + ages[index] if index < len(ages) else None

    def _vctrl(self, current, time):
        if self.preset:
            return np.full_like(np.asarray(time, dtype=float), self.parameters.vmid_v)
        return self.filter.response(self.v_c1, self.v_ctrl, current, time)[1]

    def _vctrl_at(self, current, time):
        if self.preset:
            return self.parameters.vmid_v
        return self.filter.response(self.v_c1, self.v_ctrl, current, float(time))[1]

    def _cycles(self, current, length):
        """Oscillator cycles over a length of time with a constant pump output."""
        if length <= 0 or not self._running():
            return 0.0
        if self.preset:
            return (self.curve.value(self.parameters.vmid_v) + self.offset) * length
        swing = self.filter.swing(self.v_c1, self.v_ctrl, current, length)

        # Take the cycles from the mean vctrl where the swing is small enough for a linear curve
        if swing < LINEAR_SWING_V:
            return (self.curve.value(self.filter.mean_vctrl(self.v_c1, self.v_ctrl, current, length))
                    + self.offset) * length
        steps = min(MAXIMUM_STEPS, max(1, math.ceil(length / STEP_TIME_S), math.ceil(swing / STEP_VCTRL_V)))
        width = length / steps
        times = (np.arange(steps)[:, None] + 0.5 * (GAUSS_NODES + 1)) * width
        frequency = self.curve(self._vctrl(current, times)) + self.offset
        return float(np.sum(frequency * GAUSS_WEIGHTS)) * 0.5 * width

    def _edge_time(self, current, length, target, total):
        """Time within a segment at which the oscillator has run a number of cycles."""
        low, high = 0.0, length
        time = length * target / total
        for _ in range(100):
            error = self._cycles(current, time) - target
            if error > 0:
                high = time
            else:
                low = time
            step = error / (self.curve.value(self._vctrl_at(current, time)) + self.offset)
            if abs(step) < EDGE_TOLERANCE_S or high - low < EDGE_TOLERANCE_S:
                return min(max(time - step, low), high)

            # Newton step, bisection when it leaves the bracket
            time -= step
            if not low < time < high:
                time = 0.5 * (low + high)
        raise RuntimeError(f"feedback edge not found within {length} s")

    def _flow(self, current, length, cycles):
        if not self.preset:
            self.v_c1, self.v_ctrl = (float(value) for value in
                                      self.filter.response(self.v_c1, self.v_ctrl, current, float(length)))
        self.time += length
        self.vco_cycles += cycles
        if self._dividing():
            self.divider_phase += cycles

    # Events
    def advance(self, until):
        """Run to a time with the controls as they are; events at that time are taken."""
        if until < self.time:
            raise ValueError(f"cannot advance back from {self.time} s to {until} s")
        while True:
            reference = self.next_reference
            end = min(until, reference)
            if self.correction_end is not None:
                end = min(end, self.correction_end)
            if self.check_time is not None:
                end = min(end, self.check_time)
            boundary = self._next_pulse_age()
            if boundary is not None:
                end = min(end, boundary)
            length = max(0.0, end - self.time)
            current = self._pump_output()
            cycles = self._cycles(current, length)

            # Feedback edge inside the segment
            if self._dividing() and self.divider_phase + cycles >= self.divide:
                target = self.divide - self.divider_phase
                time = self._edge_time(current, length, target, cycles) if target > 0 else 0.0
                self._flow(current, time, self._cycles(current, time))
                self.divider_phase = 0.0
                self._feedback_edge()
                continue

            self._flow(current, length, cycles)
            self.time = end
            if end == reference:
                if self.reference_missing(end):
                    self.reference_count += 1
                else:
                    self._reference_edge()
            elif self.correction_end is not None and end == self.correction_end:
                self.correction_end = None
                self.correction_current = 0.0
            if self.check_time is not None and end >= self.check_time:
                self._phase_check()
            if end >= until:
                return self

    def _reference_edge(self):
        self.reference_index += 1
        self.reference_count += 1
        self.reference_log.append((self.reference_index, self.time, self.v_ctrl, self.vco_cycles))
        if self.standby or self.detector_reset:
            return
        if self.detector == 0:
            self.detector = 1
            self.detector_since = self.time
            self.waiting_references = [(self.reference_index, self.time)]
            self._start_check()
        elif self.detector > 0:
            self.waiting_references.append((self.reference_index, self.time))
        else:
            self.pairs.append((self.reference_index, self.time, self.detector_since))
            self._close(self.detector_since - self.time)

    def _feedback_edge(self):
        self.feedback_edges.append(self.time)
        if self.standby or self.detector_reset:
            return
        if self.detector == 0:
            self.detector = -1
            self.detector_since = self.time
            self._start_check()
        elif self.detector > 0:
            for index, time in self.waiting_references:
                self.pairs.append((index, time, self.time))
            self.waiting_references = []
            self._close(self.time - self.detector_since)

    def _close(self, error):
        """Reset the detector and add the charge that makes the pair's total Ip (error - offset).

        The main pulse ran from the earlier edge to this one. The offset's share follows as a
        short pulse after the later edge, so the model stays causal.
        """
        parameters = self.parameters
        self.detector = 0
        self.last_error = error
        if abs(error - parameters.pump_offset_s) < parameters.dead_zone_s:
            charge, width = -self.pump_current * error, abs(error)
        else:
            charge, width = -self.pump_current * parameters.pump_offset_s, abs(parameters.pump_offset_s)
        if self.correction_end is not None:
            left = self.correction_end - self.time
            charge += self.correction_current * left
            width += left
        if width == 0 or charge == 0:
            self.correction_end = None
            self.correction_current = 0.0
            return
        self.correction_end = self.time + width
        self.correction_current = charge / width

    def _clear_detector(self):
        self.detector = 0
        self.waiting_references = []
        self.correction_end = None
        self.correction_current = 0.0
        self.check_time = None
        self.last_error = None
        self._set_phase_high(0)

    # Phase check, sampled a fixed delay after the earlier edge of each pair
    def _start_check(self):
        if self.parameters.phase_bound_lead_s is not None and self.parameters.phase_bound_lag_s is not None:
            self.check_time = self.time + PHASE_CHECK_DELAY_S

    def _phase_check(self):
        self.check_time = None
        if self.detector != 0:
            bound = (self.parameters.phase_bound_lag_s if self.detector > 0 else self.parameters.phase_bound_lead_s)
            high = self.time - self.detector_since > bound
        else:
            high = self.last_error is not None and phase_outside(self.parameters, self.last_error)
        self._set_phase_high(int(high))

    def _set_phase_high(self, level):
        if level != self.phase_high:
            self.phase_high = level
            self.phase_changes.append((self.time, level))

    # Controls
    def set_band(self, band):
        self.curve = band_curve(self.parameters, band)
        self.band = band
        self._update_offset()

    def _update_offset(self):
        self.offset = (self.frequency_shift + trim_shift(self.parameters, self.band, self.trim)
                       + temperature_shift(self.parameters, self.temperature))

    def set_frequency_shift(self, frequency_shift_hz):
        self.frequency_shift = float(frequency_shift_hz)
        self._update_offset()

    def set_trim(self, code):
        """Apply the trim's pull; the curve's own code gives none."""
        if not 0 <= code < TRIM_CODES or code != int(code):
            raise ValueError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
        self.trim = int(code)
        self._update_offset()

    def set_temperature(self, celsius):
        if not math.isfinite(celsius):
            raise ValueError(f"temperature {celsius!r} is not finite")
        self.temperature = float(celsius)
        self._update_offset()

    def set_pump_enable(self, enabled):
        self.pump_enabled = bool(enabled)

    def set_preset(self, asserted):
        """Hold vctrl at vmid through the pump's preset switch, taken as ideal."""
        self.preset = bool(asserted)
        if self.preset:
            self.v_c1 = self.v_ctrl = self.parameters.vmid_v

    def set_detector_reset(self, asserted):
        self.detector_reset = bool(asserted)
        if self.detector_reset:
            self._clear_detector()

    def set_divider_reset(self, asserted):
        """Hold the divider with fb, q4 and q8 low; the first feedback edge follows the release.

        tspc_div16 clears every stage in reset and gives its first fb edge on the second div2
        cycle after the release, so the count is held two div2 cycles short of the edge.
        """
        self.divider_reset = bool(asserted)
        if self.divider_reset:
            self.divider_phase = float(self.divide - RELEASE_CYCLES)

    def set_standby(self, asserted):
        """Stop the oscillator and pump and leave vctrl on C1, the short-standby end of the relock cases."""
        asserted = bool(asserted)
        if asserted and not self.standby:
            self.v_ctrl = self.v_c1
            self._clear_detector()
        self.standby = asserted

    # Readings
    def copy(self):
        """An independent copy of the state without the edge records."""
        twin = copy.copy(self)
        twin.waiting_references = list(self.waiting_references)
        twin.pairs = []
        twin.reference_log = []
        twin.feedback_edges = []
        twin.phase_changes = []
        twin.reference_gaps = list(self.reference_gaps)
        return twin

    def predict_feedback_edge(self, horizon_s=None):
        """Time of the next feedback edge with the controls as they are, or None within the horizon."""
        if not self._dividing():
            return None
        horizon = self.time + (4 * self.period if horizon_s is None else horizon_s)
        twin = self.copy()
        while twin.time < horizon:
            twin.advance(min(horizon, twin.time + self.period))
            if twin.feedback_edges:
                return twin.feedback_edges[0]
        return None

    @property
    def divider_count(self):
        """Divide-by-two cycles since the last feedback edge, modulo 16."""
        return int(math.floor(self.divider_phase / 2)) % DIVIDER_STAGES

    def divider_levels(self):
        """(fb, q4, q8) levels; all three rise together at the feedback edge."""
        count = self.divider_count
        return int(count < 8), int((count >> 1) & 1 == 0), int((count >> 2) & 1 == 0)

    def amplitude(self, trim):
        """Tank amplitude (differential peak, V) at a trim code."""
        if self.parameters.trim_amplitude_v is None:
            raise ValueError("the parameter set has no trim amplitudes")
        if not 0 <= trim < TRIM_CODES:
            raise ValueError(f"trim code {trim} is outside 0 to {TRIM_CODES - 1}")
        return 0.0 if self.standby else self.parameters.trim_amplitude_v[trim]

    def amp_high(self, trim):
        """Comparator decision at a trim code: the measured one where the set has it."""
        amplitude = self.amplitude(trim)
        if self.parameters.trim_amp_high is not None:
            return amplitude > 0 and self.parameters.trim_amp_high[trim]
        if self.parameters.amp_high_threshold_v is None:
            raise ValueError("the parameter set has no amp_high decisions or threshold")
        return amplitude > self.parameters.amp_high_threshold_v


def simulate(parameters, reference_hz, vctrl_v, phase_error_s, cycles, frequency_shift_hz=0.0, band=None):
    """Per reference edge: time, phase error (fb minus ref), vctrl and mean frequency over the period before."""
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    loop = Loop(parameters, reference_hz, vctrl_v, phase_error_s, frequency_shift_hz, band)
    loop.advance(cycles * loop.period)

    # Close the last pairs
    for _ in range(4):
        if not loop.waiting_references and loop.detector == 0:
            break
        loop.advance(loop.time + loop.period)

    error = np.full(cycles, np.nan)
    for index, reference, feedback in loop.pairs:
        if 1 <= index <= cycles:
            error[index - 1] = feedback - reference
    log = loop.reference_log[:cycles + 1]
    time = np.array([entry[1] for entry in log])
    vctrl = np.array([entry[2] for entry in log])
    frequency = np.diff([entry[3] for entry in log]) / np.diff(time)
    return Trace(time[1:], error, vctrl[1:], frequency)


def locks(trace, reference_hz, divide, spread_s=10e-12, ppm=LOCK_PPM):
    """Whether the last quarter of a run holds a steady phase error and the right frequency."""
    tail = max(4, len(trace.time) // 4)
    error = trace.phase_error[-tail:]
    frequency = trace.frequency[-tail:]
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(frequency))):
        return False
    steady = np.ptp(error) < spread_s and np.max(np.abs(error)) < 0.25 / reference_hz
    on_frequency = np.max(np.abs(frequency / (divide * reference_hz) - 1)) < ppm * 1e-6
    return bool(steady and on_frequency)


if __name__ == "__main__":
    from model.analysis import main
    raise SystemExit(main())
