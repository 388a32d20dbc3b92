"""Figures of an OpenROAD-flow-scripts run of rq_bist, read from the flow's own reports."""

import json
import math
import pathlib
import re
import sys

from .waveform import MeasurementError

PLATFORM = "sky130hd"
DESIGN = "rq_bist"
VARIANT = "base"

# the last stored digit of a report against the metric's full precision
SLACK_TOLERANCE_NS = 1e-3

DERATE_OPTIONS = {"early", "late", "cell_delay", "net_delay", "cell_check", "data", "clock",
                  "rise", "fall"}


class Run:
    """The folders of one flow run under its WORK_HOME."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        tail = pathlib.Path(PLATFORM, DESIGN, VARIANT)
        self.logs = self.folder / "logs" / tail
        self.reports = self.folder / "reports" / tail
        self.results = self.folder / "results" / tail


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def metrics(path):
    """The metrics a flow step wrote as JSON."""
    try:
        found = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(found, dict):
        raise MeasurementError(f"{path}: not a table of metrics")
    return found


def metric(found, key, path, kind=float):
    if key not in found:
        raise MeasurementError(f"{path} lacks {key}")
    value = found[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    if kind is int and value != int(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a count")
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise MeasurementError(f"{path}: {key} is {value!r}, no figure")
    return kind(value)


def drc_markers(text):
    """Violations in a detailed router's DRC report; an empty report has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("violation type:"):
            count += 1
        elif line and not line[0].isspace():
            raise MeasurementError(f"DRC report line {number}: unparsed {line[:60]!r}")
    return count


def route_violations(run):
    """Detailed-route DRC violations and antenna violations after the last repair."""
    route_metrics_path = run.logs / "5_2_route.json"
    route_metrics = metrics(route_metrics_path)
    reported = drc_markers(read(run.reports / "5_route_drc.rpt"))
    drc = metric(route_metrics, "detailedroute__route__drc_errors", route_metrics_path, int)
    if reported != drc:
        raise MeasurementError(f"DRC report lists {reported} violations, the route metrics {drc}")
    read(run.reports / "drt_antennas.log")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets",
                     route_metrics_path, int)
    return drc, antenna


def corner_slacks(text):
    """Worst slack of each corner and check, {(corner, 'max' or 'min'): ns}, from
    sections of report_checks -format slack_only each headed 'corner NAME max|min'."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"} or fields == ["Group", "Slack"]:
            continue
        if fields[0] == "corner":
            if len(fields) != 3 or fields[2] not in ("max", "min"):
                raise MeasurementError(f"corner report line {number}: unparsed {line[:60]!r}")
            section = (fields[1], fields[2])
            if section in slacks:
                raise MeasurementError(f"corner report line {number}: {' '.join(section)} twice")
            slacks[section] = None
            continue
        if section is None or len(fields) != 2:
            raise MeasurementError(f"corner report line {number}: unparsed {line[:60]!r}")
        try:
            slack = float(fields[1])
        except ValueError:
            raise MeasurementError(f"corner report line {number}: unparsed {line[:60]!r}") from None
        if not math.isfinite(slack):
            raise MeasurementError(f"corner report line {number}: slack {fields[1]!r}")
        worst = slacks[section]
        slacks[section] = slack if worst is None else min(worst, slack)
    if not slacks:
        raise MeasurementError("corner report has no corner")
    empty = [" ".join(section) for section, slack in slacks.items() if slack is None]
    if empty:
        raise MeasurementError(f"corner report has no path for {', '.join(empty)}")
    return slacks


def worst_slacks(slacks, corners):
    """Worst setup and hold slack over the given corners."""
    missing = [f"{corner} {delay}" for corner in corners for delay in ("max", "min")
               if (corner, delay) not in slacks]
    if missing:
        raise MeasurementError(f"corner report lacks {', '.join(missing)}")
    setup = min(slacks[(corner, "max")] for corner in corners)
    hold = min(slacks[(corner, "min")] for corner in corners)
    return setup, hold


def check_against_metrics(setup, hold, final_metrics, path):
    """The flow's own worst slack, taken over all its corners at once, must agree."""
    for name, value, key in (("setup", setup, "finish__timing__setup__ws"),
                             ("hold", hold, "finish__timing__hold__ws")):
        flow = metric(final_metrics, key, path)
        if abs(flow - value) > SLACK_TOLERANCE_NS:
            raise MeasurementError(f"worst {name} slack {value} ns over the corners, "
                                   f"{flow} ns in {path.name}")


