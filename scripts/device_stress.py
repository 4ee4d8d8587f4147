#!/usr/bin/env python3
# ----------------------------------------------------------------------
# device_stress.py  terminal voltages beyond the pins' supply
# ----------------------------------------------------------------------
"""Largest excess of any two terminals' voltage difference of a device
over the pins' vdd less vss at the same instant, worst over every device
of the named instances (and of the instances inside them) and over the
whole transient.

The run folder holds the deck as the sign-off ran it (run.sp), its cells
(cells.spice) and the node voltages that the bench wrote with wrdata
(stress_wave.txt, one time column and a header of vector names).
"""

import argparse
import os
import sys

WAVE = "stress_wave.txt"
DECKS = ("run.sp", "cells.spice")
TWO_TERMINAL = "rcvl"


class MeasurementError(Exception):
    pass


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise MeasurementError(f"{path}: continuation before any line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def read_netlist(paths):
    """Top-level element lines and subcircuits (ports and element lines)."""
    top, subcircuits = [], {}
    for path in paths:
        current = None
        for line in logical_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: nested .subckt {words[1]}")
                current = words[1]
                subcircuits[current] = {"ports": [w for w in words[2:] if "=" not in w],
                                        "elements": []}
            elif words[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without .subckt")
                current = None
            elif words[0].startswith("."):
                continue
            elif current is None:
                top.append(words)
            else:
                subcircuits[current]["elements"].append(words)
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current} never ends")
    return top, subcircuits


def instance_nodes(words):
    """Nodes and subcircuit name of an X line."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise MeasurementError(f"instance {words[0]} has no nodes")
    return plain[:-1], plain[-1]


def element_nodes(words, subcircuits):
    """Terminal nets of one element, kit devices included."""
    name = words[0]
    if name[0] == "x":
        nodes, model = instance_nodes(words)
        if model in subcircuits:
            raise MeasurementError(f"{name} is an instance of {model}, not a device")
        if not model.startswith("sky130_fd_pr__"):
            raise MeasurementError(f"{name}: unknown device {model}")
        return nodes
    if name[0] == "m":
        if len(words) < 6:
            raise MeasurementError(f"{name}: a MOSFET needs four nodes")
        return words[1:5]
    if name[0] in TWO_TERMINAL:
        if len(words) < 3:
            raise MeasurementError(f"{name}: two nodes expected")
        return words[1:3]
    raise MeasurementError(f"{name}: element type not handled")


def resolve(path, top, subcircuits):
    """Devices of the instance at a dotted path, each with its terminals'
    vector names."""
    elements, mapping, prefix = top, {}, ""
    subcircuit = None
    for part in path.split("."):
        matches = [w for w in elements if w[0] == part]
        if len(matches) != 1:
            raise MeasurementError(f"instance {prefix}{part} not found once")
        nodes, subcircuit = instance_nodes(matches[0])
        if subcircuit not in subcircuits:
            raise MeasurementError(f"subcircuit {subcircuit} of {prefix}{part} is missing")
        ports = subcircuits[subcircuit]["ports"]
        if len(ports) != len(nodes):
            raise MeasurementError(f"{prefix}{part}: {len(nodes)} nodes for {len(ports)} ports")
        outer = [mapping.get(node, prefix + node) for node in nodes]
        prefix = prefix + part + "."
        mapping = dict(zip(ports, outer))
        elements = subcircuits[subcircuit]["elements"]

    devices = {}
    collect(elements, mapping, prefix, subcircuits, devices)
    if not devices:
        raise MeasurementError(f"instance {path} holds no device")
    return devices


def collect(elements, mapping, prefix, subcircuits, devices):
    """Devices of one subcircuit body, and of the instances inside it."""
    for words in elements:
        if words[0][0] == "x":
            nodes, model = instance_nodes(words)
            if model in subcircuits:
                ports = subcircuits[model]["ports"]
                if len(ports) != len(nodes):
                    raise MeasurementError(f"{prefix}{words[0]}: {len(nodes)} nodes "
                                           f"for {len(ports)} ports")
                inner = dict(zip(ports, [mapping.get(node, prefix + node) for node in nodes]))
                collect(subcircuits[model]["elements"], inner, prefix + words[0] + ".",
                        subcircuits, devices)
                continue
        nets = [mapping.get(node, prefix + node) for node in element_nodes(words, subcircuits)]
        devices[prefix + words[0]] = ["0" if net == "0" else net for net in nets]


def vector_name(header):
    name = header.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wave(path):
    """Columns of a wrdata file written with one scale and vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few rows")
    names = [vector_name(word) for word in lines[0]]
    if names[0] != "time":
        raise MeasurementError(f"{path}: first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: a vector is written twice")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values for {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable value")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: time does not rise")
    return columns


def worst_stress(devices, columns, vdd, vss):
    """Each device's largest excess over the pins' supply, with the
    instant and the pair of terminals that gave it."""
    for pin in (vdd, vss):
        if pin not in columns:
            raise MeasurementError(f"pin {pin} was not written")
    supply = [high - low for high, low in zip(columns[vdd], columns[vss])]
    count = len(supply)
    zero = [0.0] * count
    results = {}
    for device, nets in devices.items():
        missing = [net for net in nets if net != "0" and net not in columns]
        if missing:
            raise MeasurementError(f"{device}: node {missing[0]} was not written")
        traces = [zero if net == "0" else columns[net] for net in nets]
        best = None
        for index in range(count):
            levels = [trace[index] for trace in traces]
            high = max(range(len(levels)), key=levels.__getitem__)
            low = min(range(len(levels)), key=levels.__getitem__)
            excess = levels[high] - levels[low] - supply[index]
            if best is None or excess > best[0]:
                best = (excess, index, nets[high], nets[low])
        excess, index, high_net, low_net = best
        results[device] = (excess, columns["time"][index], high_net, low_net)
    return results


def measure(folder, instances, vdd, vss):
    top, subcircuits = read_netlist([os.path.join(folder, name) for name in DECKS])
    devices = {}
    for path in instances:
        devices.update(resolve(path.lower(), top, subcircuits))
    columns = read_wave(os.path.join(folder, WAVE))
    return worst_stress(devices, columns, vdd.lower(), vss.lower())


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("instances", nargs="+")
    parser.add_argument("--vdd", default="vdd")
    parser.add_argument("--vss", default="vss")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(arguments[1:])
    try:
        results = measure(options.folder, options.instances, options.vdd, options.vss)
    except (MeasurementError, OSError) as error:
        print(f"device_stress: {error}", file=sys.stderr)
        return 1

    worst = max(results, key=lambda device: results[device][0])
    excess, moment, high_net, low_net = results[worst]
    print(f"worst device {worst}: {high_net} to {low_net} exceeds the supply by "
          f"{1000 * excess:.1f} mV at {1e9 * moment:.2f} ns, of {len(results)} devices")
    print(f"device_stress_mv = {1000 * excess:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
