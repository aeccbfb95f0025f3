import shutil
from pathlib import Path

import klayout.db as db
import pytest

from ginra.measure import MeasureError
from ginra.wiring import (CUT, LEF_METALS, LEF_PINS, SHEET, Wiring, antenna_violations, lef_open_area,
                          lef_pin_errors, magic_lef_script, main, route_findings)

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


# LEF OBSTRUCTIONS

LEF = """VERSION 5.7 ;
MACRO ginra
  CLASS BLOCK ;
  SIZE 100.000 BY 205.000 ;
  SYMMETRY X Y ;
{pins}  OBS
{layers}  END
END ginra
END LIBRARY
"""
PIN_TEXT = """  PIN {name}
    DIRECTION {direction} ;
    USE {use} ;
    PORT
      LAYER Metal4 ;
        RECT {x0:.3f} 0.000 {x1:.3f} 1.000 ;
    END
  END {name}
"""


def lef(tmp_path, rects, pins=None):
    """A LEF of one 100 by 205 um macro with the given {layer: [(x0, y0, x1, y1)]} obstructions and pins."""
    pins = LEF_PINS if pins is None else pins
    text = "".join(PIN_TEXT.format(name=name, direction=direction, use=use, x0=2.0 * index, x1=2.0 * index + 1)
                   for index, (name, (direction, use)) in enumerate(pins.items()))
    layers = "".join(f"      LAYER {layer} ;\n" + "".join(f"        RECT {x0} {y0} {x1} {y1} ;\n"
                                                         for x0, y0, x1, y1 in boxes)
                     for layer, boxes in rects.items())
    path = tmp_path / "ginra.lef"
    path.write_text(LEF.format(pins=text, layers=layers))
    return path


def test_whole_outline_obstructed_passes(tmp_path, capsys):
    rects = {layer: [(0, 0, 100, 205)] for layer in LEF_METALS}
    rects["TopMetal2"] = [(0, 4, 100, 205), (3.5, 0, 100, 4)]
    assert lef_open_area(lef(tmp_path, rects), "ginra") == {layer: 0.0 for layer in LEF_METALS}
    assert main(["lef", str(tmp_path / "ginra.lef")]) == 0
    assert "lef_open_layers = 0" in capsys.readouterr().out


def test_open_part_of_a_layer_is_measured(tmp_path):
    rects = {layer: [(0, 0, 100, 205)] for layer in LEF_METALS}
    rects["Metal3"] = [(0, 0, 100, 105), (0, 105, 40, 205)]
    rects["Metal5"] = [(0, 0, 100, 195)]
    found = lef_open_area(lef(tmp_path, rects), "ginra")
    assert found["Metal3"] == pytest.approx(60 * 100)
    assert found["Metal5"] == pytest.approx(100 * 10)
    assert found["Metal1"] == 0.0
    assert main(["lef", str(tmp_path / "ginra.lef")]) == 1


def test_layer_missing_from_obs_is_open(tmp_path):
    rects = {layer: [(0, 0, 100, 205)] for layer in LEF_METALS if layer != "TopMetal1"}
    assert lef_open_area(lef(tmp_path, rects), "ginra")["TopMetal1"] == pytest.approx(100 * 200)


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        lef_open_area(tmp_path / "none.lef", "ginra")
    assert main(["lef", str(tmp_path / "none.lef")]) == 2
    path = lef(tmp_path, {"Metal1": [(0, 0, 100, 205)]})
    with pytest.raises(MeasureError, match="no complete macro"):
        lef_open_area(path, "other")
    path.write_text(path.read_text().replace("RECT 0 0 100 205", "RECT 0 0 x 205"))
    with pytest.raises(MeasureError, match="cannot read"):
        lef_open_area(path, "ginra")
    path = lef(tmp_path, {"Metal1": [(0, 0, 100, 205)]})
    path.write_text(path.read_text().replace("  SIZE 100.000 BY 205.000 ;\n", ""))
    with pytest.raises(MeasureError, match="no SIZE"):
        lef_open_area(path, "ginra")


