import numpy as np
import pytest

from rqmeasure.pattern import Edge, analyse, compare, differences, main, read_points, read_sequence
from rqmeasure.waveform import MeasurementError, read_wrdata

VDD = 1.8
PERIOD = 8e-9
STEP = 10e-12


def ramp(time, at, start, end, width=50e-12):
    """A straight edge from start to end beginning at a time."""
    share = np.clip((time - at) / width, 0, 1)
    return start + (end - start) * share


def waveform(reads, stop=None):
    """Synthetic record of a read sequence.

    reads: list of (t_rise, data, q_delay, sae_delay, split_mv); q_delay None
    leaves Q where it was, sae_delay None keeps sense enable low.
    """
    stop = stop or reads[-1][0] + PERIOD
    time = np.arange(0, stop + STEP, STEP)
    columns = {"time": time, "v(clk)": np.zeros_like(time), "v(xdut.sae)": np.zeros_like(time)}
    q = [np.zeros_like(time) for _ in range(8)]
    sbl = [np.full_like(time, VDD) for _ in range(8)]
    sblb = [np.full_like(time, VDD) for _ in range(8)]
    previous = 0
    for t_rise, data, q_delay, sae_delay, split_mv in reads:
        columns["v(clk)"] += ramp(time, t_rise, 0, VDD) - ramp(time, t_rise + 4e-9, 0, VDD)
        if sae_delay is not None:
            columns["v(xdut.sae)"] += ramp(time, t_rise + sae_delay, 0, VDD) - ramp(time, t_rise + 4e-9, 0, VDD)
        for j in range(8):
            bit = (data >> j) & 1
            low = sbl[j] if bit == 0 else sblb[j]
            window = (time > t_rise) & (time < t_rise + 4e-9)
            low[window] = VDD - split_mv / 1000
            if q_delay is not None:
                old = (previous >> j) & 1
                q[j] += ramp(time, t_rise + q_delay, 0, (bit - old) * VDD)
        if q_delay is not None:
            previous = data
    for j in range(8):
        columns[f"v(q{j})"] = q[j]
        columns[f"v(xdut.sbl{j})"] = sbl[j]
        columns[f"v(xdut.sblb{j})"] = sblb[j]
    return columns


def edges_of(reads, timed=True):
    edges = [Edge(t, "R", 0, data, timed and k > 0, "") for k, (t, data, *_rest) in enumerate(reads)]
    return edges


def test_known_access_and_split():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 100), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    result = analyse(waveform(reads), edges_of(reads), VDD)
    assert result.errors == 0
    # q crosses half swing 25 ps into its edge, the clock 25 ps into its own
    assert result.access_ns == pytest.approx(1.5, abs=0.02)
    assert result.split_min_mv == pytest.approx(100, abs=1)
    assert result.split_max_mv == pytest.approx(120, abs=1)


@pytest.mark.parametrize("order", [(1.2e-9, 1.7e-9), (1.7e-9, 1.2e-9)])
def test_worst_access_in_both_orders(order):
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 150),
             (18e-9, 0x55, order[0], 0.5e-9, 90),
             (26e-9, 0xAA, order[1], 0.5e-9, 210)]
    result = analyse(waveform(reads), edges_of(reads), VDD)
    assert result.access_ns == pytest.approx(1.7, abs=0.02)
    assert result.split_min_mv == pytest.approx(90, abs=1)
    assert result.split_max_mv == pytest.approx(210, abs=1)


@pytest.mark.parametrize("splits", [(90, 210), (210, 90)])
def test_split_extremes_in_both_orders(splits):
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 150),
             (18e-9, 0x55, 1.0e-9, 0.5e-9, splits[0]),
             (26e-9, 0xAA, 1.0e-9, 0.5e-9, splits[1])]
    result = analyse(waveform(reads), edges_of(reads), VDD)
    assert result.split_min_mv == pytest.approx(90, abs=1)
    assert result.split_max_mv == pytest.approx(210, abs=1)


def test_split_of_wrong_sign_is_negative():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100), (18e-9, 0x55, 1.0e-9, 0.5e-9, 100)]
    columns = waveform(reads)
    # swap the sense lines of bit 0 so its split opposes the data
    columns["v(xdut.sbl0)"], columns["v(xdut.sblb0)"] = columns["v(xdut.sblb0)"], columns["v(xdut.sbl0)"]
    result = analyse(columns, edges_of(reads), VDD)
    assert result.split_min_mv == pytest.approx(-100, abs=1)


def test_missing_sense_enable_is_an_error_per_bit():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100), (18e-9, 0x55, 1.0e-9, None, 100),
             (26e-9, 0xAA, 1.0e-9, 0.5e-9, 100)]
    result = analyse(waveform(reads), edges_of(reads), VDD)
    assert result.errors == 8


