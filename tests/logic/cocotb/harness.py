"""Loop model around the logic"""

import math
from collections import deque

import numpy as np

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from model import parameters as parameter_set
from model.loop import Loop

FEMTOSECONDS = 1e15
RESET_BAND = 16
RESET_TRIM = 8
RESET_CYCLES = 4
LEVEL_STEP = 4
TEMPERATURE_STEP_S = 100e-9
CONTROL_DELAY_S = 1e-12

OFF, BIAS, TRIM, SEARCH, RETRIM, RELEASE, TRACK, FAIL, STANDBY, WAKE, DECIDE = range(11)
STATE_NAMES = ("OFF", "BIAS", "TRIM", "SEARCH", "RETRIM", "RELEASE", "TRACK", "FAIL", "STANDBY", "WAKE", "DECIDE")

CONTROL, STATUS, CODES, OVERRIDE, BIAS_TIME, WAKE_TIME, SETTLE_TIME = range(7)
COARSE_WINDOW, FINE_WINDOW, LOCK_WINDOW = 7, 8, 9

# Keys the harness needs beyond the model's own
REQUIRED = parameter_set.PHASE_BOUNDS + parameter_set.TRIM + ("temperature_c", "drift_hz")

ANALOG_CONTROLS = ("bias_en", "en", "cp_en", "preset", "pfd_rst_n", "div_rst_n")
LOGIC_OUTPUTS = ("band", "trim", "out_en", "state", "locked")


def level_changes(start_s, start_phase, end_s, end_phase, edges_s, divide):
    """(time, count) at every even count that the divider reaches in (start, end], where q4 moves.

    The feedback edges are the model's own. Between them the oscillator phase is taken as
    linear in time, which places q4 and q8 within a small fraction of a picosecond.
    """
    if not start_s <= end_s or any(not start_s < edge <= end_s for edge in edges_s):
        raise ValueError(f"divider edges {edges_s} are not inside ({start_s}, {end_s}]")
    if not (0 <= start_phase < divide and 0 <= end_phase < divide):
        raise ValueError(f"divider phases {start_phase}, {end_phase} are outside 0 to {divide}")
    segments = []
    time, phase = start_s, start_phase
    for edge in edges_s:
        segments.append((time, phase, edge, float(divide)))
        time, phase = edge, 0.0
    segments.append((time, phase, end_s, end_phase))

    changes = []
    for begin, low, finish, high in segments:
        if high <= low:
            continue
        step = math.floor(low / LEVEL_STEP) + 1
        while step * LEVEL_STEP <= high:
            fraction = (step * LEVEL_STEP - low) / (high - low)
            changes.append((begin + fraction * (finish - begin), (2 * step) % 16))
            step += 1
    return changes


def count_levels(count):
    """(fb, q4, q8) at a divider count, as the model gives them."""
    return int(count < 8), int((count >> 1) & 1 == 0), int((count >> 2) & 1 == 0)


def merged_changes(divider, phase):
    """Divider level changes and phase check changes in time order, as (time, name, level) rows."""
    rows = [(time, "count", count) for time, count in divider]
    rows += [(time, "phase_high", level) for time, level in phase]
    rows.sort(key=lambda row: row[0])
    return rows


