import math

import pytest

from model import mismatch
from model.bench import error_pct, figures, offset_header, read_splits
from model.split import (ReadPath, Spread, development_ps, log10_any_of, log10_bit_failure,
                         log10_normal_tail, split_mv, split_sigma_mv)
from model.sweeps import development_at, read_points, rows
from rqmeasure.waveform import MeasurementError


def test_split_known_answer():
    # 40 uA for 600 ps into 160 fF
    assert split_mv(ReadPath(40.0, 160.0, 600.0)) == pytest.approx(150.0)


def test_development_time_subtracts_the_lag():
    assert development_ps(700.0, 100.0) == pytest.approx(600.0)
    assert development_ps(100.0, 700.0) == pytest.approx(-600.0)


def test_split_sigma_adds_current_and_timing_in_quadrature():
    path = ReadPath(40.0, 160.0, 600.0)
    # 0.8 uA gives 3 mV, 16 ps gives 4 mV
    assert split_sigma_mv(path, Spread(0.8, 16.0, 0.0)) == pytest.approx(5.0)


def test_normal_tail_known_values():
    assert log10_normal_tail(3.0) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    # the asymptotic branch joins the exact one
    assert log10_normal_tail(30.0 + 1e-9) == pytest.approx(log10_normal_tail(30.0 - 1e-9), abs=0.01)


def test_bit_failure_grows_as_the_split_shrinks():
    spread = Spread(0.8, 16.0, 4.0)
    wide = log10_bit_failure(ReadPath(40.0, 160.0, 600.0), spread)
    narrow = log10_bit_failure(ReadPath(40.0, 160.0, 100.0), spread)
    assert narrow > wide
    # 25 mV against a 5.8 mV spread is about 4.3 sigma
    expected = log10_normal_tail(25.0 / math.hypot(math.hypot(0.8 * 100 / 160, 40 * 16 / 160), 4.0))
    assert narrow == pytest.approx(expected)


def test_no_spread_fails():
    with pytest.raises(ValueError):
        log10_bit_failure(ReadPath(40.0, 160.0, 600.0), Spread(0.0, 0.0, 0.0))


def test_any_of():
    assert log10_any_of(math.log10(0.5), 2) == pytest.approx(math.log10(0.75))
    assert log10_any_of(-40.0, 256) == pytest.approx(-40.0 + math.log10(256))


def read_log(values):
    lines = []
    for (read, bit), value in values.items():
        lines.append(f"read{read} bit{bit} split_mv = {value}")
    return "\n".join(lines) + "\n"


def signed_splits(size):
    """Splits as the sense lines give them: positive where the bit reads high."""
    return {(read, bit): (size if (bit + read) % 2 == 0 else -size) for read in (0, 1) for bit in range(8)}


def test_read_splits_takes_the_smallest_with_the_data_sign():
    values = signed_splits(140.0)
    values[1, 3] = 120.0  # word 1 holds 0xaa: bit 3 high
    values[0, 5] = -130.0  # word 0 holds 0x55: bit 5 low
    assert read_splits(read_log(values)) == pytest.approx(120.0)
    values[1, 3], values[0, 5] = 130.0, -120.0
    assert read_splits(read_log(values)) == pytest.approx(120.0)


def test_read_splits_wrong_sign_is_a_negative_split():
    values = signed_splits(140.0)
    values[0, 0] = -20.0
    assert read_splits(read_log(values)) == pytest.approx(-20.0)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop((1, 7)), "15 splits"),
    (lambda values: values.__setitem__((0, 2), "nan-ish"), "unparsed"),
])
def test_read_splits_missing_or_garbled_fails(change, message):
    values = signed_splits(140.0)
    change(values)
    with pytest.raises(MeasurementError, match=message):
        read_splits(read_log(values))


def test_error_pct_in_both_orders():
    assert error_pct(150.0, 100.0) == pytest.approx(50.0)
    assert error_pct(100.0, 150.0) == pytest.approx(100 / 3)
    with pytest.raises(MeasurementError):
        error_pct(100.0, 0.0)


