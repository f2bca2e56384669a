import numpy as np
import pytest

from sim.loop_measure import (comparator_threshold, dead_zone, pulse_factors, pump_at_lock, pump_gain,
                              settled_reading, start_time, step_capacitance, vctrl_for_frequency, with_params)
from sim.measure import MeasurementError


# pump gain: slope and zero crossing
def test_pump_gain_known_line():
    offsets = [-100e-12, 0.0, 100e-12]
    charges = [480e-6 * (offset + 20e-12) for offset in offsets]
    current, zero = pump_gain(offsets, charges)
    assert current == pytest.approx(480e-6, rel=1e-9)
    assert zero == pytest.approx(-20e-12, abs=1e-16)


def test_pump_gain_uses_bracketing_neighbours():
    # steeper near zero than at the ends, as a detector with overlapping pulses
    offsets = [-100e-12, 0.0, 100e-12]
    charges = [-40e-15, 10e-15, 60e-15]
    current, zero = pump_gain(offsets, charges)
    assert current == pytest.approx(500e-6)
    assert zero == pytest.approx(-20e-12)


def test_pump_gain_either_order():
    offsets = [100e-12, -100e-12, 0.0]
    charges = [60e-15, -40e-15, 10e-15]
    assert pump_gain(offsets, charges) == pytest.approx(pump_gain(sorted(offsets), sorted(charges)))


def test_pump_gain_zero_on_a_point():
    assert pump_gain([0.0, 100e-12, -100e-12], [0.0, 50e-15, -50e-15])[1] == 0.0


def test_pump_gain_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        pump_gain([-100e-12, 0.0, 100e-12], [40e-15, 0.0, -40e-15])


def test_pump_gain_no_zero_fails():
    with pytest.raises(MeasurementError):
        pump_gain([-100e-12, 0.0, 100e-12], [10e-15, 60e-15, 110e-15])


@pytest.mark.parametrize("offsets, charges", [
    ([-100e-12, 100e-12], [np.nan, 1e-15]),
    ([-100e-12, -100e-12], [-1e-15, 1e-15]),
    ([0.0], [0.0]),
    ([-100e-12, 0.0, 100e-12], [1e-15, 2e-15]),
])
def test_pump_gain_garbled_fails(offsets, charges):
    with pytest.raises(MeasurementError):
        pump_gain(offsets, charges)


# dead zone from offsets a few picoseconds either side of the zero
FINE_STEPS = np.array([-20, -10, -5, -2, 2, 5, 10, 20]) * 1e-12


def fine_charges(zero, width=0.0, current=520e-6, shift=False):
    """Charges of a pump whose pairs inside width of the zero give almost nothing, or give width less."""
    offsets = zero + FINE_STEPS
    distance = offsets - zero
    if shift:
        charges = current * np.sign(distance) * np.maximum(np.abs(distance) - width, 0.0)
    else:
        charges = np.where(np.abs(distance) < width, 0.0, current * distance)
    return offsets, np.where(charges == 0, 1e-19 * np.sign(distance), charges)


@pytest.mark.parametrize("zero", [-1.5e-12, 7.3e-12, -9.1e-12])
def test_dead_zone_of_a_line(zero):
    width, nearest = dead_zone(*fine_charges(zero))
    assert width == 0.0
    assert nearest == pytest.approx(2e-12, abs=1e-16)


@pytest.mark.parametrize("shift", [False, True])
def test_dead_zone_found(shift):
    # 3 ps of dead zone: the 2 ps points fail, and the zero lies between them
    width, nearest = dead_zone(*fine_charges(-1.5e-12, 3e-12, shift=shift))
    assert 2e-12 <= width <= 5.001e-12


def test_dead_zone_wide():
    width, _ = dead_zone(*fine_charges(0.0, 12e-12))
    assert 10e-12 <= width <= 20e-12


def test_dead_zone_gain_change_is_not_a_dead_zone():
    # 30 % more gain near the zero than at the ends is still linear in this sense
    offsets = FINE_STEPS
    charges = 520e-6 * offsets * np.where(np.abs(offsets) < 6e-12, 1.3, 1.0)
    assert dead_zone(offsets, charges)[0] == 0.0


