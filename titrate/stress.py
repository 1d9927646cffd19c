"""Largest voltage on every device of the stress testbench, against the kit's operating limits."""
import argparse
import itertools
import os
import re
import sys

import numpy as np


class StressError(ValueError):
    """A netlist or waveform that cannot give the stress figures."""


MIM = re.compile(r"sky130_fd_pr__cap_mim_m[34]_[12]$")
HV_FET = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5$")
LV_FET = re.compile(r"sky130_fd_pr__(?:special_)?([np])fet_01v8(?:_lvt|_hvt)?$")
RESISTOR = re.compile(r"sky130_fd_pr__res_(?:high|xhigh|generic)_po\w*$")
DIODE = re.compile(r"sky130_fd_pr__(?:diode_\w+|model__parasitic__diode_\w+)$")

# a project model that stands in for a kit diode, see spice/titrate_rail.spice
PROJECT_DIODES = {"pwell_dnw"}

# elements that are no device of the kit: wire loads, sources, bench loads
PASSIVE_PREFIXES = "cvribelgfh"

SUBSTRATE = "0"


def logical_lines(text, title=False):
    """Netlist lines with continuations joined, comments and control blocks removed.

    With title, the first line is a deck's title and is dropped.
    """
    lines = []
    in_control = False
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".control"):
            in_control = True
            continue
        if lower.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|\s\$\s", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise StressError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nodes_and_model(line):
    """Node names and the model or subcircuit name of an X, M or D line."""
    head = line.split("=", 1)[0].split()
    if "=" in line:
        head = head[:-1]
    if len(head) < 3:
        raise StressError(f"cannot read the nodes of: {line}")
    return [word.lower() for word in head[1:-1]], head[-1].lower()


def parse_netlists(deck, libraries=()):
    """Subcircuits and top-level instances of a deck and the netlists it includes.

    Returns (subckts, top) where subckts maps a name to (ports, instances) and each
    instance is (name, nodes, model). Nested definitions are read as global ones.
    """
    subckts = {}
    top = []
    stack = []
    sources = [(deck, True)] + [(text, False) for text in libraries]
    for text, title in sources:
        for line in logical_lines(text, title):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                params = " ".join(words[2:])
                if "=" in params:
                    ports = params.split("=", 1)[0].split()[:-1]
                    ports = [word.lower() for word in ports]
                stack.append((words[1].lower(), ports, []))
                continue
            if keyword == ".ends":
                if not stack:
                    raise StressError(".ends without .subckt")
                name, ports, instances = stack.pop()
                subckts[name] = (ports, instances)
                continue
            if keyword.startswith("."):
                continue
            first = keyword[0]
            target = stack[-1][2] if stack else top
            if first in "xmd":
                nodes, model = _nodes_and_model(line)
                target.append((keyword, nodes, model))
            elif first in PASSIVE_PREFIXES:
                continue
            else:
                raise StressError(f"unknown element: {line}")
    if stack:
        raise StressError(f"subcircuit {stack[-1][0]} has no .ends")
    return subckts, top


def classify(model):
    """The device class of a kit model, or None for a subcircuit to descend into."""
    if MIM.match(model):
        return "mim", None
    match = HV_FET.match(model)
    if match:
        return "hv", match.group(1)
    match = LV_FET.match(model)
    if match:
        return "lv", match.group(1)
    if RESISTOR.match(model):
        return "resistor", None
    if DIODE.match(model) or model in PROJECT_DIODES:
        return "diode", None
    return None, None


def flatten(subckts, top):
    """Every kit device as (class, polarity, flat name, flat nodes, model), named as ngspice does."""
    devices = []

    def walk(instances, prefix, netmap):
        for name, nodes, model in instances:
            flat_nodes = [netmap.get(node, prefix + node) for node in nodes]
            kind, polarity = classify(model)
            if kind is not None:
                devices.append((kind, polarity, prefix + name, flat_nodes, model))
                continue
            if name[0] != "x" or model not in subckts:
                raise StressError(f"{prefix + name}: model {model} is neither a kit device "
                                  f"nor a subcircuit of the netlist")
            ports, children = subckts[model]
            if len(ports) != len(nodes):
                raise StressError(f"{prefix + name}: {len(nodes)} nodes for the "
                                  f"{len(ports)} ports of {model}")
            walk(children, f"{prefix}{name}.", dict(zip(ports, flat_nodes)))

    walk(top, "", {"0": SUBSTRATE, "gnd": SUBSTRATE})
    return devices


def read_raw(path):
    """Names and values of an ngspice binary raw file of a transient analysis."""
    with open(path, "rb") as handle:
        data = handle.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("flags", "").lower():
        raise StressError(f"{path}: complex data, not a transient")
    if len(names) != count or count < 2 or names[0] != "time":
        raise StressError(f"{path}: variable list does not match its count")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data for {points} points "
                          f"of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: non-finite values")
    return names, values


def node_voltages(names, values):
    """Voltage of each saved node by its flat name, ground included."""
    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name.startswith("i(") or name.endswith("#branch"):
            continue
        voltages[name] = values[:, index]
    voltages[SUBSTRATE] = np.zeros(values.shape[0])
    return voltages


def _peak(difference):
    index = int(np.argmax(difference))
    return float(difference[index]), index


def block_of(name):
    """The instance path of the leaf cell that holds a device (xcore.xpump for xcore.xpump.xm1)."""
    return name.rsplit(".", 1)[0] if "." in name else "top"


