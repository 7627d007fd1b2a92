"""Decision-time sweep reader"""
import pytest

from plot_decision import SweepError, read_delays

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_known_points_sorted_by_input(tmp_path):
    path = write(tmp_path, "comparator_delay_time,ss_cold dv=0.01,5.3,ns,layout\n"
                           "comparator_delay_time,ss_cold dv=0.0005,7.2,ns,layout\n"
                           "comparator_delay_time,tt dv=0.0005,3.8,ns,layout\n")
    assert read_delays(path, "ss_cold") == [(1.0, 7.2), (20.0, 5.3)]
    assert read_delays(path, "tt") == [(1.0, 3.8)]


def test_input_is_twice_the_half_input(tmp_path):
    path = write(tmp_path, "comparator_delay_time,tt dv=0.25,1.5,ns,layout\n")
    assert read_delays(path, "tt") == [(500.0, 1.5)]


def test_other_rows_are_left_out(tmp_path):
    path = write(tmp_path, "other_row,tt dv=0.001,99,ns,layout\n"
                           "comparator_delay_time,tt dv=0.001,3.7,ns,layout\n")
    assert read_delays(path, "tt") == [(2.0, 3.7)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(SweepError):
        read_delays(tmp_path / "values.csv", "tt")


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "comparator_delay_time,tt dv=0.001,fast,ns,layout\n")
    with pytest.raises(SweepError):
        read_delays(path, "tt")


def test_missing_input_fails(tmp_path):
    path = write(tmp_path, "comparator_delay_time,tt,3.7,ns,layout\n")
    with pytest.raises(SweepError):
        read_delays(path, "tt")


def test_no_values_at_corner_fails(tmp_path):
    path = write(tmp_path, "comparator_delay_time,tt dv=0.001,3.7,ns,layout\n")
    with pytest.raises(SweepError):
        read_delays(path, "ss_cold")
