#!/usr/bin/env python3
"""Edge jitter of the reference buffer, detector, dividers and buffers"""

import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from sim import edge_noise as en
from sim import measure, ngspice
from sim import phase_noise as pn
from sim.bench import Bench
from sim.loop_measure import with_params
from sim.measure import MeasurementError
from sim.phase_noise import device_noise

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# White noise: each device's own noise, 10 times over so that it stands above the solver's
# spread, sampled every window step. n periods give a variance within sqrt(2 / n) (one sigma).
WHITE_GAIN = 10.0
NOISE_SEED = 20261225

# Slow noise: every device of a group carries the square root of its flicker PSD at 1 MHz over
# the window, all scaled so that the largest peaks at 1 uA, each with a random sign in each
# period, so that the mean square shift is the sum of the devices' squares
SLOW_PEAK_A = 1e-6
SLOW_FREQUENCY_HZ = 1e6

# Nodes that hold their level through a slow bias path (the buffers' AC-coupled inputs): each
# takes a 100 nA step in turn, 20 ns apart, and the steady shift and time constant of the buffer's
# 2 GHz edges give its noise current's effect through a single pole
STEP_CURRENT_A = 100e-9
STEP_SPAN_S = 20e-9
BIAS_STEP_START_S = 20e-9
STEP_TAUS_S = np.logspace(-12, -6, 601)
# Slow node, the group its noise belongs to, and the sign of its step in the edge difference
BIAS_NODES = [("xbufout.net1", "output_buffer", 1), ("xbufout.net8", "output_buffer", 1),
              ("xbuffb.net1", "feedback", -1), ("xbuffb.net8", "feedback", -1)]

# A bare period (or as many as the spacing, so that noisy periods keep one phase) before every
# fourth noisy one. ngspice looks a source's time up from its first point, so a run's cost grows
# with the square of its periods: the runs are split, each settling on its own.
NOISY_BETWEEN_BARE = 4
TOLERANCES = ".option reltol=1e-4 trtol=1"

# Frozen-point noise frequencies: the white part is read at the top one
NOISE_SWEEP = "dec 1 1e4 1e8"


def transient(name, stop_s, step_s, saved):
    """Control section of one transient to stop_s that writes name.raw and prints name_end_s."""
    return f"""
.control
set num_threads=1
save {saved}
tran 1p {stop_s:.6g} 0 {step_s:.4g}
write {name}.raw {saved}
let {name}_end_s = time[length(time) - 1]
echo {name}_end_s = $&{name}_end_s
.endc
.end
"""


def half_rail(vectors):
    return float(vectors["v(vdd)"][0]) / 2


@dataclass
class EdgeBlock:
    """A driven deck, its measured instances by group, its edge event and the window before it.

    spacing is the count of periods from one noisy period to the next; the periods between are
    its tails, which its noise may still move.
    """
    name: str
    deck: Path
    groups: dict
    period_s: float
    drive_s: float
    window: tuple
    step_s: float
    signals: tuple
    event_hz: float
    carrier_hz: float
    settle_periods: int
    white_periods: int
    slow_periods: int
    chunks: int
    spacing: int = 1
    slow_nodes: tuple = ()
    parameters: dict = field(default_factory=dict)

    def anchor(self, plain_event):
        """Time in period 0 from which window offsets count."""
        return self.drive_s

    def events(self, vectors, periods, anchor):
        raise NotImplementedError


class PulseBlock(EdgeBlock):
    def events(self, vectors, periods, anchor):
        """Net on-time of the pump's output switches in each period: upb low less dn high."""
        time, level = vectors["time"], half_rail(vectors)
        anchor = self.drive_s if anchor is None else anchor
        window = (self.window[0], self.period_s / 2)
        edges = {}
        for signal in self.signals:
            for rising in (True, False):
                found = measure.crossings(time, vectors[f"v({signal})"], level, rising)
                edges[signal, rising] = en.period_values(found, anchor, self.period_s, periods, window)
        upb, dn = self.signals
        return (edges[upb, True] - edges[upb, False]) - (edges[dn, False] - edges[dn, True])