def test_dead_zone_either_order():
    offsets, charges = fine_charges(-1.5e-12, 3e-12)
    order = np.array([3, 0, 7, 5, 1, 6, 2, 4])
    assert dead_zone(offsets[order], charges[order]) == dead_zone(offsets, charges)


def test_dead_zone_wrong_sign_point():
    offsets, charges = fine_charges(0.0)
    charges[4] = -charges[4]
    assert dead_zone(offsets, charges)[0] >= 2e-12


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "repeat"])
def test_dead_zone_garbled_fails(garble):
    offsets, charges = fine_charges(0.0)
    if garble == "nan":
        charges[2] = np.nan
    elif garble == "short":
        charges = charges[:-1]
    elif garble == "flat":
        charges = np.zeros_like(charges)
    else:
        offsets[3] = offsets[4]
    with pytest.raises(MeasurementError):
        dead_zone(offsets, charges)


# capacitance from a charge step
def step_waveforms(capacitance, resistance, charge, start=10e-9, width=1e-9, ripple=0.0):
    """vctrl of a shunt capacitance with R to a large series capacitance at 0.8 V."""
    time = np.arange(0, 20e-9, 1e-12)
    current = np.where((time >= start) & (time < start + width), charge / width, 0.0)
    vctrl = np.empty_like(time)
    vctrl[0] = 0.8
    for index in range(1, time.size):
        leak = (vctrl[index - 1] - 0.8) / resistance
        vctrl[index] = vctrl[index - 1] + (current[index - 1] - leak) * 1e-12 / capacitance
    vctrl += ripple * np.sin(2 * np.pi * 8e9 * time)
    return time, vctrl, np.full_like(time, 0.8)


def test_step_capacitance_known_answer():
    time, vctrl, zero = step_waveforms(2.35e-12, 9.2e3, 100e-15)
    assert step_capacitance(time, vctrl, zero, 9.2e3, 100e-15, 10e-9, 1e-9) == pytest.approx(2.35e-12, rel=0.01)


def test_step_capacitance_with_ripple():
    time, vctrl, zero = step_waveforms(1.25e-12, 7e3, 100e-15, ripple=2e-3)
    assert step_capacitance(time, vctrl, zero, 7e3, 100e-15, 10e-9, 1e-9) == pytest.approx(1.25e-12, rel=0.02)


def test_step_capacitance_leak_matters():
    # without the resistor's share the answer would be several per cent high
    time, vctrl, zero = step_waveforms(2.35e-12, 2e3, 100e-15)
    assert step_capacitance(time, vctrl, zero, 2e3, 100e-15, 10e-9, 1e-9) == pytest.approx(2.35e-12, rel=0.02)


def test_step_capacitance_wrong_sign_fails():
    time, vctrl, zero = step_waveforms(2.35e-12, 9.2e3, 100e-15)
    with pytest.raises(MeasurementError):
        step_capacitance(time, vctrl, zero, 9.2e3, -100e-15, 10e-9, 1e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "outside"])
def test_step_capacitance_garbled_fails(garble):
    time, vctrl, zero = step_waveforms(2.35e-12, 9.2e3, 100e-15)
    start = 10e-9
    if garble == "nan":
        vctrl[5000] = np.nan
    elif garble == "short":
        zero = zero[:-1]
    else:
        start = 19.5e-9
    with pytest.raises(MeasurementError):
        step_capacitance(time, vctrl, zero, 9.2e3, 100e-15, start, 1e-9)


# settling check
def test_settled_reading_agrees():
    assert settled_reading(4.0000e9, 4.0015e9) == 4.0015e9
    assert settled_reading(4.0015e9, 4.0000e9) == 4.0000e9


@pytest.mark.parametrize("first, second", [(4.0e9, 4.0021e9), (4.0021e9, 4.0e9)])
def test_settled_reading_drift_fails(first, second):
    with pytest.raises(MeasurementError):
        settled_reading(first, second)


@pytest.mark.parametrize("first, second", [(np.nan, 4e9), (4e9, 0.0), (-1.0, -1.0)])
def test_settled_reading_garbled_fails(first, second):
    with pytest.raises(MeasurementError):
        settled_reading(first, second)


