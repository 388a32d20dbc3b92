import pathlib

from rqmeasure.pattern import read_sequence

SEQUENCE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pattern_sequence.csv"


def reads(edges, phase=None):
    return [e for e in edges if e.op == "R" and (phase is None or e.phase == phase)]


def test_every_timed_read_changes_every_bit():
    held = None
    timed = 0
    for edge in reads(read_sequence(SEQUENCE)):
        if edge.timed:
            assert held is not None
            assert held ^ edge.data == 0xFF
            timed += 1
        held = edge.data
    assert timed == 65


def test_every_word_read_in_both_patterns():
    edges = read_sequence(SEQUENCE)
    for phase in ("read_checkerboard", "read_inverse", "read_unique"):
        assert sorted(e.addr for e in reads(edges, phase)) == list(range(32))


def test_unique_pass_tells_every_word_apart():
    values = [e.data for e in reads(read_sequence(SEQUENCE), "read_unique")]
    assert len(set(values)) == 32


def test_opposite_read_follows_a_write_in_each_block():
    edges = read_sequence(SEQUENCE)
    blocks = set()
    for before, after in zip(edges, edges[1:]):
        if after.phase == "opposite_read":
            assert before.op == "W" and after.op == "R"
            assert before.addr // 8 == after.addr // 8 and before.addr != after.addr
            assert before.data ^ after.data == 0xFF
            blocks.add(after.addr // 8)
    assert blocks == {0, 1, 2, 3}


def test_comment_lines_are_skipped(tmp_path):
    path = tmp_path / "s.csv"
    path.write_text("# note\nt_rise_ns,op,addr,data,timed,phase\n10,R,3,170,0,x\n")
    edge = read_sequence(path)[0]
    assert (edge.addr, edge.data, edge.t_rise) == (3, 170, 10e-9)


def holdwake():
    import importlib.util
    path = SEQUENCE.parent / "gen_pattern.py"
    spec = importlib.util.spec_from_file_location("gen_pattern", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module, module.build_holdwake()


def test_holdwake_marks_the_reads_it_compares():
    module, seq = holdwake()
    at = {round(e["t_rise_ns"], 3): e for e in seq.edges}
    for mark, word in (("ordinary_word0", 0), ("ordinary_word1", 1), ("hold_read", 1), ("wake_read", 0)):
        edge = at[round(getattr(seq, mark + "_ns"), 3)]
        assert edge["op"] == "R" and edge["addr"] == word
    index = {id(e): k for k, e in enumerate(seq.edges)}
    for mark in ("ordinary_word0", "ordinary_word1"):
        k = index[id(at[round(getattr(seq, mark + "_ns"), 3)])]
        before = seq.edges[k - 1]
        assert before["op"] == "R" and before["addr"] != seq.edges[k]["addr"]


def test_holdwake_cen_edges():
    module, seq = holdwake()
    cen = seq.signals["cen"]
    rises = [t for (t, level), (_, last) in zip(cen[1:], cen) if level == 1 and last == 0]
    falls = [t for (t, level), (_, last) in zip(cen[1:], cen) if level == 0 and last == 1]
    assert seq.hold_read_ns + module.HOLD_NS in rises
    assert seq.wake_read_ns - module.WAKE_NS in falls
    clock = seq.signals["clk"]
    last_fall = max(t for t, level in clock if level == 0 and t < seq.wake_read_ns)
    assert seq.wake_read_ns - last_fall >= module.STANDBY_NS


def test_hold_start_matches_the_retention_check():
    """Every cell that the retention check reads starts in the state it expects."""
    import re
    folder = SEQUENCE.parent
    start = {}
    for line in (folder / "hold_ic.spice").read_text().splitlines():
        for node, value in re.findall(r"v\((\S+?)\)=(\S+)", line):
            start[node] = value
    checks = re.findall(r"v\((\S+?_q)\)\[last\] (lt|gt) half", (folder / "retention_checks.spice").read_text())
    assert len(checks) == 256
    for node, relation in checks:
        # a check 'lt half' counts an error where a stored 1 has fallen
        assert start[node] == ("{vdd}" if relation == "lt" else "0")
        assert start[node + "b"] == ("0" if relation == "lt" else "{vdd}")