class RisingBlock(EdgeBlock):
    """A rising edge, found in the plain run after drive_s; the window counts back from it, and each
    event is the edge's time from its place in the plain run."""

    def anchor(self, plain_event):
        return plain_event - self.settle_periods * self.period_s

    def events(self, vectors, periods, anchor):
        time = vectors["time"]
        found = measure.crossings(time, vectors[f"v({self.signals[0]})"], half_rail(vectors), True)
        if anchor is None:
            return en.period_values(found, self.drive_s, self.period_s, periods, (0.0, self.period_s))
        times = en.period_values(found, anchor, self.period_s, periods, (-self.period_s / 2, self.period_s / 2))
        return times - (anchor + np.asarray(periods) * self.period_s)


REFERENCE = PulseBlock(
    name="reference", deck=BENCHES / "edge_reference.sp",
    groups={"reference_buffer": ("xrefa", "xrefb"), "detector": ("xpfd",)},
    period_s=8e-9, drive_s=1.05e-9, window=(-20e-12, 600e-12), step_s=10e-12,
    signals=("upb", "dn"), event_hz=125e6, carrier_hz=125e6, settle_periods=12,
    white_periods=60, slow_periods=30, chunks=8)

OUTPUT = RisingBlock(
    name="output", deck=BENCHES / "edge_chain.sp",
    groups={"divide_by_2": ("xdiv2", "xdiv2bias"), "output_buffer": ("xbufout",)},
    period_s=0.5e-9, drive_s=4e-9, window=(-500e-12, 0.0), step_s=10e-12,
    signals=("clk_out",), event_hz=2e9, carrier_hz=2e9, settle_periods=24,
    white_periods=40, slow_periods=20, chunks=4, spacing=2,
    slow_nodes=("xbufout.net1", "xbufout.net8"))

# The buffer's noise moves the divider's clock edge, so the two are one group at fb
FEEDBACK = RisingBlock(
    name="feedback", deck=BENCHES / "edge_chain.sp",
    groups={"feedback": ("xbuffb", "xdiv16")},
    period_s=8e-9, drive_s=4e-9, window=(-850e-12, 0.0), step_s=10e-12,
    signals=("fb",), event_hz=125e6, carrier_hz=125e6, settle_periods=3,
    white_periods=20, slow_periods=10, chunks=2,
    slow_nodes=("xbuffb.net1", "xbuffb.net8"))

BLOCKS = {block.name: block for block in (REFERENCE, OUTPUT, FEEDBACK)}


