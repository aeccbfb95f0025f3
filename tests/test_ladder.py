import re
import runpy
from fractions import Fraction
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"


def units():
    """(name, plus, minus, w, l) of every rhigh in the committed ladder netlist."""
    found = []
    for line in (CELLS / "ladder.spice").read_text().splitlines():
        match = re.match(r"XR(\S+) (\S+) (\S+) vss rhigh w=(\S+) l=(\S+) b=0$", line)
        if match:
            found.append(match.groups())
    return found


def ladder_voltage(code, resistors):
    """Exact node voltage of lad for a code, with every unit equal to one and ideal switches."""
    fixed = {"vss": Fraction(0), "term": Fraction(0)}
    for bit in range(8):
        fixed[f"leg{bit}"] = Fraction((code >> bit) & 1)
    nodes = sorted({node for _, plus, minus in resistors for node in (plus, minus)} - set(fixed))
    index = {node: k for k, node in enumerate(nodes)}
    matrix = [[Fraction(0)] * (len(nodes) + 1) for _ in nodes]
    for _, plus, minus in resistors:
        for here, there in ((plus, minus), (minus, plus)):
            if here in index:
                row = matrix[index[here]]
                row[index[here]] += 1
                if there in index:
                    row[index[there]] -= 1
                else:
                    row[-1] += fixed[there]
    for pivot in range(len(nodes)):
        best = next(k for k in range(pivot, len(nodes)) if matrix[k][pivot] != 0)
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        for k in range(len(nodes)):
            if k != pivot and matrix[k][pivot] != 0:
                factor = matrix[k][pivot] / matrix[pivot][pivot]
                matrix[k] = [a - factor * b for a, b in zip(matrix[k], matrix[pivot])]
    return matrix[index["lad"]][-1] / matrix[index["lad"]][index["lad"]]


def test_committed_netlist_is_the_generator_output():
    module = runpy.run_path(str(CELLS / "ladder.py"))
    assert module["netlist"]() == (CELLS / "ladder.spice").read_text()


def test_units_are_identical_and_counted():
    found = units()
    assert {(w, l) for *_, w, l in found} == {("4.7u", "1329u")}
    dummies = [name for name, *_ in found if name.startswith("dummy")]
    assert len(dummies) == 2
    assert len(found) - len(dummies) == 25


@pytest.mark.parametrize("code", [0, 1, 8, 85, 127, 128, 171, 255])
def test_transfer_is_exactly_code_over_256(code):
    resistors = [(name, plus, minus) for name, plus, minus, *_ in units() if not name.startswith("dummy")]
    assert ladder_voltage(code, resistors) == Fraction(code, 256)


def test_swapped_leg_is_caught():
    resistors = [(name, plus, minus) for name, plus, minus, *_ in units() if not name.startswith("dummy")]
    swap = {"leg5": "leg6", "leg6": "leg5"}
    swapped = [(name, swap.get(plus, plus), swap.get(minus, minus)) for name, plus, minus in resistors]
    assert ladder_voltage(64, swapped) == Fraction(32, 256)
