import subprocess
import sys
from pathlib import Path

import pytest

from ginra import measure
from ginra.measure import CircuitFault, MeasureError

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.5
LSB = VREF / 256
BAND = 0.5 * LSB
EDGE = 60e-6
US = 1e-6


# STEP WITH A PIECEWISE-LINEAR GLITCH

def step_trace(corners, start=50e-6, stop=75e-6):
    """Code 127 then 128 at EDGE, out = 128 LSB + the glitch through corners (since edge, LSB)."""
    marks = {EDGE, EDGE + 1e-12} | {EDGE + since for since, _ in corners}
    time, t, i = [], start, 0
    while t < stop:
        time.append(t)
        t += (2e-9, 7e-9, 11e-9)[i % 3]
        i += 1
    time = sorted(set(time) | marks | {stop})

    def glitch(since):
        for (s0, v0), (s1, v1) in zip(corners, corners[1:]):
            if s0 <= since <= s1:
                return (v0 + (v1 - v0) * (since - s0) / (s1 - s0)) * LSB
        return 0.0

    return {
        "time": time,
        "code": [127.0 if t <= EDGE else 128.0 for t in time],
        "out": [127 * LSB if t <= EDGE else 128 * LSB + glitch(t - EDGE) for t in time],
        "alive": [1.0] * len(time),
    }


def tail(height, fall):
    """Area of a falling edge inside the band, which lies after the settle instant."""
    return 0.5 * BAND * fall * BAND / abs(height)


def crossing(a, b, duration):
    """Absolute area of a straight segment from a to b of opposite signs."""
    return duration * (a * a + b * b) / (2 * (abs(a) + abs(b)))


# AREA

@pytest.mark.parametrize("values, area", [([-1.0, 1.0], 0.5), ([1.0, -3.0], 1.25), ([2.0, 4.0], 3.0)])
def test_absolute_area_splits_at_zero(values, area):
    assert measure.absolute_area([0.0, 1.0], values, 0.0, 1.0) == pytest.approx(area, abs=1e-12)


def test_absolute_area_outside_data_fails():
    with pytest.raises(MeasureError):
        measure.absolute_area([0.0, 1.0], [1.0, 1.0], 0.0, 2.0)


# GLITCH FIGURES

@pytest.mark.parametrize("sign", [1, -1])
def test_triangle(sign):
    height = 16 * sign
    trace = step_trace([(0, 0), (0.3 * US, height), (1.0 * US, 0)])
    result = measure.glitch(**trace, vref=VREF)
    area = 0.5 * 16 * LSB * 1.0 * US - tail(height * LSB, 0.7 * US)
    assert result["glitch_mv"] == pytest.approx(16 * LSB * 1e3, rel=1e-9)
    assert result["glitch_nvs"] == pytest.approx(area * 1e9, rel=1e-6)

    marks = measure.step_glitch(**trace, vref=VREF)
    assert marks.peak == pytest.approx(height * LSB, rel=1e-9)
    assert marks.peak_time == pytest.approx(EDGE + 0.3 * US, abs=1e-15)


@pytest.mark.parametrize("first, second", [(10, -16), (-16, 10), (-10, 16), (16, -10)])
def test_two_lobes(first, second):
    # the straight run between the lobes crosses zero between samples
    trace = step_trace([(0, 0), (0.3 * US, first), (0.7 * US, second), (1.0 * US, 0)])
    result = measure.glitch(**trace, vref=VREF)
    area = (abs(first) * 0.3 * US / 2 + crossing(first, second, 0.4 * US) + abs(second) * 0.3 * US / 2) * LSB
    area -= tail(second * LSB, 0.3 * US)
    assert result["glitch_mv"] == pytest.approx(16 * LSB * 1e3, rel=1e-9)
    assert result["glitch_nvs"] == pytest.approx(area * 1e9, rel=1e-6)


def test_area_stops_at_settle_instant():
    # a 0.75 LSB shelf to 4 us keeps the output outside the band, so the area runs to 4 us
    trace = step_trace([(0, 0), (0.5 * US, 8), (1.0 * US, 0.75), (4.0 * US, 0.75), (4.5 * US, 0)])
    marks = measure.step_glitch(**trace, vref=VREF)
    settle_us = measure.settling(**trace, vref=VREF)["settle_us"]
    assert marks.settled - marks.edge == pytest.approx(settle_us * US, abs=1e-15)
    assert marks.settled == pytest.approx(EDGE + 4.0 * US + 0.5 * US / 3, abs=1e-12)
    area = (8 * 0.5 / 2 + (8 + 0.75) * 0.5 / 2 + 0.75 * 3.0) * US * LSB + 0.5 * (0.75 + 0.5) * LSB * 0.5 * US / 3
    assert marks.area == pytest.approx(area, rel=1e-6)


# BROKEN RUNS

def test_time_backwards_fails():
    trace = step_trace([(0, 0), (0.3 * US, 16), (1.0 * US, 0)])
    trace["time"][100], trace["time"][101] = trace["time"][101], trace["time"][100]
    with pytest.raises(MeasureError, match="backwards"):
        measure.glitch(**trace, vref=VREF)


def test_no_code_step_fails():
    trace = step_trace([(0, 0), (0.3 * US, 16), (1.0 * US, 0)])
    trace["code"] = [127.0] * len(trace["time"])
    with pytest.raises(MeasureError) as raised:
        measure.glitch(**trace, vref=VREF)
    assert not isinstance(raised.value, CircuitFault)


def test_flat_output_has_no_figure():
    trace = step_trace([(0, 0), (1.0 * US, 0)])
    trace["out"] = [128 * LSB] * len(trace["time"])
    with pytest.raises(CircuitFault):
        measure.glitch(**trace, vref=VREF)


# POST SCRIPT

def write_settling(path, trace):
    rows = zip(trace["time"], trace["code"], trace["out"], trace["alive"])
    lines = [" time code out alive"] + [" ".join(f"{x:.15e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path.read_text().splitlines()


def post(directory):
    command = [sys.executable, "-m", "ginra.post", "settling", "--dir", str(directory), "--vref", "0.5"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_post_prints_glitch_beside_settling(tmp_path):
    trace = step_trace([(0, 0), (0.3 * US, -16), (1.0 * US, 0)])
    write_settling(tmp_path / "settling.dat", trace)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    result = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}
    assert list(result) == ["settle_us", "step_lsb", "glitch_mv", "glitch_nvs"]
    assert result["step_lsb"] == pytest.approx(1.0, abs=1e-6)
    assert result["glitch_mv"] == pytest.approx(31.25, rel=1e-6)
    area = 0.5 * 16 * LSB * US - tail(16 * LSB, 0.7 * US)
    assert result["glitch_nvs"] == pytest.approx(area * 1e9, rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "garbled", "no out column"])
def test_post_broken_file_fails(tmp_path, damage):
    lines = write_settling(tmp_path / "settling.dat", step_trace([(0, 0), (0.3 * US, 16), (1.0 * US, 0)]))
    fields = lines[2000].split()
    if damage == "nan":
        fields[2] = "nan"
    elif damage == "garbled":
        fields[2] = "1.2x5e-01"
    else:
        lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in lines]
        fields = lines[2000].split()
    lines[2000] = " ".join(fields)
    (tmp_path / "settling.dat").write_text("\n".join(lines) + "\n")
    run = post(tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip()
