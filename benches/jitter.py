#!/usr/bin/env python3
"""Random jitter estimate"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from model import parameters as parameter_set
from model.analysis import open_loop
from model.loop import band_curve
from sim import edge_noise as en
from sim import measure, ngspice
from sim import phase_noise as pn
from sim.bench import Bench
from sim.loop_measure import pump_at_lock, with_params
from sim.measure import MeasurementError
from sim.phase_noise import device_noise

from benches import edge_jitter

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
REFERENCE_HZ = 125e6
OUTPUT_DIVIDE = 2
JITTER_BAND_HZ = (10e3, 30e6)
REPORT_OFFSET_HZ = 1e6

# The specification sets integrated jitter at the typical process, 1.8 V and 27 C only. The
# estimate costs about 6 CPU-minutes, so a bench runs it at those settings and at no other.
SPECIFIED_SETTINGS = ("tt", 1.8, 27.0)

# Kicks: 20 a node, 8 cycles apart, the first after the amplitude settles. 10 fC and 20 fC give
# per-charge shifts within 6.4 % rms of each other, and the fit residual grows fourfold at 20 fC.
KICKS_PER_NODE = 20
KICK_CHARGE_C = 10e-15
KICK_EDGE_S = 0.5e-12
KICK_FLAT_S = 1.5e-12
KICK_SPACING_CYCLES = 8
KICK_START_S = 10e-9
KICK_TAIL_S = 6e-9
STEPS_PER_CYCLE = 200

# Time constants of the kick response in cycles: the amplitude's return and the coupled gates' bias
FAST_CYCLES = 4.0
SLOW_CYCLES = 30.0

BIAS_POINTS = 12
OFFSET_SWEEP = "dec 4 1e4 1e8"

# AC-coupled gates held at their cycle values in the frozen noise runs
HOLDS = (["xvco.xcore.gp1", "xvco.xcore.gp2", "xamp.gp", "xamp.gn"]
         + [f"xvco.xvar.g{side}{index}" for side in "pn" for index in (1, 2, 3)]
         + [f"xvco.xbank.s{side}{bit}" for side in "ab" for bit in range(5)])

# Noise sources of the oscillator by group, first match wins
OSCILLATOR_GROUPS = [
    ("nmos_pair", r"^xvco\.xcore\.xmn[12]$"),
    ("pmos_pair", r"^xvco\.xcore\.(xmp[12]|xrg[12]|xrb[12]|xmbp|xmbn)$"),
    ("tail", r"^xvco\.xcore\.(xmtb|xmt\d|xms\d|xmref|xmsr|xrf)$"),
    ("varactors", r"^xvco\.xvar\."),
    ("bank", r"^xvco\.xbank\."),
    ("coil", r"^xvco\.xcoil\."),
    ("bias", r"^xbias\."),
    ("load", r"^(xdiv2|xdiv2bias|xamp)\."),
    ("core_other", r"^xvco\.xcore\."),
]
LOOP_GROUPS = [("pump", r"^(xcp|xi(up|upb|dn|dnb))(\.|$)"), ("pump_bias", r"^(xbias|xddiv|xddet)(\.|$)"),
               ("resistor", r"^(xfilter|xsense)\."), ("varactor_channels", r"^xvar\.")]


def coil_inductance():
    text = (ROOT / "spice/coil.spice").read_text()
    match = re.search(r"^lseries\s+\S+\s+\S+\s+([\d.]+)n\s*$", text, re.M)
    if not match:
        raise RuntimeError("spice/coil.spice has no series inductance in nH")
    return float(match.group(1)) * 1e-9


def circuit(path, marker, **values):
    text = with_params(path.read_text(), values)
    body, found, _ = text.partition(f"\n{marker}\n")
    if not found:
        raise RuntimeError(f"{path.name} has no marker {marker!r}")
    return body


def group_of(path, groups):
    for name, pattern in groups:
        if re.search(pattern, path):
            return name
    return "other"


class Oscillator:
    """ISF and frozen-point noise of the oscillator at one band and code, vctrl held."""

    def __init__(self, bench, band, trim, vctrl, frequency_hz, prefix="jitter"):
        self.bench = bench
        self.band, self.trim, self.vctrl = band, trim, vctrl
        self.period = 1 / frequency_hz
        self.prefix = prefix

    def run(self, step, text, netlist=None):
        if netlist is None:
            return self.bench.run(f"{self.prefix}/{step}", text)
        self.bench.progress(f"{self.prefix}/{step} runs with its own cell netlist")
        return self.bench.run(f"{self.prefix}/{step}", text, netlist=netlist)

    def kick_times(self):
        """Kick times, outp and outn in turn.

        Each node's kicks take golden-ratio steps through the cycle, which spread them evenly
        whatever the small error of the period that they are placed with.
        """
        golden = (math.sqrt(5) - 1) / 2
        return [KICK_START_S + (index * KICK_SPACING_CYCLES + (index // 2 * golden) % 1) * self.period
                for index in range(2 * KICKS_PER_NODE)]

    def isf_deck(self, charge=KICK_CHARGE_C):
        current = charge / (KICK_EDGE_S + KICK_FLAT_S)
        times = self.kick_times()
        stop = times[-1] + KICK_TAIL_S
        lines = [circuit(BENCHES / "vco_isf.sp", "* kicks", band=self.band, trim=self.trim, vc=f"{self.vctrl:.6g}")]
        for node, chosen in (("p", times[0::2]), ("n", times[1::2])):
            points = ["0 0"]
            for start in chosen:
                points += [f"{start:.6e} 0", f"{start + KICK_EDGE_S:.6e} {{kick*{current:.6g}}}",
                           f"{start + KICK_EDGE_S + KICK_FLAT_S:.6e} {{kick*{current:.6g}}}",
                           f"{start + 2 * KICK_EDGE_S + KICK_FLAT_S:.6e} 0"]
            lines.append(f"ikick{node} 0 out{node} pwl({' '.join(points)})")
        step = self.period / STEPS_PER_CYCLE
        saved = " ".join(["v(outp)", "v(outn)"] + [f"v({node})" for node in HOLDS])
        lines.append(f"""
