"""Crossing run tests"""
import math
import subprocess
import tomllib
from pathlib import Path

import pytest

import crossings

CASES = Path(__file__).resolve().parent / "cases"


def locked():
    return crossings.read_toml(CASES / "crossings_corners.toml")["corner"]


def rows():
    return crossings.rows_by_figure(crossings.read_toml(CASES / "crossings_rows.toml"))


# corners
def test_every_crossing_is_built_from_the_locked_corners():
    corners = {corner["name"]: corner for corner in crossings.crossing_corners(locked())}
    print(sorted(corners))
    assert len(corners) == 8
    assert corners["ss_cold"]["vdd"] == 1.5 and corners["ss_cold"]["temp"] == 0
    assert corners["ff_hot_1v5"]["vdd"] == 1.5 and corners["ff_hot_1v5"]["params"]["vddd"] == 1.98
    assert (corners["tt_cold"]["temp"], corners["tt_hot"]["temp"]) == (0, 85)
    assert corners["tt_hot"]["process"] == "tt" and corners["tt_hot"]["vdd"] == 1.8
    assert corners["ss_passives_low"]["process"] == "ss"
    assert (corners["ss_passives_low"]["res"], corners["ss_passives_low"]["cap"]) == ("low", "low")
    assert (corners["ff_passives_high"]["res"], corners["ff_passives_high"]["cap"]) == ("high", "high")
    assert corners["ff_passives_high"]["temp"] == 85
    assert corners["ss_hot"]["temp"] == 85 and corners["ss_hot"]["vdd"] == 1.5
    assert corners["ff_cold"]["temp"] == 0 and corners["ff_cold"]["process"] == "ff"


def test_the_locked_corners_are_not_changed():
    before = locked()
    crossings.crossing_corners(before)
    assert before == locked()


def test_a_missing_locked_corner_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_corners([corner for corner in locked() if corner["name"] != "ff_hot"])


def test_the_configuration_adds_only_the_new_corners():
    corners = crossings.crossing_corners(locked())
    text = crossings.configuration(corners, {corner["name"] for corner in locked()})
    config = tomllib.loads(text)
    assert config["include"] == "signoff/rimsar.toml"
    names = [corner["name"] for corner in config["corner"]]
    assert "ss_cold" not in names and "ff_hot_1v5" not in names
    assert len(names) == 6
    hot = next(corner for corner in config["corner"] if corner["name"] == "tt_hot")
    assert hot == {"name": "tt_hot", "process": "tt", "vdd": 1.8, "temp": 85, "params": {"vddd": 1.8}}


# benches
def test_a_later_bench_runs_once_it_is_listed_and_written(tmp_path, monkeypatch):
    deck = tmp_path / "comp_kick.sp"
    monkeypatch.setattr(crossings, "LATER", {"comp_kick": deck})
    listed = set(crossings.BENCHES)
    assert crossings.benches_to_run(listed) == crossings.BENCHES
    with pytest.raises(crossings.CrossingError):
        crossings.benches_to_run(listed | {"comp_kick"})
    deck.write_text("* kick\n")
    with pytest.raises(crossings.CrossingError):
        crossings.benches_to_run(listed)
    assert crossings.benches_to_run(listed | {"comp_kick"})[-1] == "comp_kick"


def test_an_unlisted_bench_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.benches_to_run({"input_path"}, ["input_path", "nokit_bench"])


# signoff output
def test_summary_figures_and_ranges():
    line = "comp_noise tt_hot: noise_mv=0.59833, gain=5.4, h_inp=0.99349..0.9989, cp_ff=none"
    figures, fault = crossings.parse_summary(line, "comp_noise", "tt_hot")
    assert fault is None
    assert figures["noise_mv"] == (0.59833, 0.59833)
    assert figures["h_inp"] == (0.99349, 0.9989)
    assert math.isnan(figures["cp_ff"][0])


def test_a_long_summary_keeps_the_names_shown():
    names = ", ".join(f"name{index}=1.5" for index in range(30))
    figures, fault = crossings.parse_summary(f"dac_step tt: {names} and 4 more", "dac_step", "tt")
    assert fault is None and len(figures) == 30


