# ==============================================================================
# test_wiring.py  tests of the comparator wiring imbalance script
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "wiring.py"
STEP_FF = 2 * (219.3 - 29.2) / 255

EXTRACTED = """\
* extracted comparator, flat
.subckt comparator INP INN CLK DEC VDD VSS
X1 outa outb xa VSS sg13_lv_nmos w=1u l=0.2u
X2 outa bka cap_cmim l=18.25u w=18.25u
Cw1 CLK outa 1.5f
Cw2 outa VSS 2.0e-15
Cw3 outb VSS
+ 1.2f
Cw4 outa outb 0.7f $ seen by both, so no imbalance
C5 VSS outb 500a
.ends comparator
"""

HIERARCHY = """\
.subckt comparator_load OUT VSS
CL OUT VSS 3f
.ends comparator_load

.subckt comparator INP INN OUTA OUTB VDD VSS
XLA OUTA VSS comparator_load
CWOB OUTB VSS 1f
.ends comparator
"""


def run(folder, text):
    (folder / "cells.spice").write_text(text)
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def figures(done):
    assert done.returncode == 0, done.stderr
    pairs = [line.split(" = ") for line in done.stdout.strip().splitlines()]
    return {name: float(number) for name, number in pairs}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_extracted_imbalance_in_femtofarads_and_steps(tmp_path):
    printed = figures(run(tmp_path, EXTRACTED))
    assert printed["wiring_outa_ff"] == pytest.approx(4.2)
    assert printed["wiring_outb_ff"] == pytest.approx(2.4)
    assert printed["wiring_outa_outb_ff"] == pytest.approx(1.8)
    assert printed["wiring_outa_outb_steps"] == pytest.approx(1.8 / STEP_FF)


def test_capacitor_in_a_subcircuit_counts_on_its_port(tmp_path):
    printed = figures(run(tmp_path, HIERARCHY))
    assert printed["wiring_outa_outb_ff"] == pytest.approx(2.0)


def test_no_plain_capacitors_is_a_zero_imbalance(tmp_path):
    text = ".subckt comparator OUTA OUTB VSS\nX1 OUTA OUTB cap_cmim w=1u l=1u\n.ends\n"
    assert figures(run(tmp_path, text))["wiring_outa_outb_ff"] == 0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_subcircuit_fails(tmp_path):
    done = run(tmp_path, ".subckt sampler VIN VOUT\nC1 VIN VOUT 1f\n.ends\n")
    assert done.returncode != 0
    assert "no subcircuit comparator" in done.stderr


def test_missing_net_fails(tmp_path):
    done = run(tmp_path, ".subckt comparator OUTA VSS\nC1 OUTA VSS 1f\n.ends\n")
    assert done.returncode != 0
    assert "outb" in done.stderr


def test_unreadable_value_fails(tmp_path):
    done = run(tmp_path, EXTRACTED.replace("1.5f", "wide"))
    assert done.returncode != 0


def test_missing_netlist_fails(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
