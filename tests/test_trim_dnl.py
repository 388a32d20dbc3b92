import pathlib

import pytest

from rqmeasure.trim_dnl import linearity, main, read_delays, report
from rqmeasure.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def delays_of(steps, start=400.0):
    delays = [start]
    for step in steps:
        delays.append(delays[-1] + step)
    return delays


def log_of(delays):
    return "\n".join(f"t_sae_code{code}_ps = {delay}" for code, delay in enumerate(delays))


def test_known_answer_from_a_timerrun_log():
    lines = report((CASES / "timerrun_tt.log").read_text())
    assert lines[0] == "trim_dnl_lsb = 0.0791"
    assert lines[1] == "trim_dnl_step = 0"
    assert lines[2] == "trim_mean_step_ps = 76.677"


def test_half_a_step_off_is_half():
    dnl, worst, mean = linearity(delays_of([10, 15, 10, 10, 10, 8, 7]))
    assert dnl == pytest.approx(0.5)
    assert worst == 1
    assert mean == pytest.approx(10.0)


@pytest.mark.parametrize("steps, worst", [
    ([10, 15, 10, 10, 10, 8, 7], 1),
    ([7, 8, 10, 10, 10, 15, 10], 5),
    ([10, 5, 12, 13, 10, 10, 10], 1),
    ([10, 10, 10, 13, 12, 5, 10], 5),
])
def test_worst_step_in_either_order_and_sign(steps, worst):
    dnl, found, _ = linearity(delays_of(steps))
    assert found == worst
    assert dnl == pytest.approx(0.5)


def test_falling_delay_fails():
    with pytest.raises(MeasurementError):
        linearity(delays_of([-10] * 7))


def test_missing_code_fails():
    text = log_of(delays_of([10] * 7)).replace("t_sae_code5_ps", "t_sae_codex_ps")
    with pytest.raises(MeasurementError, match="code 5"):
        read_delays(text)


def test_garbled_value_fails():
    text = log_of(delays_of([10] * 7)).replace("t_sae_code3_ps = 430.0", "t_sae_code3_ps = 43o.0")
    with pytest.raises(MeasurementError):
        read_delays(text)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="missing"):
        main([])
