import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

from ginra import model
from ginra.measure import MeasureError, transfer_errors
from ginra.post import number, report

LIMITS = {"dnl": (0.25, 0.5), "inl": (1.0,)}  # LSB, the fractions over these are recorded
# The netlist of benches/yield.toml, named in the record. Change it with that file.
CIRCUIT = "the macro `ginra` extracted flat from its layout with capacitance alone (`c`)"
WHERE = re.compile(r"(\w+) sample (\d+)")


# ONE DRAW

def sample(folder, header, netlist, vdd, vref, osdi=model.OSDI):
    """DNL and INL of the model over codes 8 to 255, with parameters from this draw's block runs."""
    blocks = model.transistor_run(folder, "blocks.sp", header, netlist)
    parameters = model.block_parameters(blocks["code"], blocks["out"], blocks["lad"], blocks["alive"])
    levels = model.model_levels(folder, parameters, vdd, vref, osdi)
    levels = model.sweep_levels(list(levels), list(levels.values()), vref)
    _, dnl, inl = transfer_errors(levels)
    dnl_code = max(dnl, key=lambda k: abs(dnl[k]))
    inl_code = max(inl, key=lambda k: abs(inl[k]))
    return {"dnl_lsb": abs(dnl[dnl_code]), "inl_lsb": abs(inl[inl_code]), "dnl_code": dnl_code, "inl_code": inl_code}


# DISTRIBUTIONS

def read_values(path, rows=("yield_dnl", "yield_inl")):
    """Per-sample figures of signoff's values.csv, as {row: {corner: [values]}}."""
    try:
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = {row: {} for row in rows}
    for line, record in enumerate(records, start=2):
        if record.get("row") not in rows:
            continue
        match = WHERE.fullmatch(record.get("where") or "")
        if not match:
            raise MeasureError(f"{path} line {line}: '{record.get('where')}' names no corner and sample")
        found[record["row"]].setdefault(match.group(1), []).append(number(record.get("value") or ""))
    for row, corners in found.items():
        if not corners:
            raise MeasureError(f"{path} holds no values of row {row}")
    return found


def summary(values, limits):
    """Count, median, 99th percentile, worst and the fraction of draws over each limit."""
    if not values:
        raise MeasureError("no draws to summarise")
    ordered = sorted(values)
    n = len(ordered)
    result = {"draws": n, "median": ordered[(n - 1) // 2], "p99": ordered[min(n - 1, math.ceil(0.99 * n) - 1)],
              "worst": ordered[-1]}
    for limit in limits:
        result[f"over {limit:g}"] = sum(value > limit for value in values) / n
    return result


def histogram(runs, path):
    """DNL and INL histograms of every corner, one panel each figure."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for axis, (name, row) in zip(axes, (("DNL", "yield_dnl"), ("INL", "yield_inl"))):
        top = max(max(values) for values in runs[row].values())
        bins = [top * i / 40 for i in range(41)]
        for corner, values in runs[row].items():
            axis.hist(values, bins=bins, histtype="step", label=f"{corner} ({len(values)} draws)")
        for limit in LIMITS[name.lower()]:
            if limit <= 1.05 * top:
                axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel(f"worst |{name}| over codes 8 to 255 (LSB)")
        axis.set_ylabel("draws")
        axis.legend(fontsize=7)
    figure.suptitle("Model with block-run parameters, extracted macro", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def record(runs, command):
    """The yield record in Markdown."""
    lines = [
        "# Linearity yield",
        "",
        "Each draw is one fixed mismatch seed of the whole DAC. Its block runs take lad at code 0 and at the",
        "eight one-hot codes and out minus lad at codes 8, 128 and 255 from the `ginra` netlist. The compiled",
        "Verilog-A model is then swept over codes 8 to 255 with those parameters, and DNL and INL are taken",
        "from the model's output against the endpoint line of those codes. Every figure below therefore comes",
        "from the model with block-run parameters, not from a transistor sweep. The row model_agreement bounds",
        "the gap between the two.",
        "",
        f"The block runs were simulated on {CIRCUIT}.",
        "",
        f"It was made by `{command}`.",
        "",
        "| corner | figure | draws | median | 99 % of draws below | worst | over 0.25 LSB | over 0.5 LSB | over 1 LSB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, row in (("DNL", "yield_dnl"), ("INL", "yield_inl")):
        for corner, values in runs[row].items():
            s = summary(values, LIMITS[name.lower()])
            cells = [f"{s[f'over {limit:g}']:.1%}" if f"over {limit:g}" in s else "" for limit in (0.25, 0.5, 1.0)]
            lines.append(f"| {corner} | {name} | {s['draws']} | {s['median']:.3f} | {s['p99']:.3f} | {s['worst']:.3f} | "
                         + " | ".join(cells) + " |")
    lines += ["", "![DNL and INL histograms](yield.png)", ""]
    return "\n".join(lines)


def check_draws(runs, expected):
    """Fail unless every row holds exactly the expected draws at every corner, and no other corner."""
    counts = {}
    for item in expected:
        corner, _, count = item.partition("=")
        if not corner or not count.isdigit():
            raise MeasureError(f"'{item}' is not CORNER=N")
        counts[corner] = int(count)
    for row, corners in runs.items():
        if set(corners) != set(counts):
            raise MeasureError(f"row {row} has corners {sorted(corners)}, expected {sorted(counts)}")
        for corner, values in corners.items():
            if len(values) != counts[corner]:
                raise MeasureError(f"row {row} has {len(values)} draws at {corner}, expected {counts[corner]}")


# COMMAND

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.yields", description="Linearity yield from the model.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sample", help="one draw, as a signoff command bench")
    write = commands.add_parser("record", help="write the yield record from signoff's runs")
    write.add_argument("runs", nargs="+", help="values.csv of each corner's run")
    write.add_argument("--doc", required=True)
    write.add_argument("--plot", required=True)
    write.add_argument("--made-by", required=True, help="the command that made the runs")
    write.add_argument("--draws", action="append", default=[], metavar="CORNER=N",
                       help="draws that each corner must hold, for every corner of the runs")
    args = parser.parse_args(argv)

    if args.command == "sample":
        def compute():
            return sample(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          number(environment("SIGNOFF_VDD").strip()), number(environment("SIGNOFF_VREF").strip()))
        return report("ginra.yields", compute)

    try:
        runs = {"yield_dnl": {}, "yield_inl": {}}
        for path in args.runs:
            for row, corners in read_values(path).items():
                for corner, values in corners.items():
                    if corner in runs[row]:
                        raise MeasureError(f"corner {corner} of row {row} appears in two runs")
                    runs[row][corner] = values
        check_draws(runs, args.draws)
        histogram(runs, args.plot)
        Path(args.doc).write_text(record(runs, args.made_by))
    except MeasureError as error:
        print(f"ginra.yields: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
