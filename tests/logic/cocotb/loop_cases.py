"""Logic cases around the loop model"""

import json
import math
import os
import time
from pathlib import Path

import cocotb
import numpy as np

from harness import (BIAS_TIME, COARSE_WINDOW, CONTROL, DECIDE, FAIL, FINE_WINDOW, LOCK_WINDOW, RELEASE, RETRIM,
                     SEARCH, STANDBY, STATE_NAMES, STATUS, TRACK, TRIM, WAKE_TIME, Harness)
from model import parameters as model_parameters
from model.loop import band_curve, trim_shift
from sim import loop_checks

PARAMETERS = Path(os.environ.get("BOCTIDE_LOOP_PARAMETERS", model_parameters.CORNERS_FILE))
SWEEP_MHZ = (120.0, 121.0, 122.0, 123.0, 124.0, 125.0)
EDGE_MHZ = (119.0, 126.0)
BELOW_BANK_MHZ = 100.0
ABOVE_BANK_MHZ = 150.0
PHASE_MHZ = 125.0
STANDBY_MHZ = 125.0
STEP_FROM_MHZ = 125.0
STEP_TO_MHZ = 122.5
LOCK_PPM = 100.0
RELOCK_BUDGET_S = 2e-6
COLD_LIMIT_CYCLES = 3000
FAIL_LIMIT_CYCLES = 1500
WATCH_WINDOWS = 4
GOOD_WINDOWS = 4
WINDOW_LOCK_CYCLES = 64
LOCK_TOLERANCE_QUARTERS = 2
DIVIDER_COUNTS = 16
BAND_SETTLE_CYCLES = 8
STANDBY_HOLD_S = 2e-6
RESET_SETTLE_CYCLES = 8
COLD_BUDGET_S = 15e-6
CUT_STATES = (TRIM, SEARCH, RETRIM, DECIDE, RELEASE, TRACK, FAIL)
CUT_DELAY_CYCLES = {TRIM: 12, SEARCH: 100, RETRIM: 12, TRACK: 256, FAIL: 16}
HOLD_CYCLES = (10, 100)
HOLD_FB_PERIODS = 2
HOLD_VCTRL_V = 0.05
HOLD_RETURN_S = 5e-6
LOST_BIT = 1 << 11
LOST_CLEAR = 1 << 2
RAMP_S = 1e-3
RAMP_LOW_C = -40.0
RAMP_HIGH_C = 125.0
TEMPERATURE_STEPS_C = (0.0, 33.0, 66.0, 99.0, 132.0, 165.0)
WINDOW_VALUES = (0, 1, 2046)
WINDOW_LARGEST = 2046
REVIEW_PULL_HZ = -25e6
REVIEW_TABLE_TRIM = 9
REVIEW_KEPT_TRIM = 5


def corners():
    """Corners of the parameter file: all three of a corners file, or the one of a single set."""
    try:
        data = json.loads(PARAMETERS.read_text())
    except (OSError, json.JSONDecodeError):
        return ["tt"]
    if isinstance(data, dict) and "corners" in data:
        return ["tt", "ss", "ff"]
    return [data.get("corner", "tt")] if isinstance(data, dict) else ["tt"]


CORNERS = corners()


def case_count():
    """Cases of a whole run, for the runner to check that none went missing."""
    existing = len(SWEEP_MHZ) + len(EDGE_MHZ) + 2 + 4
    added = len(CUT_STATES) + 2 + 1 + 1 + len(WINDOW_VALUES) + 1
    return len(CORNERS) * (existing + added)


def load(corner):
    return model_parameters.load(PARAMETERS, corner)


class Checks:
    """Failed conditions of one case, raised together at its end."""

    def __init__(self, dut):
        self.log = dut._log
        self.failed = []

    def __call__(self, condition, text):
        if not condition:
            self.failed.append(text)
            self.log.error("FAIL %s", text)

    def close(self):
        assert not self.failed, "; ".join(self.failed)


def reachable_bands(parameters, reference_hz, frequency_shift_hz=0.0):
    """Bands whose curve, inside the vctrl window, holds 32 times the reference."""
    target = parameters.divide * reference_hz - frequency_shift_hz
    bands = []
    for band in range(32):
        curve = band_curve(parameters, band)
        if curve(parameters.vctrl_low_v) <= target <= curve(parameters.vctrl_high_v):
            bands.append(band)
    return bands


def check_out_en_after_lock(check, harness):
    """Every out_en rise must come while lock is claimed, and out_en must fall with lock."""
    locked = harness.history["locked"]
    for time, level, _ in harness.history["out_en"]:
        claimed = [value for when, value, _ in locked if when <= time]
        if level:
            check(claimed and claimed[-1] == 1, f"out_en rose at {time * 1e6:.3f} us without lock")


