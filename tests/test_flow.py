import pathlib
import shutil

import pytest

from rqmeasure import flow
from rqmeasure.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
FIXTURES = pathlib.Path(__file__).parent / "fixtures" / "flow"
BASE = pathlib.Path("sky130hd", "rq_bist", "base")

CORNER_REPORT = """corner {first} max
Group                                    Slack
----------------------------------------------
clk                                     {first_setup}

corner {first} min
Group                                    Slack
----------------------------------------------
clk                                     {first_hold}

corner {second} max
Group                                    Slack
----------------------------------------------
clk                                     {second_setup}

corner {second} min
Group                                    Slack
----------------------------------------------
clk                                     {second_hold}
"""


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


# known answers

def test_known_figures(run):
    figures, details = flow.measure(run)
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(0.4124)
    assert figures["hold_slack_ns"] == pytest.approx(0.0865)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert "slow setup 0.4124 ns hold 0.2500 ns" in details
    assert "fast setup 2.7000 ns hold 0.0865 ns" in details


def test_main_prints_four_lines(run, capsys):
    assert flow.main([str(run)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 0.4124",
        "hold_slack_ns = 0.0865",
        "derate_pct = 5.00",
    ]


def test_route_violations_add_drc_and_antenna(run):
    assert flow.route_violations(flow.Run(run)) == (2, 1)


def test_clean_route_has_empty_drc_report(run):
    (run / "reports" / BASE / "5_route_drc.rpt").write_text("")
    path = run / "logs" / BASE / "5_2_route.json"
    path.write_text(path.read_text().replace('"detailedroute__route__drc_errors": 2',
                                             '"detailedroute__route__drc_errors": 0'))
    assert flow.route_violations(flow.Run(run)) == (0, 1)


def test_drc_report_against_metric_fails(run):
    (run / "reports" / BASE / "5_route_drc.rpt").write_text("")
    with pytest.raises(MeasurementError, match="lists 0 violations, the route metrics 2"):
        flow.measure(run)


# worst of the corners

@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(first, second):
    text = CORNER_REPORT.format(first=first, second=second,
                                first_setup="0.3000", first_hold="0.2000",
                                second_setup="1.5000", second_hold="0.0500")
    assert flow.worst_slacks(flow.corner_slacks(text), ["slow", "fast"]) == (0.3, 0.05)
    text = CORNER_REPORT.format(first=first, second=second,
                                first_setup="1.5000", first_hold="0.0500",
                                second_setup="0.3000", second_hold="0.2000")
    assert flow.worst_slacks(flow.corner_slacks(text), ["slow", "fast"]) == (0.3, 0.05)


def test_worst_group_of_a_corner():
    text = CORNER_REPORT.format(first="slow", second="fast",
                                first_setup="0.9000\nasynchronous 0.4000", first_hold="0.2",
                                second_setup="2.0", second_hold="-0.0100")
    assert flow.worst_slacks(flow.corner_slacks(text), ["slow", "fast"]) == (0.4, -0.01)


def test_corner_not_reported_fails():
    text = CORNER_REPORT.format(first="slow", second="typical", first_setup="1", first_hold="1",
                                second_setup="1", second_hold="1")
    with pytest.raises(MeasurementError, match="lacks fast max, fast min"):
        flow.worst_slacks(flow.corner_slacks(text), ["slow", "fast"])


def test_corner_without_paths_fails():
    text = "corner slow max\nGroup Slack\n---\n\ncorner slow min\nGroup Slack\n---\nclk 0.2\n"
    with pytest.raises(MeasurementError, match="no path for slow max"):
        flow.corner_slacks(text)


def test_corner_report_against_metric_fails(run):
    path = run / "logs" / BASE / "6_report.json"
    path.write_text(path.read_text().replace("0.41237", "0.31237"))
    with pytest.raises(MeasurementError, match="worst setup slack 0.4124 ns over the corners"):
        flow.measure(run)


def test_corners_read_by_the_final_step(run):
    log = run / "logs" / BASE / "6_report.log"
    log.write_text(log.read_text().replace("-corner fast", "-corner typical"))
    with pytest.raises(MeasurementError, match="lacks typical max"):
        flow.measure(run)


# derate

@pytest.mark.parametrize("lines, pct", [
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early 0.9000", "set_timing_derate -late 1.0500"], 5.0),
    (["set_timing_derate -early -cell_delay 0.9300", "set_timing_derate -early -net_delay 0.9500",
      "set_timing_derate -late 1.0700"], 5.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
      "set_timing_derate -late -cell_delay 1.1000 [get_cells {u1}]"], 5.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
      "set_timing_derate -late -fall 1.0200"], 2.0),
])
def test_derate(lines, pct):
    assert flow.derate_pct("\n".join(lines)) == pytest.approx(pct)


