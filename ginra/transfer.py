"""Print the settled transfer and current of a code-walk run."""
import argparse
import sys

from ginra import measure
from ginra.measure import MeasureError
from ginra.post import read_table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.transfer", description=__doc__)
    parser.add_argument("data", help="function.dat of a code-walk run")
    parser.add_argument("--vref", type=float, default=0.5)
    args = parser.parse_args(argv)
    step = measure.lsb(args.vref)
    try:
        data = read_table(args.data, ("time", "code", "out", "itotal", "alive"))
        time = data["time"]
        rows = []
        for segment in measure.walk_segments(time, data["code"]):
            level = measure.window_mean(time, data["out"], segment.stop - measure.MEAN_TIME, segment.stop)
            current = measure.window_mean(time, data["itotal"], segment.stop - measure.CURRENT_TIME, segment.stop)
            rows.append((segment.code, segment.code * step, level, (level - segment.code * step) / step, current))
    except MeasureError as error:
        print(f"ginra.transfer: {error}", file=sys.stderr)
        return 1

    print("| code | ideal (mV) | out (mV) | error (LSB) | current (uA) |")
    print("|---|---|---|---|---|")
    for code, ideal, level, error, current in rows:
        print(f"| {code} | {ideal * 1e3:.3f} | {level * 1e3:.3f} | {error:+.3f} | {current * 1e6:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
