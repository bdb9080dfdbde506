#!/usr/bin/env python3
# ==============================================================================
# wiring.py  Wiring load imbalance of the comparator outputs
# ==============================================================================

import math
import os
import re
import sys

CELL = "comparator"
NETS = ("outa", "outb")
NETLIST = "cells.spice"

# A trim step moves bank A one code up and bank B one code down. Seen from
# OUT during a decision (precharge off) at tt, one bank of the schematic loads
# OUT by 29.2 fF at code 0 and 219.3 fF at code 255, so the mean step is
# 2 x 190.1/255 = 1.49 fF of OUTA less OUTB. The steps at the ends are about
# 2.0 fF and the major carry's is larger, so the steps figure is in mean steps.
BANK_CODE0_FF = 29.2
BANK_CODE255_FF = 219.3
STEP_FF = 2 * (BANK_CODE255_FF - BANK_CODE0_FF) / 255

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        return None
    number = float(match.group(1))
    return number * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            subcircuits[current] = {"ports": ports, "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            subcircuits[current]["lines"].append(words)
    return subcircuits


# ------------------------------------------------------------------------------
# Plain capacitors, flattened through the project's own subcircuits
# ------------------------------------------------------------------------------

def capacitor(words):
    nodes = words[1:3]
    rest = words[3:]
    if len(nodes) < 2 or not rest:
        raise NetlistError(f"capacitor without a value: {' '.join(words)}")
    farads = value(rest[0])
    if farads is None:
        named = [value(word.split("=", 1)[1]) for word in rest if word.startswith("c=")]
        farads = named[0] if named else None
    if farads is None:
        raise NetlistError(f"capacitor value not understood: {' '.join(words)}")
    return nodes[0], nodes[1], farads


def flatten(subcircuits, name, mapping, prefix, capacitors, nets, depth=0):
    if depth > 50:
        raise NetlistError(f"subcircuit {name} nests too deep")

    def net(node):
        if node == "0":
            return "0"
        return mapping.get(node, prefix + node)

    for words in subcircuits[name]["lines"]:
        kind = words[0][0]
        if kind == "c":
            first, second, farads = capacitor(words)
            capacitors.append((net(first), net(second), farads))
            nets.update((net(first), net(second)))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            child = plain[-1]
            nodes = plain[:-1]
            nets.update(net(node) for node in nodes)
            if child in subcircuits:
                ports = subcircuits[child]["ports"]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{words[0]} gives {len(nodes)} nodes to {child} of {len(ports)} ports")
                inner = {port: net(node) for port, node in zip(ports, nodes)}
                flatten(subcircuits, child, inner, prefix + words[0] + ".", capacitors, nets, depth + 1)
        elif kind in "rlmdqjbev":
            nets.update(net(node) for node in words[1:3])


def imbalance(text, cell=CELL):
    subcircuits = read_subcircuits(text)
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    ports = subcircuits[cell]["ports"]
    capacitors, nets = [], set(ports)
    flatten(subcircuits, cell, {port: port for port in ports}, "", capacitors, nets)
    missing = [name for name in NETS if name not in nets]
    if missing:
        raise NetlistError(f"{cell} has no net {', '.join(missing)}")

    totals = {}
    for name in NETS:
        totals[name] = sum(farads for first, second, farads in capacitors
                           if (first == name) != (second == name))
    return totals


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], NETLIST)
    else:
        print("wiring.py: no netlist given and SIGNOFF_DIR not set", file=sys.stderr)
        return 1

    try:
        with open(path) as handle:
            text = handle.read()
        totals = imbalance(text)
    except OSError as error:
        print(f"wiring.py: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"wiring.py: {path}: {error}", file=sys.stderr)
        return 1

    outa_ff = 1e15 * totals["outa"]
    outb_ff = 1e15 * totals["outb"]
    difference = outa_ff - outb_ff
    if not all(math.isfinite(number) for number in (outa_ff, outb_ff)):
        print(f"wiring.py: {path}: capacitance not finite", file=sys.stderr)
        return 1
    print(f"wiring_outa_ff = {outa_ff:.6g}")
    print(f"wiring_outb_ff = {outb_ff:.6g}")
    print(f"wiring_outa_outb_ff = {difference:.6g}")
    print(f"wiring_outa_outb_steps = {difference / STEP_FF:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
