import klayout.db as db
import pytest

from ginra.measure import MeasureError
from ginra.wiring import CUT, SHEET, Wiring, antenna_violations, main

LAYERS = {"metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0)}


def write(path, boxes):
    """A one-cell GDS of (layer name, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def cuts(via, x0, y0, columns, rows):
    return [(via, x0 + 0.48 * i, y0 + 0.48 * j, x0 + 0.48 * i + 0.19, y0 + 0.48 * j + 0.19)
            for i in range(columns) for j in range(rows)]


# RUNS

def test_straight_strip_counts_its_squares(tmp_path):
    wiring = Wiring(write(tmp_path / "strip.gds", [("metal3", 0, 0, 100, 2)]))
    assert wiring.resistance([("metal3", 0, 1), ("metal3", 100, 1)]) == pytest.approx(0.088 * 50, rel=1e-3)
    assert wiring.resistance([("metal3", 20, 1), ("metal3", 70, 1)]) == pytest.approx(0.088 * 25, rel=1e-3)


def test_vertical_strip_takes_its_width_across(tmp_path):
    wiring = Wiring(write(tmp_path / "strip.gds", [("metal1", 0, 0, 4, 80)]))
    assert wiring.resistance([("metal1", 2, 0), ("metal1", 2, 80)]) == pytest.approx(0.110 * 20, rel=1e-3)


def test_narrow_neck_adds_its_own_squares(tmp_path):
    wiring = Wiring(write(tmp_path / "neck.gds", [("metal2", 0, 0, 50, 2), ("metal2", 50, 0.5, 100, 1.5)]))
    wanted = 0.088 * (50 / 2 + 50 / 1)
    assert wiring.resistance([("metal2", 0, 1), ("metal2", 100, 1)]) == pytest.approx(wanted, rel=1e-3)


def test_route_off_its_metal_fails(tmp_path):
    wiring = Wiring(write(tmp_path / "gap.gds", [("metal2", 0, 0, 40, 1), ("metal2", 41, 0, 80, 1)]))
    with pytest.raises(MeasureError, match="leaves metal2"):
        wiring.resistance([("metal2", 0, 0.5), ("metal2", 80, 0.5)])


def test_slanted_run_fails(tmp_path):
    wiring = Wiring(write(tmp_path / "strip.gds", [("metal3", 0, 0, 100, 2)]))
    with pytest.raises(MeasureError, match="not straight"):
        wiring.resistance([("metal3", 0, 0.5), ("metal3", 100, 1.5)])


# VIAS

def crossing(via_count):
    """Metal2 along x and Metal3 along y, crossing on a 2 um square that holds via_count cuts of Via2."""
    boxes = [("metal2", 0, 0, 40, 2), ("metal3", 38, 0, 40, 60)]
    return boxes + cuts("via2", 38.1, 0.1, via_count, 1)


def test_stack_adds_its_cuts_in_parallel(tmp_path):
    wiring = Wiring(write(tmp_path / "stack.gds", crossing(4)))
    path = [("metal2", 0, 1), ("metal2", 39, 1), ("metal3", 39, 1), ("metal3", 39, 60)]
    wanted = 0.088 * (39 / 2) + CUT["via2"] / 4 + 0.088 * (59 / 2)
    assert wiring.resistance(path) == pytest.approx(wanted, rel=2e-3)
    assert wiring.connected(("metal2", 1, 1), ("metal3", 39, 59))


def test_path_broken_by_a_missing_via_fails(tmp_path):
    wiring = Wiring(write(tmp_path / "open.gds", crossing(0)))
    assert not wiring.connected(("metal2", 1, 1), ("metal3", 39, 59))
    with pytest.raises(MeasureError, match="no via2"):
        wiring.resistance([("metal2", 0, 1), ("metal2", 39, 1), ("metal3", 39, 1), ("metal3", 39, 60)])


def test_substrate_and_contacts_join_nothing(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("top")
    for x in (0, 10):
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(x, 0, x + 2, 2))
        cell.shapes(layout.layer(6, 0)).insert(db.DBox(x + 0.9, 0.9, x + 1.06, 1.06))
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 12, 2))
    layout.write(str(tmp_path / "tie.gds"))
    wiring = Wiring(tmp_path / "tie.gds")
    assert not wiring.connected(("metal1", 1, 1), ("metal1", 11, 1))


def test_sheet_resistances_keep_the_thick_metals_lowest():
    assert SHEET["topmetal2"] < SHEET["topmetal1"] < SHEET["metal2"] < SHEET["metal1"]


# INPUTS

def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        Wiring(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    with pytest.raises(MeasureError, match="cannot read"):
        Wiring(path)


def test_unknown_metal_fails(tmp_path):
    wiring = Wiring(write(tmp_path / "strip.gds", [("metal3", 0, 0, 100, 2)]))
    with pytest.raises(MeasureError, match="not a metal"):
        wiring.resistance([("poly", 0, 1), ("poly", 10, 1)])


# ANTENNA REPORT

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>Ant.b_Metal4</name></category>
  <category><name>Ant.e_Metal1</name></category>
 </categories>
 <cells><cell><name>ginra</name></cell></cells>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'{rule}'</category><cell>ginra</cell><values><value>box: (0,0;1,1)</value></values></item>"


def report(tmp_path, rules):
    path = tmp_path / "antenna.lyrdb"
    path.write_text(REPORT.format(items="".join(ITEM.format(rule=rule) for rule in rules)))
    return path


def test_antenna_report_counts_each_rule(tmp_path):
    found = antenna_violations(report(tmp_path, ["Ant.b_Metal4", "Ant.b_Metal4", "Ant.e_Metal1"]))
    assert found == {"Ant.b_Metal4": 2, "Ant.e_Metal1": 1}
    assert main(["antenna", str(tmp_path / "antenna.lyrdb")]) == 1


def test_clean_antenna_report_passes(tmp_path, capsys):
    assert main(["antenna", str(report(tmp_path, []))]) == 0
    assert "antenna_violations = 0" in capsys.readouterr().out


def test_missing_antenna_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="did not run"):
        antenna_violations(tmp_path / "none.lyrdb")
    assert main(["antenna", str(tmp_path / "none.lyrdb")]) == 2


def test_garbled_antenna_report_fails(tmp_path):
    path = tmp_path / "antenna.lyrdb"
    path.write_text("<report-database><items><item>")
    with pytest.raises(MeasureError, match="cannot read"):
        antenna_violations(path)
    path.write_text("<other/>")
    with pytest.raises(MeasureError, match="not a KLayout report"):
        antenna_violations(path)
