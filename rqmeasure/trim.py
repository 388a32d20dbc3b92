"""Production trim of the macro at 1.8 V and 27 C.

`python3 -m rqmeasure.trim bench` runs as a signoff command bench at one
process: it holds one ngspice process open in pipe mode around the whole
macro and the pattern stimulus, and steps the code from 0 upward with
alterparam and reset, so the netlist is read once. It stops at the first
code that reads every bit with at least 100 mV of split.

`python3 -m rqmeasure.trim select FOLDER` reads the bench's records of every
process from a `signoff sim --out FOLDER` run, adds one step to each first
passing code, and writes trim/codes.spice and trim/record.csv. It writes
nothing when any process has no passing code, when a pick would exceed 7,
or when a record is missing or garbled.
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

from .energy import OTHER_CELLS
from .pattern import analyse, read_sequence
from .waveform import MeasurementError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")  # in the order of process_id
SPLIT_FLOOR_MV = 100.0
GUARD_STEPS = 1
LAST_CODE = 7
MARKER = "@@trim-step-done"

SAVED = (["v(clk)", "v(xdut.sae)"] + [f"v(q{j})" for j in range(8)]
         + [f"v(xdut.{side}{j})" for j in range(8) for side in ("sbl", "sblb")])

CODES_FILE = ROOT / "trim" / "codes.spice"
RECORD_FILE = ROOT / "trim" / "record.csv"


@dataclasses.dataclass
class CodeRecord:
    code: int
    errors: int
    split_min_mv: float
    split_max_mv: float
    access_ns: float

    @property
    def passes(self):
        return self.errors == 0 and self.split_min_mv >= SPLIT_FLOOR_MV


def bit_params():
    """The trim pins' bits from trim_code, shared by the bench and trim/codes.spice."""
    return [
        ".param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}",
        ".param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}",
        ".param trim_bit2 = {floor(trim_code / 4)}",
    ]


def deck(header, netlist):
    includes = [header, netlist]
    includes += [ROOT / "cells" / f"{cell}.spice" for cell in OTHER_CELLS]
    includes += [ROOT / "cells" / "raven_quad.spice", ROOT / "benches" / "pattern_stimulus.spice"]
    lines = ["raven-quad production trim, whole macro and pattern stimulus"]
    lines += [f".include {path}" for path in includes]
    lines += [".param trim_code = 0"] + bit_params()
    lines += [
        "vdd vdd_macro 0 {vdd}",
        "vtrim0 src_trim0 0 {vdd * trim_bit0}",
        "vtrim1 src_trim1 0 {vdd * trim_bit1}",
        "vtrim2 src_trim2 0 {vdd * trim_bit2}",
        "rtrim0 src_trim0 trim0 50",
        "rtrim1 src_trim1 trim1 50",
        "rtrim2 src_trim2 trim2 50",
        "xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2 vdd_macro 0 raven_quad",
    ]
    lines += [f"cq{j} q{j} 0 20f" for j in range(8)]
    lines += [
        ".options klu",
        ".save " + " ".join(SAVED),
        ".tran 50p {t_stop} 0 250p",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Session:
    """One ngspice process in pipe mode; every step ends at an echoed marker."""

    ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)

    def __init__(self, deck_path, log_path):
        self.log = open(log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck_path)], cwd=deck_path.parent, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.steps = 0

    def step(self, commands):
        self.steps += 1
        marker = f"{MARKER} {self.steps}"
        for command in commands + [f"echo {marker}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise MeasurementError(f"ngspice ended before step {self.steps} finished")
        self.log.flush()
        bad = [line.strip() for line in output if self.ERROR.search(line)]
        if bad:
            raise MeasurementError(f"ngspice reported: {bad[0]}")
        return output

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self.process.wait()
        self.log.close()
        return code


def simulate_code(session, code, folder, sequence, vdd):
    data = folder / f"trim_code{code}.dat"
    commands = [] if code == 0 else [f"alterparam trim_code = {code}", "reset"]
    commands += ["run", "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {data.name} " + " ".join(SAVED), "destroy all"]
    session.step(commands)
    result = analyse(read_wrdata(data), sequence, vdd)
    data.unlink()
    return CodeRecord(code, result.errors, result.split_min_mv, result.split_max_mv, result.access_ns)


def print_record(record):
    print(f"errors_code{record.code} = {record.errors}")
    print(f"split_min_mv_code{record.code} = {record.split_min_mv:.2f}")
    print(f"split_max_mv_code{record.code} = {record.split_max_mv:.2f}")
    print(f"access_ns_code{record.code} = {record.access_ns:.4f}", flush=True)


def bench():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"rqmeasure.trim: environment incomplete ({error})", file=sys.stderr)
        return 1
    deck_path = folder / "trim.sp"
    deck_path.write_text(deck(header, netlist))
    session = Session(deck_path, folder / "trim_ngspice.log")
    try:
        sequence = read_sequence(ROOT / "benches" / "pattern_sequence.csv")
        count = 0
        for code in range(LAST_CODE + 1):
            record = simulate_code(session, code, folder, sequence, vdd)
            print_record(record)
            count += 1
            if record.passes:
                print(f"first_pass_code = {code}")
                break
        print(f"codes_run = {count}")
    except MeasurementError as error:
        print(f"rqmeasure.trim: {error}", file=sys.stderr)
        session.close()
        return 1
    if session.close() != 0:
        print("rqmeasure.trim: ngspice exited with an error", file=sys.stderr)
        return 1
    return 0


