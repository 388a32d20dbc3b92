#!/usr/bin/env python3
"""Draw the rq_sae_timer leaf cell of Raven-Quad on sky130A and write it as GDS."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402
from rules import (  # noqa: E402
    CONTACT, CONTACT_PITCH, DIFF_ENCLOSURE, DIFF_OVERHANG, Drawing, GATE_GAP, GRID, HALF, IMPLANT_ENCLOSURE,
    LI_ENCLOSURE, LI_SPACE, MET1_PAD, MIN_LENGTH, MIN_WIDTH, NWELL_ENCLOSURE, NWELL_TO_NDIFF,
    POLY_OVERHANG, POLY_SPACE, TAP_HALF, nm, on_grid, require, snap)
from rq_subblock import ACCESS as BITCELL_ACCESS, PULL_DOWN as BITCELL_PULL_DOWN  # noqa: E402

# device sizes of the schematic, width and length in um
DETECTOR_P = (2.52, 0.18)
DETECTOR_N = (0.84, 0.15)
CASCODE = (1.26, 0.15)
HOLD = (4.2, 0.18)
PRECHARGE = (1.26, 0.18)
ACCESS = (0.42, 1.3)
PULL_DOWN = (0.84, 0.15)
SWITCH_P = (1.0, 0.15)
SWITCH_N = (1.0, 0.15)
TRIM_CAP = (2.1, 0.72)
THRESHOLD_P = (4.2, 0.18)
THRESHOLD_N = (0.84, 0.15)
NAND_P = (2.52, 0.18)
NAND_N = (3.36, 0.15)
DRIVER_P = (12.6, 0.18)
DRIVER_N = (4.2, 0.15)
INVERTER_P = (0.84, 0.18)
INVERTER_N = (0.42, 0.15)

# fingers of the folded devices
THRESHOLD_P_FINGERS = 2
DRIVER_P_FINGERS = 5
DRIVER_N_FINGERS = 4

# trim bit of each unit slot
TRIM_ORDER = (None, 2, 1, 2, 0, 2, 1, 2, None)

# detector gates and rbl contact, offsets from the hit line in um
DETECTOR_GATE = 0.24
RBL_CONTACT = 0.36

# further rule values, in um
POLY_CONTACT_TO_DIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235
DIFF_SPACE = 0.27
NWELL_SPACE = 1.27
VIA2 = 0.2
MET3_HALF = 0.165
NPC_SPACE = 0.27
RAMP_HALF = 0.07

# plan
UNIT = 1.1
SLICE = 1.05
STACK_JOINT = 0.3
ROW_TOP = 2.52
ROW_UPPER_N = 1.14


def check_sizes():
    named = {"DETECTOR_P": DETECTOR_P, "DETECTOR_N": DETECTOR_N, "CASCODE": CASCODE, "HOLD": HOLD,
             "PRECHARGE": PRECHARGE, "ACCESS": ACCESS, "PULL_DOWN": PULL_DOWN, "SWITCH_P": SWITCH_P,
             "SWITCH_N": SWITCH_N, "TRIM_CAP": TRIM_CAP, "THRESHOLD_P": THRESHOLD_P, "THRESHOLD_N": THRESHOLD_N,
             "NAND_P": NAND_P, "NAND_N": NAND_N, "DRIVER_P": DRIVER_P, "DRIVER_N": DRIVER_N,
             "INVERTER_P": INVERTER_P, "INVERTER_N": INVERTER_N}
    for name, (width, length) in named.items():
        require(width >= MIN_WIDTH, f"{name} width {width} is under {MIN_WIDTH} um")
        require(length >= MIN_LENGTH, f"{name} length {length} is under {MIN_LENGTH} um")
        require(on_grid(width) and on_grid(length), f"{name} size {width}/{length} is off the {GRID} um grid")
    for name, fingers in (("THRESHOLD_P", THRESHOLD_P_FINGERS), ("DRIVER_P", DRIVER_P_FINGERS),
                          ("DRIVER_N", DRIVER_N_FINGERS)):
        width = named[name][0] / fingers
        require(on_grid(width) and width >= MIN_WIDTH, f"{name} does not split into {fingers} fingers on the grid")
    require(sorted(bit for bit in TRIM_ORDER if bit is not None) == [0, 1, 1, 2, 2, 2, 2],
            "the trim row needs one unit for trim0, two for trim1 and four for trim2")
    require(TRIM_ORDER[0] is None and TRIM_ORDER[-1] is None, "the trim row must end in dummies")
    require(ACCESS == BITCELL_ACCESS and PULL_DOWN == BITCELL_PULL_DOWN,
            "the cell copies must keep the bitcell's access and pull-down sizes")
    require(PULL_DOWN[0] >= ACCESS[0], "the cell copies need the pull-down at least as wide as the access device")
    require(PRECHARGE[0] == DETECTOR_P[0] / 2, "xrp shares the detector p strip, so it must be one finger wide")

    # rows of fixed height
    for name in ("DETECTOR_P", "NAND_P", "INVERTER_P"):
        require(named[name][0] <= ROW_TOP, f"{name} is wider than the upper p row of {ROW_TOP} um")
    require(DRIVER_P[0] / DRIVER_P_FINGERS <= ROW_TOP, f"a DRIVER_P finger is wider than the upper p row of {ROW_TOP} um")
    for name in ("DETECTOR_N", "INVERTER_N"):
        require(named[name][0] <= ROW_UPPER_N, f"{name} is wider than the upper n row of {ROW_UPPER_N} um")
    require(DRIVER_N[0] / DRIVER_N_FINGERS <= ROW_UPPER_N,
            f"a DRIVER_N finger is wider than the upper n row of {ROW_UPPER_N} um")

    # trim unit slot
    require(SWITCH_P[1] == SWITCH_N[1], "the switch pair shares one gate column, so its lengths must match")
    require(TRIM_CAP[1] <= UNIT - 2 * (HALF + GATE_GAP), f"TRIM_CAP is too long for the {UNIT} um unit")
    require(max(SWITCH_N[0], SWITCH_P[0]) <= 1.5, "a switch is too wide for the trim unit")


def contacts_along(low, high):
    """Contact centres along a finger whose diffusion runs from low to high."""
    count = max(1, int((high - low - 2 * DIFF_ENCLOSURE - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    first = snap((low + high) / 2 - (count - 1) * CONTACT_PITCH / 2)
    return [round(first + i * CONTACT_PITCH, 3) for i in range(count)]


class Fingers:
    """One diffusion with gates across it, drawn along u; the gates run along v.

    items: "c" for a contact column, ("c", gap) for one set further from its gates, a number for a gate of
    that length, "j" for a bare joint.
    With turned set, u is y and v is x, so the gates are horizontal.
    rows maps a contact column to the indices of the contacts it keeps along v.
    """

    def __init__(self, cell, u, v, width, items, turned=False, gap=GATE_GAP, joint=STACK_JOINT, rows=None):
        self.cell, self.turned = cell, turned
        rows = rows or {}
        self.v = (v, round(v + width, 3))
        self.contacts, self.gates = [], []
        at = u
        previous, spacing = None, gap
        for item in items:
            if item == "c" or isinstance(item, tuple):
                own = item[1] if isinstance(item, tuple) else gap
                if previous is None:
                    centre = at + DIFF_ENCLOSURE + HALF
                else:
                    centre = at + own + HALF
                self.contacts.append(round(centre, 3))
                at, spacing, item = centre + HALF, own, "c"
            elif item == "j":
                at = at + joint
            else:
                start = at if previous == "j" else at + spacing
                if previous is None:
                    start = at + DIFF_OVERHANG
                self.gates.append((round(start, 3), round(start + item, 3)))
                at = start + item
            previous = item
        end = at + (DIFF_ENCLOSURE if previous == "c" else DIFF_OVERHANG)
        self.u = (u, round(end, 3))
        self.box("diff", u, v, end, v + width)
        self.along = contacts_along(v, v + width)
        for index, centre in enumerate(self.contacts):
            along = [self.along[row] for row in rows.get(index, range(len(self.along)))]
            for position in along:
                self.square("licon", centre, position, HALF)
            self.box("li", centre - HALF, along[0] - HALF - LI_ENCLOSURE,
                     centre + HALF, along[-1] + HALF + LI_ENCLOSURE)
        for low, high in self.gates:
            self.box("poly", low, v - POLY_OVERHANG, high, v + width + POLY_OVERHANG)

    def box(self, layer, u1, v1, u2, v2):
        if self.turned:
            self.cell.box(layer, v1, u1, v2, u2)
        else:
            self.cell.box(layer, u1, v1, u2, v2)

    def square(self, layer, u, v, half):
        self.box(layer, u - half, v - half, u + half, v + half)

    @property
    def li_ends(self):
        return (round(self.along[0] - HALF - LI_ENCLOSURE, 3), round(self.along[-1] + HALF + LI_ENCLOSURE, 3))

    def centre(self, index):
        low, high = self.gates[index]
        return round((low + high) / 2, 3)


def gate_contact(cell, x, y, along_x=True, npc=True):
    """Poly contact with its pads; along_x gives the poly and li their 0.08 um ends in x."""
    cell.square("licon", x, y, HALF)
    wide, narrow = HALF + LI_ENCLOSURE, HALF + 0.05
    if along_x:
        cell.box("poly", x - wide, y - narrow, x + wide, y + narrow)
        cell.box("li", x - wide, y - HALF, x + wide, y + HALF)
    else:
        cell.box("poly", x - narrow, y - wide, x + narrow, y + wide)
        cell.box("li", x - HALF, y - wide, x + HALF, y + wide)
    if npc:
        cell.npc.insert(db.Box(nm(x - HALF - 0.1), nm(y - HALF - 0.1), nm(x + HALF + 0.1), nm(y + HALF + 0.1)))


def up_to(cell, x, y, level):
    """Stack from li at one point up to met1, met2 or met3."""
    cell.mcon(x, y)
    if level >= 2:
        cell.via(x, y)
    if level >= 3:
        via2(cell, x, y)


def via2(cell, x, y):
    cell.square("via2", x, y, VIA2 / 2)
    cell.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    cell.square("met3", x, y, MET3_HALF)


def hline(cell, layer, x1, x2, y, half):
    cell.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vline(cell, layer, x, y1, y2, half):
    cell.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


class Plan:
    """Rows, columns and tracks of the cell."""

    def __init__(self):
        # trim capacitor rows
        self.bottom_tap = (0.18, 0.59)
        self.bottom_rail = snap(sum(self.bottom_tap) / 2)
        low = round(self.bottom_tap[1] + DIFF_SPACE, 3)
        self.cap = (low, round(low + TRIM_CAP[0], 3))
        top = self.cap[1]
        self.cap_contact = round(top + POLY_CONTACT_TO_PDIFF + HALF, 3)
        self.switch_contact = round(self.cap_contact + HALF + 0.05 + POLY_SPACE + 0.05 + HALF, 3)
        low = snap(self.switch_contact + HALF + POLY_CONTACT_TO_DIFF + 0.005)
        self.n_switch = (low, round(low + SWITCH_N[0], 3))

        # lower p row
        self.well_bottom = round(self.n_switch[1] + NWELL_TO_NDIFF, 3)
        self.ramp = snap((self.n_switch[1] + self.well_bottom + NWELL_ENCLOSURE) / 2)
        low = round(self.well_bottom + NWELL_ENCLOSURE, 3)
        self.p_switch = (low, round(low + SWITCH_P[0], 3))
        self.p_switch_contact = round(self.p_switch[1] + POLY_CONTACT_TO_PDIFF + HALF, 3)
        self.trim_b = [round(self.p_switch_contact + 0.45 * (i + 1), 3) for i in range(3)]
        self.trim = [round(self.cap[0] + 0.6 + 0.45 * i, 3) for i in range(3)]
        tap = round(self.trim_b[-1] + 0.5, 3)
        self.vdd_tap = (tap, round(tap + 2 * TAP_HALF, 3))
        self.vdd_rail = snap(sum(self.vdd_tap) / 2)

        # upper rows
        low = round(self.vdd_tap[1] + DIFF_SPACE, 3)
        self.p_top = (low, round(low + ROW_TOP, 3))
        self.well_top = round(self.p_top[1] + NWELL_ENCLOSURE, 3)
        low = round(self.well_top + NWELL_TO_NDIFF, 3)
        self.n_top = (low, round(low + ROW_UPPER_N, 3))
        self.detector_contact = round(self.n_top[1] + POLY_CONTACT_TO_DIFF + HALF, 3)
        tap = round(self.detector_contact + HALF + 0.26, 3)
        self.top_tap = (tap, round(tap + 2 * TAP_HALF, 3))
        self.top_rail = snap(sum(self.top_tap) / 2)
        self.height = round(self.top_tap[1] + IMPLANT_ENCLOSURE, 3)

        # slice rows
        # the cascodes sit far enough under the detector n row for their gate contacts to clear its gates
        self.cascode_top = round(self.n_switch[1] - DETECTOR_N[0] - 0.84, 3)
        self.hit_low = round(self.cascode_top + POLY_CONTACT_TO_DIFF + HALF, 3)
        self.rbl_y = round(self.n_switch[1] + POLY_CONTACT_TO_DIFF + HALF, 3)
        self.detector_p = round(self.p_switch[0] + 0.06, 3)
        p_top = self.detector_p + DETECTOR_P[0] / 2
        self.hit_top = round(p_top + POLY_OVERHANG + POLY_SPACE + HALF + LI_ENCLOSURE + 0.005, 3)

        # columns
        self.copies = 0.6
        self.copy_pitch = 1.2
        self.slices = [round(5.56 + SLICE * k, 3) for k in range(4)]
        self.threshold = 10.18
        self.vss_link = 1.6
        # rd_acc rises between the last two copy columns, clear of the r0 riser
        self.rd_acc_track = 4.0
        self.vdd_spur = 3.6
        self.nand_p = 11.75
        self.driver = 13.64
        self.inverters = [round(16.6 + 1.26 * k, 3) for k in range(4)]
        self.array = 11.8
        self.array_end = round(self.array + len(TRIM_ORDER) * UNIT, 3)
        self.vss_well = (round(self.array - HALF - DIFF_ENCLOSURE - NWELL_ENCLOSURE, 3),
                         round(self.array_end + HALF + DIFF_ENCLOSURE + NWELL_ENCLOSURE, 3))
        self.width = round(self.vss_well[1] + 0.3, 3)
        require(self.well_bottom - self.cap[1] - NWELL_ENCLOSURE >= NWELL_SPACE,
                "the vss well of the trim units is too close to the vdd well")


def draw_unit(cell, plan, x, bit):
    """One trim unit: switch pair over its capacitor, or a dummy tied to vss when bit is None."""
    middle = round(x + UNIT / 2, 3)
    ramp_x = round(middle - 2 * HALF - 2 * GATE_GAP - SWITCH_N[1], 3)
    island = ramp_x - HALF - DIFF_ENCLOSURE

    # capacitor gate
    length = TRIM_CAP[1]
    cap_top = plan.cap_contact + HALF + 0.05
    cell.box("poly", middle - length / 2, plan.cap[0] - POLY_OVERHANG, middle + length / 2, cap_top)
    cell.square("licon", middle, plan.cap_contact, HALF)

    # switch pair
    # the ramp side is contacted only next to the ramp line, to keep its li short
    n_switch = Fingers(cell, island, plan.n_switch[0], SWITCH_N[0], ["c", SWITCH_N[1], "c"], rows={0: [-1]})
    p_switch = Fingers(cell, island, plan.p_switch[0], SWITCH_P[0], ["c", SWITCH_P[1], "c"], rows={0: [0]})
    gate = n_switch.gates[0]
    gate_x = n_switch.centre(0)

    # n gate contact
    contact_x = round(middle - 2 * HALF - LI_SPACE - HALF - LI_ENCLOSURE, 3)
    pad = (contact_x - HALF - LI_ENCLOSURE, plan.switch_contact - HALF - 0.05,
           gate[1], plan.switch_contact + HALF + 0.05)
    cell.box("poly", *pad)
    cell.box("poly", gate[0], plan.switch_contact, gate[1], plan.n_switch[0])
    gate_contact(cell, contact_x, plan.switch_contact, npc=False)
    cell.mcon(contact_x, plan.switch_contact)

    # p gate contact
    gate_contact(cell, gate_x, plan.p_switch_contact)
    cell.box("poly", gate[0], plan.p_switch[1], gate[1], plan.p_switch_contact)
    cell.mcon(gate_x, plan.p_switch_contact)

    # unit node and ramp side
    low = plan.cap_contact - HALF - LI_ENCLOSURE
    cell.box("li", middle - HALF, low, middle + HALF, p_switch.li_ends[1])
    cell.box("li", ramp_x - HALF, n_switch.along[-1] - HALF - LI_ENCLOSURE,
             ramp_x + HALF, p_switch.along[0] + HALF + LI_ENCLOSURE)

    if bit is None:
        # every terminal of a dummy goes to vss, so that lvs drops it
        cell.box("li", contact_x, plan.switch_contact - HALF, middle, plan.switch_contact + HALF)
        cell.box("li", gate_x, plan.p_switch_contact - HALF, middle + HALF, plan.p_switch_contact + HALF)
        cell.box("li", middle - HALF, p_switch.li_ends[1], middle + HALF, plan.p_switch_contact + HALF)
        cell.box("li", ramp_x - HALF, plan.ramp - HALF, middle + HALF, plan.ramp + HALF)
        vline(cell, "met1", contact_x, plan.bottom_rail, plan.switch_contact, MET1_PAD)
        return

    cell.mcon(ramp_x, plan.ramp)
    vline(cell, "met1", contact_x, plan.trim[bit], plan.switch_contact, MET1_PAD)
    cell.via(contact_x, plan.trim[bit])
    vline(cell, "met1", gate_x, plan.p_switch_contact, plan.trim_b[bit], MET1_PAD)
    cell.via(gate_x, plan.trim_b[bit])


def draw_trim_array(cell, plan):
    x0, x1 = plan.array, plan.array_end
    for slot, bit in enumerate(TRIM_ORDER):
        draw_unit(cell, plan, round(x0 + slot * UNIT, 3), bit)

    # shared capacitor diffusion
    edge = HALF + DIFF_ENCLOSURE
    cell.box("diff", x0 - edge, plan.cap[0], x1 + edge, plan.cap[1])
    along = contacts_along(*plan.cap)
    for slot in range(len(TRIM_ORDER) + 1):
        x = round(x0 + slot * UNIT, 3)
        for y in along:
            cell.diff_contact(x, y)
        cell.box("li", x - HALF, plan.bottom_rail, x + HALF, along[-1] + HALF + LI_ENCLOSURE)

    # vss well tap
    cell.box("tap", x0 - edge, plan.bottom_tap[0], x1 + edge, plan.bottom_tap[1])
    for slot in range(2 * len(TRIM_ORDER) + 1):
        cell.diff_contact(round(x0 + slot * UNIT / 2, 3), plan.bottom_rail)
    cell.box("li", x0 - HALF - LI_ENCLOSURE, plan.bottom_rail - HALF, x1 + HALF + LI_ENCLOSURE, plan.bottom_rail + HALF)
    for slot in range(len(TRIM_ORDER)):
        cell.mcon(round(x0 + (slot + 0.5) * UNIT, 3), plan.bottom_rail, pad=False)
    cell.box("nwell", plan.vss_well[0], 0, plan.vss_well[1], plan.cap[1] + NWELL_ENCLOSURE)
    cell.npc.insert(db.Box(nm(x0 - 0.2), nm(plan.cap_contact - HALF - 0.1), nm(x1), nm(plan.switch_contact + HALF + 0.1)))
    cell.pimplant.insert(db.Box(nm(x0 - edge - IMPLANT_ENCLOSURE), nm(plan.cap[0] - IMPLANT_ENCLOSURE),
                                nm(x1 + edge + IMPLANT_ENCLOSURE), nm(plan.cap[1] + IMPLANT_ENCLOSURE)))

    # ramp and trim lines
    last = max(slot for slot, bit in enumerate(TRIM_ORDER) if bit is not None)
    ramp_end = round(x0 + last * UNIT + UNIT / 2 - 2 * HALF - 2 * GATE_GAP - SWITCH_N[1], 3)
    hline(cell, "met1", x0, ramp_end, plan.ramp, RAMP_HALF)
    for y in plan.trim:
        cell.box("met2", x0, y - 0.13, plan.width, y + 0.13)
    for y in plan.trim_b:
        cell.box("met2", x0, y - 0.13, plan.inverters[-1] + 1.2, y + 0.13)


def copy_rows():
    """Rows of a drawn cell from its supply edge, as draw_bitcell in rq_subblock.py places them."""
    pull_down = (GATE_GAP + HALF, GATE_GAP + HALF + PULL_DOWN[1])
    storage = pull_down[1] + GATE_GAP + HALF
    wide_top = pull_down[1] + DIFF_OVERHANG
    low = max(wide_top + 0.1, storage + HALF + GATE_GAP)
    access = (low, low + ACCESS[1])
    height = snap(access[1] + GATE_GAP + HALF)
    return pull_down, storage, wide_top, access, height


def draw_copies(cell, plan):
    """Eight cell copies in two mirrored rows of four, sharing the r0 contact row like a bitcell pair."""
    pull_down, storage, wide_top, access, height = copy_rows()
    base = plan.bottom_rail
    columns = [round(plan.copies + j * plan.copy_pitch, 3) for j in range(4)]
    plan.copy_r0 = round(base + height, 3)
    plan.copy_r0_end = round(columns[-1] + ACCESS[0] / 2, 3)
    plan.copy_top = round(base + 2 * height, 3)
    edge = HALF + DIFF_ENCLOSURE

    def mirror(y):
        return round(base + 2 * height - (y - base), 3)

    for x in columns:
        cell.box("diff", x, base - edge, x + ACCESS[0], base + 2 * height + edge)
        for low, high in ((base - edge, base + wide_top), (mirror(base + wide_top), base + 2 * height + edge)):
            cell.box("diff", x, low, x + PULL_DOWN[0], high)
        middle = x + ACCESS[0] / 2
        for y in (base, plan.copy_top):
            cell.diff_contact(x + PULL_DOWN[0] / 2, y)
            cell.li_pad(x + PULL_DOWN[0] / 2, y)
            cell.mcon(x + PULL_DOWN[0] / 2, y, pad=y != base)
        for y in (base + storage, mirror(base + storage)):
            cell.diff_contact(middle, y)
            cell.li_pad(middle, y)
        cell.diff_contact(middle, plan.copy_r0)
        cell.li_pad(middle, plan.copy_r0)
        cell.mcon(middle, plan.copy_r0)

    # gate lines
    left = round(plan.copies - POLY_CONTACT_TO_DIFF - HALF, 3)
    right = round(columns[-1] + ACCESS[0] + POLY_CONTACT_TO_DIFF + HALF, 3)
    far = columns[-1] + PULL_DOWN[0] + POLY_OVERHANG
    plan.sae_b_contacts = []
    for low, high in (pull_down, (2 * height - pull_down[1], 2 * height - pull_down[0])):
        y = round(base + (low + high) / 2, 3)
        cell.box("poly", left - HALF - LI_ENCLOSURE, base + low, far, base + high)
        gate_contact(cell, left, y, along_x=False)
        plan.sae_b_contacts.append(y)
    plan.rd_acc_contacts = []
    for low, high in (access, (2 * height - access[1], 2 * height - access[0])):
        y = round(base + (low + high) / 2, 3)
        cell.box("poly", plan.copies - POLY_OVERHANG, base + low, right + HALF + 0.05, base + high)
        gate_contact(cell, right, y, along_x=False)
        plan.rd_acc_contacts.append(y)
    vline(cell, "li", left, *plan.sae_b_contacts, HALF)
    vline(cell, "li", right, *plan.rd_acc_contacts, HALF)
    plan.sae_b_x, plan.rd_acc_x = left, right

    # r0 and vss straps
    hline(cell, "met1", columns[0] + ACCESS[0] / 2, columns[-1] + ACCESS[0] / 2, plan.copy_r0, MET1_PAD)
    hline(cell, "met1", columns[0] + PULL_DOWN[0] / 2, columns[-1] + PULL_DOWN[0] / 2, plan.copy_top, MET1_PAD)
    strap = columns[0] + PULL_DOWN[0] / 2
    cell.via(strap, plan.copy_top)
    cell.via(strap, plan.bottom_rail)
    vline(cell, "met2", strap, plan.bottom_rail, plan.copy_top, 0.13)


def draw_core(cell, plan):
    """Detectors, hold stack and cascodes as four identical slices, one a replica line.

    Each slice is a column of cascode, detector n, detector p pair and hold device, joined by one li hit
    line. Slice c serves replica line 3 - c, so that the hold stack runs from r0 at the left to vdd at the
    right. xrp ends the detector p strip.
    """
    columns = plan.slices
    pad = HALF + 0.05

    # cascodes, r0 on the left and the ramp on the right
    # each has its own island, because contacts shared at the slice pitch put about 50 % more
    # junction on the ramp than the schematic has
    cascode_low = round(plan.cascode_top - CASCODE[0], 3)
    cascodes = []
    for column in columns:
        start = round(column - CASCODE[1] / 2 - GATE_GAP - CONTACT - DIFF_ENCLOSURE, 3)
        cascodes.append(Fingers(cell, start, cascode_low, CASCODE[0], ["c", CASCODE[1], "c"]))
    r0_row, ramp_row = cascodes[0].along[0], cascodes[0].along[-1]
    for device in cascodes:
        cell.mcon(device.contacts[0], r0_row)
        cell.mcon(device.contacts[1], ramp_row)
    hline(cell, "met1", plan.copy_r0_end, cascodes[-1].contacts[0], r0_row, 0.1)

    # detector n, hit contact under the column and vss on the right
    n_low = round(plan.n_switch[1] - DETECTOR_N[0], 3)
    n_gap = round(DETECTOR_GATE - HALF - DETECTOR_N[1] / 2, 3)
    vss_contacts = []
    for column in columns:
        device = Fingers(cell, round(column - HALF - DIFF_ENCLOSURE, 3), n_low, DETECTOR_N[0],
                         [("c", n_gap), DETECTOR_N[1], "c"])
        low, high = device.gates[0]
        cell.box("poly", low, plan.n_switch[1], high, plan.rbl_y + pad)
        vss_contacts.append(device.contacts[1])
    vss_row = device.along[0]
    for column in vss_contacts:
        cell.mcon(column, vss_row)
    hline(cell, "met1", plan.copy_r0_end, vss_contacts[-1], vss_row, 0.1)

    # detector p pairs and xrp on one strip, vdd shared between the pairs
    p_low = plan.detector_p
    outer = round((SLICE - 2 * DETECTOR_GATE - DETECTOR_P[1] - CONTACT) / 2, 3)
    items = [("c", outer)]
    for index in range(4):
        items += [DETECTOR_P[1], "c", DETECTOR_P[1], ("c", outer)]
    items += [PRECHARGE[1], "c"]
    start = round(columns[0] - DETECTOR_GATE - DETECTOR_P[1] / 2 - outer - CONTACT - DIFF_ENCLOSURE, 3)
    p_strip = Fingers(cell, start, p_low, DETECTOR_P[0] / 2, items)
    require(p_strip.u[1] + DIFF_SPACE <= plan.threshold, "the detector p strip runs into xthp")
    p_top = p_strip.v[1]
    vdd_row = p_strip.along[len(p_strip.along) // 2]
    vdd_contacts = p_strip.contacts[0:9:2]
    for column in vdd_contacts:
        cell.mcon(column, vdd_row)
    hline(cell, "met1", plan.vdd_spur, vdd_contacts[-1], vdd_row, 0.1)
    vline(cell, "met1", plan.vdd_spur, vdd_row, plan.vdd_rail, 0.1)

    # rbl contacts in the well gap, each on the bridge that joins its three gates
    plan.rbl_contacts = []
    for index, column in enumerate(columns):
        left, right = p_strip.gates[2 * index], p_strip.gates[2 * index + 1]
        for low, high in (left, right):
            cell.box("poly", low, plan.rbl_y - pad, high, p_low)
        x = round(column + RBL_CONTACT, 3)
        cell.box("poly", left[0], plan.rbl_y - pad, x, plan.rbl_y + pad)
        gate_contact(cell, x, plan.rbl_y, along_x=False)
        up_to(cell, x, plan.rbl_y, 2)
        vline(cell, "met2", x, plan.rbl_y, plan.height - 0.07, 0.07)
        plan.rbl_contacts.append(x)

    # hold stack, one island a slice with the joints strapped in li
    # shared diffusion at the slice pitch would triple the joint junctions, and every joint between
    # r0 and the device that turns off discharges with r0
    hold_low = round(plan.hit_top + HALF + POLY_CONTACT_TO_PDIFF, 3)
    islands = []
    for column in columns:
        start = round(column - HOLD[1] / 2 - GATE_GAP - CONTACT - DIFF_ENCLOSURE, 3)
        islands.append(Fingers(cell, start, hold_low, HOLD[0], ["c", HOLD[1], "c"]))
    require(islands[0].v[1] <= plan.p_top[1], "the hold stack is taller than the well")
    strap = islands[0].along[len(islands[0].along) // 2]
    for left, right in zip(islands, islands[1:]):
        hline(cell, "li", left.contacts[1], right.contacts[0], strap, HALF)
    r0_end, vdd_end = islands[0].contacts[0], islands[-1].contacts[1]
    plan.hold_span = (round(islands[0].u[0] - DIFF_SPACE, 3), round(islands[-1].u[1] + DIFF_SPACE, 3))
    cell.mcon(vdd_end, plan.vdd_rail)
    low = islands[0].along[0]
    cell.mcon(r0_end, low)
    cell.via(r0_end, low)
    cell.via(r0_end, r0_row)
    vline(cell, "met2", r0_end, r0_row, low, 0.07)

    # hit lines
    for index, column in enumerate(columns):
        low, high = cascodes[index].gates[0]
        cell.box("poly", low, cascodes[index].v[1], high, plan.hit_low)
        gate_contact(cell, column, plan.hit_low, along_x=False)
        low, high = islands[index].gates[0]
        cell.box("poly", low, plan.hit_top, high, hold_low)
        gate_contact(cell, column, plan.hit_top, along_x=False)
        vline(cell, "li", column, plan.hit_low, plan.hit_top, HALF)

    # xrp gate to rd_acc, ramp from its drain down to the cascodes
    low, high = p_strip.gates[-1]
    gate_x = round((low + high) / 2, 3)
    cell.box("poly", low, p_top, high, plan.hit_top)
    gate_contact(cell, gate_x, plan.hit_top, along_x=False)
    cell.mcon(gate_x, plan.hit_top)
    plan.precharge_gate = (gate_x, plan.hit_top)
    ramp_x = p_strip.contacts[-1]
    cell.box("li", ramp_x - HALF, plan.ramp - HALF, ramp_x + HALF, p_strip.li_ends[0])
    cell.mcon(ramp_x, plan.ramp)
    hline(cell, "met1", cascodes[0].contacts[1], ramp_x, ramp_row, RAMP_HALF)
    vline(cell, "met1", ramp_x, ramp_row, plan.ramp, RAMP_HALF)
    plan.ramp_left = ramp_x
    plan.cascode_right = round(ramp_x + HALF, 3)
    plan.detector_inputs = [plan.rbl_contacts[3 - index] for index in range(4)]


def draw_threshold(cell, plan):
    """xthn under the last xthp finger, the ramp on their gates from below."""
    x = plan.threshold
    width_p = THRESHOLD_P[0] / THRESHOLD_P_FINGERS
    items = ["c"]
    for _ in range(THRESHOLD_P_FINGERS):
        items += [THRESHOLD_P[1], "c"]
    require(plan.p_switch[0] + width_p + POLY_OVERHANG + 0.15 <= plan.vdd_tap[0] - 0.1,
            "an xthp finger is too wide for the lower p row")
    p_device = Fingers(cell, x, plan.p_switch[0], width_p, items)
    first_island = plan.array + UNIT / 2 - 3 * HALF - 2 * GATE_GAP - SWITCH_N[1] - DIFF_ENCLOSURE
    require(p_device.u[1] + DIFF_SPACE <= first_island, "the threshold inverter is too wide for its slot")
    gate = p_device.centre(len(p_device.gates) - 1)
    left = round(gate - THRESHOLD_N[1] / 2 - GATE_GAP - 2 * HALF - DIFF_ENCLOSURE, 3)
    require(left >= plan.cascode_right + POLY_CONTACT_TO_DIFF and THRESHOLD_N[0] <= 1.0,
            "xthn is too large for its slot")
    n_device = Fingers(cell, left, plan.n_switch[1] - THRESHOLD_N[0], THRESHOLD_N[0], ["c", THRESHOLD_N[1], "c"])

    # gate bar
    top = plan.p_switch[0] + width_p + POLY_OVERHANG
    cell.box("poly", p_device.gates[0][0], top, p_device.gates[-1][1], top + 0.15)
    low, high = n_device.gates[0]
    cell.box("poly", low, n_device.v[1], high, plan.p_switch[0])

    # thr and supplies
    thr, inner = p_device.contacts[-1], n_device.contacts[1]
    cell.box("li", min(thr, inner) - HALF, n_device.li_ends[0], max(thr, inner) + HALF, p_device.along[0])
    plan.thr_x = thr
    for column in p_device.contacts[::2]:
        cell.mcon(column, p_device.along[-1])
    hline(cell, "met1", p_device.contacts[0], thr, p_device.along[-1], MET1_PAD)
    for column in p_device.contacts[1::2]:
        cell.box("li", column - HALF, p_device.li_ends[1], column + HALF, plan.vdd_rail)
    vss = n_device.contacts[0]
    cell.box("li", vss - HALF, plan.bottom_rail, vss + HALF, n_device.li_ends[1])

    # ramp input
    y = round(n_device.v[0] - POLY_CONTACT_TO_DIFF - HALF - 0.05, 3)
    cell.box("poly", low, y - HALF - LI_ENCLOSURE, inner + HALF + 0.05, y + HALF + LI_ENCLOSURE)
    cell.box("poly", low, y, high, n_device.v[0])
    gate_contact(cell, inner, y, along_x=False)
    cell.mcon(inner, y)
    vline(cell, "met1", inner, y, plan.ramp, MET1_PAD)
    hline(cell, "met1", plan.ramp_left, plan.array, plan.ramp, RAMP_HALF)
    plan.thr = (p_device.contacts[0], p_device.along[-1])


def draw_bottom_taps(cell, plan):
    """Substrate taps along the bottom between the copies and the vss well."""
    low = round(plan.copies + 3 * plan.copy_pitch + PULL_DOWN[0] + DIFF_SPACE + 0.1, 3)
    high = round(plan.vss_well[0] - 0.45, 3)
    cell.box("tap", low, plan.bottom_tap[0], high, plan.bottom_tap[1])
    cell.pimplant.insert(db.Box(nm(low - IMPLANT_ENCLOSURE), nm(plan.bottom_tap[0] - IMPLANT_ENCLOSURE),
                                nm(high + IMPLANT_ENCLOSURE), nm(plan.bottom_tap[1] + IMPLANT_ENCLOSURE)))
    count = int((high - low - 0.4) / 0.5)
    xs = [round(low + 0.2 + i * 0.5, 3) for i in range(count + 1)]
    for x in xs:
        cell.diff_contact(x, plan.bottom_rail)
        cell.mcon(x, plan.bottom_rail, pad=False)
    cell.box("li", low, plan.bottom_rail - HALF, high, plan.bottom_rail + HALF)


def draw_nand(cell, plan):
    """fire_b = nand(thr, rd_acc): the n stack turned over the hold stack, the p pair beside it."""
    # the n stack is placed so that its thr contact sits over the thr column below
    x = round(plan.thr_x - POLY_CONTACT_TO_DIFF - HALF - NAND_N[0], 3)
    require(x >= plan.rd_acc_track + 0.5, "the nand n stack is too wide for its slot")
    stack = Fingers(cell, plan.n_top[0], x, NAND_N[0], ["c", NAND_N[1], "j", NAND_N[1], "c"], turned=True,
                    joint=DIFF_OVERHANG)
    require(stack.u[1] <= plan.n_top[1], "the nand stack is taller than the upper n row")
    fire_row, vss_row = stack.contacts
    for column in stack.along[::3]:
        cell.box("li", column - HALF, vss_row, column + HALF, plan.top_rail)
    pair = Fingers(cell, plan.nand_p, plan.p_top[1] - NAND_P[0], NAND_P[0],
                   ["c", NAND_P[1], "c", NAND_P[1], "c"])
    for column in (pair.contacts[0], pair.contacts[2]):
        cell.box("li", column - HALF, plan.vdd_rail, column + HALF, pair.li_ends[0])

    # thr gate
    thr_line, acc_line = stack.gates
    right = stack.v[1]
    thr_gate, acc_gate = pair.gates
    cell.box("poly", right, thr_line[0], thr_gate[1], thr_line[1])
    cell.box("poly", thr_gate[0], pair.v[1], thr_gate[1], thr_line[1])
    # the pad hangs below the line to keep its space from the rd_acc line above
    contact = round(right + POLY_CONTACT_TO_DIFF + HALF, 3)
    y = round((thr_line[0] + thr_line[1]) / 2 - 0.05, 3)
    gate_contact(cell, contact, y, along_x=False)
    up_to(cell, contact, y, 2)
    vline(cell, "met2", contact, plan.thr[1], y, 0.07)
    cell.via(plan.thr_x, plan.thr[1])

    # rd_acc gate
    cell.box("poly", right, acc_line[0], acc_gate[1], acc_line[1])
    cell.box("poly", acc_gate[0], pair.v[1], acc_gate[1], acc_line[1])
    contact = round(x - POLY_OVERHANG - 0.09 - HALF - LI_ENCLOSURE, 3)
    y = round((acc_line[0] + acc_line[1]) / 2, 3)
    cell.box("poly", contact, acc_line[0], x, acc_line[1])
    gate_contact(cell, contact, y)
    cell.mcon(contact, y)
    hline(cell, "met1", plan.rd_acc_track, contact, y, 0.1)
    cell.via(plan.rd_acc_track, y)

    # fire_b
    fire = pair.contacts[1]
    plan.fire_y = round((plan.p_top[1] + plan.n_top[0]) / 2, 3)
    cell.box("li", fire - HALF, pair.li_ends[1], fire + HALF, plan.fire_y + HALF)
    join = round(right - HALF - 0.2, 3)
    cell.box("li", join - HALF, plan.fire_y - HALF, join + HALF, fire_row)
    plan.fire_from = join
    plan.nand_right = pair.u[1]
    require(pair.u[1] + POLY_CONTACT_TO_PDIFF + 2 * HALF + POLY_CONTACT_TO_PDIFF <= plan.driver,
            "the nand p pair is too wide for its slot")


def draw_driver(cell, plan):
    """xop and xon with all their gates on one bar in the gap, sae joined on met1 at the right."""
    width_p = round(DRIVER_P[0] / DRIVER_P_FINGERS, 3)
    width_n = round(DRIVER_N[0] / DRIVER_N_FINGERS, 3)
    x = plan.driver
    items = ["c"]
    for _ in range(DRIVER_P_FINGERS):
        items += [DRIVER_P[1], "c"]
    p_device = Fingers(cell, x, plan.p_top[1] - width_p, width_p, items)
    items = ["c"]
    for _ in range(DRIVER_N_FINGERS):
        items += [DRIVER_N[1], "c"]
    n_device = Fingers(cell, x, plan.n_top[0], width_n, items)

    # gate bar
    low = round(p_device.v[1] + POLY_OVERHANG, 3)
    high = round(n_device.v[0] - POLY_OVERHANG, 3)
    for gate in p_device.gates:
        cell.box("poly", gate[0], p_device.v[1], gate[1], high)
    for gate in n_device.gates:
        cell.box("poly", gate[0], low, gate[1], n_device.v[0])
    contact = round(plan.nand_right + POLY_CONTACT_TO_PDIFF + HALF, 3)
    right = max(p_device.gates[-1][1], n_device.gates[-1][1])
    cell.box("poly", contact - HALF - LI_ENCLOSURE, low, right, high)
    gate_contact(cell, contact, plan.fire_y)
    hline(cell, "li", plan.fire_from, contact, plan.fire_y, HALF)

    # supplies
    for column in p_device.contacts[0::2]:
        cell.box("li", column - HALF, plan.vdd_rail, column + HALF, p_device.li_ends[0])
    for column in n_device.contacts[0::2]:
        cell.box("li", column - HALF, n_device.li_ends[1], column + HALF, plan.top_rail)

    # sae straps
    p_strap = p_device.along[len(p_device.along) // 2]
    n_strap = n_device.along[-1]
    for column in p_device.contacts[1::2]:
        cell.mcon(column, p_strap)
    for column in n_device.contacts[1::2]:
        cell.mcon(column, n_strap)
    join = round(max(p_device.u[1], n_device.u[1]) + 0.25, 3)
    hline(cell, "met1", p_device.contacts[1], join, p_strap, MET1_PAD)
    hline(cell, "met1", n_device.contacts[1], plan.width - MET1_PAD, n_strap, MET1_PAD)
    vline(cell, "met1", join, p_strap, n_strap, MET1_PAD)
    plan.sae = (join, p_strap, n_strap)
    first_input = plan.inverters[0] + 3 * HALF + 2 * GATE_GAP + INVERTER_P[1] + DIFF_ENCLOSURE
    require(max(p_device.u[1], n_device.u[1]) + DIFF_SPACE <= plan.inverters[0]
            and join + 2 * MET1_PAD + 0.14 <= first_input, "the driver is too wide for its slot")


def draw_inverter(cell, plan, x):
    """An rq_inv: p over n with the input under the p device's output column; returns (input, output)."""
    p_device = Fingers(cell, x, plan.p_top[1] - INVERTER_P[0], INVERTER_P[0], ["c", INVERTER_P[1], "c"])
    gate = p_device.centre(0)
    left = round(gate - INVERTER_N[1] / 2 - GATE_GAP - 2 * HALF - DIFF_ENCLOSURE, 3)
    n_device = Fingers(cell, left, plan.n_top[0], INVERTER_N[0], ["c", INVERTER_N[1], "c"])
    low, high = p_device.gates[0]
    cell.box("poly", low, p_device.v[1], high, n_device.v[0] - POLY_OVERHANG + 0.01)

    vdd, out = p_device.contacts
    vss, out_n = n_device.contacts
    cell.box("li", vdd - HALF, plan.vdd_rail, vdd + HALF, p_device.li_ends[0])
    cell.box("li", vss - HALF, n_device.li_ends[1], vss + HALF, plan.top_rail)
    cell.box("li", min(out, out_n) - HALF, p_device.li_ends[1] - 0.1, max(out, out_n) + HALF, n_device.li_ends[0] + 0.1)

    # input under the output column
    y = round(p_device.v[0] - POLY_CONTACT_TO_PDIFF - HALF, 3)
    cell.box("poly", low, y, high, p_device.v[0])
    cell.box("poly", low, y - HALF - 0.05, out + HALF + LI_ENCLOSURE, y + HALF + 0.05)
    gate_contact(cell, out, y)
    cell.mcon(out, y)

    # output column
    output = round(out + 2 * MET3_HALF + 0.3, 3)
    require(output + MET3_HALF <= plan.width, "the inverters run past the cell's edge")
    cell.box("li", out, plan.fire_y - HALF, output + HALF, plan.fire_y + HALF)
    return (out, y), (output, plan.fire_y)


