#!/usr/bin/env python3
"""Draw the rq_subblock hard macro of Raven-Quad on sky130A and write it as GDS."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "layout"))
import gen_subblock as sizes  # noqa: E402
import rules  # noqa: E402
from rules import (  # noqa: E402
    DIFF_ENCLOSURE, DIFF_OVERHANG, GATE_GAP, GRID, HALF, IMPLANT_ENCLOSURE, LI_ENCLOSURE, LI_PAD,
    MET1_PAD, MET2_LINE, MIN_LENGTH, MIN_WIDTH, NWELL_ENCLOSURE, NWELL_TO_NDIFF, POLY_OVERHANG,
    POLY_SPACE, TAP_HALF, Drawing, require, snap,
)

# drawn bitcell, checked against cells/rq_bitcell.spice by lvs
PULL_DOWN = (0.84, 0.15)
ACCESS = (0.42, 1.3)
PULL_UP = (0.42, 1.0)

# column plan
EDGE = 0.35
GAP_TO_REPLICA = 0.8
MARGIN = 2.7
BOTTOM_PORT = 0.4


def check_sizes():
    for name in ("ROWS", "BITS", "REPLICA_ON"):
        require(isinstance(getattr(sizes, name, None), int), f"{name} must be an integer")
    require(sizes.ROWS > 0 and sizes.BITS > 0, "ROWS and BITS must be positive")
    require(sizes.ROWS % 2 == 0, "ROWS must be even, because rows are mirrored in pairs")
    require(0 <= sizes.REPLICA_ON <= sizes.ROWS, "REPLICA_ON must lie between 0 and ROWS")
    named = {"PRECHARGE": sizes.PRECHARGE, "EQUALISER": sizes.EQUALISER,
             "REPLICA_PRECHARGE": sizes.REPLICA_PRECHARGE, "READ_MUX": sizes.READ_MUX,
             "WRITE_MUX": sizes.WRITE_MUX, "PULL_DOWN": PULL_DOWN, "ACCESS": ACCESS,
             "PULL_UP": PULL_UP}
    for name, (width, length) in named.items():
        require(width >= MIN_WIDTH, f"{name} width {width} is under {MIN_WIDTH} um")
        require(length >= MIN_LENGTH, f"{name} length {length} is under {MIN_LENGTH} um")
        require(abs(snap(width) - width) < 1e-9 and abs(snap(length) - length) < 1e-9,
                f"{name} size {width}/{length} is off the {GRID} um grid")
    require(sizes.EQUALISER[1] == sizes.PRECHARGE[1] == sizes.REPLICA_PRECHARGE[1],
            "precharge, replica precharge and equaliser share one gate line, so their lengths must match")
    require(PULL_DOWN[0] >= ACCESS[0], "the drawn cell needs the pull-down at least as wide as the access device")
    require(max(sizes.PRECHARGE[0], sizes.READ_MUX[0], sizes.REPLICA_PRECHARGE[0], sizes.WRITE_MUX[0]) <= 2.5,
            "a mux leg device is wider than the column can hold")


class Plan:
    """Every coordinate that two cells share."""

    def __init__(self):
        pd_width, pd_length = PULL_DOWN
        ax_width, ax_length = ACCESS
        pu_width, pu_length = PULL_UP

        # bitcell rows, supply edge at y = 0 and bitline edge at y = height
        self.pd = (GATE_GAP + HALF, GATE_GAP + HALF + pd_length)
        self.q_contact = self.pd[1] + GATE_GAP + HALF
        self.wide_top = self.pd[1] + DIFF_OVERHANG
        ax_bottom = max(self.wide_top + 0.1, self.q_contact + HALF + GATE_GAP)
        self.ax = (ax_bottom, ax_bottom + ax_length)
        self.height = snap(self.ax[1] + GATE_GAP + HALF)
        self.wordline = snap((self.ax[0] + self.ax[1]) / 2)
        self.pu = (self.height - HALF - GATE_GAP - pu_length, self.height - HALF - GATE_GAP)
        self.pu_contact = self.pu[0] - GATE_GAP - HALF
        self.p_bottom = min(self.pu_contact - HALF - DIFF_ENCLOSURE, self.pu[0] - DIFF_OVERHANG)
        require(self.p_bottom >= 0.14, "the pull-up is too long for the drawn cell height")

        # bitcell columns, left half
        self.n_contact = EDGE + ax_width / 2
        self.vss_contact = EDGE + pd_width / 2
        self.ax_right = EDGE + ax_width + POLY_OVERHANG
        self.link = max(EDGE + pd_width + 0.11, self.ax_right + 0.3)
        self.nwell = EDGE + pd_width + NWELL_TO_NDIFF
        self.p_left = self.nwell + NWELL_ENCLOSURE
        self.p_contact = self.p_left + pu_width / 2
        self.pu_right = self.p_left + pu_width + POLY_OVERHANG
        self.middle = snap(self.pu_right + 0.4)
        self.width = 2 * self.middle
        self.offset = 0.1

        # gate contacts of the cross-coupled pair in the middle
        self.qb_gate = snap(self.height - 2 * HALF - 0.17)
        self.q_gate = snap(self.qb_gate - 0.27 - POLY_SPACE - 0.01)
        require(self.q_gate - 0.135 >= self.pu[0], "the pull-up is too short for the gate contacts")
        require(self.q_gate + 0.135 + POLY_SPACE <= self.qb_gate - 0.135, "the gate contacts collide")

        # tap rows below and above the array
        self.tap = -0.65
        self.tap_implant = -0.32
        self.tap_bottom = -0.98

        # mux leg under the tap row
        self.vdd_rail = (-1.29, -1.0)
        self.band_top = -1.1
        self.top_contact = snap(self.vdd_rail[0] - 0.15 - 0.145)
        pre_length = sizes.PRECHARGE[1]
        self.pre = (self.top_contact - HALF - GATE_GAP - pre_length, self.top_contact - HALF - GATE_GAP)
        self.mid_contact = self.pre[0] - GATE_GAP - HALF
        self.eq_bottom = self.mid_contact - HALF - DIFF_ENCLOSURE
        rmux_top = min(self.mid_contact - HALF - GATE_GAP, self.eq_bottom - 0.1)
        self.rmux = (rmux_top - sizes.READ_MUX[1], rmux_top)
        self.low_contact = self.rmux[0] - GATE_GAP - HALF
        self.p_mux_bottom = self.low_contact - HALF - DIFF_ENCLOSURE
        self.band_bottom = self.p_mux_bottom - NWELL_ENCLOSURE
        self.n_mux_top = self.band_bottom - 0.34
        self.write_contact = self.n_mux_top - DIFF_ENCLOSURE - HALF
        wmux_top = self.write_contact - HALF - GATE_GAP
        self.wmux = (wmux_top - sizes.WRITE_MUX[1], wmux_top)
        self.data_contact = self.wmux[0] - GATE_GAP - HALF
        self.n_mux_bottom = self.data_contact - HALF - DIFF_ENCLOSURE
        self.implant_split = snap((self.p_mux_bottom - IMPLANT_ENCLOSURE + self.n_mux_top + IMPLANT_ENCLOSURE) / 2)

        # the mux well blocks the upper taps from the write mux, so a second tap row sits under it
        self.foot = snap(self.n_mux_bottom - 0.28 - TAP_HALF)
        self.implant_bottom = self.foot + TAP_HALF + IMPLANT_ENCLOSURE
        self.bottom = snap(self.foot - TAP_HALF - IMPLANT_ENCLOSURE - 0.2)

        # met2 tracks of one column half
        self.sense_track = 1.1
        self.write_track = 1.6
        widest = max(sizes.PRECHARGE[0], sizes.READ_MUX[0])
        require(EDGE + widest + 0.27 <= self.middle - sizes.EQUALISER[0] / 2,
                "the precharge and read mux are too wide for the column")
        require(EDGE + sizes.WRITE_MUX[0] + 0.27 <= self.middle, "the write mux is too wide for the column")
        require(self.write_track + MET2_LINE + 0.14 <= self.middle - MET2_LINE, "the met2 tracks do not fit")

        self.data_width = sizes.BITS * self.width
        self.replica_x = self.data_width + GAP_TO_REPLICA
        self.right = self.replica_x + self.width
        self.top = sizes.ROWS * self.height


def draw_bitcell(layout, plan, name, replica=False):
    cell = Drawing(layout, name)
    width, height, middle = plan.width, plan.height, plan.middle
    pd_width = PULL_DOWN[0]
    ax_width = ACCESS[0]
    pu_width = PULL_UP[0]

    for mirror in (False, True):
        def x(value):
            return width - value if mirror else value

        def span(x1, x2):
            return (x(x1), x(x2)) if not mirror else (x(x2), x(x1))

        # n diffusion
        left, right = span(EDGE, EDGE + pd_width)
        cell.box("diff", left, -HALF - DIFF_ENCLOSURE, right, plan.wide_top)
        left, right = span(EDGE, EDGE + ax_width)
        cell.box("diff", left, -HALF - DIFF_ENCLOSURE, right, height + HALF + DIFF_ENCLOSURE)
        cell.diff_contact(x(plan.vss_contact), 0)
        cell.diff_contact(x(plan.n_contact), plan.q_contact)
        cell.diff_contact(x(plan.n_contact), height)

        # p diffusion
        left, right = span(plan.p_left, plan.p_left + pu_width)
        cell.box("diff", left, plan.p_bottom, right, height + HALF + DIFF_ENCLOSURE)
        cell.diff_contact(x(plan.p_contact), plan.pu_contact)
        cell.diff_contact(x(plan.p_contact), height)

        # access gate runs to the column edge, where the strap contacts it
        left, right = span(0, plan.ax_right)
        cell.box("poly", left, plan.ax[0], right, plan.ax[1])

        # inverter gate
        left, right = span(EDGE - POLY_OVERHANG, plan.link + 0.15)
        cell.box("poly", left, plan.pd[0], right, plan.pd[1])
        left, right = span(plan.link, plan.link + 0.15)
        cell.box("poly", left, plan.pd[0], right, plan.pu[1])
        left, right = span(plan.link, plan.pu_right)
        cell.box("poly", left, plan.pu[0], right, plan.pu[1])

        # supply and bitline contacts
        cell.box("li", x(plan.vss_contact) - HALF - LI_ENCLOSURE, -LI_PAD,
                 x(plan.vss_contact) + HALF + LI_ENCLOSURE, LI_PAD)
        cell.mcon(x(plan.vss_contact), 0, pad=False)
        cell.li_pad(x(plan.n_contact), height)
        if not (replica and mirror):
            cell.mcon(x(plan.n_contact), height)
            cell.via(x(plan.n_contact), height)
            cell.box("met2", x(plan.n_contact) - MET2_LINE, 0, x(plan.n_contact) + MET2_LINE, height)

    # cross-coupled gate arms and their contacts
    left_gate = middle - plan.offset
    right_gate = middle + plan.offset
    cell.box("poly", plan.pu_right - 0.05, plan.qb_gate - 0.135, left_gate + 0.165, plan.qb_gate + 0.135)
    cell.box("poly", right_gate - 0.165, plan.q_gate - 0.135, width - plan.pu_right + 0.05, plan.q_gate + 0.135)
    cell.poly_contact(left_gate, plan.qb_gate)
    cell.poly_contact(right_gate, plan.q_gate)
    cell.box("npc", left_gate - HALF - 0.1, plan.q_gate - HALF - 0.1, right_gate + HALF + 0.1, plan.qb_gate + HALF + 0.1)

    # q to the right gate
    bar = (plan.q_contact - HALF, plan.q_contact + HALF)
    cell.box("li", plan.n_contact - HALF - LI_ENCLOSURE, bar[0], right_gate + HALF + LI_ENCLOSURE, bar[1])
    cell.box("li", plan.p_contact - HALF - LI_ENCLOSURE, min(bar[0], plan.pu_contact - HALF),
             plan.p_contact + HALF + LI_ENCLOSURE, max(bar[1], plan.pu_contact + HALF))
    cell.box("li", right_gate - HALF - LI_ENCLOSURE, bar[0], right_gate + HALF + LI_ENCLOSURE, plan.q_gate + HALF)

    # qb to the left gate, tied to vdd in the replica
    qb_n, qb_p = width - plan.n_contact, width - plan.p_contact
    cell.box("li", qb_p - HALF - LI_ENCLOSURE, bar[0], qb_n + HALF + LI_ENCLOSURE, bar[1])
    qb_top = height if replica else plan.qb_gate + HALF
    cell.box("li", qb_p - HALF - LI_ENCLOSURE, min(bar[0], plan.pu_contact - HALF),
             qb_p + HALF + LI_ENCLOSURE, qb_top)
    cell.box("li", left_gate - HALF - LI_ENCLOSURE, plan.qb_gate - HALF, qb_p + HALF + LI_ENCLOSURE, plan.qb_gate + HALF)

    # vdd, and in the replica the right bitline contact too
    vdd_right = qb_n + HALF + LI_ENCLOSURE if replica else qb_p + HALF + LI_ENCLOSURE
    cell.box("li", plan.p_contact - HALF - LI_ENCLOSURE, height - HALF, vdd_right, height + HALF)
    cell.mcon(middle, height)
    cell.via(middle, height)
    cell.box("met2", middle - MET2_LINE, 0, middle + MET2_LINE, height)

    # vss rail and wordline
    cell.box("met1", 0, -0.145, width, 0.145)
    cell.box("met1", 0, plan.wordline - 0.145, width, plan.wordline + 0.145)

    # wells and implants
    cell.box("nwell", plan.nwell, 0, width - plan.nwell, height)
    cell.box("psdm", plan.nwell, 0, width - plan.nwell, height)
    cell.box("nsdm", 0, 0, plan.nwell, height)
    cell.box("nsdm", width - plan.nwell, 0, width, height)
    cell.box("nsdm", 0, plan.tap_implant, plan.nwell, 0)
    cell.box("nsdm", width - plan.nwell, plan.tap_implant, width, 0)
    return cell


def draw_strap(layout, plan):
    """Column edge of a row: wordline contact and the vss strap."""
    cell = Drawing(layout, "rq_subblock_strap")
    cell.box("poly", -HALF - LI_ENCLOSURE, plan.ax[0], HALF + LI_ENCLOSURE, plan.ax[1])
    cell.square("licon", 0, plan.wordline, HALF)
    cell.square("npc", 0, plan.wordline, HALF + 0.1)
    cell.li_pad(0, plan.wordline)
    cell.mcon(0, plan.wordline, pad=False)
    cell.box("met1", -0.165, plan.wordline - 0.145, 0.165, plan.wordline + 0.145)
    cell.box("met1", -0.165, -0.145, 0.165, 0.145)
    cell.via(0, 0, pads=False)
    cell.box("met2", -0.13, 0, 0.13, plan.height)
    cell.box("met2", -0.13, -0.16, 0.13, 0)
    return cell


def draw_tap(layout, plan):
    """Tap row under one column: n tap in the column's well, implants of both rows."""
    cell = Drawing(layout, "rq_subblock_tap")
    width, middle = plan.width, plan.middle
    cell.square("tap", middle, plan.tap, TAP_HALF)
    cell.diff_contact(middle, plan.tap)
    cell.stack(middle, plan.tap)
    cell.box("met2", middle - MET2_LINE, plan.tap, middle + MET2_LINE, 0)
    cell.box("nwell", plan.nwell, plan.band_top, width - plan.nwell, 0)

    # implant islands around the taps, so the rows keep their own implant and no corners meet
    island = TAP_HALF + IMPLANT_ENCLOSURE
    cell.box("psdm", plan.nwell, plan.tap_implant, width - plan.nwell, 0)
    cell.box("psdm", plan.nwell, plan.tap_bottom, middle - island, plan.tap_implant)
    cell.box("psdm", middle + island, plan.tap_bottom, width - plan.nwell, plan.tap_implant)
    cell.box("nsdm", middle - island, plan.tap_bottom, middle + island, plan.tap_implant)
    cell.box("nsdm", island, plan.tap_bottom, plan.nwell, plan.tap_implant)
    cell.box("nsdm", width - plan.nwell, plan.tap_bottom, width - island, plan.tap_implant)
    return cell


