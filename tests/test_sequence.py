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
