"""Logic clock tone and sideband tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from benches import ref_spur
from sim import measure
from sim.measure import MeasurementError
from sim.spur import largest_slope, sideband_dbc, tone_amplitude

# 300 ns on an uneven 0.1 to 0.4 ns grid: vctrl is 0.85 V plus 2 mV/us of drift, 0.5 mV at 62.5 MHz
# and 0.3 mV at 125 MHz; vsense is a square wave of 8 mV at 62.5 MHz
CASE = Path(__file__).resolve().parent / "cases" / "spur_vctrl.txt"
CLOCK_HZ = 62.5e6


def sine(amplitude=1e-3, phase=0.0, points=4000, stop=200e-9):
    time = np.sort(np.random.default_rng(3).uniform(0, stop, points))
    time[0], time[-1] = 0.0, stop
    return time, 0.9 + amplitude * np.sin(2 * np.pi * CLOCK_HZ * time + phase)


def test_tone_of_the_case_file():
    print("reading the case file's vctrl and vsense")
    time, vctrl, sense = measure.load_table(CASE, ["time", "v(vctrl)", "v(vsense)"])
    assert tone_amplitude(time, vctrl, CLOCK_HZ, 100e-9, 8) == pytest.approx(0.5e-3, rel=5e-3)
    assert tone_amplitude(time, sense, CLOCK_HZ, 100e-9, 8) == pytest.approx(4 / math.pi * 8e-3, rel=1e-2)


@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2, 4.0])
@pytest.mark.parametrize("amplitude", [0.2e-3, 1e-3, 7e-3])
def test_tone_amplitude_is_the_peak_at_any_phase(amplitude, phase):
    time, signal = sine(amplitude, phase)
    assert tone_amplitude(time, signal, CLOCK_HZ, 40e-9, 8) == pytest.approx(amplitude, rel=2e-3)


def test_tone_ignores_drift_and_other_harmonics():
    time, signal = sine(1e-3)
    signal = signal + 5e3 * time + 2e-3 * np.cos(2 * np.pi * 2 * CLOCK_HZ * time)
    assert tone_amplitude(time, signal, CLOCK_HZ, 40e-9, 8) == pytest.approx(1e-3, rel=5e-3)


@pytest.mark.parametrize("change", ["nan", "short", "unequal", "backwards"])
def test_garbled_waveform_fails(change):
    time, signal = sine()
    if change == "nan":
        signal[100] = np.nan
    elif change == "short":
        time, signal = time[:3], signal[:3]
    elif change == "unequal":
        signal = signal[:-1]
    else:
        time[50], time[51] = time[51], time[50]
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, CLOCK_HZ, 40e-9, 8)


@pytest.mark.parametrize("start, periods", [(100e-9, 8), (-1e-9, 2), (40e-9, 2.5), (40e-9, 1)])
def test_window_outside_the_run_or_not_whole_fails(start, periods):
    time, signal = sine()
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, CLOCK_HZ, start, periods)


def test_garbled_case_file_fails(tmp_path):
    broken = tmp_path / "spur.txt"
    lines = CASE.read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0x", 1)
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure.load_table(broken, ["time", "v(vctrl)"])
    with pytest.raises(MeasurementError):
        measure.load_table(tmp_path / "missing.txt", ["time", "v(vctrl)"])


def test_sideband_known_values():
    assert sideband_dbc(125e6, 1e-3, CLOCK_HZ) == pytest.approx(-60.0, abs=1e-9)
    assert sideband_dbc(125e6, 2e-3, CLOCK_HZ) - sideband_dbc(125e6, 1e-3, CLOCK_HZ) == pytest.approx(6.0206, abs=1e-3)
    assert sideband_dbc(134.4e6, 7.417e-3, CLOCK_HZ) == pytest.approx(-42.0, abs=0.05)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-3), (120e6, 0.0), (-120e6, 1e-3), (120e6, -1e-3)])
def test_sideband_of_a_missing_tone_or_gain_fails(gain, amplitude):
    with pytest.raises(MeasurementError):
        sideband_dbc(gain, amplitude, CLOCK_HZ)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_slope_picks_the_steepest_segment_inside(order):
    slopes = np.array([100e6, 130e6, 120e6, 90e6])[::order]
    vctrl = np.array([0.3, 0.6, 0.9, 1.2, 1.5])
    frequency = 3.9e9 + np.concatenate([[0.0], np.cumsum(slopes * 0.3)])
    assert largest_slope(vctrl, frequency, 0.4, 1.3) == pytest.approx(130e6)
    assert largest_slope(vctrl, frequency, 0.61, 0.89) == pytest.approx(slopes[1])


def test_largest_slope_leaves_out_segments_beyond_the_window():
    vctrl = [0.3, 0.6, 0.9, 1.2, 1.5]
    frequency = [3.90e9, 3.93e9, 3.96e9, 3.99e9, 4.29e9]
    assert largest_slope(vctrl, frequency, 0.4, 1.2) == pytest.approx(100e6)
    assert largest_slope(vctrl, frequency, 0.4, 1.21) == pytest.approx(1e9)


@pytest.mark.parametrize("change", ["nan", "unequal", "backwards", "window", "outside"])
def test_garbled_curve_fails(change):
    vctrl, frequency, low, high = [0.3, 0.6, 0.9], [3.9e9, 3.93e9, 3.96e9], 0.4, 1.3
    if change == "nan":
        frequency[1] = float("nan")
    elif change == "unequal":
        frequency = frequency[:2]
    elif change == "backwards":
        vctrl = [0.3, 0.9, 0.6]
    elif change == "window":
        low, high = 1.3, 0.4
    else:
        low, high = 1.0, 1.3
    with pytest.raises(MeasurementError):
        largest_slope(vctrl, frequency, low, high)


# Reference spur: vctrl tones over the spur run's 96 ns, read from 32 ns over 8 reference periods
REFERENCE_HZ = 125e6


def vctrl_run(tones, stop=96e-9, points=24000):
    time = np.sort(np.random.default_rng(5).uniform(0, stop, points))
    time[0], time[-1] = 0.0, stop
    signal = 0.84 + 3e3 * time
    for frequency, amplitude in tones:
        signal = signal + amplitude * np.cos(2 * np.pi * frequency * time + 0.7)
    return time, signal


def test_reference_spur_of_a_known_ripple():
    print("1 mV at 125 MHz through 250 MHz/V")
    time, vctrl = vctrl_run([(REFERENCE_HZ, 1e-3), (CLOCK_HZ, 0.4e-3)])
    amplitude, spur = ref_spur.reference_spur(time, vctrl, 250e6)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert spur == pytest.approx(-60.0, abs=0.01)


def test_reference_spur_moves_6_db_with_twice_the_tone_or_gain():
    print("twice the tone, then half the gain")
    time, vctrl = vctrl_run([(REFERENCE_HZ, 1e-3)])
    _, spur = ref_spur.reference_spur(time, vctrl, 250e6)
    _, doubled = ref_spur.reference_spur(*vctrl_run([(REFERENCE_HZ, 2e-3)]), 250e6)
    _, halved_gain = ref_spur.reference_spur(time, vctrl, 125e6)
    assert doubled - spur == pytest.approx(6.02, abs=0.05)
    assert spur - halved_gain == pytest.approx(6.02, abs=0.05)
    assert halved_gain != pytest.approx(-60.0, abs=1.0)


@pytest.mark.parametrize("frequency", [CLOCK_HZ, 2 * REFERENCE_HZ, 8e9])
def test_tone_at_another_frequency_reads_near_zero(frequency):
    print(f"2 mV at {frequency / 1e6:g} MHz, nothing at 125 MHz")
    time, vctrl = vctrl_run([(frequency, 2e-3)], points=240000 if frequency > 1e9 else 24000)
    amplitude, _ = ref_spur.reference_spur(time, vctrl, 250e6)
    assert amplitude < 2e-3 * 1e-4


def test_drift_means_over_the_subharmonic_period():
    print("a 62.5 MHz tone leaks into the 125 MHz term unless the drift means span its period")
    time, vctrl = vctrl_run([(CLOCK_HZ, 2e-3)])
    assert tone_amplitude(time, vctrl, REFERENCE_HZ, 32e-9, 8) > 2e-3 * 0.02
    assert tone_amplitude(time, vctrl, REFERENCE_HZ, 32e-9, 8, drift_periods=2) < 2e-3 * 1e-4


@pytest.mark.parametrize("drift_periods", [0, 1.5, 5])
def test_drift_periods_not_whole_or_beyond_half_the_run_fail(drift_periods):
    time, vctrl = vctrl_run([(REFERENCE_HZ, 1e-3)])
    with pytest.raises(MeasurementError):
        tone_amplitude(time, vctrl, REFERENCE_HZ, 32e-9, 8, drift_periods=drift_periods)


@pytest.mark.parametrize("change", ["short", "nan", "flat"])
def test_reference_spur_of_a_missing_or_garbled_run_fails(change):
    time, vctrl = vctrl_run([(REFERENCE_HZ, 1e-3)])
    if change == "short":
        time, vctrl = time[time < 80e-9], vctrl[time < 80e-9]
    elif change == "nan":
        vctrl[5000] = np.nan
    else:
        vctrl = np.full_like(time, 0.84)
    with pytest.raises(MeasurementError):
        ref_spur.reference_spur(time, vctrl, 250e6)


def test_reference_spur_of_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.load_table(tmp_path / "ref_spur.txt", ["time", "v(vctrl)"])


def charge_figures(zero, current, lock=None, offsets=(-100e-12, 0.0, 100e-12)):
    figures = {"offset_points": len(offsets), "lock_offset_s": zero if lock is None else lock}
    for index, offset in enumerate(offsets):
        figures[f"offset_{index}_s"] = offset
        figures[f"charge_{index}_c"] = current * (offset - zero)
    return figures


@pytest.mark.parametrize("zero", [7.3e-12, -12.6e-12, 64e-12, -81e-12])
def test_lock_offset_of_linear_charges(zero):
    print(f"charges of 500 uA through zero at {zero * 1e12:g} ps")
    assert ref_spur.lock_offset(charge_figures(zero, 500e-6)) == pytest.approx(zero, abs=1e-16)


@pytest.mark.parametrize("change", ["disagree", "missing", "count", "falling", "outside"])
def test_lock_offset_of_a_wrong_run_fails(change):
    figures = charge_figures(7.3e-12, 500e-6)
    if change == "disagree":
        figures["lock_offset_s"] = 8.3e-12
    elif change == "missing":
        del figures["charge_2_c"]
    elif change == "count":
        figures["offset_points"] = 2
    elif change == "falling":
        figures = charge_figures(7.3e-12, -500e-6)
    else:
        figures = charge_figures(150e-12, 500e-6)
    with pytest.raises(MeasurementError):
        ref_spur.lock_offset(figures)


SIGNOFF_HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1 
.temp 27
.param vdd=1.8
"""


