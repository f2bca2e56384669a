"""Edge jitter of driven blocks"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import netlist_compare
from sim.measure import MeasurementError

# Kit primitives end the flattening; capacitors and diodes carry no noise here
PRIMITIVE = re.compile(r"^sky130_fd_pr__")
NOISY = re.compile(r"^sky130_fd_pr__(nfet|pfet|res)")


@dataclass(frozen=True)
class Device:
    """A noisy leaf device: its instance path and the two nodes its noise current runs between."""
    path: str
    model: str
    nodes: tuple


def logical_lines(text):
    """Netlist lines with continuations joined, comments and blank lines dropped, lower case."""
    return [line.lower() for line in netlist_compare.logical_lines(text)]


def read_subckts(texts):
    """Subcircuits of netlist texts: name -> (ports, element lines)."""
    subckts = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subckts[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                subckts[current][1].append(line)
    return subckts


def element_nodes(line):
    """Name, nodes and subcircuit or value of an element line; parameters after the first '=' are dropped."""
    words = line.split()
    for index, word in enumerate(words):
        if "=" in word:
            words = words[:index]
            break
    if len(words) < 3:
        raise MeasurementError(f"element line without nodes: {line}")
    return words[0], words[1:-1], words[-1]


def flatten(lines, subckts, prefix="", mapping=None):
    """Noisy leaf devices under element lines, with global node names.

    A node inside an instance is named by the instance path and the node (xpfd.net4), as
    ngspice names it. A MOSFET's noise runs between drain and source, a resistor's between its
    two ends.
    """
    mapping = mapping or {}
    devices = []
    for line in lines:
        name, nodes, last = element_nodes(line)

        def node_name(node):
            if node == "0":
                return "0"
            return mapping.get(node, f"{prefix}{node}")

        if name.startswith("x"):
            if PRIMITIVE.match(last):
                if NOISY.match(last):
                    if "res" in last:
                        ends = (node_name(nodes[0]), node_name(nodes[1]))
                    elif len(nodes) == 4:
                        ends = (node_name(nodes[0]), node_name(nodes[2]))
                    else:
                        raise MeasurementError(f"{prefix}{name}: a transistor with {len(nodes)} nodes")
                    devices.append(Device(f"{prefix}{name}", last, ends))
                continue
            if last not in subckts:
                raise MeasurementError(f"{prefix}{name}: no subcircuit {last}")
            ports, body = subckts[last]
            if len(ports) != len(nodes):
                raise MeasurementError(f"{prefix}{name}: {len(nodes)} nodes for the {len(ports)} ports of {last}")
            inner = {port: node_name(node) for port, node in zip(ports, nodes)}
            devices += flatten(body, subckts, f"{prefix}{name}.", inner)
        elif name.startswith("r"):
            devices.append(Device(f"{prefix}{name}", "resistor", (node_name(nodes[0]), node_name(nodes[1]))))
    return devices


def netlist_texts(path, followed=None):
    """Texts of a cell netlist file and of the files it includes."""
    path = Path(path)
    followed = followed if followed is not None else set()
    if path in followed:
        return []
    followed.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    texts = [text]
    for include in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, flags=re.M | re.I):
        texts += netlist_texts(path.parent / include, followed)
    return texts


def noise_nodes(devices, fixed):
    """Nodes where a device's noise enters, leaving out those that sources hold."""
    return sorted({node for device in devices for node in device.nodes if node not in fixed})


# Injected noise

def period_values(times, start_s, period_s, periods, window):
    """The first time in the window [start + k period + window[0], ... + window[1]) of each period k."""
    times = np.sort(np.asarray(times, dtype=float))
    values = np.empty(len(periods))
    for slot, index in enumerate(periods):
        low = start_s + index * period_s + window[0]
        high = start_s + index * period_s + window[1]
        found = times[(times >= low) & (times < high)]
        if found.size == 0:
            raise MeasurementError(f"no edge in period {index} between {low * 1e9:.4f} and {high * 1e9:.4f} ns")
        values[slot] = found[0]
    return values


def white_samples(psd, step_s, rng):
    """Samples of white noise current, one every step_s, whose PSD (A^2/Hz one-sided) is psd at each.

    A sample holds for step_s, so its charge has the variance psd step_s / 2 of the noise's
    charge over that time.
    """
    psd = np.asarray(psd, dtype=float)
    if np.any(psd < 0) or not np.all(np.isfinite(psd)) or step_s <= 0:
        raise MeasurementError("noise must be finite and not negative, and the step positive")
    return rng.standard_normal(psd.shape) * np.sqrt(psd / (2 * step_s))


def labelled(values, labels):
    """Values of periods and their labels as arrays, checked to match and to be finite."""
    values = np.asarray(values, dtype=float)
    labels = np.asarray(labels, dtype=object)
    if values.shape != labels.shape:
        raise MeasurementError(f"{values.size} values for {labels.size} period labels")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a period's value is not finite")
    return values, labels