# LEF PINS

COVERED = {layer: [(0, 0, 100, 205)] for layer in LEF_METALS}


def test_pins_with_their_direction_and_use_pass(tmp_path, capsys):
    path = lef(tmp_path, COVERED)
    assert lef_pin_errors(path, "ginra") == []
    assert main(["lef", str(path)]) == 0
    assert "lef_pin_errors = 0" in capsys.readouterr().out


def test_missing_pin_fails(tmp_path, capsys):
    pins = {name: value for name, value in LEF_PINS.items() if name != "pd"}
    path = lef(tmp_path, COVERED, pins)
    assert lef_pin_errors(path, "ginra") == ["pin pd is missing"]
    assert main(["lef", str(path)]) == 1
    assert "lef_pin_errors = 1" in capsys.readouterr().out


def test_supply_without_its_use_fails(tmp_path):
    pins = dict(LEF_PINS, vdd=("INOUT", "SIGNAL"))
    (error,) = lef_pin_errors(lef(tmp_path, COVERED, pins), "ginra")
    assert "pin vdd" in error and "USE SIGNAL" in error


def test_exchanged_directions_fail_on_both_pins(tmp_path):
    pins = dict(LEF_PINS, out=("INPUT", "ANALOG"), vref=("OUTPUT", "ANALOG"))
    errors = lef_pin_errors(lef(tmp_path, COVERED, pins), "ginra")
    assert len(errors) == 2
    assert any(error.startswith("pin out has DIRECTION INPUT") for error in errors)
    assert any(error.startswith("pin vref has DIRECTION OUTPUT") for error in errors)


def test_pin_without_direction_and_an_unknown_pin_fail(tmp_path):
    path = lef(tmp_path, COVERED, dict(LEF_PINS, extra=("INPUT", "SIGNAL")))
    path.write_text(path.read_text().replace("    DIRECTION INPUT ;\n    USE ANALOG ;\n", "", 1))
    errors = lef_pin_errors(path, "ginra")
    assert errors == ["pin vref has DIRECTION None and USE None, not INPUT and ANALOG",
                      "pin extra is not one of the macro's pins"]


def test_missing_symmetry_fails(tmp_path):
    path = lef(tmp_path, COVERED)
    path.write_text(path.read_text().replace("  SYMMETRY X Y ;\n", ""))
    assert lef_pin_errors(path, "ginra") == ["SYMMETRY is '', not 'X Y'"]


def test_magic_script_sets_every_pin_before_writing():
    script = magic_lef_script("in.gds", "out.lef").splitlines()
    calls = [line.split()[1:] for line in script if line.startswith("pin_properties ")]
    assert calls == [[name, direction.lower(), use.lower()] for name, (direction, use) in LEF_PINS.items()]
    assert ["vdd", "inout", "power"] in calls and ["out", "output", "analog"] in calls
    assert script.index("lef write out.lef -hide -pinonly") > max(
        index for index, line in enumerate(script) if line.startswith("pin_properties "))
    assert "        exit 1" in script


# ROUTING IN A CHIP FLOW
# Runs of layout/lef_route.tcl: clean is this macro's LEF, landed_lef the landed macro's LEF without
# pin properties (2.0 um vdd, no pd), and congestion that LEF with the macro placed 20.8 um from the
# die's corner instead of 20 um, where FastRoute stopped.

CASES = Path(__file__).resolve().parent / "cases" / "lef_route"


def case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def test_clean_route_passes(tmp_path, capsys):
    figures, problems = route_findings(case(tmp_path, "clean"))
    assert problems == []
    assert figures == {"route_signal_nets": 12, "route_routed_nets": 12, "route_violations": 0}
    assert main(["route", str(tmp_path / "clean"), "--status", "0"]) == 0
    assert "route_problems = 0" in capsys.readouterr().out