.control
set num_threads=1
save {saved}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
write plain.raw {saved}
let plain_end_s = time[length(time) - 1]
echo plain_end_s = $&plain_end_s
destroy all
alterparam kick=1
reset
save v(outp) v(outn)
tran {step:.4g} {stop:.6g} 0 {step:.4g}
write kicked.raw v(outp) v(outn)
let kicked_end_s = time[length(time) - 1]
echo kicked_end_s = $&kicked_end_s
.endc
.end
""")
        return "\n".join(lines), stop

    def isf(self, charge=KICK_CHARGE_C, step="isf"):
        """Phase shift per charge (rad/C) of each node against the cycle phase, as Fourier fits, and the bias cycle."""
        text, stop = self.isf_deck(charge)
        figures, _ = self.run(step, text)
        for name in ("plain_end_s", "kicked_end_s"):
            measure.reached(figures, name, stop)
        folder = self.bench.folder / self.prefix / step
        plain = pn.read_raw(folder / "plain.raw")
        kicked = pn.read_raw(folder / "kicked.raw")
        plain_edges = measure.crossings(plain["time"], plain["v(outp)"] - plain["v(outn)"], 0.0)
        kicked_edges = measure.crossings(kicked["time"], kicked["v(outp)"] - kicked["v(outn)"], 0.0)
        times = np.array(self.kick_times()) + KICK_EDGE_S + KICK_FLAT_S / 2
        phases, shifts, residual = pn.kick_shifts(plain_edges, kicked_edges, times, FAST_CYCLES, SLOW_CYCLES)
        self.bench.figure("isf_fit_residual_fs", residual * 1e15)
        self.frequency_hz = 1 / float(np.median(np.diff(plain_edges[-20:])))
        self.period = 1 / self.frequency_hz
        fits = {}
        for node, chosen in (("p", slice(0, None, 2)), ("n", slice(1, None, 2))):
            fits[node] = pn.fourier_fit(phases[chosen], shifts[chosen] / charge)
        with open(folder / "kicks.txt", "w") as handle:
            handle.write("node phase_rad shift_rad\n")
            for index, (phase, shift) in enumerate(zip(phases, shifts)):
                handle.write(f"{'pn'[index % 2]} {phase:.6f} {shift:.6e}\n")
        self.kicks = (phases, shifts)
        return fits, plain, plain_edges

    def q_max(self, plain, plain_edges):
        """Charge swing of one tank node: its swing times the node's share of the tank capacitance."""
        last = (plain["time"] >= plain_edges[-2]) & (plain["time"] <= plain_edges[-1])
        swing = (plain["v(outp)"][last].max() - plain["v(outp)"][last].min()) / 2
        capacitance = 2 / ((2 * math.pi * self.frequency_hz) ** 2 * coil_inductance())
        return capacitance * swing, swing

    def tank_levels(self, plain, plain_edges):
        """Common mode and single-ended amplitude of the tank over the last whole cycle."""
        last = (plain["time"] >= plain_edges[-2]) & (plain["time"] <= plain_edges[-1])
        common = (plain["v(outp)"][last] + plain["v(outn)"][last]) / 2
        difference = plain["v(outp)"][last] - plain["v(outn)"][last]
        return float(np.mean(common)), float(difference.max() - difference.min()) / 4

    def bias_points(self, plain, plain_edges):
        """Node voltages at evenly spaced phases of the last whole cycle."""
        start, stop = plain_edges[-2], plain_edges[-1]
        phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
        times = start + (stop - start) * phases / (2 * np.pi)
        nodes = ["outp", "outn"] + HOLDS
        levels = {node: np.interp(times, plain["time"], plain[f"v({node})"]) for node in nodes}
        return phases, levels

    def noise_deck(self, levels):
        holds = [circuit(BENCHES / "vco_noise.sp", "* holds", band=self.band, trim=self.trim,
                         vc=f"{self.vctrl:.6g}")]
        holds.append("* AC-coupled gates held at DC through 1 MH, open at every noise frequency")
        for index, node in enumerate(HOLDS):
            holds.append(f"vhold{index} hold{index} 0 dc {levels[node][0]:.6f}")
            holds.append(f"lhold{index} hold{index} {node} 1e6")
        control = ["", ".control", "set num_threads=1", "option itl1=500"]
        harmonics = f"lin {pn.HARMONICS} {self.frequency_hz:.6g} {pn.HARMONICS * self.frequency_hz:.6g}"
        for point in range(BIAS_POINTS):
            control.append(f"alter vfp dc={levels['outp'][point]:.6f}")
            control.append(f"alter vfn dc={levels['outn'][point]:.6f}")
            for index, node in enumerate(HOLDS):
                control.append(f"alter vhold{index} dc={levels[node][point]:.6f}")
            for output, probe in (("p", "v(sp)"), ("n", "v(sn)"), ("s", "v(sp, sn)")):
                for sweep, setting in (("low", OFFSET_SWEEP), ("high", harmonics)):
                    control.append(f"noise {probe} vin {setting} 1")
                    control.append("setplot noise1")
                    control.append(f"write point{point:02d}_{output}_{sweep}.raw")
                    control.append("destroy all")
            control.append(f"echo noise_point_{point:02d}_done = 1")
        control += [".endc", ".end", ""]
        return "\n".join(holds + control)

    def noise(self, levels, step="noise", netlist=None):
        """Device PSDs at every bias point: [point][output][sweep] -> (frequencies, devices)."""
        figures, _ = self.run(step, self.noise_deck(levels), netlist)
        folder = self.bench.folder / self.prefix / step
        table = []
        for point in range(BIAS_POINTS):
            if figures.get(f"noise_point_{point:02d}_done") != 1:
                raise MeasurementError(f"the noise run did not finish bias point {point}")
            entry = {}
            for output in "pns":
                for sweep in ("low", "high"):
                    path = folder / f"point{point:02d}_{output}_{sweep}.raw"
                    vectors = pn.read_raw(path)
                    frequency = vectors["frequency"]
                    entry[output, sweep] = (frequency, device_noise(vectors, frequency.size))
                    path.unlink()
            table.append(entry)
        return table


