import importlib.util
import runpy
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = runpy.run_path(str(ROOT / "cells" / "ladder.py"))

POLYRES = (128, 0)
GATPOLY = (5, 0)
UNIT_NAME = (63, 0)
PORT_TEXT = {(8, 25): (8, 0), (10, 25): (10, 0)}  # label layer to its metal
PORTS = [f"leg{bit}" for bit in range(NETLIST["BITS"])] + ["term", "lad", "vss"]
MSB_BITS = (5, 6, 7)
TOLERANCE = 1e-3  # um


def load_layout():
    spec = importlib.util.spec_from_file_location("ladder_layout", ROOT / "layout" / "ladder.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def um(value):
    return float(value.rstrip("u"))


def drawn_top(module, path):
    """Draw with module, read the GDS back and return its one top cell."""
    module.draw(path)
    tops = gdstk.read_gds(str(path)).top_level()
    assert [cell.name for cell in tops] == ["ladder"]
    return tops[0]


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def bodies(cell):
    """{unit name: bounding box of its PolyRes body}, named by the unit label inside each body."""
    found = {}
    for polygon in shapes(cell, POLYRES):
        names = [label.text for label in cell.labels
                 if (label.layer, label.texttype) == UNIT_NAME and gdstk.inside([label.origin], polygon)[0]]
        assert len(names) == 1, f"body at {polygon.bounding_box()} carries {names}"
        assert len(polygon.points) == 4, f"body of {names[0]} is not a rectangle"
        found[names[0]] = polygon.bounding_box()
    return found


def wrong_sizes(found):
    """Names of the units whose drawn W or L differs from the netlist's."""
    width, length = um(NETLIST["WIDTH"]), um(NETLIST["LENGTH"])
    return sorted(name for name, ((x0, y0), (x1, y1)) in found.items()
                  if abs(x1 - x0 - width) > TOLERANCE or abs(y1 - y0 - length) > TOLERANCE)


def centre(box):
    (x0, _), (x1, _) = box
    return (x0 + x1) / 2


# FIXTURES

@pytest.fixture(scope="module")
def top(tmp_path_factory):
    return drawn_top(load_layout(), tmp_path_factory.mktemp("layout") / "ladder.gds")


@pytest.fixture(scope="module")
def found(top):
    return bodies(top)


# UNITS

def test_unit_count(found):
    names = [name for name, _, _ in NETLIST["units"]()]
    assert len(found) == 25 + 2
    assert sorted(found) == sorted(names)


def test_dummies_at_both_ends(found):
    row = sorted(found, key=lambda name: centre(found[name]))
    assert row[0].startswith("dummy") and row[-1].startswith("dummy")
    assert not any(name.startswith("dummy") for name in row[1:-1])


def test_every_unit_has_the_netlist_size(found):
    assert wrong_sizes(found) == []


def test_units_share_orientation_and_heads(top, found):
    spans = {(round(y0, 3), round(y1, 3)) for (_, y0), (_, y1) in found.values()}
    assert len(spans) == 1
    (low, high), = spans
    assert high - low > um(NETLIST["WIDTH"])

    # equal heads at both ends
    heads = shapes(top, GATPOLY)
    assert len(heads) == 2 * len(found)
    sizes = set()
    for polygon in heads:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert abs(y1 - low) < TOLERANCE or abs(y0 - high) < TOLERANCE
        sizes.add((round(x1 - x0, 3), round(y1 - y0, 3)))
    assert len(sizes) == 1


def test_msb_legs_symmetric_about_centre(found):
    middle = (min(map(centre, found.values())) + max(map(centre, found.values()))) / 2
    for bit in MSB_BITS:
        left, right = sorted(centre(found[f"leg{bit}_{half}"]) for half in "ab")
        assert left < middle < right
        assert left + right == pytest.approx(2 * middle, abs=TOLERANCE)


# PORTS

def test_every_port_is_labelled_on_its_metal(top):
    labels = {}
    for label in top.labels:
        if (label.layer, label.texttype) in PORT_TEXT:
            labels.setdefault(label.text, []).append(label)
    assert sorted(labels) == sorted(PORTS)
    for name, placed in labels.items():
        for label in placed:
            metal = shapes(top, PORT_TEXT[(label.layer, label.texttype)])
            assert any(gdstk.inside([label.origin], polygon)[0] for polygon in metal), \
                f"label {name} at {label.origin} lies on no shape of its metal"


# A UNIT OF THE WRONG LENGTH

def test_unit_of_wrong_length_is_caught(tmp_path, monkeypatch):
    module = load_layout()
    drawn_unit = module.unit

    def short_series6(cell, x, width, length, name):
        return drawn_unit(cell, x, width, length - 1.0 if name == "series6" else length, name)

    monkeypatch.setattr(module, "unit", short_series6)
    assert wrong_sizes(bodies(drawn_top(module, tmp_path / "ladder.gds"))) == ["series6"]
