"""Area of the macro from its drawn blocks, with the blocks not drawn yet estimated.

`python3 -m rqmeasure.area TOP GDS_FOLDER SPICE...` reads the subcircuits in
the SPICE files, counts the transistors under each instance of TOP, takes the
bounding box of every block that has GDS_FOLDER/CELL.gds, and gives each
block not drawn its transistor count times the area per transistor of the
drawn periphery blocks. It prints a table and writes nothing else.
"""

import dataclasses
import pathlib
import re
import sys

from .netlist import NetlistError, statements
from .waveform import MeasurementError

DEVICE = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
# drawn blocks whose density stands for the periphery not drawn; the array's own is far denser
PERIPHERY_DRAWN = ("rq_sense_amp", "rq_sae_timer")


@dataclasses.dataclass
class Block:
    cell: str
    instances: int
    devices: int          # transistors in one instance
    area_um2: float       # one instance
    drawn: bool

    @property
    def total_um2(self):
        return self.instances * self.area_um2


def read_subcircuits(texts):
    """{name: [(instance name, cell)]} of every .subckt."""
    subcircuits = {}
    current = None
    for text in texts:
        try:
            lines = statements(text)
        except NetlistError as error:
            raise MeasurementError(str(error)) from error
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise MeasurementError(f"a .subckt line without a name: {line}")
                current = words[1]
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                cell = next((word for word in reversed(words[1:]) if "=" not in word), None)
                if cell is None:
                    raise MeasurementError(f"an instance without a cell in {current}: {line}")
                subcircuits[current].append((words[0], cell))
    return subcircuits


def count_devices(subcircuits, cell, seen=()):
    if cell in seen:
        raise MeasurementError(f"{cell} instantiates itself")
    if cell not in subcircuits:
        raise MeasurementError(f"no subcircuit {cell}")
    total = 0
    for _, child in subcircuits[cell]:
        total += 1 if DEVICE.match(child) else count_devices(subcircuits, child, seen + (cell,))
    return total


def blocks(subcircuits, top, drawn_areas):
    """One Block a cell instantiated in top; drawn_areas gives {cell: um2} of the drawn ones."""
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top}")
    counts = {}
    for _, cell in subcircuits[top]:
        if DEVICE.match(cell):
            raise MeasurementError(f"{top} holds a bare transistor; the estimate counts blocks")
        counts[cell] = counts.get(cell, 0) + 1
    devices = {cell: count_devices(subcircuits, cell) for cell in counts}
    reference = [cell for cell in PERIPHERY_DRAWN if cell in drawn_areas]
    if not reference:
        raise MeasurementError(f"none of {', '.join(PERIPHERY_DRAWN)} is drawn, so there is no density to estimate from")
    density = sum(drawn_areas[cell] for cell in reference) / sum(count_devices(subcircuits, cell) for cell in reference)
    result = []
    for cell, instances in counts.items():
        if cell in drawn_areas:
            result.append(Block(cell, instances, devices[cell], drawn_areas[cell], True))
        else:
            result.append(Block(cell, instances, devices[cell], devices[cell] * density, False))
    return sorted(result, key=lambda block: -block.total_um2), density


def gds_area(path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise MeasurementError(f"{path} is empty")
    return box.width() * box.height()


def report(result, density):
    drawn = sum(block.total_um2 for block in result if block.drawn)
    estimated = sum(block.total_um2 for block in result if not block.drawn)
    lines = ["| block | instances | transistors each | area each (um2) | area (um2) | from |",
             "|---|---|---|---|---|---|"]
    for block in result:
        source = "layout" if block.drawn else "estimate"
        lines.append(f"| {block.cell} | {block.instances} | {block.devices} | {block.area_um2:.1f} | "
                     f"{block.total_um2:.0f} | {source} |")
    lines.append(f"| drawn blocks | | | | {drawn:.0f} | layout |")
    lines.append(f"| periphery not drawn | | | | {estimated:.0f} | estimate at {density:.2f} um2 a transistor |")
    lines.append(f"| macro, blocks only | | | | {drawn + estimated:.0f} | estimate |")
    return lines


def main(argv):
    if len(argv) < 3:
        raise MeasurementError("usage: TOP GDS_FOLDER SPICE...")
    top, folder, files = argv[0], pathlib.Path(argv[1]), [pathlib.Path(name) for name in argv[2:]]
    for path in files:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    subcircuits = read_subcircuits(path.read_text() for path in files)
    cells = {cell for _, cell in subcircuits.get(top, [])}
    drawn_areas = {cell: gds_area(folder / f"{cell}.gds") for cell in sorted(cells) if (folder / f"{cell}.gds").is_file()}
    result, density = blocks(subcircuits, top, drawn_areas)
    print("\n".join(report(result, density)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"area: {error}")
