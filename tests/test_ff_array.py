import csv
import pathlib
import shutil

import pytest

from rqmeasure import ff_array
from rqmeasure.waveform import MeasurementError

CASES = pathlib.Path(__file__).parent / "cases" / "ff_array"
BASE = pathlib.Path("sky130hd", "rq_ff_array", "base")


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    return tmp_path / "run"


def edit(run, part, old, new):
    kind, name = part.split("/")
    path = run / kind / BASE / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known answers

def test_known_figures(run):
    figures, corner, details = ff_array.measure(run)
    assert figures["cell_area_um2"] == pytest.approx(12065.3, abs=0.05)
    assert figures["die_area_um2"] == pytest.approx(30150.8, abs=0.05)
    assert figures["core_area_um2"] == pytest.approx(28857.7, abs=0.05)
    assert figures["power_uw"] == pytest.approx(1127.99, abs=0.005)
    assert corner == "tt_025C_1v80"
    assert "utilisation 41.8 %" in details


def test_main_prints_and_writes_table(run, tmp_path, capsys):
    table = tmp_path / "ff_array.csv"
    assert ff_array.main([str(run), str(table)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "cell_area_um2 = 12065.3",
        "die_area_um2 = 30150.8",
        "core_area_um2 = 28857.7",
        "power_uw = 1128.0",
    ]
    with open(table, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows == [
        ["run", "corner", "cell_area_um2", "die_area_um2", "core_area_um2", "power_uw"],
        [str(run), "tt_025C_1v80", "12065.3", "30150.8", "28857.7", "1128.0"],
    ]


# figures against the reports

@pytest.mark.parametrize("old, new, message", [
    ('"finish__design__instance__area__stdcell": 12065.3',
     '"finish__design__instance__area__stdcell": 30150.8', "standard-cell area 30150.8 um2"),
    ('"finish__design__instance__area__stdcell": 12065.3',
     '"finish__design__instance__area__stdcell": 24130.6', "standard-cell area 24130.6 um2"),
    ('"finish__design__die__area": 30150.8', '"finish__design__die__area": 12065.3',
     "areas out of order"),
    ('"finish__design__core__area": 28857.7', '"finish__design__core__area": 57715.4',
     "areas out of order"),
    ('"finish__design__core__area": 28857.7', '"finish__design__core__area": 25000.0',
     "utilisation 0.418097"),
    ('"finish__power__total": 0.00112799', '"finish__power__total": 0.000563995',
     "total power 0.000563995 W"),
    ('"finish__power__total": 0.00112799', '"finish__power__total": 0.000895807',
     "total power 0.000895807 W"),
])
def test_swapped_or_scaled_metric_fails(run, old, new, message):
    edit(run, "logs/6_report.json", old, new)
    with pytest.raises(MeasurementError, match=message):
        ff_array.measure(run)


@pytest.mark.parametrize("part, old, new, message", [
    ("reports/6_finish.rpt", "1.13e-03 100.0%", "2.26e-03 100.0%", "0.00226 W in 6_finish.rpt"),
    ("logs/6_report.log", "Design area 12065 um^2 42%", "Design area 28858 um^2 42%",
     "28858 um2 in 6_report.log"),
    ("logs/6_report.log", "12065 um^2 42%", "12065 um^2 84%", "utilisation 84 %"),
])
def test_report_against_metric_fails(run, part, old, new, message):
    edit(run, part, old, new)
    with pytest.raises(MeasurementError, match=message):
        ff_array.measure(run)


# missing and garbled inputs

@pytest.mark.parametrize("part", [
    "logs/6_report.json",
    "logs/6_report.log",
    "reports/6_finish.rpt",
])
def test_missing_file_fails(run, tmp_path, part, capsys):
    kind, name = part.split("/")
    (run / kind / BASE / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name} is missing"):
        ff_array.measure(run)
    table = tmp_path / "ff_array.csv"
    assert ff_array.main([str(run), str(table)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is missing" in captured.err
    assert not table.exists()


def test_missing_run_folder_fails(tmp_path, capsys):
    assert ff_array.main([str(tmp_path / "nothing"), str(tmp_path / "ff_array.csv")]) == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("part, old, new, message", [
    ("logs/6_report.json", '"finish__design__die__area": 30150.8,', "",
     "lacks finish__design__die"),
    ("logs/6_report.json", '"finish__design__core__area": 28857.7',
     '"finish__design__core__area": "28857.7"', "not a number"),
    ("logs/6_report.json", "0.00112799,", "0.00112799", "unreadable JSON"),
    ("logs/6_report.json", '"finish__timing__setup__ws": 0.858458',
     '"finish__timing__setup__ws": -0.1', "timing not met"),
    ("logs/6_report.log", "42% utilization.", "42 % utilization.", "unparsed"),
    ("logs/6_report.log", "Design area 12065 um^2 42% utilization.", "", "0 design area lines"),
    ("logs/6_report.log", "read_liberty /opt", "read_liberty -corner slow /opt", "reads Liberty by corner"),
    ("logs/6_report.log", "read_liberty", "read_lef", "reads no Liberty"),
    ("reports/6_finish.rpt", "1.13e-03 100.0%", "1.13e-O3 100.0%", "not a number"),
    ("reports/6_finish.rpt", "Total                  8.96e-04", "Sum 8.96e-04", "has no total"),
    ("reports/6_finish.rpt", "finish report_power\n", "finish report_power\nCorner: slow\n",
     "power reported by corner"),
    ("reports/6_finish.rpt", "finish report_power", "finish report", "no power report"),
])
def test_garbled_input_fails(run, part, old, new, message):
    edit(run, part, old, new)
    with pytest.raises(MeasurementError, match=message):
        ff_array.measure(run)
