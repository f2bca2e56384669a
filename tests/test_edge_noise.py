"""Edge jitter tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from sim import edge_noise as en
from sim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

CELLS = """* two cells
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
XMN y a vss vss sky130_fd_pr__nfet_01v8
+ L=0.15 W=0.5
.ends
.subckt pair in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
XR out tap vss sky130_fd_pr__res_high_po_0p35 L=30
XC tap vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8
C1 mid vss 2f
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    print("two inverters and a resistor inside a pair, its ports on top-level nets")
    devices = en.flatten(["xp a b vdd 0 pair"], en.read_subckts([CELLS]))
    found = {device.path: device.nodes for device in devices}
    assert found == {"xp.x1.xmp": ("xp.mid", "vdd"), "xp.x1.xmn": ("xp.mid", "0"),
                     "xp.x2.xmp": ("b", "vdd"), "xp.x2.xmn": ("b", "0"), "xp.xr": ("b", "xp.tap")}
    assert en.noise_nodes(devices, {"0", "vdd"}) == ["b", "xp.mid", "xp.tap"]


def test_flatten_refuses_a_wrong_port_count_and_a_missing_cell():
    subckts = en.read_subckts([CELLS])
    with pytest.raises(MeasurementError):
        en.flatten(["xp a b vdd pair"], subckts)
    with pytest.raises(MeasurementError):
        en.flatten(["xp a b vdd 0 nokit_pair"], subckts)


def test_period_values_take_the_first_edge_of_each_window():
    print("edges at 1.1, 2.3, 2.4 and 3.2 ns in 1 ns periods from 1 ns")
    times = [3.2e-9, 1.1e-9, 2.3e-9, 2.4e-9]
    values = en.period_values(times, 1e-9, 1e-9, [0, 1, 2], (0.0, 1e-9))
    assert values == pytest.approx([1.1e-9, 2.3e-9, 3.2e-9])
    with pytest.raises(MeasurementError):
        en.period_values(times, 1e-9, 1e-9, [3], (0.0, 1e-9))


def test_white_samples_carry_half_the_psd_times_the_step_as_charge():
    print("1e-22 A^2/Hz over 5 ps steps: charge variance per step 2.5e-34 C^2")
    rng = np.random.default_rng(1)
    samples = en.white_samples(np.full(200000, 1e-22), 5e-12, rng)
    charge = samples * 5e-12
    assert np.var(charge) == pytest.approx(1e-22 * 5e-12 / 2, rel=0.02)
    with pytest.raises(MeasurementError):
        en.white_samples(np.array([1e-22, -1e-22]), 5e-12, rng)


def test_bare_shifts_cancel_a_drift_and_leave_the_bare_periods_out():
    print("events drifting 1 ps a period, period 2 shifted 300 fs, bare periods 0, 1, 3, 4")
    events = 1e-9 + 1e-12 * np.arange(5)
    events[2] += 300e-15
    labels = np.array(["", "", "a", "", ""], dtype=object)
    shifts, floor = en.bare_shifts(events, labels)
    assert shifts[2] == pytest.approx(300e-15, abs=1e-19)
    assert floor == pytest.approx(0, abs=1e-19)
    print("a bare period 100 fs off its neighbours")
    events[3] += 100e-15
    shifts, floor = en.bare_shifts(events, labels)
    assert shifts[3] == pytest.approx(100e-15, abs=1e-19)
    assert shifts[2] == pytest.approx(250e-15, abs=1e-19)
    with pytest.raises(MeasurementError):
        en.bare_shifts(events[:4], labels)
    with pytest.raises(MeasurementError):
        en.bare_shifts(events, np.array(["", "a", "a", "", "a"], dtype=object))


def test_bare_shifts_take_the_baseline_of_their_own_phase():
    print("edges alternating by 250 fs, odd periods shifted 100 fs, stride 2")
    events = 1e-9 + np.where(np.arange(12) % 2, 250e-15, 0.0)
    labels = np.array(["", "", "", "", "a", "tail:a", "", "", "a", "tail:a", "", ""], dtype=object)
    events[5] += 100e-15
    shifts, floor = en.bare_shifts(events, labels, stride=2)
    assert shifts[4] == pytest.approx(0, abs=1e-19)
    assert shifts[5] == pytest.approx(100e-15, abs=1e-19)
    assert floor == pytest.approx(0, abs=1e-19)
    with pytest.raises(MeasurementError):
        en.bare_shifts(events[:7], labels[:7], stride=2)


def test_injected_variance_divides_by_the_gain_squared_in_either_order():
    print("group a shifts 100 fs rms, group b 300 fs, gain 10, in both orders")
    rng = np.random.default_rng(2)
    for names in (["a", "b"], ["b", "a"]):
        labels = np.array(names * 4000, dtype=object)
        spread = {"a": 100e-15, "b": 300e-15}
        shifts = np.array([rng.normal(0, spread[label]) for label in labels])
        variances, counts = en.injected_variance(shifts, labels, 10.0, 10e-15)
        assert math.sqrt(variances["a"]) == pytest.approx(10e-15, rel=0.05)
        assert math.sqrt(variances["b"]) == pytest.approx(30e-15, rel=0.05)
        assert counts == {"a": 4000, "b": 4000}