def test_read_without_q_transition_is_an_error():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100),
             (18e-9, 0x55, 1.0e-9, 0.5e-9, 100),
             (26e-9, 0xAA, 1.0e-9, 0.5e-9, 100)]
    columns = waveform(reads)
    # bit 0 stuck low: wrong after the second read, no edge in the third
    columns["v(q0)"] = np.zeros_like(columns["time"])
    result = analyse(columns, edges_of(reads), VDD)
    assert result.errors == 2
    assert result.access_ns == pytest.approx(1.0, abs=0.02)


def test_late_edge_of_wrong_direction_is_an_error():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100), (18e-9, 0x55, 1.0e-9, 0.5e-9, 100)]
    columns = waveform(reads)
    columns["v(q0)"] = VDD - columns["v(q0)"]
    result = analyse(columns, edges_of(reads), VDD)
    assert result.errors == 2


def test_timed_read_of_held_value_fails():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100), (18e-9, 0xAB, 1.0e-9, 0.5e-9, 100)]
    with pytest.raises(MeasurementError, match="already holds"):
        analyse(waveform(reads), edges_of(reads), VDD)


def test_short_record_fails():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100), (18e-9, 0x55, 1.0e-9, 0.5e-9, 100)]
    columns = waveform(reads, stop=20e-9)
    edges = edges_of(reads) + [Edge(26e-9, "R", 0, 0xAA, True, "")]
    with pytest.raises(MeasurementError, match="record ends"):
        analyse(columns, edges, VDD)


def test_missing_column_fails():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.5e-9, 100), (18e-9, 0x55, 1.0e-9, 0.5e-9, 100)]
    columns = waveform(reads)
    del columns["v(xdut.sblb3)"]
    with pytest.raises(MeasurementError, match="sblb3"):
        analyse(columns, edges_of(reads), VDD)


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reads_named_columns(tmp_path):
    path = write(tmp_path / "w.dat", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    columns = read_wrdata(path, required=["v(a)"])
    assert list(columns["v(b)"]) == [2, 4, 6]


@pytest.mark.parametrize("text, message", [
    (" time v(a)\n 0 1\n 1e-9 x\n 2e-9 2\n", "unparsed"),
    (" time v(a)\n 0 1\n 1e-9\n 2e-9 2\n", "fields"),
    (" v(a) time\n 0 1\n 1 2\n 2 3\n", "header"),
    (" time v(a)\n 2e-9 1\n 1e-9 2\n 3e-9 2\n", "backwards"),
    (" time v(a)\n", "no data"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(write(tmp_path / "w.dat", text))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "none.dat")
    with pytest.raises(MeasurementError, match="missing"):
        read_sequence(tmp_path / "none.csv")


def test_garbled_sequence_fails(tmp_path):
    path = write(tmp_path / "s.csv", "t_rise_ns,op,addr,data,timed,phase\n10,R,zero,5,0,x\n")
    with pytest.raises(MeasurementError, match="unparsed"):
        read_sequence(path)


def test_main_fails_without_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main([]) == 1
    assert "pattern.dat is missing" in capsys.readouterr().err


def test_main_reads_the_named_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write(tmp_path / "pattern.dat", "time v(clk)\n0 0\n1e-9 0\n")
    assert main(["subblock"]) == 1
    assert "subblock.dat is missing" in capsys.readouterr().err


def test_main_fails_for_an_unknown_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write(tmp_path / "nobench.dat", "time v(clk)\n0 0\n1e-9 0\n")
    assert main(["nobench"]) == 1
    assert "nobench_sequence.csv is missing" in capsys.readouterr().err


def shift_case(hold_delay, wake_delay):
    reads = [(10e-9, 0x55, 1e-9, 1.0e-9, 120), (18e-9, 0xAA, 1e-9, 1.2e-9, 120),
             (26e-9, 0x55, 1e-9, hold_delay, 120), (34e-9, 0xAA, 1e-9, wake_delay, 120)]
    phases = ["read_checkerboard", "read_checkerboard", "read_cen_hold", "read_inverse"]
    addresses = [31, 0, 31, 0]
    edges = [Edge(t, "R", addr, data, k > 0, phase)
             for k, ((t, data, *_rest), phase, addr) in enumerate(zip(reads, phases, addresses))]
    return analyse(waveform(reads), edges, VDD)


def test_sae_shifts_against_the_same_word():
    result = shift_case(1.1e-9, 1.15e-9)
    assert result.sae_shift_hold_ps == pytest.approx(100, abs=2)
    assert result.sae_shift_wake_ps == pytest.approx(-50, abs=2)


def test_sae_shifts_keep_their_sign():
    result = shift_case(0.9e-9, 1.3e-9)
    assert result.sae_shift_hold_ps == pytest.approx(-100, abs=2)
    assert result.sae_shift_wake_ps == pytest.approx(100, abs=2)


def test_sae_shifts_absent_without_those_phases():
    reads = [(10e-9, 0x55, 1e-9, 1e-9, 120), (18e-9, 0xAA, 1e-9, 1e-9, 120)]
    result = analyse(waveform(reads), edges_of(reads), VDD)
    assert result.sae_shift_hold_ps is None and result.sae_shift_wake_ps is None


def test_sae_shift_without_reference_read_fails():
    reads = [(10e-9, 0x55, 1e-9, 1e-9, 120), (18e-9, 0xAA, 1e-9, 1e-9, 120)]
    edges = [Edge(10e-9, "R", 3, 0x55, False, "priming"), Edge(18e-9, "R", 3, 0xAA, True, "read_cen_hold")]
    with pytest.raises(MeasurementError, match="no checkerboard read of word 3"):
        analyse(waveform(reads), edges, VDD)


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_points_known_answer():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 100), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    points = read_points(waveform(reads), edges_of(reads), VDD)
    assert sorted(points) == [0, 1]
    # the 50 % point of a 50 ps edge lies 25 ps after its start
    assert points[0][0] == pytest.approx(0.625e-9, abs=2e-12)
    assert points[1][1] == pytest.approx(120, abs=0.5)


def test_compare_finds_shift_and_split_in_both_orders():
    base = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 100), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    moved = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 100), (18e-9, 0x55, 1.5e-9, 0.72e-9, 112)]
    edges = edges_of(base)
    first = read_points(waveform(base), edges, VDD)
    second = read_points(waveform(moved), edges, VDD)
    count, sae, split = compare(first, second)
    assert count == 2
    assert sae == pytest.approx(20, abs=2)
    assert split == pytest.approx(-8, abs=0.5)
    count, sae, split = compare(second, first)
    assert sae == pytest.approx(-20, abs=2)
    assert split == pytest.approx(8, abs=0.5)