def draw_tap_edge(layout, plan):
    """Substrate tap on a column edge, tied to the vss strap."""
    cell = Drawing(layout, "rq_subblock_tap_edge")
    cell.square("tap", 0, plan.tap, TAP_HALF)
    cell.diff_contact(0, plan.tap)
    cell.li_pad(0, plan.tap)
    cell.mcon(0, plan.tap)
    cell.via(0, plan.tap, pads=False)
    cell.box("met2", -0.13, plan.tap - MET2_LINE, 0.13, 0)
    cell.square("psdm", 0, plan.tap, TAP_HALF + IMPLANT_ENCLOSURE)
    cell.box("psdm", -TAP_HALF - IMPLANT_ENCLOSURE, plan.tap_bottom, TAP_HALF + IMPLANT_ENCLOSURE, plan.tap_implant)
    return cell


def draw_tap_foot(layout, plan):
    """Substrate tap under the write mux on a column edge, with the vss strap up to the tap row."""
    cell = Drawing(layout, "rq_subblock_tap_foot")
    cell.square("tap", 0, plan.foot, TAP_HALF)
    cell.diff_contact(0, plan.foot)
    cell.li_pad(0, plan.foot)
    cell.mcon(0, plan.foot)
    cell.via(0, plan.foot, pads=False)
    cell.box("met2", -0.13, plan.foot - MET2_LINE, 0.13, plan.tap)
    cell.square("psdm", 0, plan.foot, TAP_HALF + IMPLANT_ENCLOSURE)
    return cell