def check_locked_frequency(check, harness, reference_hz, label=""):
    """Mean frequency over the last lock window within 100 ppm, and vctrl at the lock claim inside the window."""
    parameters = harness.parameters
    frequency = loop_checks.mean_frequency(harness.loop.reference_log, 2 * WINDOW_LOCK_CYCLES)
    error = loop_checks.worst_ppm([frequency], reference_hz, parameters.divide)
    harness.log(f"{label}frequency {frequency / 1e9:.6f} GHz, {error:+.1f} ppm")
    check(abs(error) <= LOCK_PPM, f"{label}frequency {error:+.1f} ppm from 32 x reference")
    claims = [vctrl for _, level, vctrl in harness.history["locked"] if level == 1]
    if claims:
        vctrl = claims[-1]
        check(parameters.vctrl_low_v <= vctrl <= parameters.vctrl_high_v,
              f"{label}vctrl {vctrl:.3f} V at the lock claim is outside the window")


async def cold_lock(dut, parameters, reference_hz, frequency_shift_hz=0.0, limit_cycles=COLD_LIMIT_CYCLES,
                    before=None, **options):
    """Reset and run until out_en rises; True when it did."""
    harness = Harness(dut, parameters, reference_hz, frequency_shift_hz, log=dut._log.info, **options)
    await harness.start()
    if before is not None:
        await harness.run_cycles(RESET_SETTLE_CYCLES)
        before(harness)
    locked = await harness.run_cycles(limit_cycles, stop=lambda h: h.values["out_en"] == 1)
    states = [state for _, state, _ in harness.history["state"]]
    harness.log(f"{reference_hz / 1e6:g} MHz: {'lock' if locked else 'no lock'} at "
                f"{harness.loop.time * 1e6:.3f} us, band {harness.values['band']}, trim {harness.values['trim']}, "
                f"states {states}")
    return harness, locked


def settle_after(harness, start_s, reference_hz):
    """Time from start to a frequency held within 100 ppm, or None."""
    log = [entry for entry in harness.loop.reference_log if entry[1] >= start_s]
    times, frequencies = loop_checks.period_frequencies(log)
    settled = loop_checks.settle_time(times, frequencies, reference_hz, harness.parameters.divide, LOCK_PPM)
    return None if settled is None else settled - start_s


# Lock from a cold start across the reference range
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, reference_mhz=SWEEP_MHZ + EDGE_MHZ)
async def cold_start(dut, corner, reference_mhz):
    parameters = load(corner)
    check = Checks(dut)
    reference = reference_mhz * 1e6

    # Expect lock inside the range, and beside it wherever a band reaches the target
    bands = reachable_bands(parameters, reference)
    expect_lock = reference_mhz in SWEEP_MHZ or bool(bands)
    dut._log.info(f"{corner} {reference_mhz:g} MHz: bands {bands} reach the target, "
                  f"lock {'expected' if expect_lock else 'not expected'}")

    harness, locked = await cold_lock(dut, parameters, reference)
    if expect_lock:
        check(locked, f"no lock within {COLD_LIMIT_CYCLES} logic cycles")
        check(harness.times("locked", 1), "lock never claimed")
        check(FAIL not in [state for _, state, _ in harness.history["state"]], "search failed")
        if locked:
            await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
            check(harness.values["out_en"] == 1, "out_en fell after the lock")
            check_locked_frequency(check, harness, reference)
    else:
        check(not harness.times("locked", 1), "lock claimed where no band reaches the target")
        check(not harness.times("out_en", 1), "out_en asserted where no band reaches the target")
    check_out_en_after_lock(check, harness)
    check.close()


# Fail the search beyond the bank
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, reference_mhz=(BELOW_BANK_MHZ, ABOVE_BANK_MHZ))
async def beyond_bank(dut, corner, reference_mhz):
    parameters = load(corner)
    check = Checks(dut)
    reference = reference_mhz * 1e6
    target = parameters.divide * reference
    top = max(band_curve(parameters, band)(parameters.vctrl_high_v) for band in range(32))
    bottom = min(band_curve(parameters, band)(parameters.vctrl_low_v) for band in range(32))
    dut._log.info(f"{corner} {reference_mhz:g} MHz: target {target / 1e9:.3f} GHz, "
                  f"bank {bottom / 1e9:.3f} to {top / 1e9:.3f} GHz")
    check(not bottom <= target <= top, "the reference is not beyond the bank in the band table")

    # Run until the search fails
    harness = Harness(dut, parameters, reference, log=dut._log.info)
    await harness.start()
    failed = await harness.run_cycles(FAIL_LIMIT_CYCLES, stop=lambda h: h.values["state"] == FAIL)
    check(failed, f"the search did not fail within {FAIL_LIMIT_CYCLES} logic cycles")
    status = harness.read_register(STATUS)
    await harness.run_cycles(WATCH_WINDOWS * WINDOW_LOCK_CYCLES)
    check(status["value"] is not None and status["value"] & 0x20, f"failure status not set: {status['value']}")
    check(status["value"] is not None and not status["value"] & 0x10, "lock bit set in the status")
    check(harness.values["state"] == FAIL, "left the failure state without a new search")
    check(not harness.times("locked", 1), "lock claimed beyond the bank")
    check(not harness.times("out_en", 1), "out_en asserted beyond the bank")
    dut._log.info(f"search ended at band {harness.values['band']}, status {status['value']}")
    check.close()


