import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ginra import rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
         "topmetal2": (134, 0)}


# LAYOUT HELPERS

def write_layout(path, shapes, cell="top"):
    """GDS with one cell of rectangles, each (layer, x0, y0, x1, y1) in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for (layer, datatype), x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(path)
    return path


def lines(layer, width, length, gaps):
    """Parallel vertical lines, left to right, with the given gaps between them."""
    shapes, x = [], 0.0
    for gap in [0.0] + list(gaps):
        x += gap
        shapes.append((layer, x, 0.0, x + width, length))
        x += width
    return shapes


def transposed(shapes):
    return [(layer, y0, x0, y1, x1) for layer, x0, y0, x1, y1 in shapes]


def tie(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1), (PSD, x0, y0, x1, y1)]


def nplus(x0, y0, x1, y1):
    return [(ACTIV, x0, y0, x1, y1)]


def run(path, capsys, *options):
    """Exit code, figures and stderr of one in-process run."""
    code = rules.main([str(path), *options])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def measured(tmp_path, capsys, shapes):
    return run(write_layout(tmp_path / "case.gds", shapes), capsys)


# WIDE-LINE SPACING

@pytest.mark.parametrize("gap, code, margin", [(0.20, 1, -0.02), (0.25, 0, 0.03)])
@pytest.mark.parametrize("horizontal", [False, True])
def test_metal1_wide_pair(tmp_path, capsys, gap, code, margin, horizontal):
    shapes = lines(METAL["metal1"], 0.5, 3.0, [gap])
    result, figures, err = measured(tmp_path, capsys, transposed(shapes) if horizontal else shapes)
    assert result == code
    assert figures["metal1_wide_spaces"] == 1
    assert figures["metal1_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert figures["metal1_violations"] == code
    assert figures["violations"] == code
    assert ("metal1: space 0.200 um" in err) == (code == 1)


@pytest.mark.parametrize("length", [0.8, 1.0])
def test_metal1_short_run_is_not_checked(tmp_path, capsys, length):
    result, figures, _ = measured(tmp_path, capsys, lines(METAL["metal1"], 0.5, length, [0.20]))
    assert result == 0
    assert figures["metal1_wide_spaces"] == 0
    assert "metal1_margin_um" not in figures


def test_metal1_line_of_0p3_is_not_wide(tmp_path, capsys):
    result, figures, _ = measured(tmp_path, capsys, lines(METAL["metal1"], 0.3, 3.0, [0.20]))
    assert result == 0
    assert figures["metal1_wide_spaces"] == 0


def test_narrow_arm_of_a_wide_pad_is_not_wide(tmp_path, capsys):
    # A 2 um pad carries a 0.3 um arm, and a 0.3 um line runs 0.2 um from the arm or from the pad.
    layer = METAL["metal1"]
    pad_and_arm = [(layer, 0.0, 0.0, 2.0, 2.0), (layer, 1.7, 2.0, 2.0, 8.0)]
    beside_arm = measured(tmp_path, capsys, pad_and_arm + [(layer, 2.2, 3.0, 2.5, 8.0)])
    beside_pad = measured(tmp_path, capsys, pad_and_arm + [(layer, 2.2, 0.0, 2.5, 1.8)])
    assert beside_arm[0] == 0 and beside_arm[1]["metal1_violations"] == 0
    assert beside_pad[0] == 1 and beside_pad[1]["metal1_violations"] == 1
    assert beside_pad[1]["metal1_margin_um"] == pytest.approx(-0.02, abs=1e-9)


@pytest.mark.parametrize("name, gap, code", [
    ("metal1", 0.23, 0),
    ("metal2", 0.23, 1),
    ("metal2", 0.25, 0),
    ("metal3", 0.23, 1),
    ("metal4", 0.23, 1),
    ("metal5", 0.25, 0),
])
def test_metal_wider_than_0p39(tmp_path, capsys, name, gap, code):
    result, figures, _ = measured(tmp_path, capsys, lines(METAL[name], 0.5, 3.0, [gap]))
    required = 0.22 if name == "metal1" else 0.24
    assert result == code
    assert figures[f"{name}_margin_um"] == pytest.approx(gap - required, abs=1e-9)
    assert figures[f"{name}_violations"] == code


@pytest.mark.parametrize("name, gap, length, code, margin", [
    ("metal1", 0.50, 20.0, 1, -0.10),
    ("metal1", 0.65, 20.0, 0, 0.05),
    ("metal1", 0.50, 8.0, 0, 0.28),  # run not above 10 um
    ("metal4", 0.50, 20.0, 1, -0.10),
    ("metal4", 0.65, 20.0, 0, 0.05),
    ("metal4", 0.50, 8.0, 0, 0.26),
])
def test_width_and_run_past_10um(tmp_path, capsys, name, gap, length, code, margin):
    result, figures, _ = measured(tmp_path, capsys, lines(METAL[name], 12.0, length, [gap]))
    assert result == code
    assert figures[f"{name}_wide_spaces"] == 1
    assert figures[f"{name}_margin_um"] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("gap, code, margin", [(4.0, 1, -1.0), (5.5, 0, 0.5)])
def test_topmetal2_wide_long_pair(tmp_path, capsys, gap, code, margin):
    result, figures, err = measured(tmp_path, capsys, lines(METAL["topmetal2"], 6.0, 60.0, [gap]))
    assert result == code
    assert figures["topmetal2_margin_um"] == pytest.approx(margin, abs=1e-9)
    assert ("topmetal2: space 4.000 um below 5.000 um" in err) == (code == 1)


def test_topmetal2_in_an_inductor_is_not_wide(tmp_path, capsys):
    shapes = lines(METAL["topmetal2"], 6.0, 60.0, [4.0]) + [(IND, -1.0, -1.0, 17.0, 61.0)]
    result, figures, _ = measured(tmp_path, capsys, shapes)
    assert result == 0
    assert figures["topmetal2_wide_spaces"] == 0


@pytest.mark.parametrize("gaps", [[0.25, 0.30], [0.30, 0.25]])
@pytest.mark.parametrize("drawn_reversed", [False, True])
def test_smallest_margin_in_either_order(tmp_path, capsys, gaps, drawn_reversed):
    shapes = lines(METAL["metal1"], 0.5, 3.0, gaps)
    result, figures, _ = measured(tmp_path, capsys, shapes[::-1] if drawn_reversed else shapes)
    assert result == 0
    assert figures["metal1_wide_spaces"] == 2  # the middle line shields the outer pair
    assert figures["metal1_margin_um"] == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("gap, code", [(0.20, 1), (0.30, 0)])
def test_line_inside_a_ring(tmp_path, capsys, gap, code):
    # The ring is one polygon with its hole cut in, as boolean operations write it.
    ring = gdstk.boolean(gdstk.rectangle((-2, -2), (3, 6)), gdstk.rectangle((-1, -1), (2, 5)), "not", layer=8)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    top.add(*ring, gdstk.rectangle((-1 + gap, -1 + gap), (2 - gap, 5 - gap), layer=8))
    library.write_gds(tmp_path / "case.gds")
    result, figures, _ = run(tmp_path / "case.gds", capsys)
    assert len(ring) == 1
    assert result == code
    assert figures["metal1_wide_spaces"] == 4
    assert figures["metal1_margin_um"] == pytest.approx(gap - 0.22, abs=1e-9)
    assert figures["metal1_violations"] == 4 * code


def test_hierarchy_is_flattened(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    line = library.new_cell("line")
    line.add(gdstk.rectangle((0, 0), (0.5, 3.0), layer=8, datatype=0))
    top = library.new_cell("top")
    top.add(gdstk.Reference(line, (0, 0)), gdstk.Reference(line, (0.7, 0)))
    library.write_gds(tmp_path / "case.gds")
    result, figures, _ = run(tmp_path / "case.gds", capsys, "--cell", "top")
    assert result == 1
    assert figures["metal1_margin_um"] == pytest.approx(-0.02, abs=1e-9)


# LATCH-UP

def test_nplus_25um_from_a_tie_fails(tmp_path, capsys):
    result, figures, err = measured(tmp_path, capsys, tie(0, 0, 2, 10) + nplus(22, 0, 27, 10))
    assert result == 1
    assert figures["lub_areas"] == 1
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lub_margin_um"] == pytest.approx(-5.0, abs=0.01)
    assert figures["lub_violations"] == 1
    assert "LU.b: N+ Activ at (22.000, 0.000) to (27.000, 10.000) um" in err


def test_worst_distance_is_euclidean(tmp_path, capsys):
    # The far corner (19, 25) lies 18 um across and 24 um up from the tie corner (1, 1).
    result, figures, _ = measured(tmp_path, capsys, tie(0, 0, 1, 1) + nplus(15, 20, 19, 25))
    assert result == 1
    assert figures["lub_worst_um"] == pytest.approx(30.0, abs=0.01)


def test_nplus_15um_from_a_tie_passes(tmp_path, capsys):
    result, figures, _ = measured(tmp_path, capsys, tie(0, 0, 2, 10) + nplus(12, 0, 17, 10))
    assert result == 0
    assert figures["lub_areas"] == 1
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["lub_margin_um"] == pytest.approx(5.0, abs=0.01)
    assert figures["violations"] == 0


@pytest.mark.parametrize("well", [NWELL, PWELL_BLOCK])
def test_nplus_in_a_well_is_not_counted(tmp_path, capsys, well):
    shapes = tie(0, 0, 2, 10) + nplus(12, 0, 17, 10) + nplus(60, 0, 65, 10) + [(well, 55, -5, 70, 15)]
    result, figures, _ = measured(tmp_path, capsys, shapes)
    assert result == 0
    assert figures["lub_areas"] == 1
    assert figures["lub_worst_um"] == pytest.approx(15.0, abs=0.01)


def test_tie_in_nwell_does_not_count(tmp_path, capsys):
    shapes = tie(0, 0, 2, 10) + [(NWELL, -5, -5, 7, 15)] + tie(-30, 0, -28, 10) + nplus(12, 0, 17, 10)
    result, figures, _ = measured(tmp_path, capsys, shapes)
    assert result == 1
    assert figures["lub_worst_um"] == pytest.approx(45.0, abs=0.01)


@pytest.mark.parametrize("worst_first", [True, False])
def test_largest_distance_in_either_order(tmp_path, capsys, worst_first):
    far, near = nplus(-18, 0, -12, 10), nplus(12, 0, 17, 10)
    areas = far + near if worst_first else near + far
    result, figures, _ = measured(tmp_path, capsys, tie(0, 0, 2, 10) + areas)
    assert result == 0
    assert figures["lub_areas"] == 2
    assert figures["lub_worst_um"] == pytest.approx(18.0, abs=0.01)


def test_no_nplus_measures_nothing(tmp_path, capsys):
    result, figures, err = measured(tmp_path, capsys, tie(0, 0, 2, 10) + lines(METAL["metal1"], 0.5, 3.0, [0.3]))
    assert result == 0
    assert figures["lub_areas"] == 0
    assert "lub_worst_um" not in figures
    assert "LU.b measured nothing" in err


def test_nplus_without_a_tie_fails(tmp_path, capsys):
    result, figures, _ = measured(tmp_path, capsys, nplus(0, 0, 5, 5))
    assert result == 1
    assert figures["lub_worst_um"] == float("inf")


# UNREADABLE INPUT

def assert_unmeasured(result, figures, err):
    assert result == 2
    assert figures == {}
    assert err.startswith("ginra.rules: ")


def test_missing_file(tmp_path, capsys):
    assert_unmeasured(*run(tmp_path / "none.gds", capsys))


def test_garbled_file(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    assert_unmeasured(*run(tmp_path / "garbled.gds", capsys))


def test_truncated_file(tmp_path, capsys):
    data = write_layout(tmp_path / "whole.gds", lines(METAL["metal1"], 0.5, 3.0, [0.3])).read_bytes()
    (tmp_path / "cut.gds").write_bytes(data[: len(data) // 2])
    assert_unmeasured(*run(tmp_path / "cut.gds", capsys))


def test_missing_cell(tmp_path, capsys):
    path = write_layout(tmp_path / "case.gds", lines(METAL["metal1"], 0.5, 3.0, [0.3]))
    assert_unmeasured(*run(path, capsys, "--cell", "ladder"))


def test_two_top_cells_need_a_name(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("first").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.new_cell("second").add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    library.write_gds(tmp_path / "case.gds")
    assert_unmeasured(*run(tmp_path / "case.gds", capsys))
    assert run(tmp_path / "case.gds", capsys, "--cell", "second")[0] == 0


def test_non_manhattan_metal(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("top").add(gdstk.Polygon([(0, 0), (2, 0), (3, 1), (0, 1)], layer=10))
    library.write_gds(tmp_path / "case.gds")
    result, figures, err = run(tmp_path / "case.gds", capsys)
    assert_unmeasured(result, figures, err)
    assert "non-Manhattan" in err


# COMMAND LINE

@pytest.mark.parametrize("gap, code", [(0.20, 1), (0.25, 0)])
def test_command_line(tmp_path, gap, code):
    path = write_layout(tmp_path / "ladder.gds", lines(METAL["metal1"], 0.5, 3.0, [gap]), cell="ladder")
    command = [sys.executable, "-m", "ginra.rules", str(path), "--cell", "ladder"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code
    assert result.stdout.splitlines()[-1] == f"violations = {code}"