class EdgeRun:
    """Injected white and slow noise of one block's devices, at the bench's corner."""

    def __init__(self, bench, block, prefix="edges"):
        self.bench, self.block = bench, block
        self.prefix = f"{prefix}/{block.name}"
        self.folder = bench.folder / self.prefix
        self.circuit = self.read_circuit()
        netlist = Path(bench.netlist) if bench.netlist else None
        if netlist is None:
            self.folder.mkdir(parents=True, exist_ok=True)
            netlist = self.folder / "cells_for_parsing.spice"
            netlist.write_text(ngspice.cell_netlist())
        subckts = en.read_subckts(en.netlist_texts(netlist))
        top = en.logical_lines(self.circuit)
        self.instances = {name: group for group, names in block.groups.items() for name in names}
        self.instance_lines = [line for line in top if line.split()[0] in self.instances]
        if len(self.instance_lines) != len(self.instances):
            raise RuntimeError(f"{block.deck.name} lacks an instance of {sorted(self.instances)}")
        self.devices = en.flatten(self.instance_lines, subckts)
        self.fixed = self.fixed_nodes(top)
        self.nodes = en.noise_nodes(self.devices, self.fixed)
        touching = [device for device in self.devices if any(node in self.nodes for node in device.nodes)
                    and device.nodes[0] != device.nodes[1]]
        self.slow_devices = [device for device in touching if set(device.nodes) & set(block.slow_nodes)]
        self.noisy = [device for device in touching if device not in self.slow_devices]
        self.offsets = np.arange(block.window[0], block.window[1] + block.step_s / 2, block.step_s)
        self.anchor_s = None

    def read_circuit(self):
        text = with_params(self.block.deck.read_text(), self.block.parameters)
        body, found, _ = text.partition("\n* noise\n")
        if not found:
            raise RuntimeError(f"{self.block.deck.name} has no noise marker")
        return body + "\n"

    @staticmethod
    def fixed_nodes(top):
        """Ground and the nodes that the deck's voltage sources hold."""
        fixed = {"0"}
        for line in top:
            words = line.split()
            if words[0].startswith("v") and len(words) > 2 and words[2] == "0":
                fixed.add(words[1])
        return fixed

    def group(self, device):
        return self.instances[device.path.split(".")[0]]

    def held_nodes(self):
        """Every node of the measured instances but ground."""
        nodes = {node for device in self.devices for node in device.nodes}
        nodes |= {node for line in self.instance_lines for node in en.element_nodes(line)[1]}
        return sorted(nodes - {"0"})

    def saved(self, nodes=()):
        return " ".join(sorted({"v(vdd)"} | {f"v({signal})" for signal in self.block.signals}
                               | {f"v({node})" for node in nodes}))

    # Plain run and frozen-point noise

    def plain(self):
        """Node levels over the window, and the time from which the window counts."""
        block = self.block
        stop = block.drive_s + (block.settle_periods + 1) * block.period_s
        saved = self.saved(self.held_nodes())
        text = "\n".join([self.circuit, TOLERANCES, transient("plain", stop, block.period_s / 40, saved)])
        figures, _ = self.bench.run(f"{self.prefix}/plain", text)
        measure.reached(figures, "plain_end_s", stop)
        vectors = pn.read_raw(self.folder / "plain" / "plain.raw")
        event = self.block.events(vectors, [block.settle_periods], None)
        self.anchor_s = block.anchor(float(event[0]))
        return vectors

    def weights(self):
        return {node: index + 1.0 for index, node in enumerate(self.nodes)}

    def noise_deck(self, levels):
        """Every node of the measured instances held at its level at each offset.

        One run a point reads the weighted sum of the currents into the sources that hold the
        noise nodes, weight k + 1 for node k. A device's noise runs between two nodes, so it
        appears in the sum times the difference of their weights, and its own PSD is its share
        over that difference squared.
        """
        held = self.held_nodes()
        weights = self.weights()
        lines = ["* measured instances"] + self.instance_lines
        for index, node in enumerate(held):
            lines.append(f"vhold{index} {node} 0 dc {levels[node][0]:.6f}")
        sensed = [index for index, node in enumerate(held) if node in weights]
        controls = " ".join(f"vhold{index}" for index in sensed)
        gains = " ".join(f"{weights[held[index]]:g}" for index in sensed)
        lines.append(f"hsense sense 0 poly({len(sensed)}) {controls} 0 {gains}")
        lines += ["* input of the noise analysis, apart from the circuit", "vin noise_in 0 dc 0 ac 1",
                  "rin noise_in 0 1k"]
        control = ["", ".control", "set num_threads=1", "option itl1=500"]
        for point in range(self.offsets.size):
            for index, node in enumerate(held):
                control.append(f"alter vhold{index} dc={levels[node][point]:.6f}")
            control += [f"noise v(sense) vin {NOISE_SWEEP} 1", "setplot noise1",
                        f"write point{point:03d}.raw", "destroy all",
                        f"echo edge_noise_point_{point:03d}_done = 1"]
        control += [".endc", ".end", ""]
        return f"{self.block.name} edge noise at frozen points\n" + "\n".join(lines + control)

    def noise(self, vectors):
        """White PSD (A^2/Hz) by device over the window, flicker PSD by device over window and frequency."""
        block = self.block
        times = self.anchor_s + block.settle_periods * block.period_s + self.offsets
        levels = {}
        for node in self.held_nodes():
            key = f"v({node})"
            if key not in vectors:
                raise MeasurementError(f"the plain run saved no {key}")
            levels[node] = np.interp(times, vectors["time"], vectors[key])
        figures, _ = self.bench.run(f"{self.prefix}/noise", self.noise_deck(levels))
        weights = self.weights()
        white, flicker, frequency = {}, {}, None
        for point in range(self.offsets.size):
            if figures.get(f"edge_noise_point_{point:03d}_done") != 1:
                raise MeasurementError(f"the edge noise run did not finish point {point}")
            path = self.folder / "noise" / f"point{point:03d}.raw"
            table = pn.read_raw(path)
            frequency = table["frequency"]
            devices = device_noise(table, frequency.size)
            path.unlink()
            for device in self.noisy + self.slow_devices:
                scale = (weights.get(device.nodes[0], 0.0) - weights.get(device.nodes[1], 0.0)) ** 2
                record = devices.get(device.path)
                if record is None:
                    raise MeasurementError(f"device {device.path} missing from the edge noise run")
                white.setdefault(device.path, np.zeros(self.offsets.size))[point] = \
                    max(record["total"][-1] - record["flicker"][-1], 0.0) / scale
                flicker.setdefault(device.path, np.zeros((self.offsets.size, frequency.size)))[point] = \
                    np.clip(record["flicker"], 0, None) / scale
        return white, flicker, frequency

    # Injected runs

    def plan(self, white, flicker, frequency):
        """Periods of each chunk: (label, {device path: currents over the window}), bare with no currents."""
        block = self.block
        rng = np.random.default_rng(NOISE_SEED)
        slow = int(np.argmin(np.abs(frequency - SLOW_FREQUENCY_HZ)))
        noisy = []
        members = {group: [device.path for device in self.noisy if self.group(device) == group]
                   for group in block.groups}
        for repeat in range(block.white_periods):
            for group, paths in members.items():
                noisy.append((group, {path: WHITE_GAIN * en.white_samples(white[path], block.step_s, rng)
                                      for path in paths}))
        self.slow_scale = {}
        for group, paths in members.items():
            shapes = {path: np.sqrt(flicker[path][:, slow]) for path in paths}
            peak = max(float(shape.max()) for shape in shapes.values())
            if peak == 0:
                continue
            self.slow_scale[group] = SLOW_PEAK_A / peak
            for repeat in range(block.slow_periods):
                signs = rng.choice([-1.0, 1.0], size=len(paths))
                noisy.append((f"slow:{group}", {path: sign * shapes[path] * self.slow_scale[group]
                                                for path, sign in zip(paths, signs)}))
        plans = []
        for index in range(block.chunks):
            periods = [("", {})] * block.settle_periods
            for count, entry in enumerate(noisy[index::block.chunks]):
                if count % NOISY_BETWEEN_BARE == 0:
                    periods += [("", {})] * block.spacing
                periods.append(entry)
                periods += [(f"tail:{entry[0]}", {})] * (block.spacing - 1)
            periods += [("", {})] * (3 * block.spacing)
            plans.append(periods)
        return plans

    def pair(self, device):
        """The nodes of a device's noise source, with every held node as ground, which is the same to the circuit."""
        return tuple(sorted(node if node in self.nodes else "0" for node in device.nodes))

    def injected_deck(self, periods):
        """The circuit with one noise source on each pair of nodes, which carries the sum of its devices' currents."""
        block = self.block
        pairs = sorted({self.pair(device) for device in self.noisy})
        of_path = {device.path: self.pair(device) for device in self.noisy}
        points = {pair: ["0 0"] for pair in pairs}
        for index, (_, currents) in enumerate(periods):
            start = self.anchor_s + index * block.period_s
            summed = {}
            for path, values in currents.items():
                summed[of_path[path]] = summed.get(of_path[path], 0) + values
            for pair, values in summed.items():
                times = start + self.offsets
                row = [f"{times[0] - block.step_s:.6e} 0"]
                row += [f"{time:.6e} {value:.5g}" for time, value in zip(times, values)]
                row.append(f"{times[-1] + block.step_s:.6e} 0")
                points[pair] += row
        lines = [self.circuit, TOLERANCES]
        for index, pair in enumerate(pairs):
            if len(points[pair]) > 1:
                lines.append(f"inoise{index} {pair[0]} {pair[1]} pwl({' '.join(points[pair])})")
        stop = block.drive_s + len(periods) * block.period_s
        saved = self.saved()
        lines.append(transient("injected", stop, block.period_s / 40, saved))
        return "\n".join(lines), stop

    def injected(self, periods, index):
        text, stop = self.injected_deck(periods)
        figures, _ = self.bench.run(f"{self.prefix}/injected{index}", text)
        measure.reached(figures, "injected_end_s", stop)
        vectors = pn.read_raw(self.folder / f"injected{index}" / "injected.raw")
        first = self.block.settle_periods
        events = self.block.events(vectors, range(first, len(periods)), self.anchor_s)
        return events, [label for label, _ in periods[first:]]

    def bias_node_noise(self, white, flicker, frequency, offsets_hz):
        """Noise current PSD (A^2/Hz at offsets_hz) into each slow node, from the devices on it, over the window."""
        result = {}
        for node in self.block.slow_nodes:
            members = [device for device in self.slow_devices if node in device.nodes]
            if not members:
                raise MeasurementError(f"no device carries noise into {node}")
            result[node] = sum(white[device.path].mean() + np.exp(np.interp(
                np.log(offsets_hz), np.log(frequency), np.log(np.maximum(flicker[device.path].mean(0), 1e-300))))
                for device in members)
        return result

    def measure(self, offsets_hz):
        """Per-edge white variance (s^2) and slow timing PSD (s^2/Hz at offsets_hz) by group, and the noise
        current PSD into each slow node."""
        self.bench.progress(f"{self.block.name}: {len(self.noisy)} devices on {len(self.nodes)} nodes, window "
                            f"{self.offsets[0] * 1e12:.0f} to {self.offsets[-1] * 1e12:.0f} ps in "
                            f"{self.block.step_s * 1e12:.0f} ps steps")
        white, flicker, frequency = self.noise(self.plain())
        plans = self.plan(white, flicker, frequency)
        results = self.bench.together(*[lambda periods=periods, index=index: self.injected(periods, index)
                                        for index, periods in enumerate(plans)])
        self.bench.progress(f"{self.block.name}: {sum(len(periods) for periods in plans)} periods in "
                            f"{len(plans)} runs")
        parts = [en.bare_shifts(chunk_events, labels, self.block.spacing) for chunk_events, labels in results]
        shifts = np.concatenate([chunk_shifts for chunk_shifts, _ in parts])
        floor = max(chunk_floor for _, chunk_floor in parts)
        labels = np.array([label for _, chunk_labels in results for label in chunk_labels], dtype=object)
        is_slow = np.array([label.startswith(("slow:", "tail:slow:")) for label in labels])
        variance, counts = en.injected_variance(shifts[~is_slow], labels[~is_slow], WHITE_GAIN, floor)
        self.bench.figure(f"edge_{self.block.name}_floor_fs", floor * 1e15)

        # Slow part at 1 MHz, carried to other offsets by the group's summed flicker shape
        slow_index = int(np.argmin(np.abs(frequency - SLOW_FREQUENCY_HZ)))
        slow = {}
        for group in self.block.groups:
            self.bench.figure(f"edge_{group}_rms_fs", math.sqrt(variance[group]) * 1e15)
            self.bench.figure(f"edge_{group}_periods", counts[group])
            if group not in self.slow_scale:
                slow[group] = np.zeros(len(offsets_hz))
                continue
            chosen = (labels == f"slow:{group}") | (labels == f"tail:slow:{group}")
            spread, _ = en.injected_variance(shifts[chosen], labels[chosen], self.slow_scale[group], floor,
                                             floor_factor=0)
            at_slow = spread[f"slow:{group}"]
            total = sum(flicker[device.path].sum(0) for device in self.noisy if self.group(device) == group)
            shape = np.maximum(total / total[slow_index], 1e-300)
            slow[group] = at_slow * np.exp(np.interp(np.log(offsets_hz), np.log(frequency), np.log(shape)))
            self.bench.figure(f"edge_{group}_slow_1mhz_fs2_per_hz", at_slow * 1e30)
        cpu = sum(seconds for step, seconds in self.bench.run_cpu.items() if step.startswith(f"{self.prefix}/"))
        self.bench.figure(f"edge_{self.block.name}_cpu_s", cpu, 4)
        return variance, slow, self.bias_node_noise(white, flicker, frequency, offsets_hz)


