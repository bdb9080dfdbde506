# ==============================================================================
# devices.py  kit PCells of the comparator, one cell each
# ==============================================================================
# Run by KLayout with KLAYOUT_PATH on the kit's libs.tech/klayout, so that the
# SG13_dev library loads. Each PCell is made one at a time and copied into a
# plain cell under the name that layout/comparator.py places.

import os

import pya

OUTPUT = os.environ.get("DEVICES_GDS", "build/gds/devices.gds")

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

#   name          pcell    w (um)  l (um)  ng
DEVICES = [
    ("n_logic",   "nmos",   0.50,  0.13,   1),
    ("p_logic",   "pmos",   0.60,  0.13,   1),
    ("p_wide",    "pmos",   1.00,  0.13,   1),
    ("n_tail",    "nmos",   4.00,  0.13,   2),
    ("n_input",   "nmos",   4.00,  0.50,   2),
    ("n_cross",   "nmos",   1.00,  0.20,   1),
    ("p_cross",   "pmos",   1.00,  0.20,   1),
    ("p_switch32", "pmos",  4.80,  0.13,  32),
    ("p_switch16", "pmos",  2.40,  0.13,  16),
    ("p_switch8", "pmos",   1.20,  0.13,   8),
    ("p_switch4", "pmos",   0.60,  0.13,   4),
    ("p_switch2", "pmos",   0.30,  0.13,   2),
    ("p_switch1", "pmos",   0.15,  0.13,   1),
]

#   name          w (um)  l (um)
CAPACITORS = [
    ("c_unit",      1.145,  1.145),
    ("c_end7",      1.865,  1.145),
    ("c_end6",      2.020,  1.145),
    ("c_coupling", 15.220, 15.220),
]

# ------------------------------------------------------------------------------
# PCells to plain cells
# ------------------------------------------------------------------------------

source = pya.Layout()
target = pya.Layout()
target.dbu = source.dbu


def copy(name, pcell, parameters):
    variant = source.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise RuntimeError(f"{pcell}: no such PCell in SG13_dev")
    cell = target.create_cell(name)
    cell.copy_tree(variant)


for name, pcell, width, length, fingers in DEVICES:
    copy(name, pcell, {"w": width * 1e-6, "l": length * 1e-6, "ng": fingers})

for name, width, length in CAPACITORS:
    copy(name, "cmim", {"w": width * 1e-6, "l": length * 1e-6})

target.write(OUTPUT)