def test_landed_lef_fails_on_its_supplies_and_pins(tmp_path):
    _, problems = route_findings(case(tmp_path, "landed_lef"))
    assert "vdd reads as SIGNAL in OpenROAD, not POWER" in problems
    assert "vss reads as SIGNAL in OpenROAD, not GROUND" in problems
    assert "unrouted nets: pd" in problems
    assert any("DRT-0419" in problem for problem in problems)
    assert main(["route", str(tmp_path / "landed_lef"), "--status", "0"]) == 1


def test_congestion_stop_fails(tmp_path):
    _, problems = route_findings(case(tmp_path, "congestion"), status=1)
    assert "OpenROAD exited with status 1" in problems
    assert any("GRT-0116" in problem for problem in problems)
    assert any("stops before its end" in problem for problem in problems)
    assert any("unrouted nets: vref fb out" in problem for problem in problems)


def test_access_error_fails(tmp_path):
    folder = case(tmp_path, "clean")
    log = folder / "openroad.log"
    log.write_text(log.read_text() + "[ERROR DRT-0073] No access point for u_dac/vdd (ginra).\n")
    _, problems = route_findings(folder)
    assert problems == ["[ERROR DRT-0073] No access point for u_dac/vdd (ginra)."]


def test_violations_fail(tmp_path):
    folder = case(tmp_path, "clean")
    (folder / "drc.rpt").write_text("violation type: Short\n\tsrcs: net:b0 net:b1\n"
                                    "\tbbox = (190.0, 0.0) - (191.0, 1.0) on Layer Metal4\n")
    log = folder / "openroad.log"
    log.write_text(log.read_text() + "[INFO DRT-0199]   Number of violations = 1.\n")
    figures, problems = route_findings(folder)
    assert figures["route_violations"] == 1
    assert problems == ["the detailed router ended with 1 violations", f"{folder / 'drc.rpt'} lists 1 violations"]


def test_unrouted_net_and_unknown_warning_fail(tmp_path):
    folder = case(tmp_path, "clean")
    report = folder / "route.rpt"
    report.write_text(report.read_text().replace("routed_b3 = 1", "routed_b3 = 0"))
    log = folder / "openroad.log"
    log.write_text(log.read_text() + "[WARNING DRT-0418] Term u_dac/b3 has no pins on routing grid\n")
    figures, problems = route_findings(folder)
    assert figures["route_routed_nets"] == 11
    assert problems == ["[WARNING DRT-0418] Term u_dac/b3 has no pins on routing grid", "unrouted nets: b3"]


def test_failed_exit_fails_on_clean_files(tmp_path):
    _, problems = route_findings(case(tmp_path, "clean"), status=139)
    assert problems == ["OpenROAD exited with status 139"]


def test_missing_or_garbled_run_fails(tmp_path):
    folder = tmp_path / "none"
    folder.mkdir()
    with pytest.raises(MeasureError, match="missing or empty"):
        route_findings(folder)
    assert main(["route", str(folder), "--status", "0"]) == 2
    folder = case(tmp_path, "clean")
    (folder / "openroad.log").write_text("")
    with pytest.raises(MeasureError, match="missing or empty"):
        route_findings(folder)
    (folder / "openroad.log").write_text("Segmentation fault\n")
    with pytest.raises(MeasureError, match="not an OpenROAD log"):
        route_findings(folder)
    folder = case(tmp_path / "again", "clean")
    (folder / "drc.rpt").unlink()
    _, problems = route_findings(folder)
    assert problems == [f"{folder / 'drc.rpt'} is missing"]
    folder = case(tmp_path / "cut", "clean")
    report = folder / "route.rpt"
    report.write_text(report.read_text().replace("route_check = done\n", ""))
    _, problems = route_findings(folder)
    assert problems == [f"{report} stops before its end, so the script did not finish"]
