#!/usr/bin/env python3
# ==============================================================================
# comparator.py  layout of the trimmed StrongARM comparator
# ==============================================================================
"""Writes build/gds/comparator.gds from the kit devices in build/gds/devices.gds.

    python3 layout/comparator.py [DEVICES_GDS] [OUTPUT_GDS]
"""

import math
import sys

import gdstk

DEVICES = sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds"
OUTPUT = sys.argv[2] if len(sys.argv) > 2 else "build/gds/comparator.gds"

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYER = {
    "Activ":     (1, 0),   "GatPoly":   (5, 0),   "Cont":      (6, 0),
    "Metal1":    (8, 0),   "Metal2":    (10, 0),  "pSD":       (14, 0),
    "Via1":      (19, 0),  "Via2":      (29, 0),  "Metal3":    (30, 0),
    "NWell":     (31, 0),  "MIM":       (36, 0),  "Via3":      (49, 0),
    "Metal4":    (50, 0),  "Via4":      (66, 0),  "Metal5":    (67, 0),
    "TopVia1":   (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

#   cut         size   pad below  pad above
VIA = {
    "Via1":    (0.19,  0.30,      0.30),
    "Via2":    (0.19,  0.30,      0.30),
    "Via3":    (0.19,  0.30,      0.30),
    "Via4":    (0.19,  0.30,      0.30),
    "TopVia1": (0.42,  0.62,      1.64),
}
STACK_PAD = 0.40     # inner pads of a stack, above the 0.144 um2 minimum area
WIRE = 0.20          # Metal2 to Metal4 tracks
TRACK = 0.60         # track pitch, room for a via pad beside a wire

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

top = gdstk.Cell("comparator")
devices = {cell.name: cell for cell in gdstk.read_gds(DEVICES).cells}


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """Draws into the top cell, mirrored about x = axis when one is given."""

    def __init__(self, axis=None):
        self.axis = axis

    def x(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((self.x(x0), self.x(x1)))
        y0, y1 = sorted((y0, y1))
        number, datatype = LAYER[layer]
        top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                layer=number, datatype=datatype))

    def box(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hwire(self, layer, y, x0, x1, width=WIRE, end=0.15):
        x0, x1 = sorted((x0, x1))
        y = snap(y)
        self.rect(layer, x0 - end, y - width / 2, x1 + end, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=WIRE, end=0.15):
        y0, y1 = sorted((y0, y1))
        x = snap(x)
        self.rect(layer, x - width / 2, y0 - end, x + width / 2, y1 + end)

    def via(self, x, y, lower, upper):
        """Cuts and pads from metal lower up to metal upper at (x, y)."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            cut = CUTS[level]
            size, below, above = VIA[cut]
            self.box(cut, x, y, size)
            self.box(METALS[level], x, y, below if level == first else max(below, STACK_PAD))
            self.box(METALS[level + 1], x, y, above if level + 1 == last else max(above, STACK_PAD))

    def place(self, name, x, y):
        """Places a device with its cell origin at (x, y) of the unmirrored side."""
        cell = devices[name]
        if self.axis is None:
            top.add(gdstk.Reference(cell, (snap(x), snap(y))))
        else:
            top.add(gdstk.Reference(cell, (snap(self.x(x)), snap(y)),
                                    rotation=math.pi, x_reflection=True))

    def pin(self, net, layer, x, y, width=0.6, height=0.6):
        self.box(layer, x, y, width, height)
        number, _ = LAYER[layer]
        x0, x1 = sorted((self.x(x - width / 2), self.x(x + width / 2)))
        top.add(gdstk.rectangle((snap(x0), snap(y - height / 2)), (snap(x1), snap(y + height / 2)),
                                layer=number, datatype=2))
        top.add(gdstk.Label(net, (snap(self.x(x)), snap(y)), layer=number, texttype=2))


plain = Canvas()


class Line:
    """A straight wire whose extent grows with every via put on it."""

    lines = []

    def __init__(self, canvas, layer, at, vertical=False, width=WIRE):
        self.canvas, self.layer, self.at = canvas, layer, at
        self.vertical, self.width = vertical, width
        self.reach = []
        Line.lines.append(self)

    def touch(self, position):
        self.reach.append(position)

    def draw(self):
        if not self.reach:
            return
        low, high = min(self.reach), max(self.reach)
        end = max(0.15, self.width / 2)
        if self.vertical:
            self.canvas.vwire(self.layer, self.at, low, high, self.width, end)
        else:
            self.canvas.hwire(self.layer, self.at, low, high, self.width, end)


def device_terminals(name):
    """Source and drain contact columns, gate fingers and heights of a device."""
    cell = devices[name]
    columns, fingers, metal_top, poly_bottom = set(), [], 0.0, 0.0
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if (polygon.layer, polygon.datatype) == LAYER["Metal1"]:
            columns.add(round((x0 + x1) / 2, 3))
            metal_top = max(metal_top, y1)
        elif (polygon.layer, polygon.datatype) == LAYER["GatPoly"]:
            fingers.append((round(x0, 3), round(x1, 3)))
            poly_bottom = min(poly_bottom, y0)
    return sorted(columns), sorted(set(fingers)), metal_top, poly_bottom


def mos(canvas, name, x, y, terminals, gate):
    """Places a MOS with its source and drain contacts taken up and its gate down.

    terminals holds one Line (Metal2, above) per contact column; gate is the
    Metal2 Line below that the joined fingers reach."""
    x, y = snap(x), snap(y)
    columns, fingers, metal_top, poly_bottom = device_terminals(name)
    canvas.place(name, x, y)
    for column, line in zip(columns, terminals):
        cx = snap(x + column)
        canvas.rect("Metal1", cx - 0.105, y + metal_top - 0.1, cx + 0.105, line.at + 0.145)
        canvas.box("Via1", cx, line.at, 0.19)
        line.touch(cx)

    # fingers joined below the active area, one contact at the middle
    left, right = fingers[0][0], fingers[-1][1]
    middle = snap(x + (columns[0] + columns[-1]) / 2)
    canvas.rect("GatPoly", x + left, y - 0.55, x + right, y + poly_bottom + 0.01)
    canvas.rect("GatPoly", middle - 0.15, y - 0.55, middle + 0.15, y - 0.25)
    canvas.box("Cont", middle, y - 0.40, 0.16)
    canvas.rect("Metal1", middle - 0.105, gate.at - 0.145, middle + 0.105, y - 0.27)
    canvas.box("Via1", middle, gate.at, 0.19)
    gate.touch(middle)


def active_width(name):
    return max(polygon.bounding_box()[1][0] for polygon in devices[name].polygons
               if (polygon.layer, polygon.datatype) == LAYER["Activ"])


def tap(canvas, x0, y0, x1, y1, well=False):
    """Substrate (VSS) or n-well (VDD) tie: active, contacts every 0.36 um, Metal1."""
    canvas.rect("Activ", x0, y0, x1, y1)
    if well:
        canvas.rect("NWell", x0 - 0.31, y0 - 0.31, x1 + 0.31, y1 + 0.31)
    else:
        canvas.rect("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    canvas.rect("Metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    count = max(1, int((x1 - x0 - 0.30) / 0.36) + 1)
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for index in range(count):
        canvas.box("Cont", start + index * 0.36, (y0 + y1) / 2, 0.16)


# ------------------------------------------------------------------------------
# Trim capacitor array
# ------------------------------------------------------------------------------
# 16 rows of 32 units hold both banks, and every unit has its own switch drawn
# under it, so each bottom plate node carries its share of wiring and the open
# residual scales with the weight. Bits 7 and 6 fill whole rows whose mean is
# the centre row; bit 5 and the small bits fill the four middle rows, bank A on
# the left half and bank B on the right, where the two small-bit rows repeat
# each other and their plates of one bit are joined straight across. The top
# edge row is bank A's and the bottom one bank B's, because a bank on both
# edges would couple 16 fF more to the dummy rows than the other. Dummy units
# ring the array with shorted plates, which LVS drops, except the ends of the
# rows in JOINED.

UNIT = 1.145         # smallest square cap_cmim above MIM.f (1.30 um2)
PITCH_X = 2.60       # Metal5 plates of different bits 0.255 apart
PITCH_Y = 3.30       # TopMetal1 rows 1.66 apart
CENTRE_GAP = 0.70    # TopMetal1 of the two banks' half rows 1.66 apart
ARRAY_X = 50.0
ARRAY_Y = 40.0


def full(bank, bit):
    return [(bank, bit, 0, 31)]


def small(single_a, single_b):
    return [("A", single_a, 0, 0), ("A", "1", 1, 1), ("A", "2", 2, 3), ("A", "3", 4, 7),
            ("A", "4", 8, 15), ("B", "4", 16, 23), ("B", "3", 24, 27), ("B", "2", 28, 29),
            ("B", "1", 30, 30), ("B", single_b, 31, 31)]


FIFTH = [("A", "5", 0, 15), ("B", "5", 16, 31)]

#   row 0 at the top: bank, bit, first and last column of each plate
ROWS = [
    full("A", "7"), full("B", "7"), full("B", "6"), full("A", "6"),
    full("B", "7"), full("A", "7"), FIFTH, small("0", "0"),
    small("D", "C"), FIFTH, full("B", "7"), full("A", "7"),
    full("A", "6"), full("B", "6"), full("A", "7"), full("B", "7"),
]
SMALL_ROWS = (7, 8)                    # the lower one's switches turned 180 degrees

# The rows of bits 7 and 6 take their dummy end units (columns -1 and 32)
# into their own bit, drawn wider than a unit: 8 ends of 3.4 fF for bit 7 and
# 3 of 3.7 fF for bit 6 in each bank. Plates of one bank that float together
# load its node less than a plate that floats alone, so with a binary array
# the extracted major carries went about 3 mV the wrong way. The end widths
# set the carries.
JOINED = {0: (-1, 32), 1: (-1, 32), 2: (-1, 32), 3: (-1, 32), 4: (-1, 32), 5: (-1, 32),
          10: (-1, 32), 11: (-1, 32), 12: (-1,), 13: (32,), 14: (-1, 32), 15: (-1, 32)}
END_UNITS = {"7": ("c_end7", 1.865), "6": ("c_end6", 2.02)}


def unit_x(column):
    return ARRAY_X + column * PITCH_X + (CENTRE_GAP if column >= 16 else 0.0)


def row_y(row):
    """Centre of a row; row 0 is at the top, -1 and 16 are the dummy rows."""
    return snap(ARRAY_Y + (15 - row) * PITCH_Y + UNIT / 2)


CENTRE_X = (unit_x(0) + unit_x(31) + UNIT) / 2
LEFT_END = unit_x(-1) - 1.95                 # TopMetal1 over the left dummies' TopVia1
RIGHT_END = unit_x(32) + UNIT + 1.95
HALF_END = unit_x(15) + UNIT / 2 + 0.82      # end of a left half row's TopMetal1


def dummy_short(x, y):
    """TopVia1 from a dummy's top plate to its bottom plate, outside the MIM."""
    plain.box("TopVia1", x, y, 0.42)


# ------------------------------------------------------------------------------
# Columns beside the array, counted on bank A's side (bank B's is the mirror)
# ------------------------------------------------------------------------------

ESCAPE_X = ARRAY_X - 5.2               # single units' gates leave the array here
BIT_X = {"7": ARRAY_X - 6.0, "6": ARRAY_X - 6.6, "5": ARRAY_X - 7.2}
SWITCH_RIGHT = ARRAY_X - 9.0
BUS_X = [ARRAY_X - 13.0 - 0.6 * k for k in range(10)]
VDD_X = ARRAY_X - 19.8
VSS_X = ARRAY_X - 21.4
TRUNK = 1.0
SPINE_X = ARRAY_X - 26.6              # left edge of the bank's TopMetal1 spine
SPINE = 3.5

BUSES = {"A": ["TB0", "TB1", "TB2", "TB3", "TB4", "TB5", "TB6", "TB7", None, "CLK"],
         "B": ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "TRIM6", "TRIM7",
               "CALB", "CLK"]}
GATES = {"A": {"7": "TB7", "6": "TB6", "5": "TB5", "4": "TB4", "3": "TB3", "2": "TB2",
               "1": "TB1", "0": "TB0", "D": "VDD"},
         "B": {"7": "TRIM7", "6": "TRIM6", "5": "TRIM5", "4": "TRIM4", "3": "TRIM3",
               "2": "TRIM2", "1": "TRIM1", "0": "TRIM0", "C": "CALB"}}
sides = {"A": Canvas(), "B": Canvas(CENTRE_X)}

# what each bank's side joins: gate lines, supply lines, bit tracks, single gates
gate_lines = {"A": [], "B": []}
supply_rows = {"A": [], "B": []}
bit_tracks = {"A": [], "B": []}
single_gates = {"A": [], "B": []}


def edge(bank):
    """x on bank's own side just outside the dummy column, in absolute terms."""
    return sides[bank].x(ESCAPE_X)


def unit_switch(ux, yc, turned, gate):
    """Switch under one unit: drain up to the plate, source to the row's VDD line.

    Returns the Metal1 gate stub's x and the y of its contact."""
    sign = -1 if turned else 1
    x0 = ux + 0.15 if not turned else ux + UNIT - 0.15
    y0 = yc - 0.3 * sign
    if turned:
        top.add(gdstk.Reference(devices["p_switch1"], (snap(x0), snap(y0)), rotation=math.pi))
    else:
        plain.place("p_switch1", x0, y0)
    source, drain, poly = x0 + 0.15 * sign, x0 + 0.72 * sign, x0 + 0.435 * sign
    plain.rect("Metal1", source - 0.105, y0 + 0.18 * sign, source + 0.105, yc + 0.9 * sign)
    plain.rect("Metal1", drain - 0.105, y0 + 0.18 * sign, drain + 0.105, yc + 0.45 * sign)
    plain.via(drain, yc + 0.45 * sign, "Metal1", "Metal5")
    plain.rect("GatPoly", poly - 0.065, y0 - 0.095 * sign, poly + 0.065, y0 - 0.55 * sign)
    plain.rect("GatPoly", x0 - 0.3 * sign, y0 - 0.25 * sign, poly + 0.065 * sign, y0 - 0.55 * sign)
    gate_x, gate_y = x0 - 0.15 * sign, y0 - 0.4 * sign
    plain.box("Cont", gate_x, gate_y, 0.16)
    plain.rect("Metal1", gate_x - 0.105, gate_y - 0.225, gate_x + 0.105, gate_y + 0.225)
    if gate is not None:
        plain.rect("Metal1", gate_x - 0.105, gate_y, gate_x + 0.105, gate.at)
        plain.rect("Metal1", gate_x - 0.105, gate.at - 0.145, gate_x + 0.105, gate.at + 0.145)
        plain.box("Via1", gate_x, gate.at, 0.19)
        gate.touch(gate_x)
    return gate_x, gate_y


for row in range(-1, 17):
    y = row_y(row)
    joined = JOINED.get(row, ())
    for column in range(-1, 33):
        if column in joined:
            cell, width = END_UNITS[ROWS[row][0][1]]
            x = unit_x(column) + (UNIT - width if column < 0 else 0.0)
            plain.place(cell, x, y - UNIT / 2)
        else:
            plain.place("c_unit", unit_x(column), y - UNIT / 2)

    # dummy rows: one plate each side of the MIM, shorted at both ends; the
    # bottom one's top plate runs on over both sides to screen the edge row's
    # top plate from the coupling capacitors below
    if row in (-1, 16):
        plain.rect("Metal5", unit_x(-1) - 1.8, y - 1.1725, unit_x(32) + UNIT + 1.8, y + 1.1725)
        screen = SPINE_X + SPINE + 1.7 if row == 16 else LEFT_END
        plain.rect("TopMetal1", screen, y - 0.82, 2 * CENTRE_X - screen, y + 0.82)
        dummy_short(unit_x(-1) - 1.29, y)
        dummy_short(unit_x(32) + UNIT + 1.29, y)
        continue

    groups = ROWS[row]
    banks = sorted({bank for bank, _, _, _ in groups})

    # dummy columns: plates shorted to the row's own top plate, or joined to its bit
    end_width = END_UNITS[groups[0][1]][1] if joined else UNIT
    if -1 in joined:
        plain.rect("Metal5", unit_x(-1) + UNIT - end_width - 0.6, y - 1.1725, unit_x(0), y + 1.1725)
    else:
        plain.rect("Metal5", unit_x(-1) - 1.8, y - 1.1725, unit_x(-1) + UNIT + 0.6, y + 1.1725)
        dummy_short(unit_x(-1) - 1.29, y)
    if 32 in joined:
        plain.rect("Metal5", unit_x(31) + UNIT, y - 1.1725, unit_x(32) + end_width + 0.6, y + 1.1725)
    else:
        plain.rect("Metal5", unit_x(32) - 0.6, y - 1.1725, unit_x(32) + UNIT + 1.8, y + 1.1725)
        dummy_short(unit_x(32) + UNIT + 1.29, y)

    # top plates: whole rows out to their bank's spine, half rows split at the centre
    if banks == ["A"]:
        plain.rect("TopMetal1", SPINE_X, y - 0.82, RIGHT_END, y + 0.82)
    elif banks == ["B"]:
        plain.rect("TopMetal1", LEFT_END, y - 0.82, 2 * CENTRE_X - SPINE_X, y + 0.82)
    else:
        plain.rect("TopMetal1", SPINE_X, y - 0.82, HALF_END, y + 0.82)
        plain.rect("TopMetal1", 2 * CENTRE_X - HALF_END, y - 0.82, 2 * CENTRE_X - SPINE_X, y + 0.82)

    # bottom plates, one per bit; the small-bit rows' plates of one bit join across
    for bank, bit, first, last in groups:
        plain.rect("Metal5", unit_x(first) - 0.6, y - 1.1725, unit_x(last) + UNIT + 0.6, y + 1.1725)
        if row == SMALL_ROWS[1] and bit not in "0DC":
            plain.rect("Metal5", unit_x(first) - 0.6, y, unit_x(last) + UNIT + 0.6, row_y(7))
        if bit in "765":
            x = unit_x(first) - 0.36 if bank == "A" else unit_x(last) + UNIT + 0.36
            plain.box("Via4", x, y, 0.19)
            bit_tracks[bank].append((bit, y, x))

    # supply line with its n-well ties along the row, on the side away from the gates
    turned = row == SMALL_ROWS[1]
    supply_y = y - 1.0 if turned else y + 1.0
    tap(plain, unit_x(-1), supply_y - 0.15, unit_x(32) + UNIT, supply_y + 0.15, well=True)
    plain.rect("Metal1", unit_x(-1) - 0.5, supply_y - 0.2, unit_x(32) + UNIT + 0.5, supply_y + 0.2)
    for bank in "AB":
        supply_rows[bank].append(supply_y)

    # gate lines: one per bit, the small-bit rows share four between them
    if row in SMALL_ROWS:
        base = row_y(8)
        if row == SMALL_ROWS[0]:
            shared = {}
            for index, bit in enumerate("4321"):
                for bank in "AB":
                    line = Line(plain, "Metal2", base + 0.7 + TRACK * index)
                    shared[bank, bit] = line
                    gate_lines[bank].append((GATES[bank][bit], line))
        lines = shared
    else:
        lines = {}
        for bank, bit, _, _ in groups:
            lines[bank, bit] = Line(plain, "Metal2", y - 1.1)
            gate_lines[bank].append((GATES[bank][bit], lines[bank, bit]))

    # switches: single units' gates leave the array on Metal1 at their contacts
    for bank, bit, first, last in groups:
        for column in range(first, last + 1):
            single = bit in "0DC"
            line = None if single else lines[bank, bit]
            gate_x, gate_y = unit_switch(unit_x(column), y, turned, line)
            if single:
                plain.hwire("Metal1", gate_y, gate_x, edge(bank), 0.26)
                single_gates[bank].append((GATES[bank][bit], gate_y, row))

plain.rect("NWell", unit_x(-1) - 0.8, row_y(15) - 1.65, unit_x(32) + UNIT + 0.8, row_y(0) + 1.65)


# ------------------------------------------------------------------------------
# Buses, precharge switch, code inverters and supply trunks of one bank
# ------------------------------------------------------------------------------

BAND_Y = row_y(-1) + 5.0               # code inverters above the array
TRIM_Y = [BAND_Y + 3.6 + TRACK * k for k in range(8)]
INVERTERS = {"A": [("TRIM%d" % bit, "TB%d" % bit) for bit in range(8)],
             "B": [("CAL", "CALB")]}


def junction(canvas, horizontal, vertical):
    """Via2 where a Metal2 line crosses a Metal3 line."""
    canvas.via(vertical.at, horizontal.at, "Metal2", "Metal3")
    horizontal.touch(vertical.at)
    vertical.touch(horizontal.at)


def inverter(canvas, x, y):
    """Code inverter column: returns input and output via positions."""
    x, y = snap(x), snap(y)
    canvas.place("n_logic", x, y)
    canvas.place("p_logic", x, y + 1.6)
    canvas.rect("GatPoly", x + 0.34, y + 0.6, x + 0.47, y + 1.5)
    canvas.rect("GatPoly", x - 0.36, y + 0.9, x + 0.47, y + 1.2)
    canvas.box("Cont", x - 0.21, y + 1.05, 0.16)
    canvas.rect("Metal1", x - 0.40, y + 0.9, x - 0.02, y + 1.2)
    canvas.rect("Metal1", x + 0.58, y, x + 0.74, y + 2.2)
    canvas.rect("Metal1", x + 0.07, y - 0.5, x + 0.23, y + 0.5)
    canvas.rect("Metal1", x + 0.07, y + 1.6, x + 0.23, y + 2.8)
    canvas.via(x - 0.21, y + 1.05, "Metal1", "Metal3")
    canvas.via(x + 0.66, y + 1.05, "Metal1", "Metal3")
    return (x - 0.21, y + 1.05), (x + 0.66, y + 1.05)


def bank_side(bank, canvas, trim_lines):
    supply = Line(canvas, "Metal3", VDD_X, vertical=True, width=TRUNK)
    ground = Line(canvas, "Metal3", VSS_X, vertical=True, width=TRUNK)
    buses = {net: Line(canvas, "Metal3", x, vertical=True)
             for net, x in zip(BUSES[bank], BUS_X) if net}
    buses["VDD"] = supply

    # gate lines and supply lines of the array out to the buses and the trunk
    for net, line in gate_lines[bank]:
        x = canvas.x(buses[net].at)
        plain.via(x, line.at, "Metal2", "Metal3")
        line.touch(x)
        buses[net].touch(line.at)
    for y in supply_rows[bank]:
        canvas.hwire("Metal1", y, VDD_X, ESCAPE_X + 4.0, 0.4)
        canvas.via(VDD_X, y, "Metal1", "Metal3")
        supply.touch(y)

    # single units' gates: Metal1 out of the array, then a free Metal2 height
    for net, y, row in single_gates[bank]:
        free = row_y(8) - 0.4 if row == SMALL_ROWS[1] else row_y(8) + 3.6
        canvas.vwire("Metal1", ESCAPE_X, y, free, 0.26)
        canvas.via(ESCAPE_X, free, "Metal1", "Metal2")
        canvas.hwire("Metal2", free, ESCAPE_X, buses[net].at)
        canvas.via(buses[net].at, free, "Metal2", "Metal3")
        buses[net].touch(free)

    # rows of bits 7, 6 and 5 joined on one Metal3 column each
    columns = {bit: Line(canvas, "Metal3", x, vertical=True) for bit, x in BIT_X.items()}
    for bit, y, via_x in bit_tracks[bank]:
        x = columns[bit].at
        canvas.hwire("Metal4", y, x, canvas.x(via_x))
        canvas.via(x, y, "Metal3", "Metal4")
        columns[bit].touch(y)

    # precharge of the bank node, drain up to the spine
    y = row_y(16) - 1.2
    x = SWITCH_RIGHT - active_width("p_wide")
    drain = Line(canvas, "Metal2", y + 1.5)
    source = Line(canvas, "Metal2", drain.at + TRACK)
    gate = Line(canvas, "Metal2", y - 0.8)
    mos(canvas, "p_wide", x, y, [source, drain], gate)
    junction(canvas, gate, buses["CLK"])
    junction(canvas, source, supply)
    for tap_x in (x - 0.9, SWITCH_RIGHT + 0.7):
        tap(canvas, tap_x - 0.3, source.at - 0.3, tap_x + 0.3, source.at + 0.3, well=True)
        canvas.via(tap_x, source.at, "Metal1", "Metal2")
        source.touch(tap_x)
    spine_x = SPINE_X + SPINE / 2
    drain.touch(spine_x)
    canvas.via(spine_x, drain.at, "Metal2", "TopMetal1")
    canvas.rect("NWell", x - 1.6, y - 0.4, SWITCH_RIGHT + 1.4, y + 2.5)

    # dummy rows to VSS
    for row in (-1, 16):
        plate_x = unit_x(-1) - 1.5
        canvas.box("Via4", plate_x, row_y(row), 0.19)
        canvas.hwire("Metal4", row_y(row), VSS_X, plate_x)
        canvas.via(VSS_X, row_y(row), "Metal3", "Metal4")
        ground.touch(row_y(row))

    # code inverters: outputs jog over to their bus, inputs rise to the trim lines
    count = len(INVERTERS[bank])
    start = BUS_X[0] + 1.6
    for index, (input_net, output_net) in enumerate(INVERTERS[bank]):
        (in_x, in_y), (out_x, out_y) = inverter(canvas, start + 2.0 * index, BAND_Y)
        step = Line(canvas, "Metal2", row_y(-1) - 1.0 + TRACK * index)
        step.touch(out_x)
        canvas.via(out_x, step.at, "Metal2", "Metal3")
        canvas.vwire("Metal3", out_x, step.at, out_y)
        junction(canvas, step, buses[output_net])
        if input_net in trim_lines:
            line = trim_lines[input_net]
            canvas.vwire("Metal3", in_x, in_y, line.at)
            canvas.via(in_x, line.at, "Metal2", "Metal3")
            line.touch(canvas.x(in_x))
        else:
            canvas.vwire("Metal3", in_x, in_y, TRIM_Y[-1] + 1.5)
            canvas.pin(input_net, "Metal3", in_x, TRIM_Y[-1] + 1.5, 0.2, 0.6)
    for net, line in trim_lines.items():
        if net in buses:
            buses[net].touch(line.at)
            canvas.via(BUS_X[BUSES[bank].index(net)], line.at, "Metal2", "Metal3")
            line.touch(canvas.x(BUS_X[BUSES[bank].index(net)]))

    # rails of the inverter band, with their taps
    end = start + 2.0 * (count - 1) + 1.2
    canvas.rect("Metal1", VSS_X - 0.5, BAND_Y - 0.75, end, BAND_Y - 0.35)
    canvas.rect("Metal1", VDD_X - 0.5, BAND_Y + 2.7, end, BAND_Y + 3.1)
    tap(canvas, start - 0.5, BAND_Y - 0.7, end - 0.1, BAND_Y - 0.4)
    tap(canvas, start - 0.5, BAND_Y + 2.75, end - 0.1, BAND_Y + 3.05, well=True)
    canvas.rect("NWell", start - 0.9, BAND_Y + 1.29, end + 0.3, BAND_Y + 3.4)
    canvas.via(VSS_X, BAND_Y - 0.55, "Metal1", "Metal3")
    canvas.via(VDD_X, BAND_Y + 2.9, "Metal1", "Metal3")
    ground.touch(BAND_Y - 0.55)
    supply.touch(BAND_Y + 2.9)
    return supply, ground, buses


trim_lines = {"TRIM%d" % bit: Line(plain, "Metal2", TRIM_Y[bit]) for bit in range(8)}
rails = {bank: bank_side(bank, canvas, trim_lines) for bank, canvas in sides.items()}
for net, line in trim_lines.items():
    line.touch(VSS_X - 1.0)
    plain.pin(net, "Metal2", VSS_X - 1.0, line.at, 0.6, 0.2)


# ------------------------------------------------------------------------------
# Coupling capacitors of the banks
# ------------------------------------------------------------------------------
# XCC's bottom plate reaches its bank's TopMetal1 spine through a Metal5 arm.
# The bank nodes have no fixed capacitor. The wiring already puts about 40 fF
# from each to AC ground, and the two complementary banks keep the summed
# slope flat without more. Bank B is the mirror image, so both outputs see the
# same coupling geometry.

CAP_TOP = 33.0
COUPLING = 15.22                       # side of XCC, as in layout/devices.py
COUPLING_X = SPINE_X + 16.5
OUT_Y = 30.82                          # TopMetal1 from XCC to the latch

for bank, canvas in sides.items():
    canvas.place("c_coupling", COUPLING_X, CAP_TOP - COUPLING)
    canvas.rect("TopMetal1", SPINE_X, CAP_TOP + 0.5, SPINE_X + SPINE, row_y(0) + 0.82)
    canvas.rect("Metal5", SPINE_X, CAP_TOP + 1.2, COUPLING_X + COUPLING + 0.6, CAP_TOP + 2.2)
    canvas.rect("Metal5", COUPLING_X - 0.6, CAP_TOP + 0.5, COUPLING_X + COUPLING + 0.6, CAP_TOP + 2.2)
    for index in range(3):
        canvas.box("TopVia1", SPINE_X + 0.8 + 0.95 * index, CAP_TOP + 1.7, 0.42)


# ------------------------------------------------------------------------------
# Latch
# ------------------------------------------------------------------------------
# Three rows, each common-centroid about the centre line: input pair and tail
# (dummy A B tail B A dummy), NMOS cross pair, PMOS cross pair with the resets
# outside. Right-hand halves list their terminals mirrored, so the wiring of
# OUTA and OUTB is the mirror image too. Dummies have every terminal on VSS or
# VDD, so LVS drops them.

GAP = 0.8
RISERS = {"OUTA": -10.0, "XA": -10.6, "VSS": -11.2, "VDD": -11.8, "CLK": -12.4,
          "OUTB": 10.0, "XB": 10.6}
SUPPLY_Y = {"VSS": 0.4, "VDD": 1.0, "CLK": 1.6}
LATCH_Y = 5.4
LOGIC_Y = 28.6

risers = {net: Line(plain, "Metal3", CENTRE_X + offset, vertical=True)
          for net, offset in RISERS.items()}
risers["VSS_B"] = Line(plain, "Metal3", CENTRE_X + 11.2, vertical=True)
risers["VDD_B"] = Line(plain, "Metal3", CENTRE_X + 11.8, vertical=True)
risers["CLK_B"] = Line(plain, "Metal3", CENTRE_X + 12.4, vertical=True)
supplies = {net: Line(plain, "Metal2", y) for net, y in SUPPLY_Y.items()}


def riser_for(net, x):
    """Riser of a net on the side of the centre line where x is."""
    if net in ("VSS", "VDD", "CLK") and x > CENTRE_X:
        return risers[net + "_B"]
    return risers.get(net)


def latch_row(y, devices, above, below):
    """One row of the latch, centred; devices are (name, terminals, gate).

    above and below list the nets of the Metal2 lines outward from the row. A
    net may have more than one line; terminals use the first, and the others
    only join the risers, where they shield a neighbour."""
    height = max(device_terminals(name)[2] for name, _, _ in devices)
    lines_above = [(net, Line(plain, "Metal2", y + height + 0.5 + TRACK * k))
                   for k, net in enumerate(above)]
    lines_below = [(net, Line(plain, "Metal2", y - 0.8 - TRACK * k)) for k, net in enumerate(below)]
    first_above, first_below = {}, {}
    for lines, first in ((lines_above, first_above), (lines_below, first_below)):
        for net, line in lines:
            first.setdefault(net, line)
    width = sum(active_width(name) for name, _, _ in devices) + GAP * (len(devices) - 1)
    x = CENTRE_X - width / 2
    for name, terminals, gate in devices:
        mos(plain, name, x, y, [first_above[net] for net in terminals], first_below[gate])
        x += active_width(name) + GAP
    for net, line in lines_above + lines_below:
        for side_x in (CENTRE_X - width / 2, CENTRE_X + width / 2):
            riser = riser_for(net, side_x)
            if riser is not None and (net not in ("XA", "OUTA") or side_x < CENTRE_X) \
                    and (net not in ("XB", "OUTB") or side_x > CENTRE_X):
                junction(plain, line, riser)
    return first_above, first_below, width


def ptaps(y, width, line):
    """Substrate ties at both ends of an NMOS row, on the row's VSS line."""
    for sign in (-1, 1):
        x = CENTRE_X + sign * (width / 2 + 1.2)
        tap(plain, x - 0.4, y, x + 0.4, y + 0.8)
        plain.rect("Metal1", x - 0.15, y + 0.4, x + 0.15, line.at + 0.145)
        plain.box("Via1", x, line.at, 0.19)
        line.touch(x)


N_DUMMY = ("n_input", ["VSS", "VSS", "VSS"], "VSS")
ROW_INPUT = [
    N_DUMMY,
    ("n_input", ["TAIL", "XA", "TAIL"], "INP"),
    ("n_input", ["TAIL", "XB", "TAIL"], "INN"),
    ("n_tail", ["VSS", "TAIL", "VSS"], "CLK"),
    ("n_input", ["TAIL", "XB", "TAIL"], "INN"),
    ("n_input", ["TAIL", "XA", "TAIL"], "INP"),
    N_DUMMY,
]
ROW_NMOS = [
    ("n_cross", ["VSS", "VSS"], "VSS"),
    ("n_cross", ["XA", "OUTA"], "OUTB"),
    ("n_cross", ["XB", "OUTB"], "OUTA"),
    ("n_cross", ["OUTB", "XB"], "OUTA"),
    ("n_cross", ["OUTA", "XA"], "OUTB"),
    ("n_cross", ["VSS", "VSS"], "VSS"),
]
ROW_PMOS = [
    ("p_wide", ["VDD", "XA"], "CLK"),
    ("p_wide", ["VDD", "OUTA"], "CLK"),
    ("p_cross", ["VDD", "VDD"], "VDD"),
    ("p_cross", ["VDD", "OUTA"], "OUTB"),
    ("p_cross", ["VDD", "OUTB"], "OUTA"),
    ("p_cross", ["OUTB", "VDD"], "OUTA"),
    ("p_cross", ["OUTA", "VDD"], "OUTB"),
    ("p_cross", ["VDD", "VDD"], "VDD"),
    ("p_wide", ["OUTB", "VDD"], "CLK"),
    ("p_wide", ["XB", "VDD"], "CLK"),
]

above, below, width = latch_row(LATCH_Y, ROW_INPUT, ["VSS", "XA", "TAIL", "XB", "VSS"],
                                ["VSS", "INN", "CLK", "INP", "VSS"])
ptaps(LATCH_Y, width, above["VSS"])
for net, sign in (("INP", -1), ("INN", 1)):
    x = CENTRE_X + sign * 13.0
    plain.via(x, below[net].at, "Metal2", "Metal3")
    below[net].touch(x)
    plain.vwire("Metal3", x, below[net].at, -0.5)
    plain.pin(net, "Metal3", x, -0.5, 0.2, 0.6)

above, below, width = latch_row(LATCH_Y + 8.1, ROW_NMOS,
                                ["VSS", "XA", "OUTA", "VSS", "OUTB", "XB", "VSS"],
                                ["VSS", "OUTB", "VSS", "OUTA"])
ptaps(LATCH_Y + 8.1, width, above["VSS"])

above, below, width = latch_row(LATCH_Y + 17.0, ROW_PMOS,
                                ["VDD", "XB", "OUTB", "VDD", "OUTA", "XA", "VDD"],
                                ["CLK", "OUTA", "VDD", "OUTB", "CLK"])
plain.rect("NWell", CENTRE_X - width / 2 - 2.0, LATCH_Y + 16.4, CENTRE_X + width / 2 + 2.0,
           LATCH_Y + 18.7)
for sign in (-1, 1):
    x = CENTRE_X + sign * (width / 2 + 1.2)
    tap(plain, x - 0.4, LATCH_Y + 17.2, x + 0.4, LATCH_Y + 18.0, well=True)
    plain.rect("Metal1", x - 0.15, LATCH_Y + 17.6, x + 0.15, above["VDD"].at + 0.145)
    plain.box("Via1", x, above["VDD"].at, 0.19)
    above["VDD"].touch(x)
pmos_outputs = above

# both X risers as long as the longer one, so they see the same neighbours
highest = max(max(risers["XA"].reach), max(risers["XB"].reach))
risers["XA"].touch(highest)
risers["XB"].touch(highest)

# supplies and clock along the bottom edge, out to each side's trunks
for net, line in supplies.items():
    for riser in (riser_for(net, 0), riser_for(net, 2 * CENTRE_X)):
        junction(plain, line, riser)
for bank, canvas in sides.items():
    supply, ground, buses = rails[bank]
    for net, vertical in (("VDD", supply), ("VSS", ground), ("CLK", buses["CLK"])):
        x = canvas.x(vertical.at)
        plain.via(x, supplies[net].at, "Metal2", "Metal3")
        supplies[net].touch(x)
        vertical.touch(supplies[net].at)
plain.pin("VDD", "Metal3", VDD_X, -0.5, TRUNK, 0.6)
plain.pin("VSS", "Metal3", VSS_X, -0.5, TRUNK, 0.6)
plain.pin("CLK", "Metal3", BUS_X[9], -0.5, 0.2, 0.6)
rails["A"][0].touch(-0.5)
rails["A"][1].touch(-0.5)
rails["A"][2]["CLK"].touch(-0.5)

# outputs up to TopMetal1 and out to each bank's coupling capacitor
for net, canvas in (("OUTA", sides["A"]), ("OUTB", sides["B"])):
    riser = risers[net]
    riser.touch(OUT_Y)
    x = canvas.x(riser.at)
    canvas.via(x, OUT_Y, "Metal3", "TopMetal1")
    canvas.rect("TopMetal1", COUPLING_X + COUPLING - 1.25, OUT_Y - 0.82, x + 0.82, OUT_Y + 0.82)


# ------------------------------------------------------------------------------
# Output inverters and NOR latch
# ------------------------------------------------------------------------------
# Both the output inverters and the two NOR gates are mirrored about the centre
# line, so OUTA and OUTB cross the same wiring and carry equal gate loads.


def nor_gate(canvas, x, y):
    """Two columns: parallel NMOS, series PMOS through node M at the top."""
    x, y = snap(x), snap(y)
    for column in (x, x + 2.0):
        canvas.place("n_logic", column, y)
        canvas.place("p_wide", column, y + 1.6)
        canvas.rect("GatPoly", column + 0.34, y + 0.6, column + 0.47, y + 1.5)
        canvas.rect("GatPoly", column - 0.36, y + 0.9, column + 0.47, y + 1.2)
        canvas.box("Cont", column - 0.21, y + 1.05, 0.16)
        canvas.rect("Metal1", column - 0.40, y + 0.9, column - 0.02, y + 1.2)
        canvas.rect("Metal1", column + 0.07, y - 0.5, column + 0.23, y + 0.5)
        canvas.via(column - 0.21, y + 1.05, "Metal1", "Metal3")
    canvas.rect("Metal1", x + 0.07, y + 1.6, x + 0.23, y + 3.2)
    canvas.rect("Metal1", x + 0.58, y + 2.0, x + 2.23, y + 2.2)
    canvas.rect("Metal1", x + 2.58, y, x + 2.74, y + 2.6)
    canvas.via(x + 0.66, y + 0.25, "Metal1", "Metal2")
    canvas.via(x + 2.66, y + 0.25, "Metal1", "Metal2")
    canvas.hwire("Metal2", y + 0.25, x + 0.66, x + 2.66, 0.3)
    canvas.via(x + 2.66, y + 1.05, "Metal1", "Metal3")
    return [(canvas.x(px), py) for px, py in
            ((x - 0.21, y + 1.05), (x + 1.79, y + 1.05), (x + 2.66, y + 1.05))]


logic = {net: Line(plain, "Metal2", LOGIC_Y + 4.3 + TRACK * k)
         for k, net in enumerate(["SA", "SB", "DEC", "DECB"])}


def rise(point, net):
    x, y = point
    plain.vwire("Metal3", x, y, logic[net].at)
    plain.via(x, logic[net].at, "Metal2", "Metal3")
    logic[net].touch(x)


for net, output, canvas in (("OUTA", "SA", sides["A"]), ("OUTB", "SB", sides["B"])):
    (in_x, in_y), (out_x, out_y) = inverter(canvas, CENTRE_X - 3.0, LOGIC_Y)
    x = snap(CENTRE_X - 3.0)
    canvas.rect("Metal1", x + 0.07, LOGIC_Y + 2.8, x + 0.23, LOGIC_Y + 3.2)
    line = pmos_outputs[net]
    canvas.vwire("Metal3", in_x, in_y, line.at)
    canvas.via(in_x, line.at, "Metal2", "Metal3")
    line.touch(canvas.x(in_x))
    rise((canvas.x(out_x), out_y), output)

set_a, set_b, dec = nor_gate(sides["B"], CENTRE_X - 15.5, LOGIC_Y)
reset_a, reset_b, dec_b = nor_gate(sides["A"], CENTRE_X - 15.5, LOGIC_Y)
rise(set_a, "SB")
rise(set_b, "DECB")
rise(dec, "DEC")
rise(reset_a, "SA")
rise(reset_b, "DEC")
rise(dec_b, "DECB")
plain.pin("DEC", "Metal2", CENTRE_X + 17.0, logic["DEC"].at, 0.6, 0.2)
logic["DEC"].touch(CENTRE_X + 17.0)

# rails and ties of the logic strip
plain.rect("Metal1", CENTRE_X - 16.3, LOGIC_Y - 0.75, CENTRE_X + 16.3, LOGIC_Y - 0.35)
plain.rect("Metal1", CENTRE_X - 16.3, LOGIC_Y + 3.1, CENTRE_X + 16.3, LOGIC_Y + 3.5)
tap(plain, CENTRE_X - 16.1, LOGIC_Y - 0.7, CENTRE_X + 16.1, LOGIC_Y - 0.4)
tap(plain, CENTRE_X - 16.1, LOGIC_Y + 3.15, CENTRE_X + 16.1, LOGIC_Y + 3.45, well=True)
plain.rect("NWell", CENTRE_X - 16.5, LOGIC_Y + 1.29, CENTRE_X + 16.5, LOGIC_Y + 3.8)
for net, y in (("VSS", LOGIC_Y - 0.55), ("VDD", LOGIC_Y + 3.3),
               ("VSS_B", LOGIC_Y - 0.55), ("VDD_B", LOGIC_Y + 3.3)):
    plain.via(risers[net].at, y, "Metal1", "Metal3")
    risers[net].touch(y)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

for line in Line.lines:
    line.draw()

library = gdstk.Library("comparator")
library.add(top, *top.dependencies(True))
library.write_gds(OUTPUT)
