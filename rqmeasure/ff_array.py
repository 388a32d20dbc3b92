"""Area and power of the flip-flop array (rq_ff_array) from the stock flow's own reports."""

import csv
import pathlib
import re
import sys

from .flow import metric, metrics, read
from .waveform import MeasurementError

PLATFORM = "sky130hd"
DESIGN = "rq_ff_array"
VARIANT = "base"

FIGURES = ("cell_area_um2", "die_area_um2", "core_area_um2", "power_uw")

# report_design_area prints the area to 1 um2 and the utilisation to 1 %,
# report_power three significant digits
AREA_TOLERANCE_UM2 = 0.5
UTILIZATION_TOLERANCE_PCT = 0.5
UTILIZATION_TOLERANCE = 1e-4
POWER_TOLERANCE = 0.006

DESIGN_AREA = re.compile(r"Design area (\S+) um\^2 (\S+)% utilization\.")
LIBERTY = re.compile(r"^read_liberty\s+(.*)$", re.MULTILINE)


def parse_number(text, what):
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{what} is {text!r}, not a number") from None


def corner_of(log, path):
    """The one Liberty the final report read, named by its file (tt_025C_1v80)."""
    found = LIBERTY.findall(log)
    if not found:
        raise MeasurementError(f"{path} reads no Liberty")
    if len(found) > 1 or found[0].startswith("-corner"):
        raise MeasurementError(f"{path} reads Liberty by corner, not for one power corner")
    name = pathlib.Path(found[0].split()[-1]).name
    match = re.fullmatch(r"sky130_fd_sc_hd__(\w+)\.lib", name)
    if not match:
        raise MeasurementError(f"{path}: Liberty {name!r} is not a sky130_fd_sc_hd corner")
    return match.group(1)


def design_area(log, path):
    """Standard-cell area in um2 and utilisation in percent from report_design_area."""
    lines = [line for line in log.splitlines() if line.startswith("Design area")]
    if len(lines) != 1:
        raise MeasurementError(f"{path} has {len(lines)} design area lines, not one")
    match = DESIGN_AREA.fullmatch(lines[0])
    if not match:
        raise MeasurementError(f"{path}: unparsed {lines[0][:60]!r}")
    area = parse_number(match.group(1), f"{path}: design area")
    utilization = parse_number(match.group(2), f"{path}: utilization")
    return area, utilization


def total_power(report, path):
    """Total of the final report_power table in W."""
    lines = report.splitlines()
    try:
        start = lines.index("finish report_power")
    except ValueError:
        raise MeasurementError(f"{path} has no power report") from None
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        fields = line.split()
        if line.startswith("Corner:"):
            raise MeasurementError(f"{path} line {number}: power reported by corner")
        if line.startswith("=" * 10):
            break
        if fields and fields[0] == "Total":
            if len(fields) != 6:
                raise MeasurementError(f"{path} line {number}: unparsed {line[:60]!r}")
            return parse_number(fields[4], f"{path} line {number}: total power")
    raise MeasurementError(f"{path}: power report has no total")


def measure(folder):
    folder = pathlib.Path(folder)
    tail = pathlib.Path(PLATFORM, DESIGN, VARIANT)
    metrics_path = folder / "logs" / tail / "6_report.json"
    log_path = folder / "logs" / tail / "6_report.log"
    report_path = folder / "reports" / tail / "6_finish.rpt"

    found = metrics(metrics_path)
    cell = metric(found, "finish__design__instance__area__stdcell", metrics_path)
    die = metric(found, "finish__design__die__area", metrics_path)
    core = metric(found, "finish__design__core__area", metrics_path)
    utilization = metric(found, "finish__design__instance__utilization__stdcell", metrics_path)
    power = metric(found, "finish__power__total", metrics_path)
    setup = metric(found, "finish__timing__setup__ws", metrics_path)
    hold = metric(found, "finish__timing__hold__ws", metrics_path)

    # metrics against the reports
    log = read(log_path)
    corner = corner_of(log, log_path)
    reported_area, reported_pct = design_area(log, log_path)
    if abs(reported_area - cell) > AREA_TOLERANCE_UM2:
        raise MeasurementError(f"standard-cell area {cell} um2 in {metrics_path.name}, "
                               f"{reported_area:g} um2 in {log_path.name}")
    if not 0 < cell <= core <= die:
        raise MeasurementError(f"areas out of order: cell {cell}, core {core}, die {die} um2")
    if abs(utilization - cell / core) > UTILIZATION_TOLERANCE:
        raise MeasurementError(f"utilisation {utilization} in {metrics_path.name}, "
                               f"{cell / core:.6f} from the cell and core areas")
    if abs(reported_pct - 100 * cell / core) > UTILIZATION_TOLERANCE_PCT:
        raise MeasurementError(f"utilisation {reported_pct:g} % in {log_path.name}, "
                               f"{100 * cell / core:.2f} % from the cell and core areas")
    reported_power = total_power(read(report_path), report_path)
    if power <= 0 or abs(reported_power - power) > POWER_TOLERANCE * power:
        raise MeasurementError(f"total power {power} W in {metrics_path.name}, "
                               f"{reported_power:g} W in {report_path.name}")

    # an array that misses its timing gives no fair area
    if setup < 0 or hold < 0:
        raise MeasurementError(f"worst slack setup {setup} ns, hold {hold} ns: timing not met")

    figures = {
        "cell_area_um2": cell,
        "die_area_um2": die,
        "core_area_um2": core,
        "power_uw": power * 1e6,
    }
    details = [
        f"power at {corner} with the flow's default activity",
        f"utilisation {100 * cell / core:.1f} %",
        f"worst slack at {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns",
    ]
    return figures, corner, details


def write_csv(path, folder, corner, figures):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by make ffarray (flow/ff_array.sh, rqmeasure.ff_array)\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["run", "corner", *FIGURES])
        writer.writerow([str(folder), corner, *(f"{figures[name]:.1f}" for name in FIGURES)])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m rqmeasure.ff_array RUN_FOLDER CSV", file=sys.stderr)
        return 2
    folder, table = argv
    try:
        figures, corner, details = measure(folder)
    except MeasurementError as error:
        print(f"rqmeasure.ff_array: {error}", file=sys.stderr)
        return 1
    write_csv(table, folder, corner, figures)
    for detail in details:
        print(f"rqmeasure.ff_array: {detail}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
