"""Logic cases around the loop model"""

import json
import math
import os
from pathlib import Path

import cocotb

from harness import BIAS_TIME, CONTROL, FAIL, RETRIM, SEARCH, STANDBY, STATUS, TRIM, WAKE_TIME, Harness
from model import parameters as model_parameters
from model.loop import band_curve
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
    return len(CORNERS) * (len(SWEEP_MHZ) + len(EDGE_MHZ) + 2 + 4)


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


async def cold_lock(dut, parameters, reference_hz, frequency_shift_hz=0.0):
    """Reset and run until out_en rises; True when it did."""
    harness = Harness(dut, parameters, reference_hz, frequency_shift_hz, log=dut._log.info)
    await harness.start()
    locked = await harness.run_cycles(COLD_LIMIT_CYCLES, stop=lambda h: h.values["out_en"] == 1)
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
    at_vmid = sorted((abs(band_curve(parameters, band)(parameters.vmid_v) - target), band) for band in range(32))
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

        done = await harness.run_cycles(FAIL_LIMIT_CYCLES,
                                        stop=lambda h: h.values["state"] in (RETRIM, FAIL))
        check(done and harness.values["state"] == RETRIM, f"release delay {delay}: search did not end well")
        chosen.append(harness.values["band"])
        dut._log.info(f"divider release delayed {delay} counts, count {counts[-1]} at the first window: "
                      f"band {harness.values['band']}")
    check(sorted(counts) == list(range(DIVIDER_COUNTS)), f"divider counts {counts} miss some of the 16")
    spread = max(chosen) - min(chosen)
    check(spread <= (1 if boundary else 0), f"bands {chosen} differ with the divider phase")
    allowed = {at_vmid[0][1], at_vmid[1][1]} if boundary else {at_vmid[0][1]}
    check(set(chosen) <= allowed, f"bands {chosen} are not the nearest at vmid, {sorted(allowed)}")
    check.close()


async def standby_and_wake(harness, check, frequency_shift_hz, label):
    """Standby, an optional drift, wake; checks the controls, the skipped search and the relock."""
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
    if frequency_shift_hz is not None:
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
        if frequency_shift_hz is None:
            check((harness.values["band"], harness.values["trim"]) == (band, trim),
                  f"{label}: band and trim {harness.values['band']} {harness.values['trim']} after the wake, "
                  f"{band} {trim} before the standby")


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
