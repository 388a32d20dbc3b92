import pytest

from rqmeasure.area import blocks, count_devices, main, read_subcircuits, report
from rqmeasure.waveform import MeasurementError

NETLIST = """\
.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends inv
.subckt rq_sense_amp a b vdd vss
xi1 a b vdd vss inv
xi2 b a vdd vss inv
.ends rq_sense_amp
.subckt logic a y vdd vss
xi a m vdd vss inv
xn y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends logic
.subckt top a y vdd vss
xs0 a y vdd
+ vss rq_sense_amp
xl0 a y vdd vss logic
xl1 a y vdd vss logic
xl2 a y vdd vss logic
xl3 a y vdd vss logic
xv0 a y vdd vss inv
xv1 a y vdd vss inv
c1 a vss 1f
.ends top
"""


def test_counts_through_the_hierarchy_and_continuation_lines():
    subcircuits = read_subcircuits([NETLIST])
    assert count_devices(subcircuits, "rq_sense_amp") == 4
    assert count_devices(subcircuits, "logic") == 3
    assert [cell for _, cell in subcircuits["top"]].count("rq_sense_amp") == 1


def test_known_estimate():
    subcircuits = read_subcircuits([NETLIST])
    result, density = blocks(subcircuits, "top", {"rq_sense_amp": 20.0, "inv": 30.0})
    assert density == pytest.approx(5.0)
    by_cell = {block.cell: block for block in result}
    assert by_cell["logic"].area_um2 == pytest.approx(15.0)
    assert by_cell["logic"].total_um2 == pytest.approx(60.0)
    assert not by_cell["logic"].drawn
    assert by_cell["inv"].total_um2 == pytest.approx(60.0)
    assert by_cell["inv"].drawn
    lines = report(result, density)
    assert lines[-3] == "| drawn blocks | | | | 80 | layout |"
    assert lines[-2] == "| periphery not drawn | | | | 60 | estimate at 5.00 um2 a transistor |"
    assert lines[-1] == "| macro, blocks only | | | | 140 | estimate |"


@pytest.mark.parametrize("areas, first", [({"rq_sense_amp": 20.0, "inv": 10.0}, "logic"),
                                          ({"rq_sense_amp": 20.0, "inv": 50.0}, "inv")])
def test_largest_block_first_in_either_order(areas, first):
    result, _ = blocks(read_subcircuits([NETLIST]), "top", areas)
    assert result[0].cell == first


def test_no_drawn_reference_fails():
    with pytest.raises(MeasurementError, match="no density"):
        blocks(read_subcircuits([NETLIST]), "top", {"inv": 30.0})


def test_missing_subcircuit_fails():
    with pytest.raises(MeasurementError, match="no subcircuit logic"):
        blocks(read_subcircuits([NETLIST.replace(".subckt logic", ".subckt logik")]), "top", {"rq_sense_amp": 20.0})


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        main(["top", str(tmp_path), str(tmp_path / "none.spice")])
