import argparse
import bisect
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ginra import measure
from ginra.measure import CODES, OFFSET_CODES, RANGE_LSB, CircuitFault, MeasureError, lsb, rows_by_code
from ginra.post import number, read_table, report

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CHECKS = ROOT / "benches" / "checks.inc"
CODE_PINS = ROOT / "benches" / "codes.inc"
OSDI = ROOT / "build" / "model" / "ginra.osdi"

BLOCK_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
DRAW_CODE = 128
DRAW_TOLERANCE = 1e-6  # V, lad at DRAW_CODE in the block runs against the sweep

BITS = 8
SETTLED_TIME = 5e-6  # end of each one-hot hold, where lad must already be settled
SETTLED_FRACTION = 0.01  # of the step
# The code is judged at half the supply, 2.5 ns into the steps deck's 5 ns ramp, and the macro's code
# lines couple the start of that ramp onto lad. Every look at a hold ends this long before its edge.
EDGE_GUARD = 10e-9
LAG_BAND = 0.1  # of the step, where each lag meets its leg


# Inner nets by their names in the macro as signoff extracts it flat (xbias/rb becomes xbias_rb).
# signoff renames the probes of a plain deck but not those of a command bench, so every model deck
# takes its probes from here.
PROBES = {
    "lad": "xdut.lad",
    "rb": "xdut.xbias_rb",
}
PLACEHOLDER = re.compile(r"<(\w+)>")


class DrawError(MeasureError):
    """The block runs and the sweep did not see the same mismatch draw."""


# NETLIST

def check_netlist(path, probes=PROBES):
    """Fail unless the netlist defines ginra and every probed net inside it."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    cell = re.search(r"(?ims)^\.subckt\s+ginra\s(.*?)^\.ends\b", text)
    if not cell:
        raise MeasureError(f"{path} holds no subcircuit ginra")
    lines = [line.split(";")[0].split("$")[0] for line in cell.group(1).lower().splitlines()]
    nets = {word for line in lines if not line.lstrip().startswith("*") for word in line.split() if "=" not in word}
    for probe in probes.values():
        net = probe.split(".", 1)[1]
        if net.lower() not in nets:
            raise MeasureError(f"ginra in {path} has no net {net}, so the deck cannot probe {probe}")


def deck_text(deck, probes=PROBES):
    """A model deck with its probe placeholders filled in."""
    def probe(match):
        if match.group(1) not in probes:
            raise MeasureError(f"{deck} probes <{match.group(1)}>, which is not in the probe table")
        return probes[match.group(1)]

    try:
        text = (DECKS / deck).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {DECKS / deck}: {error}") from None
    return PLACEHOLDER.sub(probe, text)


# PARAMETERS FROM BLOCK RUNS

def check_alive(alive):
    """Fail as a dead circuit when any point has its bias outside the alive window."""
    if not all(flag > 0.5 for flag in alive):
        raise CircuitFault("the bias is outside its alive window")


def block_parameters(code, out, lad, alive):
    """Model parameters: lad at code 0, each bit's lad step, and out - lad at codes 8, 128 and 255."""
    check_alive(alive)
    rows = rows_by_code(code, out, lad)
    if sorted(rows) != sorted(BLOCK_CODES):
        raise MeasureError(f"block runs must hold codes {list(BLOCK_CODES)}, found {sorted(rows)}")

    level0 = rows[0][1]
    parameters = {"level0": level0}
    for bit in range(8):
        parameters[f"weight{bit}"] = rows[1 << bit][1] - level0
    for c in OFFSET_CODES:
        parameters[f"offset{c}"] = rows[c][0] - rows[c][1]
    return parameters