def test_a_summary_that_is_a_fault_is_returned_as_one():
    line = "comp_energy tt: ngspice: Too few parameters for subcircuit; see run.log"
    figures, fault = crossings.parse_summary(line, "comp_energy", "tt")
    assert figures is None and fault.startswith("ngspice")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_summary(line, "comp_energy", "ss_cold")


# verdicts
def test_verdicts_against_a_max_and_a_min():
    energy, stretch = rows()["comp_energy.energy_fj"]
    assert crossings.judge((147.6, 147.6), energy) == "met"
    assert crossings.judge((150.1, 150.1), energy) == "missed"
    assert crossings.judge((147.6, 147.6), stretch) == "missed"
    gain = rows()["comp_noise.gain"][0]
    assert crossings.judge((4.9, 4.9), gain) == "missed"
    assert crossings.judge((5.1, 19.0), gain) == "met"
    assert crossings.judge((5.1, 21.0), gain) == "missed"
    assert crossings.judge((math.nan, math.nan), gain).startswith("missed")
    assert crossings.judge(None, gain).startswith("missed")


def test_a_spread_row_is_not_judged_on_one_run():
    sigma = rows()["comp_mismatch.offset_mv"][0]
    assert crossings.judge((-0.2, -0.2), sigma).startswith("not judged")


def test_limit_text_names_stretch_and_corners():
    energy, stretch = rows()["comp_energy.energy_fj"]
    assert crossings.limit_text(energy) == "at most 150 fJ (row set at tt)"
    assert "(stretch)" in crossings.limit_text(stretch)


def test_a_failed_run_is_a_row_of_the_table():
    result = {"figures": {}, "fault": "signoff exited with 1: crash", "schematic": True}
    lines = crossings.table_rows("tt_hot", "comp_energy", result, rows())
    assert lines == [["tt_hot", "comp_energy", "", "", "", "", "run failed: signoff exited with 1: crash"]]


def test_a_figure_that_was_not_printed_misses():
    result = {"figures": {"q_cmp": (1.0, 1.0)}, "fault": None, "schematic": True}
    lines = crossings.table_rows("tt_hot", "comp_energy", result, rows())
    assert [line[3] for line in lines] == ["not printed", "not printed"]
    assert all(line[-1].startswith("missed") for line in lines)


def test_a_crashed_run_is_recorded_as_a_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "runs").mkdir()

    def crash(command, **_):
        return subprocess.CompletedProcess(command, 2, "SIGNOFF ERROR: no such corner\n", "")

    monkeypatch.setattr(crossings.subprocess, "run", crash)
    result = crossings.run_one("tt_hot", "comp_noise", tmp_path / "crossings.toml")
    print(result["fault"])
    assert "SIGNOFF ERROR" in result["fault"]
    assert (tmp_path / "runs" / "tt_hot.comp_noise.log").is_file()


def test_a_clean_run_gives_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FOLDER", tmp_path)
    (tmp_path / "runs").mkdir()
    output = ("comp_energy tt_hot: energy_fj=171.1, clock_fj=31.2\n"
              "row energy, missed on the schematic: 171.1 fJ (at most 150) at tt_hot\n"
              "Not a sign-off. Schematic of rimsar_drivers; runs in build\n")

    def runs(command, **_):
        return subprocess.CompletedProcess(command, 1, output, "")

    monkeypatch.setattr(crossings.subprocess, "run", runs)
    result = crossings.run_one("tt_hot", "comp_energy", tmp_path / "crossings.toml")
    assert result["fault"] is None and not result["schematic"]
    assert result["figures"]["energy_fj"] == (171.1, 171.1)


def test_the_comparator_is_told_apart_from_the_other_schematics():
    line = "Not a sign-off. Schematic of rimsar_drivers, rimsar_comparator, inv_1; runs in build"
    assert crossings.schematic_cells(line) == {"rimsar_drivers", "rimsar_comparator", "inv_1"}
    assert crossings.schematic_cells("Not a sign-off. runs in build") == set()