def mux_bands(cell, plan, width):
    cell.box("nwell", 0, plan.band_bottom, width, plan.band_top)
    cell.box("psdm", 0, plan.implant_split, width, plan.tap_bottom)
    cell.box("nsdm", 0, plan.implant_bottom, width, plan.implant_split)
    cell.box("met1", 0, plan.vdd_rail[0], width, plan.vdd_rail[1])


def precharge_strip(cell, plan, x, width, flip, low_width=None):
    """Precharge over the bitline contact, and the read mux under it when low_width is given."""
    def at(value):
        return x - value if flip else x + value

    def span(a, b):
        return (min(at(a), at(b)), max(at(a), at(b)))

    left, right = span(0, width)
    bottom = plan.pre[0] - DIFF_OVERHANG if low_width else plan.mid_contact - HALF - DIFF_ENCLOSURE
    cell.box("diff", left, bottom, right, plan.top_contact + HALF + DIFF_ENCLOSURE)
    if low_width:
        left, right = span(0, low_width)
        cell.box("diff", left, plan.p_mux_bottom, right, plan.rmux[1] + DIFF_OVERHANG)

    # vdd source, up to the rail
    source = at(width / 2)
    cell.diff_contact(source, plan.top_contact)
    cell.box("li", source - HALF - LI_ENCLOSURE, plan.top_contact - HALF,
             source + HALF + LI_ENCLOSURE, plan.vdd_rail[1] - 0.06)
    cell.mcon(source, (plan.vdd_rail[0] + plan.vdd_rail[1]) / 2, pad=False)

    # bitline
    bitline = at(plan.n_contact - EDGE)
    cell.diff_contact(bitline, plan.mid_contact)
    cell.li_pad(bitline, plan.mid_contact)
    cell.mcon(bitline, plan.mid_contact)
    cell.via(bitline, plan.mid_contact)

    # sense output
    if low_width:
        sense = at(low_width - DIFF_ENCLOSURE - HALF)
        track = at(plan.sense_track - EDGE)
        cell.diff_contact(sense, plan.low_contact)
        cell.box("li", min(sense, track) - HALF - LI_ENCLOSURE, plan.low_contact - LI_PAD,
                 max(sense, track) + HALF + LI_ENCLOSURE, plan.low_contact + LI_PAD)
        cell.mcon(track, plan.low_contact)
        cell.via(track, plan.low_contact)
        cell.box("met2", track - MET2_LINE, plan.bottom, track + MET2_LINE, plan.low_contact)


