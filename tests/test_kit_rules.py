import math
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from finebias import kit_rules

# SG13G2 layer numbers, typed here independently of the script
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METALS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)


def write_gds(folder, shapes, name="top.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    path = folder / name
    layout.write(str(path))
    return path


def figures(folder, shapes, capsys):
    status = kit_rules.main([str(write_gds(folder, shapes))])
    out = capsys.readouterr().out
    assert status == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def beside(layer, wide, space, run, side, length=None, neighbour_width=0.2):
    """A wide line along y and a neighbour at the given space, on its left (-1) or right (+1)."""
    length = length or run + 2
    line = (layer, (0, 0, wide, length))
    start = (length - run) / 2
    if side > 0:
        other = (layer, (wide + space, start, wide + space + neighbour_width, start + run))
    else:
        other = (layer, (-space - neighbour_width, start, -space, start + run))
    return [line, other]


# Wide-line spacing

SIDES = pytest.mark.parametrize("side", [-1, 1], ids=["left", "right"])


@SIDES
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.22, 0)])
def test_metal1_space_edge(tmp_path, capsys, side, space, expected):
    result = figures(tmp_path, beside(METAL1, 0.31, space, 3.0, side), capsys)
    assert result["metal1_wide_space_violations"] == expected
    assert result["metal2to5_wide_space_violations"] == 0
    assert result["kit_rule_violations"] == expected


@SIDES
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal1_run_edge(tmp_path, capsys, side, run, expected):
    result = figures(tmp_path, beside(METAL1, 0.31, 0.21, run, side, length=5.0), capsys)
    assert result["metal1_wide_space_violations"] == expected


def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path, capsys):
    result = figures(tmp_path, beside(METAL1, 0.30, 0.21, 3.0, 1), capsys)
    assert result["metal1_wide_space_violations"] == 0


def test_two_wide_lines_make_one_violation(tmp_path, capsys):
    shapes = beside(METAL1, 0.31, 0.21, 3.0, 1, neighbour_width=0.31)
    assert figures(tmp_path, shapes, capsys)["metal1_wide_space_violations"] == 1


def test_short_wide_line_beside_long_neighbour(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 0.31, 0.9)), (METAL1, (0.52, -2, 0.72, 3))]
    assert figures(tmp_path, shapes, capsys)["metal1_wide_space_violations"] == 0


def test_notch_of_one_wide_shape(tmp_path, capsys):
    shapes = [(METAL1, (0, 0, 0.31, 3)), (METAL1, (0.52, 0, 0.83, 3)), (METAL1, (0, -0.31, 0.83, 0))]
    assert figures(tmp_path, shapes, capsys)["metal1_wide_space_violations"] == 1


def test_wide_lines_on_both_sides(tmp_path, capsys):
    shapes = beside(METAL1, 0.31, 0.21, 3.0, 1) + beside(METAL1, 0.31, 0.21, 3.0, -1)[1:]
    assert figures(tmp_path, shapes, capsys)["metal1_wide_space_violations"] == 2


@pytest.mark.parametrize("metal", METALS)
@SIDES
@pytest.mark.parametrize("wide, space, expected", [(0.40, 0.23, 1), (0.40, 0.24, 0), (0.39, 0.23, 0)])
def test_metal2to5_space_edge(tmp_path, capsys, metal, side, wide, space, expected):
    result = figures(tmp_path, beside(METALS[metal], wide, space, 3.0, side), capsys)
    assert result["metal2to5_wide_space_violations"] == expected
    assert result["metal2to5_wide_long_space_violations"] == 0
    assert result["metal1_wide_space_violations"] == 0


@SIDES
@pytest.mark.parametrize("wide, space, run, expected", [
    (10.1, 0.59, 10.1, 1),
    (10.1, 0.60, 10.1, 0),
    (10.1, 0.59, 9.9, 0),
    (10.0, 0.59, 10.1, 0),
])
def test_metal2to5_wide_long_edge(tmp_path, capsys, side, wide, space, run, expected):
    result = figures(tmp_path, beside(METALS["Metal3"], wide, space, run, side), capsys)
    assert result["metal2to5_wide_long_space_violations"] == expected
    assert result["metal2to5_wide_space_violations"] == 0