# Choose one band from every divider count at the search's start
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def divider_phases(dut, corner):
    parameters = load(corner)
    check = Checks(dut)
    reference = PHASE_MHZ * 1e6

    # Allow either of two bands for a target within one count of their midpoint
    target = parameters.divide * reference
    # Compare the bands at the kept trim, where the last decision is made
    at_vmid = sorted((abs(band_curve(parameters, band)(parameters.vmid_v)
                          + trim_shift(parameters, band, parameters.trim_code) - target), band) for band in range(32))
    resolution = target / (4 * 2 * 256)
    boundary = at_vmid[1][0] - at_vmid[0][0] <= 2 * resolution
    dut._log.info(f"{corner} {PHASE_MHZ:g} MHz: nearest bands at vmid {at_vmid[0][1]} and {at_vmid[1][1]}, "
                  f"{'on' if boundary else 'off'} a band boundary")

    chosen = []
    counts = []
    for delay in range(DIVIDER_COUNTS):
        harness = Harness(dut, parameters, reference, release_delay_counts=delay, log=dut._log.info)
        await harness.start()

        # Read the divider count where the first window opens
        await harness.run_cycles(FAIL_LIMIT_CYCLES, stop=lambda h: h.values["state"] == SEARCH)
        await harness.run_cycles(BAND_SETTLE_CYCLES + 1)
        counts.append(harness.loop.divider_count)

        # Take the band at the release, after the last decision
        done = await harness.run_cycles(FAIL_LIMIT_CYCLES,
                                        stop=lambda h: h.values["state"] in (RELEASE, FAIL))
        check(done and harness.values["state"] == RELEASE, f"release delay {delay}: search did not end well")
        chosen.append(harness.values["band"])
        dut._log.info(f"divider release delayed {delay} counts, count {counts[-1]} at the first window: "
                      f"band {harness.values['band']}")
    check(sorted(counts) == list(range(DIVIDER_COUNTS)), f"divider counts {counts} miss some of the 16")
    spread = max(chosen) - min(chosen)
    check(spread <= (1 if boundary else 0), f"bands {chosen} differ with the divider phase")
    allowed = {at_vmid[0][1], at_vmid[1][1]} if boundary else {at_vmid[0][1]}
    check(set(chosen) <= allowed, f"bands {chosen} are not the nearest at vmid, {sorted(allowed)}")
    check.close()


