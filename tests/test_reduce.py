# ==============================================================================
# test_reduce.py  tests of the parallel-device merge
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B VDD VSS
X0 A G B VDD sg13_lv_pmos ad=55.5f pd=0.74u as=60f ps=0.8u w=0.15u l=0.13u pre_layout=0
X1 B G A VDD sg13_lv_pmos ad=60f pd=0.8u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X2 A H B VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.5u l=0.13u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=2u l=0.2u pre_layout=0
X4 A B cap_cmim w=1.145u l=1.145u
X5 A B cap_cmim w=1.145u l=1.145u
X6 A B cap_cmim w=1.145u l=1.145u
X7 B A cap_cmim w=1.145u l=1.145u
X8 VSS VSS cap_cmim w=1.145u l=1.145u
Cw0 A VSS 1.5e-16
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XR")]


def values(words):
    return {key: reduce.number(value) for key, value in (word.split("=") for word in words if "=" in word)}


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def test_parallel_transistors_merge_with_their_junctions():
    found = [words for words in devices(reduce.reduce("cell", NETLIST)) if words[5] == "sg13_lv_pmos"]
    assert len(found) == 1
    sizes = values(found[0][6:])
    assert sizes["ng"] == 2
    assert sizes["w"] == pytest.approx(0.3e-6)
    # X1 has its drain on B, so its source area joins the merged drain on A
    assert found[0][1] == "A"
    assert sizes["ad"] == pytest.approx(111e-15)
    assert sizes["as"] == pytest.approx(120e-15)


def test_transistor_with_another_gate_stays():
    found = [words for words in devices(reduce.reduce("cell", NETLIST)) if words[5] == "sg13_lv_nmos"]
    assert len(found) == 1
    assert found[0][2] == "H"


def test_capacitor_units_keep_area_and_perimeter():
    found = [words for words in devices(reduce.reduce("cell", NETLIST)) if words[3] == "cap_cmim"]
    assert [words[1:3] for words in found] == [["A", "B"], ["B", "A"]]
    sizes = values(found[0][4:])
    unit = 1.145e-6
    assert sizes["w"] * sizes["l"] == pytest.approx(3 * unit * unit)
    assert 2 * (sizes["w"] + sizes["l"]) == pytest.approx(3 * 4 * unit)


def test_single_unit_stays_square():
    found = [words for words in devices(reduce.reduce("cell", NETLIST)) if words[1:3] == ["B", "A"]]
    sizes = values(found[0][4:])
    assert sizes["w"] == pytest.approx(1.145e-6, rel=1e-4)
    assert sizes["l"] == pytest.approx(1.145e-6, rel=1e-4)


def test_shorted_dummies_dropped_and_wiring_kept():
    text = reduce.reduce("cell", NETLIST)
    assert "VSS VSS VSS VSS" not in text
    assert "VSS VSS cap_cmim" not in text
    assert "Cw0 A VSS 1.5e-16" in text
    assert text.startswith("* cell, extracted by Magic, parallel devices merged")
    assert text.count(".subckt cell A B VDD VSS") == 1


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_cell_fails():
    with pytest.raises(reduce.ReduceError, match="no single"):
        reduce.reduce("other", NETLIST)


def test_garbled_value_fails():
    with pytest.raises(reduce.ReduceError, match="cannot read"):
        reduce.reduce("cell", NETLIST.replace("w=0.5u", "w=half"))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), "cell", str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such file" in done.stderr
