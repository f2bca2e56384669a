"""Edge-by-edge loop model tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import analysis, loop, parameters

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "loop_parameters.json"
REFERENCE = 125e6
GAIN = 120e6


def case(**changes):
    data = json.loads(CASE.read_text())
    data.pop("note")
    data.update(changes)
    return parameters.from_dict(data)


def second_order(natural_hz=0.3e6, damping=0.7, **changes):
    """A loop with C2 = 0, a straight tuning line and no offset, sized for a natural frequency and damping."""
    vctrl = np.linspace(-20, 20, 9)
    omega = 2 * math.pi * natural_hz
    c1 = 480e-6 * GAIN / (32 * omega**2)
    settings = dict(tuning_vctrl_v=list(vctrl), tuning_frequency_hz=list(4.0e9 + GAIN * (vctrl - 0.85)),
                    band_vctrl_v=None, band_frequency_hz=None, pump_offset_s=0.0, c2_f=0.0,
                    c1_f=c1, resistance_ohm=2 * damping / (c1 * omega), vctrl_low_v=-1.0, vctrl_high_v=2.0)
    settings.update(changes)
    return case(**settings), omega, damping


def closed_forms(omega, damping):
    x = 2 * damping**2 + math.sqrt(4 * damping**4 + 1)
    crossover = omega * math.sqrt(x) / (2 * math.pi)
    minus3db = omega * math.sqrt(1 + 2 * damping**2 + math.sqrt((1 + 2 * damping**2) ** 2 + 1)) / (2 * math.pi)
    margin = math.degrees(math.atan(2 * damping * math.sqrt(x)))
    return crossover, minus3db, margin


# Linear loop figures
@pytest.mark.parametrize("damping", [0.5, 1.2])
def test_second_order_closed_forms(damping):
    loop_parameters, omega, damping = second_order(damping=damping)
    figures = analysis.loop_figures(loop_parameters, GAIN, delay=False)
    crossover, minus3db, margin = closed_forms(omega, damping)
    assert figures.crossover_hz == pytest.approx(crossover, rel=0.02)
    assert figures.minus3db_hz == pytest.approx(minus3db, rel=0.02)
    assert figures.phase_margin_deg == pytest.approx(margin, rel=0.02)


def test_sampling_delay_costs_phase():
    loop_parameters = case()
    plain = analysis.loop_figures(loop_parameters, GAIN, delay=False)
    delayed = analysis.loop_figures(loop_parameters, GAIN)
    expected = math.degrees(math.pi * delayed.crossover_hz / REFERENCE)
    assert delayed.crossover_hz == pytest.approx(plain.crossover_hz, rel=1e-9)
    assert plain.phase_margin_deg - delayed.phase_margin_deg == pytest.approx(expected, rel=1e-6)


def test_double_pump_current_moves_crossover():
    loop_parameters, omega, damping = second_order(damping=1.0)
    doubled = loop_parameters.replace(pump_current_a=2 * loop_parameters.pump_current_a)
    ratio = (analysis.loop_figures(doubled, GAIN, delay=False).crossover_hz
             / analysis.loop_figures(loop_parameters, GAIN, delay=False).crossover_hz)
    expected = closed_forms(omega * math.sqrt(2), damping * math.sqrt(2))[0] / closed_forms(omega, damping)[0]
    assert ratio == pytest.approx(expected, rel=1e-3)
    assert 1.6 < ratio < 2.2

    # Same on the case loop with C2 and the delay
    base = case()
    ratio = (analysis.loop_figures(base.replace(pump_current_a=960e-6), GAIN).crossover_hz
             / analysis.loop_figures(base, GAIN).crossover_hz)
    assert 1.6 < ratio < 2.2


def test_no_crossover_fails():
    with pytest.raises(ValueError, match="no crossover"):
        analysis.loop_figures(case(), 0.0)
    with pytest.raises(ValueError, match="no crossover"):
        analysis.loop_figures(case(pump_current_a=-480e-6), GAIN)


def test_window_gains_of_a_curved_line():
    # Case curve is 4 GHz + 120 MHz/V (v - 0.85) + 15 MHz/V^2 (v - 0.85)^2
    low, high = analysis.window_gains(case())
    assert low == pytest.approx(120e6 - 30e6 * 0.45, rel=0.01)
    assert high == pytest.approx(120e6 + 30e6 * 0.45, rel=0.01)


# Worst picks
@pytest.mark.parametrize("values, worst", [
    ([2.0, 4.4], 4.4),
    ([1.6, 3.0], 1.6),
    ([1.3, 4.9], 4.9),
    ([1.0, 4.6], 1.0),
    ([3.0, 4.6, 1.45], 4.6),
])
def test_worst_bandwidth_either_order(values, worst):
    assert analysis.worst_bandwidth(values) == worst
    assert analysis.worst_bandwidth(values[::-1]) == worst


def test_worst_phase_margin_either_order():
    assert analysis.worst_phase_margin([62.0, 57.0]) == 57.0
    assert analysis.worst_phase_margin([57.0, 62.0]) == 57.0
    with pytest.raises(ValueError):
        analysis.worst_phase_margin([])


def test_bandwidth_rows_of_the_case():
    worst, points = analysis.bandwidth_mhz(case())
    assert set(points) == {"crossover_low_gain", "minus3db_low_gain", "crossover_high_gain", "minus3db_high_gain"}
    assert worst == analysis.worst_bandwidth(points.values())
    assert points["crossover_low_gain"] < points["crossover_high_gain"]
    margin, rows = analysis.phase_margin_deg(case())
    assert margin == min(rows.values())


# Time-domain loop
def test_feedback_edges_of_a_free_oscillator():
    loop_parameters = case(tuning_frequency_hz=[4.01e9] * 13)
    model = loop.Loop(loop_parameters, REFERENCE, 0.85, 300e-12)
    model.set_pump_enable(False)
    model.advance(5 / REFERENCE)
    edges = np.array(model.feedback_edges)
    assert edges[0] == pytest.approx(1 / REFERENCE + 300e-12, abs=1e-15)
    assert np.diff(edges) == pytest.approx(32 / 4.01e9, abs=1e-15)


@pytest.mark.parametrize("step", [400e-12, -400e-12])
def test_first_pair_charge(step):
    loop_parameters = case()
    model = loop.Loop(loop_parameters, REFERENCE, 0.85, step)
    start = loop_parameters.c1_f * model.v_c1 + loop_parameters.c2_f * model.v_ctrl
    model.advance(1.5 / REFERENCE)
    index, reference, feedback = model.pairs[0]
    charge = loop_parameters.c1_f * model.v_c1 + loop_parameters.c2_f * model.v_ctrl - start
    expected = loop_parameters.pump_current_a * (feedback - reference - loop_parameters.pump_offset_s)
    assert index == 1
    assert 0.75 < (feedback - reference) / step < 1.0 + 1e-9
    assert charge == pytest.approx(expected, rel=1e-9)
    assert (model.v_ctrl - 0.85) * step > 0


@pytest.mark.parametrize("step, charged", [(30e-12, False), (-30e-12, False), (100e-12, True), (-50e-12, True)])
def test_dead_zone(step, charged):
    loop_parameters = case(dead_zone_s=60e-12)
    model = loop.Loop(loop_parameters, REFERENCE, 0.85, step)
    start = loop_parameters.c1_f * model.v_c1 + loop_parameters.c2_f * model.v_ctrl
    model.advance(1.5 / REFERENCE)
    _, reference, feedback = model.pairs[0]
    charge = loop_parameters.c1_f * model.v_c1 + loop_parameters.c2_f * model.v_ctrl - start
    expected = loop_parameters.pump_current_a * (feedback - reference - loop_parameters.pump_offset_s)
    assert charge == pytest.approx(expected if charged else 0.0, rel=1e-9, abs=1e-22)


def test_step_response_matches_second_order():
    loop_parameters, omega, damping = second_order()
    step = 100e-12
    trace = loop.simulate(loop_parameters, REFERENCE, 0.85, step, 1200)
    damped = omega * math.sqrt(1 - damping**2)
    time = trace.time
    expected = step * np.exp(-damping * omega * time) * (
        np.cos(damped * time) - damping / math.sqrt(1 - damping**2) * np.sin(damped * time))
    assert np.max(np.abs(trace.phase_error - expected)) < 0.03 * step
    assert loop.locks(trace, REFERENCE, 32)


def test_case_locks_at_the_offset():
    loop_parameters = case()
    trace = loop.simulate(loop_parameters, REFERENCE, 0.85, 500e-12, 600)
    assert loop.locks(trace, REFERENCE, 32)
    assert trace.phase_error[-1] == pytest.approx(loop_parameters.pump_offset_s, abs=1e-12)
    assert trace.frequency[-1] == pytest.approx(32 * REFERENCE, rel=1e-7)


def test_reference_phase_step():
    loop_parameters = case()
    model = loop.Loop(loop_parameters, REFERENCE, 0.85, loop_parameters.pump_offset_s)
    model.advance(400.5 / REFERENCE)
    model.shift_reference(300e-12)
    model.advance(401.5 / REFERENCE)
    index, reference, feedback = model.pairs[-1]
    assert index == 401
    assert feedback - reference == pytest.approx(loop_parameters.pump_offset_s - 300e-12, abs=2e-12)
    with pytest.raises(ValueError, match="past"):
        model.shift_reference(-10 / REFERENCE)


def test_flat_curve_does_not_lock():
    trace = loop.simulate(case(tuning_frequency_hz=[4.01e9] * 13), REFERENCE, 0.85, 0.0, 600)
    assert not loop.locks(trace, REFERENCE, 32)


def test_swapped_pump_does_not_lock():
    trace = loop.simulate(case(pump_current_a=-480e-6), REFERENCE, 0.85, 100e-12, 600)
    assert not loop.locks(trace, REFERENCE, 32)
    assert abs(trace.vctrl[-1] - 0.85) > 0.3


def test_frequency_offset_is_pulled_in():
    trace = loop.simulate(case(), REFERENCE, 0.85, 0.0, 800, frequency_shift_hz=-40e6)
    assert trace.frequency[0] == pytest.approx(3.96e9, rel=1e-3)
    assert loop.locks(trace, REFERENCE, 32)
    assert trace.vctrl[-1] > 1.1


# Controls
def test_prediction_leaves_the_state_alone():
    model = loop.Loop(case(), REFERENCE, 0.9, 200e-12)
    model.advance(3.2 / REFERENCE)
    before = (model.time, model.v_c1, model.v_ctrl, model.divider_phase, len(model.feedback_edges))
    predicted = model.predict_feedback_edge()
    assert (model.time, model.v_c1, model.v_ctrl, model.divider_phase, len(model.feedback_edges)) == before
    model.advance(predicted + 1e-12)
    assert model.feedback_edges[-1] == pytest.approx(predicted, abs=1e-16)


def test_standby_holds_vctrl_on_c1():
    model = loop.Loop(case(), REFERENCE, 0.85, 900e-12)
    model.advance(1.2 / REFERENCE)
    held = model.v_c1
    edges = len(model.feedback_edges)
    model.set_standby(True)
    model.advance(20 / REFERENCE)
    assert model.v_ctrl == model.v_c1 == pytest.approx(held, abs=1e-12)
    assert len(model.feedback_edges) == edges
    assert model.oscillator_frequency() == 0.0


def test_preset_and_resets():
    model = loop.Loop(case(), REFERENCE, 1.1, 0.0)
    model.set_preset(True)
    model.advance(4 / REFERENCE)
    assert model.v_ctrl == model.v_c1 == 0.85

    # Divider held in reset gives no edges, holds its outputs low, and gives its first edge
    # two div2 cycles after the release, then every 32 cycles
    model.set_divider_reset(True)
    edges = len(model.feedback_edges)
    model.advance(8 / REFERENCE)
    assert len(model.feedback_edges) == edges
    assert model.divider_levels() == (0, 0, 0)
    model.set_divider_reset(False)
    released = model.time
    model.advance(released + 2 / REFERENCE)
    period = 1 / model.oscillator_frequency()
    assert model.feedback_edges[edges] == pytest.approx(released + 4 * period, rel=1e-9)
    assert model.feedback_edges[edges + 1] == pytest.approx(released + 36 * period, rel=1e-9)

    # Detector reset delivers no charge
    model.set_preset(False)
    model.set_detector_reset(True)
    before = model.v_c1
    model.advance(model.time + 10 / REFERENCE)
    assert model.v_c1 == pytest.approx(before, abs=1e-12)


def test_divider_levels_follow_the_count():
    model = loop.Loop(case(), REFERENCE, 0.85, 0.0)
    model.set_pump_enable(False)
    model.set_divider_reset(True)
    model.set_divider_reset(False)
    period = 1 / model.oscillator_frequency()
    levels = []
    for cycle in range(32):
        model.advance(model.time + 2 * period * (1.0 if cycle else 0.5))
        levels.append((model.divider_count, model.divider_levels()))
    assert [count for count, _ in levels[:16]] == [(14 + step) % 16 for step in range(16)]
    assert levels[0][1] == (0, 0, 0)
    assert levels[1][1] == (0, 0, 0)
    assert levels[2][1] == (1, 1, 1)
    assert levels[5][1] == (1, 0, 1)
    assert levels[6][1] == (1, 1, 0)
    assert levels[10][1] == (0, 1, 1)


def test_measured_decisions_take_the_place_of_the_threshold():
    # Every code high, as at ff, where no code reaches below the flip
    every_high = loop.Loop(case(trim_amp_high=[True] * 16), REFERENCE, 0.85, 0.0)
    assert every_high.amp_high(0) and every_high.amp_high(15)

    # A flip between codes 3 and 4, against the threshold's between 8 and 9
    flipped = loop.Loop(case(trim_amp_high=[False] * 4 + [True] * 12), REFERENCE, 0.85, 0.0)
    assert not flipped.amp_high(3) and flipped.amp_high(4)
    reversed_flip = loop.Loop(case(trim_amp_high=[True] * 4 + [False] * 12), REFERENCE, 0.85, 0.0)
    assert reversed_flip.amp_high(3) and not reversed_flip.amp_high(4)

    # No decision in standby, where the oscillator is off
    every_high.standby = True
    assert not every_high.amp_high(15)


def test_no_decisions_and_no_threshold_fails():
    bare = loop.Loop(case(amp_high_threshold_v=None), REFERENCE, 0.85, 0.0)
    with pytest.raises(ValueError, match="no amp_high decisions or threshold"):
        bare.amp_high(4)


def test_band_and_trim_tables():
    model = loop.Loop(case(), REFERENCE, 0.85, 0.0)
    model.set_band(17)
    assert model.oscillator_frequency() == pytest.approx(3.8464e9, rel=1e-6)
    assert model.amplitude(0) == pytest.approx(0.5)
    assert model.amplitude(15) == pytest.approx(1.3)
    assert model.amp_high(15) and not model.amp_high(0)
    bare = loop.Loop(case(band_vctrl_v=None, band_frequency_hz=None, trim_amplitude_v=None),
                     REFERENCE, 0.85, 0.0)
    with pytest.raises(ValueError, match="no band table"):
        bare.set_band(12)
    with pytest.raises(ValueError, match="no trim"):
        bare.amplitude(3)


# Relock
def held_lock_point(loop_parameters, reference=REFERENCE):
    band = analysis.relock_band(loop_parameters, reference)
    return loop.band_curve(loop_parameters, band).lock_point(loop_parameters.divide * reference)


def test_wake_times_from_the_write():
    # tests/logic/tb_standby.sv checks the RTL's en and release at these times, 8 ns reference, WAKE_TIME 6
    assert analysis.wake_times_s(125e6, 6) == pytest.approx((20e-9, 132e-9), abs=1e-15)
    assert analysis.wake_times_s(125e6) == pytest.approx((20e-9, 292e-9), abs=1e-15)
    assert analysis.wake_times_s(62.5e6, 6) == pytest.approx((40e-9, 264e-9), abs=1e-15)


def test_relock_without_drift_is_the_wake_wait():
    loop_parameters = case(drift_hz=0.0, pump_offset_s=0.0)
    loop_parameters = loop_parameters.replace(standby_vctrl_v=held_lock_point(loop_parameters))
    worst, cases = analysis.relock_us(loop_parameters, references_hz=(REFERENCE,), phase_errors_s=(0.0,), run_s=2e-6)
    assert len(cases) == 4
    assert {item.start for item in cases} == {"held", "long_standby"}
    assert worst == pytest.approx(0.292 + 1e6 / REFERENCE, abs=1e-3)


def test_relock_after_a_long_standby():
    near = case(standby_vctrl_v=held_lock_point(case()))
    far = case(standby_vctrl_v=0.3)
    _, near_cases = analysis.relock_us(near, references_hz=(REFERENCE,), phase_errors_s=(0.0,))
    worst, far_cases = analysis.relock_us(far, references_hz=(REFERENCE,), phase_errors_s=(0.0,))
    assert analysis.long_standby_relock_us(far_cases) > analysis.long_standby_relock_us(near_cases) + 0.1
    assert worst == pytest.approx(analysis.long_standby_relock_us(far_cases))

    # The held cases are the same whatever the standby level
    held = sorted(item.relock_s for item in near_cases if item.start == "held")
    assert held == pytest.approx(sorted(item.relock_s for item in far_cases if item.start == "held"))


def relock_case(start, relock_s):
    return analysis.RelockCase(REFERENCE, "cold_to_hot", start, 13, 0.0, relock_s - 0.3e-6, relock_s, None)


def test_long_standby_relock_takes_its_worst_case():
    cases = [relock_case("long_standby", 1.0e-6), relock_case("long_standby", 1.5e-6), relock_case("held", 3.0e-6)]
    assert analysis.long_standby_relock_us(cases) == pytest.approx(1.5)
    assert analysis.long_standby_relock_us(cases[::-1]) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="no case"):
        analysis.long_standby_relock_us([relock_case("held", 1.0e-6)])


def test_relock_needs_the_standby_level_and_a_started_oscillator():
    with pytest.raises(ValueError, match="standby_vctrl_v"):
        analysis.relock_us(case(standby_vctrl_v=None))
    with pytest.raises(ValueError, match="after the wake"):
        analysis.relock_us(case(oscillator_start_s=0.3e-6), references_hz=(REFERENCE,))


def test_relock_leaves_out_the_bias_wake():
    short, _ = analysis.relock_us(case(bias_wake_s=1e-9), references_hz=(REFERENCE,), phase_errors_s=(0.0,))
    long, _ = analysis.relock_us(case(bias_wake_s=5e-6), references_hz=(REFERENCE,), phase_errors_s=(0.0,))
    assert short == pytest.approx(long)


def test_relock_with_drift_both_ways():
    worst, cases = analysis.relock_us(case(), references_hz=(REFERENCE,), phase_errors_s=(0.0,))
    assert {item.direction for item in cases} == {"cold_to_hot", "hot_to_cold"}
    assert all(0.6 < item.relock_s * 1e6 < 2.5 for item in cases)
    assert worst == max(item.relock_s for item in cases) * 1e6


def test_relock_that_never_settles_fails():
    trace = loop.simulate(case(tuning_frequency_hz=[4.01e9] * 13), REFERENCE, 0.85, 0.0, 200)
    with pytest.raises(ValueError, match="not within"):
        analysis.settle_time(trace, 32 * REFERENCE)


def test_worst_time_either_order():
    assert analysis.worst_time([1.7e-6, 2.3e-6]) == 2.3e-6
    assert analysis.worst_time([2.3e-6, 1.7e-6]) == 2.3e-6
    with pytest.raises(ValueError):
        analysis.worst_time([])


# Cold lock
@pytest.mark.parametrize("reference, band", [(125e6, 13), (120e6, 17), (118.6e6, 18)])
def test_band_search_finds_the_nearest_band(reference, band):
    found, elapsed = analysis.band_search(case(), reference)
    assert found == band
    assert elapsed == pytest.approx((4 * (64 + 16) + 2 * (256 + 16)) / reference, rel=1e-12)


def test_band_search_needs_the_table():
    with pytest.raises(ValueError, match="band table"):
        analysis.band_search(case(band_vctrl_v=None, band_frequency_hz=None), REFERENCE)


def test_cold_lock_adds_up():
    worst, cases = analysis.cold_lock_us(case(drift_hz=0.0), references_hz=(REFERENCE,))
    # Bias wait of 96 logic cycles (1.536 us) over the set's 1 us wake, trim decisions at the
    # set's 0.2 us start, four coarse and two fine windows with their band settling
    search = (4 * (64 + 16) + 2 * (256 + 16)) / REFERENCE
    for item in cases:
        assert item.band == 13 and not item.recentred
        assert item.cold_lock_s == pytest.approx(96 * 2 / REFERENCE + 0.2e-6 + 8 * 0.2e-6 + search + item.settle_s,
                                                 rel=1e-12)
        assert 0 < item.settle_s < 2e-6
    assert worst == pytest.approx(max(item.cold_lock_s for item in cases) * 1e6)


def test_cold_lock_steps_the_band_once_outside_the_window():
    narrow = case(drift_hz=0.0, vctrl_low_v=0.8, vctrl_high_v=0.9)
    _, cases = analysis.cold_lock_us(narrow, references_hz=(125.5e6,))
    assert all(item.recentred and item.band == 12 for item in cases)
    _, cases = analysis.cold_lock_us(case(drift_hz=0.0), references_hz=(125.5e6,))
    assert all(not item.recentred and item.band == 13 for item in cases)


def test_cold_lock_beyond_the_bank_fails():
    with pytest.raises(ValueError, match="does not reach"):
        analysis.cold_lock_us(case(), references_hz=(150e6,))


# Command line
def test_command_line_prints_the_figures():
    result = subprocess.run([sys.executable, "-m", "model.loop", str(CASE), "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for name in ("bandwidth_mhz", "phase_margin_deg", "relock_us", "wake_to_output_us", "model_crossover_low_gain_mhz",
                 "model_minus3db_high_gain_mhz"):
        assert math.isfinite(float(figures[name]))
    assert "edge-by-edge model" in result.stderr


def test_command_line_fails_without_parameters(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.loop", str(tmp_path / "absent.json")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("key", ["drift_hz", "bias_wake_s"])
def test_cold_lock_needs_standby_figures(key):
    with pytest.raises(ValueError, match=key):
        analysis.cold_lock_us(case(**{key: None}))


def test_relock_needs_the_drift():
    with pytest.raises(ValueError, match="drift_hz"):
        analysis.relock_us(case(drift_hz=None))


# Trim pull and temperature
def pulled(**changes):
    settings = dict(trim_pull_hz=-10e6, trim_code=6, table_trim_code=9, temperature_c=27.0, drift_hz=-40e6)
    settings.update(changes)
    return case(**settings)


def test_trim_pull_is_taken_from_the_curve_own_code():
    model = loop.Loop(pulled(), REFERENCE, 0.85, 0.0)
    centre = model.oscillator_frequency()
    model.set_trim(8)
    assert model.oscillator_frequency() - centre == pytest.approx(-20e6, rel=1e-9)
    model.set_trim(6)
    assert model.oscillator_frequency() == pytest.approx(centre, rel=1e-12)

    # A band of the table was measured at the power-up code 9
    model.set_trim(8)
    model.set_band(17)
    assert model.oscillator_frequency() == pytest.approx(3.8464e9 + 10e6, rel=1e-9)


def test_temperature_follows_the_drift():
    model = loop.Loop(pulled(), REFERENCE, 0.85, 0.0)
    centre = model.oscillator_frequency()
    model.set_temperature(125.0)
    assert model.oscillator_frequency() - centre == pytest.approx(-40e6 * 98 / 165, rel=1e-9)
    model.set_temperature(-40.0)
    assert model.oscillator_frequency() - centre == pytest.approx(40e6 * 67 / 165, rel=1e-9)

    # Both terms and the shift add
    model.set_trim(7)
    model.set_frequency_shift(1e6)
    assert model.oscillator_frequency() - centre == pytest.approx(40e6 * 67 / 165 - 10e6 + 1e6, rel=1e-9)


@pytest.mark.parametrize("call, key", [("set_trim", "trim_pull_hz"), ("set_trim", "table_trim_code"),
                                       ("set_temperature", "temperature_c"), ("set_temperature", "drift_hz")])
def test_pull_and_temperature_need_their_keys(call, key):
    model = loop.Loop(pulled(**{key: None}), REFERENCE, 0.85, 0.0)
    with pytest.raises(ValueError, match=key):
        getattr(model, call)(3)


def test_trim_code_outside_the_range_fails():
    model = loop.Loop(pulled(), REFERENCE, 0.85, 0.0)
    with pytest.raises(ValueError, match="outside"):
        model.set_trim(16)


# Phase check
def free_running(error_s, **changes):
    """A flat curve on 32 x the reference, so every pair keeps the initial error exactly."""
    settings = dict(tuning_frequency_hz=[4.0e9] * 13, phase_bound_lead_s=100e-12, phase_bound_lag_s=150e-12)
    settings.update(changes)
    model = loop.Loop(case(**settings), REFERENCE, 0.85, error_s)
    model.set_pump_enable(False)
    return model


@pytest.mark.parametrize("error, high", [(-120e-12, 1), (-80e-12, 0), (120e-12, 0), (160e-12, 1)])
def test_phase_bit_on_each_side(error, high):
    model = free_running(error)
    model.advance(6.2 / REFERENCE)
    assert [feedback - reference for _, reference, feedback in model.pairs] == pytest.approx([error] * 6, abs=1e-15)
    assert model.phase_high == high
    if high:
        earlier = 1 / REFERENCE + min(error, 0.0)
        assert model.phase_changes == [(pytest.approx(earlier + 1e-9, abs=1e-15), 1)]
    else:
        assert model.phase_changes == []


def test_phase_check_needs_the_bounds():
    model = free_running(-300e-12, phase_bound_lead_s=None)
    model.advance(3.5 / REFERENCE)
    assert model.phase_high == 0
    with pytest.raises(ValueError, match="phase_bound_lead_s"):
        loop.phase_outside(model.parameters, -300e-12)


def test_held_reference_leaves_the_pump_down():
    model = free_running(40e-12)
    model.set_pump_enable(True)
    model.advance(5.2 / REFERENCE)
    start = model.v_ctrl
    model.hold_reference(5.5 / REFERENCE, 15.5 / REFERENCE)
    model.advance(15.2 / REFERENCE)

    # No reference edges, feedback edges every period, down held from the first feedback edge
    assert [entry[0] for entry in model.reference_log][-1] == 5
    assert np.diff(model.feedback_edges) == pytest.approx(1 / REFERENCE, abs=1e-15)
    assert model.detector == -1
    assert model.phase_high == 1
    missing = 6 / REFERENCE + 40e-12
    assert model.phase_changes == [(pytest.approx(missing + 1e-9, abs=1e-15), 1)]
    assert model.v_ctrl < start - 0.05

    # The first edge after the hold closes the pair with the feedback ten periods early
    model.advance(16.5 / REFERENCE)
    index, reference, feedback = model.pairs[-1]
    assert index == 6
    assert reference == pytest.approx(16 / REFERENCE)
    assert feedback - reference == pytest.approx(-10 / REFERENCE + 40e-12, abs=1e-15)
    with pytest.raises(ValueError, match="hold"):
        model.hold_reference(1 / REFERENCE, 2 / REFERENCE)


# Last band decision at the kept trim
@pytest.mark.parametrize("pull, band", [(-40e6, 14), (0.0, 13), (40e6, 12)])
def test_decision_follows_the_pull_of_the_kept_trim(pull, band):
    # Bands 12 to 14 come from the table, 40 MHz apart, measured at the power-up code 8
    pulled_case = case(band=31, table_trim_code=8, trim_code=7, trim_pull_hz=pull)
    found, elapsed = analysis.band_search(pulled_case, REFERENCE)
    assert found == band
    assert elapsed == pytest.approx((4 * (64 + 16) + 2 * (256 + 16)) / REFERENCE, rel=1e-12)


def test_window_count_carries_the_pull():
    pulled_case = case(band=31, table_trim_code=8, trim_code=7, trim_pull_hz=-10e6)
    window = 256 / REFERENCE
    count, length = analysis.window_count(pulled_case, 13, REFERENCE, 256, trim=5)
    assert length == pytest.approx(window)
    assert count == math.floor(4 * (4.0e9 + 30e6) * window / 32) / 4


def test_decision_needs_the_trim_keys():
    with pytest.raises(ValueError, match="trim_pull_hz"):
        analysis.band_search(case(trim_pull_hz=None), REFERENCE)


# Wake to output
def bounded_trace(errors, period=1 / REFERENCE):
    errors = np.asarray(errors, dtype=float)
    time = period * np.arange(1, len(errors) + 1)
    return loop.Trace(time, errors, np.zeros_like(errors), np.zeros_like(errors))


@pytest.mark.parametrize("spoilt, last", [(101e-12, 205), (-151e-12, 205), (-120e-12, 127), (140e-12, 205),
                                          (math.nan, 205)])
def test_first_clean_window_on_each_side(spoilt, last):
    bounds = case(phase_bound_lead_s=150e-12, phase_bound_lag_s=100e-12)
    errors = np.full(3 * 128, 20e-12)
    errors[77] = spoilt
    trace = bounded_trace(errors)
    assert analysis.first_clean_window(bounds, trace) == pytest.approx(trace.time[last])


def test_no_clean_window_and_no_bounds():
    bounds = case()
    assert analysis.first_clean_window(bounds, bounded_trace(np.full(200, 300e-12))) is None
    with pytest.raises(ValueError, match="phase_bound_lag_s"):
        analysis.first_clean_window(case(phase_bound_lag_s=None), bounded_trace(np.zeros(200)))


def test_wake_to_output_of_a_clean_relock():
    loop_parameters = case(drift_hz=0.0, pump_offset_s=0.0)
    loop_parameters = loop_parameters.replace(standby_vctrl_v=held_lock_point(loop_parameters))
    _, cases = analysis.relock_us(loop_parameters, references_hz=(REFERENCE,), phase_errors_s=(0.0,), run_s=2e-6)
    assert analysis.wake_to_output_us(cases, loop_parameters) == pytest.approx(0.292 + 128e6 / REFERENCE, abs=1e-6)

    # A 2 ns start delays the window by the pairs it spoils
    _, late = analysis.relock_us(case(), references_hz=(REFERENCE,), phase_errors_s=(2e-9,))
    assert analysis.wake_to_output_us(late, case()) > 0.292 + 129e6 / REFERENCE
    with pytest.raises(ValueError, match="phase_bound_lead_s"):
        analysis.wake_to_output_us(cases, case(phase_bound_lead_s=None))


# Linear path over small swings
@pytest.mark.parametrize("c2", [1.5e-12, 0.0])
def test_mean_vctrl_is_the_mean_of_the_response(c2):
    response = loop.Filter(5e3, 50e-12, c2)
    time = np.linspace(0, 8e-9, 200001)
    for current in (300e-6, -300e-6, 0.0):
        vctrl = response.response(0.8, 0.81, current, time)[1]
        assert response.mean_vctrl(0.8, 0.81, current, 8e-9) == pytest.approx(np.trapezoid(vctrl, time) / 8e-9,
                                                                               abs=1e-9)


def test_linear_path_agrees_with_the_quadrature(monkeypatch):
    loop_parameters = case()
    fast = loop.simulate(loop_parameters, REFERENCE, 0.9, 1e-9, 400)
    monkeypatch.setattr(loop, "LINEAR_SWING_V", 0.0)
    slow = loop.simulate(loop_parameters, REFERENCE, 0.9, 1e-9, 400)
    assert np.max(np.abs(fast.phase_error - slow.phase_error)) < 1e-15
    assert np.max(np.abs(fast.vctrl - slow.vctrl)) < 1e-6


# Figures printed by the block benches
class FigureBench:
    def __init__(self):
        self.figures = {}
        self.notes = []

    def figure(self, name, value, digits=4):
        self.figures[name] = value

    def progress(self, text):
        self.notes.append(text)


def test_model_figures_print_wake_to_output_beside_relock():
    from benches.model_figures import model_figures

    values = json.loads(CASE.read_text())
    values.pop("note")
    bench = FigureBench()
    model_figures(bench, values)
    assert bench.figures["wake_to_output_us"] > bench.figures["relock_us"] > 0
    assert 0 < bench.figures["relock_long_standby_us"] <= bench.figures["relock_us"]

    # Without the bounds the relock stays and the wake-to-output time is left out with a note
    bench = FigureBench()
    model_figures(bench, dict(values, phase_bound_lead_s=None))
    assert "relock_us" in bench.figures and "wake_to_output_us" not in bench.figures
    assert any("phase_bound_lead_s" in note for note in bench.notes)


def test_command_line_leaves_out_the_cold_lock_without_the_trim_keys(tmp_path):
    data = json.loads(CASE.read_text())
    data.pop("note")
    data["trim_pull_hz"] = None
    path = tmp_path / "older.json"
    path.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, "-m", "model.loop", str(path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120, check=True)
    assert "relock_us" in result.stdout and "cold_lock_us" not in result.stdout
    assert "no cold lock" in result.stderr and "trim_pull_hz" in result.stderr


# Pump current on long pulses
PULSE_AGES = [0.1e-9, 1e-9]


def test_unit_pulse_factors_change_nothing():
    plain = case()
    flat = case(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0] * 3, pump_down_factor=[1.0] * 3)
    first = loop.simulate(plain, REFERENCE, 0.85, -1.5e-9, 12)
    second = loop.simulate(flat, REFERENCE, 0.85, -1.5e-9, 12)
    assert np.allclose(first.phase_error, second.phase_error, rtol=0, atol=1e-15)


def test_pulse_factor_by_age_and_sign():
    model = loop.Loop(case(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0, 0.9, 0.8],
                           pump_down_factor=[1.0, 0.7, 0.5]), REFERENCE, 0.85, 0.0)
    model.detector_since = 0.0
    for detector, age, factor, boundary in [(1, 0.05e-9, 1.0, 0.1e-9), (1, 0.5e-9, 0.9, 1e-9), (1, 2e-9, 0.8, None),
                                            (-1, 0.05e-9, 1.0, 0.1e-9), (-1, 0.5e-9, 0.7, 1e-9),
                                            (-1, 2e-9, 0.5, None), (0, 2e-9, 1.0, None)]:
        model.detector, model.time = detector, age
        assert model._pulse_factor() == factor
        assert model._next_pulse_age() == boundary


def test_weak_long_down_pulses_slow_the_correction():
    plain = case()
    weak = case(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0] * 3, pump_down_factor=[1.0, 1.0, 0.5])
    late = case(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0, 1.0, 0.5], pump_down_factor=[1.0] * 3)
    strong = loop.simulate(plain, REFERENCE, 0.85, -1.5e-9, 4).phase_error
    slow = loop.simulate(weak, REFERENCE, 0.85, -1.5e-9, 4).phase_error
    same = loop.simulate(late, REFERENCE, 0.85, -1.5e-9, 4).phase_error

    # fb early: down pulses, whose second nanosecond carries half the current
    assert abs(slow[2]) > abs(strong[2]) + 20e-12
    assert abs(same[2] - strong[2]) < 5e-12


@pytest.mark.parametrize("changes, message", [
    (dict(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0] * 3), "all be given"),
    (dict(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0] * 2, pump_down_factor=[1.0] * 3), "entries"),
    (dict(pump_pulse_age_s=[1e-9, 0.1e-9], pump_up_factor=[1.0] * 3, pump_down_factor=[1.0] * 3), "ascending"),
    (dict(pump_pulse_age_s=PULSE_AGES, pump_up_factor=[1.0, 2.0, 1.0], pump_down_factor=[1.0] * 3), "outside"),
])
def test_bad_pulse_tables_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        case(**changes)