async def standby_and_wake(harness, check, frequency_shift_hz, label, change=None):
    """Standby, an optional drift, wake; checks the controls, the skipped search and the relock.

    change, when given, is called in standby in place of the frequency shift.
    """
    parameters = harness.parameters
    loop = harness.loop
    band, trim = harness.values["band"], harness.values["trim"]

    # Enter standby
    harness.write_register(CONTROL, 1)
    entered = await harness.run_cycles(16, stop=lambda h: h.values["state"] == STANDBY)
    await harness.run_cycles(2)
    check(entered, f"{label}: standby not entered")
    values = harness.values
    check((values["en"], values["cp_en"], values["pfd_rst_n"], values["div_rst_n"], values["out_en"]) == (0,) * 5,
          f"{label}: en cp_en pfd_rst_n div_rst_n out_en = "
          f"{values['en']} {values['cp_en']} {values['pfd_rst_n']} {values['div_rst_n']} {values['out_en']} in standby")
    check(values["bias_en"] == 1, f"{label}: the bias block was powered down in standby")
    held_from = loop.time
    await harness.run(STANDBY_HOLD_S)
    if change is not None:
        change()
    elif frequency_shift_hz is not None:
        loop.set_frequency_shift(frequency_shift_hz)
    check(not [entry for name in ("band", "trim") for entry in harness.history[name] if entry[0] >= held_from]
          and (harness.values["band"], harness.values["trim"]) == (band, trim),
          f"{label}: band or trim moved in standby")

    # Wake without a search
    woken = loop.time
    harness.write_register(CONTROL, 0)
    wake_wait = math.ceil(parameters.oscillator_start_s / harness.logic_period)
    allowed = wake_wait + 4 + (GOOD_WINDOWS + 1) * WINDOW_LOCK_CYCLES
    relocked = await harness.run_cycles(allowed + 8, stop=lambda h: h.values["out_en"] == 1)

    def after(name):
        return [(time, level) for time, level, _ in harness.history[name] if time >= woken]

    en_rise = [time for time, level in after("en") if level][:1]
    check(relocked and en_rise, f"{label}: no relock within {allowed} logic cycles of the wake")
    check(not [state for _, state in after("state") if state in (TRIM, SEARCH, RETRIM)],
          f"{label}: the wake ran a trim or a search")
    check(not [level for _, level in after("preset") if level], f"{label}: the wake asserted preset")

    # Check that the detector, divider and pump are released together on a reference edge
    pfd = [time for time, level in after("pfd_rst_n") if level][:1]
    divider = [time for time, level in after("div_rst_n") if level][:1]
    pump = [time for time, level in after("cp_en") if level][:1]
    check(pfd and divider and pump, f"{label}: pfd_rst_n, div_rst_n or cp_en never rose")
    if pfd and divider and pump:
        edges = [entry[1] for entry in loop.reference_log if entry[1] >= woken]
        edges += [time - loop.period / 2 for time in edges]
        check(loop_checks.rise_together(pfd[0], divider[0], edges, 1e-15),
              f"{label}: pfd_rst_n and div_rst_n did not rise together on a reference edge")
        check(loop_checks.rise_together(pfd[0], pump[0], edges, 1e-15),
              f"{label}: cp_en did not rise on the release")

    # Check the relock against the budget
    settle = claim = None
    if relocked and en_rise:
        settle = settle_after(harness, en_rise[0], loop.reference_hz)
        claim = harness.times("out_en", 1)[-1] - en_rise[0]
        budget_cycles = math.floor(RELOCK_BUDGET_S / harness.logic_period)
        harness.log(f"{label}: 100 ppm {'never' if settle is None else f'{settle * 1e6:.3f} us'} after en, "
                    f"lock claimed {claim * 1e6:.3f} us ({claim / harness.logic_period:.0f} logic cycles) "
                    f"after en, allowed {allowed} cycles, band {harness.values['band']}")
        check(settle is not None and settle <= RELOCK_BUDGET_S,
              f"{label}: relock to 100 ppm took {'ever' if settle is None else f'{settle * 1e6:.3f} us'}, "
              f"budget {RELOCK_BUDGET_S * 1e6:g} us ({budget_cycles} logic cycles)")
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        check_locked_frequency(check, harness, loop.reference_hz, f"{label}: ")
        if frequency_shift_hz is None and change is None:
            check((harness.values["band"], harness.values["trim"]) == (band, trim),
                  f"{label}: band and trim {harness.values['band']} {harness.values['trim']} after the wake, "
                  f"{band} {trim} before the standby")
    return settle, claim


def program_waits(harness):
    """Set the wake waits from the bias and oscillator start times of the parameter set."""
    parameters = harness.parameters
    harness.write_register(BIAS_TIME, math.ceil(parameters.bias_wake_s / harness.logic_period))
    harness.write_register(WAKE_TIME, math.ceil(parameters.oscillator_start_s / harness.logic_period))


# Wake from standby at one temperature
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def standby_wake(dut, corner):
    parameters = load(corner)
    check = Checks(dut)
    harness, locked = await cold_lock(dut, parameters, STANDBY_MHZ * 1e6)
    check(locked, "no cold lock before the standby")
    if locked:
        program_waits(harness)
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        await standby_and_wake(harness, check, None, "wake")
    check_out_en_after_lock(check, harness)
    check.close()


# Wake at the other temperature extreme, both ways
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def standby_drift(dut, corner):
    parameters = load(corner)
    check = Checks(dut)
    half = parameters.drift_hz / 2
    harness, locked = await cold_lock(dut, parameters, STANDBY_MHZ * 1e6, -half)
    check(locked, "no cold lock before the standby")
    if locked:
        program_waits(harness)
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        await standby_and_wake(harness, check, half, "wake after +drift")
        await standby_and_wake(harness, check, -half, "wake after -drift")
    check_out_en_after_lock(check, harness)
    check.close()


