# ==============================================================================
# test_rules.py  tests of the layout rule script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

LAYER = {
    "Activ":     (1, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
    "Text":      (63, 0),
}

pytestmark = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")


def write(path, shapes, name="test"):
    """A GDS of one cell holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def measure(tmp_path, shapes, capsys):
    rules.main([str(write(tmp_path / "test.gds", shapes)), "test"])
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: int(value) for name, value in lines}


def run(arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment or dict(os.environ))


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

#   figure    layer        narrow  space  width   run
SPACING = [
    ("m1_e",   "Metal1",    0.16,  0.22,  0.30,   1.0),
    ("m2_e",   "Metal2",    0.20,  0.24,  0.39,   1.0),
    ("m3_e",   "Metal3",    0.20,  0.24,  0.39,   1.0),
    ("m4_e",   "Metal4",    0.20,  0.24,  0.39,   1.0),
    ("m5_e",   "Metal5",    0.20,  0.24,  0.39,   1.0),
    ("m1_f",   "Metal1",    0.16,  0.60, 10.00,  10.0),
    ("m2_f",   "Metal2",    0.20,  0.60, 10.00,  10.0),
    ("m5_f",   "Metal5",    0.20,  0.60, 10.00,  10.0),
    ("tm2_br", "TopMetal2", 2.00,  5.00,  5.00,  50.0),
]

STEP = 0.01


def wide_beside_narrow(layer, width, run, gap, narrow):
    """A wide line over the run and a long narrow line beside it."""
    return [(layer, 0, 0, run, width),
            (layer, -20, width + gap, run + 20, width + gap + narrow)]


@pytest.mark.parametrize("width_step, run_step, gap_step, expected", [
    (+1, +1, -1, 1),
    (+1, +1,  0, 0),
    (+1,  0, -1, 0),
    (+1, -1, -1, 0),
    ( 0, +1, -1, 0),
    (-1, +1, -1, 0),
], ids=["violation", "gap at limit", "run at limit", "run under", "width at limit", "width under"])
@pytest.mark.parametrize("figure, layer, narrow, space, width, run", SPACING, ids=[row[0] for row in SPACING])
def test_wide_spacing_limits(tmp_path, capsys, figure, layer, narrow, space, width, run,
                             width_step, run_step, gap_step, expected):
    shapes = wide_beside_narrow(layer, width + width_step * STEP, run + run_step * STEP,
                                space + gap_step * STEP, narrow)
    found = measure(tmp_path, shapes, capsys)
    assert found[f"{figure}_violations"] == expected
    assert found["wide_space_violations"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_run_decides(tmp_path, capsys, run, expected):
    found = measure(tmp_path, wide_beside_narrow("Metal1", 0.4, run, 0.20, 0.16), capsys)
    assert found["m1_e_violations"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_short_narrow_line_beside_long_wide_line(tmp_path, capsys, run, expected):
    shapes = [("Metal1", 0, 0, 20, 0.4), ("Metal1", 5, 0.6, 5 + run, 0.76)]
    assert measure(tmp_path, shapes, capsys)["m1_e_violations"] == expected


def test_two_wide_lines_count_once(tmp_path, capsys):
    shapes = [("Metal2", 0, 0, 5, 0.5), ("Metal2", 0, 0.7, 5, 1.2)]
    found = measure(tmp_path, shapes, capsys)
    assert found["m2_e_violations"] == 1
    assert found["wide_space_violations"] == 1


def test_notch_of_one_wide_shape_counts(tmp_path, capsys):
    shapes = [("Metal1", 0, 0, 3, 0.4), ("Metal1", 0, 0.6, 3, 1.0), ("Metal1", 2.5, 0, 3, 1.0)]
    assert measure(tmp_path, shapes, capsys)["m1_e_violations"] == 1


@pytest.mark.parametrize("wide_length, expected", [(0.9, 0), (1.1, 1)])
def test_run_counts_beside_wide_part_only(tmp_path, capsys, wide_length, expected):
    shapes = [("Metal1", 0, 0, wide_length, 0.4), ("Metal1", 0, 0.24, 5, 0.4), ("Metal1", -5, 0.6, 10, 0.76)]
    assert measure(tmp_path, shapes, capsys)["m1_e_violations"] == expected


def test_topmetal2_not_checked_in_inductor(tmp_path, capsys):
    shapes = wide_beside_narrow("TopMetal2", 6, 60, 4, 2) + [("IND", -30, -10, 90, 20)]
    assert measure(tmp_path, shapes, capsys)["tm2_br_violations"] == 0


def test_layers_do_not_mix(tmp_path, capsys):
    shapes = [("Metal1", 0, 0, 5, 0.5), ("Metal2", 0, 0.7, 5, 0.9)]
    assert measure(tmp_path, shapes, capsys)["wide_space_violations"] == 0


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(x, y, size=1.0):
    return [("Activ", x, y, x + size, y + size), ("pSD", x - 0.1, y - 0.1, x + size + 0.1, y + size + 0.1)]


@pytest.mark.parametrize("distance, expected", [(19, 0), (21, 1)])
def test_nplus_distance_to_tie(tmp_path, capsys, distance, expected):
    shapes = tie(0, 0) + [("Activ", 1 + distance, 0, 1 + distance + 0.5, 1)]
    found = measure(tmp_path, shapes, capsys)
    assert found["lu_b_violations"] == expected
    assert found["lu_b_nplus_areas"] == 1
    assert found["lu_b_ties"] == 1


def test_far_portion_of_nplus_counts(tmp_path, capsys):
    shapes = tie(0, 0) + [("Activ", 16, 0, 22, 1)]
    assert measure(tmp_path, shapes, capsys)["lu_b_violations"] == 1


@pytest.mark.parametrize("offset, expected", [(13.5, 0), (14.5, 1)])
def test_distance_is_euclidean(tmp_path, capsys, offset, expected):
    corner = 1 + offset
    shapes = tie(0, 0) + [("Activ", corner, corner, corner + 0.5, corner + 0.5)]
    assert measure(tmp_path, shapes, capsys)["lu_b_violations"] == expected


def test_nplus_in_nwell_needs_no_tie(tmp_path, capsys):
    shapes = [("NWell", 0, 0, 10, 10), ("Activ", 4, 4, 6, 6), ("Metal1", 4, 4, 6, 6)]
    found = measure(tmp_path, shapes, capsys)
    assert found["lu_b_violations"] == 0
    assert found["lu_b_nplus_areas"] == 0


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = [("NWell", -2, -2, 3, 3)] + tie(0, 0) + [("Activ", 8, 0, 9, 1)]
    found = measure(tmp_path, shapes, capsys)
    assert found["lu_b_ties"] == 0
    assert found["lu_b_violations"] == 1


def test_tie_ring_covers_its_inside(tmp_path, capsys):
    ring = [("Activ", 0, 0, 36, 1), ("Activ", 0, 35, 36, 36), ("Activ", 0, 0, 1, 36), ("Activ", 35, 0, 36, 36),
            ("pSD", -0.1, -0.1, 36.1, 1.1), ("pSD", -0.1, 34.9, 36.1, 36.1),
            ("pSD", -0.1, -0.1, 1.1, 36.1), ("pSD", 34.9, -0.1, 36.1, 36.1)]
    assert measure(tmp_path, ring + [("Activ", 17, 17, 19, 19)], capsys)["lu_b_violations"] == 0


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def clean(tmp_path):
    return write(tmp_path / "clean.gds", tie(0, 0) + [("Activ", 5, 0, 6, 1), ("Metal1", 0, 0, 5, 0.5)])


def test_clean_layout_prints_zero(tmp_path):
    done = run([clean(tmp_path), "test"])
    assert done.returncode == 0, done.stderr
    assert "lu_b_violations = 0" in done.stdout
    assert "wide_space_violations = 0" in done.stdout


def test_only_top_cell_is_found(tmp_path):
    assert run([clean(tmp_path)]).returncode == 0


def assert_fails(done):
    assert done.returncode != 0
    assert done.stderr.strip()
    assert "violations" not in done.stdout


def test_missing_file_fails(tmp_path):
    assert_fails(run([tmp_path / "absent.gds", "test"]))


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.gds").write_bytes(b"")
    assert_fails(run([tmp_path / "empty.gds", "test"]))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    assert_fails(run([tmp_path / "garbled.gds", "test"]))


def test_truncated_file_fails(tmp_path):
    data = clean(tmp_path).read_bytes()
    (tmp_path / "truncated.gds").write_bytes(data[: len(data) // 2])
    assert_fails(run([tmp_path / "truncated.gds", "test"]))


def test_missing_top_cell_fails(tmp_path):
    assert_fails(run([clean(tmp_path), "comparator"]))


def test_layout_without_checked_layers_fails(tmp_path):
    assert_fails(run([write(tmp_path / "text.gds", [("Text", 0, 0, 1, 1)]), "test"]))


def test_unset_kit_root_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    assert_fails(run([clean(tmp_path), "test"], environment))


def test_wrong_kit_root_fails(tmp_path):
    assert_fails(run([clean(tmp_path), "test"], dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))))


def test_layer_missing_from_map_fails(tmp_path):
    original = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    copy = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    copy.parent.mkdir(parents=True)
    copy.write_text(original.read_text().replace("<name>Metal3.drawing</name>", "<name>Metal3.unknown</name>"))
    assert_fails(run([clean(tmp_path), "test"], dict(os.environ, PDK_ROOT=str(tmp_path / "kit"))))
