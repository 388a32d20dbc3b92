"""Errors, access time and bitline split of the pattern bench.

Run as a signoff post script with the bench name (pattern by default): reads
NAME.dat from $SIGNOFF_DIR and the edge table benches/NAME_sequence.csv, and
prints the figures.
"""

import csv
import dataclasses
import os
import pathlib
import statistics
import sys

from .waveform import MeasurementError, crossing, read_wrdata, sample

BITS = 8
SAMPLE_BEFORE_EDGE = 0.1e-9


@dataclasses.dataclass
class Edge:
    t_rise: float
    op: str
    addr: int
    data: int
    timed: bool
    phase: str


@dataclasses.dataclass
class Result:
    errors: int
    access_ns: float
    split_min_mv: float
    split_max_mv: float
    reads: int
    sae_shift_hold_ps: float = None
    sae_shift_wake_ps: float = None


def read_sequence(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"sequence file {path} is missing")
    edges = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for number, row in enumerate(csv.DictReader(lines), start=2):
        try:
            edge = Edge(float(row["t_rise_ns"]) * 1e-9, row["op"], int(row["addr"]),
                        int(row["data"]), row["timed"] == "1", row["phase"])
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}:{number}: unparsed row {row}") from None
        if edge.op not in ("R", "W", "N"):
            raise MeasurementError(f"{path}:{number}: unknown operation {edge.op!r}")
        edges.append(edge)
    if not edges:
        raise MeasurementError(f"sequence file {path} has no edges")
    return edges


def normalise(columns):
    """Keys without v( ) and without the instance prefix of the macro."""
    named = {}
    for name, values in columns.items():
        key = name
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        if key.startswith("xdut."):
            key = key[5:]
        named[key] = values
    return named


def required_columns():
    names = ["clk", "sae"] + [f"q{j}" for j in range(BITS)]
    names += [f"sbl{j}" for j in range(BITS)] + [f"sblb{j}" for j in range(BITS)]
    return names


def analyse(columns, edges, vdd):
    wave = normalise(columns)
    missing = [name for name in required_columns() if name not in wave]
    if missing:
        raise MeasurementError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    half = vdd / 2
    errors = 0
    access = []
    splits = []
    reads = 0
    held = None
    sae_delay = {}

    for index, edge in enumerate(edges):
        if index + 1 < len(edges):
            stop = edges[index + 1].t_rise
        else:
            stop = time[-1]
        if stop > time[-1] + 1e-12:
            raise MeasurementError(f"record ends at {time[-1]:.4g} s, before the edge at {stop:.4g} s")
        if edge.op != "R":
            continue
        reads += 1

        if edge.timed:
            if held is None:
                raise MeasurementError(f"timed read at {edge.t_rise:.4g} s has no earlier read to change from")
            same = ~(held ^ edge.data) & 0xFF
            if same:
                raise MeasurementError(
                    f"timed read at {edge.t_rise:.4g} s expects bits {same:#04x} that Q already holds")
        held = edge.data

        t_sae = crossing(time, wave["sae"], half, True, edge.t_rise, stop)
        if t_sae is None:
            errors += BITS
            continue
        sae_delay[index] = t_sae - edge.t_rise

        for j in range(BITS):
            bit = (edge.data >> j) & 1
            difference = sample(time, wave[f"sbl{j}"], t_sae) - sample(time, wave[f"sblb{j}"], t_sae)
            splits.append(1000 * difference * (1 if bit else -1))

        t_clock = crossing(time, wave["clk"], half, True, edge.t_rise - 0.2e-9, stop)
        if t_clock is None:
            raise MeasurementError(f"no rising clock near {edge.t_rise:.4g} s")
        at = min(stop - SAMPLE_BEFORE_EDGE, time[-1])
        for j in range(BITS):
            bit = (edge.data >> j) & 1
            read_bit = 1 if sample(time, wave[f"q{j}"], at) > half else 0
            if read_bit != bit:
                errors += 1
                continue
            if edge.timed:
                t_q = crossing(time, wave[f"q{j}"], half, bool(bit), t_clock, stop)
                if t_q is None:
                    errors += 1
                else:
                    access.append(t_q - t_clock)

    if reads == 0:
        raise MeasurementError("the sequence holds no read")
    if not access:
        raise MeasurementError("no timed read gave an access time")
    if not splits:
        raise MeasurementError("sense enable never fired, so no split was taken")
    hold, wake = sae_shifts(edges, sae_delay)
    return Result(errors, max(access) * 1e9, min(splits), max(splits), reads, hold, wake)


def sae_shifts(edges, sae_delay):
    """SAE delay of the read with CEN rising at its hold time, and of the
    first read after standby, each against a checkerboard read of the same
    word, in ps. None where the sequence has no such read."""
    def reference(addr):
        for index, edge in enumerate(edges):
            if edge.op == "R" and edge.phase == "read_checkerboard" and edge.addr == addr:
                if index not in sae_delay:
                    raise MeasurementError(f"reference read of word {addr} has no sense enable")
                return sae_delay[index]
        raise MeasurementError(f"the sequence has no checkerboard read of word {addr}")

    def shift(phase):
        for index, edge in enumerate(edges):
            if edge.op == "R" and edge.phase == phase:
                if index not in sae_delay:
                    return None
                return (sae_delay[index] - reference(edge.addr)) * 1e12
        return None

    return shift("read_cen_hold"), shift("read_inverse")