# Lose and regain lock on a reference frequency step
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def reference_step(dut, corner):
    parameters = load(corner)
    check = Checks(dut)
    step = STEP_TO_MHZ / STEP_FROM_MHZ - 1
    tolerance = LOCK_TOLERANCE_QUARTERS / (4 * 2 * WINDOW_LOCK_CYCLES)
    dut._log.info(f"{corner}: step {step * 100:+.2f} % against a lock tolerance of {tolerance * 100:.2f} %")
    check(abs(step) > tolerance, "the step is inside the lock tolerance")

    harness, locked = await cold_lock(dut, parameters, STEP_FROM_MHZ * 1e6)
    check(locked, "no cold lock before the step")
    if locked:
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        loop = harness.loop
        stepped = loop.next_reference
        harness.schedule(stepped, lambda: loop.set_reference(STEP_TO_MHZ * 1e6))

        # Wait for the loss of lock and the gated output
        lost = await harness.run_cycles(WATCH_WINDOWS * WINDOW_LOCK_CYCLES,
                                        stop=lambda h: h.values["locked"] == 0 and h.values["out_en"] == 0)
        check(lost, f"lock still claimed {WATCH_WINDOWS} windows after the step")
        if lost:
            harness.log(f"lock lost {(loop.time - stepped) * 1e6:.3f} us after the step")

            # Relock at the new reference
            relocked = await harness.run_cycles(COLD_LIMIT_CYCLES, stop=lambda h: h.values["out_en"] == 1)
            check(relocked, f"no relock within {COLD_LIMIT_CYCLES} logic cycles of the loss")
            if relocked:
                harness.log(f"relocked {(loop.time - stepped) * 1e6:.3f} us after the step, "
                            f"band {harness.values['band']}")
                await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
                check_locked_frequency(check, harness, STEP_TO_MHZ * 1e6)
    check_out_en_after_lock(check, harness)
    check.close()


def state_runs(harness, since=0.0):
    """(time, state) of every state change from a time on."""
    return [(when, state) for when, state, _ in harness.history["state"] if when >= since]


def decisions(harness):
    """Times at which a last band decision finished, DECIDE followed by RELEASE."""
    runs = state_runs(harness)
    return [when for (_, first), (when, second) in zip(runs, runs[1:]) if first == DECIDE and second == RELEASE]


def check_out_en_in_track(check, harness):
    """out_en high only in TRACK."""
    states = harness.history["state"]
    for when, level, _ in harness.history["out_en"]:
        current = [state for moment, state, _ in states if moment <= when]
        if level and current and current[-1] != TRACK:
            check(False, f"out_en rose at {when * 1e6:.3f} us in {STATE_NAMES[current[-1]]}")


async def request_standby(harness, state, release_cycle=None):
    """Run until the logic is in a state and request standby there; the state it came from, or None.

    A request written after logic cycle k reaches the sequencer at cycle k + 3, so a state that
    lasts one cycle is hit from the cycle that an earlier run found it at.
    """
    if release_cycle is not None:
        await harness.run_cycles(COLD_LIMIT_CYCLES, stop=lambda h: h.logic_cycles >= release_cycle - 2)
    else:
        found = await harness.run_cycles(COLD_LIMIT_CYCLES, stop=lambda h: h.values["state"] == state)
        if not found:
            return None
        if state == DECIDE:
            centre = harness.values["band"]
            await harness.run_cycles(COLD_LIMIT_CYCLES,
                                     stop=lambda h: h.values["state"] != DECIDE or h.values["band"] != centre)
        else:
            await harness.run_cycles(CUT_DELAY_CYCLES[state] - 1)
    harness.write_register(CONTROL, 1)
    entered = await harness.run_cycles(16, stop=lambda h: h.values["state"] == STANDBY)
    if not entered:
        return None
    runs = [item for _, item, _ in harness.history["state"]]
    return runs[-2] if len(runs) > 1 else None


