"""Read energy of the macro against the same macro with every sub-block enabled.

Run as a signoff command bench.  Each design is simulated in its own ngspice
run, because the kit's transistor subcircuits carry their model cards and the
netlist expansion of two macros in one run grows far faster than twice one.
"""

import os
import pathlib
import re
import subprocess
import sys

from .waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
READS = 8

# cells that the command's own netlist does not carry
OTHER_CELLS = ["rq_inv", "rq_inv_x2", "rq_inv_x3", "rq_inv_min", "rq_inv_delay",
               "rq_nand2", "rq_nand2_min", "rq_nand2_x2", "rq_nand2_x7",
               "rq_nand3", "rq_nand3_weak_pullup", "rq_nor2", "rq_nor2_weak_pullup",
               "rq_dff", "rq_predecoder", "rq_block_select", "rq_wordline_driver",
               "rq_clock_generator", "rq_sense_amp", "rq_write_driver", "rq_output_latch",
               "rq_sae_timer"]

DESIGNS = {
    "part": ("raven_quad", [ROOT / "cells" / "raven_quad.spice"]),
    "all": ("raven_quad_allblocks", [ROOT / "benches" / "raven_quad_allblocks.spice",
                                     ROOT / "benches" / "rq_block_select_all.spice"]),
}


def deck(design, header, netlist):
    top, files = DESIGNS[design]
    includes = [header, netlist]
    includes += [ROOT / "cells" / f"{cell}.spice" for cell in OTHER_CELLS]
    includes += files
    includes += [ROOT / "trim" / "codes.spice", ROOT / "benches" / "energy_stimulus.spice"]
    lines = [f"read energy, {design}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "vdd vdd_macro 0 {vdd}",
        "vtrim0 trim0 0 {vdd * trim_bit0}",
        "vtrim1 trim1 0 {vdd * trim_bit1}",
        "vtrim2 trim2 0 {vdd * trim_bit2}",
        "xdut clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7",
        f"+ q0 q1 q2 q3 q4 q5 q6 q7 trim0 trim1 trim2 vdd_macro 0 {top}",
    ]
    lines += [f"cq{j} q{j} 0 20f" for j in range(8)]
    lines += [
        ".options klu",
        ".save i(vdd)",
        ".tran 50p {t_stop} 0 250p",
        ".meas tran charge integ i(vdd) from={measure_from} to={t_stop}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_charge(log):
    """The integrated supply charge of one run, in coulombs (negative: drawn)."""
    found = re.findall(r"^charge\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"expected one charge measurement, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"unparsed charge {found[0]!r}") from None


def energies(charge_part, charge_all, vdd, reads=READS):
    """Energy per read of both designs in pJ and their ratio in percent."""
    if charge_part >= 0 or charge_all >= 0:
        raise MeasurementError("a supply delivered no charge over the reads")
    part = -charge_part * vdd * 1e12 / reads
    whole = -charge_all * vdd * 1e12 / reads
    return part, whole, 100 * part / whole


def simulate(design, folder, header, netlist):
    path = folder / f"energy_{design}.sp"
    path.write_text(deck(design, header, netlist))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"energy_{design}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on {path.name} with exit code {done.returncode}")
    return parse_charge(done.stdout)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"rqmeasure.energy: environment incomplete ({error})", file=sys.stderr)
        return 1
    try:
        part, whole, ratio = energies(simulate("part", folder, header, netlist),
                                      simulate("all", folder, header, netlist), vdd)
    except MeasurementError as error:
        print(f"rqmeasure.energy: {error}", file=sys.stderr)
        return 1
    print(f"read_energy_pj = {part:.4f}")
    print(f"read_energy_all_pj = {whole:.4f}")
    print(f"read_energy_ratio_pct = {ratio:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