def device_stress(devices, voltages, time):
    """Worst value of each figure, with the device, terminals and time that set it.

    Returns (worst, counts, by_block), where by_block holds the worst of each figure
    within each leaf cell.
    """
    worst = {}
    by_block = {}

    def offer(figure, value, index, device, terminals):
        entry = (value, device, terminals, float(time[index]))
        if figure not in worst or value > worst[figure][0]:
            worst[figure] = entry
        key = (figure, block_of(device))
        if key not in by_block or value > by_block[key][0]:
            by_block[key] = entry

    counts = {}
    for kind, polarity, name, nodes, model in devices:
        missing = [node for node in nodes if node not in voltages]
        if missing:
            raise StressError(f"{name}: nets {', '.join(missing)} were not saved")
        v = [voltages[node] for node in nodes]
        counts[kind] = counts.get(kind, 0) + 1
        if kind == "mim":
            if len(v) != 2:
                raise StressError(f"{name}: a MIM capacitor needs two nodes")
            offer("mim_max_v", *_peak(np.abs(v[0] - v[1])), name, "c1-c2")
        elif kind in ("hv", "lv"):
            if len(v) != 4:
                raise StressError(f"{name}: a MOSFET needs four nodes")
            drain, gate, source, bulk = v
            if kind == "hv":
                for label, other in (("g-s", source), ("g-d", drain), ("g-b", bulk)):
                    offer("hv_gate_max_v", *_peak(np.abs(gate - other)), name, label)
                offer("hv_vds_max_v", *_peak(np.abs(drain - source)), name, "d-s")
            else:
                labels = "dgsb"
                for (i, a), (j, b) in itertools.combinations(enumerate(v), 2):
                    offer("lv_max_v", *_peak(np.abs(a - b)), name, f"{labels[i]}-{labels[j]}")
            # junctions to the bulk, and a p-channel's n-well to the substrate
            sign = 1.0 if polarity == "n" else -1.0
            offer("junction_forward_max_v", *_peak(sign * (bulk - drain)), name, "bulk-drain")
            offer("junction_forward_max_v", *_peak(sign * (bulk - source)), name, "bulk-source")
            if polarity == "p":
                offer("junction_forward_max_v", *_peak(voltages[SUBSTRATE] - bulk), name,
                      "substrate-well")
        elif kind == "diode":
            if len(v) != 2:
                raise StressError(f"{name}: a diode needs two nodes")
            offer("junction_forward_max_v", *_peak(v[0] - v[1]), name, "a-c")
    for kind in ("mim", "hv", "lv", "diode"):
        if not counts.get(kind):
            raise StressError(f"no {kind} device found in the netlist")
    return worst, counts, by_block


def read_times(path):
    """End of the run and start of steady pumping, as the deck wrote them."""
    with open(path) as handle:
        words = handle.read().split()
    try:
        end, steady = float(words[0]), float(words[1])
    except (IndexError, ValueError):
        raise StressError(f"{path}: needs the end of the run and the start of steady "
                          f"pumping") from None
    if not 0 < steady < end:
        raise StressError(f"{path}: steady pumping from {steady:.4g} s is outside the run")
    return end, steady


def run_figures(run_dir):
    """Stress figures of one run of the stress deck.

    junction_steady_max_v is the junction figure again, over steady pumping only.
    """
    with open(os.path.join(run_dir, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(run_dir, "cells.spice")) as handle:
        cells = handle.read()
    subckts, top = parse_netlists(deck, [cells])
    devices = flatten(subckts, top)
    names, values = read_raw(os.path.join(run_dir, "stress.raw"))
    end, steady = read_times(os.path.join(run_dir, "stress_end.txt"))
    time = values[:, 0]
    if time[-1] < end * (1 - 1e-6):
        raise StressError(f"waveform ends at {time[-1]:.4g} s, before {end:.4g} s")
    voltages = node_voltages(names, values)
    worst, counts, by_block = device_stress(devices, voltages, time)

    # views from the first point of steady pumping, so no waveform is copied
    first = int(np.searchsorted(time, steady))
    tail = {name: wave[first:] for name, wave in voltages.items()}
    steady_worst, _, _ = device_stress(devices, tail, time[first:])
    worst["junction_steady_max_v"] = steady_worst["junction_forward_max_v"]
    return worst, counts, by_block, voltages, time


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="folder with run.sp, cells.spice and stress.raw")
    args = parser.parse_args(argv)
    try:
        worst, counts, by_block, voltages, time = run_figures(args.run_dir)
        tail = time > time[-1] - 1e-6
        vout = float(np.mean(voltages["vout"][tail]))
    except (OSError, ValueError, KeyError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for figure in ("mim_max_v", "hv_gate_max_v", "hv_vds_max_v", "lv_max_v",
                   "junction_forward_max_v", "junction_steady_max_v"):
        value, device, terminals, at = worst[figure]
        print(f"{figure} = {value:.4g}")
        print(f"  set by {device} ({terminals}) at {at * 1e6:.3f} us")
    print(f"vout_end_v = {vout:.4g}")
    print("worst by cell:")
    for (figure, block), (value, device, terminals, at) in sorted(by_block.items()):
        print(f"  {figure:24s} {value:7.3f} {device} ({terminals}) at {at * 1e6:.3f} us")
    print("devices checked: " + ", ".join(f"{counts[k]} {k}" for k in sorted(counts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