# Request standby in every state of the sequence, then wake
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, state=CUT_STATES)
async def standby_in_state(dut, corner, state):
    parameters = load(corner)
    check = Checks(dut)
    name = STATE_NAMES[state]
    reference = (BELOW_BANK_MHZ if state == FAIL else STANDBY_MHZ) * 1e6

    async def begin():
        harness = Harness(dut, parameters, reference, log=dut._log.info)
        await harness.start()
        await harness.run_cycles(RESET_SETTLE_CYCLES)
        program_waits(harness)
        return harness

    # Find the cycle of the one-cycle release on a first run
    release_cycle = None
    if state == RELEASE:
        scout = await begin()
        found = await scout.run_cycles(COLD_LIMIT_CYCLES, stop=lambda h: h.values["state"] == RELEASE)
        check(found, "no release on the first run")
        if not found:
            check.close()
        release_cycle = scout.logic_cycles
        dut._log.info(f"release at logic cycle {release_cycle} of the first run")

    harness = await begin()
    cut = await request_standby(harness, state, release_cycle)
    check(cut == state, f"standby came from {STATE_NAMES[cut] if cut is not None else 'no state'}, not {name}")
    held = (harness.values["band"], harness.values["trim"])
    finished_before = decisions(harness)
    await harness.run(STANDBY_HOLD_S)
    if state == FAIL:
        harness.loop.set_reference(STANDBY_MHZ * 1e6)

    # Wake and wait for the output
    woken = harness.loop.time
    harness.write_register(CONTROL, 0)
    locked = await harness.run_cycles(COLD_LIMIT_CYCLES, stop=lambda h: h.values["out_en"] == 1)
    claims = harness.times("locked", 1)
    claims = [when for when in claims if when >= woken]
    after = [item for _, item in state_runs(harness, woken)]
    harness.log(f"standby in {name} held band {held[0]} trim {held[1]}; after the wake: "
                f"{[STATE_NAMES[item] for item in after]}, band {harness.values['band']}, "
                f"trim {harness.values['trim']}")
    check(locked and claims, f"no lock within {COLD_LIMIT_CYCLES} logic cycles of the wake")

    if locked and claims:
        claim = claims[0]
        finished = [when for when in decisions(harness) if when <= claim]
        fresh = [when for when in finished if when >= woken]
        valid_before = state in (RELEASE, TRACK) and finished_before
        check(fresh or valid_before,
              f"lock claimed {(claim - woken) * 1e6:.3f} us after the wake on codes from no finished decision")
        if valid_before:
            check(not [item for item in after if item in (TRIM, SEARCH, RETRIM, DECIDE)],
                  "the wake ran a trim or search on valid codes")

        # Check the kept trim against the last finished retrim
        trims = [code for when, step, code in harness.finished_trims if step == RETRIM and when <= claim
                 and (when >= woken or valid_before)]
        trim_at_claim = [level for when, level, _ in harness.history["trim"] if when <= claim]
        trim_at_claim = trim_at_claim[-1] if trim_at_claim else None
        check(trims and trim_at_claim == trims[-1],
              f"trim {trim_at_claim} at the lock claim, the finished retrims gave {trims}")

        # Judge a wake on valid codes as a relock and any other as a cold lock
        if valid_before:
            en_rise = [when for when, level, _ in harness.history["en"] if level and when >= woken][:1]
            settle = settle_after(harness, en_rise[0], harness.loop.reference_hz) if en_rise else None
            harness.log(f"100 ppm {'never' if settle is None else f'{settle * 1e6:.3f} us'} after en")
            check(settle is not None and settle <= RELOCK_BUDGET_S,
                  f"relock to 100 ppm took {'ever' if settle is None else f'{settle * 1e6:.3f} us'}")
        else:
            harness.log(f"lock claimed {(claim - woken) * 1e6:.3f} us after the wake")
            check(claim - woken <= COLD_BUDGET_S,
                  f"lock claimed {(claim - woken) * 1e6:.3f} us after the wake, budget {COLD_BUDGET_S * 1e6:g} us")
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        check_locked_frequency(check, harness, harness.loop.reference_hz)
    check_out_en_after_lock(check, harness)
    check_out_en_in_track(check, harness)
    check.close()


async def read_status(harness):
    status = harness.read_register(STATUS)
    await harness.run_cycles(4)
    return status["value"]


# Hold the reference low or high while locked, then restore it
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, level=(0, 1))
async def reference_hold(dut, corner, level):
    parameters = load(corner)
    check = Checks(dut)
    harness, locked = await cold_lock(dut, parameters, STANDBY_MHZ * 1e6)
    check(locked, "no cold lock before the hold")
    if locked:
        program_waits(harness)
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
    loop = harness.loop
    fb_period = 1 / loop.reference_hz
    for cycles in HOLD_CYCLES if locked else ():
        label = f"held {'high' if level else 'low'} {cycles} cycles"
        start_vctrl = loop.v_ctrl
        excursion = {"peak": 0.0}

        def watch(h, start_vctrl=start_vctrl, excursion=excursion):
            excursion["peak"] = max(excursion["peak"], abs(h.loop.v_ctrl - start_vctrl))

        harness.monitors = [watch]
        first, restore = harness.hold_reference(level, cycles)
        await harness.run(restore - loop.time)
        harness.monitors = []
        settled = loop.v_ctrl - start_vctrl

        # Check that the gates fall within two fb periods of the first missing edge
        for name in ("out_en", "cp_en"):
            falls = [when for when, value, _ in harness.history[name] if not value and when >= first - loop.period]
            delay = falls[0] - first if falls else None
            harness.log(f"{label}: {name} fell {'never' if delay is None else f'{delay * 1e9:.2f} ns'} "
                        f"after the first missing edge")
            check(delay is not None and delay <= HOLD_FB_PERIODS * fb_period,
                  f"{label}: {name} {'stayed high' if delay is None else f'fell {delay * 1e9:.2f} ns'} after the "
                  f"first missing edge, allowed {HOLD_FB_PERIODS * fb_period * 1e9:.2f} ns")
        harness.log(f"{label}: vctrl {settled * 1e3:+.1f} mV at the restore, peak {excursion['peak'] * 1e3:.1f} mV")
        check(abs(settled) < HOLD_VCTRL_V, f"{label}: vctrl moved {settled * 1e3:+.1f} mV by the restore")

        # Wait for lock without a search, then read and clear the loss bit
        back = await harness.run(HOLD_RETURN_S, stop=lambda h: h.values["out_en"] == 1)
        returned = loop.time - restore
        after = [item for _, item in state_runs(harness, first)]
        harness.log(f"{label}: states {[STATE_NAMES[item] for item in after]}, "
                    f"out_en back {returned * 1e6:.3f} us after the restore")
        check(back and returned <= HOLD_RETURN_S, f"{label}: no lock within {HOLD_RETURN_S * 1e6:g} us of the restore")
        check(not [item for item in after if item in (TRIM, SEARCH, RETRIM, DECIDE)],
              f"{label}: the return ran a trim or search")
        status = await read_status(harness)
        check(status is not None and status & LOST_BIT, f"{label}: STATUS {status} lacks the reference-loss bit")
        harness.write_register(CONTROL, LOST_CLEAR)
        status = await read_status(harness)
        check(status is not None and not status & LOST_BIT, f"{label}: STATUS {status} kept the loss bit after a clear")
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
    check_out_en_after_lock(check, harness)
    check.close()