@pytest.mark.parametrize("lines, message", [
    (["set_timing_derate -late 1.0500"], "no derate for early"),
    (["set_timing_derate -early -cell_delay 0.95", "set_timing_derate -late 1.05"],
     "no derate for early net_delay"),
    (["set_timing_derate -early -clock 0.95", "set_timing_derate -late 1.05"],
     "no derate for early cell_delay data"),
    (["set_timing_derate -early -rise 0.95", "set_timing_derate -late 1.05"],
     "no derate for early cell_delay data fall"),
    ([], "no derate for early"),
])
def test_derate_not_covering_fails(lines, message):
    with pytest.raises(MeasurementError, match=message):
        flow.derate_pct("\n".join(lines))


# missing and garbled inputs

@pytest.mark.parametrize("part", [
    "logs/5_2_route.json",
    "reports/5_route_drc.rpt",
    "reports/drt_antennas.log",
    "logs/6_report.log",
    "logs/6_report.json",
    "reports/6_finish_corners.rpt",
    "results/6_final.sdc",
])
def test_missing_file_fails(run, part, capsys):
    kind, name = part.split("/")
    (run / kind / BASE / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name} is missing"):
        flow.measure(run)
    assert flow.main([str(run)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is missing" in captured.err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert flow.main([str(tmp_path / "nothing")]) == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("part, old, new, message", [
    ("reports/6_finish_corners.rpt", "0.4124", "0.41x4", "corner report line 5: unparsed"),
    ("reports/6_finish_corners.rpt", "clk                                     2.7000",
     "No paths found.", "corner report line 17: unparsed"),
    ("reports/6_finish_corners.rpt", "corner fast min", "corner fast", "line 19: unparsed"),
    ("reports/6_finish_corners.rpt", "corner fast min", "corner slow min", "slow min twice"),
    ("reports/6_finish_corners.rpt", "0.0865", "nan", "slack 'nan'"),
    ("reports/5_route_drc.rpt", "violation type: Short", "violation: Short", "line 1: unparsed"),
    ("results/6_final.sdc", "-late 1.0500", "-late 1.05OO", "SDC line 5: unparsed"),
    ("results/6_final.sdc", "-late 1.0500", "-late -early 1.0500", "SDC line 5: unparsed"),
    ("logs/6_report.json", '"finish__timing__hold__ws": 0.08652',
     '"finish__timing__hold__ws": "0.08652"', "not a number"),
    ("logs/6_report.json", '"finish__timing__hold__ws": 0.08652',
     '"finish__timing__hold__ws": 1e+30', "no figure"),
    ("logs/6_report.json", "0.41237,", "0.41237", "unreadable JSON"),
    ("logs/5_2_route.json", '"detailedroute__antenna__violating__nets": 1',
     '"detailedroute__antenna__violating__nets": 1.5', "not a count"),
    ("logs/5_2_route.json", '"detailedroute__antenna__violating__nets": 1,', "",
     "lacks detailedroute__antenna__violating__nets"),
    ("logs/6_report.log", "read_liberty -corner", "read_liberty", "reads no Liberty by corner"),
])
def test_garbled_input_fails(run, part, old, new, message):
    kind, name = part.split("/")
    path = run / kind / BASE / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError, match=message):
        flow.measure(run)


# reports of a real run

def test_real_corner_report():
    slacks = flow.corner_slacks((FIXTURES / "6_finish_corners.rpt").read_text())
    assert slacks == {("slow", "max"): 1.4024, ("slow", "min"): 0.2192,
                      ("fast", "max"): 3.1453, ("fast", "min"): 0.1149}
    assert flow.worst_slacks(slacks, ["slow", "fast"]) == (1.4024, 0.1149)


def test_real_drc_report():
    # a route stopped after its first iteration
    assert flow.drc_markers((FIXTURES / "5_route_drc.rpt").read_text()) == 9


def test_real_final_sdc():
    assert flow.derate_pct((FIXTURES / "6_final.sdc").read_text()) == pytest.approx(5.0)
