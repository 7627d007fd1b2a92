"""adc_model reader and deck tests"""
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import adc_model
from adc_metrics import MeasurementError
from input_path import copy_columns

CASES = Path(__file__).resolve().parent / "cases"


def case(tmp_path, name, target):
    shutil.copy(CASES / name, tmp_path / target)
    return tmp_path / target


# DAC run
def test_dac_caps_of_a_known_array(tmp_path):
    caps_p, caps_n, total_p, total_n, values = adc_model.read_dac_caps(
        case(tmp_path, "model_dac_caps.txt", "dac_caps.txt"))
    assert caps_p[9] == pytest.approx(2.56e-12) and caps_n[1] == pytest.approx(10e-15)
    assert caps_p[0] == pytest.approx(10e-15)
    assert (total_p, total_n) == (pytest.approx(5.2e-12), pytest.approx(5.3e-12))
    assert adc_model.unit_sigma(values, caps_p, caps_n) == pytest.approx(0.00235)


@pytest.mark.parametrize("name", ["model_dac_caps_garbled.txt", "model_dac_caps_short.txt",
                                  "model_dac_caps_overfull.txt"])
def test_dac_caps_garbled_short_or_overfull_fail(tmp_path, name):
    with pytest.raises(MeasurementError):
        adc_model.read_dac_caps(case(tmp_path, name, "dac_caps.txt"))


def test_dac_caps_missing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        adc_model.read_dac_caps(tmp_path / "dac_caps.txt")


# comparator run
def test_comparator_figures_and_mean_c_p(tmp_path):
    figures = adc_model.read_comparator(case(tmp_path, "model_comparator.txt", "comparator.txt"))
    assert figures["gain"] == pytest.approx(10.0)
    assert figures["drop_v"] == pytest.approx(0.5)
    assert figures["c_p"] == pytest.approx(20e-15)
    assert figures["window_s"] == pytest.approx(4e-9)


@pytest.mark.parametrize("name", ["model_comparator_one_point.txt", "model_comparator_garbled.txt",
                                  "model_comparator_negative_gain.txt"])
def test_comparator_short_garbled_or_negative_fails(tmp_path, name):
    with pytest.raises(MeasurementError):
        adc_model.read_comparator(case(tmp_path, name, "comparator.txt"))
    with pytest.raises(MeasurementError):
        adc_model.read_comparator(tmp_path / "absent.txt")


# input-path run
def write_copy(folder, copy, tau_s, step_v=1.0, start_s=100e-9, end_s=312.5e-9, floor_v=0.0):
    """A copy whose error across the capacitors decays from step_v with tau_s after start_s,
    named as the deck writes it."""
    names = copy_columns(copy)
    header = [name.replace(f"xc{copy}.", f"xc{copy}.xana.") for name in names]
    header = [name.replace("xana.inp_src", "inp_src").replace("xana.inn_src", "inn_src")
              for name in header]
    rows = [" ".join(header)]
    for time in np.arange(0.0, end_s, 0.1e-9):
        error = step_v if time < start_s else step_v * math.exp(-(time - start_s) / tau_s) + floor_v
        vinp, vinn = 0.9, 0.1
        values = [time, vinp, vinn]
        values += [vinp + error / 2] * 10 + [1.0]
        values += [vinn - error / 2] * 10 + [1.0]
        rows.append(" ".join(f"{value:.10e}" for value in values))
    (Path(folder) / f"copy{copy}.txt").write_text("\n".join(rows) + "\n")


def test_tracking_time_constant_of_known_copies(tmp_path):
    for copy, tau in ((1, 7e-9), (2, 12e-9), (3, 3e-9)):
        write_copy(tmp_path, copy, tau)
    taus = adc_model.read_tracking(tmp_path)
    print("time constants", [f"{tau * 1e9:.3f}" for tau in taus])
    assert taus == [pytest.approx(7e-9, rel=0.01), pytest.approx(12e-9, rel=0.01),
                    pytest.approx(3e-9, rel=0.01)]


def test_fitted_tau_of_a_falling_and_a_rising_error():
    times = np.arange(0.0, 200e-9, 0.05e-9)
    for sign in (+1, -1):
        errors = sign * 0.8 * np.exp(-times / 9e-9)
        assert adc_model.fitted_tau(times, errors, 0.0) == pytest.approx(9e-9, rel=0.01)


def test_tracking_that_never_settles_fails(tmp_path):
    write_copy(tmp_path, 1, 7e-9, floor_v=0.01)
    with pytest.raises(MeasurementError):
        adc_model.read_tracking(tmp_path, copies=1)