def draw_difference(block_code, block_lad, sweep_code, sweep_lad):
    """lad at code 128 in the block runs minus the sweep's; a gap over 1 uV is another draw."""
    blocks = rows_by_code(block_code, block_lad)
    sweep = rows_by_code(sweep_code, sweep_lad)
    if DRAW_CODE not in blocks or DRAW_CODE not in sweep:
        raise MeasureError(f"code {DRAW_CODE} is missing from the block runs or the sweep")
    difference = blocks[DRAW_CODE][0] - sweep[DRAW_CODE][0]
    if abs(difference) > DRAW_TOLERANCE:
        raise DrawError(
            f"lad at code {DRAW_CODE} differs by {difference * 1e6:.6g} uV between the block runs and the sweep, "
            "so they drew different devices"
        )
    return difference


# LADDER LAGS

def lag_time(time, lad, edge, stop):
    """Time constant of one leg's lag, from its step at lad between the code edge and the end of its hold.

    The lag is matched where the leg's step enters a band of 10 % around its final level for good,
    so the time constant is that instant over ln 10. A lag matched by area instead turns the far
    legs' delay through the ladder into a tail that is too long, and the model's 127 to 128 step
    then settles late.
    """
    initial = measure.window_mean(time, lad, edge - measure.MEAN_TIME, edge)
    final = measure.window_mean(time, lad, stop - measure.MEAN_TIME, stop)
    step = final - initial

    # settled at both edges
    for level, end in ((initial, edge), (final, stop)):
        late = measure.window_points(time, lad, end - SETTLED_TIME, end - EDGE_GUARD)
        if max(abs(value - level) for _, value in late) > SETTLED_FRACTION * abs(step):
            raise CircuitFault(f"lad has not settled within 1 % of the step by {end:.6g} s")
    if step == 0:
        raise CircuitFault(f"lad does not move at the edge at {edge:.6g} s")

    hold = bisect.bisect_right(time, stop - EDGE_GUARD)
    inside = measure.settle_instant(time[:hold], lad[:hold], final, LAG_BAND * abs(step), edge)
    return (inside - edge) / math.log(1 / LAG_BAND)


def lag_times(time, code, lad):
    """tau0 to tau7 from the one-hot steps of the steps deck, each edge setting one bit alone."""
    measure.check_time(time)
    judged = measure.judged_segments(time, code)
    found = {}
    for before, after in zip(judged, judged[1:]):
        changed = before.code ^ after.code
        if changed & (changed - 1) or not after.code & changed:
            continue
        bit = changed.bit_length() - 1
        if bit in found:
            raise MeasureError(f"bit {bit} is set alone at two edges")
        tau = lag_time(time, lad, before.stop, after.stop)
        rise = (measure.window_mean(time, lad, after.stop - measure.MEAN_TIME, after.stop)
                - measure.window_mean(time, lad, before.stop - measure.MEAN_TIME, before.stop))
        if rise <= 0:
            raise CircuitFault(f"lad moves the wrong way when bit {bit} is set")
        found[bit] = tau
    missing = [bit for bit in range(BITS) if bit not in found]
    if missing:
        raise MeasureError(f"no edge sets bit {missing[0]} alone")
    return {f"tau{bit}": found[bit] for bit in range(BITS)}


# MAJOR-CARRY STEP

def major_step(time, code, *columns):
    """Every column from the start of the last code 127 run, which must be followed by code 128."""
    measure.check_time(time)
    judged = measure.judged_segments(time, code)
    if len(judged) < 2 or [s.code for s in judged[-2:]] != [127, 128]:
        raise MeasureError(f"the run must end with code 127 and then 128, found {[s.code for s in judged[-2:]]}")
    first = time.index(judged[-2].start)
    return [list(column[first:]) for column in (time, code, *columns)]


def settling_comparison(transistor_us, model_us):
    """The model's 127 to 128 settling time next to the transistors' and their ratio."""
    if transistor_us <= 0 or model_us <= 0:
        raise MeasureError(f"settling times {transistor_us:g} and {model_us:g} us must be positive")
    return {"settle_transistor_us": transistor_us, "settle_model_us": model_us,
            "settle_ratio": model_us / transistor_us}


# AGREEMENT

