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
from model.measures import is_prime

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
            "dnl_lsb": [0.01] * 1022, "inl_lsb": [0.02] * 1023,
            "sndr_vs_frequency": [{"frequency_per_rate": 0.1, "sndr_db": 60.5},
                                  {"frequency_per_rate": 0.3, "sndr_db": 59.0},
                                  {"frequency_per_rate": 0.5, "sndr_db": 55.0}]}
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
                                     {"parameters": {"gain": 10.0}},
                                     {"sndr_vs_frequency": [{"frequency_per_rate": 0.1, "sndr_db": 60.0}]},
                                     {"sndr_vs_frequency": [{"frequency_per_rate": 0.3, "sndr_db": 60.0},
                                                            {"frequency_per_rate": 0.1, "sndr_db": 60.0}]},
                                     {"sndr_vs_frequency": [{"frequency_per_rate": 0.1},
                                                            {"frequency_per_rate": 0.3, "sndr_db": 60.0}]}])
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


def linear_path(tau_in=1e-9, top_ohms=800.0, capacitance=5e-12):
    grid = np.linspace(-0.5, 0.5, 101)
    return adc_model.InputPath((0.0, 0.5, 1.0), (tau_in,) * 3, tuple(grid), tuple(grid / top_ohms), capacitance)


def test_record_keeps_the_path_and_the_noise_excess(tmp_path):
    parameters = known_parameters()
    parameters.path_p, parameters.path_n = linear_path(), linear_path(2e-9)
    parameters.noise_excess = 1.735
    data = {"corner": "ss_cold", "parameters": adc_model.parameters_entry(parameters)}
    back = adc_model.parameters_from_record(json.loads(json.dumps(data))["parameters"])
    assert back.path_p == parameters.path_p and back.path_n == parameters.path_n
    assert back.noise_excess == pytest.approx(1.735)
    entry = json.loads(json.dumps(data))["parameters"]
    entry["path"]["n"]["tau_in_s"] = [1e-9, "x", 1e-9]
    with pytest.raises(MeasurementError):
        adc_model.parameters_from_record(entry)
    entry["path"]["n"]["tau_in_s"] = [1e-9, -1e-9, 1e-9]
    with pytest.raises(MeasurementError):
        adc_model.parameters_from_record(entry)
    del entry["path"]
    with pytest.raises(MeasurementError):
        adc_model.parameters_from_record(entry)


# copies of the input path
def write_path_copy(folder, prefix, copy, source_v, error_v, garble=False):
    """A copy that holds source_v at its inputs and source_v + error_v across its
    capacitors, named as the decks write it."""
    names = adc_model.copy_vectors(copy)
    rows = [" ".join(["time"] + names)]
    vinp, vinn = 0.5 + source_v / 2, 0.5 - source_v / 2
    values = [vinp, vinn] + [vinp + error_v / 2] * 10 + [1.0] + [vinn - error_v / 2] * 10 + [1.0]
    for time in (0.0, adc_model.TOP_OPEN_NS * 1e-9):
        rows.append(" ".join(f"{value:.12e}" for value in [time] + values))
    if garble:
        rows[-1] = rows[-1].replace("e", "x", 2)
    (Path(folder) / f"{prefix}{copy}.txt").write_text("\n".join(rows) + "\n")


# sine through the input path
def write_sine(folder, error=lambda sample: 0.0, wrong=None):
    for sample in range(adc_model.SINE_SAMPLES):
        source = adc_model.gen_adc_decks.sine_sample_v(sample if sample != wrong else sample + 1,
                                                       adc_model.SINE_CYCLES)
        write_path_copy(folder, "sine", sample + 1, source, error(sample))


def test_sine_reads_each_samples_voltage_across_the_capacitors(tmp_path):
    write_sine(tmp_path, lambda sample: 1e-3 * (sample % 5))
    rows = adc_model.read_sine(tmp_path)
    assert [row["sample"] for row in rows] == list(range(64))
    for row in rows:
        expected = adc_model.gen_adc_decks.sine_sample_v(row["sample"], 31)
        assert row["source_v"] == pytest.approx(expected, abs=1e-9)
        assert row["transistors_v"] - row["source_v"] == pytest.approx(1e-3 * (row["sample"] % 5), abs=1e-9)


def test_sine_missing_or_of_another_sample_fails(tmp_path):
    with pytest.raises(MeasurementError):
        adc_model.read_sine(tmp_path)
    write_sine(tmp_path, wrong=17)
    with pytest.raises(MeasurementError):
        adc_model.read_sine(tmp_path)


