"""The read model against the transistors at one corner.

Run as a signoff command bench (bench "model"). It simulates the block runs
that give the model its inputs (read current, sense-node capacitance, replica
trip and wordline to sense enable, with ideal control edges) and a short
read of one sub-block through the real clock generator, block select and
precharge. It prints the model's split against the transistors' smallest
split. The mismatch sigmas of the failure probability, the offset's among
them, are those that make mismatch recorded at the corner (doc/mismatch.csv).
"""

import math
import os
import pathlib
import re
import statistics
import subprocess
import sys

from rqmeasure.energy import OTHER_CELLS
from rqmeasure.waveform import MeasurementError

from . import mismatch
from .split import ReadPath, development_ps, log10_macro_failure, log10_read_failure, split_mv

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OFFSET_SAMPLES = 30
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)", re.IGNORECASE)
READ_SPLIT = re.compile(r"^read(\d) bit(\d) split_mv = (\S+)\s*$")


def cells(netlist):
    files = [ROOT / "cells" / f"{cell}.spice" for cell in OTHER_CELLS]
    if ".subckt rq_bitcell " not in pathlib.Path(netlist).read_text().lower():
        files.append(ROOT / "cells" / "rq_bitcell.spice")
    return files


def wrap(title, header, netlist, files, body):
    lines = [title] + [f".include {path}" for path in [header, netlist] + cells(netlist) + files]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def run(deck_path, text):
    deck_path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck_path.name} with exit code {done.returncode}")
    if re.search(r"^\s*error\b|simulation\(s\) aborted|timestep too small", log, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice reported an error on {deck_path.name}")
    return log


def figures(log, names, source):
    """The named measurements of one log, each exactly once and a finite number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise MeasurementError(f"{source}: {name} printed twice")
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{source}: unparsed {name} {match.group(2)!r}") from None
            if not math.isfinite(found[name]):
                raise MeasurementError(f"{source}: {name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no {', '.join(missing)}")
    return found


def read_splits(log, source="model read"):
    """Smallest split over both reads and eight bits, signed by the data read.
    Word 0 holds 0x55 and word 1 0xaa, so bit j of read r is high when j + r is even."""
    splits = {}
    for line in log.splitlines():
        match = READ_SPLIT.match(line.strip())
        if not match:
            continue
        read, bit = int(match.group(1)), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise MeasurementError(f"{source}: unparsed split of read {read} bit {bit}") from None
        if (read, bit) in splits or not math.isfinite(value):
            raise MeasurementError(f"{source}: split of read {read} bit {bit} repeated or not finite")
        high = (bit + read) % 2 == 0
        splits[read, bit] = value if high else -value
    if len(splits) != 16:
        raise MeasurementError(f"{source}: {len(splits)} splits found, expected 16")
    return min(splits.values())


def error_pct(model, transistors):
    if transistors <= 0:
        raise MeasurementError(f"the transistors read no split ({transistors:.2f} mV)")
    return 100 * abs(model - transistors) / transistors


def offset_header(header, seed):
    """The corner's header with the kit's mismatch on and the given seed."""
    text = pathlib.Path(header).read_text()
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?m)^\.option seed=\d+", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise MeasurementError("the corner header has no mismatch switch or seed to set")
    return text


def offset_sigma(folder, header, netlist):
    deck = (BENCHES / "offset.sp").read_text().splitlines()
    if deck[-1].strip().lower() == ".end":
        deck = deck[:-1]
    # the netlist carries every block, so the deck's include of the blocks around the amplifier goes
    deck = [line for line in deck if not line.strip().lower().startswith(".include")]
    offsets = []
    for seed in range(1, OFFSET_SAMPLES + 1):
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(offset_header(header, seed))
        log = run(folder / f"offset_seed{seed}.sp",
                  wrap(deck[0], seeded, netlist, [], "\n".join(deck[1:])))
        offsets.append(figures(log, ["offset_mv"], f"offset seed {seed}")["offset_mv"])
    return statistics.stdev(offsets)


BLOCK_FIGURES = ["i_cell_ua", "c_sense_ff", "wl_sae_ps", "cell_sae_ps", "lag_ps", "rbl_trip_ps",
                 "block_split_mv"]


def block_runs(folder, header, netlist, codes, tag=""):
    """The model's inputs at the code that the file codes sets."""
    log = run(folder / f"model_blocks{tag}.sp",
              wrap("read model block runs", header, netlist, [codes],
                   (BENCHES / "model_blocks.spice").read_text()))
    return figures(log, BLOCK_FIGURES, f"block runs{tag}")


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model.bench: environment incomplete ({error})", file=sys.stderr)
        return 1
    codes = ROOT / "trim" / "codes.spice"
    try:
        blocks = block_runs(folder, header, netlist, codes)
        read_log = run(folder / "model_read.sp",
                       wrap("read model transistor read", header, netlist,
                            [ROOT / "benches" / "rq_slice.spice", codes, BENCHES / "readpath_stimulus.spice"],
                            (BENCHES / "model_read.spice").read_text()))
        code = figures(read_log, ["applied_code"], "transistor read")["applied_code"]
        transistors = read_splits(read_log)
        spread = mismatch.spread(corner)
    except MeasurementError as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    path = ReadPath(blocks["i_cell_ua"], blocks["c_sense_ff"],
                    development_ps(blocks["cell_sae_ps"], blocks["lag_ps"]))
    model = split_mv(path)
    print(f"applied_code = {code:.0f}")
    print(f"i_cell_ua = {path.i_cell_ua:.3f}")
    print(f"c_sense_ff = {path.c_sense_ff:.2f}")
    print(f"rbl_trip_ps = {blocks['rbl_trip_ps']:.1f}")
    print(f"wl_sae_ps = {blocks['wl_sae_ps']:.1f}")
    print(f"cell_sae_ps = {blocks['cell_sae_ps']:.1f}")
    print(f"lag_ps = {blocks['lag_ps']:.1f}")
    print(f"t_dev_ps = {path.t_dev_ps:.1f}")
    print(f"block_split_mv = {blocks['block_split_mv']:.2f}")
    print(f"model_split_mv = {model:.2f}")
    print(f"transistor_split_mv = {transistors:.2f}")
    print(f"offset_sigma_mv = {spread.offset_mv:.3f}")
    print(f"log10_fail_per_read = {log10_read_failure(path, spread):.1f}")
    print(f"log10_fail_per_macro = {log10_macro_failure(path, spread):.1f}")
    print(f"split_error_pct = {error_pct(model, transistors):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
