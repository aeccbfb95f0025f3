import math
import shutil
from pathlib import Path

import pytest

from ginra import datasheet
from ginra.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LINEARITY_IDEAL = ROOT / "tests" / "cases" / "linearity_ideal.dat"
VREF = 0.5
LSB = VREF / 256
EXTRACTED = "extracted ladder with schematic switches, buffer and bias"


# RUN FOLDERS

def deck(mismatch=False):
    library = "mos_tt_mismatch" if mismatch else "mos_tt"
    return (f"* run at tt, 1.2 V, 27 C\n.lib /pdk/models/cornerMOSlv.lib {library}\n"
            ".option seed=7 reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2\n.param vref=0.5\n")


def cells(extracted=("ladder",), leave_out=()):
    text = "* The cells of bench test\n"
    for cell in ("ladder", "bitswitch", "buffer", "bias"):
        if cell not in leave_out:
            source = ", extracted by Magic" if cell in extracted else ""
            text += f"* {cell}{source}\n.subckt {cell} a b\nR1 a b 1\n.ends {cell}\n"
    return text


def run_folder(folder, mismatch=False, extracted=("ladder",)):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(mismatch))
    (folder / "cells.spice").write_text(cells(extracted))
    return folder


def command_folder(folder, header=None):
    """A command bench's run folder, which holds signoff's header in place of a deck."""
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(mismatch=True).replace("* run at tt, 1.2 V, 27 C\n", "* tt sample 1\n")
    (folder / "header.spice").write_text(text if header is None else header)
    (folder / "cells.spice").write_text(cells())
    return folder


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{x:.15e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# SYNTHETIC BENCH DATA

def settling_rows():
    edge, rows, t, i = 60e-6, [], 50e-6, 0
    while t < 75e-6:
        since = t - edge
        glitch = 16 * LSB * (since / 0.3e-6 if since < 0.3e-6 else max(0.0, (1e-6 - since) / 0.7e-6))
        out = 127 * LSB if t <= edge else 128 * LSB + glitch
        rows.append((t, 127.0 if t <= edge else 128.0, out, 1.0))
        t += (2e-9, 7e-9, 11e-9)[i % 3]
        i += 1
    return rows


def major_rows(settle_tau, lad=False):
    """Code 127 from 50 us, then 128 from 60 us, approached as one exponential."""
    rows = []
    for i in range(4001):
        t, since = 50e-6 + i * 10e-9, (i - 1000) * 10e-9
        out = 127 * LSB if since <= 0 else 128 * LSB - LSB * math.exp(-since / settle_tau)
        code = 127.0 if since <= 0 else 128.0
        rows.append((t, code, out, out, 1.0) if lad else (t, code, out))
    return rows


def loop_rows():
    rows = []
    for i in range(281):
        frequency = 10 ** (1 + i / 40)
        loop = 1e4 / complex(1, frequency / 10)
        rows.append((frequency, 20 * math.log10(abs(loop)), math.degrees(math.atan2(loop.imag, loop.real))))
    return rows


def startup_rows():
    rows = []
    for i in range(7501):
        t = i * 20e-9
        rows.append((t, min(t / 20e-6, 1.0) * 1.2, 128.0 if t > 0 else 0.0, 128 * LSB * (1 - math.exp(-t / 3e-6)), 1.0))
    return rows


def current_rows(currents):
    return [(float(k), currents[k], 1.0) for k in range(256)]


def bench_runs(base):
    """A signoff output folder with every bench the datasheet reads."""
    linearity = run_folder(base / "spec" / "linearity" / "tt_sample_1", mismatch=True)
    shutil.copy(LINEARITY_IDEAL, linearity / "linearity.dat")
    settling = run_folder(base / "spec" / "settling" / "tt")
    write_table(settling / "settling.dat", ["time", "code", "out", "alive"], settling_rows())
    stability = run_folder(base / "spec" / "stability" / "tt")
    for code in datasheet.LOOP_CODES:
        write_table(stability / f"stability_{code}.dat", ["frequency", "loop_db", "loop_phase"], loop_rows())
    startup = run_folder(base / "spec" / "startup" / "tt")
    write_table(startup / "startup.dat", ["time", "vdd", "code", "out", "alive"], startup_rows())
    current = run_folder(base / "spec" / "current_code" / "tt")
    currents = [3.5e-6 + 0.1e-6 * (k % 7) for k in range(256)]
    write_table(current / "current_code.dat", ["code", "itotal", "alive"], current_rows(currents))
    model = command_folder(base / "spec" / "model" / "tt_sample_1")
    (model / "parameters.spice").write_text(".param vdd=1.2\n")
    (model / "steps").mkdir()
    write_table(model / "steps" / "steps.dat", ["time", "code", "out", "lad", "alive"], major_rows(1e-6, lad=True))
    (model / "step").mkdir()
    write_table(model / "step" / "step.dat", ["time", "code", "out"], major_rows(1.2e-6))
    return base


# DESCRIBE

def test_describe_extracted_ladder_nominal(tmp_path):
    run = datasheet.describe(run_folder(tmp_path / "tt"))
    assert run.corner == "tt, 1.2 V, 27 C"
    assert run.kind == EXTRACTED
    assert run.sample == "no mismatch (nominal)"
    assert run.vref == pytest.approx(0.5)
    assert run.caption() == "corner tt (1.2 V, 27 C), no mismatch (nominal)\nExtracted ladder with schematic switches, buffer and bias"


@pytest.mark.parametrize("name, sample", [("tt_sample_3", "mismatch sample 3"), ("copy", "mismatch seed 7")])
def test_describe_mismatch(tmp_path, name, sample):
    assert datasheet.describe(run_folder(tmp_path / name, mismatch=True)).sample == sample


@pytest.mark.parametrize("extracted, kind", [
    ((), "schematic"),
    (("ladder", "bitswitch", "buffer", "bias"), "extracted ladder, switches, buffer and bias"),
    (("ladder", "buffer"), "extracted ladder and buffer with schematic switches and bias"),
])
def test_describe_kind(tmp_path, extracted, kind):
    assert datasheet.describe(run_folder(tmp_path / "tt", extracted=extracted)).kind == kind


def test_describe_command_bench(tmp_path):
    run = datasheet.describe(command_folder(tmp_path / "tt_sample_2"))
    assert run.corner == "tt, 1.2 V, 27 C"
    assert run.sample == "mismatch sample 2"
    assert run.kind == EXTRACTED


@pytest.mark.parametrize("line", [".temp 27\n", ".param vdd=1.2\n", "* tt sample 1\n"])
def test_describe_command_bench_without_corner_fails(tmp_path, line):
    header = deck(mismatch=True).replace("* run at tt, 1.2 V, 27 C\n", "* tt sample 1\n").replace(line, "")
    with pytest.raises(MeasureError, match="does not name its corner"):
        datasheet.describe(command_folder(tmp_path / "tt_sample_1", header))


def test_model_step_settles_in_either_order(tmp_path):
    # The transistors settle in 0.69 us and the model in 0.83 us (tau ln 2), and the other way round.
    for transistor_tau, model_tau in ((1e-6, 1.2e-6), (1.2e-6, 1e-6)):
        base = bench_runs(tmp_path / f"runs_{transistor_tau:g}")
        folder = base / "spec" / "model" / "tt_sample_1"
        write_table(folder / "steps" / "steps.dat", ["time", "code", "out", "lad", "alive"],
                    major_rows(transistor_tau, lad=True))
        write_table(folder / "step" / "step.dat", ["time", "code", "out"], major_rows(model_tau))
        _, data = datasheet.load([base])
        marks = {name: step["marks"] for name, step in data["model_step"].items()}
        for name, tau in (("transistors", transistor_tau), ("model", model_tau)):
            assert marks[name].settled - marks[name].edge == pytest.approx(tau * math.log(2), rel=0.01)


def test_describe_extracted_macro(tmp_path):
    folder = run_folder(tmp_path / "tt")
    (folder / "cells.spice").write_text("* The cells of bench test\n* ginra, extracted by Magic\n"
                                        ".subckt ginra vdd vss out\nR1 vdd out 1\n.ends ginra\n")
    run = datasheet.describe(folder)
    assert run.kind == "extracted macro"
    assert run.caption().endswith("\nExtracted macro")


def test_describe_schematic_macro_without_its_blocks_fails(tmp_path):
    # A schematic ginra holds its blocks by name, so each must be there too.
    folder = run_folder(tmp_path / "tt")
    (folder / "cells.spice").write_text("* The cells of bench test\n* ginra\n.subckt ginra vdd vss out\n"
                                        "Xlad vdd out vss ladder\n.ends ginra\n")
    with pytest.raises(MeasureError, match="no cell ladder"):
        datasheet.describe(folder)


def test_describe_missing_cell_fails(tmp_path):
    folder = run_folder(tmp_path / "tt")
    (folder / "cells.spice").write_text(cells(leave_out=("buffer",)))
    with pytest.raises(MeasureError, match="no cell buffer"):
        datasheet.describe(folder)


@pytest.mark.parametrize("damage, reason", [
    ("no deck", "cannot read"),
    ("no corner line", "run at"),
    ("no vref", "vref"),
    ("garbled vref", "not a finite number"),
])
def test_describe_broken_deck_fails(tmp_path, damage, reason):
    folder = run_folder(tmp_path / "tt")
    text = deck()
    if damage == "no deck":
        (folder / "run.sp").unlink()
    elif damage == "no corner line":
        (folder / "run.sp").write_text(text.split("\n", 1)[1])
    elif damage == "no vref":
        (folder / "run.sp").write_text(text.replace(".param vref=0.5\n", ""))
    else:
        (folder / "run.sp").write_text(text.replace("vref=0.5", "vref=0.5V"))
    with pytest.raises(MeasureError, match=reason):
        datasheet.describe(folder)


# FIND

def test_find_in_output_folder(tmp_path):
    base = bench_runs(tmp_path / "out")
    assert datasheet.find([base], "settling.dat") == base / "spec" / "settling" / "tt"


def test_find_two_samples_is_ambiguous(tmp_path):
    base = bench_runs(tmp_path / "out")
    second = run_folder(base / "spec" / "linearity" / "tt_sample_2", mismatch=True)
    shutil.copy(LINEARITY_IDEAL, second / "linearity.dat")
    with pytest.raises(MeasureError, match="2 run folders"):
        datasheet.find([base], "linearity.dat")
    assert datasheet.find([base, second], "linearity.dat") == second


def test_find_missing_fails(tmp_path):
    base = bench_runs(tmp_path / "out")
    with pytest.raises(MeasureError, match="holds noise.dat"):
        datasheet.find([base], "noise.dat")
    with pytest.raises(MeasureError, match="not a folder"):
        datasheet.find([tmp_path / "nowhere"], "settling.dat")


# SUPPLY CURRENT

@pytest.mark.parametrize("high, low", [(40, 200), (200, 40)])
def test_current_worst_and_spread(high, low):
    currents = [4e-6] * 256
    currents[high], currents[low] = 5.25e-6, 3.5e-6
    result = datasheet.current_by_code(*zip(*current_rows(currents)))
    assert result["worst_ua"] == pytest.approx(5.25, abs=1e-9)
    assert result["worst_code"] == high
    assert result["least_ua"] == pytest.approx(3.5, abs=1e-9)
    assert result["least_code"] == low
    assert result["spread_ua"] == pytest.approx(1.75, abs=1e-9)
    assert result["current_ua"][high] == pytest.approx(5.25, abs=1e-9)


@pytest.mark.parametrize("damage, reason", [
    ("dead", "not alive at code 17"),
    ("negative", "not positive"),
    ("missing", "missing [17]"),
    ("duplicate", "code 18 appears twice"),
    ("fraction", "not an integer"),
])
def test_current_broken_fails(damage, reason):
    rows = [list(row) for row in current_rows([4e-6] * 256)]
    if damage == "dead":
        rows[17][2] = 0.0
    elif damage == "negative":
        rows[17][1] = -4e-6
    elif damage == "missing":
        del rows[17]
    elif damage == "duplicate":
        rows[17][0] = 18.0
    else:
        rows[17][0] = 17.5
    with pytest.raises(MeasureError, match=reason.replace("[", r"\[").replace("]", r"\]")):
        datasheet.current_by_code(*zip(*rows))


def test_loop_frequency_must_rise(tmp_path):
    rows = loop_rows()
    rows[100], rows[101] = rows[101], rows[100]
    write_table(tmp_path / "stability_8.dat", ["frequency", "loop_db", "loop_phase"], rows)
    with pytest.raises(MeasureError, match="does not rise"):
        datasheet.loop_table(tmp_path / "stability_8.dat")


# WHOLE SCRIPT

def test_main_writes_small_plots(tmp_path, capsys):
    base = bench_runs(tmp_path / "runs")
    assert datasheet.main([str(tmp_path / "doc"), str(base)]) == 0
    pngs = sorted((tmp_path / "doc").glob("*.png"))
    assert [p.stem for p in pngs] == sorted(datasheet.PLOTS)
    for png in pngs:
        assert 10_000 < png.stat().st_size < datasheet.MAX_BYTES
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(capsys.readouterr().out.splitlines()) == len(datasheet.PLOTS)


@pytest.mark.parametrize("damage, reason", [
    ("missing", "holds current_code.dat"),
    ("garbled", "not a finite number"),
    ("dead", "not alive"),
    ("no model step", "cannot read"),
])
def test_main_broken_input_writes_nothing(tmp_path, capsys, damage, reason):
    base = bench_runs(tmp_path / "runs")
    if damage == "missing":
        (base / "spec" / "current_code" / "tt" / "current_code.dat").unlink()
    elif damage == "no model step":
        (base / "spec" / "model" / "tt_sample_1" / "step" / "step.dat").unlink()
    elif damage == "garbled":
        path = base / "spec" / "settling" / "tt" / "settling.dat"
        path.write_text(path.read_text().replace("e-05", "e-0x", 1))
    else:
        path = base / "spec" / "startup" / "tt" / "startup.dat"
        lines = path.read_text().splitlines()
        lines[-1] = " ".join(lines[-1].split()[:-1] + ["0"])
        path.write_text("\n".join(lines) + "\n")
    assert datasheet.main([str(tmp_path / "doc"), str(base)]) == 1
    assert reason in capsys.readouterr().err
    assert not list(tmp_path.glob("doc/*.png"))