def sweep_levels(code, out, vref):
    """Output by code over codes 8 to 255; a level more than 5 LSB from ideal means a dead circuit."""
    rows = rows_by_code(code, out)
    if sorted(rows) != list(CODES):
        raise MeasureError(f"a sweep must hold codes 8 to 255 once each, found {len(rows)} codes")
    step = lsb(vref)
    for c in CODES:
        if abs(rows[c][0] - c * step) > RANGE_LSB * step:
            raise CircuitFault(f"output at code {c} is {rows[c][0]:.6g} V, more than {RANGE_LSB} LSB from ideal")
    return {c: rows[c][0] for c in CODES}


def model_error(transistors, model, vref):
    """Worst |model - transistors| over codes 8 to 255, in LSB, and its code."""
    if sorted(transistors) != list(CODES) or sorted(model) != list(CODES):
        raise MeasureError("both sweeps must hold codes 8 to 255")
    worst_code = max(CODES, key=lambda c: abs(model[c] - transistors[c]))
    return abs(model[worst_code] - transistors[worst_code]) / lsb(vref), worst_code


# RUNS

def model_card(parameters, vdd, vref, name="dac"):
    """Parameters of the compiled model as a SPICE include."""
    values = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
    return f".param vdd={vdd:.12g}\n.param vref={vref:.12g}\n.model {name} ginra vref_cal={vref:.12g} {values}\n"


def run_deck(folder, deck, files, also=()):
    """Write a deck with its probes and copy its includes into folder, run it, and return the data file it writes.

    Files named in also must be written as well.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in files.items():
        if isinstance(source, Path):
            if not source.is_file():
                raise MeasureError(f"missing {source}")
            shutil.copyfile(source, folder / name)
        else:
            (folder / name).write_text(source)
    (folder / deck).write_text(deck_text(deck))
    data = folder / deck.replace(".sp", ".dat")
    outputs = [data] + [folder / name for name in also]
    for output in outputs:
        output.unlink(missing_ok=True)

    with open(folder / deck.replace(".sp", ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not all(output.is_file() for output in outputs):
        raise MeasureError(f"ngspice failed on {folder / deck}, see {log.name}")
    return data


def transistor_files(header, netlist):
    check_netlist(netlist)
    return {"header.spice": Path(header), "cells.spice": Path(netlist), "checks.inc": CHECKS, "codes.inc": CODE_PINS}


def transistor_run(folder, deck, header, netlist):
    """One deck of signoff's ginra netlist: code, out, lad and the alive flag."""
    data = run_deck(Path(folder) / deck.replace(".sp", ""), deck, transistor_files(header, netlist))
    return read_table(data, ("code", "out", "lad", "alive"))


def transistor_steps(folder, header, netlist):
    """The steps deck of signoff's ginra netlist: its transient, and lad at code 128 from an operating point."""
    data = run_deck(Path(folder) / "steps", "steps.sp", transistor_files(header, netlist), also=("steps_op.dat",))
    return (read_table(data, ("time", "code", "out", "lad", "alive")),
            read_table(data.with_name("steps_op.dat"), ("code", "lad", "alive")))


def model_levels(folder, parameters, vdd, vref, osdi=OSDI):
    """Output of the compiled model by code over codes 8 to 255, with the given parameters."""
    files = {"parameters.spice": model_card(parameters, vdd, vref), "codes.inc": CODE_PINS,
             "ginra.osdi": Path(osdi)}
    data = read_table(run_deck(Path(folder) / "model", "model.sp", files), ("code", "out"))
    return {c: level for c, (level,) in rows_by_code(data["code"], data["out"]).items()}


def model_step(folder, parameters, vdd, vref, osdi=OSDI):
    """Time, code and output of the compiled model's code 127 to 128 step."""
    files = {"parameters.spice": model_card(parameters, vdd, vref), "ginra.osdi": Path(osdi)}
    return read_table(run_deck(Path(folder) / "step", "step.sp", files), ("time", "code", "out"))