# preset from the tuning curve
def test_vctrl_for_frequency_interpolates():
    vctrl = [0.3, 0.5, 0.7, 0.9]
    frequency = [3.90e9, 3.94e9, 3.96e9, 3.98e9]
    assert vctrl_for_frequency(vctrl, frequency, 3.95e9) == pytest.approx(0.6)
    assert vctrl_for_frequency(vctrl[::-1], frequency[::-1], 3.95e9) == pytest.approx(0.6)


def test_vctrl_for_frequency_outside_fails():
    with pytest.raises(MeasurementError):
        vctrl_for_frequency([0.3, 1.5], [3.9e9, 4.1e9], 4.2e9)


def test_vctrl_for_frequency_falling_curve_fails():
    with pytest.raises(MeasurementError):
        vctrl_for_frequency([0.3, 0.9, 1.5], [3.9e9, 4.1e9, 4.0e9], 3.95e9)


# start-up time
def test_start_time_known_envelope():
    time = np.arange(0, 40e-9, 2e-12)
    amplitude = 0.9 * (1 - np.exp(-time / 2e-9))
    differential = amplitude * np.sin(2 * np.pi * 4e9 * time)
    # within 10 % once 1 - exp(-t/2 ns) > 0.9, so after 4.6 ns
    assert start_time(time, differential) == pytest.approx(2e-9 * np.log(10), abs=0.3e-9)


def test_start_time_not_settled_fails():
    time = np.arange(0, 40e-9, 2e-12)
    differential = (time / 40e-9) * np.sin(2 * np.pi * 4e9 * time)
    with pytest.raises(MeasurementError):
        start_time(time, differential)


def test_start_time_no_oscillation_fails():
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(MeasurementError):
        start_time(time, np.zeros_like(time))


# deck parameters
def test_with_params_replaces_values():
    deck = "title\n.param band=13 trim=4 vc=0.85\nr1 a b 1k\n"
    text = with_params(deck, {"band": 7, "vc": 0.625})
    assert ".param band=7 trim=4 vc=0.625" in text


def test_with_params_unknown_name_fails():
    with pytest.raises(MeasurementError):
        with_params("title\n.param band=13\n", {"vcx": 1.0})


# comparator threshold from decisions
def test_threshold_midway_between_low_and_high():
    amplitudes = [0.5, 0.7, 0.86, 0.94, 1.1]
    decisions = [0.0, 0.0, 0.0, 1.8, 1.8]
    assert comparator_threshold(amplitudes, decisions, 0.9) == pytest.approx(0.90)


def test_threshold_either_order():
    amplitudes = [1.1, 0.5, 0.94, 0.7, 0.86]
    decisions = [1.8, 0.0, 1.8, 0.0, 0.0]
    assert comparator_threshold(amplitudes, decisions, 0.9) == pytest.approx(0.90)


def test_threshold_swapped_sense_fails():
    with pytest.raises(MeasurementError):
        comparator_threshold([0.5, 0.7, 1.1], [1.8, 1.8, 0.0], 0.9)


def test_threshold_never_flips_or_garbled():
    with pytest.raises(MeasurementError):
        comparator_threshold([0.5, 0.7], [0.0, 0.0], 0.9)
    with pytest.raises(MeasurementError):
        comparator_threshold([0.5, float("nan")], [0.0, 1.8], 0.9)
    with pytest.raises(MeasurementError):
        comparator_threshold([0.5], [0.0], 0.9)


# pump deck figures
def pump_figures(count):
    figures = {"offset_points": float(count)}
    for index in range(count):
        figures[f"offset_{index}_s"] = (index - 1) * 100e-12
        figures[f"charge_{index}_c"] = (index - 1) * 51e-15
    return figures


def test_charge_points_read_in_order():
    from benches.parameters import charge_points
    offsets, charges = charge_points(pump_figures(3), 3)
    assert offsets == [-100e-12, 0.0, 100e-12]
    assert pump_gain(offsets, charges)[0] == pytest.approx(510e-6)