def test_read_points_of_a_short_record():
    reads = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 100), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    columns = waveform(reads)
    keep = columns["time"] <= 19e-9
    short = {name: values[keep] for name, values in columns.items()}
    edges = edges_of(reads) + [Edge(26e-9, "W", 0, 0, False, "")]
    assert sorted(read_points(short, edges, VDD)) == [0]


def test_read_points_fail_without_sense_enable():
    reads = [(10e-9, 0xAA, 1.0e-9, None, 100), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    with pytest.raises(MeasurementError):
        read_points(waveform(reads), edges_of(reads), VDD)


def test_differences_spread_in_both_orders():
    reference = {0: (1.0e-9, 100.0), 1: (1.1e-9, 120.0), 2: (1.2e-9, 90.0)}
    run = {0: (1.02e-9, 96.0), 1: (1.05e-9, 121.0), 2: (1.3e-9, 80.0), 5: (2e-9, 10.0)}
    sae, split, smallest = differences(reference, run)
    assert sae == pytest.approx((-50, 20, 100), abs=1e-6)
    assert split == pytest.approx((-10, -4, 1), abs=1e-9)
    assert smallest == (90.0, 80.0)
    sae, split, smallest = differences(run, reference)
    assert sae == pytest.approx((-100, -20, 50), abs=1e-6)
    assert split == pytest.approx((-1, 4, 10), abs=1e-9)
    assert smallest == (80.0, 90.0)
    with pytest.raises(MeasurementError):
        differences({0: (1e-9, 100.0)}, {1: (1e-9, 100.0)})


def test_compare_fails_with_no_common_read():
    with pytest.raises(MeasurementError):
        compare({0: (1e-9, 100.0)}, {1: (1e-9, 100.0)})


def test_compare_command(tmp_path, capsys):
    base = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 100), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    moved = [(10e-9, 0xAA, 1.0e-9, 0.6e-9, 103), (18e-9, 0x55, 1.5e-9, 0.7e-9, 120)]
    sequence = tmp_path / "sequence.csv"
    sequence.write_text("t_rise_ns,op,addr,data,timed,phase\n10,R,0,170,0,a\n18,R,1,85,1,a\n")
    write_record(tmp_path / "reference.dat", waveform(base))
    write_record(tmp_path / "run.dat", waveform(moved))
    assert main(["compare", str(tmp_path / "reference.dat"), str(tmp_path / "run.dat"), "1.8", str(sequence)]) == 0
    out = capsys.readouterr().out
    assert "reads_compared = 2" in out
    assert "split_difference_max_mv = 3.00" in out
    assert "split_difference_high_mv = 3.00" in out
    assert "split_difference_low_mv = 0.00" in out
    assert "split_smallest_reference_mv = 100.00" in out
    assert "split_smallest_run_mv = 103.00" in out
    (tmp_path / "run.dat").write_text("time v(clk)\n0 0\n1e-9 garbled\n")
    assert main(["compare", str(tmp_path / "reference.dat"), str(tmp_path / "run.dat"), "1.8", str(sequence)]) == 1
    assert main(["compare", str(tmp_path / "reference.dat"), str(tmp_path / "missing.dat"), "1.8", str(sequence)]) == 1