def test_mismatch_header_sets_switch_and_temperature_and_drops_the_seed():
    print("header with mismatch, no seed, 125 C")
    text = ref_spur.mismatch_header(SIGNOFF_HEADER)
    assert ".param MC_MM_SWITCH=1\n" in text and ".temp 125\n" in text
    assert "MC_MM_SWITCH=0" not in text and ".option seed" not in text and ".temp 27" not in text
    assert ".param MC_PR_SWITCH=0\n" in text and ".param vdd=1.8\n" in text


@pytest.mark.parametrize("change", [("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), (".option seed=1 \n", ""),
                                    (".temp 27\n", ".temp 27\n.temp 27\n"), (".temp 27", ".temp hot")])
def test_mismatch_header_without_its_lines_fails(change):
    with pytest.raises(MeasurementError):
        ref_spur.mismatch_header(SIGNOFF_HEADER.replace(*change))


def test_spur_deck_takes_the_seed_lists_and_the_shunt():
    text = ref_spur.spur_deck({"c2_f": 1.5e-12}, screen=[1, 2, 3])
    assert "set screen_seeds = ( 1 2 3 )" in text.splitlines()
    assert "set spur_seeds = (  )" in text.splitlines()
    text = ref_spur.spur_deck({"c2_f": 1.5e-12}, full=[10])
    assert "set spur_seeds = ( 10 )" in text.splitlines()
    assert "c2=1.5e-12" in text and "tscreen=4e-08" in text and "tslope=-1e-11" in text


# Screening: each seed's tone in phase moves along one complex slope with the offset
CURRENT_A = 500e-6
TONE_SLOPE = complex(-82e-6, -65e-6) / 1e-12


def screening(locks, base=complex(0.3e-3, 0.2e-3), spread=None):
    spread = spread or {}
    charges = {seed: -CURRENT_A * lock for seed, lock in locks.items()}
    tones = {seed: base + spread.get(seed, 0) - lock * TONE_SLOPE for seed, lock in locks.items()}
    first = min(locks)
    slope_charge = charges[first] + CURRENT_A * -10e-12
    slope_tone = tones[first] + TONE_SLOPE * -10e-12
    return charges, tones, first, -10e-12, slope_charge, slope_tone


def test_locked_tones_are_the_tones_at_each_lock():
    locks = {1: -0.4e-12, 2: -2.75e-12, 3: 5.9e-12, 4: -6e-12}
    spread = {1: 0.1e-3, 2: -0.05e-3, 3: 0.2e-3j, 4: 0.0}
    predicted = ref_spur.locked_tones(*screening(locks, spread=spread))
    for seed, lock in locks.items():
        amplitude, found = predicted[seed]
        print(f"seed {seed}: {amplitude * 1e3:.4f} mV at {found * 1e12:+.2f} ps")
        assert found == pytest.approx(lock, rel=1e-9)
        assert amplitude == pytest.approx(abs(complex(0.3e-3, 0.2e-3) + spread[seed]), rel=1e-9)


def test_locked_tones_see_a_swapped_slope_sign():
    locks = {1: -3e-12, 2: 3e-12}
    charges, tones, first, offset, slope_charge, slope_tone = screening(locks)
    right = ref_spur.locked_tones(charges, tones, first, offset, slope_charge, slope_tone)
    flipped = ref_spur.locked_tones(charges, tones, first, -offset, 2 * charges[first] - slope_charge,
                                    2 * tones[first] - slope_tone)
    assert right[1][0] == pytest.approx(right[2][0])
    assert flipped[1][0] == pytest.approx(right[1][0]) and flipped[1][1] == pytest.approx(right[1][1])
    with pytest.raises(MeasurementError):
        ref_spur.locked_tones(charges, tones, first, -offset, slope_charge, slope_tone)


@pytest.mark.parametrize("change", ["missing tone", "slope seed", "nan", "zero offset"])
def test_locked_tones_of_a_broken_screening_fail(change):
    charges, tones, first, offset, slope_charge, slope_tone = screening({1: -1e-12, 2: 2e-12})
    if change == "missing tone":
        del tones[2]
    elif change == "slope seed":
        first = 7
    elif change == "nan":
        charges[2] = float("nan")
    else:
        offset = 0.0
    with pytest.raises(MeasurementError):
        ref_spur.locked_tones(charges, tones, first, offset, slope_charge, slope_tone)


def test_ranked_takes_the_highest_in_both_orders():
    tones = {1: 0.59e-3, 7: 0.69e-3, 10: 0.70e-3, 8: 0.67e-3}
    print("seed 10 highest, seed 7 within 2 %, seed 8 beyond")
    assert ref_spur.ranked(tones) == [10, 7]
    assert ref_spur.ranked(dict(reversed(list(tones.items())))) == [10, 7]
    assert ref_spur.ranked({10: 0.69e-3, 7: 0.70e-3}) == [7, 10]
    assert ref_spur.ranked({4: 0.5e-3, 2: 0.5e-3}, band=0) == [2, 4]
    assert ref_spur.ranked(tones, band=0.05) == [10, 7, 8]


@pytest.mark.parametrize("tones", [{}, {1: float("nan"), 2: 1e-3}, {1: 0.0, 2: 1e-3}, {1: -1e-3}])
def test_ranked_of_missing_or_garbled_tones_fails(tones):
    with pytest.raises(MeasurementError):
        ref_spur.ranked(tones)


def test_tone_phasor_keeps_the_phase_at_the_window_start():
    from sim.spur import tone_phasor
    time, vctrl = vctrl_run([(REFERENCE_HZ, 1e-3)])
    phasor = tone_phasor(time, vctrl, REFERENCE_HZ, 32e-9, 8, drift_periods=2)
    print(f"phasor {phasor * 1e3:.4f} mV")
    assert abs(phasor) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=2e-3)
    later = tone_phasor(time, vctrl, REFERENCE_HZ, 34e-9, 4, drift_periods=2)
    assert np.angle(later) == pytest.approx(0.7 + np.pi / 2, abs=2e-3)