def draw_routes(cell, plan):
    """Nets between the blocks, and the ports."""
    # rd_acc
    low = plan.rd_acc_contacts[0]
    cell.mcon(plan.rd_acc_x, low)
    cell.via(plan.rd_acc_x, low)
    x = plan.rd_acc_track
    hline(cell, "met2", x, plan.rd_acc_x, low, 0.07)
    vline(cell, "met2", x, low, plan.height - 0.07, 0.07)
    gate_x, gate_y = plan.precharge_gate
    cell.via(x, gate_y)
    hline(cell, "met1", x, gate_x, gate_y, 0.1)
    cell.label("met2", "rd_acc", x - 0.07, plan.height - 0.3, x + 0.07, plan.height)

    # sae_b on met3
    (sae_in, sae_in_y), (sae_b, sae_b_y) = plan.inverter_pins[0]
    up_to(cell, sae_b, sae_b_y, 3)
    hline(cell, "met3", plan.sae_b_x, sae_b, sae_b_y, MET3_HALF)
    via2(cell, plan.sae_b_x, sae_b_y)
    cell.mcon(plan.sae_b_x, plan.copy_r0)
    cell.via(plan.sae_b_x, plan.copy_r0)
    vline(cell, "met2", plan.sae_b_x, plan.copy_r0, sae_b_y, 0.07)

    # sae into xsb
    hline(cell, "met1", plan.sae[0], sae_in, sae_in_y, 0.1)

    # trim inverters
    for bit, ((inp, inp_y), (out, out_y)) in enumerate(plan.inverter_pins[1:]):
        up_to(cell, inp, inp_y, 3)
        via2(cell, inp, plan.trim[bit])
        vline(cell, "met3", inp, plan.trim[bit], inp_y, MET3_HALF)
        up_to(cell, out, out_y, 3)
        via2(cell, out, plan.trim_b[bit])
        vline(cell, "met3", out, plan.trim_b[bit], out_y, MET3_HALF)
        y = plan.trim[bit]
        cell.label("met2", f"trim{bit}", plan.width - 0.3, y - 0.13, plan.width, y + 0.13)

    # join the vss rails on metal rather than through the substrate
    x = plan.vss_link
    cell.via(x, plan.copy_top)
    cell.via(x, plan.top_rail)
    vline(cell, "met2", x, plan.copy_top, plan.top_rail, 0.07)

    # ports
    for index, x in enumerate(plan.detector_inputs):
        cell.label("met2", f"rbl{index}", x - 0.07, plan.height - 0.3, x + 0.07, plan.height)
    _, _, n_strap = plan.sae
    cell.label("met1", "sae", plan.width - 0.3, n_strap - MET1_PAD, plan.width, n_strap + MET1_PAD)
    cell.label("met1", "vdd", 0, plan.vdd_rail - MET1_PAD, 0.3, plan.vdd_rail + MET1_PAD)
    cell.label("met1", "vss", 0, plan.bottom_rail - MET1_PAD, 0.3, plan.bottom_rail + MET1_PAD)