def test_sampled_error_picks_the_worst_of_either_sign():
    transistors = [0.0, 1e-3, -3e-3, 2e-3]
    model = [0.0, 0.0, 0.0, 0.0]
    assert adc_model.sampled_error_lsb(transistors, model) == pytest.approx(3e-3 / adc_model.LSB_V)
    assert adc_model.sampled_error_lsb(model, transistors) == pytest.approx(3e-3 / adc_model.LSB_V)
    assert adc_model.sampled_error_lsb([5e-3, 1e-3], [1e-3, 6e-3]) == pytest.approx(5e-3 / adc_model.LSB_V)
    for real, modelled in (([1e-3], [1e-3, 0.0]), ([], [])):
        with pytest.raises(MeasurementError):
            adc_model.sampled_error_lsb(real, modelled)


def test_model_sampled_values_follow_an_rc_on_the_sine():
    # Linear sides of tau = (R_in + R_t) C give the RC's steady response, A / sqrt(1 +
    # (w tau)^2) sin(theta - atan(w tau)); transistors 0.5 mV off it at one sample are
    # 0.256 LSB off the model.
    tau = 5e-9
    parameters = known_parameters()
    parameters.path_p = parameters.path_n = linear_path(1e-9, 800.0, 5e-12)
    omega = adc_model.SINE_OMEGA_PER_NS * 1e9
    amplitude = adc_model.gen_adc_decks.sine_amplitude_v()
    rows = []
    for sample in range(64):
        theta = 2 * np.pi * 31 * sample / 64
        rc = amplitude / np.hypot(1, omega * tau) * np.sin(theta - np.arctan(omega * tau))
        rows.append({"sample": sample, "source_v": amplitude * np.sin(theta),
                     "transistors_v": rc + (0.5e-3 if sample == 9 else 0.0)})
    error = adc_model.compare_sampled(parameters, rows)
    assert error == pytest.approx(0.5e-3 / adc_model.LSB_V, rel=1e-3)
    assert max(rows, key=lambda row: abs(row["difference_lsb"]))["sample"] == 9
    with pytest.raises(MeasurementError):
        adc_model.compare_sampled(parameters, rows[1:])


def test_sine_decks_put_each_samples_sine_and_previous_code_on_its_copy(tmp_path):
    decks = adc_model.sine_decks("/run/header.spice", extracted_netlist(tmp_path))
    assert len(decks) == adc_model.SINE_SAMPLES // adc_model.SINE_DECK_SAMPLES
    lines = [line for _, text in decks for line in text.splitlines() if " sine_copy phi=" in line]
    assert len(lines) == 64
    amplitude = adc_model.gen_adc_decks.sine_amplitude_v() / 2
    instant = adc_model.TOP_OPEN_NS * 1e-9
    omega = adc_model.SINE_OMEGA_PER_NS * 1e9
    for sample, line in enumerate(lines):
        fields = line.split()
        assert fields[0] == f"xc{sample + 1}"
        phi = float(fields[-1].split("=")[1])
        assert 2 * amplitude * np.sin(omega * instant + phi) == pytest.approx(
            adc_model.gen_adc_decks.sine_sample_v(sample, 31), abs=1e-7)
        previous = adc_model.ideal_sine_code(sample - 1)
        ups, downs = fields[5:14], fields[14:23]
        for bit, up, down in zip(range(9, 0, -1), ups, downs):
            assert (up, down) == (("up", "none") if (previous >> bit) & 1 else ("none", "dn"))


def test_sweep_runs_on_rising_primes_to_half_the_rate():
    cycles = adc_model.sweep_cycles()
    assert len(cycles) >= 10 and cycles[0] == 163 and cycles[-1] == 8191
    assert all(is_prime(count) for count in cycles)
    assert all(later > earlier for earlier, later in zip(cycles, cycles[1:]))


# input path's parts
def test_path_deck_holds_the_top_plates_and_sweeps_each_side(tmp_path):
    deck = adc_model.path_deck("/run/header.spice", extracted_netlist(tmp_path))
    assert "vtp xana.topp 0 dc 1.0 ac 0" in deck and "vtn xana.topn 0 dc 1.0 ac 0" in deck
    assert "vsrcp inp_src 0 dc 0.5 ac 1" in deck and "rinp inp_src vinp 100" in deck
    for index, level in enumerate(adc_model.PATH_LEVELS_V):
        assert f"alter vsrcp dc = {level:g}" in deck
        assert f"print tau_p{index} >> path_input.txt" in deck and f"print tau_n{index} >> path_input.txt" in deck
    assert "256*v(xana.xdac.bp9)" in deck and "v(xana.busn))/512" in deck
    for side in "pn":
        assert f"dc vt{side} 0.5 1.5 0.001" in deck and f"wrdata path_top_{side}.txt i(vt{side})" in deck
    controls = [line for line in deck.splitlines() if line.startswith("xana") or line.startswith("+")]
    nodes = " ".join(controls).replace("+", " ").split()
    assert nodes[6:8] == ["high", "high"] and nodes[8:10] == ["0", "0"]
    assert nodes[10:19] == ["high"] * 9 and nodes[19:37] == ["0"] * 18


