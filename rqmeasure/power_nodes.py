"""Supply current and charge by node of the clock generator and the block select.

Run as the post script of the powernodes bench: reads run.log from
$SIGNOFF_DIR and prints a table for each block, largest charge first.
`python3 -m rqmeasure.power_nodes compare BLOCKS NODES` sets the class totals
of a powerblocks run folder beside those of a powernodes run folder.
"""

import dataclasses
import math
import pathlib
import re
import sys

from .waveform import MeasurementError, bench_log

BLOCKS = {"clock": "clock generator", "select": "block select"}
FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


@dataclasses.dataclass
class Breakdown:
    block_class: str
    nodes: list          # (node, uA), largest first
    total_ua: float

    @property
    def nodes_ua(self):
        return sum(current for _, current in self.nodes)

    @property
    def rest_ua(self):
        return self.total_ua - self.nodes_ua


def read_figures(text):
    """{name: last value} of the lines 'name = value'; a value that is not a number is kept as nan."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                figures[match[1].lower()] = math.nan
    return figures


def number(figures, name):
    if name not in figures:
        raise MeasurementError(f"no line {name} = ...")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not a number")
    return value


def breakdown(figures, block_class):
    pattern = re.compile(rf"{block_class}_node_(\w+)_ua")
    nodes = [(match[1], number(figures, name)) for name in figures if (match := pattern.fullmatch(name))]
    if not nodes:
        raise MeasurementError(f"no node of {block_class} (lines {block_class}_node_NODE_ua)")
    nodes.sort(key=lambda item: (-item[1], item[0]))
    return Breakdown(block_class, nodes, number(figures, f"{block_class}_ua"))


def table(result, cycle_ns):
    lines = [f"{BLOCKS[result.block_class]}, {len(result.nodes)} nodes, largest charge first",
             "| node | current (uA) | charge per cycle (fC) |", "|---|---|---|"]
    lines += [f"| {node} | {current:.3f} | {current * cycle_ns:.2f} |" for node, current in result.nodes]
    lines.append(f"| all nodes | {result.nodes_ua:.3f} | {result.nodes_ua * cycle_ns:.2f} |")
    lines.append(f"| rest of the supply | {result.rest_ua:.3f} | {result.rest_ua * cycle_ns:.2f} |")
    lines.append(f"| supply | {result.total_ua:.3f} | {result.total_ua * cycle_ns:.2f} |")
    return lines


def report(text):
    figures = read_figures(text)
    cycle_ns = number(figures, "cycle_ns")
    if cycle_ns <= 0:
        raise MeasurementError(f"cycle_ns = {cycle_ns} is not a period")
    lines = []
    for block_class in BLOCKS:
        result = breakdown(figures, block_class)
        lines += table(result, cycle_ns) + [""]
        lines.append(f"{block_class}_nodes_ua = {result.nodes_ua:.4f}")
        lines.append(f"{block_class}_rest_ua = {result.rest_ua:.4f}")
        lines.append(f"{block_class}_charge_fc = {result.total_ua * cycle_ns:.3f}")
        lines.append("")
    return lines


def run_log(folder):
    found = sorted(pathlib.Path(folder).glob("**/run.log"))
    if len(found) != 1:
        raise MeasurementError(f"{folder} holds {len(found)} run.log files, not one")
    return found[0].read_text()


def compare(blocks_text, nodes_text):
    blocks, nodes = read_figures(blocks_text), read_figures(nodes_text)
    lines = ["| block | powerblocks (uA) | powernodes (uA) | difference (uA) |", "|---|---|---|---|"]
    for block_class, title in BLOCKS.items():
        plain = number(blocks, f"{block_class}_ua")
        split = number(nodes, f"{block_class}_ua")
        lines.append(f"| {title} | {plain:.3f} | {split:.3f} | {split - plain:+.3f} |")
    return lines


def main(argv):
    if argv[:1] == ["compare"]:
        if len(argv) != 3:
            raise MeasurementError("usage: compare BLOCKS_FOLDER NODES_FOLDER")
        lines = compare(run_log(argv[1]), run_log(argv[2]))
    else:
        lines = report(bench_log())
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"power_nodes: {error}")