def frequency_errors(harness):
    """(time, ppm) of the mean frequency over the last 128 reference cycles at every reference edge."""
    log = harness.loop.reference_log
    times = np.array([entry[1] for entry in log])
    cycles = np.array([entry[3] for entry in log])
    span = 2 * WINDOW_LOCK_CYCLES
    mean = (cycles[span:] - cycles[:-span]) / (times[span:] - times[:-span])
    target = harness.parameters.divide * harness.loop.reference_hz
    return times[span:], (mean / target - 1) * 1e6


def level_at(history, times):
    """Level of a recorded output at each of a list of times."""
    changes = np.array([when for when, _, _ in history])
    levels = np.array([level for _, level, _ in history])
    index = np.searchsorted(changes, times, side="right") - 1
    return np.where(index >= 0, levels[np.maximum(index, 0)], 0)


# Ramp the temperature over the whole range and back while locked
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def temperature_ramp(dut, corner):
    parameters = load(corner)
    check = Checks(dut)
    started = time.process_time()
    harness, locked = await cold_lock(dut, parameters, STANDBY_MHZ * 1e6, temperature_c=RAMP_LOW_C)
    check(locked, "no cold lock at -40 C")
    if locked:
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        begin = harness.loop.time
        harness.ramp_temperature([(0.0, RAMP_LOW_C), (RAMP_S / 2, RAMP_HIGH_C), (RAMP_S, RAMP_LOW_C)])
        await harness.run(RAMP_S)
        end = harness.loop.time

        # Count band changes, searches and the time without an output
        bands = [(when, band) for when, band, _ in harness.history["band"] if when >= begin]
        searches = [when for when, item in state_runs(harness, begin) if item == SEARCH]
        times, errors = frequency_errors(harness)
        inside = times >= begin
        times, errors = times[inside], errors[inside]
        enabled = level_at(harness.history["out_en"], times)
        dark = float(np.sum(enabled == 0)) / harness.loop.reference_hz
        wrong = int(np.sum((enabled == 1) & (np.abs(errors) > LOCK_PPM)))
        harness.log(f"ramp over {(end - begin) * 1e3:.3f} ms: {len(bands)} band changes {[band for _, band in bands]}, "
                    f"{len(searches)} searches, out_en low {dark * 1e6:.2f} us, worst error while enabled "
                    f"{np.max(np.abs(errors[enabled == 1]), initial=0.0):.1f} ppm")
        check(wrong == 0, f"out_en high for {wrong} reference cycles more than {LOCK_PPM:g} ppm off")
    check_out_en_after_lock(check, harness)
    harness.log(f"temperature ramp case CPU {time.process_time() - started:.1f} s")
    check.close()


# Relock after standby with every temperature change, away from -40 C and back
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def relock_temperature(dut, corner):
    parameters = load(corner)
    check = Checks(dut)
    harness, locked = await cold_lock(dut, parameters, STANDBY_MHZ * 1e6, temperature_c=RAMP_LOW_C)
    check(locked, "no cold lock at -40 C")
    if locked:
        program_waits(harness)
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        loop = harness.loop
        outputs = []
        for change in TEMPERATURE_STEPS_C:
            legs = [(RAMP_LOW_C + change, f"+{change:g} C")]
            if change:
                legs.append((RAMP_LOW_C, f"-{change:g} C"))
            for celsius, label in legs:
                settle, claim = await standby_and_wake(harness, check, None, f"wake {label}",
                                                       change=lambda celsius=celsius: loop.set_temperature(celsius))
                if claim is not None:
                    outputs.append(claim)
                harness.log(f"wake {label} to {celsius:g} C: wake to output "
                            f"{'never' if claim is None else f'{claim * 1e6:.3f} us'}")
        if outputs:
            harness.log(f"longest wake to output {max(outputs) * 1e6:.3f} us")
    check_out_en_after_lock(check, harness)
    check.close()