def test_injected_variance_adds_the_tails_of_each_noisy_period():
    print("noisy periods shift 300 fs and move the next period by 400 fs: 500 fs an edge")
    labels = np.array(["a", "tail:a", ""] * 10, dtype=object)
    shifts = np.array([300e-15, -400e-15, 0.0] * 10)
    variances, counts = en.injected_variance(shifts, labels, 1.0, 1e-15)
    assert math.sqrt(variances["a"]) == pytest.approx(500e-15, rel=1e-9)
    assert counts == {"a": 10}


def test_injected_variance_refuses_a_shift_within_the_floor_and_garbled_shifts():
    print("group shifts of 10 fs against a 10 fs floor")
    labels = np.array(["a", "a", "", ""] * 5, dtype=object)
    shifts = np.array([(-1) ** index * 10e-15 for index in range(20)])
    with pytest.raises(MeasurementError):
        en.injected_variance(shifts, labels, 10.0, 10e-15)
    variances, _ = en.injected_variance(shifts, labels, 2.0, 10e-15, floor_factor=0)
    assert math.sqrt(variances["a"]) == pytest.approx(5e-15, rel=1e-6)
    shifts[3] = np.nan
    with pytest.raises(MeasurementError):
        en.injected_variance(shifts, labels, 10.0, 1e-15)
    with pytest.raises(MeasurementError):
        en.injected_variance(shifts[:5], labels, 10.0, 1e-15)


def test_settling_fit_finds_amplitude_and_time_constant():
    print("-2 ps settling with 11 ns after 16 ns, sampled every 0.5 ns, and its mirror")
    times = 16e-9 + 0.5e-9 * np.arange(-10, 60)
    taus = np.logspace(-10, -7, 301)
    for sign in (1, -1):
        values = np.where(times > 16e-9, sign * -2e-12 * (1 - np.exp(-(times - 16e-9) / 11e-9)), 0.0)
        amplitude, tau = en.settling_fit(times, values, 16e-9, taus)
        assert amplitude == pytest.approx(sign * -2e-12, rel=0.02)
        assert tau == pytest.approx(11e-9, rel=0.03)
    print("a step whole at once, and a ramp that never settles")
    amplitude, tau = en.settling_fit(times, np.where(times > 16e-9, 1e-12, 0.0), 16e-9, taus)
    assert amplitude == pytest.approx(1e-12, rel=1e-3) and tau == taus[0]
    with pytest.raises(MeasurementError):
        en.settling_fit(times, np.clip(times - 16e-9, 0, None) * 1e-4, 16e-9, taus)


def test_bias_node_timing_is_the_gain_squared_down_3_db_at_the_pole():
    print("1e-5 s/A, 11 ns, 1e-24 A^2/Hz")
    corner = 1 / (2 * math.pi * 11e-9)
    values = en.bias_node_timing(1e-5, 11e-9, np.full(2, 1e-24), [1.0, corner])
    assert values[0] == pytest.approx(1e-34, rel=1e-6)
    assert values[1] == pytest.approx(0.5e-34, rel=1e-6)


def test_white_edge_jitter_integrates_back_to_its_rms():
    print("100 fs rms a 125 MHz edge, as phase of a 125 MHz clock over its whole band")
    variance = (100e-15) ** 2
    offsets = np.linspace(1, 62.5e6, 1001)
    ssb = en.event_phase_noise(variance, np.zeros(offsets.size), 125e6, 125e6)
    phase = 2 * np.trapezoid(ssb, offsets)
    assert math.sqrt(phase) / (2 * math.pi * 125e6) == pytest.approx(100e-15, rel=1e-3)
    assert 10 * math.log10(ssb[0]) == pytest.approx(
        10 * math.log10((2 * math.pi * 125e6) ** 2 * variance / 125e6), abs=1e-6)
    with pytest.raises(MeasurementError):
        en.event_phase_noise(variance, 0.0, 0.0, 125e6)


def test_rc_crossing_jitter_matches_kt_over_c(tmp_path):
    print("RC step: 10 kOhm, 10 fF, crossing at 0.5 V, expected sqrt(kT/C)/slope = 129 fs")
    from benches.edge_jitter import EdgeRun, RisingBlock
    from sim.bench import Bench

    block = RisingBlock(name="rc", deck=CASES / "edge_rc.sp", groups={"resistor": ("r1",)},
                        period_s=1e-9, drive_s=1e-9, window=(-600e-12, 0.0), step_s=5e-12,
                        signals=("out",), event_hz=1e9, carrier_hz=1e9, settle_periods=2,
                        white_periods=120, slow_periods=10, chunks=2)
    bench = Bench("edge_rc", environment={"SIGNOFF_DIR": str(tmp_path)})
    variance, slow, _ = EdgeRun(bench, block).measure(np.array([1e4, 1e6]))
    expected = math.sqrt(1.380649e-23 * 300.15 / 10e-15) / 5e9
    print(f"edge jitter {math.sqrt(variance['resistor']) * 1e15:.1f} fs")
    assert math.sqrt(variance["resistor"]) == pytest.approx(expected, rel=0.2)
    assert np.all(slow["resistor"] == 0)
