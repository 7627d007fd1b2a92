"""Model record and plot script tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_records
from test_adc_model import known_parameters, write_record

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"


def test_ramp_passes_both_ends_of_full_scale():
    inputs = model_records.ramp(1001)
    assert inputs[0] == pytest.approx(-1.02) and inputs[-1] == pytest.approx(1.02)
    assert np.all(np.diff(inputs) > 0)


def test_density_of_a_binary_array_is_flat():
    parameters = known_parameters()
    parameters.unit_sigma = 0.0
    dnl, inl = model_records.density(parameters, 1, samples=1 << 20, chunk=1 << 18)
    print(f"DNL {np.abs(dnl).max():.4f} LSB, INL {np.abs(inl).max():.4f} LSB")
    assert np.abs(dnl).max() < 0.1 and np.abs(inl).max() < 0.1


def test_density_sees_a_short_msb():
    # The comparator's noise would let a few samples into the missing codes, so it is
    # turned down by a large gain.
    parameters = known_parameters()
    parameters.unit_sigma = 0.0
    parameters.gain = 1e6
    for side in (parameters.caps_p, parameters.caps_n):
        side[9] *= 255 / 256
    parameters.total_p -= 2 * 10e-15 * 0.5
    parameters.total_n -= 2 * 10e-15 * 0.5
    dnl, _ = model_records.density(parameters, 1, samples=1 << 20, chunk=1 << 18)
    print(f"codes 511 and 512: {dnl[510]:.3f} {dnl[511]:.3f} LSB")
    assert dnl[510] == pytest.approx(-1.0, abs=0.01) and dnl[511] == pytest.approx(-1.0, abs=0.01)


def test_corner_figures_of_a_record(tmp_path):
    from adc_model import read_record
    figures = model_records.corner_figures(read_record(write_record(tmp_path)), range(1, 3))
    assert figures["corner"] == "ss_cold"
    assert all(58.0 < value < 62.0 for value in figures["sndr"])
    assert figures["gain"] == pytest.approx(10.0)


@pytest.mark.parametrize("command", [["density"], ["spectrum"], ["corners"]])
def test_records_of_a_missing_or_garbled_record_fail(tmp_path, command):
    (tmp_path / "bad.json").write_text("[1, 2")
    for path in (tmp_path / "absent.json", tmp_path / "bad.json"):
        result = subprocess.run([sys.executable, str(SCRIPTS / "model_records.py")] + command
                                + [str(path)], capture_output=True, text=True)
        assert result.returncode != 0
        assert "model_records:" in result.stderr


def test_plots_of_a_record(tmp_path):
    record = write_record(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPTS / "plot_model.py"), str(record),
                             str(tmp_path / "plots")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("model_spectrum.png", "model_dnl_inl.png", "sndr_frequency.png"):
        path = tmp_path / "plots" / name
        assert path.stat().st_size < 100_000
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plots_with_a_garbled_sine_record_fail(tmp_path):
    record = write_record(tmp_path)
    sine = tmp_path / "sine.json"
    sine.write_text("{not json")
    result = subprocess.run([sys.executable, str(SCRIPTS / "plot_model.py"), str(record),
                             str(tmp_path / "plots"), "--sines", str(sine)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "not JSON" in result.stderr


def test_plots_of_a_missing_record_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "plot_model.py"),
                             str(tmp_path / "absent.json"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot_model:" in result.stderr


def test_comparator_noise_can_be_set_in_place_of_equation_14():
    from model.converter import Converter
    for excess in (1.0, 1.735):
        measured = known_parameters()
        measured.noise_excess = excess
        parameters = model_records.with_comparator_noise(measured, 0.5e-3)
        converter = Converter(parameters, 1, ("comparator_noise",))
        assert converter.noise_v * converter.attenuation == pytest.approx(0.5e-3, rel=1e-9)
        assert parameters.drop_v == known_parameters().drop_v


def test_corners_write_each_records_sndr_against_frequency(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "OUTPUT", tmp_path / "records")
    model_records.corners_main([write_record(tmp_path)], range(1, 2))
    lines = (tmp_path / "records" / "frequency_ss_cold.csv").read_text().splitlines()
    assert lines[0] == "frequency_per_rate,sndr_db,enob_bits"
    assert lines[1:] == ["0.100000,60.500,9.7575", "0.300000,59.000,9.5083", "0.500000,55.000,8.8439"]


def test_frequency_plot_takes_transistor_points(tmp_path):
    import plot_model
    from adc_model import read_record
    data = read_record(write_record(tmp_path))
    path = tmp_path / "sweep.png"
    plot_model.plot_frequency([data], [("ss_cold", 0.484, 50.2), ("tt", 0.109, 61.0)], path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