# selection

LINE = re.compile(r"^(errors|split_min_mv|split_max_mv|access_ns)_code(\d+)\s*=\s*(\S+)\s*$")
COUNT = re.compile(r"^codes_run\s*=\s*(\S+)\s*$")


def parse_record(text, source="record"):
    """Every code's figures from one process's bench output, in code order."""
    fields = {}
    count = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            name, code, value = match.group(1), int(match.group(2)), match.group(3)
            try:
                number = int(value) if name == "errors" else float(value)
            except ValueError:
                raise MeasurementError(f"{source}: unparsed {name} of code {code}: {value!r}") from None
            if (code, name) in fields:
                raise MeasurementError(f"{source}: {name} of code {code} given twice")
            fields[code, name] = number
            continue
        match = COUNT.match(line.strip())
        if match:
            try:
                count = int(match.group(1))
            except ValueError:
                raise MeasurementError(f"{source}: unparsed codes_run {match.group(1)!r}") from None
    if count is None:
        raise MeasurementError(f"{source}: no codes_run line, so the sweep did not finish")
    codes = sorted({code for code, _ in fields})
    if codes != list(range(count)):
        raise MeasurementError(f"{source}: codes {codes} recorded, expected 0 to {count - 1}")
    records = []
    for code in codes:
        try:
            records.append(CodeRecord(code, fields[code, "errors"], fields[code, "split_min_mv"],
                                      fields[code, "split_max_mv"], fields[code, "access_ns"]))
        except KeyError as missing:
            raise MeasurementError(f"{source}: code {code} lacks {missing.args[0][1]}") from None
    return records


def pick(records, source="record"):
    """The production code: the first passing code plus the guard step."""
    for record in records:
        if record.passes:
            code = record.code + GUARD_STEPS
            if code > LAST_CODE:
                raise MeasurementError(f"{source}: first pass at code {record.code}, "
                                       f"so the pick {code} exceeds {LAST_CODE}")
            return code
    raise MeasurementError(f"{source}: no code reads with zero errors and "
                           f"{SPLIT_FLOOR_MV:.0f} mV of split")


def run_log(folder, process):
    """The trim bench's output of one process in a signoff sim --out folder."""
    runs = sorted((pathlib.Path(folder) / "spec" / "trim").glob(f"{process}_*"))
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} trim runs of {process}, expected one")
    log = runs[0] / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing")
    return log


def select(texts):
    """Codes and records of every process from its bench output."""
    missing = [process for process in PROCESSES if process not in texts]
    if missing:
        raise MeasurementError(f"no trim record of {', '.join(missing)}")
    chosen = {}
    for process in PROCESSES:
        records = parse_record(texts[process], process)
        chosen[process] = (pick(records, process), records)
    return chosen


def codes_text(chosen, source):
    lines = [
        "* generated by make trim (rqmeasure.trim); do not edit by hand",
        "* rule: at 1.8 V and 27 C, the smallest code at which the whole macro (pattern stimulus,",
        "* extracted sub-block) reads with zero errors and at least 100 mV of split, plus one step",
        f"* record: trim/record.csv, from {source}",
        "* process_id: " + ", ".join(f"{process} {index}" for index, process in enumerate(PROCESSES)),
    ]
    choice = str(chosen[PROCESSES[-1]][0])
    for index in range(len(PROCESSES) - 2, -1, -1):
        choice = f"process_id == {index} ? {chosen[PROCESSES[index]][0]} : {choice}"
    lines.append(f".param trim_code = {{{choice}}}")
    return "\n".join(lines + bit_params()) + "\n"


def record_text(chosen, source):
    lines = [f"# generated by make trim (rqmeasure.trim) from {source} at 1.8 V and 27 C; do not edit by hand",
             "process,code,errors,split_min_mv,split_max_mv,access_ns,chosen_code"]
    for process in PROCESSES:
        code, records = chosen[process]
        for record in records:
            lines.append(f"{process},{record.code},{record.errors},{record.split_min_mv:.2f},"
                         f"{record.split_max_mv:.2f},{record.access_ns:.4f},{code}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["bench"]:
        return bench()
    if len(argv) == 2 and argv[0] == "select":
        folder = pathlib.Path(argv[1])
        try:
            texts = {process: run_log(folder, process).read_text() for process in PROCESSES}
            chosen = select(texts)
        except MeasurementError as error:
            print(f"rqmeasure.trim: {error}; nothing written", file=sys.stderr)
            return 1
        CODES_FILE.write_text(codes_text(chosen, folder))
        RECORD_FILE.write_text(record_text(chosen, folder))
        for process in PROCESSES:
            print(f"{process}: code {chosen[process][0]}")
        return 0
    print("usage: python3 -m rqmeasure.trim bench | select FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
