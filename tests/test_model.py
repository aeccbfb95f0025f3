import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ginra import measure, model
from ginra.measure import CODES, CircuitFault, MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
VREF = 0.5
STEP = VREF / 256

# Unequal weights and offsets, so that a swapped bit order or a wrong weight moves the output.
PARAMETERS = {
    "level0": 11.3e-6,
    "weight0": 1.9473e-3, "weight1": 3.8980e-3, "weight2": 7.8029e-3, "weight3": 15.6139e-3,
    "weight4": 31.2294e-3, "weight5": 62.5602e-3, "weight6": 124.9698e-3, "weight7": 249.9561e-3,
    "offset8": 2.1e-3, "offset128": 2.9e-3, "offset255": 3.4e-3,
}


def expected(code, parameters=PARAMETERS, order=range(8), scale=1.0):
    """The model's output by its equations: bit weights, then the offset through codes 8, 128 and 255."""
    p = parameters
    weights = [p[f"weight{bit}"] for bit in order]
    lad = scale * (p["level0"] + sum(w for bit, w in enumerate(weights) if code >> bit & 1))
    x = [p["level0"] + weights[3], p["level0"] + weights[7], p["level0"] + sum(weights)]
    y = [p["offset8"], p["offset128"], p["offset255"]]
    offset = 0.0
    for i in range(3):
        term = y[i]
        for j in range(3):
            if j != i:
                term *= (lad - x[j]) / (x[i] - x[j])
        offset += term
    return lad + offset


# COMPILED MODEL

@pytest.fixture(scope="module")
def osdi():
    path = ROOT / "build" / "model" / "ginra.osdi"
    if not path.is_file():
        subprocess.run(["make", "model"], cwd=ROOT, check=True)
    return path


