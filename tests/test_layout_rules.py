import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "layout_rules.py"
sys.path.insert(0, str(ROOT / "tools"))
import layout_rules  # noqa: E402

ACTIV = layout_rules.ACTIV
PSD = layout_rules.PSD
NWELL = layout_rules.NWELL
METALS = layout_rules.METALS


# DRAWING
def draw(path, shapes, children=()):
    """Write a GDS of boxes in um; children are (shapes, x, y) placed as instances of their own cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for number, (child_shapes, x, y) in enumerate(children):
        child = layout.create_cell(f"CHILD{number}")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# a tie 10 um tall with its right edge on x = 0
LEFT_TIE = tie(-1, 0, 0, 10)


def measure(tmp_path, shapes, children=()):
    figures = layout_rules.measure(draw(tmp_path / "block.gds", shapes, children))
    return {name: float(value) for name, value in figures.items()}


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# LATCH-UP
@pytest.mark.parametrize("right, violations", [(19, 0), (20, 0), (20.001, 1), (21.5, 1)])
def test_lub_limit(tmp_path, right, violations):
    figures = measure(tmp_path, LEFT_TIE + nplus(right - 1, 2, right, 8))
    assert figures["lub_violations"] == violations
    assert figures["lub_far_um"] == pytest.approx(right, abs=0.001)


def test_lub_area_partly_beyond(tmp_path):
    figures = measure(tmp_path, LEFT_TIE + nplus(5, 2, 20.5, 8))
    assert figures["lub_violations"] == 1
    assert figures["lub_far_um"] == pytest.approx(20.5, abs=0.001)


def test_lub_one_violation_among_clean_areas(tmp_path):
    shapes = LEFT_TIE + nplus(21, 2, 21.5, 8) + nplus(2, 2, 3, 8) + nplus(10, 2, 12, 8)
    figures = measure(tmp_path, shapes)
    assert figures["lub_violations"] == 1
    assert figures["lub_far_um"] == pytest.approx(21.5, abs=0.001)


@pytest.mark.parametrize("corner, violations, far", [(14, 0, 19.799), (15, 1, 21.213)])
def test_lub_is_euclidean(tmp_path, corner, violations, far):
    figures = measure(tmp_path, tie(-1, -1, 0, 0) + nplus(0.5, 0.5, corner, corner))
    assert figures["lub_violations"] == violations
    assert figures["lub_far_um"] == pytest.approx(far, abs=0.003)


@pytest.mark.parametrize("right_tie, violations, far", [(40, 0, 20), (42, 1, 21)])
def test_lub_nearest_tie_in_both_orders(tmp_path, right_tie, violations, far):
    for ties in (LEFT_TIE + tie(right_tie, 0, right_tie + 1, 10), tie(right_tie, 0, right_tie + 1, 10) + LEFT_TIE):
        figures = measure(tmp_path, ties + nplus(15, 2, right_tie - 15, 8))
        assert figures["lub_violations"] == violations
        assert figures["lub_far_um"] == pytest.approx(far, abs=0.001)


def test_lub_farthest_area_in_both_orders(tmp_path):
    for areas in (nplus(11, 2, 12, 8) + nplus(17, 2, 18, 8), nplus(17, 2, 18, 8) + nplus(11, 2, 12, 8)):
        figures = measure(tmp_path, LEFT_TIE + areas)
        assert figures["lub_far_um"] == pytest.approx(18, abs=0.001)


def test_lub_skips_nplus_in_nwell(tmp_path):
    figures = measure(tmp_path, LEFT_TIE + nplus(40, 2, 41, 8) + [(NWELL, (38, 0, 43, 10))])
    assert figures == {"lub_violations": 0, "lub_far_um": 0, "space_violations": 0}
    figures = measure(tmp_path, LEFT_TIE + nplus(40, 2, 41, 8) + [(NWELL, (38, 0, 43, 10))] + nplus(18, 2, 19, 8))
    assert figures["lub_violations"] == 0
    assert figures["lub_far_um"] == pytest.approx(19, abs=0.001)


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = LEFT_TIE + nplus(24, 2, 25, 8) + tie(26, 2, 27, 8) + [(NWELL, (25.5, 0, 30, 10))]
    figures = measure(tmp_path, shapes)
    assert figures["lub_violations"] == 1
    assert figures["lub_far_um"] == pytest.approx(25, abs=0.001)


def test_lub_reads_through_hierarchy(tmp_path):
    figures = measure(tmp_path, nplus(118, 2, 119, 8), children=[(LEFT_TIE, 100, 0)])
    assert figures["lub_violations"] == 0
    assert figures["lub_far_um"] == pytest.approx(19, abs=0.001)
    figures = measure(tmp_path, LEFT_TIE, children=[(nplus(0, 2, 1, 8), 20.5, 0)])
    assert figures["lub_violations"] == 1
    assert figures["lub_far_um"] == pytest.approx(21.5, abs=0.001)


def test_lub_without_tie_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no substrate tie"):
        measure(tmp_path, nplus(0, 0, 1, 1))


def test_expected_nplus_missing_fails(tmp_path):
    path = draw(tmp_path / "metal.gds", [(METALS["Metal1"], (0, 0, 1, 5))])
    assert layout_rules.measure(path)["lub_far_um"] == "0.000"
    with pytest.raises(layout_rules.RuleError, match="no N\\+ Activ"):
        layout_rules.measure(path, expect_nplus=True)


# WIDE-METAL SPACING
def pair(layer, width, gap, run, other=0.2):
    """A line of the given width 2 um longer than the run, and a neighbour beside it along the run."""
    return [(METALS[layer], (0, -1, width, run + 1)), (METALS[layer], (width + gap, 0, width + gap + other, run))]


CASES = [
    # layer, width, gap, run, neighbour width, violations
    ("Metal1", 0.5, 0.2, 2, 0.2, 1),
    ("Metal1", 0.5, 0.219, 2, 0.2, 1),
    ("Metal1", 0.5, 0.22, 2, 0.2, 0),
    ("Metal1", 0.3, 0.2, 2, 0.2, 0),
    ("Metal1", 0.301, 0.2, 2, 0.2, 1),
    ("Metal1", 0.5, 0.2, 1, 0.2, 0),
    ("Metal1", 0.5, 0.2, 1.001, 0.2, 1),
    ("Metal1", 0.5, 0.23, 2, 0.2, 0),
    ("Metal2", 0.4, 0.23, 2, 0.2, 1),
    ("Metal2", 0.4, 0.24, 2, 0.2, 0),
    ("Metal2", 0.39, 0.23, 2, 0.2, 0),
    ("Metal2", 0.391, 0.23, 2, 0.2, 1),
    ("Metal2", 0.35, 0.21, 2, 0.2, 0),
    ("Metal2", 0.4, 0.23, 1, 0.2, 0),
    ("Metal3", 0.4, 0.23, 2, 0.2, 1),
    ("Metal4", 0.4, 0.23, 2, 0.2, 1),
    ("Metal5", 0.4, 0.23, 2, 0.2, 1),
    ("Metal5", 0.4, 0.24, 2, 0.2, 0),
    ("Metal1", 10.01, 0.59, 10.01, 1, 1),
    ("Metal1", 10.01, 0.6, 10.01, 1, 0),
    ("Metal1", 10, 0.59, 10.01, 1, 0),
    ("Metal1", 10.01, 0.59, 10, 1, 0),
    ("Metal3", 10.01, 0.59, 10.01, 1, 1),
    ("Metal3", 10.01, 0.6, 10.01, 1, 0),
    ("Metal3", 10, 0.59, 10.01, 1, 0),
    ("Metal3", 10.01, 0.59, 10, 1, 0),
    ("TopMetal2", 5.01, 4.99, 50.01, 2, 1),
    ("TopMetal2", 5.01, 5, 50.01, 2, 0),
    ("TopMetal2", 5, 4.99, 50.01, 2, 0),
    ("TopMetal2", 5.01, 4.99, 50, 2, 0),
    ("TopMetal2", 5.01, 2.5, 20, 2, 0),
]


@pytest.mark.parametrize("layer, width, gap, run, other, violations", CASES)
def test_wide_space(tmp_path, layer, width, gap, run, other, violations):
    figures = measure(tmp_path, pair(layer, width, gap, run, other))
    assert figures["space_violations"] == violations


def test_wide_space_classes_add_up(tmp_path):
    shapes = (pair("Metal1", 0.5, 0.2, 2) + pair("Metal2", 0.4, 0.23, 2) + pair("Metal4", 10.01, 0.59, 10.01, 1)
              + pair("TopMetal2", 5.01, 4.99, 50.01, 2))
    assert measure(tmp_path, shapes)["space_violations"] == 4


def test_wide_space_both_lines_wide_count_once(tmp_path):
    assert measure(tmp_path, pair("Metal2", 0.5, 0.23, 3, 0.5))["space_violations"] == 1


def test_wide_space_neighbours_on_both_sides(tmp_path):
    shapes = pair("Metal1", 0.5, 0.2, 2) + [(METALS["Metal1"], (-0.4, 0, -0.2, 2))]
    assert measure(tmp_path, shapes)["space_violations"] == 2


def test_wide_space_other_layer_is_apart(tmp_path):
    shapes = [(METALS["Metal1"], (0, 0, 0.5, 4)), (METALS["Metal2"], (0.7, 0, 0.9, 2))]
    assert measure(tmp_path, shapes)["space_violations"] == 0


def test_wide_space_stubs_of_the_same_line(tmp_path):
    metal = METALS["Metal1"]
    shapes = [(metal, (0, 0, 2, 2)), (metal, (2, 0.8, 6, 1.0)), (metal, (0.9, 2, 1.1, 6))]
    assert measure(tmp_path, shapes)["space_violations"] == 0


def test_wide_space_notch_counts(tmp_path):
    metal = METALS["Metal1"]
    shapes = [(metal, (0, 0, 0.5, 4)), (metal, (0.5, 0, 0.9, 0.2)), (metal, (0.7, 0, 0.9, 4))]
    assert measure(tmp_path, shapes)["space_violations"] == 1


# COMMAND LINE
def test_figures_printed(tmp_path):
    path = draw(tmp_path / "block.gds", LEFT_TIE + nplus(20.5, 2, 21.5, 8) + pair("Metal1", 0.5, 0.2, 2))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["lub_violations = 1", "lub_far_um = 21.500", "space_violations = 1"]
    assert "LU.b" in result.stderr and "Metal1" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert result.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "unreadable" in result.stderr
    assert result.stdout == ""


def test_text_file_fails(tmp_path):
    path = tmp_path / "block.gds"
    path.write_text("lub_violations = 0\n")
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_empty_layout_fails(tmp_path):
    result = run(draw(tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "no shapes" in result.stderr


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("ONE", "TWO"):
        layout.create_cell(name).shapes(layout.layer(*METALS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    result = run(tmp_path / "two.gds")
    assert result.returncode != 0
    assert "one top cell" in result.stderr


def test_no_tie_fails_on_the_command_line(tmp_path):
    result = run(draw(tmp_path / "block.gds", nplus(0, 0, 1, 1)))
    assert result.returncode != 0
    assert result.stdout == ""


# KIT NUMBERS
def test_layers_and_values_match_the_kit():
    decks = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"
    layers = dict((name, (int(layer), int(datatype))) for name, layer, datatype in
                  re.findall(r"(?m)^(\w+) = get_polygons\((\d+), (\d+)\)", (decks / "layers_def.drc").read_text()))
    assert layers["activ_drw"] == ACTIV
    assert layers["psd_drw"] == PSD
    assert layers["nsd_block"] == layout_rules.NSD_BLOCK
    assert layers["nwell_drw"] == NWELL
    assert layers["pwell_block"] == layout_rules.PWELL_BLOCK
    assert layers["digisub_drw"] == layout_rules.DIGISUB
    for name, layer in METALS.items():
        assert layers[f"{name.lower()}_drw"] == layer

    rules = json.loads((decks / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules["LU_b"] == layout_rules.LATCHUP_UM
    kit = {("Metal1", rules["M1_e_w"], rules["M1_e_cr"], rules["M1_e"]),
           ("Metal1", rules["M1_f_w"], rules["M1_f_cr"], rules["M1_f"]),
           ("TopMetal2", rules["TM2_bR_w"], rules["TM2_bR_cr"], rules["TM2_bR"])}
    for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
        kit |= {(name, rules["Mn_e_w"], rules["Mn_e_cr"], rules["Mn_e"]),
                (name, rules["Mn_f_w"], rules["Mn_f_cr"], rules["Mn_f"])}
    assert set(layout_rules.WIDE_SPACE) == kit