def derate_pct(sdc):
    """The least on-chip-variation derate of the design in percent, from the global
    set_timing_derate commands of a written SDC; every early and late, cell and net,
    data and clock, rising and falling delay must be derated."""
    covered = {}
    for number, line in enumerate(sdc.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        if any(field.startswith("[") for field in fields):
            continue
        options = set()
        factors = []
        for field in fields[1:]:
            if field.startswith("-"):
                options.add(field[1:])
                continue
            try:
                factors.append(float(field))
            except ValueError:
                raise MeasurementError(f"SDC line {number}: unparsed {line[:60]!r}") from None
        if len(factors) != 1 or options - DERATE_OPTIONS or len(options & {"early", "late"}) != 1:
            raise MeasurementError(f"SDC line {number}: unparsed {line[:60]!r}")
        if "cell_check" in options and not options & {"cell_delay", "net_delay"}:
            continue
        side = "early" if "early" in options else "late"
        pct = 100 * (1 - factors[0]) if side == "early" else 100 * (factors[0] - 1)
        delays = options & {"cell_delay", "net_delay"} or {"cell_delay", "net_delay"}
        paths = options & {"data", "clock"} or {"data", "clock"}
        edges = options & {"rise", "fall"} or {"rise", "fall"}
        for delay in delays:
            for path in paths:
                for edge in edges:
                    covered[(side, delay, path, edge)] = pct
    needed = [(side, delay, path, edge) for side in ("early", "late")
              for delay in ("cell_delay", "net_delay") for path in ("data", "clock")
              for edge in ("rise", "fall")]
    missing = [" ".join(key) for key in needed if key not in covered]
    if missing:
        raise MeasurementError(f"SDC has no derate for {', '.join(missing)}")
    return min(covered[key] for key in needed)


def corners_of(text, path):
    """The corners whose Liberty a flow step read, in order."""
    found = re.findall(r"^read_liberty\s+-corner\s+(\S+)\s", text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"{path} reads no Liberty by corner")
    return list(dict.fromkeys(found))


def measure(folder):
    run = Run(folder)
    figures = {}

    drc, antenna = route_violations(run)
    figures["route_violations"] = drc + antenna

    final_log_path = run.logs / "6_report.log"
    corners = corners_of(read(final_log_path), final_log_path)
    slacks = corner_slacks(read(run.reports / "6_finish_corners.rpt"))
    setup, hold = worst_slacks(slacks, corners)
    final_metrics_path = run.logs / "6_report.json"
    final_metrics = metrics(final_metrics_path)
    check_against_metrics(setup, hold, final_metrics, final_metrics_path)
    figures["setup_slack_ns"] = setup
    figures["hold_slack_ns"] = hold

    figures["derate_pct"] = derate_pct(read(run.results / "6_final.sdc"))

    details = [f"drc {drc}", f"antenna nets {antenna}"]
    for corner in corners:
        details.append(f"{corner} setup {slacks[(corner, 'max')]:.4f} ns"
                       f" hold {slacks[(corner, 'min')]:.4f} ns")
    cells = metric(final_metrics, "finish__design__instance__count__stdcell",
                   final_metrics_path, int)
    die = metric(final_metrics, "finish__design__die__area", final_metrics_path)
    details.append(f"{cells} cells on a die of {die:.0f} um2")
    return figures, details


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rqmeasure.flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, details = measure(argv[0])
    except MeasurementError as error:
        print(f"rqmeasure.flow: {error}", file=sys.stderr)
        return 1
    for detail in details:
        print(f"rqmeasure.flow: {detail}", file=sys.stderr)
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
