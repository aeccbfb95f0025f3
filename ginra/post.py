import argparse
import math
import os
import re
import sys
from pathlib import Path

from ginra import measure
from ginra.measure import CircuitFault, MeasureError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

COLUMNS = {
    "linearity": ("v-sweep", "code", "out", "lad", "alive"),
    "function": ("time", "code", "out", "alive"),
    "current": ("time", "code", "itotal", "alive"),
    "settling": ("time", "code", "out", "alive"),
    "startup": ("time", "vdd", "code", "out", "alive"),
    "deadstate": ("time", "code", "out", "rb", "rb_low", "rb_high"),
    "bias_start": ("time", "rb", "rb_low", "rb_high", "sink", "sink_low", "sink_high"),
    "ladder": ("code", "lad"),
    "powerdown": ("time", "code", "pd", "out", "itotal", "alive"),
    "wakeup": ("time", "code", "pd", "out", "alive"),
}


def number(text):
    """A finite float written as a plain decimal number."""
    if not NUMBER.fullmatch(text) or not math.isfinite(value := float(text)):
        raise MeasureError(f"'{text}' is not a finite number")
    return value


def read_table(path, names):
    """Named columns of a wrdata file, as lists of floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = [(line_number, line.split()) for line_number, line in enumerate(lines, start=1) if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no data rows")

    # header
    header = rows[0][1]
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column '{name}'")
        if header.count(name) > 1:
            raise MeasureError(f"{path} has more than one column '{name}'")

    # data rows
    columns = [[] for _ in header]
    for line_number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {line_number} has {len(fields)} fields, expected {len(header)}")
        for column, field in zip(columns, fields):
            try:
                column.append(number(field))
            except MeasureError as error:
                raise MeasureError(f"{path} line {line_number}: {error}") from None
    return {name: columns[header.index(name)] for name in names}


def figures(bench, directory, vref):
    """Figures of one bench from its data file."""
    data = read_table(Path(directory) / f"{bench}.dat", COLUMNS[bench])
    if bench == "linearity":
        return measure.linearity(data["code"], data["out"], data["lad"], data["alive"], vref)
    if bench == "function":
        return measure.function_error(data["time"], data["code"], data["out"], data["alive"], vref)
    if bench == "current":
        return measure.supply_current(data["time"], data["code"], data["itotal"], data["alive"])
    if bench == "settling":
        step = (data["time"], data["code"], data["out"], data["alive"], vref)
        return {**measure.settling(*step), **measure.glitch(*step)}
    if bench == "ladder":
        return measure.ladder(data["code"], data["lad"])
    if bench == "deadstate":
        return measure.dead_start(*(data[name] for name in COLUMNS[bench]), vref)
    if bench == "powerdown":
        return measure.power_down(*(data[name] for name in COLUMNS[bench]), vref)
    if bench == "wakeup":
        return measure.wakeup(*(data[name] for name in COLUMNS[bench]), vref)
    if bench == "bias_start":
        return measure.bias_start(*(data[name] for name in COLUMNS[bench]))
    return measure.startup(data["time"], data["vdd"], data["code"], data["out"], data["alive"], vref)


def report(program, compute):
    """Print the figures that compute() returns, and give the exit status of a bench command.

    Every figure is computed before the first is printed, so a failing check prints no figure.
    A dead or wrong circuit exits 0 with its reason, so that sign-off records a failed row and a
    planted fault counts as caught. Only a missing or garbled input is an error.
    """
    try:
        results = compute()
    except CircuitFault as fault:
        print(f"{program}: no figure, {str(fault).replace('=', 'is')}")
        return 0
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.post", description="Print the figures of one bench run.")
    parser.add_argument("bench", choices=COLUMNS)
    parser.add_argument("--dir", help="run folder holding BENCH.dat (default: SIGNOFF_DIR)")
    parser.add_argument("--vref", help="reference voltage in V (default: SIGNOFF_VREF)")
    args = parser.parse_args(argv)

    def compute():
        directory = args.dir or os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise MeasureError("no run folder, give --dir or set SIGNOFF_DIR")
        vref_text = args.vref or os.environ.get("SIGNOFF_VREF")
        if not vref_text:
            raise MeasureError("no reference voltage, give --vref or set SIGNOFF_VREF")
        vref = number(vref_text.strip())
        if vref <= 0:
            raise MeasureError(f"reference voltage {vref:g} V is not positive")
        return figures(args.bench, directory, vref)

    return report(f"ginra.post {args.bench}", compute)


if __name__ == "__main__":
    sys.exit(main())
