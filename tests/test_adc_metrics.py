"""Converter measurement tests"""
import pytest

from adc_metrics import (LSB_V, MeasurementError, code_centre_lsb, code_errors_lsb,
                         energy_shares_fj, ideal_code, max_error_offset_removed,
                         fine_sweeps, missing_codes, power_shares_uw, read_named, read_table,
                         read_json, spice_subcircuits)

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def test_lsb_is_two_volts_over_1024():
    assert LSB_V == pytest.approx(1.953125e-3)


def test_ideal_code_at_zero_and_half_lsb():
    assert ideal_code(0.0) == 512
    assert ideal_code(0.5 * LSB_V) == 512
    assert ideal_code(-0.5 * LSB_V) == 511


def test_ideal_code_clips_at_full_scale():
    assert ideal_code(5.0) == 1023
    assert ideal_code(-5.0) == 0


def test_code_centres():
    assert code_centre_lsb(512) == 0.5
    assert code_centre_lsb(511) == -0.5
    assert code_centre_lsb(0) == -511.5
    with pytest.raises(MeasurementError):
        code_centre_lsb(1024)


def test_code_error_sign_and_size():
    level = code_centre_lsb(700) * LSB_V
    assert code_errors_lsb([level], [702]) == [pytest.approx(2.0)]
    assert code_errors_lsb([level], [699]) == [pytest.approx(-1.0)]


def test_offset_removed_uses_the_median():
    levels = [code_centre_lsb(code) * LSB_V for code in (100, 300, 500, 700, 900)]
    worst, median = max_error_offset_removed(levels, [103, 303, 503, 704, 903])
    assert median == pytest.approx(3.0)
    assert worst == pytest.approx(1.0)


def test_worst_error_found_in_either_order():
    levels = [code_centre_lsb(code) * LSB_V for code in (100, 500, 900)]
    forward, _ = max_error_offset_removed(levels, [100, 500, 902])
    backward, _ = max_error_offset_removed(levels[::-1], [902, 500, 100])
    assert forward == backward == pytest.approx(2.0)
    low, _ = max_error_offset_removed(levels, [97, 500, 900])
    assert low == pytest.approx(3.0)


def test_code_errors_reject_bad_input():
    with pytest.raises(MeasurementError):
        code_errors_lsb([0.0, 0.1], [512])
    with pytest.raises(MeasurementError):
        code_errors_lsb([], [])
    with pytest.raises(MeasurementError):
        code_errors_lsb([0.0], [512.5])
    with pytest.raises(MeasurementError):
        code_errors_lsb([float("nan")], [512])


def test_missing_codes_of_a_dead_bit_one():
    rows = read_table(CASES / "codes_dead_lsb.txt", 2)
    assert missing_codes([row[1] for row in rows]) == [509, 510, 513, 514]


def test_missing_codes_none_when_complete():
    assert missing_codes([514, 512, 513, 512]) == []
    assert missing_codes([512, 514]) == [513]
    with pytest.raises(MeasurementError):
        missing_codes([])
    with pytest.raises(MeasurementError):
        missing_codes([1024])


def test_energy_shares():
    shares = energy_shares_fj({"preamp": 40e-15 * 10, "latch": 20e-15 * 10}, 1.8, 10)
    assert shares["preamp"] == pytest.approx(72.0)
    assert shares["latch"] == pytest.approx(36.0)
    assert shares["total"] == pytest.approx(108.0)


def test_energy_shares_reject_bad_input():
    with pytest.raises(MeasurementError):
        energy_shares_fj({"preamp": -1e-15}, 1.8, 1)
    with pytest.raises(MeasurementError):
        energy_shares_fj({"preamp": 1e-15}, 1.8, 0)
    with pytest.raises(MeasurementError):
        energy_shares_fj({}, 1.8, 1)
    with pytest.raises(MeasurementError):
        energy_shares_fj({"preamp": "x"}, 1.8, 1)


def test_power_shares():
    shares = power_shares_uw({"vdda": 3e-11, "vcm": -2e-12}, {"vdda": 1.8, "vcm": 0.5}, 1e-6,
                             references=("vcm",))
    assert shares["vdda"] == pytest.approx(54.0)
    assert shares["vcm"] == pytest.approx(1.0)
    assert shares["total"] == pytest.approx(55.0)


def test_power_shares_reject_a_rail_that_returns_charge():
    with pytest.raises(MeasurementError):
        power_shares_uw({"vdda": -3e-11}, {"vdda": 1.8}, 1e-6)
    with pytest.raises(MeasurementError):
        power_shares_uw({"vdda": 3e-11}, {"vddd": 1.8}, 1e-6)
    with pytest.raises(MeasurementError):
        power_shares_uw({"vdda": 3e-11}, {"vdda": 1.8}, 0)


def test_read_table_fails_on_garbled_rows(tmp_path):
    with pytest.raises(MeasurementError, match="not a number"):
        read_table(CASES / "codes_garbled.txt", 2)
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "absent.txt", 2)
    short = tmp_path / "short.txt"
    short.write_text("0.1\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_table(short, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("# level_v code\n")
    with pytest.raises(MeasurementError, match="no rows"):
        read_table(empty, 2)


def test_read_named():
    rows = read_named(CASES / "charges_tt.txt")
    assert rows["vdda"] == [-1.5e-11, 1.8]
    assert rows["duration_s"] == [3e-06]


def test_fine_sweeps_split_at_steps_over_half_an_lsb():
    lsb = LSB_V
    levels = [0.0, 0.5 * lsb, 1.0 * lsb, 3.0 * lsb, 10 * lsb, 10.5 * lsb]
    codes = [512, 512, 513, 514, 522, 522]
    assert fine_sweeps(levels, codes) == [[512, 512, 513], [522, 522]]
    assert fine_sweeps(list(reversed(levels)), list(reversed(codes))) == [[512, 512, 513], [522, 522]]
    assert fine_sweeps([0.0, 0.6 * lsb], [512, 512]) == []
    with pytest.raises(MeasurementError):
        fine_sweeps([0.0], [512, 513])


# SPICE netlists
def test_spice_subcircuits_joins_continuations_and_drops_comments():
    text = ("* title\n.subckt Top A b\nX1 a B c sky130_fd_pr__nfet_01v8 w=1 $ note\n+ l=0.15\n"
            "C1 a 0 1f ; wire\n.ends\n.subckt leaf p\n.ends leaf\n")
    cells = spice_subcircuits(text)
    assert cells["top"] == (["a", "b"], [["x1", "a", "b", "c", "sky130_fd_pr__nfet_01v8", "w=1",
                                          "l=0.15"], ["c1", "a", "0", "1f"]])
    assert cells["leaf"] == (["p"], [])


@pytest.mark.parametrize("text", ["+ x1 a b\n", ".subckt a\n.subckt b\n.ends\n", ".ends\n",
                                  ".subckt a x\nr1 x 0 1k\n"])
def test_spice_subcircuits_refuses_broken_structure(text):
    with pytest.raises(MeasurementError):
        spice_subcircuits(text)


def test_json_record_reads_and_fails_when_missing_or_garbled(tmp_path):
    path = tmp_path / "record.json"
    path.write_text('{"sndr_db": 60.1}')
    assert read_json(path) == {"sndr_db": 60.1}
    path.write_text('{"sndr_db": ')
    with pytest.raises(MeasurementError, match="not JSON"):
        read_json(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        read_json(tmp_path / "absent.json")
