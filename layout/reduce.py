#!/usr/bin/env python3
# ==============================================================================
# reduce.py  parallel devices of an extracted netlist merged
# ==============================================================================
"""Merges the parallel devices of Magic's extraction of one cell.

    python3 layout/reduce.py CELL SOURCE TARGET

Magic writes every trim-bank unit and unit switch as a device of its own, so
the extracted comparator holds about 1,200 devices where its schematic holds
about 80, and runs five times slower. Transistors with the same terminals,
model, length and further parameters become one device of summed width, one
finger per original. Capacitor units between the same plates become one
cap_cmim whose area and perimeter are the units' sums, which the kit's model
(CJ times area plus CJSW times perimeter, mismatch over the square root of
area) treats exactly as the sum. Shorted dummies are dropped. Wiring
capacitors and every other line are kept as they are.
"""

import math
import re
import sys
from pathlib import Path


class ReduceError(Exception):
    pass


SUFFIX = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS_SUMMED = ("w", "as", "ad", "ps", "pd")


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]?)", text.lower())
    if not found or found.group(2) not in SUFFIX:
        raise ReduceError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SUFFIX[found.group(2)]


def parameters(words):
    pairs = [word.split("=", 1) for word in words]
    if any(len(pair) != 2 for pair in pairs):
        raise ReduceError(f"cannot read the parameters {' '.join(words)}")
    return dict(pairs)


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def merge_transistors(lines):
    merged = {}
    for words in lines:
        drain, gate, source, body, model = words[1:6]
        values = parameters(words[6:])
        if len({drain, gate, source, body}) == 1:
            continue
        ends = tuple(sorted((drain, source)))
        fixed = tuple(sorted((key, value) for key, value in values.items() if key not in MOS_SUMMED))
        entry = merged.setdefault((model, ends, gate, body, fixed), {key: 0.0 for key in MOS_SUMMED} | {"fingers": 0})
        # Drain and source areas follow the terminal, not the name.
        flipped = drain != ends[0]
        for key in MOS_SUMMED:
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if flipped else key
            entry[target] += number(values[key])
        entry["fingers"] += 1

    text = []
    for (model, (drain, source), gate, body, fixed), entry in merged.items():
        sizes = " ".join(f"{key}={entry[key]:.6g}" for key in MOS_SUMMED)
        others = " ".join(f"{key}={value}" for key, value in fixed if key != "ng")
        text.append(f"{drain} {gate} {source} {body} {model} {sizes} ng={entry['fingers']} {others}".rstrip())
    return text


def merge_capacitors(lines):
    merged = {}
    for words in lines:
        top, bottom, model = words[1:4]
        values = parameters(words[4:])
        if top == bottom:
            continue
        width, length = number(values["w"]), number(values["l"])
        entry = merged.setdefault((top, bottom, model), {"area": 0.0, "perimeter": 0.0})
        entry["area"] += width * length
        entry["perimeter"] += 2 * (width + length)

    text = []
    for (top, bottom, model), entry in merged.items():
        # w + l = P / 2 and w l = A, whose roots are real for any sum of squares
        half = entry["perimeter"] / 2
        width = (half + math.sqrt(max(half * half - 4 * entry["area"], 0.0))) / 2
        text.append(f"{top} {bottom} {model} w={width:.6g} l={entry['area'] / width:.6g}")
    return text


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def reduce(cell, text):
    lines = text.splitlines()
    opening = [n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ")]
    closing = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".ends", cell.lower()]]
    if len(opening) != 1 or len(closing) != 1 or closing[0] < opening[0]:
        raise ReduceError(f"no single .subckt {cell} in the netlist")
    body = lines[opening[0] + 1:closing[0]]
    if any(line.startswith("+") for line in body):
        raise ReduceError("continuation lines are not read")

    transistors, capacitors, kept = [], [], []
    for line in body:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS:
            transistors.append(words)
        elif words and words[0][0] in "Xx" and len(words) > 3 and words[3] == "cap_cmim":
            capacitors.append(words)
        else:
            kept.append(line)
    if not transistors:
        raise ReduceError(f"{cell} holds no transistor")

    devices = merge_transistors(transistors) + merge_capacitors(capacitors)
    named = [f"XR{n} {device}" for n, device in enumerate(devices)]
    header = [f"* {cell}, extracted by Magic, parallel devices merged by layout/reduce.py"]
    before = [line for line in lines[:opening[0] + 1] if not line.startswith(f"* {cell}, extracted by")]
    return "\n".join(header + before + named + kept + lines[closing[0]:]) + "\n"


def main(arguments):
    if len(arguments) != 3:
        raise ReduceError("usage: reduce.py CELL SOURCE TARGET")
    cell, source, target = arguments
    source = Path(source)
    if not source.is_file():
        raise ReduceError(f"{source}: no such file")
    Path(target).write_text(reduce(cell, source.read_text()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReduceError as error:
        print(f"reduce.py: {error}", file=sys.stderr)
        sys.exit(1)
