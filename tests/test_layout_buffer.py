import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "buffer.spice"

POLYRES = (128, 0)
GATPOLY = (5, 0)
NAME = (63, 0)
METALS = {8: "metal1", 10: "metal2", 30: "metal3"}
NETS = ["inp", "inn", "out", "ibias", "pd", "vdd", "vss", "cascode3", "cascode4", "out1", "tail", "d3c"]
MAX_AREA = 20000.0  # um2
TOLERANCE = 1e-3  # um
CELL = "buffer"


def um(value):
    return float(value.rstrip("u"))


def schematic_sizes(prefix):
    """{instance: (w, l)} of the schematic's instances whose name starts with prefix."""
    sizes = {}
    for line in SCHEMATIC.read_text().splitlines():
        if line.startswith(prefix):
            w = re.search(r"\bw=(\S+)", line).group(1)
            l = re.search(r"\bl=(\S+)", line).group(1)
            sizes[line.split()[0]] = (um(w), um(l))
    return sizes


def named_boxes(cell, layer):
    """{device name: bounding box of the shape on layer that holds its name}."""
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != layer:
            continue
        names = [label.text for label in cell.labels
                 if (label.layer, label.texttype) == NAME and gdstk.inside([label.origin], polygon)[0]]
        for name in names:
            found.setdefault(name, []).append(polygon.bounding_box())
    return found


def test_rz_segments_match_the_schematic(top):
    schematic = schematic_sizes("XRZ")
    drawn = {name: boxes for name, boxes in named_boxes(top, POLYRES).items() if name.startswith("XRZ")}
    bodies = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == POLYRES]
    assert len(schematic) >= 2 and len(bodies) == len(schematic)
    assert sorted(drawn) == sorted(schematic)
    for name, (w, l) in schematic.items():
        ((x0, y0), (x1, y1)), = drawn[name]
        assert abs(x1 - x0 - w) < TOLERANCE and abs(y1 - y0 - l) < TOLERANCE, name


def test_input_quad_is_common_centroid_between_dummies(top):
    halves = schematic_sizes("XM1") | schematic_sizes("XM2")
    assert len(halves) == 4
    length = next(iter(halves.values()))[1]
    gates = named_boxes(top, GATPOLY)
    row = sorted((boxes[0][0][0], boxes[0][0][1], name) for name, boxes in gates.items() if name in halves)
    assert [name[:3] for _, _, name in row] in (["XM1", "XM2", "XM2", "XM1"], ["XM2", "XM1", "XM1", "XM2"])
    assert len({y for _, y, _ in row}) == 1
    dummies = sorted({box[0][0] for box in gates["dummy"] if abs(box[1][0] - box[0][0] - length) < TOLERANCE})
    assert len(dummies) == 2
    assert dummies[0] < row[0][0] and dummies[1] > row[-1][0]


def test_every_port_and_inner_net_is_labelled_on_metal(top):
    labelled = set()
    for label in top.labels:
        if label.texttype != 25 or label.layer not in METALS:
            continue
        under = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == (label.layer, 0)]
        if any(gdstk.inside([label.origin], polygon)[0] for polygon in under):
            labelled.add(label.text)
    assert set(NETS) <= labelled


def test_area(top):
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x1 - x0) * (y1 - y0) <= MAX_AREA
