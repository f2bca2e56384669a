"""Waveform measurement tests"""

import numpy as np
import pytest

from sim import measure


def sine(frequency, stop, step, phase=0.0, offset=0.9, amplitude=0.5):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def square(period, duty, stop, step, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) / period) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


def test_frequency_of_a_4ghz_sine():
    time, signal = sine(4.0e9, 10e-9, 1e-12)
    value = measure.frequency(time, signal, 0.9)
    print(f"measured {value / 1e9:.6f} GHz")
    assert value == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_is_not_doubled_by_falling_edges():
    time, signal = square(1e-9, 0.3, 20e-9, 1e-12, delay=0.1e-9)
    assert measure.frequency(time, signal, 0.9) == pytest.approx(1e9, rel=1e-3)


def test_duty_cycle_tells_high_from_low():
    time, signal = square(1e-9, 0.3, 20e-9, 1e-12, delay=0.1e-9)
    assert measure.duty_cycle(time, signal, 0.9) == pytest.approx(30.0, abs=0.5)
    assert measure.duty_cycle(time, 1.8 - signal, 0.9) == pytest.approx(70.0, abs=0.5)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 8e-9
    late = reference + 50e-12
    early = reference - 30e-12
    assert np.allclose(measure.phase_errors(reference, late), 50e-12)
    assert np.allclose(measure.phase_errors(reference, early), -30e-12)


def test_worst_absolute_in_both_orders():
    values = [10e-12, -70e-12, 30e-12]
    assert measure.worst_absolute(values) == (pytest.approx(70e-12), 1)
    assert measure.worst_absolute(values[::-1]) == (pytest.approx(70e-12), 1)
    assert measure.worst_absolute([-5.0, 4.0])[0] == 5.0
    assert measure.worst_absolute([4.0, -5.0])[0] == 5.0


def test_average_of_a_known_ramp():
    time = np.linspace(0.0, 1.0, 101)
    assert measure.average(time, 2.0 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_too_few_edges_fail():
    time, signal = sine(1e9, 2e-9, 1e-12)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, signal, 0.9)


def test_nan_fails():
    time, signal = sine(1e9, 20e-9, 1e-12)
    signal[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, signal, 0.9)


def test_table_errors(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 1\n1 2\n")
    assert measure.load_table(good, ["time", "v(a)"])[1].tolist() == [1.0, 2.0]
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        measure.load_table(tmp_path / "missing.txt", ["time"])
    with pytest.raises(measure.MeasurementError, match="no column"):
        measure.load_table(good, ["time", "v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1 x2\n")
    with pytest.raises(measure.MeasurementError, match="not numeric"):
        measure.load_table(garbled, ["time"])
    nan = tmp_path / "nan.txt"
    nan.write_text("time v(a)\n0 1\n1 nan\n")
    with pytest.raises(measure.MeasurementError, match="NaN"):
        measure.load_table(nan, ["time"])


def test_code_bits_highest_first():
    from sim.bench import bits, code_sources

    assert bits(13, 5) == [0, 1, 1, 0, 1]
    assert bits(4, 4) == [0, 1, 0, 0]
    text = code_sources(16, 1)
    assert "vband4 band4 0 {1*vdd}" in text and "vband0 band0 0 {0*vdd}" in text
    assert "vtrim0 trim0 0 {1*vdd}" in text and "vtrim3 trim3 0 {0*vdd}" in text
    with pytest.raises(ValueError):
        bits(32, 5)


def test_reached_accepts_the_stop_within_printed_digits():
    measure.reached({"run_end_s": 48e-9}, "run_end_s", 48e-9)
    measure.reached({"run_end_s": 47.96e-9}, "run_end_s", 48e-9)


@pytest.mark.parametrize("figures", [{"run_end_s": 24e-9}, {"run_end_s": 47.9e-9}, {"run_end_s": float("nan")}, {},
                                     {"other_end_s": 48e-9}])
def test_reached_fails_short_missing_or_garbled(figures):
    with pytest.raises(measure.MeasurementError, match="run_end_s"):
        measure.reached(figures, "run_end_s", 48e-9)


def test_cycle_amplitude_of_a_known_sine():
    time, signal = sine(4.0e9, 12e-9, 1e-12, offset=0.0, amplitude=0.65)
    amplitude, first, last = measure.cycle_amplitude(time, signal, 0.0, start=2e-9)
    print(f"amplitude {amplitude:.4f} V over {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    assert amplitude == pytest.approx(0.65, rel=1e-3)
    assert first >= 2e-9 and last <= 12e-9
    assert last - first == pytest.approx(round((last - first) * 4e9) / 4e9, abs=1e-13)


def test_cycle_amplitude_is_the_mean_of_a_growing_swing():
    time = np.arange(0.0, 10e-9, 1e-12)
    envelope = 0.6 + 0.1 * time / 10e-9
    signal = envelope * np.sin(2 * np.pi * 2e9 * time)
    amplitude, first, last = measure.cycle_amplitude(time, signal, 0.0)
    assert amplitude == pytest.approx(0.6 + 0.1 * (first + last) / 2 / 10e-9, rel=2e-3)
    assert amplitude < 0.69


def test_cycle_amplitude_ignores_the_offset_and_the_start():
    time, signal = sine(1e9, 20e-9, 1e-12, offset=0.9, amplitude=0.3)
    signal = np.where(time < 5e-9, 0.9 + 2 * (signal - 0.9), signal)
    amplitude, _, _ = measure.cycle_amplitude(time, signal, 0.9, start=5e-9)
    assert amplitude == pytest.approx(0.3, rel=1e-3)


def test_cycle_amplitude_fails_without_cycles():
    time, signal = sine(1e9, 3e-9, 1e-12, offset=0.0)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_amplitude(time, signal, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_amplitude(time, np.full(time.size, np.nan), 0.0)
