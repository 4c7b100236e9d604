#!/usr/bin/env python3
import os
import sys

# Run as a script, this file puts its own folder first on the module path, and that folder holds easel/array.py,
# which would shadow the standard module. The folder is taken off the path before the imports.
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:] = [entry for entry in sys.path if os.path.abspath(entry or os.curdir) != HERE]

import argparse
import math
import operator
from array import array
from pathlib import Path

# RATINGS
# From the SkyWater SKY130 PDK documentation, page "Device Details", under "Operating Voltages where SPICE models
# are valid". The sections "5.0V/10.5V NMOS FET" and "5.0V/10.5V PMOS FET" allow |VGS| up to 5.5 V, and their
# titles carry the 10.5 V drain rating (the models hold to |VDS| of 11.0 V). The sections "1.8V NMOS FET",
# "1.8V PMOS FET" and their low-VT and high-VT variants allow 1.95 V for VDS, VGS and reverse VBS.
# The layouts draw the thick-oxide devices symmetric, so either diffusion can act as the drain, and Magic writes
# the two in no fixed order. The 5.5 V rating is therefore held in the direction that turns the channel on (gate
# above an NMOS diffusion, below a PMOS one) against both diffusions. The reverse direction, gate to either
# diffusion, is held to the 10.5 V drain rating as |VDS| is, because the page gives no figure for it. Every
# thin-oxide pair is held to 1.95 V in both directions.
THICK_DRAIN_V = 10.5
THICK_GATE_V = 5.5
THIN_V = 1.95

TERMINALS = ("drain", "gate", "source", "bulk")
DRAIN, GATE, SOURCE, BULK = range(4)

# (margin, rating, first terminal, second terminal, sense)
# A sense of 1 takes the peak of V(first) - V(second), -1 that of V(second) - V(first), and 0 the larger.
THIN = [
    ("gate", THIN_V, GATE, DRAIN, 0),
    ("gate", THIN_V, DRAIN, SOURCE, 0),
    ("gate", THIN_V, GATE, SOURCE, 0),
    ("gate", THIN_V, DRAIN, BULK, 0),
    ("gate", THIN_V, GATE, BULK, 0),
    ("gate", THIN_V, SOURCE, BULK, 0),
]
THICK_NMOS = [
    ("drain", THICK_DRAIN_V, DRAIN, SOURCE, 0),
    ("gate", THICK_GATE_V, GATE, DRAIN, 1),
    ("gate", THICK_GATE_V, GATE, SOURCE, 1),
    ("drain", THICK_DRAIN_V, GATE, DRAIN, -1),
    ("drain", THICK_DRAIN_V, GATE, SOURCE, -1),
]
THICK_PMOS = [
    ("drain", THICK_DRAIN_V, DRAIN, SOURCE, 0),
    ("gate", THICK_GATE_V, GATE, DRAIN, -1),
    ("gate", THICK_GATE_V, GATE, SOURCE, -1),
    ("drain", THICK_DRAIN_V, GATE, DRAIN, 1),
    ("drain", THICK_DRAIN_V, GATE, SOURCE, 1),
]
CHECKS = {
    "sky130_fd_pr__nfet_01v8": THIN,
    "sky130_fd_pr__pfet_01v8": THIN,
    "sky130_fd_pr__nfet_01v8_lvt": THIN,
    "sky130_fd_pr__pfet_01v8_lvt": THIN,
    "sky130_fd_pr__pfet_01v8_hvt": THIN,
    "sky130_fd_pr__nfet_g5v0d10v5": THICK_NMOS,
    "sky130_fd_pr__pfet_g5v0d10v5": THICK_PMOS,
}
MARGINS = ("drain", "gate")

GROUND = "0"


class StressError(Exception):
    """An input that cannot be judged."""


class Subcircuit:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.instances = []


class Instance:
    def __init__(self, name, nodes, model, where):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.where = where


class Device:
    def __init__(self, name, model, nets):
        self.name = name
        self.model = model
        self.nets = nets


