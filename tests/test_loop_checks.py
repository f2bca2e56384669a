"""Known answers of the logic bench's loop checks"""

import math

import pytest

from sim import loop_checks
from sim.loop_checks import CheckError

REFERENCE = 125e6
DIVIDE = 32
PERIOD = 1 / REFERENCE


def reference_log(frequencies):
    """A model reference log whose periods run at the given oscillator frequencies."""
    log = [(0, 0.0, 0.85, 0.0)]
    cycles = 0.0
    for index, frequency in enumerate(frequencies, start=1):
        cycles += frequency * PERIOD
        log.append((index, index * PERIOD, 0.85, cycles))
    return log


def test_period_frequencies_of_a_known_log():
    times, frequencies = loop_checks.period_frequencies(reference_log([3.9e9, 4.0e9, 4.1e9]))
    assert times == pytest.approx([PERIOD, 2 * PERIOD, 3 * PERIOD])
    assert frequencies == pytest.approx([3.9e9, 4.0e9, 4.1e9], rel=1e-12)


def test_error_and_mean_frequency():
    assert loop_checks.error_ppm(4.0004e9, REFERENCE, DIVIDE)[0] == pytest.approx(100.0)
    assert loop_checks.error_ppm(2.0e9, REFERENCE, DIVIDE)[0] == pytest.approx(-5e5)
    log = reference_log([3.0e9] * 4 + [4.0e9, 4.002e9])
    assert loop_checks.mean_frequency(log, 2) == pytest.approx(4.001e9, rel=1e-12)
    assert loop_checks.mean_frequency(log, 6) == pytest.approx((12e9 + 8.002e9) / 6, rel=1e-12)


def test_worst_ppm_in_both_orders():
    low, high = 4.0e9 * (1 - 150e-6), 4.0e9 * (1 + 60e-6)
    assert loop_checks.worst_ppm([low, high], REFERENCE, DIVIDE) == pytest.approx(-150.0)
    assert loop_checks.worst_ppm([high, low], REFERENCE, DIVIDE) == pytest.approx(-150.0)
    assert loop_checks.worst_ppm([4.0e9 * (1 + 80e-6), 4.0e9 * (1 - 20e-6)], REFERENCE, DIVIDE) == pytest.approx(80.0)


def test_settle_time_takes_the_last_excursion():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]
    target = DIVIDE * REFERENCE
    early = [target * 1.01, target, target * 1.0002, target, target]
    late = [target, target * 1.0002, target * 1.01, target, target]
    assert loop_checks.settle_time(times, early, REFERENCE, DIVIDE, 100) == 4.0
    assert loop_checks.settle_time(times, late, REFERENCE, DIVIDE, 100) == 4.0
    assert loop_checks.settle_time(times, [target] * 5, REFERENCE, DIVIDE, 100) == 1.0
    assert loop_checks.settle_time(times, [target] * 4 + [target * 1.001], REFERENCE, DIVIDE, 100) is None
    assert loop_checks.settle_time(times, [target / 2] * 5, REFERENCE, DIVIDE, 100) is None


def test_rise_together_on_an_edge():
    edges = [0.0, 4e-9, 8e-9, 12e-9]
    assert loop_checks.rise_together(8e-9, 8e-9, edges, 1e-15)
    assert not loop_checks.rise_together(8e-9, 8.5e-9, edges, 1e-15)
    assert not loop_checks.rise_together(8.5e-9, 8e-9, edges, 1e-15)
    assert not loop_checks.rise_together(6e-9, 6e-9, edges, 1e-15)


@pytest.mark.parametrize("log", [
    [],
    [(0, 0.0, 0.85, 0.0)],
    [(0, 0.0, 0.85, 0.0), (1, 0.0, 0.85, 32.0)],
    [(0, 0.0, 0.85, 0.0), (1, PERIOD, 0.85, math.nan)],
    [(0, 0.0, 0.85, 32.0), (1, PERIOD, 0.85, 0.0)],
    [(0, 0.0), (1, PERIOD)],
    [(0, "zero", 0.85, 0.0), (1, PERIOD, 0.85, 32.0)],
])
def test_garbled_logs_fail(log):
    with pytest.raises(CheckError):
        loop_checks.period_frequencies(log)


def test_garbled_inputs_fail():
    with pytest.raises(CheckError):
        loop_checks.mean_frequency(reference_log([4e9] * 3), 4)
    with pytest.raises(CheckError):
        loop_checks.mean_frequency(reference_log([4e9] * 3), 0)
    with pytest.raises(CheckError):
        loop_checks.error_ppm(4e9, 0.0, DIVIDE)
    with pytest.raises(CheckError):
        loop_checks.worst_ppm([], REFERENCE, DIVIDE)
    with pytest.raises(CheckError):
        loop_checks.settle_time([1.0, 2.0], [4e9], REFERENCE, DIVIDE, 100)
    with pytest.raises(CheckError):
        loop_checks.settle_time([2.0, 1.0], [4e9, 4e9], REFERENCE, DIVIDE, 100)
    with pytest.raises(CheckError):
        loop_checks.rise_together(math.nan, 1e-9, [0.0], 1e-15)
    with pytest.raises(CheckError):
        loop_checks.rise_together(1e-9, 1e-9, [], 1e-15)