def test_tracking_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        adc_model.read_tracking(tmp_path, copies=1)
    write_copy(tmp_path, 1, 7e-9)
    lines = (tmp_path / "copy1.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "copy1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        adc_model.read_tracking(tmp_path, copies=1)


# transistor codes
def test_codes_of_the_levels(tmp_path):
    levels, codes = adc_model.read_codes(case(tmp_path, "model_codes.txt", "codes.txt"))
    assert codes == [25, 544, 998]
    assert levels[0] == pytest.approx(-0.9501953)


def test_codes_half_or_missing_fail(tmp_path):
    with pytest.raises(MeasurementError):
        adc_model.read_codes(case(tmp_path, "model_codes_half.txt", "codes.txt"))
    with pytest.raises(MeasurementError):
        adc_model.read_codes(tmp_path / "absent.txt")


def test_levels_are_those_of_adc_levels():
    assert adc_model.LEVEL_CODES[0] == 25 and adc_model.LEVEL_CODES[-1] == 998
    assert len(adc_model.LEVEL_CODES) == 16
    assert adc_model.LEVEL_CODES[7] + adc_model.LEVEL_CODES[8] == 1023


# model against transistors
def known_parameters():
    caps = {bit: (1 << (bit - 1)) * 10e-15 for bit in range(9, 0, -1)}
    caps[0] = 10e-15
    return adc_model.Parameters(caps_p=caps, caps_n=dict(caps), total_p=5.2e-12, total_n=5.2e-12,
                                drop_v=0.5, c_p=20e-15, gain=10.0, tau_s=5e-9,
                                window_s=adc_model.TRACK_WINDOW_S, temp_c=27.0,
                                offset_sigma_v=3e-3, unit_sigma=0.0022)


def test_a_level_two_codes_off_disagrees_and_stays_listed():
    centres = [(code - 511.5) * adc_model.LSB_V for code in (25, 544, 998)]
    rows = adc_model.compare_levels(known_parameters(), centres, [25, 545, 1000])
    assert [row["model"] for row in rows] == [25, 544, 998]
    assert [row["agree"] for row in rows] == [True, True, False]


# decks
def extracted_netlist(folder):
    path = Path(folder) / "cells.spice"
    path.write_text(".subckt rimsar_comparator inp inn clk clkb q qb vdda vss\n.ends\n")
    return str(path)


def test_levels_deck_takes_the_runs_models_and_cells(tmp_path):
    netlist = extracted_netlist(tmp_path)
    deck = adc_model.levels_deck("/run/header.spice", netlist, "/kit/hd.spice", [-0.5, 0.5])
    lines = deck.splitlines()
    assert lines[0].startswith("* rimsar whole converter")
    assert ".include /run/header.spice" in lines and f".include {netlist}" in lines
    assert not any(line.endswith("netlist/rimsar_comparator.spice") for line in lines)
    assert any(line.endswith("netlist/rimsar_analog.spice") for line in lines)
    assert ".include /kit/hd.spice" in lines
    assert "$ROOT" not in deck
    assert 'sim_args=["./cosim.vvp"]' in deck
    assert deck.count("meas tran b9") == 2


def test_dac_deck_holds_every_bottom_plate_and_measures_every_bit(tmp_path):
    deck = adc_model.dac_deck("/run/header.spice", extracted_netlist(tmp_path))
    for side in "pn":
        for bit in range(9, 0, -1):
            assert f"vb{side}{bit} xana.xdac.b{side}{bit} 0 dc 0.5 ac 0" in deck
            assert f"print cap_{side}{bit} >> dac_caps.txt" in deck
        assert f"vt{side} xana.top{side} 0 dc 1.0 ac 0" in deck
        assert f"print total_{side} >> dac_caps.txt" in deck


# record
def write_record(tmp_path, **changes):
    parameters = known_parameters()
    data = {"corner": "ss_cold", "sndr_db": 60.0,
            "parameters": adc_model.parameters_entry(parameters),
            "spectrum": {"frequency_per_rate": list(np.arange(9) / 16),
                         "power_dbfs": [-100.0] * 9},
            "dnl_lsb": [0.01] * 1022, "inl_lsb": [0.02] * 1023}
    data.update(changes)
    path = tmp_path / "adc_model.json"
    path.write_text(json.dumps(data))
    return path


def test_record_reads_back_its_parameters(tmp_path):
    data = adc_model.read_record(write_record(tmp_path))
    parameters = data["model_parameters"]
    assert parameters.caps_p[9] == pytest.approx(2.56e-12)
    assert parameters.gain == pytest.approx(10.0)
    assert data["arrays"]["dnl"].size == 1022


@pytest.mark.parametrize("changes", [{"dnl_lsb": [0.01] * 100}, {"inl_lsb": ["x"] * 1023},
                                     {"spectrum": {"frequency_per_rate": [0.0] * 9}},
                                     {"parameters": {"gain": 10.0}}])
def test_record_short_or_garbled_fails(tmp_path, changes):
    with pytest.raises(MeasurementError):
        adc_model.read_record(write_record(tmp_path, **changes))


def test_record_missing_or_not_json_fails(tmp_path):
    with pytest.raises(MeasurementError):
        adc_model.read_record(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(MeasurementError):
        adc_model.read_record(tmp_path / "bad.json")


def test_script_without_its_environment_fails(tmp_path):
    import subprocess
    import sys
    result = subprocess.run([sys.executable, str(Path(adc_model.__file__))], cwd=tmp_path,
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "not set" in result.stderr


def test_assignments_refuse_repeats_and_other_lines(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("* name = value\ngain = 10\n")
    assert adc_model.read_assignments(path) == {"gain": 10.0}
    for text in ("gain = 10\ngain = 11\n", "gain 10\n", "gain = nan\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            adc_model.read_assignments(path)


def test_levels_deck_with_an_unknown_project_path_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(adc_model.gen_adc_decks, "deck",
                        lambda title, levels, logic: "* title\n.include $ROOT/netlist/other.spice\n")
    with pytest.raises(MeasurementError):
        adc_model.levels_deck("/run/header.spice", extracted_netlist(tmp_path), "/kit/hd.spice", [0.0])
