#!/usr/bin/env python3
"""Writes the stimulus of the macro benches and the pattern's expected sequence.

Outputs benches/NAME_stimulus.spice (PWL sources, included by
benches/NAME.sp) for the pattern, power, leakage, energy and retention
benches, and benches/pattern_sequence.csv (one row per clock edge, read
by rqmeasure.pattern).  All are generated; edit this file.
"""

import csv
import pathlib

WORDS = 32
EDGE_NS = 0.05
HIGH_NS = 5.0         # least CLK high time, slow-corner read with margin
LOW_NS = 3.0          # least CLK low time, precharge recovery after a write
HOLD_NS = 0.3         # input hold after the rising edge
WAKE_NS = 3.0         # CEN setup after any deselected cycle (t_wake), the same as every input
STANDBY_NS = 20.0     # clock stopped, CEN high

CHECKERBOARD = [0x55 if w % 2 == 0 else 0xAA for w in range(WORDS)]
INVERSE = [d ^ 0xFF for d in CHECKERBOARD]


def unique_pattern():
    """A different value in every word, each odd word the complement of
    the even word below it, so that a shared or aliased row is seen."""
    values = []
    for pair in range(WORDS // 2):
        low = (pair * 37 + 5) & 0x7F
        values += [low, low ^ 0xFF]
    return values


UNIQUE = unique_pattern()


class Sequence:
    def __init__(self, high=HIGH_NS, low=LOW_NS):
        self.high = high
        self.low = low
        self.time = 0.0
        self.last_op = "N"
        self.edges = []
        self.signals = {name: [(0.0, 1 if name == "cen" else 0)] for name in self.names()}

    @staticmethod
    def names():
        return ["clk", "cen", "wen"] + [f"a{k}" for k in range(5)] + [f"d{j}" for j in range(8)]

    def set(self, name, level, at):
        trace = self.signals[name]
        if trace[-1][1] != level:
            trace.append((at, level))

    def drive(self, cen, wen, addr, data, at):
        self.set("cen", cen, at)
        self.set("wen", wen, at)
        for k in range(5):
            self.set(f"a{k}", (addr >> k) & 1, at)
        for j in range(8):
            self.set(f"d{j}", (data >> j) & 1, at)

    def cycle(self, op, addr=0, data=0, timed=False, phase="", cen_after=None):
        """One clock period; inputs are set up at the previous falling edge."""
        cen = 1 if op == "N" else 0
        wen = 0 if op == "W" else 1
        if cen == 0 and self.last_op == "N":
            self.set("cen", 0, self.time - WAKE_NS)
        self.drive(cen, wen, addr, data, self.time - self.low)
        self.last_op = op
        rise = self.time
        self.set("clk", 1, rise)
        self.set("clk", 0, rise + self.high)
        if cen_after is not None:
            self.set("cen", cen_after, rise + HOLD_NS)
        self.edges.append(dict(t_rise_ns=rise, op=op, addr=addr, data=data,
                               timed=int(timed), phase=phase))
        self.time = rise + self.high + self.low

    def wake(self, at):
        """Leave power-up standby t_wake ahead of the first edge."""
        self.time = at
        self.set("cen", 0, at - WAKE_NS)

    def standby(self, duration):
        """Clock stopped low with CEN high, then CEN falls t_wake ahead."""
        start = self.time - self.low
        self.set("cen", 1, start)
        self.time = start + duration + WAKE_NS
        self.set("cen", 0, self.time - WAKE_NS)


def build_pattern():
    seq = Sequence()
    seq.wake(LOW_NS + 10.0)

    for w in range(WORDS):
        seq.cycle("W", w, CHECKERBOARD[w], phase="write_checkerboard")
    seq.cycle("R", WORDS - 1, CHECKERBOARD[-1], phase="priming")
    for w in range(WORDS):
        seq.cycle("R", w, CHECKERBOARD[w], timed=True, phase="read_checkerboard")

    for w in range(WORDS):
        seq.cycle("W", w, INVERSE[w], phase="write_inverse")
    seq.cycle("N", phase="deselected")
    seq.cycle("R", WORDS - 1, INVERSE[-1], timed=True, phase="read_cen_hold", cen_after=1)
    seq.cycle("N", phase="deselected")
    seq.standby(STANDBY_NS)
    for w in range(WORDS):
        seq.cycle("R", w, INVERSE[w], timed=True, phase="read_inverse")

    for w in range(WORDS):
        seq.cycle("W", w, UNIQUE[w], phase="write_unique")
    for block in range(4):
        first = block * 8
        seq.cycle("W", first, UNIQUE[first], phase="write_before_opposite_read")
        seq.cycle("R", first + 1, UNIQUE[first + 1], phase="opposite_read")
    for w in range(WORDS):
        seq.cycle("R", w, UNIQUE[w], phase="read_unique")
    seq.stop_ns = seq.time
    return seq


def build_subblock():
    """Block 0 alone: checkerboard, inverse and a different value in every
    word, each pass read back, and a write followed by an opposite read."""
    words = 8
    seq = Sequence()
    seq.wake(LOW_NS + 10.0)

    for w in range(words):
        seq.cycle("W", w, CHECKERBOARD[w], phase="write_checkerboard")
    seq.cycle("R", words - 1, CHECKERBOARD[words - 1], phase="priming")
    for w in range(words):
        seq.cycle("R", w, CHECKERBOARD[w], timed=True, phase="read_checkerboard")

    for w in range(words):
        seq.cycle("W", w, INVERSE[w], phase="write_inverse")
    seq.cycle("R", words - 1, INVERSE[words - 1], timed=True, phase="read_inverse")
    for w in range(words):
        seq.cycle("R", w, INVERSE[w], timed=True, phase="read_inverse")

    for w in range(words):
        seq.cycle("W", w, UNIQUE[w], phase="write_unique")
    seq.cycle("W", 0, UNIQUE[0], phase="write_before_opposite_read")
    seq.cycle("R", 1, UNIQUE[1], phase="opposite_read")
    for w in range(words):
        seq.cycle("R", w, UNIQUE[w], phase="read_unique")
    seq.stop_ns = seq.time
    return seq


def build_skew():
    """A write and a read of word 0, for the dummy wordline against the read wordline."""
    seq = Sequence()
    seq.wake(LOW_NS + 10.0)
    seq.cycle("W", 0, 0x55, phase="setup")
    seq.measure_from_ns = seq.time
    seq.cycle("R", 0, 0x55, phase="measured")
    seq.stop_ns = seq.time
    return seq


def two_words_written():
    """Out of standby, word 0 written 0x55 and word 1 0xAA: the start of the
    benches that read one sub-block through the real control."""
    seq = Sequence()
    seq.wake(LOW_NS + 10.0)
    seq.cycle("W", 0, 0x55, phase="setup")
    seq.cycle("W", 1, 0xAA, phase="setup")
    return seq


def build_readpath():
    """Word 0 written 0x55 and word 1 0xAA, then each read once, for the read
    path through the real control at every trim code."""
    seq = two_words_written()
    seq.read_first_ns = seq.time
    seq.cycle("R", 0, 0x55, phase="measured")
    seq.read_second_ns = seq.time
    seq.cycle("R", 1, 0xAA, phase="measured")
    seq.stop_ns = seq.time
    return seq


def build_holdwake():
    """Reads whose sense-enable delay is compared with an ordinary read of the
    same word: one with CEN rising at its hold time, and the first after a
    standby with the clock stopped.  Words 0 and 1 hold 0x55 and 0xAA; each is
    read after a read of the other for the ordinary delay."""
    seq = two_words_written()
    seq.cycle("R", 0, 0x55, phase="setup")
    seq.cycle("R", 1, 0xAA, phase="setup")
    seq.ordinary_word0_ns = seq.time
    seq.cycle("R", 0, 0x55, phase="ordinary")
    seq.ordinary_word1_ns = seq.time
    seq.cycle("R", 1, 0xAA, phase="ordinary")
    seq.cycle("N", phase="deselected")
    seq.hold_read_ns = seq.time
    seq.cycle("R", 1, 0xAA, phase="cen_hold", cen_after=1)
    seq.cycle("N", phase="deselected")
    seq.standby(STANDBY_NS)
    seq.wake_read_ns = seq.time
    seq.cycle("R", 0, 0x55, phase="after_standby")
    seq.cycle("R", 1, 0xAA, phase="ordinary")
    seq.stop_ns = seq.time
    return seq


def build_power():
    """50 MHz, a write then a read of the word just written, each read
    giving the inverse of the one before; two warm-up pairs, then eight."""
    seq = Sequence(high=10.0, low=10.0)
    seq.wake(20.0)
    for pair in range(10):
        word = 8 * (pair % 4) + pair // 4
        data = 0x55 if pair % 2 == 0 else 0xAA
        seq.cycle("W", word, data, phase="warm_up" if pair < 2 else "measured")
        seq.cycle("R", word, data, phase="warm_up" if pair < 2 else "measured")
    seq.measure_from_ns = seq.edges[4]["t_rise_ns"]
    seq.stop_ns = seq.time
    return seq


def build_checkerboard_hold(hold_ns):
    """The array starts in the checkerboard (hold_ic.spice); one write of the
    last word leaves the registers and drivers as a full write pass does, then
    the clock stops with CEN high."""
    seq = Sequence()
    seq.wake(LOW_NS + 10.0)
    seq.cycle("W", WORDS - 1, CHECKERBOARD[-1], phase="write_checkerboard")
    seq.cycle("N", phase="deselected")
    seq.hold_from_ns = seq.time - seq.low
    seq.set("cen", 1, seq.hold_from_ns)
    seq.stop_ns = seq.hold_from_ns + hold_ns
    return seq


def checkerboard_cells():
    """Each cell of the array as its instance name in the extracted sub-block
    and whether the checkerboard stores a 1 in it."""
    for word in range(WORDS):
        block, row = divmod(word, 8)
        for bit in range(8):
            yield f"xdut.xsub{block}.xcell_{row}_{bit}", (CHECKERBOARD[word] >> bit) & 1


def write_hold_ic(path):
    """Initial conditions that put the checkerboard into every cell."""
    lines = ["* generated by benches/gen_pattern.py; do not edit by hand",
             "* the checkerboard in every cell at the start, net names of the extracted sub-block"]
    for cell, high in checkerboard_cells():
        q, qb = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines.append(f".ic v({cell}_q)={q} v({cell}_qb)={qb}")
    path.write_text("\n".join(lines) + "\n")


def build_energy():
    """Reads alternating between two words of one sub-block after a write of each."""
    seq = two_words_written()
    seq.cycle("R", 0, 0x55, phase="warm_up")
    seq.measure_from_ns = seq.time
    for k in range(4):
        seq.cycle("R", 1, 0xAA, phase="measured")
        seq.cycle("R", 0, 0x55, phase="measured")
    seq.stop_ns = seq.time
    return seq


def pwl(trace, stop):
    points = []
    for at, level in trace:
        value = "{vdd}" if level else "0"
        before = "0" if level else "{vdd}"
        if at <= 0:
            points.append(f"0 {value}")
        else:
            points.append(f"{at:.3f}n {before} {at + EDGE_NS:.3f}n {value}")
    return points


def write_stimulus(seq, path, marks=()):
    lines = ["* generated by benches/gen_pattern.py; do not edit by hand",
             f".param t_stop = {seq.stop_ns:.3f}n"]
    for mark in marks:
        lines.append(f".param {mark} = {getattr(seq, mark + '_ns'):.3f}n")
    for name in seq.names():
        points = pwl(seq.signals[name], seq.stop_ns)
        lines.append(f"vin_{name} src_{name} 0 pwl(")
        for k in range(0, len(points), 6):
            lines.append("+ " + " ".join(points[k:k + 6]))
        lines.append("+ )")
        lines.append(f"rin_{name} src_{name} {name} 50")
    path.write_text("\n".join(lines) + "\n")


def write_sequence(seq, path):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by benches/gen_pattern.py; do not edit by hand\n")
        fields = ["t_rise_ns", "op", "addr", "data", "timed", "phase"]
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for edge in seq.edges:
            row = dict(edge)
            row["t_rise_ns"] = f"{edge['t_rise_ns']:.3f}"
            writer.writerow(row)


def write_retention_checks(path):
    """Control lines that count stored nodes left in the wrong state."""
    lines = ["* generated by benches/gen_pattern.py; do not edit by hand",
             "let last = length(time) - 1",
             "let half = v(vdd_macro)[last] / 2",
             "let errors = 0"]
    for cell, high in checkerboard_cells():
        node = f"v({cell}_q)[last]"
        wrong = f"{node} lt half" if high else f"{node} gt half"
        lines.append(f"let errors = errors + ({wrong})")
    lines.append('echo "errors = $&errors"')
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = pathlib.Path(__file__).resolve().parent
    pattern = build_pattern()
    write_stimulus(pattern, folder / "pattern_stimulus.spice")
    write_sequence(pattern, folder / "pattern_sequence.csv")
    subblock = build_subblock()
    write_stimulus(subblock, folder / "subblock_stimulus.spice")
    write_sequence(subblock, folder / "subblock_sequence.csv")
    write_stimulus(build_skew(), folder / "skew_stimulus.spice", ["measure_from"])
    write_stimulus(build_readpath(), folder / "readpath_stimulus.spice", ["read_first", "read_second"])
    write_stimulus(build_holdwake(), folder / "holdwake_stimulus.spice",
                   ["ordinary_word0", "ordinary_word1", "hold_read", "wake_read"])
    write_stimulus(build_power(), folder / "power_stimulus.spice", ["measure_from"])
    write_stimulus(build_checkerboard_hold(60.0), folder / "hold_stimulus.spice", ["hold_from"])
    write_hold_ic(folder / "hold_ic.spice")
    write_stimulus(build_energy(), folder / "energy_stimulus.spice", ["measure_from"])
    write_retention_checks(folder / "retention_checks.spice")


if __name__ == "__main__":
    main()