def oscillator_noise(fits, phases, table, offsets_hz):
    """SSB phase noise (linear) of the free-running oscillator by device, at offsets_hz."""
    gamma_p = pn.fourier_value(fits["p"], phases)
    gamma_n = pn.fourier_value(fits["n"], phases)
    frequencies, _ = table[0]["p", "low"]
    devices = sorted(table[0]["p", "low"][1])
    result = {}
    for device in devices:
        ssb = np.zeros(len(offsets_hz))
        for part in ("flicker", "thermal"):
            def amplitudes(sweep):
                rows = {}
                for output in "pns":
                    values = []
                    for entry in table:
                        record = entry[output, sweep][1].get(device)
                        if record is None:
                            raise MeasurementError(f"device {device} missing from a noise run")
                        psd = record["flicker"] if part == "flicker" else record["total"] - record["flicker"]
                        values.append(np.clip(psd, 0, None))
                    rows[output] = np.array(values)
                return pn.signed_amplitudes(rows["p"], rows["n"], rows["s"])

            low_p, low_n = amplitudes("low")
            high_p, high_n = amplitudes("high")
            low_terms = []
            for index in range(len(frequencies)):
                low_terms.append(pn.phase_rate_terms(gamma_p, gamma_n, low_p[:, index], low_n[:, index], 1.0))
            harmonic_terms = [pn.phase_rate_terms(gamma_p, gamma_n, high_p[:, order], high_n[:, order], 1.0)
                              for order in range(pn.HARMONICS)]
            curve = pn.oscillator_phase_noise(frequencies, low_terms, harmonic_terms)
            ssb += np.exp(np.interp(np.log(offsets_hz), np.log(frequencies), np.log(np.maximum(curve, 1e-300))))
        result[device] = ssb
    return result


