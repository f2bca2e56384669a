"""Gate oxide stress"""

import numpy as np

from sim.measure import MeasurementError, load_table


class Device:
    """A MOS device by the nodes of its gate, source, drain and body."""

    def __init__(self, name, gate, source, drain, body):
        self.name = name
        self.gate = gate
        self.source = source
        self.drain = drain
        self.body = body

    def nodes(self):
        return [self.gate, self.source, self.drain, self.body]


def peak(time, waves, devices, start=0.0):
    """Largest gate-to-channel and gate-to-body voltage after start, with the device of each.

    waves maps node names to arrays on time; the channel side is the larger of the gate's
    voltages to source and to drain.
    """
    time = np.asarray(time, dtype=float)
    inside = time >= start
    if time.ndim != 1 or np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points after {start:g} s")
    channel = (0.0, None)
    body = (0.0, None)
    for device in devices:
        missing = [node for node in device.nodes() if node not in waves]
        if missing:
            raise MeasurementError(f"{device.name}: no wave for {', '.join(missing)}")
        values = {}
        for node in device.nodes():
            wave = np.asarray(waves[node], dtype=float)
            if wave.shape != time.shape or not np.all(np.isfinite(wave)):
                raise MeasurementError(f"{device.name}: wave {node} does not match the time axis")
            values[node] = wave[inside]
        gate = values[device.gate]
        to_channel = max(np.max(np.abs(gate - values[device.source])), np.max(np.abs(gate - values[device.drain])))
        to_body = np.max(np.abs(gate - values[device.body]))
        if to_channel > channel[0]:
            channel = (float(to_channel), device.name)
        if to_body > body[0]:
            body = (float(to_body), device.name)
    if channel[1] is None:
        raise MeasurementError("no device to measure")
    return channel, body


def peak_from_file(path, devices, start=0.0):
    nodes = sorted({node for device in devices for node in device.nodes() if node != "0"})
    columns = load_table(path, ["time"] + [f"v({node})" for node in nodes])
    waves = {node: column for node, column in zip(nodes, columns[1:])}
    waves["0"] = np.zeros_like(columns[0])
    return peak(columns[0], waves, devices, start)