# Write every window register with 0, 1 and its largest value before a cold start
@cocotb.test()
@cocotb.parametrize(corner=CORNERS, value=WINDOW_VALUES)
async def window_registers(dut, corner, value):
    parameters = load(corner)
    check = Checks(dut)
    reads = {}

    def write(harness):
        for register in (COARSE_WINDOW, FINE_WINDOW, LOCK_WINDOW):
            harness.write_register(register, value)
        for register in (COARSE_WINDOW, FINE_WINDOW, LOCK_WINDOW):
            reads[register] = harness.read_register(register)

    # Allow the longest windows the registers can hold on top of the cold-lock limit
    limit = COLD_LIMIT_CYCLES + (4 + 2 + 2) * WINDOW_LARGEST // 2
    harness, locked = await cold_lock(dut, parameters, STANDBY_MHZ * 1e6, limit_cycles=limit, before=write)
    for register, name in ((COARSE_WINDOW, "COARSE_WINDOW"), (FINE_WINDOW, "FINE_WINDOW"),
                           (LOCK_WINDOW, "LOCK_WINDOW")):
        read = reads[register]["value"]
        harness.log(f"{name} written {value}, read back {read}")
        check(read is not None and 2 <= read <= WINDOW_LARGEST and read % 2 == 0,
              f"{name} written {value} reads back {read}, not a window the logic can run")
    check(locked, f"no lock within the run limit of {limit} logic cycles with every window written {value}")
    if locked:
        harness.log(f"lock {harness.loop.time * 1e6:.3f} us after reset with every window written {value}")
        await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
        check_locked_frequency(check, harness, STANDBY_MHZ * 1e6)
    check_out_en_after_lock(check, harness)
    check.close()


def review_pull_set(parameters):
    """The corner's set with the review's trim pull, its band table taken at the power-up code 9."""
    shift = REVIEW_PULL_HZ * (REVIEW_TABLE_TRIM - REVIEW_KEPT_TRIM)
    table = [[value + shift for value in row] for row in parameters.band_frequency_hz]
    return parameters.replace(trim_pull_hz=REVIEW_PULL_HZ, table_trim_code=REVIEW_TABLE_TRIM,
                              trim_code=REVIEW_KEPT_TRIM, band_frequency_hz=table)


def review_amp_high(band, trim):
    """The review's trim codes: 9 at the power-up band, 5 at every other band."""
    return trim > (REVIEW_TABLE_TRIM if band == 16 else REVIEW_KEPT_TRIM)


def reaches(parameters, band, trim, target):
    """Whether a band at a trim code holds a frequency inside the vctrl window."""
    curve = band_curve(parameters, band)
    shift = trim_shift(parameters, band, trim)
    return curve(parameters.vctrl_low_v) + shift <= target <= curve(parameters.vctrl_high_v) + shift


# Decide the last band at the kept trim under the review's trim pull
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def pull_decision(dut, corner):
    parameters = review_pull_set(load(corner))
    check = Checks(dut)
    reference = STANDBY_MHZ * 1e6
    target = parameters.divide * reference
    harness, locked = await cold_lock(dut, parameters, reference, amp_high=review_amp_high)
    trims = [(STATE_NAMES[step], code) for _, step, code in harness.finished_trims]
    harness.log(f"finished trims {trims}")
    check(trims[:1] == [("TRIM", REVIEW_TABLE_TRIM)], f"the power-up trim gave {trims[:1]}")

    # Take the band at the first release, after DECIDE or, in logic without it, after RETRIM
    runs = state_runs(harness)
    ends = [when for (_, first), (when, second) in zip(runs, runs[1:])
            if second == RELEASE and first in (DECIDE, RETRIM)]
    check(ends, "no release")
    if ends:
        band = [level for when, level, _ in harness.history["band"] if when <= ends[0]][-1]
        trim = [level for when, level, _ in harness.history["trim"] if when <= ends[0]][-1]
        good = [other for other in range(32) if reaches(parameters, other, trim, target)]
        harness.log(f"released at band {band} trim {trim}; bands {good} reach the target at that trim")
        check(band in good, f"band {band} at trim {trim} has no vctrl in the window that gives the target")
        check(locked, f"no lock within {COLD_LIMIT_CYCLES} logic cycles")
        if locked:
            check(harness.values["band"] == band,
                  f"lock came at band {harness.values['band']}, not at the decided band {band}")
            await harness.run_cycles(2 * WINDOW_LOCK_CYCLES)
            check_locked_frequency(check, harness, reference)
    check_out_en_after_lock(check, harness)
    check.close()
