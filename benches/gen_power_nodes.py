#!/usr/bin/env python3
"""Writes the macro of the power breakdown by node (make powerblocks).

The clock generator and the block select are read from cells/ as they stand
and written again as rq_clock_generator_nodes and rq_block_select_nodes, in
which every gate and every transistor fed from vdd draws from a supply of its
own (vdd_NODE, through the 0 V source v_NODE).  Also writes the split-supply
macro that uses them (benches/raven_quad_nodes.spice) and the measures of the
node bench (benches/power_nodes_measures.spice).
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT))
import gen_top  # noqa: E402
from rqmeasure.netlist import NetlistError, statements  # noqa: E402

GENERATOR = "benches/gen_power_nodes.py"
SUPPLY = "vdd"
TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
DUT = "xdut"
SAVES_A_LINE = 4

# class in the split macro: (cell, instance in gen_top)
BLOCKS = {
    "clock": ("rq_clock_generator", "xclock"),
    "select": ("rq_block_select", "xblock"),
}


class GeneratorError(Exception):
    pass


def library_ports(cells):
    """A function giving a library cell's ports, read from cells/NAME.spice."""
    known = {}

    def ports(name):
        if name not in known:
            path = pathlib.Path(cells) / f"{name}.spice"
            if not path.is_file():
                raise GeneratorError(f"no definition of {name} ({path})")
            for line in statements(path.read_text()):
                words = line.split()
                if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
                    known[name] = [word for word in words[2:] if "=" not in word]
                    break
            else:
                raise GeneratorError(f"{path} does not define {name}")
        return known[name]

    return ports


def reroute(words, ports):
    """The instance with its supply pins on vdd_NODE, and NODE; NODE is None when nothing is fed from vdd."""
    end = max(k for k, word in enumerate(words) if "=" not in word)
    name, nets, model = words[0], list(words[1:end]), words[end]

    if TRANSISTOR.match(model):
        if len(nets) != 4:
            raise GeneratorError(f"{name}: a transistor needs four nets, has {len(nets)}")
        drain, _, source, _ = nets
        if SUPPLY not in (drain, source):
            return words, None
        fed = [k for k in (0, 2, 3) if nets[k] == SUPPLY]
        other = source if drain == SUPPLY else drain
        node = name if other == SUPPLY else other
    else:
        pins = ports(model)
        if len(pins) != len(nets):
            raise GeneratorError(f"{name}: {model} has {len(pins)} ports, the instance {len(nets)} nets")
        fed = [k for k, pin in enumerate(pins) if pin == SUPPLY and nets[k] == SUPPLY]
        if not fed:
            return words, None
        node = nets[pins.index("y")] if "y" in pins else name

    node = node.lower()
    if not re.fullmatch(r"\w+", node):
        raise GeneratorError(f"{name}: node {node!r} cannot name a source")
    for k in fed:
        nets[k] = f"{SUPPLY}_{node}"
    return [name, *nets, *words[end:]], node


def split_supplies(text, cell, ports):
    """The lines of CELL_nodes and its nodes in order of first appearance."""
    lines, nodes, nets, inside = [], [], set(), False
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
            lines.append(" ".join([".subckt", f"{cell}_nodes", *words[2:]]))
            nets.update(words[2:])
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("x"):
            nets.update(words[1:])
            words, node = reroute(words, ports)
            if node is not None and node not in nodes:
                nodes.append(node)
            lines.append(" ".join(words))
        else:
            lines.append(line)
    else:
        raise GeneratorError(f"no complete subcircuit {cell}")

    if not nodes:
        raise GeneratorError(f"{cell}: nothing is fed from {SUPPLY}")
    taken = sorted(nets & {f"{SUPPLY}_{node}" for node in nodes})
    if taken:
        raise GeneratorError(f"{cell}: nets {', '.join(taken)} exist already")

    while lines and not lines[-1].strip():
        lines.pop()
    lines += ["", "* own supply of each driven node"]
    lines += [f"v_{node} {SUPPLY} {SUPPLY}_{node} 0" for node in nodes]
    lines.append(f".ends {cell}_nodes")
    return lines, nodes


def top():
    def supply(block_class):
        return f"vdd_{block_class}"

    lines = gen_top.header("raven_quad_nodes", GENERATOR, True)
    lines += gen_top.body("rq_block_select", supply, list(range(gen_top.BLOCKS)))
    for cell, instance in BLOCKS.values():
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(found) != 1 or lines[found[0]].split()[-1] != cell:
            raise GeneratorError(f"gen_top.py no longer writes one {instance} of {cell}")
        words = lines[found[0]].split()
        lines[found[0]] = " ".join(words[:-1] + [f"{cell}_nodes"])
    lines.append(".ends raven_quad_nodes")
    return lines


def measures(nodes):
    """Saves and averages of every node supply, in uA, for each block class."""
    lines = [f"* generated by {GENERATOR}; do not edit by hand"]
    for block_class, (_, instance) in BLOCKS.items():
        sources = [f"v.{DUT}.{instance}.v_{node}" for node in nodes[block_class]]
        lines.append("")
        saves = [f"i({source})" for source in sources]
        lines.append(".save " + " ".join(saves[:SAVES_A_LINE]))
        lines += ["+ " + " ".join(saves[k:k + SAVES_A_LINE]) for k in range(SAVES_A_LINE, len(saves), SAVES_A_LINE)]
        for node, source in zip(nodes[block_class], sources):
            lines.append(f".meas tran {block_class}_node_{node}_ua avg par('i({source})*1e6') "
                         "from={measure_from} to={t_stop}")
    return lines


def write(path, lines):
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    ports = library_ports(ROOT / "cells")
    nodes = {}
    for block_class, (cell, _) in BLOCKS.items():
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        lines, nodes[block_class] = split_supplies(text, cell, ports)
        write(ROOT / "benches" / f"{cell}_nodes.spice",
              [f"* generated by {GENERATOR} from cells/{cell}.spice; do not edit by hand", *lines])
    write(ROOT / "benches" / "raven_quad_nodes.spice", top())
    write(ROOT / "benches" / "power_nodes_measures.spice", measures(nodes))


if __name__ == "__main__":
    try:
        main()
    except (GeneratorError, NetlistError) as error:
        sys.exit(f"{GENERATOR}: {error}")
