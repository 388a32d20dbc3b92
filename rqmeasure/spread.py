"""Mean, sigma and extremes of figures over the mismatch samples of a bench.

Reads the run logs that `signoff sim ... --samples N` leaves under
OUT/spec/BENCH/CORNER_sample_K/run.log and writes one table row per corner
and figure.
"""

import argparse
import math
import pathlib
import re
import sys

from .waveform import MeasurementError

SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(text, name):
    """The last value printed as 'name = number' in a run log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text)
    if not found:
        raise MeasurementError(f"no line '{name} = number'")
    value = found[-1]
    if not re.fullmatch(NUMBER, value):
        raise MeasurementError(f"'{name} = {value}' is not a number")
    number = float(value)
    if not math.isfinite(number):
        raise MeasurementError(f"'{name} = {value}' is not finite")
    return number


def collect(folder, bench, names):
    """{corner: {name: [values]}} over the samples of one bench."""
    root = pathlib.Path(folder) / "spec" / bench
    if not root.is_dir():
        raise MeasurementError(f"{root} is missing")
    table = {}
    for run in sorted(root.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log} is missing")
        text = log.read_text(errors="replace")
        values = table.setdefault(match["corner"], {name: [] for name in names})
        for name in names:
            try:
                values[name].append(figure(text, name))
            except MeasurementError as error:
                raise MeasurementError(f"{log}: {error}") from None
    if not table:
        raise MeasurementError(f"{root} holds no mismatch sample")
    return table


def summary(values):
    count = len(values)
    if count < 2:
        raise MeasurementError(f"{count} sample, a spread needs two or more")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return count, mean, sigma, min(values), max(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--samples", type=int, required=True, help="samples expected at each corner")
    args = parser.parse_args(argv)
    try:
        table = collect(args.folder, args.bench, args.names)
        rows = []
        for corner, values in table.items():
            for name in args.names:
                count, mean, sigma, low, high = summary(values[name])
                if count != args.samples:
                    raise MeasurementError(f"{corner} has {count} samples of {name}, not {args.samples}")
                rows.append(f"{args.bench},{corner},{name},{count},{mean:.4g},{sigma:.4g},{low:.4g},{high:.4g}")
    except MeasurementError as error:
        print(f"rqmeasure.spread: {error}", file=sys.stderr)
        return 1
    print("bench,corner,figure,samples,mean,sigma,min,max")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
