import pytest

from rqmeasure.spread import collect, figure, main, summary
from rqmeasure.waveform import MeasurementError


def sample(root, corner, index, text):
    folder = root / "spec" / "readspread" / f"{corner}_sample_{index}"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_last_printed_value_is_taken():
    assert figure("split_min_mv = 1.0\nsplit_min_mv = 120.5\n", "split_min_mv") == 120.5


def test_known_mean_and_sigma():
    count, mean, sigma, low, high = summary([100.0, 110.0, 120.0])
    assert (count, mean, low, high) == (3, 110.0, 100.0, 120.0)
    assert sigma == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[90.0, 130.0, 110.0], [130.0, 90.0, 110.0]])
def test_extremes_in_both_orders(values):
    assert summary(values)[3:] == (90.0, 130.0)


def test_corners_are_kept_apart(tmp_path):
    sample(tmp_path, "tt", 1, "i_cell_ua = 40\n")
    sample(tmp_path, "tt", 2, "i_cell_ua = 42\n")
    sample(tmp_path, "ss", 1, "i_cell_ua = 30\n")
    table = collect(tmp_path, "readspread", ["i_cell_ua"])
    assert table == {"tt": {"i_cell_ua": [40.0, 42.0]}, "ss": {"i_cell_ua": [30.0]}}


@pytest.mark.parametrize("text, message", [
    ("other = 1\n", "no line"),
    ("i_cell_ua = \n", "not a number"),
    ("i_cell_ua = 4x2\n", "not a number"),
    ("i_cell_ua = nan\n", "not a number"),
])
def test_missing_or_garbled_figure_fails(tmp_path, text, message):
    sample(tmp_path, "tt", 1, text)
    with pytest.raises(MeasurementError, match=message):
        collect(tmp_path, "readspread", ["i_cell_ua"])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        collect(tmp_path, "readspread", ["i_cell_ua"])


def test_one_sample_is_no_spread():
    with pytest.raises(MeasurementError, match="two or more"):
        summary([1.0])


def test_wrong_sample_count_fails(tmp_path, capsys):
    sample(tmp_path, "tt", 1, "i_cell_ua = 40\n")
    sample(tmp_path, "tt", 2, "i_cell_ua = 42\n")
    assert main([str(tmp_path), "readspread", "i_cell_ua", "--samples", "30"]) == 1
    assert "2 samples" in capsys.readouterr().err
    assert main([str(tmp_path), "readspread", "i_cell_ua", "--samples", "2"]) == 0
    assert "readspread,tt,i_cell_ua,2,41,1.414,40,42" in capsys.readouterr().out
