"""Datasheet plots, written by make plots.

read_waveforms.png: wordline, sense enable and the sense lines of bit 0 in the
model bench's transistor read at tt (extracted sub-block, production code).
split_code.png: split at sense enable against the trim code at 1.8 V and 27 C
for every process, from readrun of make tracking (extracted sub-block).
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rqmeasure.waveform import MeasurementError, read_wrdata  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
ROW = re.compile(r"^([0-7])\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def applied_code(run):
    """The trim code that the model bench applied, from its printed figures."""
    found = re.search(r"^applied_code = (\d+)", (run / "command.log").read_text(), re.MULTILINE)
    if not found:
        raise MeasurementError(f"{run / 'command.log'}: no applied_code")
    return int(found.group(1))


def read_waveforms(run, out):
    code = applied_code(run)
    wave = read_wrdata(run / "model_read.dat", ["time", "v(xdut.wl0_0)", "v(xdut.sae)", "v(xdut.sbl0)", "v(xdut.sblb0)"])
    time = wave["time"] * 1e9
    window = (time > 28.5) & (time < 32.0)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    upper.plot(time[window], wave["v(xdut.wl0_0)"][window], label="WL0")
    upper.plot(time[window], wave["v(xdut.sae)"][window], label="SAE")
    upper.set_ylabel("V")
    upper.legend(fontsize=8)
    lower.plot(time[window], 1000 * wave["v(xdut.sbl0)"][window], label="SBL0")
    lower.plot(time[window], 1000 * wave["v(xdut.sblb0)"][window], label="SBLB0")
    lower.set_ylabel("mV")
    lower.set_xlabel("time (ns), read of word 0 at 29 ns")
    lower.legend(fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.suptitle(f"Read at tt, code {code}, extracted sub-block (model bench read)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def split_by_code(tracking):
    """Split of bit 0 (reading a 1) at codes 0 to 7 of each process at 1.8 V, 27 C."""
    found = {}
    for process in PROCESSES:
        log = tracking / "spec" / "readrun" / f"{process}_temp_27.0_vdd_1.8" / "run.log"
        if not log.is_file():
            raise MeasurementError(f"{log} is missing")
        splits = {}
        for line in log.read_text().splitlines():
            match = ROW.match(line.strip())
            if match:
                splits[int(match.group(1))] = float(match.group(3))
        if sorted(splits) != list(range(8)):
            raise MeasurementError(f"{log}: no split at every code")
        found[process] = [splits[code] for code in range(8)]
    return found


def split_code(tracking, out):
    splits = split_by_code(tracking)
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for process, values in splits.items():
        axis.plot(range(8), values, marker="o", label=process)
    axis.axhline(100, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("split at SAE (mV)")
    axis.set_title("1.8 V, 27 C, readrun (make tracking), extracted sub-block", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/plots.py MODEL_RUN TRACKING_FOLDER", file=sys.stderr)
        return 2
    try:
        read_waveforms(pathlib.Path(argv[0]), ROOT / "doc" / "read_waveforms.png")
        split_code(pathlib.Path(argv[1]), ROOT / "doc" / "split_code.png")
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
