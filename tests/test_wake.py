"""Standby power and relock measurement tests"""

import numpy as np
import pytest

from sim import wake
from sim.measure import MeasurementError

PERIOD = 8e-9


def edges_from(errors_ppm, start=10e-9):
    """Edges whose successive periods carry the given errors."""
    periods = PERIOD * (1 + np.asarray(errors_ppm, dtype=float) * 1e-6)
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_power_of_a_known_current():
    time = np.linspace(0.0, 40e-9, 4001)
    current = np.where(time < 20e-9, -5e-3, -0.5e-3)
    power = wake.supply_power(time, current, 1.8, 24e-9, 40e-9)
    print(f"power {power * 1e6:.1f} uW")
    assert power == pytest.approx(900e-6, rel=1e-6)


def test_power_window_tells_half_from_whole():
    time = np.linspace(0.0, 40e-9, 4001)
    current = np.where(time < 20e-9, -1e-3, -2e-3)
    assert wake.supply_power(time, current, 1.8, 20e-9, 40e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert wake.supply_power(time, current, 1.8, 0.0, 20e-9) == pytest.approx(1.8e-3, rel=1e-3)
    assert wake.supply_power(time, current, 1.8, 10e-9, 30e-9) == pytest.approx(2.7e-3, rel=1e-3)


def test_power_from_a_source_that_absorbs_fails():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        wake.supply_power(time, np.full(time.size, 1e-3), 1.8, 10e-9, 30e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 20e-9), (30e-9, 50e-9), (20e-9, 10e-9)])
def test_power_window_outside_the_run_fails(start, stop):
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        wake.supply_power(time, np.full(time.size, -1e-3), 1.8, start, stop)


def test_power_with_a_nan_fails():
    time = np.linspace(0.0, 40e-9, 401)
    current = np.full(time.size, -1e-3)
    current[200] = np.nan
    with pytest.raises(MeasurementError):
        wake.supply_power(time, current, 1.8, 10e-9, 30e-9)


def test_period_errors_in_ppm_and_sign():
    errors = wake.period_errors_ppm(edges_from([250, -40, 0]), PERIOD)
    print(f"errors {errors}")
    assert errors == pytest.approx([250, -40, 0], abs=1e-3)
    assert wake.period_errors_ppm(edges_from([0, 0]), PERIOD / 2) == pytest.approx([1e6, 1e6])


def test_settled_edge_is_the_first_of_the_last_run_within_the_bound():
    errors = [3000, -1500, 800, -300, 150] + [60, -40, 20] * 8
    edges = edges_from(errors)
    settled = wake.settled_edge(edges, PERIOD, 100, 16)
    print(f"settled at edge {np.searchsorted(edges, settled)}")
    assert settled == edges[5]


def test_settled_edge_reads_both_signs():
    for error in (-150, 150):
        edges = edges_from([error] + [0] * 20)
        assert wake.settled_edge(edges, PERIOD, 100, 16) == edges[1]
        edges = edges_from([0] * 20 + [error] + [0] * 20)
        assert wake.settled_edge(edges, PERIOD, 100, 16) == edges[21]
        edges = edges_from([0] * 20 + [error * 0.6] + [0] * 20)
        assert wake.settled_edge(edges, PERIOD, 100, 16) == edges[0]


def test_settled_edge_at_a_doubled_period_fails():
    with pytest.raises(MeasurementError):
        wake.settled_edge(edges_from([0] * 30), 2 * PERIOD, 100, 16)
    with pytest.raises(MeasurementError):
        wake.settled_edge(edges_from([0] * 30), PERIOD / 2, 100, 16)


def test_settled_edge_needs_the_cycles_after_it():
    edges = edges_from([500] * 10 + [0] * 15)
    with pytest.raises(MeasurementError):
        wake.settled_edge(edges, PERIOD, 100, 16)
    assert wake.settled_edge(edges, PERIOD, 100, 15) == edges[10]


def test_settled_edge_that_leaves_the_bound_at_the_end_fails():
    with pytest.raises(MeasurementError):
        wake.settled_edge(edges_from([0] * 30 + [120]), PERIOD, 100, 16)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, np.nan, 2e-9], [1e-9, 9e-9, 9e-9, 17e-9],
                                   [17e-9, 9e-9, 1e-9]])
def test_settled_edge_of_missing_or_garbled_edges_fails(edges):
    with pytest.raises(MeasurementError):
        wake.settled_edge(edges, PERIOD, 100, 1)


def test_stays_low_gives_the_first_low_sample_of_the_last_run():
    times = np.arange(40) * PERIOD
    samples = np.zeros(40)
    samples[[0, 1, 2, 7]] = 1.8
    assert wake.stays_low(times, samples, 0.9, 16) == times[8]
    assert wake.stays_low(times, np.zeros(40), 0.9, 16) == times[0]


def test_stays_low_does_not_take_high_for_low():
    times = np.arange(40) * PERIOD
    samples = np.zeros(40)
    samples[30:] = 1.8
    with pytest.raises(MeasurementError):
        wake.stays_low(times, samples, 0.9, 16)
    with pytest.raises(MeasurementError):
        wake.stays_low(times, 1.8 - np.zeros(40), 0.9, 1)


@pytest.mark.parametrize("times, samples", [([], []), ([0.0, 8e-9], [0.0]), ([0.0, 8e-9], [0.0, np.nan]),
                                            ([8e-9, 0.0], [0.0, 0.0])])
def test_stays_low_of_missing_or_garbled_samples_fails(times, samples):
    with pytest.raises(MeasurementError):
        wake.stays_low(times, samples, 0.9, 1)