def model_point(folder, osdi, code, parameters=PARAMETERS, vdd=1.2, pd=0.0):
    """Output and supply current of the compiled model at one code, from one operating point."""
    pins = "\n".join(f"Vb{bit} b{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(8))
    deck = folder / f"op{code}.sp"
    deck.write_text(
        "ginra model operating point\n"
        f"{model.model_card(parameters, vdd, VREF)}"
        f"Vdd vdd 0 {{vdd}}\nVref vref 0 {{vref}}\nVpd pd 0 {pd}\n"
        f"{pins}\n"
        "Ndut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out dac\n"
        ".control\n"
        f"pre_osdi {osdi}\n"
        "op\n"
        "echo \"out = $&v(out)\"\n"
        "echo \"supply = $&i(vdd)\"\n"
        ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in ("out", "supply") and value:
            values[name] = float(value)
    assert run.returncode == 0 and len(values) == 2, run.stdout + run.stderr
    return values["out"], -values["supply"]


def model_op(folder, osdi, code, parameters=PARAMETERS, vdd=1.2):
    """Output of the compiled model at one code, from one operating point."""
    return model_point(folder, osdi, code, parameters, vdd)[0]


def test_model_power_down(tmp_path, osdi):
    # pd high takes out to vss and the supply to the power-down current, pd low leaves both as they were
    on = dict(PARAMETERS, supply_current=4.5e-6, pd_current=40e-9)
    out, supply = model_point(tmp_path, osdi, 255, on, pd=1.2)
    assert abs(out) < 1e-6
    assert supply == pytest.approx(40e-9, rel=1e-3)
    out, supply = model_point(tmp_path, osdi, 255, on, pd=0.0)
    assert abs(out - expected(255)) < 1e-6
    assert supply == pytest.approx(4.5e-6, rel=1e-3)


@pytest.mark.parametrize("code", [8, 37, 128, 170, 255])
def test_model_known_answer(tmp_path, osdi, code):
    assert abs(model_op(tmp_path, osdi, code) - expected(code)) < 1e-6


def test_model_offset_nodes(tmp_path, osdi):
    # At codes 8, 128 and 255 the offset is exactly its parameter.
    for code, name in ((8, "offset8"), (128, "offset128"), (255, "offset255")):
        lad = PARAMETERS["level0"] + sum(PARAMETERS[f"weight{bit}"] for bit in range(8) if code >> bit & 1)
        assert abs(model_op(tmp_path, osdi, code) - lad - PARAMETERS[name]) < 1e-6


def test_swapped_bit_order_is_caught(tmp_path, osdi):
    out = model_op(tmp_path, osdi, 37)
    assert abs(out - expected(37, order=reversed(range(8)))) > 100e-6


def test_doubled_weight_is_caught(tmp_path, osdi):
    doubled = dict(PARAMETERS, weight2=2 * PARAMETERS["weight2"])
    assert abs(model_op(tmp_path, osdi, 37, doubled) - expected(37)) > 100e-6


def test_model_follows_reference(tmp_path, osdi):
    # Levels scale with vref, and the offset follows the output level.
    card = model.model_card(PARAMETERS, 1.2, VREF).replace(".param vref=0.5\n", ".param vref=0.25\n")
    deck = tmp_path / "half.sp"
    pins = "\n".join(f"Vb{bit} b{bit} 0 {1.2 if 37 >> bit & 1 else 0}" for bit in range(8))
    deck.write_text("ginra model at half the reference\n" + card + "Vdd vdd 0 1.2\nVref vref 0 {vref}\nVpd pd 0 0\n" + pins
                    + "\nNdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out dac\n.control\n"
                    + f"pre_osdi {osdi}\nop\necho \"out = $&v(out)\"\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    lines = [line for line in run.stdout.splitlines() if line.startswith("out = ")]
    assert run.returncode == 0 and len(lines) == 1, run.stdout + run.stderr
    assert abs(float(lines[0].split(" = ")[1]) - expected(37, scale=0.5)) < 1e-6


# PARAMETERS FROM BLOCK RUNS

def block_table(parameters=PARAMETERS):
    code, out, lad = [], [], []
    for c in model.BLOCK_CODES:
        level = parameters["level0"] + sum(parameters[f"weight{bit}"] for bit in range(8) if c >> bit & 1)
        code.append(float(c))
        lad.append(level)
        out.append(level + parameters.get(f"offset{c}", 1e-3))
    return code, out, lad, [1.0] * len(code)


def test_block_parameters_known_answer():
    found = model.block_parameters(*block_table())
    assert set(found) == set(PARAMETERS)
    for name, value in PARAMETERS.items():
        assert found[name] == pytest.approx(value, abs=1e-12)


def test_block_parameters_in_any_order():
    code, out, lad, alive = block_table()
    found = model.block_parameters(code[::-1], out[::-1], lad[::-1], alive)
    assert found["weight7"] == pytest.approx(PARAMETERS["weight7"], abs=1e-12)
    assert found["offset8"] == pytest.approx(PARAMETERS["offset8"], abs=1e-12)


def test_block_parameters_missing_code_fails():
    code, out, lad, alive = block_table()
    with pytest.raises(MeasureError, match="must hold codes"):
        model.block_parameters(code[:-1], out[:-1], lad[:-1], alive[:-1])


def test_block_parameters_repeated_or_fractional_code_fails():
    code, out, lad, alive = block_table()
    with pytest.raises(MeasureError, match="twice"):
        model.block_parameters(code[:-1] + [128.0], out, lad, alive)
    with pytest.raises(MeasureError, match="not an integer"):
        model.block_parameters(code[:-1] + [254.5], out, lad, alive)


def test_block_parameters_dead_bias_is_a_circuit_fault():
    code, out, lad, alive = block_table()
    alive[4] = 0.0
    with pytest.raises(CircuitFault):
        model.block_parameters(code, out, lad, alive)


# DRAW CHECK

@pytest.mark.parametrize("gap", [0.9e-6, -0.9e-6])
def test_draw_within_1uv_passes(gap):
    assert model.draw_difference([64, 128], [0.125, 0.25 + gap], [127, 128], [0.248, 0.25]) == pytest.approx(gap)


@pytest.mark.parametrize("gap", [1.5e-6, -1.5e-6])
def test_draw_over_1uv_fails(gap):
    with pytest.raises(model.DrawError, match="1.5 uV|-1.5 uV"):
        model.draw_difference([64, 128], [0.125, 0.25 + gap], [127, 128], [0.248, 0.25])


def test_draw_without_code_128_fails():
    with pytest.raises(MeasureError, match="missing"):
        model.draw_difference([64, 255], [0.125, 0.5], [127, 128], [0.248, 0.25])


# AGREEMENT

def ideal_levels(shift=0.0):
    return {c: c * STEP + shift for c in CODES}


def test_model_error_known_answer():
    transistors = ideal_levels()
    fitted = ideal_levels()
    fitted[100] += 0.5 * STEP
    assert model.model_error(transistors, fitted, VREF) == (pytest.approx(0.5), 100)


@pytest.mark.parametrize("first, second", [(0.2, -0.3), (-0.3, 0.2)])
def test_model_error_picks_the_worst_in_either_order(first, second):
    transistors = ideal_levels()
    fitted = ideal_levels()
    fitted[20] += first * STEP
    fitted[200] += second * STEP
    error, worst = model.model_error(transistors, fitted, VREF)
    assert error == pytest.approx(0.3)
    assert worst == (20 if abs(first) > abs(second) else 200)


def test_model_error_needs_every_code():
    fitted = ideal_levels()
    del fitted[255]
    with pytest.raises(MeasureError):
        model.model_error(ideal_levels(), fitted, VREF)


def test_sweep_levels_within_5_lsb():
    code = [float(c) for c in CODES]
    out = [c * STEP + 4.9 * STEP for c in CODES]
    assert model.sweep_levels(code, out, VREF)[8] == pytest.approx(12.9 * STEP)


def test_sweep_level_beyond_5_lsb_is_a_circuit_fault():
    code = [float(c) for c in CODES]
    out = [c * STEP for c in CODES]
    out[100] -= 5.1 * STEP
    with pytest.raises(CircuitFault, match="more than 5 LSB"):
        model.sweep_levels(code, out, VREF)


def test_sweep_missing_codes_fails():
    with pytest.raises(MeasureError, match="codes 8 to 255"):
        model.sweep_levels([8.0, 9.0], [8 * STEP, 9 * STEP], VREF)


def test_garbled_block_file_fails(tmp_path):
    from ginra.post import read_table
    data = tmp_path / "blocks.dat"
    data.write_text(" code out lad alive\n 0 1e-3 nan 1\n")
    with pytest.raises(MeasureError):
        read_table(data, ("code", "out", "lad", "alive"))


# THE BENCH

def bench(tmp_path, *options):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(SPICE_USERINIT_DIR=str(KIT), PDK_ROOT=str(KIT.parents[2]), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "ginra.model", "--dir", str(tmp_path / "run"), *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_bench_without_header_fails(tmp_path):
    run = bench(tmp_path, "--vdd", "1.2", "--vref", "0.5")
    assert run.returncode == 1 and run.stdout == "" and "SIGNOFF_HEADER" in run.stderr


def header(path, seed):
    """A typical-corner header with mismatch, in the form that signoff writes."""
    models = KIT / "models"
    path.write_text(
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch\n"
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch\n"
        f".lib {models}/cornerRES.lib res_typ_mismatch\n"
        f".lib {models}/cornerCAP.lib cap_typ_mismatch\n"
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch\n"
        f".lib {models}/cornerDIO.lib dio_tt\n"
        f".option seed={seed} reltol=1e-4 method=gear\n"
        ".temp 27\n.param vdd=1.2\n.param vref=0.5\n")
    return path


LEAVES = ("ladder", "bitswitch", "buffer", "bias")


def inlined_bias():
    """The bias's devices as lines of ginra, its inner nets and devices named as signoff flattens them."""
    ports = {"ibias": "ibias", "pd": "pd", "vdd": "vdd", "vss": "vss"}
    lines = []
    for line in (ROOT / "cells" / "bias.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0][0] in "*." or words[0].lower() == ".ends":
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        model_and_sizes = words[1 + len(nodes):]
        renamed = [ports.get(node, f"xbias_{node}") for node in nodes]
        lines.append(" ".join([f"X{words[0][1:]}_xbias", *renamed, *model_and_sizes]))
    return lines


def flat_netlist(path):
    """The schematic leaves and a ginra whose bias is flattened, so that xdut.xbias_rb exists as in the macro."""
    top = [line for line in (ROOT / "cells" / "ginra.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    index = next(i for i, line in enumerate(top) if line.lower().startswith("xbias "))
    top[index:index + 1] = inlined_bias()
    leaves = "".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in LEAVES)
    path.write_text(leaves + "\n".join(top) + "\n")
    return path


def test_flat_netlist_has_the_probed_nets(tmp_path):
    text = flat_netlist(tmp_path / "cells.spice").read_text()
    assert " xbias_rb " in text and "Xbias " not in text
    model.check_netlist(tmp_path / "cells.spice")


def test_netlist_without_ginra_fails(tmp_path, osdi):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in LEAVES))
    with pytest.raises(MeasureError, match="no subcircuit ginra"):
        model.check_netlist(netlist)
    run = bench(tmp_path, "--header", str(header(tmp_path / "seed1.spice", 1)), "--netlist", str(netlist),
                "--vdd", "1.2", "--vref", "0.5", "--osdi", str(osdi))
    assert run.returncode == 1 and run.stdout == "" and "no subcircuit ginra" in run.stderr


def test_hierarchical_ginra_fails(tmp_path):
    # The schematic keeps rb inside the bias instance, where the flat probe cannot reach it.
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() + "\n" for cell in (*LEAVES, "ginra")))
    with pytest.raises(MeasureError, match="no net xbias_rb"):
        model.check_netlist(netlist)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        model.check_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("deck", ["blocks.sp", "sweep.sp", "steps.sp"])
def test_decks_probe_through_the_table(deck):
    raw = (model.DECKS / deck).read_text()
    assert "xdut." not in raw.lower() and ".include top" not in raw.lower()
    text = model.deck_text(deck)
    assert "v(xdut.lad)" in text and "v(xdut.xbias_rb)" in text and "<" not in text


def test_deck_with_an_unknown_probe_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "DECKS", tmp_path)
    (tmp_path / "odd.sp").write_text("odd probe\n.control\nlet x = v(<nowhere>)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="<nowhere>"):
        model.deck_text("odd.sp")


def test_bench_with_two_seeds_fails_the_draw_check(tmp_path, osdi):
    netlist = flat_netlist(tmp_path / "cells.spice")
    run = bench(tmp_path, "--header", str(header(tmp_path / "seed1.spice", 1)),
                "--sweep-header", str(header(tmp_path / "seed2.spice", 2)),
                "--netlist", str(netlist), "--vdd", "1.2", "--vref", "0.5", "--osdi", str(osdi))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "drew different devices" in run.stderr


# LAGS OF THE COMPILED MODEL

TAUS = {f"tau{bit}": (bit + 1) * 1e-6 for bit in range(8)}  # every leg its own lag
FAST_BUFFER = {"offset8": 0.0, "offset128": 0.0, "offset255": 0.0, "bandwidth": 1e9}


def model_transient(folder, osdi, parameters, pins, stop):
    """Time and output of the compiled model with the given pin sources."""
    deck = folder / "step.sp"
    deck.write_text(
        "ginra model transient\n"
        f"{model.model_card(parameters, 1.2, VREF)}"
        "Vdd vdd 0 {vdd}\nVref vref 0 {vref}\nVpd pd 0 0\n"
        + "\n".join(f"Vb{bit} b{bit} 0 {source}" for bit, source in enumerate(pins))
        + "\nNdut vdd 0 vref pd b0 b1 b2 b3 b4 b5 b6 b7 out dac\n"
        ".control\n"
        f"pre_osdi {osdi}\n"
        f"tran 1n {stop} 0 5n\n"
        "wrdata step.dat v(out)\n"
        ".endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = [[float(x) for x in line.split()] for line in (folder / "step.dat").read_text().splitlines()]
    return [row[0] for row in rows], [row[1] for row in rows]


@pytest.mark.parametrize("bit", [1, 6])
def test_lag_reaches_1_minus_1_over_e_at_tau(tmp_path, osdi, bit):
    # One bit set at 1 us, the others held low, offsets zero and the buffer pole far away, so out is lad.
    edge, tau = 1e-6, TAUS[f"tau{bit}"]
    pins = ["0"] * 8
    pins[bit] = f"PWL(0 0 {edge} 0 {edge + 1e-10} 1.2)"
    time, out = model_transient(tmp_path, osdi, dict(PARAMETERS, **FAST_BUFFER, **TAUS), pins, 10 * tau)
    low, high = PARAMETERS["level0"], PARAMETERS["level0"] + PARAMETERS[f"weight{bit}"]
    fraction = (measure.interpolate(time, out, edge + tau) - low) / (high - low)
    assert fraction == pytest.approx(1 - math.exp(-1), abs=0.003)
    assert (measure.interpolate(time, out, 0.9 * edge) - low) / (high - low) == pytest.approx(0, abs=1e-4)


def test_swapped_lag_order_is_caught(tmp_path, osdi):
    # Each bit must take its own time constant: bit 1 at 2 us, not bit 6's 7 us.
    swapped = {f"tau{bit}": TAUS[f"tau{7 - bit}"] for bit in range(8)}
    pins = ["0"] * 8
    pins[1] = "PWL(0 0 1u 0 1.0001u 1.2)"
    time, out = model_transient(tmp_path, osdi, dict(PARAMETERS, **FAST_BUFFER, **swapped), pins, 10e-6)
    low, high = PARAMETERS["level0"], PARAMETERS["level0"] + PARAMETERS["weight1"]
    fraction = (measure.interpolate(time, out, 3e-6) - low) / (high - low)
    assert abs(fraction - (1 - math.exp(-1))) > 0.05


def test_lags_leave_the_operating_point_alone(tmp_path, osdi):
    assert abs(model_op(tmp_path, osdi, 37, dict(PARAMETERS, **TAUS)) - expected(37)) < 1e-6


# LAG FIT

SEQUENCE = (128, 0, 1, 3, 7, 15, 31, 63, 127, 255, 127, 128)
HOLD = 20e-6
WEIGHTS = [PARAMETERS[f"weight{bit}"] for bit in range(8)]
FITTED = [1.1e-6, 0.8e-6, 0.9e-6, 0.75e-6, 0.65e-6, 0.5e-6, 0.4e-6, 0.3e-6]  # unequal, not in bit order


def lagged_run(taus=FITTED, weights=WEIGHTS, sequence=SEQUENCE, hold=HOLD, step=20e-9):
    """Time, code and lad of an ideal ladder whose every leg reaches lad through its own first-order lag."""
    edges = [(k * hold, before, after) for k, (before, after) in enumerate(zip(sequence, sequence[1:]), start=1)]
    time, code, lad = [], [], []
    for i in range(round(len(sequence) * hold / step) + 1):
        t = i * step
        level = sum(w for bit, w in enumerate(weights) if sequence[0] >> bit & 1)
        current = sequence[0]
        for at, before, after in edges:
            if t > at:
                current = after
                for bit, (w, tau) in enumerate(zip(weights, taus)):
                    change = (after >> bit & 1) - (before >> bit & 1)
                    level += change * w * (1 - math.exp(-(t - at) / tau))
        time.append(t)
        code.append(float(current))
        lad.append(level)
    return time, code, lad


@pytest.fixture(scope="module")
def lagged():
    return lagged_run()


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
@pytest.mark.parametrize("height", [0.1, -0.1])
def test_lag_time_of_an_exponential(tau, height):
    time = [i * 10e-9 for i in range(3001)]
    lad = [0.2 + (height * (1 - math.exp(-(t - 5e-6) / tau)) if t > 5e-6 else 0.0) for t in time]
    assert model.lag_time(time, lad, 5e-6, 30e-6) == pytest.approx(tau, rel=0.005)


def test_lag_time_meets_a_delay_at_90_percent():
    time = [i * 10e-9 for i in range(2001)]
    delayed = [0.1 if t > 5.4e-6 else 0.0 for t in time]
    assert model.lag_time(time, delayed, 5e-6, 20e-6) == pytest.approx(0.4e-6 / math.log(10), rel=0.03)


def test_lag_time_ignores_an_early_kick():
    # Feedthrough that overshoots the final level right after the edge does not shorten the lag.
    time = [i * 10e-9 for i in range(3001)]
    smooth = [0.1 * (1 - math.exp(-(t - 5e-6) / 1e-6)) if t > 5e-6 else 0.0 for t in time]
    kicked = [v + (0.15 if 5e-6 < t <= 5.05e-6 else 0.0) for t, v in zip(time, smooth)]
    assert model.lag_time(time, kicked, 5e-6, 30e-6) == pytest.approx(1e-6, rel=0.005)


def test_lag_time_ignores_feedthrough_before_the_judged_edge():
    # The ramp's first nanoseconds kick lad by 5 % of the step before the code is judged changed.
    time = [i * 1e-9 for i in range(30001)]
    smooth = [0.1 * (1 - math.exp(-(t - 5e-6) / 1e-6)) if t > 5e-6 else 0.0 for t in time]
    kicked = [v + (0.005 if 4.998e-6 < t <= 5e-6 or 29.998e-6 < t <= 30e-6 else 0.0) for t, v in zip(time, smooth)]
    assert model.lag_time(time, kicked, 5e-6, 30e-6) == pytest.approx(1e-6, rel=0.005)


def test_lag_time_still_sees_a_move_before_the_guard():
    time = [i * 1e-9 for i in range(30001)]
    smooth = [0.1 * (1 - math.exp(-(t - 5e-6) / 1e-6)) if t > 5e-6 else 0.0 for t in time]
    drifting = [v + (0.005 if 29.9e-6 < t <= 29.95e-6 else 0.0) for t, v in zip(time, smooth)]
    with pytest.raises(CircuitFault, match="not settled"):
        model.lag_time(time, drifting, 5e-6, 30e-6)


def test_lag_times_known_answer(lagged):
    found = model.lag_times(*lagged)
    assert list(found) == [f"tau{bit}" for bit in range(8)]
    for bit, tau in enumerate(FITTED):
        assert found[f"tau{bit}"] == pytest.approx(tau, rel=0.005)


def test_lag_times_unsettled_hold_is_a_circuit_fault():
    with pytest.raises(CircuitFault, match="not settled"):
        model.lag_times(*lagged_run(taus=[5e-6] * 8, step=50e-9))


def test_lag_times_wrong_way_is_a_circuit_fault():
    with pytest.raises(CircuitFault, match="wrong way"):
        model.lag_times(*lagged_run(weights=WEIGHTS[:4] + [-WEIGHTS[4]] + WEIGHTS[5:], step=50e-9))


@pytest.mark.parametrize("sequence, reason", [
    (SEQUENCE[:3] + SEQUENCE[4:], "no edge sets bit 1 alone"),
    ((128, 0, 1, 0, 1, 3, 7, 15, 31, 63, 127, 255), "bit 0 is set alone at two edges"),
])
def test_lag_times_needs_each_bit_once(sequence, reason):
    with pytest.raises(MeasureError, match=reason):
        model.lag_times(*lagged_run(sequence=sequence, step=50e-9))


def test_lag_times_garbled_code_fails(lagged):
    time, code, lad = lagged
    code = list(code)
    code[len(code) // 2: len(code) // 2 + 200] = [63.5] * 200
    with pytest.raises(MeasureError, match="not an integer"):
        model.lag_times(time, code, lad)


# MAJOR-CARRY STEP

def test_major_step_starts_at_the_last_127(lagged):
    time, code, lad = lagged
    sliced = model.major_step(time, code, lad)
    assert sliced[1][0] == 127 and sliced[1][-1] == 128
    assert sliced[0][0] == pytest.approx(10 * HOLD + 20e-9)
    assert len(sliced[2]) == len(sliced[0])


def test_major_step_without_128_at_the_end_fails(lagged):
    time, code, lad = lagged
    end = code.index(128.0, len(code) // 2)
    with pytest.raises(MeasureError, match="127 and then 128"):
        model.major_step(time[:end], code[:end], lad[:end])


@pytest.mark.parametrize("transistor, model_us, ratio", [(5.0, 6.0, 1.2), (6.0, 5.0, 5 / 6)])
def test_settling_comparison_in_both_orders(transistor, model_us, ratio):
    found = model.settling_comparison(transistor, model_us)
    assert found == {"settle_transistor_us": transistor, "settle_model_us": model_us,
                     "settle_ratio": pytest.approx(ratio)}


def test_settling_comparison_needs_positive_times():
    with pytest.raises(MeasureError):
        model.settling_comparison(0.0, 5.0)


# MODEL STEP DECK

def test_model_step_with_equal_lags_settles_as_one_pole(tmp_path, osdi):
    # With every leg at 2 us, lad moves from code 127 to 128 as one exponential.
    parameters = dict(PARAMETERS, **FAST_BUFFER, **{f"tau{bit}": 2e-6 for bit in range(8)})
    step = model.model_step(tmp_path, parameters, 1.2, VREF, osdi)
    settle, glitch = model.step_settling(step["time"], step["code"], step["out"], [1.0] * len(step["time"]), VREF)
    height = PARAMETERS["weight7"] - sum(PARAMETERS[f"weight{bit}"] for bit in range(7))
    assert settle * 1e-6 == pytest.approx(2e-6 * math.log(height / (0.5 * STEP)), rel=0.02)
    assert glitch * 1e-3 == pytest.approx(height, rel=0.02)


@pytest.mark.parametrize("msb, sign", [(0.3e-6, 1), (3e-6, -1)])
def test_model_step_glitch_follows_the_msb(tmp_path, osdi, msb, sign):
    # An MSB leg faster than the others lifts out above its final level first, a slower one drops it.
    taus = {f"tau{bit}": 1e-6 for bit in range(7)}
    parameters = dict(PARAMETERS, **FAST_BUFFER, **taus, tau7=msb)
    step = model.model_step(tmp_path, parameters, 1.2, VREF, osdi)
    marks = measure.step_glitch(step["time"], step["code"], step["out"], [1.0] * len(step["time"]), VREF)
    assert sign * marks.peak > 20 * STEP


def test_run_deck_needs_every_output(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "DECKS", tmp_path)
    (tmp_path / "one.sp").write_text("one output\nR1 a 0 1\nV1 a 0 1\n.control\nop\nwrdata one.dat v(a)\n.endc\n.end\n")
    assert model.run_deck(tmp_path / "run", "one.sp", {}).is_file()
    with pytest.raises(MeasureError, match="ngspice failed"):
        model.run_deck(tmp_path / "run", "one.sp", {}, also=("two.dat",))