def bare_shifts(events, labels, stride=1):
    """Shift of each period from the bare periods about it, and the floor.

    Bare periods are those labelled empty. A period's baseline is the line through the nearest
    bare periods before and after it whose index matches its own modulo stride (for a circuit
    whose edges repeat every stride periods), or
    through the two nearest on its one side at either end, leaving a bare period itself out, so
    that a slow drift of the run cancels. The floor is the rms shift of the bare periods, which a noisy
    period's shift also carries.
    """
    events, labels = labelled(events, labels)
    every = np.nonzero(labels == "")[0]
    if stride < 1 or any(np.count_nonzero(every % stride == phase) < 3 for phase in range(stride)):
        raise MeasurementError(f"the run needs at least three bare periods in each of {stride} phases")
    shifts = np.empty(events.size)
    for index in range(events.size):
        bare = every[every % stride == index % stride]
        before, after = bare[bare < index], bare[bare > index]
        if before.size and after.size:
            low, high = before[-1], after[0]
        elif before.size:
            low, high = before[-2], before[-1]
        else:
            low, high = after[0], after[1]
        baseline = events[low] + (events[high] - events[low]) * (index - low) / (high - low)
        shifts[index] = events[index] - baseline
    return shifts, float(np.sqrt(np.mean(shifts[every] ** 2)))


def injected_variance(shifts, labels, amplitude, floor, floor_factor=2.0):
    """Edge time variance (s^2) of each group from the shifts of the periods that carry its noise
    times amplitude, and of the periods after them that it still moves.

    labels name the group of each period, "tail:" and the group for a period after one that
    carries its noise, or are empty for a bare period. An edge takes noise from its own window
    and moves by the noise of earlier ones, so its variance is the sum of squared shifts of a
    noisy period and its tails, over the count of noisy periods. The floor stays in each
    variance, so each is an upper bound. A group's rms must stand floor_factor times above the
    floor; 0 accepts any. Returns the variances and each group's count of noisy periods.
    """
    shifts, labels = labelled(shifts, labels)
    if amplitude <= 0:
        raise MeasurementError("the noise amplitude must be positive")
    variances, counts = {}, {}
    for group in sorted(label for label in set(labels) if label and not label.startswith("tail:")):
        chosen = shifts[labels == group]
        spread = float(np.sqrt((np.sum(chosen ** 2) + np.sum(shifts[labels == f"tail:{group}"] ** 2)) / chosen.size))
        if spread <= floor_factor * floor:
            raise MeasurementError(f"{group}: the rms shift with noise ({spread * 1e15:.3g} fs) is within "
                                   f"{floor_factor:g} times the bare floor ({floor * 1e15:.3g} fs)")
        variances[group] = spread ** 2 / amplitude ** 2
        counts[group] = chosen.size
    if not variances:
        raise MeasurementError("no period carries noise")
    return variances, counts


def settling_fit(times, values, start_s, taus_s):
    """Amplitude and time constant of values rising as A (1 - exp(-(t - start) / tau)) after start_s, the
    least-squares pair over a grid of time constants; values before start_s must read 0. A step
    that is whole by the first point after the start takes the grid's shortest time constant; one
    that has not settled by the last point fails."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 4:
        raise MeasurementError("a settling fit needs equal arrays of four points or more")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a settling value is not finite")
    elapsed = np.clip(times - start_s, 0, None)
    if np.count_nonzero(elapsed > 0) < 3:
        raise MeasurementError("a settling fit needs three points after the start")
    best = None
    for tau in taus_s:
        shape = 1 - np.exp(-elapsed / tau)
        amplitude = float(shape @ values / (shape @ shape))
        residual = float(np.sum((values - amplitude * shape) ** 2))
        if best is None or residual < best[2]:
            best = (amplitude, float(tau), residual)
    if best[1] == taus_s[-1]:
        raise MeasurementError(f"the settling time constant {best[1]:.3g} s lies at the end of the fitted range")
    return best[0], best[1]


def bias_node_timing(gain_s_per_a, tau_s, current_psd, frequencies_hz):
    """Edge time PSD (s^2/Hz) of noise current into a node that holds its level through a time constant:
    the current's PSD through the DC gain and a single pole."""
    frequencies_hz = np.asarray(frequencies_hz, dtype=float)
    return gain_s_per_a ** 2 * np.asarray(current_psd, dtype=float) / (1 + (2 * math.pi * frequencies_hz * tau_s) ** 2)


def event_phase_noise(variance_s2, flicker_s2_per_hz, event_hz, carrier_hz):
    """SSB phase noise (linear) of a clock at carrier_hz whose edges, event_hz of them a second, move by
    independent white jitter of variance_s2 and by a slow part of PSD flicker_s2_per_hz.

    The white part's time PSD is 2 variance / event_hz one-sided, flat up to half the edge rate.
    """
    if event_hz <= 0 or carrier_hz <= 0 or variance_s2 < 0:
        raise MeasurementError("edge rate and carrier must be positive, and the variance not negative")
    timing = 2 * variance_s2 / event_hz + np.asarray(flicker_s2_per_hz, dtype=float)
    return (2 * math.pi * carrier_hz) ** 2 * timing / 2
