"""Logic benches of the self-test controller, simulated with Icarus.

Run as a signoff command bench with the bench name, bench or reset: compiles
and runs in $SIGNOFF_DIR, keeps the log there and prints the bench's summary.
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

from .waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent


@dataclasses.dataclass(frozen=True)
class Bench:
    top: str
    sources: list
    summary: str


BENCHES = {
    "bench": Bench("rq_bist_tb",
                   ["rtl/raven_quad_model.sv", "rtl/rq_bist.sv", "benches/logic/rq_bist_tb.sv"],
                   "failures"),
    "reset": Bench("rq_bist_reset_tb",
                   ["rtl/rq_bist.sv", "benches/logic/rq_bist_reset_tb.sv"],
                   "unknown_outputs"),
}


def parse_summary(log, name):
    """The count on the one line NAME = N of a simulation log."""
    found = re.findall(rf"^{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"expected one {name} line, found {len(found)}")
    text = found[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"unparsed {name} {text!r}")
    return int(text)


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"{command[0]} did not start ({error})") from None
    with open(log, "a") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"{command[0]} failed with exit code {done.returncode}, see {log}")
    return done.stdout


def simulate(bench, folder):
    image = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.log"
    log.write_text("")
    sources = [str(ROOT / source) for source in bench.sources]
    run(["iverilog", "-g2012", "-s", bench.top, "-o", str(image)] + sources, log, folder)
    output = run(["vvp", "-n", str(image)], log, folder)
    return parse_summary(output, bench.summary)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m rqmeasure.logic {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = BENCHES[argv[0]]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rqmeasure.logic: environment incomplete (SIGNOFF_DIR unset)", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        count = simulate(bench, folder)
    except MeasurementError as error:
        print(f"rqmeasure.logic: {error}", file=sys.stderr)
        return 1
    print(f"{bench.summary} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
