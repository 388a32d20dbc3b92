import importlib.util
import pathlib

import pytest

from rqmeasure.power_nodes import breakdown, compare, main, read_figures, report
from rqmeasure.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_power_nodes", ROOT / "benches" / "gen_power_nodes.py")
gen_power_nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_power_nodes)

LOG = """\
clock_node_wl_en_ua =  2.500000e+00 from=  1.000000e-07 to=  4.200000e-07
clock_node_c0_ua =  1.000000e+00 from=  1.000000e-07 to=  4.200000e-07
select_node_blk0_ua =  4.000000e+00 from=  1.000000e-07 to=  4.200000e-07
clock_ua            =  3.600000e+00 from=  1.000000e-07 to=  4.200000e-07
select_ua           =  4.000000e+00 from=  1.000000e-07 to=  4.200000e-07
cycle_ns            =  2.000000e+01
"""

CELL = """\
.subckt rq_demo a b
+ y vdd vss
* stage
xg a n vdd vss rq_inv
xp y n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rq_demo
"""


def demo_ports(name):
    assert name == "rq_inv"
    return ["a", "y", "vdd", "vss"]


def test_known_charge_and_rest():
    lines = report(LOG)
    assert "| wl_en | 2.500 | 50.00 |" in lines
    assert "| c0 | 1.000 | 20.00 |" in lines
    figures = read_figures("\n".join(lines))
    assert figures["clock_nodes_ua"] == pytest.approx(3.5)
    assert figures["clock_rest_ua"] == pytest.approx(0.1)
    assert figures["clock_charge_fc"] == pytest.approx(72.0)
    assert figures["select_rest_ua"] == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(1.0, 2.5), (2.5, 1.0)])
def test_largest_first_in_both_orders(first, second):
    figures = {"clock_node_one_ua": first, "clock_node_two_ua": second, "clock_ua": 3.5}
    result = breakdown(figures, "clock")
    assert [current for _, current in result.nodes] == [2.5, 1.0]


@pytest.mark.parametrize("text, message", [
    (LOG.replace("cycle_ns", "other"), "cycle_ns"),
    (LOG.replace("clock_ua   ", "clock_xx   "), "clock_ua"),
    (LOG.replace("select_node_blk0_ua", "select_blk0"), "no node of select"),
    (LOG.replace("2.500000e+00", "failed"), "clock_node_wl_en_ua is not a number"),
])
def test_missing_or_garbled_log_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        report(text)


def test_missing_run_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="missing"):
        main([])


def test_compare_gives_signed_difference():
    blocks = "clock_ua = 16.0\nselect_ua = 14.0\n"
    nodes = "clock_ua = 16.5\nselect_ua = 13.0\n"
    lines = compare(blocks, nodes)
    assert "| clock generator | 16.000 | 16.500 | +0.500 |" in lines
    assert "| block select | 14.000 | 13.000 | -1.000 |" in lines


def test_every_supply_pin_gets_its_node_source():
    lines, nodes = gen_power_nodes.split_supplies(CELL, "rq_demo", demo_ports)
    assert lines[0] == ".subckt rq_demo_nodes a b y vdd vss"
    assert "xg a n vdd_n vss rq_inv" in lines
    assert any(line.startswith("xp y n vdd_y vdd_y sky130_fd_pr__pfet_01v8") for line in lines)
    assert any(line.startswith("xn y n vss vss sky130_fd_pr__nfet_01v8") for line in lines)
    assert nodes == ["n", "y"]
    assert lines[-3:] == ["v_n vdd vdd_n 0", "v_y vdd vdd_y 0", ".ends rq_demo_nodes"]


def test_unknown_gate_and_taken_net_fail(tmp_path):
    ports = gen_power_nodes.library_ports(tmp_path)
    with pytest.raises(gen_power_nodes.GeneratorError, match="no definition of rq_inv"):
        gen_power_nodes.split_supplies(CELL, "rq_demo", ports)
    taken = CELL.replace("xn y n", "xn vdd_y n")
    with pytest.raises(gen_power_nodes.GeneratorError, match="vdd_y exist already"):
        gen_power_nodes.split_supplies(taken, "rq_demo", demo_ports)

