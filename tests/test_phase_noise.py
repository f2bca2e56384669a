"""Phase noise and jitter tests"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.jitter import OSCILLATOR_GROUPS, group_of, sensed_pump, switched_pump
from sim.phase_noise import device_noise, device_path
from sim import phase_noise as pn
from sim.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
KT = 1.380649e-23 * 300.15


def test_white_phase_noise_integrates_to_its_closed_form():
    print("flat L(f) of -120 dBc/Hz from 10 kHz to 30 MHz at 2 GHz")
    offsets = np.logspace(4, math.log10(30e6), 31)
    level = 1e-12
    jitter = pn.integrated_jitter_s(offsets, np.full(offsets.size, level), 2e9, 10e3, 30e6)
    expected = math.sqrt(2 * level * (30e6 - 10e3)) / (2 * math.pi * 2e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_white_frequency_noise_integrates_to_its_closed_form():
    print("L(f) falling as 1/f^2, -100 dBc/Hz at 1 MHz")
    offsets = np.logspace(3, 8, 51)
    ssb = 1e-10 * (1e6 / offsets) ** 2
    jitter = pn.integrated_jitter_s(offsets, ssb, 2e9, 10e3, 30e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 30e6)) / (2 * math.pi * 2e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_jitter_band_outside_the_offsets_fails():
    offsets = np.logspace(5, 7, 11)
    with pytest.raises(MeasurementError):
        pn.integrated_jitter_s(offsets, np.full(offsets.size, 1e-12), 2e9, 10e3, 30e6)
    with pytest.raises(MeasurementError):
        pn.integrated_jitter_s(offsets, np.full(offsets.size - 1, 1e-12), 2e9, 1e5, 1e7)


def test_white_current_noise_gives_the_isf_formula():
    print("ISF cos(x) on outp, white current noise of 1e-22 A^2/Hz, q_max 1 pC")
    points = 12
    phases = 2 * np.pi * np.arange(points) / points
    q_max = 1e-12
    psd = 1e-22
    gamma = np.cos(phases) / q_max
    amplitude = np.full(points, math.sqrt(psd))
    terms = pn.phase_rate_terms(gamma, 0 * gamma, amplitude, 0 * amplitude, 1.0)
    offsets = np.array([1e5, 1e6])
    ssb = pn.oscillator_phase_noise(offsets, [terms, terms], [terms] * pn.HARMONICS)

    # Hajimiri and Lee: L = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2), Gamma_rms^2 = 1/2
    expected = 0.5 * psd / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)
    assert ssb == pytest.approx(expected, rel=1e-9)


def test_dc_term_upconverts_flicker_noise():
    print("ISF 0.2 + cos(x) with flicker on the DC term: L follows 0.2^2 S(f)")
    points = 12
    phases = 2 * np.pi * np.arange(points) / points
    gamma = 0.2 + np.cos(phases)
    flicker = np.full(points, 1e-10)
    white = np.zeros(points)
    low = pn.phase_rate_terms(gamma, 0 * gamma, flicker, 0 * flicker, 1.0)
    high = pn.phase_rate_terms(gamma, 0 * gamma, white, 0 * white, 1.0)
    ssb = pn.oscillator_phase_noise([1e4], [low], [high] * pn.HARMONICS)
    assert ssb[0] == pytest.approx(0.04 * 1e-20 / (2 * np.pi * 1e4) ** 2 / 2, rel=1e-9)


def test_signed_amplitudes_follow_the_correlation():
    print("one source driving outp and outn in opposite directions, then in the same")
    opposite = pn.signed_amplitudes([4.0, 4.0], [1.0, 1.0], [1.0, 1.0])
    assert opposite[0] == pytest.approx([2.0, 2.0]) and opposite[1] == pytest.approx([-1.0, -1.0])
    same = pn.signed_amplitudes([1.0], [4.0], [9.0])
    assert same[0] == pytest.approx([1.0]) and same[1] == pytest.approx([2.0])


def synthetic_kicks(shift_of_phase, period=250e-12, kicks=20, spacing_cycles=8.05, drift=2e-15,
                    fast_cycles=1.5, slow_cycles=30.0, slow_s=-0.02e-12):
    """Crossings of an unkicked and a kicked oscillator with a slowly drifting period."""
    cycles = int(kicks * spacing_cycles) + 40
    index = np.arange(cycles)
    plain = 1e-9 + index * period + 0.5 * drift * index ** 2 / cycles
    kick_times = 3e-9 + np.arange(kicks) * spacing_cycles * period
    after = np.searchsorted(plain, kick_times)
    before = after - 1
    phases = 2 * np.pi * (kick_times - plain[before]) / (plain[after] - plain[before])
    kicked = plain.copy()
    for first, phase in zip(after, phases):
        elapsed = index - first
        later = elapsed >= 0
        step = -shift_of_phase(phase) * period / (2 * np.pi)
        kicked[later] += step + 0.3e-12 * np.exp(-elapsed[later] / fast_cycles)
        kicked[later] += slow_s * (1 - np.exp(-elapsed[later] / slow_cycles))
    return plain, kicked, kick_times, phases


def test_kick_shifts_recover_a_sinusoidal_isf():
    print("20 kicks on an ISF of 0.01 sin(x + 0.4) rad, with amplitude transients and a slow drift")

    def shift(phase):
        return 0.01 * np.sin(phase + 0.4)

    plain, kicked, kick_times, phases = synthetic_kicks(shift)
    found_phases, shifts, residual = pn.kick_shifts(plain, kicked, kick_times, 1.5, 30.0)
    slow = 2 * np.pi * 0.02e-12 / 250e-12
    assert found_phases == pytest.approx(np.mod(phases, 2 * np.pi), abs=1e-6)
    assert shifts == pytest.approx(shift(phases) + slow, abs=2e-4)
    mean, cosines, sines = pn.fourier_fit(found_phases, shifts - slow, harmonics=3)
    assert abs(mean) < 2e-4
    assert math.hypot(cosines[0], sines[0]) == pytest.approx(0.01, rel=0.02)
    assert math.atan2(cosines[0], sines[0]) == pytest.approx(0.4, abs=0.02)
    assert residual < 1e-16


def test_kick_shift_sign_follows_the_crossings():
    print("a kick that moves the crossings later is a negative phase shift")
    plain, kicked, kick_times, _ = synthetic_kicks(lambda phase: -0.01 + 0 * phase, slow_s=0.0)
    _, shifts, _ = pn.kick_shifts(plain, kicked, kick_times, 1.5, 30.0)
    assert np.all(shifts == pytest.approx(-0.01, abs=2e-4))


def test_kicks_outside_the_run_fail():
    plain, kicked, kick_times, _ = synthetic_kicks(lambda phase: 0 * phase)
    with pytest.raises(MeasurementError):
        pn.kick_shifts(plain, kicked, kick_times + 1e-6, 1.5, 30.0)
    with pytest.raises(MeasurementError):
        pn.kick_shifts(plain[:5], kicked[:5], kick_times)


def test_closed_loop_of_a_first_order_loop():
    print("G = 2 pi 1 MHz / s: the oscillator's noise is high-passed at 1 MHz, the reference's low-passed")
    offsets = np.array([1e4, 1e6, 1e8])
    gain = 2 * np.pi * 1e6 / (2j * np.pi * offsets)
    shaped = pn.output_phase_noise(offsets, gain, 32, 2, oscillator_ssb=np.full(3, 1e-10),
                                   reference_ssb=np.full(3, 1e-15))
    high = offsets ** 2 / (offsets ** 2 + 1e12)
    assert shaped["oscillator"] == pytest.approx(1e-10 * high / 4, rel=1e-9)
    assert shaped["reference"] == pytest.approx(1e-15 * 32 ** 2 * (1 - high) / 4, rel=1e-9)


def test_pump_noise_is_referred_through_the_pump_gain():
    print("500 uA pump: 1e-22 A^2/Hz is (1e-11 / (500 uA / 2 pi))^2 rad^2/Hz at the detector")
    offsets = np.array([1e3])
    gain = np.array([1e6 + 0j])
    shaped = pn.output_phase_noise(offsets, gain, 32, 2, pump_current_psd=np.array([1e-22]),
                                   pump_current_a=500e-6)
    referred = 1e-22 / (500e-6 / (2 * np.pi)) ** 2 / 2
    assert shaped["pump"][0] == pytest.approx(referred * 32 ** 2 / 4, rel=1e-5)
    with pytest.raises(MeasurementError):
        pn.output_phase_noise(offsets, gain, 32, 2, pump_current_psd=np.array([1e-22]), pump_current_a=0)


@pytest.fixture
def divider_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is needed for the noise table case")
    shutil.copy(CASES / "noise_divider.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "noise_divider.sp"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "noise_divider.raw"


def test_noise_table_of_a_resistor_divider(divider_raw):
    print("ngspice noise of 1 kOhm and 3 kOhm in parallel, read by device")
    vectors = pn.read_raw(divider_raw)
    devices = device_noise(vectors, vectors["frequency"].size)
    assert sorted(devices) == ["rtop", "xload.rload"]
    total = devices["rtop"]["total"] + devices["xload.rload"]["total"]
    assert total == pytest.approx(np.full(total.size, 4 * KT * 750), rel=1e-3)
    assert devices["rtop"]["total"] / devices["xload.rload"]["total"] == pytest.approx(np.full(total.size, 3.0))


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        pn.read_raw(tmp_path / "absent.raw")


def test_garbled_noise_table_fails(divider_raw, tmp_path):
    data = divider_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-16])
    with pytest.raises(MeasurementError):
        pn.read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(MeasurementError):
        pn.read_raw(text)


def test_devices_that_do_not_add_up_fail(divider_raw):
    vectors = pn.read_raw(divider_raw)
    del vectors["onoise_rtop"]
    with pytest.raises(MeasurementError):
        device_noise(vectors, vectors["frequency"].size)
    vectors = pn.read_raw(divider_raw)
    with pytest.raises(MeasurementError):
        device_noise(vectors, vectors["frequency"].size + 1)


def test_noise_vectors_name_their_device_and_part():
    print("kit transistor and resistor vectors of ngspice's noise plot")
    mos = "onoise.m.xvco.xcore.xmn1.msky130_fd_pr__nfet_01v8"
    assert device_path(mos) == ("xvco.xcore.xmn1", False)
    assert device_path(mos + ".1overf") == ("xvco.xcore.xmn1", True)
    assert device_path(mos + ".id") is None
    assert device_path("onoise_r.xvco.xcore.xrf.x0.rbody_1overf") == ("xvco.xcore.xrf", True)
    assert device_path("onoise_r.xvco.xcore.xrf.x0.rhead_thermal") is None
    assert device_path("onoise_spectrum") is None
    with pytest.raises(MeasurementError):
        device_path("onoise.garbled")


def test_oscillator_groups():
    assert group_of("xvco.xcore.xmn2", OSCILLATOR_GROUPS) == "nmos_pair"
    assert group_of("xvco.xcore.xrf", OSCILLATOR_GROUPS) == "tail"
    assert group_of("xvco.xcore.xmref", OSCILLATOR_GROUPS) == "tail"
    assert group_of("xvco.xcore.xrg1", OSCILLATOR_GROUPS) == "pmos_pair"
    assert group_of("xbias.xmns", OSCILLATOR_GROUPS) == "bias"
    assert group_of("xvco.xcoil.rseries", OSCILLATOR_GROUPS) == "coil"


# Pump noise at lock
def record(total, flicker=0.0):
    return {"total": np.array([total]), "flicker": np.array([flicker])}


def test_switched_pump_weights_each_state_by_its_share():
    print("duty 0.1: between pulses the pump's thermal by 0.9, flicker by 0.81; in the pulse 0.1 and 0.01")
    between = {"xcp.xmsrc": record(2.0, 0.5), "xfilter.xr1": record(3.0), "rin": record(7.0)}
    pulse = {"xcp.xmsrc": record(10.0, 4.0), "xfilter.xr1": record(1.0), "xbias.xrs1": record(1.0, 1.0)}
    groups = switched_pump(between, pulse, 0.1)
    assert groups["pump"][0] == pytest.approx(0.9 * 1.5 + 0.81 * 0.5 + 0.1 * 6.0 + 0.01 * 4.0)
    assert groups["resistor"][0] == pytest.approx(3.0)
    assert groups["pump_bias"][0] == pytest.approx(0.01)
    assert "other" not in groups

    # The two outputs swapped give another pump figure
    swapped = switched_pump(pulse, between, 0.1)
    assert swapped["pump"][0] == pytest.approx(0.9 * 6.0 + 0.81 * 4.0 + 0.1 * 1.5 + 0.01 * 0.5)


@pytest.mark.parametrize("duty", [0.0, 1.0, float("nan"), -0.1])
def test_switched_pump_refuses_a_duty_outside_the_period(duty):
    with pytest.raises(MeasurementError, match="duty"):
        switched_pump({}, {}, duty)


def test_switched_pump_refuses_a_device_in_no_group():
    with pytest.raises(MeasurementError, match="no group"):
        switched_pump({"xstray.r1": record(1.0)}, {}, 0.1)


PUMP = """.subckt cp up upb dn dnb ibias preset vmid en vctrl vdd vss
*.PININFO up:I
XMupdump dump up net3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32
XMdndump dump dnb net4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=6
XMprep vctrl net8 dump vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8
.ends
"""


def test_sensed_pump_brings_out_each_dump_switch(tmp_path):
    (tmp_path / "cp.spice").write_text(PUMP)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{tmp_path / "loop_filter.spice"}"\n.include "{tmp_path / "cp.spice"}"\n')
    text = sensed_pump(netlist)
    assert text.startswith(".subckt cp_sensed up upb dn dnb ibias preset vmid en vctrl vdd vss dump dump_up dump_dn\n")
    assert "\nXMupdump dump_up up net3 " in text and "\nXMdndump dump_dn dnb net4 " in text
    assert "\nXMprep vctrl net8 dump vdd " in text and text.endswith(".ends\n")


def test_sensed_pump_refuses_a_pump_it_cannot_sense(tmp_path):
    (tmp_path / "cp.spice").write_text(PUMP.replace("XMdndump dump", "XMdndump other"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'.include "{tmp_path / "cp.spice"}"\n')
    with pytest.raises(RuntimeError, match="XMdndump"):
        sensed_pump(netlist)
    netlist.write_text(f'.include "{tmp_path / "bias.spice"}"\n')
    with pytest.raises(RuntimeError, match="no single cp.spice"):
        sensed_pump(netlist)


def test_tank_levels_read_common_mode_and_amplitude_a_side():
    print("tank at 0.53 V common mode, 0.447 V a side at 4 GHz, and the swapped sides")
    from benches.jitter import Oscillator

    time = np.linspace(0, 2e-9, 8001)
    wave = 0.447 * np.sin(2 * np.pi * 4e9 * time)
    oscillator = Oscillator(None, 0, 0, 0.0, 4e9)
    for sign in (1, -1):
        plain = {"time": time, "v(outp)": 0.53 + sign * wave, "v(outn)": 0.53 - sign * wave}
        edges = np.arange(1, 8) / 4e9
        common, amplitude = oscillator.tank_levels(plain, edges)
        assert common == pytest.approx(0.53, abs=1e-3)
        assert amplitude == pytest.approx(0.447, rel=1e-3)
