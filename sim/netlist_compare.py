"""Netlist comparison of two xschem subcircuits"""

import argparse
import sys


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse(text):
    """Return (name, ports, devices); devices maps name to (nodes, model, parameters)."""
    name = None
    ports = None
    devices = {}
    ended = False
    for line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if name is not None:
                raise NetlistError("more than one .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"unreadable line: {line!r}")
            name, ports = tokens[1], tokens[2:]
            continue
        if word == ".ends":
            ended = True
            continue
        if name is None or ended:
            raise NetlistError(f"line outside the subcircuit: {line!r}")
        if word.startswith("."):
            raise NetlistError(f"unexpected control line: {line!r}")
        positional = [token for token in tokens[1:] if "=" not in token]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if len(positional) < 2:
            raise NetlistError(f"device with too few fields: {line!r}")
        device = tokens[0]
        if device in devices:
            raise NetlistError(f"device {device} appears twice")
        if device[0].upper() in "XM":
            nodes, model = positional[:-1], positional[-1]
        else:
            nodes, model = positional, ""
        devices[device] = (nodes, model, parameters)
    if name is None or not ended:
        raise NetlistError("no complete .subckt")
    return name, ports, devices


def compare(old_text, new_text):
    """Return (differences, renamed nets); the netlists are equal when differences is empty."""
    old_name, old_ports, old_devices = parse(old_text)
    new_name, new_ports, new_devices = parse(new_text)
    differences = []

    # Check the subcircuit line
    if old_name != new_name:
        differences.append(f"subcircuit {old_name} became {new_name}")
    if old_ports != new_ports:
        differences.append(f"ports {' '.join(old_ports)} became {' '.join(new_ports)}")

    # Match devices by name
    for device in sorted(set(old_devices) - set(new_devices)):
        differences.append(f"device {device} is missing")
    for device in sorted(set(new_devices) - set(old_devices)):
        differences.append(f"device {device} is new")

    # Map nets pin by pin, ports to themselves
    forward = {port: port for port in old_ports}
    backward = {port: port for port in new_ports}
    for device in sorted(set(old_devices) & set(new_devices)):
        old_nodes, old_model, old_parameters = old_devices[device]
        new_nodes, new_model, new_parameters = new_devices[device]
        if old_model != new_model:
            differences.append(f"{device}: model {old_model} became {new_model}")
        if old_parameters != new_parameters:
            differences.append(f"{device}: parameters {old_parameters} became {new_parameters}")
        if len(old_nodes) != len(new_nodes):
            differences.append(f"{device}: {len(old_nodes)} pins became {len(new_nodes)}")
            continue
        for pin, (old_net, new_net) in enumerate(zip(old_nodes, new_nodes)):
            if forward.setdefault(old_net, new_net) != new_net:
                differences.append(f"{device} pin {pin}: net {old_net} is {forward[old_net]} elsewhere but {new_net} here")
            if backward.setdefault(new_net, old_net) != old_net:
                differences.append(f"{device} pin {pin}: net {new_net} joins {backward[new_net]} and {old_net}")

    renamed = {old: new for old, new in forward.items() if old != new}
    return differences, renamed


def main():
    parser = argparse.ArgumentParser(description="compare two netlists of one cell, device for device")
    parser.add_argument("old")
    parser.add_argument("new")
    arguments = parser.parse_args()
    try:
        with open(arguments.old) as handle:
            old_text = handle.read()
        with open(arguments.new) as handle:
            new_text = handle.read()
        differences, renamed = compare(old_text, new_text)
    except (OSError, NetlistError) as error:
        print(f"error: {error}")
        return 2
    name, _, devices = parse(new_text)
    for old, new in sorted(renamed.items()):
        print(f"{name}: net {old} is now {new}")
    for difference in differences:
        print(f"{name}: {difference}")
    verdict = "equal" if not differences else "DIFFERENT"
    print(f"{name}: {len(devices)} devices, {len(renamed)} nets renamed, {verdict}")
    return 0 if not differences else 1


if __name__ == "__main__":
    sys.exit(main())