@SIDES
@pytest.mark.parametrize("wide, space, run, expected", [
    (5.1, 4.9, 51, 1),
    (5.1, 5.0, 51, 0),
    (5.1, 4.9, 49, 0),
    (5.0, 4.9, 51, 0),
])
def test_topmetal2_edge(tmp_path, capsys, side, wide, space, run, expected):
    shapes = beside(TOPMETAL2, wide, space, run, side, neighbour_width=2.0)
    result = figures(tmp_path, shapes, capsys)
    assert result["topmetal2_wide_space_violations"] == expected
    assert result["kit_rule_violations"] == expected


# LU.b

TIE = [(ACTIV, (-1, -1, 0, 0)), (PSD, (-1.5, -1.5, 0.5, 0.5))]


@pytest.mark.parametrize("far, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_distance_along_an_axis(tmp_path, capsys, far, expected):
    result = figures(tmp_path, TIE + [(ACTIV, (far - 2, -1, far, 0))], capsys)
    assert result["lu_b_far_um"] == pytest.approx(far, abs=0.01)
    assert result["lu_b_violations"] == expected
    assert result["kit_rule_violations"] == expected


@pytest.mark.parametrize("far, expected", [(19.0, 0), (21.0, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, capsys, far, expected):
    corner = (0.6 * far, 0.8 * far)
    shapes = TIE + [(ACTIV, (corner[0] - 1, corner[1] - 1, *corner))]
    result = figures(tmp_path, shapes, capsys)
    assert result["lu_b_far_um"] == pytest.approx(far, abs=0.01)
    assert result["lu_b_violations"] == expected


def test_lu_b_counts_every_part_of_an_area(tmp_path, capsys):
    result = figures(tmp_path, TIE + [(ACTIV, (5, -1, 25, 0))], capsys)
    assert result["lu_b_far_um"] == pytest.approx(25.0, abs=0.01)
    assert result["lu_b_violations"] == 1


def test_lu_b_ignores_n_plus_in_nwell(tmp_path, capsys):
    shapes = TIE + [(ACTIV, (17, -1, 19, 0)), (ACTIV, (40, -1, 42, 0)), (NWELL, (38, -3, 44, 2))]
    result = figures(tmp_path, shapes, capsys)
    assert result["lu_b_far_um"] == pytest.approx(19.0, abs=0.01)
    assert result["lu_b_violations"] == 0


def test_lu_b_tie_in_nwell_is_no_substrate_tie(tmp_path, capsys):
    shapes = TIE + [(NWELL, (-3, -3, 2, 2)), (ACTIV, (5, -1, 6, 0))]
    result = figures(tmp_path, shapes, capsys)
    assert math.isinf(result["lu_b_far_um"])
    assert result["lu_b_violations"] == 1


def test_lu_b_ring_tie_reaches_inwards(tmp_path, capsys):
    ring = [(0, 0, 60, 1), (0, 59, 60, 60), (0, 0, 1, 60), (59, 0, 60, 60)]
    shapes = [(ACTIV, box) for box in ring] + [(PSD, box) for box in ring] + [(ACTIV, (26, 26, 34, 34))]
    result = figures(tmp_path, shapes, capsys)
    assert result["lu_b_far_um"] == pytest.approx(29.0, abs=0.01)
    assert result["lu_b_violations"] == 1


# Files that can't be measured

def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "-m", "finebias.kit_rules", str(tmp_path / "none.gds")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "kit_rule_violations" not in run.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert kit_rules.main([str(path)]) != 0


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    assert kit_rules.main([str(path)]) != 0


def test_file_without_measured_shapes_fails(tmp_path):
    path = write_gds(tmp_path, [((9, 0), (0, 0, 1, 1)), ((8, 1), (0, 0, 1, 1))])
    assert kit_rules.main([str(path)]) != 0



# Several cells in one run

def test_figures_add_up_over_several_files(tmp_path, capsys):
    clean = tmp_path / "clean"
    clean.mkdir()
    first = write_gds(clean, [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))])
    second = write_gds(tmp_path, [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))])
    assert kit_rules.main([str(first), str(second)]) == 0
    out = capsys.readouterr().out
    assert "kit_rule_violations = 0" in out
    assert out.count("_kit_rule_violations = 0") == 2