def bias_node_gains(bench, circuit, prefix):
    """Edge shift per current (s/A) and time constant (s) of each slow node of the buffers.

    The two buffers are the same cell on the same input, so the difference of their rising
    edges cancels the chain's own settling; each node takes its step in turn.
    """
    starts = [BIAS_STEP_START_S + index * STEP_SPAN_S for index in range(len(BIAS_NODES))]
    stop = starts[-1] + STEP_SPAN_S
    lines = [circuit, TOLERANCES]
    for index, ((node, _, _), start) in enumerate(zip(BIAS_NODES, starts)):
        lines.append(f"istep{index} 0 {node} pwl(0 0 {start:.6e} 0 {start + 10e-12:.6e} {STEP_CURRENT_A:g})")
    saved = "v(vdd) v(clk_out) v(fbclk)"
    lines.append(transient("step", stop, 12.5e-12, saved))
    figures, _ = bench.run(f"{prefix}/bias_nodes", "\n".join(lines))
    measure.reached(figures, "step_end_s", stop)
    vectors = pn.read_raw(bench.folder / prefix / "bias_nodes" / "step.raw")
    level = half_rail(vectors)
    output = measure.crossings(vectors["time"], vectors["v(clk_out)"], level, True)
    feedback = measure.crossings(vectors["time"], vectors["v(fbclk)"], level, True)
    output = output[output > starts[0] - 10e-9]
    nearest = feedback[np.clip(np.searchsorted(feedback, output), 1, feedback.size - 1) - 1]
    later = feedback[np.clip(np.searchsorted(feedback, output), 0, feedback.size - 1)]
    nearest = np.where(np.abs(later - output) < np.abs(nearest - output), later, nearest)
    difference = output - nearest
    # The divide-by-16 on the feedback buffer makes its edges alternate, so pairs are averaged
    output = (output[:-1] + output[1:]) / 2
    difference = (difference[:-1] + difference[1:]) / 2
    difference = difference - np.mean(difference[output < starts[0]])
    prior = np.zeros(output.size)
    result = {}
    for (node, _, sign), start in zip(BIAS_NODES, starts):
        chosen = (output > start - 5e-9) & (output < start + STEP_SPAN_S)
        amplitude, tau = en.settling_fit(output[chosen], difference[chosen] - prior[chosen], start, STEP_TAUS_S)
        prior = prior + amplitude * (1 - np.exp(-np.clip(output - start, 0, None) / tau))
        result[node] = (sign * amplitude / STEP_CURRENT_A, tau)
        bench.figure(f"edge_{node.replace('.', '_')}_gain_fs_per_na", sign * amplitude / STEP_CURRENT_A * 1e15 * 1e-9)
        bench.figure(f"edge_{node.replace('.', '_')}_tau_ns", tau * 1e9)
    return result