def sensed_pump(netlist=None):
    """The pump's subcircuit as cp_sensed, with each dump switch's drain on a port of its own.

    The pump comes from the cell netlist that a bench runs with, or from build/netlist.
    """
    path = ROOT / "build/netlist/cp.spice"
    if netlist is not None:
        includes = re.findall(r'^\.include "([^"]*/cp\.spice)"', Path(netlist).read_text(), flags=re.M)
        if len(includes) != 1:
            raise RuntimeError(f"{netlist} includes no single cp.spice")
        path = Path(includes[0])
    text = path.read_text()
    match = re.search(r"^\.subckt cp ([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S)
    if not match:
        raise RuntimeError(f"{path} holds no subcircuit cp")
    body = match.group(2)
    for device, drain in (("XMupdump", "dump_up"), ("XMdndump", "dump_dn")):
        body, count = re.subn(rf"^({device}) dump ", rf"\g<1> {drain} ", body, flags=re.M)
        if count != 1:
            raise RuntimeError(f"{path}: no single {device} with its drain on dump")
    return f".subckt cp_sensed {match.group(1).strip()} dump dump_up dump_dn\n{body}.ends\n"


def switched_pump(between, pulse, duty):
    """Current PSD (A^2/Hz) into vctrl by group, from the device PSDs of the two outputs of the
    state between pulses: vctrl's own source, and the current that the sources put into the
    dump node, which flows into vctrl during the reset pulse.

    The filter and the varactors' channels run all the time. The pump runs 1 - duty of the
    period between pulses and duty into vctrl: its thermal noise is sampled by its share and
    folds, and its flicker passes as its mean. vctrl is held, so the filter and the varactors
    put nothing into the dump node.
    """
    if not 0 < duty < 1:
        raise MeasurementError(f"pump duty {duty!r} is not between 0 and 1")
    groups = {}
    for devices, share, switched_only in ((between, 1 - duty, False), (pulse, duty, True)):
        for path, record in devices.items():
            if path == "rin":
                continue
            group = group_of(path, LOOP_GROUPS)
            if group == "other":
                raise MeasurementError(f"pump noise device {path} in no group")
            if group in ("resistor", "varactor_channels"):
                if switched_only:
                    continue
                psd = record["total"]
            else:
                psd = share * (record["total"] - record["flicker"]) + share ** 2 * record["flicker"]
            groups[group] = groups.get(group, 0) + psd
    return groups


def loop_noise(bench, values, duty, prefix="jitter"):
    """Current PSD (A^2/Hz) into vctrl by group at lock, and the varactor biases' voltage PSD.

    The run holds vctrl at the lock point with the sources steered to the dump node, where the
    replica loop balances them, as between the detector's reset pulses.
    """
    curve = band_curve(parameter_set.from_dict({k: v for k, v in values.items() if k != "failures"}),
                       values["band"])
    lock = curve.lock_point(values["divide"] * REFERENCE_HZ)
    text = with_params((BENCHES / "pump_noise.sp").read_text(), {"vc": f"{lock:.6g}"})
    circuit, marker, _ = text.partition("\n* sensed pump\n")
    if not marker:
        raise RuntimeError("pump_noise.sp has no sensed pump marker")
    text = circuit + "\n" + sensed_pump(bench.netlist) + f"""
.control
set num_threads=1
op
let hold_current = i(vhold)
echo pump_hold_current_a = $&hold_current
echo pump_trim_gate_v = $&v(xcp.trim_gate)
noise v(isense) vin {OFFSET_SWEEP} 1
setplot noise1
write between.raw
destroy all
noise v(inet) vin {OFFSET_SWEEP} 1
setplot noise1
write pulse.raw
destroy all
noise v(vbmean) vin {OFFSET_SWEEP} 1
setplot noise1
write varactor_bias.raw
let noise_points = length(frequency)
echo pump_noise_points = $&noise_points
.endc
.end
"""
    figures, _ = bench.run(f"{prefix}/pump", text)
    hold, gate = figures.get("pump_hold_current_a"), figures.get("pump_trim_gate_v")
    bench.progress(f"pump noise point: holding source {hold if hold is None else f'{hold * 1e6:.2f} uA'}, "
                   f"trim gate {gate if gate is None else f'{gate:.3f} V'}, lock point {lock:.4f} V")
    pump_at_lock(hold, gate, bench.vdd)
    folder = bench.folder / prefix / "pump"
    tables = {name: pn.read_raw(folder / f"{name}.raw") for name in ("between", "pulse", "varactor_bias")}
    frequency = tables["between"]["frequency"]
    if figures.get("pump_noise_points") != frequency.size:
        raise MeasurementError(f"the pump noise run gave {figures.get('pump_noise_points')} points at its end, "
                               f"and its first table {frequency.size}")
    for name in ("pulse", "varactor_bias"):
        if not np.array_equal(tables[name]["frequency"], frequency):
            raise MeasurementError(f"the {name} noise run has other frequencies")
    groups = switched_pump(device_noise(tables["between"], frequency.size),
                           device_noise(tables["pulse"], frequency.size), duty)
    groups["varactor_bias"] = np.asarray(tables["varactor_bias"]["onoise_spectrum"]) ** 2
    return frequency, groups, lock


def varactor_bias_gain(bench, band, code, vctrl, prefix="jitter", step_v=0.01):
    """Frequency change (Hz/V) with vb1 to vb3 moved together, from counts 10 mV apart."""
    text = with_params((BENCHES / "vco_bias_gain.sp").read_text(),
                       {"band": band, "trim": code, "vc": f"{vctrl:.6g}"})
    figures, _ = bench.run(f"{prefix}/bias_gain", text)
    low, high = figures.get("frequency_0mv_hz"), figures.get("frequency_10mv_hz")
    if low is None or high is None:
        raise MeasurementError("the varactor bias gain run printed no frequencies")
    if low == high:
        raise MeasurementError("the varactor bias step did not move the frequency")
    return (high - low) / step_v


def reset_duty(bench, prefix="jitter"):
    """On-time fraction of up and down in lock, from the detector's reset pulse with its inputs in phase."""
    figures, _ = bench.run(f"{prefix}/pfd_reset", (BENCHES / "cells/pfd_reset.sp").read_text())
    widths = [figures.get(name) for name in ("up_pulse_ps", "dn_pulse_ps")]
    if any(width is None or not 0 < width < 2000 for width in widths):
        raise MeasurementError(f"no reset pulse width from the detector run ({widths})")
    width = max(widths) * 1e-12
    return width * REFERENCE_HZ, width


def specified(process, vdd, temperature, settings=SPECIFIED_SETTINGS):
    """True at the process, supply and temperature where the specification sets jitter."""
    wanted_process, wanted_vdd, wanted_temperature = settings
    return process == wanted_process and math.isclose(vdd, wanted_vdd) and math.isclose(temperature, wanted_temperature)


def estimate(bench, values, trim_band, code):
    """The jitter estimate at the bench's corner; prints its figures and writes phase_noise.txt."""
    started = bench.child_cpu_seconds()
    loop = parameter_set.from_dict({key: value for key, value in values.items() if key != "failures"})
    curve = band_curve(loop, trim_band)
    vctrl = loop.vmid_v
    frequency = float(curve(vctrl))
    bench.progress(f"jitter estimate at band {trim_band} code {code} vctrl {vctrl:.4f} V "
                   "(ISF and .noise, schematic, fed to the model)")
    oscillator = Oscillator(bench, trim_band, code, vctrl, frequency)

    offsets = np.logspace(math.log10(JITTER_BAND_HZ[0]), math.log10(JITTER_BAND_HZ[1]), 61)
    lock_point = curve.lock_point(values["divide"] * REFERENCE_HZ)

    # The oscillator's runs, the pump's and the varactor bias gain run side by side; the edge
    # decks drive the divide-by-two at the tank's common mode and amplitude from the ISF run
    def tank():
        fits, plain, edges = oscillator.isf()
        phases, levels = oscillator.bias_points(plain, edges)
        vcm, amplitude = oscillator.tank_levels(plain, edges)
        table, blocks = bench.together(
            lambda: oscillator.noise(levels),
            lambda: edge_jitter.block_noise(bench, lock_point, vcm, amplitude, offsets))
        return fits, plain, edges, phases, table, blocks

    def pump():
        duty, width = reset_duty(bench)
        return (width,) + loop_noise(bench, values, duty)

    ((fits, plain, edges, phases, table, (edge_variance, edge_slow)), (width, pump_frequency, pump_groups, lock),
     bias_gain) = bench.together(tank, pump, lambda: varactor_bias_gain(bench, trim_band, code, vctrl))

    # Measure the ISF of each tank node
    q_max, swing = oscillator.q_max(plain, edges)
    bench.figure("jitter_frequency_ghz", oscillator.frequency_hz / 1e9, 6)
    bench.figure("jitter_q_max_fc", q_max * 1e15)
    for node in "pn":
        dc, rms = pn.isf_figures(fits[node])
        bench.figure(f"isf_{node}_dc", dc * q_max)
        bench.figure(f"isf_{node}_rms", rms * q_max)

    # Freeze twelve points of the cycle and take each device's noise on the tank
    by_device = oscillator_noise(fits, phases, table, offsets)
    oscillator_groups = {}
    for device, ssb in by_device.items():
        if device != "rin":
            group = group_of(device, OSCILLATOR_GROUPS)
            oscillator_groups[group] = oscillator_groups.get(group, 0) + ssb

    # Take the pump, filter resistor and varactor biases from one run of the bias block
    bench.figure("pump_on_ps", width * 1e12)

    def at_offsets(psd):
        return np.exp(np.interp(np.log(offsets), np.log(pump_frequency), np.log(np.maximum(psd, 1e-300))))

    # The frozen points miss the varactors' capacitance moving with their gate bias, so the
    # mean gate noise is added as frequency noise through the gain of the three biases together
    bench.figure("varactor_bias_gain_mhz_per_v", bias_gain / 1e6)
    oscillator_groups["varactor_bias"] = bias_gain ** 2 * at_offsets(pump_groups["varactor_bias"]) / offsets ** 2 / 2
    vco_ssb = sum(oscillator_groups.values())

    # Shape each source by the open loop at the lock point's gain
    gain = curve.gain(lock)
    open_gain = open_loop(loop, gain, offsets)

    # Edge noise of the driven blocks, as phase noise at each block's own output. The
    # divide-by-16 passes one divide-by-two edge in 16, so that edge's white jitter enters the
    # feedback at the reference rate, and all its edges reach the output. Its slow part moves
    # every edge alike, so it reaches the output high-passed, as the oscillator's does.
    carrier = oscillator.frequency_hz / OUTPUT_DIVIDE

    def edge(group, rate, slow=True):
        return en.event_phase_noise(edge_variance[group], edge_slow[group] if slow else 0 * offsets, rate, rate)

    reference_ssb = edge("reference_buffer", REFERENCE_HZ)
    feedback_ssb = edge("feedback", REFERENCE_HZ) + edge("divide_by_2", REFERENCE_HZ, slow=False)
    shaped = pn.output_phase_noise(offsets, open_gain, loop.divide, OUTPUT_DIVIDE, oscillator_ssb=vco_ssb,
                                   reference_ssb=reference_ssb, feedback_ssb=feedback_ssb,
                                   output_ssb=edge("divide_by_2", carrier))
    detector = pn.output_phase_noise(offsets, open_gain, loop.divide, OUTPUT_DIVIDE,
                                     reference_ssb=edge("detector", REFERENCE_HZ))["reference"]
    sources = {"vco": shaped["oscillator"], "reference": shaped["reference"], "detector": detector,
               "dividers": shaped["feedback"] + shaped["output"], "output_buffer": edge("output_buffer", carrier)}
    high, _ = pn.closed_loop(open_gain)
    vco_parts = {group: ssb * high / OUTPUT_DIVIDE ** 2 for group, ssb in oscillator_groups.items()}
    for group, name in (("pump", "pump"), ("pump_bias", "pump"), ("resistor", "resistor"),
                        ("varactor_channels", "vco")):
        term = pn.output_phase_noise(offsets, open_gain, loop.divide, OUTPUT_DIVIDE,
                                     pump_current_psd=at_offsets(pump_groups[group]),
                                     pump_current_a=loop.pump_current_a)["pump"]
        sources[name] = sources.get(name, 0) + term
        if group == "varactor_channels":
            vco_parts[group] = term
    total = sum(sources.values())

    # Integrate each source from 10 kHz to 30 MHz
    jitter = pn.integrated_jitter_s(offsets, total, carrier, *JITTER_BAND_HZ)
    bench.progress("jitter figures are an estimate: ISF from transient kicks and device noise from .noise "
                   "at frozen points (schematic), shaped by the loop model")
    bench.figure("jitter_ps", jitter * 1e12)
    for name in ("vco", "pump", "resistor", "reference", "detector", "dividers", "output_buffer"):
        bench.figure(f"jitter_{name}_ps", pn.integrated_jitter_s(offsets, sources[name], carrier,
                                                                 *JITTER_BAND_HZ) * 1e12)
    for group, ssb in sorted(vco_parts.items()):
        bench.figure(f"jitter_vco_{group}_ps", pn.integrated_jitter_s(offsets, ssb, carrier, *JITTER_BAND_HZ) * 1e12)
    at_1mhz = float(np.interp(math.log(REPORT_OFFSET_HZ), np.log(offsets), pn.to_dbc(vco_ssb)))
    bench.figure("vco_phase_noise_1mhz_dbc", at_1mhz)
    bench.figure("phase_noise_1mhz_dbc", float(np.interp(math.log(REPORT_OFFSET_HZ), np.log(offsets),
                                                         pn.to_dbc(total))))
    tail_share = float(np.interp(math.log(REPORT_OFFSET_HZ), np.log(offsets),
                                 oscillator_groups.get("tail", 0 * offsets) / vco_ssb))
    bench.figure("vco_tail_share_1mhz_pct", 100 * tail_share)
    write_table(bench.folder / "phase_noise.txt", offsets, sources, vco_parts, total)
    bench.figure("jitter_cpu_s", bench.child_cpu_seconds() - started, 4)
    return jitter


def write_table(path, offsets, sources, vco_parts, total):
    names = list(sources) + [f"vco_{group}" for group in sorted(vco_parts)]
    columns = [sources[name] for name in sources] + [vco_parts[group] for group in sorted(vco_parts)]
    with open(path, "w") as handle:
        handle.write("# SSB phase noise at the 2 GHz output (dBc/Hz), estimate from .noise and the ISF\n")
        handle.write("offset_hz total " + " ".join(names) + "\n")
        for index, offset in enumerate(offsets):
            row = [offset, total[index]] + [column[index] for column in columns]
            handle.write(" ".join([f"{offset:.6g}"] + [f"{10 * math.log10(max(value, 1e-300)):.3f}"
                                                       for value in row[1:]]) + "\n")


def unfiltered_netlist(bench, folder):
    """Cell netlist with the tail mirror's gate filter taken out of the core (XRF shorted, XCF removed)."""
    cells = sorted(path.stem for path in (ROOT / "build/netlist").glob("*.spice"))
    core = (ROOT / "build/netlist/vco_core.spice").read_text()
    core, shorted = re.subn(r"^XRF pbias pdiode .*$", "VRF pbias pdiode 0", core, flags=re.M)
    core, removed = re.subn(r"^XCF pbias vdd .*$\n", "", core, flags=re.M)
    if shorted != 1 or removed != 1:
        raise RuntimeError("vco_core has no single XRF and XCF to take out")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vco_core_unfiltered.spice").write_text(core)
    text = ngspice.cell_netlist([cell for cell in cells if cell != "vco_core"])
    text += f'.include "{folder / "vco_core_unfiltered.spice"}"\n'
    (folder / "cells_unfiltered.spice").write_text(text)
    return folder / "cells_unfiltered.spice"


def tail_comparison(bench, values):
    """Tail's share of the oscillator's phase noise at 1 MHz with and without the mirror gate filter.

    Both use the filtered core's ISF and bias cycle, since the filter does not move the
    large-signal swing; only the frozen noise runs differ.
    """
    loop = parameter_set.from_dict({key: value for key, value in values.items() if key != "failures"})
    band, code = loop.band, loop.trim_code
    oscillator = Oscillator(bench, band, code, loop.vmid_v, float(band_curve(loop, band)(loop.vmid_v)))
    fits, plain, edges = oscillator.isf()
    phases, levels = oscillator.bias_points(plain, edges)
    offsets = np.array([REPORT_OFFSET_HZ / 10, REPORT_OFFSET_HZ, 10 * REPORT_OFFSET_HZ])
    netlist = unfiltered_netlist(bench, bench.folder / "jitter" / "unfiltered_cells")
    for case, table in (("filtered", oscillator.noise(levels)),
                        ("unfiltered", oscillator.noise(levels, step="noise_unfiltered", netlist=netlist))):
        by_device = oscillator_noise(fits, phases, table, offsets)
        tail = sum(ssb for device, ssb in by_device.items() if group_of(device, OSCILLATOR_GROUPS) == "tail")
        total = sum(by_device.values())
        bench.figure(f"vco_phase_noise_1mhz_{case}_dbc", float(pn.to_dbc(total)[1]))
        bench.figure(f"vco_tail_1mhz_{case}_dbc", float(pn.to_dbc(tail)[1]))
        bench.figure(f"vco_tail_share_1mhz_{case}_pct", float(100 * tail[1] / total[1]))


def main():
    parser = argparse.ArgumentParser(description="jitter estimate from a saved parameter set")
    parser.add_argument("--parameters", default=str(parameter_set.CORNERS_FILE),
                        help="corners file or single parameter set (JSON) with band and trim code")
    parser.add_argument("--tail", action="store_true",
                        help="compare the tail's share with and without the mirror gate filter instead")
    arguments = parser.parse_args()
    bench = Bench("jitter")
    data = json.loads(Path(arguments.parameters).read_text())
    values = data["corners"][bench.corner] if "corners" in data else data
    if values.get("trim_code") is None:
        raise SystemExit(f"{arguments.parameters} has no trim code at {bench.corner}")
    bench.progress(f"parameters from {arguments.parameters}")
    if arguments.tail:
        tail_comparison(bench, values)
    else:
        estimate(bench, values, values["band"], values["trim_code"])
    bench.figure("jitter_bench_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