def write_strip(cell, plan, x, flip):
    width = sizes.WRITE_MUX[0]

    def at(value):
        return x - value if flip else x + value

    left, right = min(at(0), at(width)), max(at(0), at(width))
    cell.box("diff", left, plan.n_mux_bottom, right, plan.n_mux_top)
    count = max(1, int((width - 2 * DIFF_ENCLOSURE + 0.17) // 0.34))
    centres = [left + DIFF_ENCLOSURE + HALF + 0.34 * i for i in range(count)]
    bitline = at(plan.n_contact - EDGE)
    track = at(plan.write_track - EDGE)
    for y, tie in ((plan.write_contact, bitline), (plan.data_contact, track)):
        for centre in centres:
            cell.diff_contact(centre, y)
        low = min(centres[0], tie) - HALF - LI_ENCLOSURE
        high = max(centres[-1], tie) + HALF + LI_ENCLOSURE
        cell.box("li", low, y - HALF, high, y + HALF)
        cell.mcon(tie, y)
        cell.via(tie, y)
    cell.box("met2", track - MET2_LINE, plan.bottom, track + MET2_LINE, plan.data_contact)


def draw_mux(layout, plan):
    """Mux leg of one column: precharge, equaliser, read mux and write mux."""
    cell = Drawing(layout, "rq_subblock_mux")
    width, middle = plan.width, plan.middle
    pre_width, read_width = sizes.PRECHARGE[0], sizes.READ_MUX[0]
    eq_width = sizes.EQUALISER[0]

    for flip, x in ((False, EDGE), (True, width - EDGE)):
        precharge_strip(cell, plan, x, pre_width, flip, read_width)
        write_strip(cell, plan, x, flip)
        bitline = width - plan.n_contact if flip else plan.n_contact
        cell.box("met2", bitline - MET2_LINE, plan.write_contact, bitline + MET2_LINE, 0)

    # equaliser, bl through met1 and blb through li
    cell.box("diff", middle - eq_width / 2, plan.eq_bottom, middle + eq_width / 2,
             plan.top_contact + HALF + DIFF_ENCLOSURE)
    cell.diff_contact(middle, plan.top_contact)
    cell.li_pad(middle, plan.top_contact)
    cell.mcon(middle, plan.top_contact, pad=False)
    cell.box("met1", plan.n_contact - MET1_PAD, plan.top_contact - 0.145, middle + MET1_PAD, plan.top_contact + 0.145)
    cell.box("met1", plan.n_contact - MET1_PAD, plan.mid_contact - MET1_PAD,
             plan.n_contact + MET1_PAD, plan.top_contact)
    cell.via(plan.n_contact, plan.top_contact, pads=False)
    cell.diff_contact(middle, plan.mid_contact)
    cell.box("li", middle - HALF - LI_ENCLOSURE, plan.mid_contact - LI_PAD,
             width - plan.n_contact + HALF + LI_ENCLOSURE, plan.mid_contact + LI_PAD)

    # gate lines run through the column
    for gate in (plan.pre, plan.rmux, plan.wmux):
        cell.box("poly", 0, gate[0], width, gate[1])

    # vdd strap down to the rail
    rail = (plan.vdd_rail[0] + plan.vdd_rail[1]) / 2
    cell.via(middle, rail, pads=False)
    cell.box("met2", middle - MET2_LINE, rail - MET2_LINE, middle + MET2_LINE, 0)
    mux_bands(cell, plan, width)
    return cell


def draw_replica_mux(layout, plan):
    """Replica precharge under the replica bitline."""
    cell = Drawing(layout, "rq_subblock_replica_mux")
    precharge_strip(cell, plan, EDGE, sizes.REPLICA_PRECHARGE[0], False)
    cell.box("met2", plan.n_contact - MET2_LINE, plan.bottom, plan.n_contact + MET2_LINE, 0)
    cell.box("poly", 0, plan.pre[0], plan.width, plan.pre[1])
    rail = (plan.vdd_rail[0] + plan.vdd_rail[1]) / 2
    cell.via(plan.middle, rail, pads=False)
    cell.box("met2", plan.middle - MET2_LINE, rail - MET2_LINE, plan.middle + MET2_LINE, 0)
    mux_bands(cell, plan, plan.width)
    return cell


def draw_top(layout, plan):
    top = Drawing(layout, "rq_subblock")
    bitcell = draw_bitcell(layout, plan, "rq_bitcell")
    replica = draw_bitcell(layout, plan, "rq_replica_cell", replica=True)
    strap = draw_strap(layout, plan)
    tap = draw_tap(layout, plan)
    tap_edge = draw_tap_edge(layout, plan)
    tap_foot = draw_tap_foot(layout, plan)
    mux = draw_mux(layout, plan)
    replica_mux = draw_replica_mux(layout, plan)

    width, height = plan.width, plan.height
    data = [j * width for j in range(sizes.BITS)]
    edges = data + [plan.data_width, plan.replica_x, plan.right]

    # array, rows mirrored in pairs
    for row in range(sizes.ROWS):
        mirror = row % 2 == 1
        y = (row + 1) * height if mirror else row * height
        for x in data:
            top.place(bitcell, x, y, mirror)
        top.place(replica, plan.replica_x, y, mirror)
        for x in edges:
            top.place(strap, x, y, mirror)

    # tap rows at both ends
    for y, mirror in ((0, False), (plan.top, True)):
        for x in data + [plan.replica_x]:
            top.place(tap, x, y, mirror)
        for x in edges:
            top.place(tap_edge, x, y, mirror)

    # mux leg along the bottom
    for x in data:
        top.place(mux, x, 0)
    top.place(replica_mux, plan.replica_x, 0)
    for x in edges:
        top.place(tap_foot, x, 0)

    # gap before the replica column
    gap = (plan.data_width, plan.replica_x)
    top.box("nsdm", gap[0], plan.tap_implant, gap[1], plan.top - plan.tap_implant)
    for low, high in ((plan.tap_bottom, plan.tap_implant), (plan.top - plan.tap_implant, plan.top - plan.tap_bottom)):
        top.box("psdm", gap[0], low, gap[1], high)
    island = TAP_HALF + IMPLANT_ENCLOSURE
    top.box("psdm", gap[0], plan.foot - island, gap[1], plan.foot + island)
    top.box("psdm", -island, plan.implant_split, 0, plan.tap_bottom)
    top.box("psdm", plan.right, plan.implant_split, plan.right + island, plan.tap_bottom)
    top.box("nwell", gap[0], plan.band_bottom, gap[1], plan.band_top)
    top.box("psdm", gap[0], plan.implant_split, gap[1], plan.tap_bottom)
    top.box("nsdm", gap[0], plan.implant_bottom, gap[1], plan.implant_split)
    top.box("met1", gap[0], plan.vdd_rail[0], gap[1], plan.vdd_rail[1])
    top.box("poly", gap[0], plan.pre[0], gap[1], plan.pre[1])
    for row in range(0, sizes.ROWS + 1, 2):
        top.box("met1", gap[0], row * height - 0.145, gap[1], row * height + 0.145)

    # replica wordlines on dwl, the rest of the column held on vss
    dwl_track = plan.right - plan.n_contact
    dwl_y = plan.top + 1.3
    top.box("met2", dwl_track - MET2_LINE, plan.wordline - MET2_LINE, dwl_track + MET2_LINE, dwl_y + MET2_LINE)
    for row in range(sizes.ROWS):
        y = (row + 1) * height - plan.wordline if row % 2 else row * height + plan.wordline
        if row < sizes.REPLICA_ON:
            top.via(dwl_track, y)
        else:
            top.via(plan.replica_x, y, pads=False)
    top.via(dwl_track, dwl_y)
    top.box("met1", -MARGIN, dwl_y - 0.145, dwl_track + MET1_PAD, dwl_y + 0.145)

    # wordline ports on the driver side
    for row in range(sizes.ROWS):
        y = (row + 1) * height - plan.wordline if row % 2 else row * height + plan.wordline
        top.box("met1", -MARGIN, y - 0.145, 0, y + 0.145)
        top.label("met1", f"wl{row}", -MARGIN, y - 0.145, -MARGIN + 0.3, y + 0.145)
    top.label("met1", "dwl", -MARGIN, dwl_y - 0.145, -MARGIN + 0.3, dwl_y + 0.145)

    # mux control lines out to the bottom edge
    controls = (("pre_b", plan.pre, -2.2), ("rmux_b", plan.rmux, -1.5), ("wmux", plan.wmux, -0.8))
    for name, gate, x in controls:
        y = (gate[0] + gate[1]) / 2
        top.box("poly", x - HALF - LI_ENCLOSURE, gate[0], 0, gate[1])
        top.poly_contact(x, y)
        top.li_pad(x, y)
        top.mcon(x, y)
        top.via(x, y)
        top.box("met2", x - MET2_LINE, plan.bottom, x + MET2_LINE, y)
        top.label("met2", name, x - MET2_LINE, plan.bottom, x + MET2_LINE, plan.bottom + BOTTOM_PORT)

    # data ports at the mux edge
    for j, x in enumerate(data):
        for name, track in ((f"sbl{j}", plan.sense_track), (f"sblb{j}", width - plan.sense_track),
                            (f"wd{j}", plan.write_track), (f"wdb{j}", width - plan.write_track)):
            top.label("met2", name, x + track - MET2_LINE, plan.bottom, x + track + MET2_LINE, plan.bottom + BOTTOM_PORT)
    rbl = plan.replica_x + plan.n_contact
    top.label("met2", "rbl", rbl - MET2_LINE, plan.bottom, rbl + MET2_LINE, plan.bottom + BOTTOM_PORT)

    # supplies
    top.label("met1", "vdd", 0.1, plan.vdd_rail[0], 0.4, plan.vdd_rail[1])
    top.label("met1", "vss", 0.2, -0.145, 0.5, 0.145)
    return top


def main():
    rules.run("rq_subblock", __doc__, check_sizes, lambda layout: draw_top(layout, Plan()))


if __name__ == "__main__":
    main()