def write_input_side(folder, taus_p, taus_n, skip=None):
    lines = ["* name = value"]
    for index, (tau_p, tau_n) in enumerate(zip(taus_p, taus_n)):
        if index != skip:
            lines += [f"tau_p{index} = {tau_p:.10e}", f"tau_n{index} = {tau_n:.10e}"]
    (Path(folder) / "path_input.txt").write_text("\n".join(lines) + "\n")


def write_top_switch(folder, side, current, start=-0.5, stop=0.5, garble=False):
    """A sweep of the top plate's source about vrefp, with current(V_t) into vrefp, as the
    deck's wrdata writes it: the source's own current is the opposite."""
    rows = [f"v-sweep i(vt{side})"]
    for deviation in np.linspace(start, stop, 1001):
        rows.append(f"{1.0 + deviation:.10e} {-current(deviation):.10e}")
    if garble:
        rows[400] = rows[400].replace("e", "x", 1)
    (Path(folder) / f"path_top_{side}.txt").write_text("\n".join(rows) + "\n")


def known_caps():
    caps = {bit: (1 << (bit - 1)) * 10e-15 for bit in range(9, 0, -1)}
    caps[0] = 10e-15
    return caps


def test_path_reads_each_sides_lag_top_switch_and_capacitance(tmp_path):
    levels = len(adc_model.PATH_LEVELS_V)
    taus_p = [1e-9 + 0.1e-9 * index for index in range(levels)]
    taus_n = [2e-9 - 0.02e-9 * index for index in range(levels)]
    write_input_side(tmp_path, taus_p, taus_n)
    write_top_switch(tmp_path, "p", lambda v: v / 2000 + 3e-4 * v ** 2)
    write_top_switch(tmp_path, "n", lambda v: v / 1000)
    caps_n = known_caps()
    caps_n[9] *= 2
    path_p, path_n = adc_model.read_path(tmp_path, known_caps(), caps_n)
    assert path_p.tau_in_s == pytest.approx(taus_p) and path_n.tau_in_s == pytest.approx(taus_n)
    assert path_p.capacitance_f == pytest.approx(5.12e-12) and path_n.capacitance_f == pytest.approx(7.68e-12)
    assert path_p.input_ohms(0.0) == pytest.approx(1e-9 / 5.12e-12)
    assert path_p.top_current(np.array([0.02]))[0] == pytest.approx([0.02 / 2000 + 3e-4 * 0.02 ** 2])
    assert path_n.top_current(np.array([-0.03]))[0] == pytest.approx([-3e-5])


def test_path_missing_garbled_or_not_rising_fails(tmp_path):
    levels = len(adc_model.PATH_LEVELS_V)
    with pytest.raises(MeasurementError):
        adc_model.read_path(tmp_path, known_caps(), known_caps())
    write_input_side(tmp_path, [1e-9] * levels, [1e-9] * levels, skip=7)
    write_top_switch(tmp_path, "p", lambda v: v / 2000)
    write_top_switch(tmp_path, "n", lambda v: v / 2000)
    with pytest.raises(MeasurementError):
        adc_model.read_path(tmp_path, known_caps(), known_caps())
    write_input_side(tmp_path, [1e-9] * levels, [1e-9] * levels)
    adc_model.read_path(tmp_path, known_caps(), known_caps())
    for changes in ({"garble": True}, {"stop": 0.4}, {"current": lambda v: -v / 2000},
                    {"current": lambda v: np.tanh(20 * v) * 1e-5 if v < 0.2 else 1e-5}):
        values = {"current": lambda v: v / 2000}
        values.update(changes)
        write_top_switch(tmp_path, "n", **values)
        with pytest.raises(MeasurementError):
            adc_model.read_path(tmp_path, known_caps(), known_caps())
    write_top_switch(tmp_path, "n", lambda v: v / 2000)
    write_input_side(tmp_path, [1e-9] * levels, [1e-9] * (levels - 1) + [0.0])
    with pytest.raises(MeasurementError):
        adc_model.read_path(tmp_path, known_caps(), known_caps())