def test_charge_points_short_run_fails():
    from benches.parameters import charge_points
    with pytest.raises(MeasurementError):
        charge_points(pump_figures(3), 8)
    figures = pump_figures(8)
    del figures["charge_5_c"]
    with pytest.raises(MeasurementError):
        charge_points(figures, 8)
    del figures["offset_points"]
    with pytest.raises(MeasurementError):
        charge_points(figures, 8)


# Pump current against a pulse's age
PULSE_WIDTHS = np.array([0.1, 0.5, 1.0, 2.0]) * 1e-9


def pulse_points(up_current, down_current, offset=0.0):
    """Charges of one pulse at each width both ways, from currents (A) given per width interval."""
    def charge(currents):
        spans = np.diff(np.concatenate([[0.0], PULSE_WIDTHS]))
        return np.cumsum(np.asarray(currents) * spans)
    offsets = np.concatenate([-PULSE_WIDTHS[::-1], PULSE_WIDTHS])
    charges = np.concatenate([-charge(down_current)[::-1], charge(up_current)]) + offset
    return offsets, charges


def test_pulse_factors_of_a_linear_pump():
    ages, up, down = pulse_factors(*pulse_points([500e-6] * 4, [500e-6] * 4, offset=3e-15))
    assert ages == pytest.approx(PULSE_WIDTHS[:-1])
    assert up == pytest.approx([1.0] * 4)
    assert down == pytest.approx([1.0] * 4)


def test_pulse_factors_follow_each_sign():
    _, up, down = pulse_factors(*pulse_points([500e-6, 500e-6, 450e-6, 400e-6], [500e-6, 500e-6, 250e-6, 250e-6]))
    assert up == pytest.approx([1.0, 1.0, 0.9, 0.8])
    assert down == pytest.approx([1.0, 1.0, 0.5, 0.5])

    # swapped: the weak side follows
    _, up, down = pulse_factors(*pulse_points([500e-6, 500e-6, 250e-6, 250e-6], [500e-6, 500e-6, 450e-6, 400e-6]))
    assert up == pytest.approx([1.0, 1.0, 0.5, 0.5])
    assert down == pytest.approx([1.0, 1.0, 0.9, 0.8])


def test_pulse_factors_in_any_order():
    offsets, charges = pulse_points([500e-6, 480e-6, 460e-6, 440e-6], [500e-6, 490e-6, 470e-6, 300e-6])
    order = np.random.default_rng(3).permutation(offsets.size)
    assert pulse_factors(offsets[order], charges[order]) == pulse_factors(offsets, charges)


@pytest.mark.parametrize("change", ["missing_width", "zero", "nan", "falling", "one_width"])
def test_bad_pulse_points_fail(change):
    offsets, charges = pulse_points([500e-6] * 4, [500e-6] * 4)
    if change == "missing_width":
        offsets, charges = offsets[1:], charges[1:]
    elif change == "zero":
        offsets[0] = 0.0
    elif change == "nan":
        charges[2] = np.nan
    elif change == "falling":
        charges = -charges
    elif change == "one_width":
        offsets, charges = offsets[3:5], charges[3:5]
    with pytest.raises(MeasurementError):
        pulse_factors(offsets, charges)


# Pump at lock
def test_pump_at_lock_passes_a_balanced_pump():
    pump_at_lock(1e-6, 0.9, 1.8)
    pump_at_lock(-4.9e-6, 0.11, 1.8)


@pytest.mark.parametrize("current", [173e-6, -173e-6, 10e-6, -5.1e-6])
def test_pump_at_lock_refuses_a_holding_current(current):
    with pytest.raises(MeasurementError, match="holds vctrl"):
        pump_at_lock(current, 0.9, 1.8)


@pytest.mark.parametrize("gate", [1.747, 0.05, 1.71, -0.2])
def test_pump_at_lock_refuses_an_integrator_at_a_rail(gate):
    with pytest.raises(MeasurementError, match="integrator"):
        pump_at_lock(0.0, gate, 1.8)


@pytest.mark.parametrize("values", [(float("nan"), 0.9, 1.8), (0.0, None, 1.8), (0.0, 0.9, "1.8")])
def test_pump_at_lock_refuses_a_missing_reading(values):
    with pytest.raises(MeasurementError, match="reads"):
        pump_at_lock(*values)
