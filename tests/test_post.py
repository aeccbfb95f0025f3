import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# An ideal sweep over codes 8 to 255 in the wrdata layout, the base of every linearity run below.
LINEARITY_IDEAL = ROOT / "tests" / "cases" / "linearity_ideal.dat"


def post(bench, directory=None, vref="0.5", env=None):
    """Run the post script as the sign-off command does."""
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(env or {})
    command = [sys.executable, "-m", "ginra.post", bench]
    if directory is not None:
        command += ["--dir", str(directory)]
    if vref is not None:
        command += ["--vref", vref]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(run):
    assert run.returncode == 0, run.stderr
    pairs = [line.split(" = ") for line in run.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(run):
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip()


def write_dat(path, names, rows):
    path.write_text("\n".join(["".join(f" {n:<16} " for n in names)]
                              + ["".join(f"{x: .10e} " for x in row) for row in rows]) + "\n")


def linearity_lines():
    return LINEARITY_IDEAL.read_text().splitlines()


# PASSING RUNS

def test_linearity_ideal(tmp_path):
    (tmp_path / "linearity.dat").write_text(LINEARITY_IDEAL.read_text())
    result = figures(post("linearity", tmp_path))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert result["gain_lsb_mv"] == pytest.approx(1.953125, abs=1e-6)


def test_environment_sets_dir_and_vref(tmp_path):
    (tmp_path / "linearity.dat").write_text(LINEARITY_IDEAL.read_text())
    run = post("linearity", vref=None, env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VREF": "0.5"})
    assert figures(run)["dnl_lsb"] == pytest.approx(0, abs=1e-6)


def test_current_spikes_left_out(tmp_path):
    rows = []
    for start, code, level in ((0.0, 100, 3e-6), (20e-6, 200, 4e-6)):
        if start:
            rows += [(start, code, 1e-3), (start + 5e-9, code, 1e-3)]
        rows += [(start + t, code, level) for t in (6e-9, 5e-6, 10e-6, 15e-6, 19.999e-6)]
    write_dat(tmp_path / "current.dat", ["time", "code", "itotal", "alive"], [row + (1.0,) for row in rows])
    result = figures(post("current", tmp_path))
    assert result["total_ua"] == pytest.approx(4.0, rel=1e-9)
    assert result["worst_code"] == 200


def test_ladder_figures(tmp_path):
    # lad 0.3 LSB high from code 128 on, so the MSB step is 1.3 LSB
    rows = [(code, (code + (0.3 if code >= 128 else 0.0)) * 0.5 / 256) for code in range(8, 256)]
    write_dat(tmp_path / "ladder.dat", ["code", "lad"], rows)
    result = figures(post("ladder", tmp_path))
    gain = (247 + 0.3) / 247
    assert result["dnl128_lsb"] == pytest.approx(1.3 / gain - 1, abs=1e-6)
    assert result["dnl_lsb"] == pytest.approx(1.3 / gain - 1, abs=1e-6)


DEAD_NAMES = ["time", "code", "out", "rb", "rb_low", "rb_high"]


def dead_rows(rb):
    """Dead-state run sampled every 10 ns for 60 us at code 128, the RB drop given as rb(t)."""
    return [(i * 1e-8, 128.0, 0.25, rb(i * 1e-8), 0.0265, 0.1325) for i in range(6001)]


def test_deadstate_time(tmp_path):
    # the drop rises from 0 at 1 us to 53 mV at 2 us, so it reaches 26.5 mV at 1.5 us
    def rb(t):
        return min(max(t - 1e-6, 0.0), 1e-6) * 0.053e6

    write_dat(tmp_path / "deadstate.dat", DEAD_NAMES, dead_rows(rb))
    result = figures(post("deadstate", tmp_path))
    assert result["time_us"] == pytest.approx(1.5, rel=1e-6)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-6)


BIAS_NAMES = ["time", "rb", "rb_low", "rb_high", "sink", "sink_low", "sink_high"]


def bias_rows(rb, sink=145e-9):
    """Bias-alone run sampled every 10 ns for 20 us, the RB drop given as rb(t) and a constant sink."""
    return [(i * 1e-8, rb(i * 1e-8), 0.0265, 0.1325, sink, 72.5e-9, 362.5e-9) for i in range(2001)]


def test_bias_start_time(tmp_path):
    # the drop rises from 0 at 20 ns to 53 mV at 120 ns, so it reaches 26.5 mV at 70 ns
    def rb(t):
        return min(max(t - 2e-8, 0.0), 1e-7) * 0.053e7

    write_dat(tmp_path / "bias_start.dat", BIAS_NAMES, bias_rows(rb))
    result = figures(post("bias_start", tmp_path))
    assert result["time_us"] == pytest.approx(0.07, rel=1e-6)
    assert result["sink_na"] == pytest.approx(145, rel=1e-6)


PD_NAMES = ["time", "code", "pd", "out", "itotal", "alive"]
WAKE_NAMES = ["time", "code", "pd", "out", "alive"]


def pd_rows(wake=None, stop=90e-6, woken=None):
    """Code 255 sampled every 20 ns, pd high from 40 us (until wake), out at 0.5 mV and 25 nA in power-down."""
    rows = []
    for i in range(round(stop / 2e-8) + 1):
        t = i * 2e-8
        down = t >= 40e-6 and (wake is None or t < wake)
        if down:
            out = 0.5e-3
        elif wake is not None and t >= wake:
            out = woken(t - wake)
        else:
            out = 255 * 0.5 / 256
        rows.append((t, 255.0, 1.0 if down else 0.0, out, 25e-9 if down else 4.6e-6, 1.0))
    return rows


def wake_rows(woken):
    return [row[:4] + row[5:] for row in pd_rows(wake=90e-6, stop=140e-6, woken=woken)]


def test_powerdown_figures(tmp_path):
    write_dat(tmp_path / "powerdown.dat", PD_NAMES, pd_rows())
    result = figures(post("powerdown", tmp_path))
    assert result["pd_current_ua"] == pytest.approx(0.025, rel=1e-6)
    assert result["pd_level_mv"] == pytest.approx(0.5, rel=1e-6)


def test_wakeup_time(tmp_path):
    # out rises linearly from 0.5 mV to full scale over 10 us from the pd edge
    full = 255 * 0.5 / 256

    def woken(since):
        return min(0.5e-3 + since / 10e-6 * (full - 0.5e-3), full)

    write_dat(tmp_path / "wakeup.dat", WAKE_NAMES, wake_rows(woken))
    result = figures(post("wakeup", tmp_path))
    expected = 10 * (1 - 0.5 * 0.5 / 256 / (full - 0.5e-3))
    assert result["wakeup_us"] == pytest.approx(expected, rel=1e-4)


# DEAD CIRCUITS
# The reason goes to stdout with no figure and the exit status is 0, so sign-off fails the row.

def assert_no_figure(run, reason):
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 1
    assert "no figure" in lines[0] and reason in lines[0]
    assert "=" not in lines[0]


def test_dead_bias_gives_reason(tmp_path):
    lines = linearity_lines()
    (tmp_path / "linearity.dat").write_text("\n".join(replace_field(lines, 50, 4, "0.0")) + "\n")
    assert_no_figure(post("linearity", tmp_path), "not alive")


def test_railed_output_gives_reason(tmp_path):
    lines = linearity_lines()
    (tmp_path / "linearity.dat").write_text("\n".join(replace_field(lines, 200, 2, "0.0")) + "\n")
    assert_no_figure(post("linearity", tmp_path), "from ideal")


def test_flat_startup_gives_reason(tmp_path):
    rows = [(t * 1e-6, min(t / 20, 1) * 1.2, 128.0, 0.0, 1.0) for t in range(0, 151)]
    write_dat(tmp_path / "startup.dat", ["time", "vdd", "code", "out", "alive"], rows)
    assert_no_figure(post("startup", tmp_path), "LSB from")


def test_dead_core_gives_reason(tmp_path):
    write_dat(tmp_path / "deadstate.dat", DEAD_NAMES, dead_rows(lambda t: 0.0))
    assert_no_figure(post("deadstate", tmp_path), "not alive")


def test_bias_sink_out_of_window_gives_reason(tmp_path):
    write_dat(tmp_path / "bias_start.dat", BIAS_NAMES, bias_rows(lambda t: 0.053 if t > 1e-7 else 0.0, sink=20e-9))
    assert_no_figure(post("bias_start", tmp_path), "sunk current")


def test_bias_hold_failed_gives_reason(tmp_path):
    write_dat(tmp_path / "bias_start.dat", BIAS_NAMES, bias_rows(lambda t: 0.053))
    assert_no_figure(post("bias_start", tmp_path), "not held")


def test_stuck_in_power_down_gives_reason(tmp_path):
    write_dat(tmp_path / "wakeup.dat", WAKE_NAMES, wake_rows(lambda since: 0.5e-3))
    assert_no_figure(post("wakeup", tmp_path), "after wake-up")


def test_truncated_file_fails(tmp_path):
    text = LINEARITY_IDEAL.read_text()
    (tmp_path / "linearity.dat").write_text(text[:len(text) // 2])
    run = post("linearity", tmp_path)
    assert_fails(run)
    assert "fields" in run.stderr or "missing" in run.stderr


# FAILING RUNS

def drop_column(lines, name):
    index = lines[0].split().index(name)
    return [" ".join(f for i, f in enumerate(line.split()) if i != index) for line in lines]


def replace_field(lines, row, column, text):
    fields = lines[row].split()
    fields[column] = text
    return lines[:row] + [" ".join(fields)] + lines[row + 1:]


BROKEN = {
    "missing column": (lambda lines: drop_column(lines, "lad"), "no column 'lad'"),
    "garbled number": (lambda lines: replace_field(lines, 50, 2, "1.2x5e-01"), "not a finite number"),
    "nan": (lambda lines: replace_field(lines, 50, 2, "nan"), "not a finite number"),
    "short row": (lambda lines: lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:], "4 fields"),
    "missing code": (lambda lines: lines[:93] + lines[94:], "missing [100]"),
    "duplicate code": (lambda lines: replace_field(lines, 93, 1, "1.0100000000e+02"), "code 101 appears twice"),
    "header only": (lambda lines: lines[:1], "no data rows"),
}


@pytest.mark.parametrize("damage", BROKEN)
def test_broken_file_fails(tmp_path, damage):
    change, reason = BROKEN[damage]
    (tmp_path / "linearity.dat").write_text("\n".join(change(linearity_lines())) + "\n")
    run = post("linearity", tmp_path)
    assert_fails(run)
    assert reason in run.stderr


def test_missing_file_fails(tmp_path):
    run = post("linearity", tmp_path)
    assert_fails(run)
    assert "cannot read" in run.stderr


RUN_FILES = {
    "deadstate": (DEAD_NAMES, lambda: dead_rows(lambda t: 0.053 if t > 1e-6 else 0.0), "rb", 3, "5.3e-0.2", 5),
    "bias_start": (BIAS_NAMES, lambda: bias_rows(lambda t: 0.053 if t > 1e-7 else 0.0), "sink", 4, "1.45e-0.7", 6),
    "powerdown": (PD_NAMES, pd_rows, "itotal", 4, "2.5e-0.8", 5),
    "wakeup": (WAKE_NAMES, lambda: wake_rows(lambda since: 255 * 0.5 / 256), "out", 3, "4.9e-0.1", 4),
}


@pytest.mark.parametrize("bench", RUN_FILES)
def test_run_file_missing_fails(tmp_path, bench):
    run = post(bench, tmp_path)
    assert_fails(run)
    assert "cannot read" in run.stderr


@pytest.mark.parametrize("bench", RUN_FILES)
@pytest.mark.parametrize("damage", ["column", "number", "row"])
def test_run_file_broken_fails(tmp_path, bench, damage):
    names, rows, column, field, garbled, fields = RUN_FILES[bench]
    path = tmp_path / f"{bench}.dat"
    write_dat(path, names, rows())
    lines = path.read_text().splitlines()
    if damage == "column":
        lines, reason = drop_column(lines, column), f"no column '{column}'"
    elif damage == "number":
        lines, reason = replace_field(lines, 300, field, garbled), "not a finite number"
    else:
        lines, reason = lines[:300] + [" ".join(lines[300].split()[:-1])] + lines[301:], f"{fields} fields"
    path.write_text("\n".join(lines) + "\n")
    run = post(bench, tmp_path)
    assert_fails(run)
    assert reason in run.stderr


def test_no_dir_fails():
    assert_fails(post("linearity", vref="0.5"))


def test_no_vref_fails(tmp_path):
    (tmp_path / "linearity.dat").write_text(LINEARITY_IDEAL.read_text())
    assert_fails(post("linearity", tmp_path, vref=None))


def test_unknown_bench_fails(tmp_path):
    assert_fails(post("stability", tmp_path))