def read_points(columns, edges, vdd):
    """Sense-enable delay after the clock edge (s) and smallest split (mV) of
    every read whose cycle lies inside the record, by edge index. A record may
    end early, so that a short reference run can be compared with a whole one."""
    wave = normalise(columns)
    missing = [name for name in required_columns() if name not in wave]
    if missing:
        raise MeasurementError(f"waveform lacks {', '.join(missing)}")
    time = wave["time"]
    half = vdd / 2
    points = {}
    for index, edge in enumerate(edges):
        stop = edges[index + 1].t_rise if index + 1 < len(edges) else time[-1]
        if stop > time[-1] + 1e-12:
            break
        if edge.op != "R":
            continue
        t_sae = crossing(time, wave["sae"], half, True, edge.t_rise, stop)
        if t_sae is None:
            raise MeasurementError(f"the read at {edge.t_rise:.4g} s has no sense enable")
        splits = []
        for j in range(BITS):
            bit = (edge.data >> j) & 1
            difference = sample(time, wave[f"sbl{j}"], t_sae) - sample(time, wave[f"sblb{j}"], t_sae)
            splits.append(1000 * difference * (1 if bit else -1))
        points[index] = (t_sae - edge.t_rise, min(splits))
    return points


def signed_differences(reference, run):
    """Reads held by both records, and the signed differences of run against
    reference in sense-enable time (ps) and smallest split (mV), read by read."""
    common = sorted(set(reference) & set(run))
    if not common:
        raise MeasurementError("the two records share no read")
    sae = [(run[k][0] - reference[k][0]) * 1e12 for k in common]
    split = [run[k][1] - reference[k][1] for k in common]
    return common, sae, split


def compare(reference, run):
    """Reads held by both, and the largest differences of run against
    reference in sense-enable time (ps) and smallest split (mV), each signed."""
    common, sae, split = signed_differences(reference, run)
    return len(common), max(sae, key=abs), max(split, key=abs)


def differences(reference, run):
    """(lowest, median, highest) of the signed sense-enable (ps) and split (mV)
    differences of run against reference, and the smallest split of each record
    over the reads held by both (mV)."""
    common, sae, split = signed_differences(reference, run)

    def spread(values):
        return min(values), statistics.median(values), max(values)

    smallest = (min(reference[k][1] for k in common), min(run[k][1] for k in common))
    return spread(sae), spread(split), smallest


def compare_main(argv):
    """compare REFERENCE.dat RUN.dat VDD [SEQUENCE]: prints the largest differences."""
    if len(argv) not in (3, 4):
        print("usage: python3 -m rqmeasure.pattern compare REFERENCE.dat RUN.dat VDD [SEQUENCE]", file=sys.stderr)
        return 2
    sequence = argv[3] if len(argv) == 4 else pathlib.Path(__file__).resolve().parent.parent / "benches" / "pattern_sequence.csv"
    try:
        vdd = float(argv[2])
        edges = read_sequence(sequence)
        reference = read_points(read_wrdata(argv[0]), edges, vdd)
        run = read_points(read_wrdata(argv[1]), edges, vdd)
        count, sae, split = compare(reference, run)
        sae_spread, split_spread, smallest = differences(reference, run)
    except ValueError:
        print(f"rqmeasure.pattern: supply {argv[2]!r} is not a number", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"rqmeasure.pattern: {error}", file=sys.stderr)
        return 1
    print(f"reads_compared = {count}")
    print(f"sae_difference_max_ps = {sae:.2f}")
    print(f"split_difference_max_mv = {split:.2f}")
    for name, values, unit in (("sae_difference", sae_spread, "ps"), ("split_difference", split_spread, "mv")):
        for label, value in zip(("low", "median", "high"), values):
            print(f"{name}_{label}_{unit} = {value:.2f}")
    print(f"split_smallest_reference_mv = {smallest[0]:.2f}")
    print(f"split_smallest_run_mv = {smallest[1]:.2f}")
    return 0


def main(argv=None):
    """Figures of one bench: NAME.dat in $SIGNOFF_DIR against benches/NAME_sequence.csv."""
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "compare":
        return compare_main(argv[1:])
    bench = argv[0] if argv else "pattern"
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("rqmeasure.pattern: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    sequence = pathlib.Path(__file__).resolve().parent.parent / "benches" / f"{bench}_sequence.csv"
    try:
        columns = read_wrdata(folder / f"{bench}.dat")
        result = analyse(columns, read_sequence(sequence), vdd)
    except MeasurementError as error:
        print(f"rqmeasure.pattern: {error}", file=sys.stderr)
        return 1
    print(f"errors = {result.errors}")
    print(f"access_ns = {result.access_ns:.4f}")
    print(f"split_min_mv = {result.split_min_mv:.2f}")
    print(f"split_max_mv = {result.split_max_mv:.2f}")
    for name in ("sae_shift_hold_ps", "sae_shift_wake_ps"):
        if getattr(result, name) is not None:
            print(f"{name} = {getattr(result, name):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