def draw_supplies(cell, plan):
    width = plan.width
    cell.box("met1", 0, plan.bottom_rail - MET1_PAD, width, plan.bottom_rail + MET1_PAD)
    cell.box("met1", 0, plan.vdd_rail - MET1_PAD, width, plan.vdd_rail + MET1_PAD)
    cell.box("met1", 0, plan.top_rail - MET1_PAD, width, plan.top_rail + MET1_PAD)
    cell.box("nwell", 0, plan.well_bottom, width, plan.well_top)

    # tap rows, the vdd row broken where the hold stack crosses it
    gap = plan.hold_span
    for (low, high), implant in ((plan.vdd_tap, None), (plan.top_tap, cell.pimplant)):
        y = round((low + high) / 2, 3)
        count = int((width - 0.6) / 0.55)
        spans = [(0.2, width - 0.2)] if implant is not None else [(0.2, gap[0]), (gap[1], width - 0.2)]
        for left, right in spans:
            cell.box("tap", left, low, right, high)
            if implant is None:
                cell.ntaps.insert(db.Box(nm(left), nm(low), nm(right), nm(high)))
            else:
                implant.insert(db.Box(nm(left - IMPLANT_ENCLOSURE), nm(low - IMPLANT_ENCLOSURE),
                                      nm(right + IMPLANT_ENCLOSURE), nm(high + IMPLANT_ENCLOSURE)))
            xs = [round(0.4 + i * 0.55, 3) for i in range(count + 1)]
            xs = [x for x in xs if left + 0.2 <= x <= right - 0.2]
            for x in xs:
                cell.diff_contact(x, y)
                if round((x - 0.4) / 0.55) % 2 == 0:
                    cell.mcon(x, y, pad=False)
            cell.box("li", xs[0] - HALF - LI_ENCLOSURE, y - HALF, xs[-1] + HALF + LI_ENCLOSURE, y + HALF)