# NETLIST READING
def cards(path, title):
    """Logical lines in lower case as (line number, text), comments dropped and continuations joined."""
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise StressError(f"{path}: cannot be read ({error.strerror})") from None
    found = []
    lines = text.lower().splitlines()
    start = 1 if title else 0
    for number, line in enumerate(lines[start:], start + 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise StressError(f"{path.name}:{number}: continuation with no line to continue")
            found[-1][1] += " " + stripped[1:]
        else:
            found.append([number, stripped])
    return found


def split(text, where):
    """Words of a card, with quoted and braced values kept whole and 'name = value' closed up."""
    words = []
    word = ""
    quote = ""
    depth = 0
    for position, character in enumerate(text):
        if quote:
            word += character
            if character == quote:
                quote = ""
        elif character in "'\"":
            word += character
            quote = character
        elif character == "{":
            word += character
            depth += 1
        elif character == "}":
            word += character
            depth -= 1
        elif depth:
            word += character
        elif character == ";" or (character == "$" and not word and (position == 0 or text[position - 1].isspace())):
            break
        elif character.isspace():
            if word:
                words.append(word)
                word = ""
        else:
            word += character
    if quote or depth:
        raise StressError(f"{where}: unbalanced quote or brace")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def instance(words, where):
    nodes = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        nodes.append(word)
    if not nodes:
        raise StressError(f"{where}: {words[0]} names no subcircuit or model")
    return Instance(words[0], nodes[:-1], nodes[-1], where)


def read_netlist(path):
    """Subcircuits of an xschem or Magic netlist, and its global nets."""
    subcircuits = {}
    globals_ = set()
    current = None
    for number, text in cards(path, title=False):
        where = f"{path.name}:{number}"
        head = text.split()[0]
        if head == ".end":
            break
        if head == ".subckt":
            if current:
                raise StressError(f"{where}: .subckt inside {current.name}, nested definitions are not read")
            words = split(text, where)
            if len(words) < 2:
                raise StressError(f"{where}: .subckt with no name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            if words[1] in subcircuits:
                raise StressError(f"{where}: {words[1]} is defined twice")
            current = Subcircuit(words[1], ports, where)
        elif head == ".ends":
            if not current:
                raise StressError(f"{where}: .ends with no .subckt")
            subcircuits[current.name] = current
            current = None
        elif head == ".global":
            globals_.update(text.split()[1:])
        elif current and head.startswith("x"):
            current.instances.append(instance(split(text, where), where))
        elif current and head[0] in "rc":
            # Wire resistance and capacitance from extraction carry no rating.
            if len(text.split()) < 4:
                raise StressError(f"{where}: {head} needs two nodes and a value")
        else:
            raise StressError(f"{where}: {head} is not read here")
    if current:
        raise StressError(f"{current.where}: {current.name} has no .ends")
    if not subcircuits:
        raise StressError(f"{path}: no subcircuit")

    for subcircuit in subcircuits.values():
        for placed in subcircuit.instances:
            if placed.model in subcircuits:
                expected = len(subcircuits[placed.model].ports)
            elif placed.model in CHECKS:
                expected = 4
            else:
                raise StressError(f"{placed.where}: {placed.name} places {placed.model}, "
                                  "neither a subcircuit of the netlist nor a kit MOSFET")
            if len(placed.nodes) != expected:
                raise StressError(f"{placed.where}: {placed.name} has {len(placed.nodes)} nodes "
                                  f"where {placed.model} has {expected}")
    return subcircuits, globals_


def read_deck(path, subcircuits):
    """Top-level instances of netlist subcircuits in the deck that was run, and its global nets."""
    found = []
    globals_ = set()
    control = False
    depth = 0
    for number, text in cards(path, title=True):
        where = f"{path.name}:{number}"
        head = text.split()[0]
        if head == ".end":
            break
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth = max(depth - 1, 0)
        elif depth:
            continue
        elif head == ".global":
            globals_.update(text.split()[1:])
        elif head.startswith("x"):
            placed = instance(split(text, where), where)
            if placed.model not in subcircuits:
                continue
            expected = len(subcircuits[placed.model].ports)
            if len(placed.nodes) != expected:
                raise StressError(f"{where}: {placed.name} has {len(placed.nodes)} nodes "
                                  f"where {placed.model} has {expected}")
            found.append(placed)
    if not found:
        names = ", ".join(sorted(subcircuits))
        raise StressError(f"{path.name}: no top-level instance of a netlist subcircuit ({names})")
    return found, globals_


# FLATTENING
def top_net(name):
    return GROUND if name in ("0", "gnd") else name


def flatten(subcircuits, globals_, model, path, nets, devices, stack=()):
    if model in stack:
        raise StressError(f"{model} places itself")
    subcircuit = subcircuits[model]
    ports = dict(zip(subcircuit.ports, nets))

    def local(name):
        if name in ports:
            return ports[name]
        if name in ("0", "gnd"):
            return GROUND
        if name in globals_:
            return name
        return f"{path}.{name}"

    for placed in subcircuit.instances:
        name = f"{path}.{placed.name}"
        placed_nets = [local(node) for node in placed.nodes]
        if placed.model in subcircuits:
            flatten(subcircuits, globals_, placed.model, name, placed_nets, devices, stack + (model,))
        else:
            devices.append(Device(name, placed.model, placed_nets))


# RAW FILES
def read_raw(path, nets):
    """Time and the vectors of the nets asked for, from an ngspice raw file of one transient."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise StressError(f"{path.name}: cannot be read ({error.strerror})") from None

    # HEADER
    header = {}
    variables = []
    form = None
    position = 0
    while form is None:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path.name}: truncated header")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            form = line
        elif line.startswith("Variables:"):
            for _ in range(number(header, "No. Variables", path)):
                end = data.find(b"\n", position)
                if end < 0:
                    raise StressError(f"{path.name}: truncated variable list")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path.name}: garbled variable line")
                variables.append((fields[1].lower(), fields[2].lower()))
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        elif line.strip():
            raise StressError(f"{path.name}: garbled header line")

    count = number(header, "No. Variables", path)
    points = number(header, "No. Points", path)
    if len(variables) != count:
        raise StressError(f"{path.name}: {len(variables)} variables listed, {count} declared")
    if "complex" in header.get("Flags", "").lower():
        raise StressError(f"{path.name}: complex data, not a transient")
    if not variables or variables[0][0] != "time" or points < 1:
        raise StressError(f"{path.name}: not a transient with points")

    # VECTORS
    columns = {}
    for index, (name, kind) in enumerate(variables):
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns.setdefault(name, index)
    missing = sorted(net for net in nets if net not in columns)
    if missing:
        raise StressError(f"{path.name}: no vector for net {missing[0]}"
                          + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))

    if form == "Binary:":
        size = 8 * count * points
        if len(data) - position != size:
            raise StressError(f"{path.name}: {len(data) - position} bytes of data where {size} are declared")
        values = array("d")
        values.frombytes(data[position:])
        if sys.byteorder == "big":
            values.byteswap()
        time = values[0::count]
        vectors = {net: values[columns[net]::count] for net in nets}
    else:
        # Each point is its number followed by one value for each variable.
        words = data[position:].decode("latin-1").split()
        size = points * (count + 1)
        if len(words) != size:
            raise StressError(f"{path.name}: {len(words)} words of data where {size} are declared")
        if words[0::count + 1] != [str(point) for point in range(points)]:
            raise StressError(f"{path.name}: garbled point numbers")
        try:
            time = list(map(float, words[1::count + 1]))
            vectors = {net: list(map(float, words[columns[net] + 1::count + 1])) for net in nets}
        except ValueError:
            raise StressError(f"{path.name}: a value is not a number") from None

    for net, vector in vectors.items():
        if not math.isfinite(sum(vector)):
            raise StressError(f"{path.name}: vector of {net} is not finite")
    return time, vectors


def number(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise StressError(f"{path.name}: no {key}") from None


# STRESS
def difference(vectors, first, second):
    if second == GROUND:
        return vectors[first]
    if first == GROUND:
        return list(map(operator.neg, vectors[second]))
    return list(map(operator.sub, vectors[first], vectors[second]))


def extremes(vectors, first, second):
    """Highest and lowest V(first) - V(second) over the plot."""
    if first == second:
        return 0.0, 0.0
    values = difference(vectors, first, second)
    return max(values), min(values)


def peak(highest, lowest, sense):
    if sense > 0:
        voltage = highest
    elif sense < 0:
        voltage = -lowest
    else:
        voltage = max(highest, -lowest)

    # A direction the pair never takes counts as 0 V, to avoid a margin above the rating.
    return max(voltage, 0.0)


def peak_point(vectors, first, second, sense):
    """Index of the first point at the peak."""
    if first == second:
        return 0
    values = difference(vectors, first, second)
    if sense > 0:
        stress = values
    elif sense < 0:
        stress = list(map(operator.neg, values))
    else:
        stress = list(map(abs, values))
    return stress.index(max(stress))


def judge(devices, raws):
    """The least margin of each kind over every device and raw file."""
    pairs = {}
    for device in devices:
        for margin, rating, first, second, sense in CHECKS[device.model]:
            nets = (device.nets[first], device.nets[second])
            key = tuple(sorted(nets))
            along = sense if nets == key else -sense
            pairs.setdefault(key, []).append((margin, rating, device, first, second, along))
    nets = sorted({net for device in devices for net in device.nets if net != GROUND})

    worst = {}
    for raw in raws:
        time, vectors = read_raw(raw, nets)

        # Only the peak of each pair is taken here. Its time is looked up for a new worst alone, to save a pass.
        found = {}
        for key, checks in pairs.items():
            highest, lowest = extremes(vectors, *key)
            for margin, rating, device, first, second, along in checks:
                voltage = peak(highest, lowest, along)
                left = rating - voltage
                if margin not in found or left < found[margin][0]:
                    found[margin] = (left, voltage, device, first, second, key, along)

        for margin, (left, voltage, device, first, second, key, along) in found.items():
            if margin not in worst or left < worst[margin]["margin"]:
                index = peak_point(vectors, *key, along)
                worst[margin] = {
                    "margin": left, "voltage": voltage, "device": device.name,
                    "pair": f"{TERMINALS[first]} to {TERMINALS[second]}",
                    "raw": raw.name, "time": time[index],
                }
    for margin in MARGINS:
        if margin not in worst:
            raise StressError(f"no device is held to a {margin} rating")
    return worst


# MAIN
def run(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StressError("no run folder, set SIGNOFF_DIR or give --folder")
    folder = Path(folder)
    if arguments.netlist:
        netlist = Path(arguments.netlist)
        if not netlist.is_file():
            raise StressError(f"{netlist}: no such netlist")
    else:
        netlist = folder / "cells.spice"
        if not netlist.is_file():
            raise StressError(f"{folder}: no cells.spice in the run folder, and no netlist was given")
    deck = folder / "run.sp"
    if not deck.is_file():
        raise StressError(f"{deck}: no such deck")
    raws = sorted(folder.glob("*.raw"))
    if not raws:
        raise StressError(f"{folder}: no raw file")

    subcircuits, globals_ = read_netlist(netlist)
    tops, deck_globals = read_deck(deck, subcircuits)
    globals_ |= deck_globals
    devices = []
    for placed in tops:
        flatten(subcircuits, globals_, placed.model, placed.name, [top_net(node) for node in placed.nodes], devices)
    if not devices:
        raise StressError(f"no kit MOSFET under {', '.join(placed.name for placed in tops)}")

    worst = judge(devices, raws)
    if arguments.remove:
        for raw in raws:
            try:
                raw.unlink()
            except OSError as error:
                raise StressError(f"{raw.name}: cannot be deleted ({error.strerror})") from None
    return worst


def main():
    parser = argparse.ArgumentParser(description="Device terminal stress from the raw files of a signoff run.")
    parser.add_argument("netlist", nargs="?",
                        help="netlist holding the block and its cells, by default cells.spice in the run folder")
    parser.add_argument("--folder", help="run folder, in place of SIGNOFF_DIR")
    parser.add_argument("--remove", action="store_true", help="delete the raw files once they have been read")
    arguments = parser.parse_args()
    try:
        worst = run(arguments)
    except StressError as error:
        # signoff reads every 'name = value' line as a figure, so the reason must hold no '='.
        print("stress: " + str(error).replace("=", " "))
        return 1

    for margin in MARGINS:
        found = worst[margin]
        print(f"{margin}_stress_margin_v = {found['margin']:.4f}")
        print(f"{margin} stress: {found['device']} {found['pair']} {found['voltage']:.3f} V "
              f"in {found['raw']} at {found['time'] * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