def block_noise(bench, lock_v, vcm_v, amplitude_v, offsets_hz, prefix="edges", names=tuple(BLOCKS)):
    """White variance and slow PSD by group of every block, with the bias block's currents at the
    lock point, and the tank's common mode and single-ended amplitude on the divide-by-two."""
    figures, _ = bench.run(f"{prefix}/bias", with_params((BENCHES / "edge_bias.sp").read_text(),
                                                         {"vc": f"{lock_v:.6g}"}))
    values = [figures.get(name) for name in ("edge_icp_a", "edge_idiv_a", "edge_vmid_v")]
    if any(value is None or not value > 0 for value in values):
        raise MeasurementError(f"no bias currents from the edge bias run ({values})")
    icp, idiv, vmid = values
    bench.progress(f"edge decks: pump bias {icp * 1e6:.1f} uA, divider bias {idiv * 1e6:.1f} uA, vmid {vmid:.3f} V, "
                   f"tank {vcm_v:.3f} V common mode and {amplitude_v:.3f} V a side")
    chain = {"idiv": f"{idiv:.6g}", "vcm": f"{vcm_v:.6g}", "apk": f"{amplitude_v:.6g}"}
    blocks = [replace(REFERENCE, parameters={"icp": f"{icp:.6g}", "vmid": f"{vmid:.6g}", "vc": f"{lock_v:.6g}"}),
              replace(OUTPUT, parameters=chain), replace(FEEDBACK, parameters=chain)]
    blocks = [block for block in blocks if block.name in names]
    runs = [EdgeRun(bench, block, prefix) for block in blocks]
    tasks = [lambda run=run: run.measure(offsets_hz) for run in runs]
    chain = [run for run in runs if run.block.slow_nodes]
    if chain:
        tasks.append(lambda: bias_node_gains(bench, chain[0].circuit, prefix))
    results = bench.together(*tasks)
    gains = results.pop() if chain else {}
    variance, slow = {}, {}
    for run, (block_variance, block_slow, bias_psd) in zip(runs, results):
        variance.update(block_variance)
        slow.update(block_slow)
        for node, psd in bias_psd.items():
            gain, tau = gains[node]
            group = next(group for name, group, _ in BIAS_NODES if name == node)
            spectrum = en.bias_node_timing(gain, tau, psd, offsets_hz)
            slow[group] = slow[group] + spectrum
            bench.figure(f"edge_{node.replace('.', '_')}_1mhz_fs2_per_hz",
                         float(np.interp(np.log(SLOW_FREQUENCY_HZ), np.log(offsets_hz), spectrum)) * 1e30)
    return variance, slow


