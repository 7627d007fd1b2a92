"""Converter post-script tests"""
import shutil

import pytest

import adc_codes
import adc_power
from adc_metrics import MeasurementError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, **files):
    for name, case in files.items():
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_codes_of_an_ideal_run(tmp_path):
    _, figures = adc_codes.report(run_folder(tmp_path, **{"codes.txt": "codes_ideal.txt"}))
    assert figures["max_error_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert figures["levels"] == 6
    assert figures["sweeps"] == 0
    assert "missing_codes" not in figures


def test_codes_of_a_dead_bit_one(tmp_path):
    _, figures = adc_codes.report(run_folder(tmp_path, **{"codes.txt": "codes_dead_lsb.txt"}))
    assert figures["missing_codes"] == 4
    assert figures["sweeps"] == 1
    assert figures["max_error_lsb"] > 1.0


def test_codes_counts_missing_codes_only_inside_sweeps(tmp_path):
    _, figures = adc_codes.report(run_folder(tmp_path, **{"codes.txt": "codes_coarse_and_fine.txt"}))
    assert figures["sweeps"] == 2
    assert figures["missing_codes"] == 1


def test_codes_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        adc_codes.report(tmp_path)
    with pytest.raises(MeasurementError):
        adc_codes.report(run_folder(tmp_path, **{"codes.txt": "codes_garbled.txt"}))


def test_power_shares_from_a_run(tmp_path):
    power = adc_power.shares(run_folder(tmp_path, **{"charges.txt": "charges_tt.txt"}))
    assert power["vdda"] == pytest.approx(9.0)
    assert power["vddd"] == pytest.approx(54.0)
    assert power["vrefp"] == pytest.approx(1.0)
    assert power["vcm"] == pytest.approx(1.0 / 3)
    assert power["total"] == pytest.approx(64.0 + 1.0 / 3)


def test_power_of_a_run_with_a_source_missing(tmp_path):
    with pytest.raises(MeasurementError, match="vcm"):
        adc_power.shares(run_folder(tmp_path, **{"charges.txt": "charges_short.txt"}))
    with pytest.raises(MeasurementError):
        adc_power.shares(tmp_path / "absent")


def test_power_cli_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        adc_power.main()
    assert stop.value.code != 0