def step_settling(time, code, out, alive, vref):
    """Settling time and glitch peak of the code 127 to 128 step at the end of a run."""
    step = (*major_step(time, code, out, alive), vref)
    return measure.settling(*step)["settle_us"], measure.glitch(*step)["glitch_mv"]


def bench(folder, header, netlist, vdd, vref, sweep_header=None, osdi=OSDI):
    """Figures of the model bench."""
    blocks = transistor_run(folder, "blocks.sp", header, netlist)
    sweep = transistor_run(folder, "sweep.sp", sweep_header or header, netlist)

    # same draw, before any figure
    difference = draw_difference(blocks["code"], blocks["lad"], sweep["code"], sweep["lad"])
    parameters = block_parameters(blocks["code"], blocks["out"], blocks["lad"], blocks["alive"])
    check_alive(sweep["alive"])
    transistors = sweep_levels(sweep["code"], sweep["out"], vref)

    # ladder lags, from a third deck of the same draw
    steps, steps_op = transistor_steps(folder, header, netlist)
    steps_difference = draw_difference(steps_op["code"], steps_op["lad"], sweep["code"], sweep["lad"])
    check_alive(steps_op["alive"] + steps["alive"])
    parameters.update(lag_times(steps["time"], steps["code"], steps["lad"]))
    transistor_settle, transistor_glitch = step_settling(steps["time"], steps["code"], steps["out"],
                                                         steps["alive"], vref)

    # the model with every parameter of this draw
    levels = model_levels(folder, parameters, vdd, vref, osdi)
    error, worst_code = model_error(transistors, levels, vref)
    step = model_step(folder, parameters, vdd, vref, osdi)
    # The model has no bias, so its step is always taken as alive.
    model_settle, model_glitch = step_settling(step["time"], step["code"], step["out"], [1.0] * len(step["time"]), vref)
    (Path(folder) / "parameters.spice").write_text(model_card(parameters, vdd, vref))

    return {"error_lsb": error, "worst_code": worst_code, "draw_uv": difference * 1e6,
            "steps_draw_uv": steps_difference * 1e6,
            "lad128_mv": rows_by_code(sweep["code"], sweep["lad"])[DRAW_CODE][0] * 1e3,
            **{f"{name}_us": value * 1e6 for name, value in parameters.items() if name.startswith("tau")},
            **settling_comparison(transistor_settle, model_settle),
            "glitch_transistor_mv": transistor_glitch, "glitch_model_mv": model_glitch}


def environment(name, given):
    value = given or os.environ.get(name)
    if not value:
        raise MeasureError(f"no {name}, give it as an option or set it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.model",
                                     description="Model bench: block runs, transistor sweep and steps, model sweep and step.")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--header", help="corner and seed header (default: SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="netlist of the blocks (default: SIGNOFF_NETLIST)")
    parser.add_argument("--sweep-header", help="header of the sweep alone, for the draw check's test")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--vref", help="reference in V (default: SIGNOFF_VREF)")
    parser.add_argument("--osdi", default=str(OSDI), help="compiled model (default: build/model/ginra.osdi)")
    args = parser.parse_args(argv)

    # A different draw, a failed simulation or a missing file exits 1.
    def compute():
        folder = environment("SIGNOFF_DIR", args.dir)
        header = environment("SIGNOFF_HEADER", args.header)
        netlist = environment("SIGNOFF_NETLIST", args.netlist)
        vdd = number(environment("SIGNOFF_VDD", args.vdd).strip())
        vref = number(environment("SIGNOFF_VREF", args.vref).strip())
        if vref <= 0 or vdd <= 0:
            raise MeasureError(f"supply {vdd:g} V and reference {vref:g} V must be positive")
        return bench(folder, header, netlist, vdd, vref, args.sweep_header, Path(args.osdi))

    return report("ginra.model", compute)


if __name__ == "__main__":
    sys.exit(main())
