import shutil

import pytest

from rqmeasure import logic
from rqmeasure.waveform import MeasurementError

VVP_TAIL = "rq_bist_tb.sv:209: $finish called at 3611000 (1ps)\n"


def test_known_count():
    log = "good: pass 1 fail_addr 0 fail_bits 00\nfailures = 3\n" + VVP_TAIL
    assert logic.parse_summary(log, "failures") == 3


def test_other_summary_name():
    assert logic.parse_summary("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("log, message", [
    ("good: pass 1\n" + VVP_TAIL, "found 0"),
    ("failures = 0\nfailures = 0\n", "found 2"),
    ("failures = 1x\n", "unparsed"),
    ("failures = -1\n", "unparsed"),
    ("failures =\n", "unparsed"),
    ("unknown_outputs = 0\n", "found 0"),
])
def test_bad_summary_fails(log, message):
    with pytest.raises(MeasurementError, match=message):
        logic.parse_summary(log, "failures")


def test_error_lines_are_not_the_summary():
    log = "error: 2 failures = seen early\nfailures = 0\n"
    assert logic.parse_summary(log, "failures") == 0


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["reset"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_unknown_bench_fails():
    assert logic.main(["power"]) == 2


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")
def test_reset_bench_runs(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 0\n"
    assert (tmp_path / "rq_bist_reset_tb.log").is_file()