def test_figures():
    log = "noise\ni_cell_ua = 39.2971\nc_sense_ff = 157\n"
    assert figures(log, ["i_cell_ua", "c_sense_ff"], "x") == {"i_cell_ua": 39.2971, "c_sense_ff": 157.0}
    with pytest.raises(MeasurementError, match="no lag_ps"):
        figures(log, ["lag_ps"], "x")
    with pytest.raises(MeasurementError, match="twice"):
        figures(log + "c_sense_ff = 150\n", ["c_sense_ff"], "x")
    with pytest.raises(MeasurementError, match="unparsed"):
        figures("c_sense_ff = failed\n", ["c_sense_ff"], "x")


def test_offset_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 num_threads=1\n.temp 27\n")
    text = offset_header(header, 17)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=17 num_threads=1" in text
    header.write_text(".temp 27\n")
    with pytest.raises(MeasurementError):
        offset_header(header, 2)


MISMATCH = """# made up
bench,corner,figure,samples,mean,sigma,min,max
readspread,tt,i_cell_ua,30,40,0.8,38,42
readspread,tt,wl_sae_ps,30,770,8.5,740,780
readspread,ss,i_cell_ua,30,34,0.7,32,35
readspread,ss,wl_sae_ps,30,1080,25,1015,1125
cellrun,tt,i_cell_ua,30,40,0.5,39,41
offset,tt,offset_mv,30,0.2,6.1,-12,14
offset,ss,offset_mv,30,-0.4,7.3,-15,16
"""


def test_mismatch_sigmas(tmp_path):
    record = tmp_path / "mismatch.csv"
    record.write_text(MISMATCH)
    assert mismatch.sigmas("tt", record) == (0.8, 8.5)
    assert mismatch.sigmas("ss", record) == (0.7, 25.0)
    with pytest.raises(MeasurementError, match="ff"):
        mismatch.sigmas("ff", record)
    with pytest.raises(MeasurementError, match="missing"):
        mismatch.sigmas("tt", tmp_path / "none.csv")


def test_mismatch_offset_and_spread(tmp_path):
    record = tmp_path / "mismatch.csv"
    record.write_text(MISMATCH)
    assert mismatch.offset_sigma("tt", record) == 6.1
    assert mismatch.offset_sigma("ss", record) == 7.3
    assert mismatch.spread("ss", record) == Spread(0.7, 25.0, 7.3)
    record.write_text(MISMATCH.replace("offset,ss,offset_mv,30,-0.4,7.3", "offset,ss,offset_mv,30,-0.4,seven"))
    with pytest.raises(MeasurementError, match="unparsed"):
        mismatch.offset_sigma("ss", record)
    record.write_text("\n".join(line for line in MISMATCH.splitlines() if not line.startswith("offset,tt")))
    with pytest.raises(MeasurementError, match="offset"):
        mismatch.spread("tt", record)


POINT = {"i_cell_ua": 40.0, "c_sense_ff": 160.0, "lag_ps": 100.0,
         "cell_sae_ps_code0": 600.0, "cell_sae_ps_code7": 1300.0, "offset_sigma_mv": 5.0}


def test_development_between_codes_0_and_7():
    assert development_at(0, POINT) == pytest.approx(500.0)
    assert development_at(7, POINT) == pytest.approx(1200.0)
    assert development_at(3, POINT) == pytest.approx(800.0)


def test_sweep_points_and_rows(tmp_path):
    record = tmp_path / "mismatch.csv"
    record.write_text(MISMATCH)
    for name, current in (("tt_temp_27.0_vdd_1.8", 40.0), ("ss_temp_125.0_vdd_1.62", 20.0)):
        run = tmp_path / "spec" / "sweepblocks" / name
        run.mkdir(parents=True)
        point = dict(POINT, i_cell_ua=current)
        run.joinpath("command.log").write_text("".join(f"{key} = {value}\n" for key, value in point.items()))
    points = read_points(tmp_path)
    assert set(points) == {("tt", 1.8, 27.0), ("ss", 1.62, 125.0)}
    table = rows(points, record)
    assert len(table) == 16
    tt_code0 = [row for row in table if row[0] == "tt" and row[3] == 0][0]
    ss_code0 = [row for row in table if row[0] == "ss" and row[3] == 0][0]
    assert tt_code0[4] == pytest.approx(125.0)
    assert ss_code0[4] == pytest.approx(62.5)
    assert ss_code0[6] > tt_code0[6]


def test_sweep_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "sweepblocks" / "tt_temp_27.0_vdd_1.8").mkdir(parents=True)
    with pytest.raises(MeasurementError, match="missing"):
        read_points(tmp_path)