class Harness:
    """The model's reference, divider, phase check and comparators driven into the logic, and its controls read back.

    While the reference runs, the model is advanced from one reference edge (rising or falling)
    to the next with the controls as they stand, and the divider and phase check changes found
    on the way are driven at their times before the edge itself. While the reference is held,
    the model is advanced from one feedback edge to the next, because the reference-loss check
    moves the controls without a reference edge.
    """

    def __init__(self, dut, parameters, reference_hz, frequency_shift_hz=0.0, release_delay_counts=0,
                 log=None, temperature_c=None, amp_high=None):
        parameter_set.require(parameters, REQUIRED, "the logic bench's harness")
        self.dut = dut
        self.parameters = parameters
        self.loop = Loop(parameters, reference_hz, parameters.vmid_v, 0.0, frequency_shift_hz, band=RESET_BAND)
        self.loop.set_trim(RESET_TRIM)
        self.loop.set_temperature(parameters.temperature_c if temperature_c is None else temperature_c)
        self.release_delay_counts = release_delay_counts
        self.log = log or (lambda text: None)
        self.amp_high_override = amp_high
        try:
            self.phase_port = dut.phase_high
        except AttributeError:
            self.phase_port = None
            self.log("the logic has no phase_high input, so the phase check is not driven")

        # Power everything down until the logic says otherwise
        self.loop.set_standby(True)
        self.loop.set_divider_reset(True)
        self.loop.set_detector_reset(True)
        self.loop.set_pump_enable(False)

        self.events = []
        self.values = {name: 0 for name in ANALOG_CONTROLS + LOGIC_OUTPUTS}
        self.values["band"] = RESET_BAND
        self.history = {name: [] for name in ANALOG_CONTROLS + LOGIC_OUTPUTS}
        self.driven = {"fb": 0, "q4": 0, "q8": 0, "amp_high": 0, "vctrl_high": 0, "vctrl_low": 0, "rst_n": 0,
                       "phase_high": 0}
        self.amplitude_ready = False
        self.bias_ready_s = math.inf
        self.register_steps = deque()
        self.reads = {}
        self.rises = 0
        self.logic_cycles = 0
        self.origin_fs = 0
        self.now_fs = 0
        self.after_read = False
        self.reference_level = 0
        self.holds = []
        self.ramp = None
        self.finished_trims = []
        self.monitors = []

    # Time
    def sim_fs(self, time_s):
        return self.origin_fs + round(time_s * FEMTOSECONDS)

    async def _wait_until(self, time_s):
        target = self.sim_fs(time_s)
        if target <= self.now_fs:
            if not self.after_read:
                return
            target = self.now_fs + 1
        await Timer(target - self.now_fs, "fs")
        self.now_fs = target
        self.after_read = False

    def _write(self, name, value):
        if self.driven.get(name) != value:
            if name == "phase_high":
                if self.phase_port is not None:
                    self.phase_port.value = value
            else:
                getattr(self.dut, name).value = value
            self.driven[name] = value

    # Start
    async def start(self):
        """Reset the logic with an edge and start the reference at model time 0."""
        dut = self.dut
        await Timer(1, "ns")
        for name in ("ref_clk", "fb", "q4", "q8", "amp_high", "vctrl_high", "vctrl_low",
                     "reg_address", "reg_write_data", "reg_write_enable"):
            getattr(dut, name).value = 0
        if self.phase_port is not None:
            self.phase_port.value = 0
        dut.rst_n.value = 1
        await Timer(1, "ns")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        self.now_fs = get_sim_time("fs")
        self.origin_fs = self.now_fs + 1_000_000
        await self._wait_until(0.0)
        dut.ref_clk.value = 1
        self.reference_level = 1
        await ReadOnly()
        self.after_read = True
        self._sample_analog()
        self._sample_logic()
        await self._after_edge()

    # Run
    async def run(self, duration_s, stop=None):
        """Run for a time, or until stop(harness) holds after a logic clock edge; True when stopped."""
        end = self.loop.time + duration_s
        while self.loop.time < end:
            logic_edge = await self._interval()
            for monitor in self.monitors:
                monitor(self)
            if logic_edge and stop is not None and stop(self):
                return True
        return False

    async def run_cycles(self, cycles, stop=None):
        return await self.run(cycles * 2 * self.loop.period, stop)

    async def _interval(self):
        loop = self.loop
        start = loop.time
        rise = loop.next_reference
        fall = rise - loop.period / 2
        boundary, falling = (fall, True) if fall > start else (rise, False)
        held = self.reference_held(boundary)
        if any(begin <= start < end for begin, end in self.holds):
            feedback = loop.predict_feedback_edge(boundary - start)
            if feedback is not None and feedback + CONTROL_DELAY_S < boundary:
                boundary, held = feedback + CONTROL_DELAY_S, True
        event = self.events and self.events[0][0] < boundary
        if event:
            boundary = self.events[0][0]

        # Advance the model over the interval and drive the divider and phase check on the way
        phase = loop.divider_phase
        edges = len(loop.feedback_edges)
        checks = len(loop.phase_changes)
        loop.advance(boundary)
        divider = level_changes(start, phase, boundary, loop.divider_phase, loop.feedback_edges[edges:], loop.divide)
        for time, name, value in merged_changes(divider, loop.phase_changes[checks:]):
            await self._wait_until(time)
            if name == "count":
                for port, level in zip(("fb", "q4", "q8"), count_levels(value)):
                    self._write(port, level)
            else:
                self._write(name, value)
        await self._wait_until(boundary)

        if event:
            self._run_events()
            await self._after_edge()
            return False

        # Sample the controls after a feedback edge while the reference is held
        if held:
            await ReadOnly()
            self.after_read = True
            self._sample_analog()
            self._sample_logic()
            self._run_events()
            await self._after_edge()
            return False

        self.reference_level = 0 if falling else 1
        self.dut.ref_clk.value = self.reference_level
        await ReadOnly()
        self.after_read = True
        logic_edge = False
        self._sample_analog()
        if not falling:
            self.rises += 1
            logic_edge = int(self.dut.clk_logic.value) == 1
            if logic_edge:
                self.logic_cycles += 1
                self._sample_logic()
        self._run_events()
        await self._after_edge(logic_edge)
        return logic_edge

    def _run_events(self):
        while self.events and self.events[0][0] <= self.loop.time:
            _, action = self.events.pop(0)
            action()

    def schedule(self, time_s, action):
        self.events.append((time_s, action))
        self.events.sort(key=lambda item: item[0])

    # Reference held low or high
    def reference_held(self, time_s):
        return any(start < time_s < end for start, end in self.holds)

    def hold_reference(self, level, cycles):
        """Hold the reference at a level for a number of missing rising edges; (first missing edge, restore).

        A low hold starts at the next falling edge and a high one at the next rising edge, which
        both still take place. The restore is the first rising edge after the hold.
        """
        loop = self.loop
        period = loop.period
        rise = loop.next_reference
        if level:
            start = rise
            end = rise + cycles * period + period / 2
        else:
            start = rise - period / 2 if rise - period / 2 > loop.time else rise + period / 2
            end = start + cycles * period
        loop.hold_reference(start, end)
        self.holds.append((start, end))
        first = start + (period if level else period / 2)
        return first, first + cycles * period

    # Temperature ramp in steps
    def ramp_temperature(self, points, step_s=TEMPERATURE_STEP_S):
        """Follow a piecewise linear (time, celsius) profile in steps; the times are from now."""
        origin = self.loop.time
        times = [origin + time for time, _ in points]
        temperatures = [celsius for _, celsius in points]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"ramp times {[time for time, _ in points]} do not rise")
        self.ramp = (times, temperatures, step_s)
        self._ramp_step(times[0])

    def _ramp_step(self, time_s):
        times, temperatures, step_s = self.ramp
        celsius = float(np.interp(time_s, times, temperatures))
        self.loop.set_temperature(celsius)
        if time_s < times[-1]:
            following = min(time_s + step_s, times[-1])
            self.schedule(following, lambda: self._ramp_step(following))

    # Controls
    def _record(self, name, value):
        if self.values[name] != value:
            self.values[name] = value
            self.history[name].append((self.loop.time, value, self.loop.v_ctrl))
            return True
        return False

    def _sample_analog(self):
        loop = self.loop
        values = {name: int(getattr(self.dut, name).value) for name in ANALOG_CONTROLS}
        if all(values[name] == self.values[name] for name in ANALOG_CONTROLS):
            return
        changed = {name for name, value in values.items() if self._record(name, value)}
        if "bias_en" in changed:
            self.bias_ready_s = loop.time + self.parameters.bias_wake_s if values["bias_en"] else math.inf
        if changed & {"bias_en", "en"}:
            self._power_changed()
        if "cp_en" in changed:
            loop.set_pump_enable(values["cp_en"])
        if "preset" in changed:
            loop.set_preset(values["preset"])
        if "pfd_rst_n" in changed:
            loop.set_detector_reset(not values["pfd_rst_n"])
        if "div_rst_n" in changed:
            if not values["div_rst_n"]:
                loop.set_divider_reset(True)
            elif self.release_delay_counts and loop.oscillator_frequency() > 0:
                delay = 2 * self.release_delay_counts / loop.oscillator_frequency()
                self.schedule(loop.time + delay, lambda: loop.set_divider_reset(not self.values["div_rst_n"]))
            else:
                loop.set_divider_reset(False)

    # The oscillator runs once en is high and the bias block has woken
    def _powered(self):
        return bool(self.values["en"] and self.values["bias_en"]) and self.loop.time >= self.bias_ready_s - 1e-15

    def _power_changed(self):
        loop = self.loop
        if not (self.values["en"] and self.values["bias_en"]):
            loop.set_standby(True)
            self.amplitude_ready = False
            return
        start = max(loop.time, self.bias_ready_s)
        self.schedule(start, lambda: loop.set_standby(not self._powered()))
        self.schedule(start + self.parameters.oscillator_start_s, self._amplitude_settled)

    def _amplitude_settled(self):
        self.amplitude_ready = self._powered() and not self.loop.standby

    def _sample_logic(self):
        dut = self.dut
        values = {"band": int(dut.band.value), "trim": int(dut.trim.value), "out_en": int(dut.out_en.value),
                  "state": int(dut.state.value), "locked": int(dut.locked.value)}
        previous = self.values["state"]
        for name, value in values.items():
            self._record(name, value)
        finished = values["state"] not in (TRIM, RETRIM, STANDBY)
        if values["state"] != previous and previous in (TRIM, RETRIM) and finished:
            self.finished_trims.append((self.loop.time, previous, values["trim"]))
        if values["band"] != self.loop.band:
            self.loop.set_band(values["band"])
        if values["trim"] != self.loop.trim:
            self.loop.set_trim(values["trim"])

    async def _after_edge(self, logic_edge=False):
        """Drive the comparators, the divider's reset levels and the register port after an edge."""
        loop = self.loop
        parameters = self.parameters
        if self.amp_high_override is not None:
            high = self.amplitude_ready and not loop.standby and self.amp_high_override(self.values["band"],
                                                                                        self.values["trim"])
        else:
            high = self.amplitude_ready and loop.amp_high(self.values["trim"])
        writes = {
            "amp_high": int(high),
            "vctrl_high": int(loop.v_ctrl > parameters.vctrl_high_v),
            "vctrl_low": int(loop.v_ctrl < parameters.vctrl_low_v),
        }
        writes.update(zip(("fb", "q4", "q8"), loop.divider_levels()))
        if self.rises >= RESET_CYCLES:
            writes["rst_n"] = 1
        if logic_edge:
            if self.reads:
                for address, request in list(self.reads.items()):
                    if request["due"] == self.logic_cycles:
                        request["value"] = int(self.dut.reg_read_data.value)
                        del self.reads[address]
            if self.register_steps:
                address, data, enable = self.register_steps.popleft()
                writes.update(reg_address=address, reg_write_data=data, reg_write_enable=enable)
        writes = {name: value for name, value in writes.items() if self.driven.get(name) != value}
        if writes:
            await self._wait_until(loop.time)
            for name, value in writes.items():
                self._write(name, value)

    # Register port
    def write_register(self, address, data):
        self.register_steps.append((address, data, 1))
        self.register_steps.append((address, 0, 0))

    def read_register(self, address):
        """Start a read; the dictionary returned gets its value two logic cycles on."""
        request = {"due": self.logic_cycles + len(self.register_steps) + 2, "value": None}
        self.reads[address] = request
        self.register_steps.append((address, 0, 0))
        return request

    # Readings
    def times(self, name, value):
        """Model times at which a logic output took a value."""
        return [time for time, level, _ in self.history[name] if level == value]

    @property
    def logic_period(self):
        return 2 * self.loop.period
