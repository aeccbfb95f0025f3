import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from ginra.measure import CODES, OFFSET_CODES, RANGE_LSB, CircuitFault, MeasureError, lsb, rows_by_code
from ginra.post import number, read_table, report

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "cells" / "ginra.spice"
CHECKS = ROOT / "benches" / "checks.inc"
CODE_PINS = ROOT / "benches" / "codes.inc"
OSDI = ROOT / "build" / "model" / "ginra.osdi"

BLOCK_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 255)
DRAW_CODE = 128
DRAW_TOLERANCE = 1e-6  # V, lad at DRAW_CODE in the block runs against the sweep


class DrawError(MeasureError):
    """The block runs and the sweep did not see the same mismatch draw."""


# NETLIST

def top_netlist(path=TOP):
    """The ginra top cell without its includes, which signoff's netlist of the blocks replaces."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    kept = [line for line in lines if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt ginra ") for line in kept):
        raise MeasureError(f"{path} holds no subcircuit ginra")
    return "\n".join(kept) + "\n"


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


def run_deck(folder, deck, files):
    """Copy a deck and its includes into folder and run it; return the data file it writes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in files.items():
        if isinstance(source, Path):
            if not source.is_file():
                raise MeasureError(f"missing {source}")
            shutil.copyfile(source, folder / name)
        else:
            (folder / name).write_text(source)
    shutil.copyfile(DECKS / deck, folder / deck)
    data = folder / deck.replace(".sp", ".dat")
    data.unlink(missing_ok=True)

    with open(folder / deck.replace(".sp", ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not data.is_file():
        raise MeasureError(f"ngspice failed on {folder / deck}, see {log.name}")
    return data


def transistor_run(folder, deck, header, netlist):
    """One deck of the unchanged ginra netlist: code, out, lad and the alive flag."""
    files = {"header.spice": Path(header), "cells.spice": Path(netlist), "top.spice": top_netlist(),
             "checks.inc": CHECKS, "codes.inc": CODE_PINS}
    data = run_deck(Path(folder) / deck.replace(".sp", ""), deck, files)
    return read_table(data, ("code", "out", "lad", "alive"))


def model_levels(folder, parameters, vdd, vref, osdi=OSDI):
    """Output of the compiled model by code over codes 8 to 255, with the given parameters."""
    files = {"parameters.spice": model_card(parameters, vdd, vref), "codes.inc": CODE_PINS,
             "ginra.osdi": Path(osdi)}
    data = read_table(run_deck(Path(folder) / "model", "model.sp", files), ("code", "out"))
    return {c: level for c, (level,) in rows_by_code(data["code"], data["out"]).items()}


def bench(folder, header, netlist, vdd, vref, sweep_header=None, osdi=OSDI):
    """Figures of the model bench."""
    blocks = transistor_run(folder, "blocks.sp", header, netlist)
    sweep = transistor_run(folder, "sweep.sp", sweep_header or header, netlist)

    # same draw, before any figure
    difference = draw_difference(blocks["code"], blocks["lad"], sweep["code"], sweep["lad"])
    parameters = block_parameters(blocks["code"], blocks["out"], blocks["lad"], blocks["alive"])
    check_alive(sweep["alive"])
    transistors = sweep_levels(sweep["code"], sweep["out"], vref)

    levels = model_levels(folder, parameters, vdd, vref, osdi)
    error, worst_code = model_error(transistors, levels, vref)
    (Path(folder) / "parameters.spice").write_text(model_card(parameters, vdd, vref))
    return {"error_lsb": error, "worst_code": worst_code, "draw_uv": difference * 1e6,
            "lad128_mv": rows_by_code(sweep["code"], sweep["lad"])[DRAW_CODE][0] * 1e3}


def environment(name, given):
    value = given or os.environ.get(name)
    if not value:
        raise MeasureError(f"no {name}, give it as an option or set it")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.model",
                                     description="Model bench: block runs, transistor sweep and model sweep.")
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
