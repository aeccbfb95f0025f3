import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "cells" / "bias.spice").read_text()

POLYRES = (128, 0)
NAME = (63, 0)
LABEL_METAL = {(8, 25): (8, 0), (10, 25): (10, 0)}
NETS = ["ibias", "pd", "vdd", "vss", "n1", "n2", "rb", "s"]
MAX_AREA = 10000  # um2
TOLERANCE = 1e-3  # um
CELL = "bias"


def um(value):
    return float(value.rstrip("u"))


def names(top):
    """{device name: position} of the name marks the script puts on each device."""
    return {label.text: label.origin for label in top.labels if (label.layer, label.texttype) == NAME}


def row(top, prefix):
    """Names of one row, left to right, by the first letters of the device names."""
    marks = {name: xy for name, xy in names(top).items() if name.startswith(prefix)}
    return sorted(marks, key=lambda name: marks[name][0])


# RB

def test_every_rb_segment_has_the_schematic_size(top):
    wanted = re.findall(r"^XRB\S* .* rppd w=(\S+) l=(\S+) b=0$", SCHEMATIC, re.M)
    assert len(wanted) >= 2 and len(set(wanted)) == 1
    width, length = map(um, wanted[0])

    marks = {name: xy for name, xy in names(top).items() if name.startswith("RB")}
    bodies = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == POLYRES]
    assert len(bodies) == len(marks) == len(wanted)
    for polygon in bodies:
        inside = [name for name, xy in marks.items() if gdstk.inside([xy], polygon)[0]]
        assert len(inside) == 1 and len(polygon.points) == 4
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert sorted((x1 - x0, y1 - y0)) == pytest.approx(sorted((width, length)), abs=TOLERANCE), inside[0]


# MATCHED ROWS

def test_nmos_row_is_common_centroid(top):
    order = [name for name in row(top, "M") if name[:2] in ("MD", "MN")]
    assert [name[:3] for name in order[:7]] == ["MD1", "MN2", "MN2", "MN1", "MN2", "MN2", "MD2"]
    x = {name: names(top)[name][0] for name in order[:7]}
    units = [value for name, value in x.items() if name.startswith("MN2")]
    assert sum(units) / len(units) == pytest.approx(x["MN1"], abs=TOLERANCE)


def test_pmos_mirror_is_interdigitated(top):
    assert [name[:3] for name in row(top, "MP")] == ["MP1", "MP2", "MP2", "MP1"]


# NETS AND SIZE

def test_ports_and_probed_nets_are_labelled_on_metal(top):
    labels = [label for label in top.labels if (label.layer, label.texttype) in LABEL_METAL]
    assert sorted({label.text for label in labels}) == sorted(NETS)
    for label in labels:
        metal = LABEL_METAL[(label.layer, label.texttype)]
        shapes = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == metal]
        assert any(gdstk.inside([label.origin], polygon)[0] for polygon in shapes), label.text


def test_area(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= MAX_AREA
