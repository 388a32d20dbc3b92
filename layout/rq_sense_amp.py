#!/usr/bin/env python3
"""Draw the rq_sense_amp analog cell of Raven-Quad on sky130A and write it as GDS."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rq_subblock  # noqa: E402
import rules  # noqa: E402
from rules import (  # noqa: E402
    CONTACT, CONTACT_PITCH, DIFF_ENCLOSURE, GATE_GAP, GRID, HALF, IMPLANT_ENCLOSURE, LI_ENCLOSURE, LI_SPACE,
    MET1_PAD, MET1_SPACE, MET2_LINE, MET2_SPACE, MIN_LENGTH, MIN_WIDTH, NWELL_ENCLOSURE, NWELL_TO_NDIFF,
    POLY_OVERHANG, POLY_SPACE, TAP_HALF, Drawing, on_grid, require, snap)

# device sizes (width, length), checked against cells/rq_sense_amp.spice by lvs
ISOLATION = (0.84, 0.15)
LATCH_N = (2.0, 0.6)
LATCH_P = (1.0, 0.5)
TAIL = (2.0, 0.15)
PRECHARGE = (1.26, 0.15)
EQUALISER = (0.42, 0.15)
LOAD = (3.0, 5.0)
INVERTER_P = (0.42, 0.18)
INVERTER_N = (0.42, 0.15)

# fingers of each device; the matched pairs put one finger in each half
FINGERS = {"ISOLATION": 2, "LATCH_N": 2, "LATCH_P": 2, "TAIL": 2, "PRECHARGE": 3, "LOAD": 2}

# the latch nmos dummies sit on the tail, so they are drawn at minimum length to keep its charge down
TAIL_DUMMY = 0.15

# rules not in rules.py, in um
DIFF_SPACE = 0.27
POLY_TO_DIFF = 0.075
POLY_CONTACT_TO_DIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235  # the psdm around p diffusion keeps poly licons 0.11 away
POLY_PAD = HALF + 0.05          # poly around a poly licon, across the gate
NPC_ENCLOSURE = 0.1
IMPLANT_SPACE = 0.38
TAP_WIDTH = 0.38
LINE = 0.13                     # half of a met1 line that carries mcons and vias
RAIL = 0.145
TRACK = 0.07                    # half of an inner met2 track
TRACK_PAD = 0.13                # half of a via pad on an inner track, across it
PORT = 0.4

CONTACT_TO_GATE = GATE_GAP + HALF
END = HALF + DIFF_ENCLOSURE
GATE_CONTACT = POLY_CONTACT_TO_DIFF + HALF
P_GATE_CONTACT = POLY_CONTACT_TO_PDIFF + HALF
MCON_END = HALF + 0.06


def check_sizes():
    named = {"ISOLATION": ISOLATION, "LATCH_N": LATCH_N, "LATCH_P": LATCH_P, "TAIL": TAIL,
             "PRECHARGE": PRECHARGE, "EQUALISER": EQUALISER, "LOAD": LOAD,
             "INVERTER_P": INVERTER_P, "INVERTER_N": INVERTER_N}
    for name, (width, length) in named.items():
        fingers = FINGERS.get(name, 1)
        finger = width / fingers
        require(finger >= MIN_WIDTH - 1e-9,
                f"{name} width {width} in {fingers} fingers is under {MIN_WIDTH} um a finger")
        require(length >= MIN_LENGTH - 1e-9, f"{name} length {length} is under {MIN_LENGTH} um")
        require(on_grid(width) and on_grid(length) and on_grid(finger),
                f"{name} size {width}/{length} in {fingers} fingers is off the {GRID} um grid")
    require(abs(PRECHARGE[0] / FINGERS["PRECHARGE"] - EQUALISER[0]) < 1e-9,
            "the equaliser shares the precharge row, so its width must equal a precharge finger")
    require(EQUALISER[1] == PRECHARGE[1], "the equaliser and precharge share one gate line, so their lengths must match")
    require(INVERTER_P[0] == ISOLATION[0] / FINGERS["ISOLATION"],
            "the inverter pmos sits in an isolation row, so its width must equal an isolation finger")


class Plan:
    """Coordinates of the left half; the right half is its mirror image about the centre line."""

    def __init__(self):
        subblock = rq_subblock.Plan()
        self.width = snap(subblock.width)
        self.centre = snap(self.width / 2)
        self.sense_track = subblock.sense_track
        edge = DIFF_SPACE / 2

        # matched pairs, drains on the centre gap, dummies outside
        self.drain = snap(self.centre - edge - END)
        self.iso = self.island(ISOLATION[1])
        self.pmos = self.island(LATCH_P[1])
        self.nmos = self.island(LATCH_N[1], TAIL_DUMMY)
        require(self.nmos["edge"] >= edge, "the latch nmos pair is too wide for the pitch")
        require(self.pmos["edge"] >= edge, "the latch pmos pair is too wide for the pitch")
        require(self.iso["edge"] >= edge, "the isolation pair is too wide for the pitch")

        # the straight isolation row's dummy contact sits beside the sae contact, off its column
        self.iso_dummy_contact = snap(self.iso["dummy"][0] - 0.09)
        require(self.iso["dummy"][1] + POLY_SPACE <= middle(*self.iso["gate"]) - HALF - LI_ENCLOSURE,
                "the isolation dummy is too close to the sae contact")

        # precharge row, equaliser on the centre line
        length = PRECHARGE[1]
        self.pre_gates, self.pre_contacts = [], []
        x = self.centre - length / 2
        for _ in range(FINGERS["PRECHARGE"]):
            self.pre_contacts.append(snap(x - CONTACT_TO_GATE))
            x = self.pre_contacts[-1] - CONTACT_TO_GATE
            self.pre_gates.append((snap(x - length), snap(x)))
            x -= length
        self.pre_contacts.append(snap(x - CONTACT_TO_GATE))
        self.pre_edge = snap(self.pre_contacts[-1] - END)
        self.ntap = (snap(self.pre_edge - DIFF_SPACE - TAP_WIDTH), snap(self.pre_edge - DIFF_SPACE))
        require(self.ntap[0] - IMPLANT_ENCLOSURE >= IMPLANT_SPACE / 2, "the precharge row leaves no room for the well tap")

        # output inverters outside the isolation and tail rows, drains on the output track
        self.output_track = snap(self.pmos["outer"] - 2 * CONTACT_TO_GATE - INVERTER_P[1])
        self.inv_p_gate = (snap(self.output_track + CONTACT_TO_GATE), snap(self.output_track + CONTACT_TO_GATE + INVERTER_P[1]))
        self.inv_n_gate = (snap(self.output_track + CONTACT_TO_GATE), snap(self.output_track + CONTACT_TO_GATE + INVERTER_N[1]))
        self.inv_n_source = snap(self.inv_n_gate[1] + CONTACT_TO_GATE)
        require(self.output_track - END >= edge, "the output inverters are too wide for the pitch")
        require(self.pmos["outer"] + END + DIFF_SPACE <= self.iso["edge"], "the inverter pmos collides with the isolation pair")

        # tail, one finger a half, its drain on the latch source column
        self.tail_drain = self.nmos["source"]
        self.tail_gate = (snap(self.tail_drain + CONTACT_TO_GATE), snap(self.tail_drain + CONTACT_TO_GATE + TAIL[1]))
        self.tail_source = snap(self.tail_gate[1] + CONTACT_TO_GATE)
        require(self.inv_n_source + END + DIFF_SPACE <= self.tail_drain - END, "the inverter nmos collides with the tail")
        require(self.tail_source + END + DIFF_SPACE / 2 <= self.centre, "the tail is too wide for the pitch")

        # load, two fingers a side with the gate contacts towards the centre
        finger = LOAD[0] / FINGERS["LOAD"]
        self.load_diff = (snap(POLY_SPACE / 2 + POLY_OVERHANG), snap(POLY_SPACE / 2 + POLY_OVERHANG + finger))
        self.load_gate_contact = snap(self.load_diff[1] + GATE_CONTACT)
        self.load_poly = (snap(POLY_SPACE / 2), snap(self.load_gate_contact + HALF + LI_ENCLOSURE))
        self.ptap = (snap(self.centre - TAP_WIDTH / 2), snap(self.centre + TAP_WIDTH / 2))
        require(self.load_poly[1] + POLY_SPACE <= self.ptap[0], "the load is too wide for the pitch")

        # met2 tracks; the sense tracks are the sub-block's. The outer latch track carries the crossed node from
        # the inverter nmos gate to the inverter pmos gate, and the inner one the straight node from above the
        # crossing to the straight isolation drain, so the two run side by side only between the pmos rows.
        # The outer track keeps a little more than the minimum space to the sense track.
        self.shared_contact = snap(self.drain - HALF - LI_SPACE - HALF - 0.01)
        require(self.pmos["gate"][0] <= self.shared_contact - HALF - LI_ENCLOSURE, "the latch pmos is too short for its gate contact")
        self.la_track = self.shared_contact
        self.lb_track = snap(self.sense_track + MET2_LINE + MET2_SPACE + TRACK_PAD + 0.07)
        require(self.la_track - self.lb_track >= 2 * TRACK_PAD + MET2_SPACE, "the latch tracks collide")
        require(self.la_track + TRACK_PAD + MET2_SPACE <= self.centre - TRACK, "the latch tracks collide with the sae track")
        require(self.output_track + TRACK_PAD + MET2_SPACE <= self.sense_track - MET2_LINE, "the output track collides with the sense track")

        self.rows()

    def island(self, length, dummy_length=None):
        """Dummy and device finger left of the drain column."""
        dummy_length = dummy_length or length
        gate = (snap(self.drain - CONTACT_TO_GATE - length), snap(self.drain - CONTACT_TO_GATE))
        source = snap(gate[0] - CONTACT_TO_GATE)
        dummy = (snap(source - CONTACT_TO_GATE - dummy_length), snap(source - CONTACT_TO_GATE))
        outer = snap(dummy[0] - CONTACT_TO_GATE)
        return {"gate": gate, "source": source, "dummy": dummy, "outer": outer, "edge": snap(outer - END),
                "length": length}

    def rows(self):
        load_length = LOAD[1]
        iso_width = ISOLATION[0] / FINGERS["ISOLATION"]
        n_width = LATCH_N[0] / FINGERS["LATCH_N"]
        p_width = LATCH_P[0] / FINGERS["LATCH_P"]
        tail_width = TAIL[0] / FINGERS["TAIL"]
        pre_width = PRECHARGE[0] / FINGERS["PRECHARGE"]
        reach = POLY_PAD + POLY_SPACE + POLY_OVERHANG

        # load fingers on the bottom edge, vss rail over the top row of contacts
        bottom = DIFF_SPACE / 2
        self.load_rows = [snap(bottom + END)]
        self.load_gates = []
        for _ in range(FINGERS["LOAD"]):
            start = snap(self.load_rows[-1] + CONTACT_TO_GATE)
            self.load_gates.append((start, snap(start + load_length)))
            self.load_rows.append(snap(start + load_length + CONTACT_TO_GATE))
        self.load_top = snap(self.load_rows[-1] + END)
        self.vss = self.load_rows[-1]
        self.ptap_y = snap(self.vss - RAIL - TAP_HALF - 0.025)

        # tail gate line under the tail, fed by the sae drop
        self.tail_contact = snap(self.vss + RAIL + MET1_SPACE + MET1_PAD)
        self.tail = snap(self.tail_contact + POLY_PAD + POLY_TO_DIFF)
        self.tail_top = snap(self.tail + tail_width)
        centre = (self.tail + self.tail_top) / 2
        self.inv_n = (snap(centre - INVERTER_N[0] / 2), snap(centre + INVERTER_N[0] / 2))
        self.inv_n_contact = snap(self.inv_n[1] + GATE_CONTACT)

        # latch nmos, straight row above the crossed one
        self.n2 = snap(max(self.tail_top + POLY_OVERHANG + POLY_SPACE + POLY_OVERHANG,
                           self.inv_n_contact + reach))
        self.n2_top = snap(self.n2 + n_width)
        self.n2_contact = snap(self.n2_top + GATE_CONTACT)
        self.n1 = snap(self.n2_contact + reach)
        self.inv_n_line = middle(self.n2, self.n2_top)
        require(middle(*self.inv_n_gate) + HALF + POLY_CONTACT_TO_DIFF <= self.nmos["edge"],
                "the inverter gate contact touches the crossed nmos row")
        self.n1_top = snap(self.n1 + n_width)
        self.tail_bar = snap((self.n2_top + self.n1) / 2)

        # well edge and the shared gate contact of the straight rows
        self.p1 = snap(self.n1_top + max(GATE_CONTACT + P_GATE_CONTACT, NWELL_TO_NDIFF + NWELL_ENCLOSURE))
        self.cross = snap(self.n1_top + GATE_CONTACT)
        self.well = snap((self.n1_top + NWELL_TO_NDIFF + self.p1 - NWELL_ENCLOSURE) / 2)
        self.la_line = snap(self.cross - LINE - MET1_SPACE / 2)
        self.lb_line = snap(self.cross + LINE + MET1_SPACE / 2)

        # latch pmos, crossed row above the straight one, vdd rail between
        self.p1_top = snap(self.p1 + p_width)
        self.p2 = snap(self.p1_top + POLY_OVERHANG + POLY_SPACE + POLY_PAD + P_GATE_CONTACT)
        self.p2_top = snap(self.p2 + p_width)
        self.p2_contact = snap(self.p2 - P_GATE_CONTACT)
        self.vdd = snap((self.p1_top + self.p2) / 2)

        # isolation rows; the crossed row's dummy contact sits under it
        self.i2 = snap(self.p2_top + POLY_OVERHANG + POLY_SPACE + POLY_PAD + P_GATE_CONTACT)
        self.i2_top = snap(self.i2 + iso_width)
        self.i2_contact = snap(self.i2 - P_GATE_CONTACT)
        self.i1 = snap(self.i2_top + POLY_OVERHANG + POLY_SPACE + POLY_OVERHANG)
        self.i1_top = snap(self.i1 + iso_width)
        self.sense_line = snap(self.i2_top + 0.2)

        # inverter pmos gate contact between the crossed pmos and isolation rows, clear of its source column
        self.inv_p_contact = snap(self.pmos["outer"] - 2 * HALF - LI_ENCLOSURE - LI_SPACE)
        self.inv_p_line = snap(self.i2 - P_GATE_CONTACT - 0.07)
        require(self.inv_p_line - POLY_PAD >= self.p2_top + POLY_TO_DIFF, "the inverter gate contact touches the crossed pmos row")
        require(self.inv_p_line + LINE + MET1_SPACE <= self.i2_top - LINE, "the inverter gate line collides with the sense crossing")
        require(self.inv_p_contact - MET1_PAD >= MET1_SPACE / 2, "the inverter gate contact is too close to the edge")

        # the straight latch track starts above the crossing lines
        self.la_via = snap(self.lb_line + 2 * LINE + MET1_SPACE + 0.02)
        require(self.la_via + LINE + MET1_SPACE <= self.vdd - RAIL, "the straight latch via collides with the vdd rail")
        require(self.sense_line + HALF + LI_SPACE <= self.i1 + iso_width / 2 - HALF - LI_ENCLOSURE,
                "the sense-line crossing does not fit between the isolation rows")

        # sae and spre_b gate lines, then the precharge row
        self.sae = snap(self.i1_top + P_GATE_CONTACT)
        self.spre_b = snap(self.sae + 2 * POLY_PAD + POLY_SPACE)
        self.pre = snap(self.spre_b + P_GATE_CONTACT)
        self.pre_top = snap(self.pre + pre_width)
        self.vdd_bar = snap((self.pre + self.pre_top) / 2 + HALF + LI_ENCLOSURE + LI_SPACE)
        self.height = snap(self.vdd_bar + CONTACT + LI_SPACE / 2)


def middle(low, high):
    return snap((low + high) / 2)


def contact_centres(bottom, width):
    """Licon centres up a contact column of a diffusion."""
    count = max(1, int((width - 2 * DIFF_ENCLOSURE - CONTACT) / CONTACT_PITCH + 1e-9) + 1)
    first = snap(bottom + width / 2 - (count - 1) * CONTACT_PITCH / 2)
    return [snap(first + i * CONTACT_PITCH) for i in range(count)]


class Half:
    """One half of the cell: drawing in left-half coordinates, mirrored for the right half."""

    def __init__(self, cell, plan, right):
        self.cell = cell
        self.plan = plan
        self.right = right

    def x(self, value):
        return snap(self.plan.width - value) if self.right else value

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((self.x(x1), self.x(x2)))
        self.cell.box(layer, left, y1, right, y2)

    def licon(self, x, y):
        self.cell.diff_contact(self.x(x), y)

    def mcon(self, x, y):
        self.cell.mcon(self.x(x), y, pad=False)

    def via(self, x, y):
        track_via(self.cell, self.x(x), y)

    def gate_contact(self, x, y):
        poly_contact(self.cell, self.x(x), y)

    def column(self, x, y1, y2):
        self.box("li", x - HALF, y1, x + HALF, y2)

    def contacts(self, x, bottom, width):
        """Licons up a contact column of a diffusion, with the li over them."""
        centres = contact_centres(bottom, width)
        for y in centres:
            self.licon(x, y)
        self.column(x, centres[0] - HALF - LI_ENCLOSURE, centres[-1] + HALF + LI_ENCLOSURE)


def track_via(cell, x, y):
    cell.square("via", x, y, 0.075)
    cell.box("met1", x - MET1_PAD, y - LINE, x + MET1_PAD, y + LINE)
    cell.box("met2", x - TRACK_PAD, y - MET1_PAD, x + TRACK_PAD, y + MET1_PAD)


def poly_contact(cell, x, y):
    cell.square("licon", x, y, HALF)
    cell.box("poly", x - HALF - LI_ENCLOSURE, y - POLY_PAD, x + HALF + LI_ENCLOSURE, y + POLY_PAD)
    cell.square("npc", x, y, HALF + NPC_ENCLOSURE)


def finger_row(half, bottom, width, contacts, gates):
    """A diffusion with its contact columns; gates are (x1, x2, y1, y2) poly boxes."""
    half.box("diff", contacts[0] - END, bottom, contacts[-1] + END, bottom + width)
    for x in contacts:
        half.contacts(x, bottom, width)
    for x1, x2, y1, y2 in gates:
        half.box("poly", x1, y1, x2, y2)


def draw_load(half, plan):
    diff = plan.load_diff
    half.box("diff", diff[0], plan.load_rows[0] - END, diff[1], plan.load_top)
    count = int((diff[1] - diff[0] - 2 * END) / CONTACT_PITCH + 1e-9) + 1
    first = snap((diff[0] + diff[1]) / 2 - (count - 1) * CONTACT_PITCH / 2)
    columns = [snap(first + i * CONTACT_PITCH) for i in range(count)]
    ladder = (snap(columns[0] - HALF - LI_ENCLOSURE), snap(columns[0] + HALF))
    for y in plan.load_rows:
        for x in columns:
            half.licon(x, y)
        half.box("li", ladder[0], y - HALF, columns[-1] + HALF + LI_ENCLOSURE, y + HALF)
    half.box("li", ladder[0], plan.load_rows[0] - HALF, ladder[1], plan.load_rows[-1] + HALF)
    for x in columns[::2]:
        half.mcon(x, plan.vss)

    # gates on the sense line
    for y1, y2 in plan.load_gates:
        half.box("poly", plan.load_poly[0], y1, plan.load_poly[1], y2)
        y = middle(y1, y2)
        half.gate_contact(plan.load_gate_contact, y)
        half.cell.li_pad(half.x(plan.load_gate_contact), y)
        half.mcon(plan.load_gate_contact, y)
        half.box("met1", plan.sense_track - MET1_PAD, y - LINE, plan.load_gate_contact + MET1_PAD, y + LINE)
        half.via(plan.sense_track, y)


def draw_tail(half, plan):
    width = TAIL[0] / FINGERS["TAIL"]
    gate = plan.tail_gate
    finger_row(half, plan.tail, width, [plan.tail_drain, plan.tail_source],
               [(gate[0], gate[1], plan.tail_contact - POLY_PAD, plan.tail_top + POLY_OVERHANG)])
    half.column(plan.tail_source, plan.vss - HALF, contact_centres(plan.tail, width)[-1])
    half.mcon(plan.tail_source, plan.vss)

    # output inverter nmos
    gate = plan.inv_n_gate
    bottom, top = plan.inv_n
    finger_row(half, bottom, top - bottom, [plan.output_track, plan.inv_n_source],
               [(gate[0], gate[1], bottom - POLY_OVERHANG, plan.inv_n_line + POLY_PAD)])
    row = middle(bottom, top)
    half.column(plan.inv_n_source, plan.vss, row)
    half.mcon(plan.output_track, row)
    half.via(plan.output_track, row)

    # gate up beside the crossed row, on its drain line
    x = middle(*gate)
    half.gate_contact(x, plan.inv_n_line)
    half.cell.li_pad(half.x(x), plan.inv_n_line)
    half.mcon(x, plan.inv_n_line)


def draw_latch_n(half, plan):
    nmos = plan.nmos
    width = LATCH_N[0] / FINGERS["LATCH_N"]
    columns = [nmos["outer"], nmos["source"], plan.drain]
    gate = nmos["gate"]
    finger_row(half, plan.n2, width, columns,
               [(gate[0], gate[1], plan.n2 - POLY_OVERHANG, plan.n2_contact + POLY_PAD)])
    finger_row(half, plan.n1, width, columns,
               [(gate[0], gate[1], plan.n1 - POLY_OVERHANG, plan.cross)])
    dummy = nmos["dummy"]
    half.box("poly", dummy[0], plan.n2 - POLY_OVERHANG, dummy[1], plan.n1_top + POLY_OVERHANG)
    low, high = contact_centres(plan.n2, width), contact_centres(plan.n1, width)

    # tail: dummies tied to their own diffusion, both halves joined on met1
    half.column(nmos["outer"], low[0], high[-1])
    half.column(nmos["source"], contact_centres(plan.tail, TAIL[0] / FINGERS["TAIL"])[0], high[-1])
    half.box("li", nmos["outer"] - HALF, plan.tail_bar - HALF, nmos["source"] + HALF, plan.tail_bar + HALF)
    half.gate_contact(middle(*dummy), plan.tail_bar)
    half.mcon(nmos["source"], plan.tail_bar)

    # crossed row gate to the straight row drain
    x = snap(gate[1] - HALF - LI_ENCLOSURE)
    half.gate_contact(x, plan.n2_contact)
    half.box("li", x - HALF - LI_ENCLOSURE, plan.n2_contact - HALF, plan.drain + HALF, plan.n2_contact + HALF)

    # crossed row drain out to its track
    row = middle(plan.n2, plan.n2_top)
    half.mcon(plan.drain, row)
    half.box("met1", middle(*plan.inv_n_gate) - MET1_PAD, row - LINE, plan.drain + MET1_PAD, row + LINE)
    half.via(plan.lb_track, row)


def draw_latch_p(half, plan):
    pmos = plan.pmos
    width = LATCH_P[0] / FINGERS["LATCH_P"]
    columns = [pmos["outer"], pmos["source"], plan.drain]
    gate = pmos["gate"]
    finger_row(half, plan.p1, width, columns,
               [(gate[0], gate[1], plan.cross - POLY_PAD, plan.p1_top + POLY_OVERHANG)])
    finger_row(half, plan.p2, width, columns,
               [(gate[0], gate[1], plan.p2_contact - POLY_PAD, plan.p2_top + POLY_OVERHANG)])
    dummy = pmos["dummy"]
    half.box("poly", dummy[0], plan.p1 - POLY_OVERHANG, dummy[1], plan.p2_top + POLY_OVERHANG)
    low, high = contact_centres(plan.p1, width), contact_centres(plan.p2, width)

    # vdd, dummies included
    half.column(pmos["outer"], low[0], high[-1])
    half.column(pmos["source"], low[0], high[-1])
    half.box("li", pmos["outer"] - HALF, plan.vdd - HALF, pmos["source"] + HALF, plan.vdd + HALF)
    half.gate_contact(middle(*dummy), plan.vdd)
    half.mcon(pmos["outer"], plan.vdd)
    half.mcon(pmos["source"], plan.vdd)

    # crossed row gate to the straight row drain, which runs down to the nmos drain
    x = snap(gate[1] - HALF - LI_ENCLOSURE)
    half.gate_contact(x, plan.p2_contact)
    half.box("li", x - HALF - LI_ENCLOSURE, plan.p2_contact - HALF, plan.drain + HALF, plan.p2_contact + HALF)
    half.column(plan.drain, plan.n2_contact - HALF, plan.p2_contact + HALF)

    # shared gate of the straight rows
    half.gate_contact(plan.shared_contact, plan.cross)

    # straight row drain up to its track, which starts above the crossing
    half.mcon(plan.drain, plan.la_via)
    half.box("met1", plan.la_track - MET1_PAD, plan.la_via - LINE, plan.drain + MCON_END, plan.la_via + LINE)
    half.via(plan.la_track, plan.la_via)

    # crossed row drain, up to the crossed isolation drain and out to its track
    row = middle(plan.p2, plan.p2_top)
    half.column(plan.drain, row - HALF - LI_ENCLOSURE, middle(plan.i2, plan.i2_top) + HALF + LI_ENCLOSURE)
    half.mcon(plan.drain, row)
    half.box("met1", plan.lb_track - MET1_PAD, row - LINE, plan.drain + MET1_PAD, row + LINE)
    half.via(plan.lb_track, row)


def draw_isolation(half, plan):
    iso = plan.iso
    width = ISOLATION[0] / FINGERS["ISOLATION"]
    columns = [iso["outer"], iso["source"], plan.drain]
    gate, dummy = iso["gate"], iso["dummy"]
    finger_row(half, plan.i2, width, columns,
               [(dummy[0], dummy[1], plan.i2_contact - POLY_PAD, plan.i2_top + POLY_OVERHANG)])
    finger_row(half, plan.i1, width, columns,
               [(dummy[0], dummy[1], plan.i1 - POLY_OVERHANG, plan.sae + POLY_PAD)])
    half.box("poly", gate[0], plan.i2 - POLY_OVERHANG, gate[1], plan.sae + POLY_PAD)
    low, high = middle(plan.i2, plan.i2_top), middle(plan.i1, plan.i1_top)

    # sense-line sides, dummies tied to them
    for y in (low, high):
        half.box("li", iso["outer"] - HALF, y - HALF - LI_ENCLOSURE, iso["source"] + HALF, y + HALF + LI_ENCLOSURE)
    x = middle(*dummy)
    half.gate_contact(x, plan.i2_contact)
    half.column(x, plan.i2_contact - HALF - LI_ENCLOSURE, low)
    offset = plan.iso_dummy_contact
    half.gate_contact(offset, plan.sae)
    half.box("li", iso["outer"] - HALF, high, offset + HALF + LI_ENCLOSURE, middle(plan.pre, plan.pre_top) + HALF + LI_ENCLOSURE)

    # sae
    x = middle(*gate)
    half.gate_contact(x, plan.sae)
    half.cell.li_pad(half.x(x), plan.sae)
    half.mcon(x, plan.sae)

    # straight row drain out to the track
    half.mcon(plan.drain, high)
    half.box("met1", plan.la_track - MET1_PAD, high - LINE, plan.drain + MET1_PAD, high + LINE)
    half.via(plan.la_track, high)

    # output inverter pmos in the crossed row, its gate contact below the row on the outer track
    gate = plan.inv_p_gate
    contact = plan.inv_p_contact
    finger_row(half, plan.i2, width, [plan.output_track, plan.pmos["outer"]],
               [(gate[0], gate[1], plan.inv_p_line - POLY_PAD, plan.i2_top + POLY_OVERHANG)])
    half.box("poly", contact - HALF - LI_ENCLOSURE, plan.inv_p_line - POLY_PAD, gate[1], plan.inv_p_line + POLY_PAD)
    half.gate_contact(contact, plan.inv_p_line)
    half.cell.li_pad(half.x(contact), plan.inv_p_line)
    half.mcon(contact, plan.inv_p_line)
    half.box("met1", contact - MET1_PAD, plan.inv_p_line - LINE, plan.lb_track + MET1_PAD, plan.inv_p_line + LINE)
    half.via(plan.lb_track, plan.inv_p_line)
    half.mcon(plan.output_track, low)
    half.via(plan.output_track, low)

    # vdd from the precharge row down to the latch pmos
    spine = plan.pre_contacts[-1]
    half.box("li", spine - HALF, low, spine + HALF, middle(plan.pre, plan.pre_top))
    half.box("li", plan.pmos["outer"] - HALF, middle(plan.p2, plan.p2_top), spine + HALF, low + HALF + LI_ENCLOSURE)


def draw_precharge(half, plan):
    width = PRECHARGE[0] / FINGERS["PRECHARGE"]
    for x in plan.pre_contacts:
        half.contacts(x, plan.pre, width)
    for x1, x2 in plan.pre_gates:
        half.box("poly", x1, plan.spre_b - POLY_PAD, x2, plan.pre_top + POLY_OVERHANG)
    row = middle(plan.pre, plan.pre_top)

    # sense line on met1, vdd on li over the row
    sense = plan.pre_contacts[0::2]
    supply = plan.pre_contacts[1::2]
    for x in sense:
        half.mcon(x, row)
    half.box("met1", plan.sense_track - MET1_PAD, row - LINE, max(sense) + MCON_END, row + LINE)
    half.via(plan.sense_track, row)
    for x in supply:
        half.column(x, row, plan.vdd_bar + CONTACT)
    half.box("li", min(supply) - HALF, plan.vdd_bar, max(supply) + HALF, plan.vdd_bar + CONTACT)

    # well tap beside the row
    tap = middle(*plan.ntap)
    half.box("tap", plan.ntap[0], plan.pre, plan.ntap[1], plan.pre_top)
    half.licon(tap, row)
    half.box("li", tap - HALF - LI_ENCLOSURE, row - HALF, min(supply) + HALF, row + HALF)
    half.box("nsdm", plan.ntap[0] - IMPLANT_ENCLOSURE, plan.pre - IMPLANT_ENCLOSURE,
             plan.ntap[1] + IMPLANT_ENCLOSURE, plan.pre_top + IMPLANT_ENCLOSURE)


def draw_half(cell, plan, right):
    half = Half(cell, plan, right)
    draw_load(half, plan)
    draw_tail(half, plan)
    draw_latch_n(half, plan)
    draw_latch_p(half, plan)
    draw_isolation(half, plan)
    draw_precharge(half, plan)

    # met2 tracks
    half.box("met2", plan.la_track - TRACK, plan.la_via, plan.la_track + TRACK, middle(plan.i1, plan.i1_top))
    half.box("met2", plan.lb_track - TRACK, plan.inv_n_line, plan.lb_track + TRACK, plan.inv_p_line)
    half.box("met2", plan.output_track - TRACK, 0, plan.output_track + TRACK, middle(plan.i2, plan.i2_top))
    half.box("met2", plan.sense_track - MET2_LINE, middle(*plan.load_gates[0]), plan.sense_track + MET2_LINE,
             plan.height)


def draw_crossing(cell, plan):
    """Latch crossing: each node goes over to the other half on one met1 line of the same length."""
    width = plan.width
    gate = plan.shared_contact
    reach = HALF + LI_ENCLOSURE
    for x, y in ((gate, plan.lb_line), (width - gate, plan.la_line)):
        cell.box("li", x - HALF, min(plan.cross - reach, y - HALF), x + HALF, max(plan.cross + reach, y + HALF))
    cell.box("met1", plan.lb_track - MET1_PAD, plan.lb_line - LINE, width - plan.drain + MCON_END, plan.lb_line + LINE)
    cell.box("met1", plan.drain - MCON_END, plan.la_line - LINE, width - plan.lb_track + MET1_PAD, plan.la_line + LINE)
    for x, y in ((gate, plan.lb_line), (width - plan.drain, plan.lb_line), (plan.drain, plan.la_line),
                 (width - gate, plan.la_line)):
        cell.mcon(x, y, pad=False)
    track_via(cell, plan.lb_track, plan.lb_line)
    track_via(cell, width - plan.lb_track, plan.la_line)

    # la_line passes over the top of the right tail column, which couples la to the tail more than lb. The
    # left column is raised under lb_line to even the two out; its height is set from the extracted netlist.
    source = plan.nmos["source"]
    top = contact_centres(plan.n1, LATCH_N[0] / FINGERS["LATCH_N"])[-1] + HALF + LI_ENCLOSURE
    overlap = top - (plan.la_line - LINE)
    cell.box("li", source - HALF, top - 0.01, source + HALF, snap(plan.lb_line - LINE + overlap + 0.06))


def draw_sense_crossing(cell, plan):
    """In the crossed isolation row each sense line reaches the far half on a met1 line of one length."""
    width = plan.width
    iso = plan.iso
    low = middle(plan.i2, plan.i2_top)
    sblb_track = width - plan.sense_track
    for x in (iso["outer"], iso["source"]):
        cell.mcon(x, low, pad=False)
    cell.box("met1", iso["outer"] - MET1_PAD, low - LINE, sblb_track + MET1_PAD, low + LINE)
    track_via(cell, sblb_track, low)

    far = width - iso["outer"]
    cell.box("li", far - HALF, low, far + HALF, plan.sense_line + HALF)
    cell.mcon(far, plan.sense_line, pad=False)
    cell.box("met1", plan.sense_track - MET1_PAD, plan.sense_line - LINE, far + MET1_PAD, plan.sense_line + LINE)
    track_via(cell, plan.sense_track, plan.sense_line)


def draw_centre(cell, plan):
    width, centre = plan.width, plan.centre

    # tail gate line and the sae drop
    gate = plan.tail_gate
    cell.box("poly", gate[0], plan.tail_contact - POLY_PAD, width - gate[0], plan.tail_contact + POLY_PAD)
    poly_contact(cell, centre, plan.tail_contact)
    cell.li_pad(centre, plan.tail_contact)
    cell.mcon(centre, plan.tail_contact, pad=False)
    track_via(cell, centre, plan.tail_contact)
    track_via(cell, centre, plan.sae)
    cell.box("met2", centre - TRACK, plan.tail_contact, centre + TRACK, plan.sae)
    source = plan.nmos["source"]
    cell.box("met1", source - MET1_PAD, plan.tail_bar - LINE, width - source + MET1_PAD, plan.tail_bar + LINE)

    # substrate tap between the loads
    cell.box("tap", plan.ptap[0], plan.ptap_y - TAP_HALF, plan.ptap[1], plan.ptap_y + TAP_HALF)
    cell.diff_contact(centre, plan.ptap_y)
    cell.box("li", centre - HALF, plan.ptap_y - HALF - LI_ENCLOSURE, centre + HALF, plan.vss + HALF)
    cell.mcon(centre, plan.vss, pad=False)

    # equaliser gate and the spre_b line
    length = EQUALISER[1]
    cell.box("poly", centre - length / 2, plan.spre_b - POLY_PAD, centre + length / 2, plan.pre_top + POLY_OVERHANG)
    cell.box("diff", plan.pre_edge, plan.pre, width - plan.pre_edge, plan.pre_top)
    first = plan.pre_gates[-1][0]
    cell.box("poly", first, plan.spre_b - POLY_PAD, width - first, plan.spre_b + POLY_PAD)
    cell.diff_contact(centre, plan.spre_b)
    cell.li_pad(centre, plan.spre_b)
    cell.mcon(centre, plan.spre_b, pad=False)

    # npc over the gate contacts between the isolation and precharge rows, merged
    offset = plan.iso_dummy_contact
    cell.box("npc", offset - HALF - NPC_ENCLOSURE, plan.sae - HALF - NPC_ENCLOSURE,
             width - offset + HALF + NPC_ENCLOSURE, plan.spre_b + HALF + NPC_ENCLOSURE)

    # rails
    for y in (plan.vss, plan.vdd, plan.sae, plan.spre_b):
        cell.box("met1", 0, y - RAIL, width, y + RAIL)

    # wells and implants
    island = TAP_HALF + IMPLANT_ENCLOSURE
    cell.box("nwell", 0, plan.well, width, plan.height)
    cell.box("nsdm", 0, 0, width, plan.ptap_y - island)
    cell.box("nsdm", 0, plan.ptap_y + island, width, plan.well)
    cell.box("nsdm", 0, plan.ptap_y - island, plan.ptap[0] - IMPLANT_ENCLOSURE, plan.ptap_y + island)
    cell.box("nsdm", plan.ptap[1] + IMPLANT_ENCLOSURE, plan.ptap_y - island, width, plan.ptap_y + island)
    cell.box("psdm", plan.ptap[0] - IMPLANT_ENCLOSURE, plan.ptap_y - island, plan.ptap[1] + IMPLANT_ENCLOSURE,
             plan.ptap_y + island)
    cell.box("psdm", 0, plan.well, width, plan.pre - IMPLANT_ENCLOSURE)
    cell.box("psdm", plan.pre_edge - IMPLANT_ENCLOSURE, plan.pre - IMPLANT_ENCLOSURE,
             width - plan.pre_edge + IMPLANT_ENCLOSURE, plan.pre_top + IMPLANT_ENCLOSURE)


def draw_labels(cell, plan):
    width, height = plan.width, plan.height
    for name, x in (("sbl", plan.sense_track), ("sblb", width - plan.sense_track)):
        cell.label("met2", name, x - MET2_LINE, height - PORT, x + MET2_LINE, height)
    for name, x in (("set", plan.output_track), ("rst", width - plan.output_track)):
        cell.label("met2", name, x - TRACK, 0, x + TRACK, PORT)
    for name, y in (("vss", plan.vss), ("vdd", plan.vdd), ("sae", plan.sae), ("spre_b", plan.spre_b)):
        cell.label("met1", name, 0.1, y - RAIL, 0.4, y + RAIL)


def draw(layout, plan):
    cell = Drawing(layout, "rq_sense_amp")
    for right in (False, True):
        draw_half(cell, plan, right)
    draw_crossing(cell, plan)
    draw_sense_crossing(cell, plan)
    draw_centre(cell, plan)
    draw_labels(cell, plan)
    return cell


def main():
    rules.run("rq_sense_amp", __doc__, check_sizes, lambda layout: draw(layout, Plan()))


if __name__ == "__main__":
    main()