def finish(cell, plan):
    """Implants over every diffusion, and npc merged where its pieces come close."""
    outline = db.Region(db.Box(0, 0, nm(plan.width), nm(plan.height)))
    frame = outline.sized(nm(1)) - outline
    wells = db.Region(cell.cell.begin_shapes_rec(cell.layer("nwell"))).merged()
    vss_well = db.Region(db.Box(nm(plan.vss_well[0]), 0, nm(plan.vss_well[1]), nm(plan.cap[1] + NWELL_ENCLOSURE)))
    ntaps = cell.ntaps.sized(nm(IMPLANT_ENCLOSURE))

    # gaps under the implant width hold no diffusion, so each implant is closed over them in turn
    least = nm(0.38 / 2)

    def closed(region):
        return ((region + frame).merged().sized(least).sized(-least) & outline).merged()

    p_implant = closed((wells - vss_well) + cell.pimplant) - ntaps
    n_implant = closed(outline - p_implant)
    p_implant = outline - n_implant
    cell.cell.shapes(cell.layer("psdm")).insert(p_implant)
    cell.cell.shapes(cell.layer("nsdm")).insert(n_implant)

    # npc pieces closer than their spacing are bridged across the gap between them
    pieces = [polygon.bbox() for polygon in cell.npc.merged().each()]
    npc = db.Region(pieces)
    space = nm(NPC_SPACE)
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            if not first.enlarged(space - 1, space - 1).overlaps(second):
                continue
            both = first + second
            if max(first.bottom, second.bottom) < min(first.top, second.top):
                npc.insert(db.Box(min(first.right, second.right), both.bottom, max(first.left, second.left), both.top))
            elif max(first.left, second.left) < min(first.right, second.right):
                npc.insert(db.Box(both.left, min(first.top, second.top), both.right, max(first.bottom, second.bottom)))
            else:
                npc.insert(both)
    cell.cell.shapes(cell.layer("npc")).insert(npc.merged())


def draw_top(layout, plan):
    top = Drawing(layout, "rq_sae_timer")
    top.npc, top.pimplant, top.ntaps = db.Region(), db.Region(), db.Region()
    draw_trim_array(top, plan)
    draw_copies(top, plan)
    draw_core(top, plan)
    draw_threshold(top, plan)
    draw_bottom_taps(top, plan)
    draw_nand(top, plan)
    draw_driver(top, plan)
    plan.inverter_pins = [draw_inverter(top, plan, x) for x in plan.inverters]
    draw_routes(top, plan)
    draw_supplies(top, plan)
    finish(top, plan)
    return top


def main():
    rules.run("rq_sae_timer", __doc__, check_sizes, lambda layout: draw_top(layout, Plan()))


if __name__ == "__main__":
    main()
