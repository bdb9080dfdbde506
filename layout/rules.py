#!/usr/bin/env python3
# ==============================================================================
# rules.py  latch-up and wide-line spacing checks of a GDS
# ==============================================================================
"""Measures rule LU.b and the wide-line spacing rules of the SG13G2 Layout Rules.

    python3 layout/rules.py GDS [TOPCELL]

Layer numbers are taken by name from the KLayout layer properties of the
ihp-sg13g2 kit under $PDK_ROOT. A missing, empty or garbled GDS, a
missing top cell or a layer that the kit does not name raises, so the check
fails rather than printing a count of zero.
"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db


class RulesError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
# Values of the SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.2.

LU_B_REACH_UM = 20.0

#   rule      figure       layer        space  wider than  run above
SPACING = [
    ("M1.e",   "m1_e",   "Metal1",    0.22,  0.30,   1.0),
    ("M1.f",   "m1_f",   "Metal1",    0.60, 10.00,  10.0),
    ("Mn.e",   "m2_e",   "Metal2",    0.24,  0.39,   1.0),
    ("Mn.e",   "m3_e",   "Metal3",    0.24,  0.39,   1.0),
    ("Mn.e",   "m4_e",   "Metal4",    0.24,  0.39,   1.0),
    ("Mn.e",   "m5_e",   "Metal5",    0.24,  0.39,   1.0),
    ("Mn.f",   "m2_f",   "Metal2",    0.60, 10.00,  10.0),
    ("Mn.f",   "m3_f",   "Metal3",    0.60, 10.00,  10.0),
    ("Mn.f",   "m4_f",   "Metal4",    0.60, 10.00,  10.0),
    ("Mn.f",   "m5_f",   "Metal5",    0.60, 10.00,  10.0),
    ("TM2.bR", "tm2_br", "TopMetal2", 5.00,  5.00,  50.0),
]

LAYERS = [
    "Activ.drawing", "NWell.drawing", "PWell.drawing", "PWell.block",
    "pSD.drawing", "nSD.drawing", "nSD.block", "IND.drawing",
    "Metal1.drawing", "Metal2.drawing", "Metal3.drawing", "Metal4.drawing",
    "Metal5.drawing", "TopMetal2.drawing",
]

# Vertices of the polygon that stands in for the LU.b reach circle. At 20 um
# the chord falls short of the arc by 0.4 nm, below half a database unit.
CIRCLE_VERTICES = 512


# ------------------------------------------------------------------------------
# Layer map
# ------------------------------------------------------------------------------

def layer_map():
    """GDS layer and datatype of each name in LAYERS, from the kit's .lyp file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RulesError("PDK_ROOT is not set")
    # $PDK is not read, because it may name another kit in a shared shell.
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RulesError(f"{path}: no layer properties")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RulesError(f"{path}: {error}") from None

    found = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name in LAYERS and source:
            try:
                layer, datatype = (int(part) for part in source.split("@")[0].strip().split("/"))
            except ValueError:
                raise RulesError(f"{path}: {name} has source {source!r}") from None
            if name in found and found[name] != (layer, datatype):
                raise RulesError(f"{path}: {name} is mapped twice")
            found[name] = (layer, datatype)
    missing = [name for name in LAYERS if name not in found]
    if missing:
        raise RulesError(f"{path}: no layer {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_layout(gds, top_name=None):
    """The layout and its top cell, with the cell named or else the only top cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise RulesError(f"{gds}: no such file")
    if gds.stat().st_size == 0:
        raise RulesError(f"{gds}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RulesError(f"{gds}: {error}") from None
    if layout.cells() == 0:
        raise RulesError(f"{gds}: no cells")

    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise RulesError(f"{gds}: {len(tops)} top cells ({', '.join(tops)}), name one")
        top_name = tops[0]
    top = layout.cell(top_name)
    if top is None:
        raise RulesError(f"{gds}: no cell {top_name} (top cells {', '.join(tops)})")
    return layout, top


def flat_regions(layout, top, layers):
    """Merged flat region of every mapped layer under the top cell."""
    regions = {}
    for name, (layer, datatype) in layers.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise RulesError(f"cell {top.name} holds no shapes on the checked layers")
    return regions


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
# Derived layers exactly as in the rules' special layer configuration (4.2):
#   PWell          = NOT (NWell OR PWell:block) OR PWell:drawing
#   nSD            = NOT (pSD OR nSD:block) OR nSD:drawing
#   N+Activ        = Activ AND nSD
#   P+Activ        = Activ AND pSD
#   Substrate tie  = P+Activ inside PWell
# LU.b bounds the space from any portion of N+Activ inside PWell to a
# pSD-PWell tie. The document's tie asks for no Cont, so none is required here.

def lu_b(regions, dbu):
    reach = round(LU_B_REACH_UM / dbu)
    activ = regions["Activ.drawing"]
    everywhere = db.Region(activ.bbox().enlarged(reach, reach))

    pwell = (everywhere - (regions["NWell.drawing"] + regions["PWell.block"])) + regions["PWell.drawing"]
    nsd = (everywhere - (regions["pSD.drawing"] + regions["nSD.block"])) + regions["nSD.drawing"]
    nplus = (activ & nsd & pwell).merged()
    ties = (activ & regions["pSD.drawing"] & pwell).merged()

    circle = db.Polygon([db.Point(round(reach * math.cos(2 * math.pi * step / CIRCLE_VERTICES)),
                                  round(reach * math.sin(2 * math.pi * step / CIRCLE_VERTICES)))
                         for step in range(CIRCLE_VERTICES)])
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    beyond = nplus - covered

    return {
        "lu_b_nplus_areas": nplus.count(),
        "lu_b_ties": ties.count(),
        "lu_b_violations": nplus.interacting(beyond).count(),
    }


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
# The wide part of a layer is what survives shrinking by half the width limit
# and growing back, so a line exactly at the limit drops out. Spacing is
# measured in projection, so the length of an edge pair is the parallel run.
#
# Shielding is switched off, because a wide line lies in both inputs and its
# own copy shields it from a wide neighbour. Two wide lines then report each
# other once from each side, so the markers are merged before counting.

def wide_space(regions, dbu):
    counts = {}
    for rule, figure, layer, space, width, run in SPACING:
        metal = regions[f"{layer}.drawing"]
        candidates = metal - regions["IND.drawing"] if rule == "TM2.bR" else metal
        half = round(width / dbu / 2)
        wide = candidates.sized(-half).sized(half) & candidates

        pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection,
                                       None, round(run / dbu) + 1, None, False)
        counts[figure] = pairs.polygons().merged().count()
    return counts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        raise RulesError("usage: rules.py GDS [TOPCELL]")
    layers = layer_map()
    layout, top = read_layout(*arguments)
    regions = flat_regions(layout, top, layers)

    latchup = lu_b(regions, layout.dbu)
    spacing = wide_space(regions, layout.dbu)

    for name, value in latchup.items():
        print(f"{name} = {value}")
    for name, value in spacing.items():
        print(f"{name}_violations = {value}")
    print(f"wide_space_violations = {sum(spacing.values())}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RulesError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        sys.exit(1)