def main():
    parser = argparse.ArgumentParser(description="edge jitter of the driven blocks at one lock point")
    parser.add_argument("--lock", type=float, default=0.79, help="vctrl at lock (V)")
    parser.add_argument("--vcm", type=float, default=0.533, help="tank common mode (V)")
    parser.add_argument("--amplitude", type=float, default=0.447, help="tank amplitude a side (V)")
    parser.add_argument("--blocks", nargs="+", choices=sorted(BLOCKS), default=sorted(BLOCKS))
    arguments = parser.parse_args()
    bench = Bench("edge_jitter")
    offsets = np.logspace(4, math.log10(30e6), 13)
    variance, slow = block_noise(bench, arguments.lock, arguments.vcm, arguments.amplitude, offsets,
                                 names=arguments.blocks)
    for group in variance:
        block = next(block for block in BLOCKS.values() if group in block.groups)
        ssb = en.event_phase_noise(variance[group], slow[group], block.event_hz, block.carrier_hz)
        for offset, value in zip(offsets, ssb):
            bench.progress(f"{group} {offset:10.4g} Hz {10 * math.log10(value):.1f} dBc/Hz")
    bench.figure("edge_jitter_bench_cpu_s", bench.child_cpu_seconds(), 4)


if __name__ == "__main__":
    main()
