# ==============================================================================
# test_parameters.py  netlist readers and figures of the model's decks
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.parameters import (ParameterError, dac_halves, expand, harmonics, need, run, standin,  # noqa: E402
                              subcircuit, trip_table)

ROOT = Path(__file__).resolve().parents[1]

CDAC = """\
.subckt cdac TOP B
XCA8 TOP BA8 cap_cmim w=1149.956u  l=2.254u
{halves}
XDA8 DOWN8 BA8 VREFP VREFN VDD VSS cdac_driver wn=3u wp=8u
.ends cdac
"""

COMPARATOR = """\
.subckt comparator INP INN CLK CAL DEC VDD VSS
XR3 outb outa xb VSS sg13_lv_nmos w=2e-06 l=0.2u
XR10 VSS CLK tail VSS sg13_lv_nmos w=4e-06 ng=2 l=0.13u
XR20 tail INN xb VSS sg13_lv_nmos w=8e-06 ng=4 l=0.5u
XR32 tail INP xa VSS
+ sg13_lv_nmos w=8e-06 ng=4 l=0.5u
XR40 VDD CLK outa VDD sg13_lv_pmos w=1e-06 l=0.13u
C1 tail VSS 1f
.ends comparator
"""


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Netlist readers
# ------------------------------------------------------------------------------

def test_dac_halves_reads_every_half(tmp_path):
    lines = [f"XC{side.upper()}{bit} TOP B{side}{bit} cap_cmim w={bit + 1}u l=2u"
             for side in "ab" for bit in range(9) if (side, bit) != ("a", 8)]
    halves = dac_halves(netlist(tmp_path, CDAC.format(halves="\n".join(lines))))
    assert halves["a", 8] == pytest.approx((1149.956e-6, 2.254e-6))
    assert halves["b", 3] == pytest.approx((4e-6, 2e-6))
    assert len(halves) == 18


def test_dac_halves_refuses_a_missing_half(tmp_path):
    lines = [f"XC{side.upper()}{bit} TOP B{side}{bit} cap_cmim w=1u l=1u" for side in "ab" for bit in range(8)]
    with pytest.raises(ParameterError, match="b8"):
        dac_halves(netlist(tmp_path, CDAC.format(halves="\n".join(lines))))


def test_subcircuit_refuses_a_missing_cell(tmp_path):
    with pytest.raises(ParameterError, match="no subcircuit cdac"):
        subcircuit(netlist(tmp_path, COMPARATOR), "cdac")


def test_standin_takes_pair_and_tail_only(tmp_path):
    names = [words[0] for words in standin(netlist(tmp_path, COMPARATOR))]
    assert sorted(names) == ["XR10", "XR20", "XR32"]


def test_standin_refuses_a_comparator_without_its_pair(tmp_path):
    text = COMPARATOR.replace("XR20 tail INN", "XR20 tail VSS")
    with pytest.raises(ParameterError, match="input pair"):
        standin(netlist(tmp_path, text))


def test_expand_drops_library_cells_and_fills_root(tmp_path):
    text = expand(ROOT / "benches" / "comparator_fixture.sp")
    assert ".subckt comparator " not in text.lower()
    assert ".subckt decap" in text.lower()
    assert "$ROOT" not in expand(ROOT / "benches" / "sequencer.sp")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_harmonics_of_a_known_record():
    phase = 2 * np.pi * 15 * np.arange(32) / 32 + 0.7
    held = 0.8 * np.cos(phase) + 0.8 * 3e-3 * np.cos(3 * phase) - 0.8 * 1e-3 * np.cos(2 * phase)
    found = dict(harmonics(held))
    assert found[3] == pytest.approx(3e-3, rel=1e-6)
    assert found[2] == pytest.approx(-1e-3, rel=1e-6)
    assert abs(found[5]) < 1e-12


def test_harmonics_refuses_a_record_without_its_tone():
    with pytest.raises(ParameterError, match="largest tone"):
        harmonics(np.cos(2 * np.pi * 3 * np.arange(32) / 32))


def test_trip_table_joins_the_four_trips():
    table = trip_table({"t0": -0.07, "t127": -0.001, "t128": 0.0005, "t255": 0.071})
    assert len(table) == 256
    assert table[0] == -0.07 and table[127] == -0.001 and table[128] == 0.0005 and table[255] == 0.071
    assert table[64] == pytest.approx(-0.07 + 64 * 0.069 / 127)


def test_trip_table_refuses_a_trim_that_falls():
    with pytest.raises(ParameterError, match="does not rise"):
        trip_table({"t0": 0.07, "t127": 0.001, "t128": 0.0005, "t255": -0.071})


def test_need_refuses_a_missing_or_nan_figure():
    with pytest.raises(ParameterError, match="trip_1"):
        need({"trip_0": 1.0}, ["trip_0", "trip_1"], "comparator")
    with pytest.raises(ParameterError, match="trip_0"):
        need({"trip_0": math.nan}, ["trip_0"], "comparator")


def test_run_refuses_a_deck_that_reports_a_failure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    where = {"dir": tmp_path, "header": header, "netlist": header}
    body = "V1 A 0 1\nR1 A 0 1k\n.control\nop\necho \"failure: planted\"\n.endc"
    with pytest.raises(ParameterError, match="failure: planted"):
        run("planted", body, where)
    body = "V1 A 0 1\nR1 A 0 1k\n.control\nop\nlet x = 2.5\necho \"value = $&x\"\n.endc"
    assert run("plain", body, where)["value"] == pytest.approx(2.5)
