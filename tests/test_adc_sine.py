"""Sine bench tests"""
import json
import math
import re

import numpy as np
import pytest

import adc_sine
import gen_adc_decks as gen
import sine_records
from adc_metrics import CODES, MeasurementError


def quantized(values):
    return [adc_sine.ideal_code(value) for value in values]


def sine_with(cycles, harmonics, samples=64):
    """Codes of the project's sine with harmonics given as {order: dBc}."""
    amplitude = gen.sine_amplitude_v()
    values = []
    for index in range(samples):
        phase = 2 * math.pi * cycles * index / samples
        value = amplitude * math.sin(phase)
        for order, dbc in harmonics.items():
            value += amplitude * 10 ** (dbc / 20) * math.sin(order * phase)
        values.append(value)
    return quantized(values)


def source_value(line, time_s):
    """Value of an ngspice sin(VO VA FREQ TD THETA PHASE) source line at time_s."""
    words = re.search(r"sin\(([^)]*)\)", line).group(1).split()
    offset, amplitude, frequency, delay, _, phase = (float(word) for word in words)
    return offset + amplitude * math.sin(2 * math.pi * frequency * (time_s - delay) + math.radians(phase))


# record split
def test_parts_cover_the_record_once_with_a_warm_up_each():
    parts = [adc_sine.part_samples(part) for part in range(4)]
    assert parts[0][:2] == [63, 0]
    assert parts[1][:2] == [15, 16]
    assert all(len(part) == 17 for part in parts)
    assert sorted(sample for part in parts for sample in part[1:]) == list(range(64))


def test_parts_must_split_the_record_evenly():
    with pytest.raises(MeasurementError):
        adc_sine.part_samples(0, parts=5)


# sine sources
@pytest.mark.parametrize("cycles", [7, 31])
def test_source_passes_each_sample_when_top_opens(cycles):
    samples = adc_sine.part_samples(2)
    positive = adc_sine.sine_source("vp", "p", 1, samples[0], cycles)
    negative = adc_sine.sine_source("vn", "n", -1, samples[0], cycles)
    for conversion, sample in enumerate(samples):
        time_s = (gen.START_NS + conversion * gen.CONVERSION_NS + gen.SAMPLE_NS) * 1e-9
        differential = source_value(positive, time_s) - source_value(negative, time_s)
        assert differential == pytest.approx(gen.sine_sample_v(sample, cycles), abs=1e-6)


def test_source_stays_between_ground_and_the_reference():
    line = adc_sine.sine_source("vp", "p", 1, 0, 31)
    peak = max(source_value(line, index * 1e-9) for index in range(3000))
    low = min(source_value(line, index * 1e-9) for index in range(3000))
    assert 0.96 < peak < 1.0 and 0.0 < low < 0.04


def test_cycles_come_from_the_environment(monkeypatch):
    monkeypatch.delenv("ADC_SINE_CYCLES", raising=False)
    assert adc_sine.cycles_from_env() == 31
    monkeypatch.setenv("ADC_SINE_CYCLES", "7")
    assert adc_sine.cycles_from_env() == 7
    for text in ("8", "33", "seven"):
        monkeypatch.setenv("ADC_SINE_CYCLES", text)
        with pytest.raises(MeasurementError):
            adc_sine.cycles_from_env()


# deck
def test_deck_measures_the_msb_window_of_every_conversion(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt rimsar_comparator a b\n.ends\n")
    samples = adc_sine.part_samples(0)
    text = adc_sine.deck("test", "header.spice", str(netlist), "cells.spice", samples, 31)
    assert text.count("avg cm from=") == len(samples)
    first = gen.START_NS + 6 * gen.PERIOD_NS
    assert f"meas tran cm_mean0 avg cm from={first:g}n to={first + 15:g}n" in text
    assert "./cosim.vvp" in text and "$ROOT" not in text
    assert f"tran 0.5n {gen.stop_ns(samples):g}n" in text


# spectrum
def test_an_ideal_quantizer_gives_about_ten_bits():
    figures = adc_sine.spectrum_figures(sine_with(31, {}), 31)
    assert 58.0 < figures["sndr_db"] < 64.0
    assert 9.3 < figures["enob_bits"] < 10.3


@pytest.mark.parametrize("third, fifth, largest", [(-50.0, -60.0, 3), (-60.0, -50.0, 5)])
def test_largest_harmonic_is_found_in_either_order(third, fifth, largest):
    figures = adc_sine.spectrum_figures(sine_with(31, {3: third, 5: fifth}), 31)
    order, level = figures["harmonics"][0]
    assert order == largest
    assert level == pytest.approx(-50.0, abs=1.0)
    assert figures["harmonics"][1][0] == 8 - largest
    assert figures["harmonics"][1][1] == pytest.approx(-60.0, abs=2.0)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=1.0)


def test_a_harmonic_six_db_up_lowers_sndr():
    low = adc_sine.spectrum_figures(sine_with(7, {3: -56.0}), 7)["sndr_db"]
    high = adc_sine.spectrum_figures(sine_with(7, {3: -50.0}), 7)["sndr_db"]
    assert low - high > 3.0
    assert high == pytest.approx(49.5, abs=1.5)


# common mode
@pytest.mark.parametrize("first, second", [(-0.02, -0.005), (-0.005, -0.02)])
def test_worst_common_mode_is_the_furthest_in_either_order(first, second):
    rows = [{"sample": 1, "cm_mean_v": first, "cm_low_v": first - 0.01},
            {"sample": 2, "cm_mean_v": second, "cm_low_v": second - 0.03}]
    mean, low, sample = adc_sine.worst_common_mode(rows)
    assert mean == -0.02
    assert sample == (1 if first == -0.02 else 2)
    assert low == pytest.approx(min(first - 0.01, second - 0.03))


def test_worst_common_mode_needs_rows():
    with pytest.raises(MeasurementError):
        adc_sine.worst_common_mode([])


# readers
def write_part(folder, samples, cycles, codes=None, common=None):
    codes = codes if codes is not None else quantized([gen.sine_sample_v(s, cycles) for s in samples])
    lines = ["# level_v code"] + [f"{gen.sine_sample_v(s, cycles):.7f} {code}"
                                  for s, code in zip(samples, codes)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    common = common if common is not None else [f"{index} -0.005 -0.02" for index in range(len(samples))]
    (folder / "common_mode.txt").write_text("\n".join(["# conversion cm_mean_v cm_low_v"] + common) + "\n")


def test_part_drops_its_warm_up(tmp_path):
    samples = adc_sine.part_samples(1)
    write_part(tmp_path, samples, 31)
    rows = adc_sine.read_part(tmp_path, samples, 31)
    assert [row["sample"] for row in rows] == samples[1:]
    assert rows[0]["code"] == adc_sine.ideal_code(gen.sine_sample_v(16, 31))


def test_part_with_a_missing_file_fails(tmp_path):
    samples = adc_sine.part_samples(1)
    write_part(tmp_path, samples, 31)
    (tmp_path / "common_mode.txt").unlink()
    with pytest.raises(MeasurementError):
        adc_sine.read_part(tmp_path, samples, 31)


def test_part_with_a_short_or_garbled_table_fails(tmp_path):
    samples = adc_sine.part_samples(1)
    write_part(tmp_path, samples[:-1], 31)
    with pytest.raises(MeasurementError):
        adc_sine.read_part(tmp_path, samples, 31)
    write_part(tmp_path, samples, 31, common=["0 -0.005"] * len(samples))
    with pytest.raises(MeasurementError):
        adc_sine.read_part(tmp_path, samples, 31)


def test_part_of_another_sine_or_a_bad_code_fails(tmp_path):
    samples = adc_sine.part_samples(1)
    write_part(tmp_path, samples, 7)
    with pytest.raises(MeasurementError):
        adc_sine.read_part(tmp_path, samples, 31)
    write_part(tmp_path, samples, 31, codes=[CODES] * len(samples))
    with pytest.raises(MeasurementError):
        adc_sine.read_part(tmp_path, samples, 31)


def test_record_needs_every_sample_once():
    rows = [{"sample": index} for index in range(64)]
    assert [row["sample"] for row in adc_sine.gather([rows[32:], rows[:32]])] == list(range(64))
    with pytest.raises(MeasurementError):
        adc_sine.gather([rows[:32], rows[31:]])
    with pytest.raises(MeasurementError):
        adc_sine.gather([rows[:63]])


def test_sine_amplitude_is_half_a_db_below_full_scale():
    assert np.isclose(gen.sine_amplitude_v(), 1.0 * 10 ** (-0.5 / 20))
    assert np.isclose(gen.sine_sample_v(16, 1, samples=64), gen.sine_amplitude_v())


# records
def record_case(tmp_path, **changes):
    data = {"corner": "ss_cold", "cycles": 31, "samples": 64, "frequency_per_rate": 31 / 64,
            "sndr_db": 59.5, "sfdr_db": 66.0, "enob_bits": 9.59,
            "harmonics_dbc": {"5": -66.0, "3": -70.0, "7": -74.0}, "source": "transistors"}
    data.update(changes)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def test_record_table_orders_harmonics(tmp_path):
    lines = sine_records.table([sine_records.read_record(record_case(tmp_path))])
    assert lines[-1].startswith("| ss_cold | 0.484 fs | 59.5 dB | 9.59 | 66.0 dB | HD5 -66.0 dBc, HD3")


def test_record_of_a_wrong_frequency_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sine_records.read_record(record_case(tmp_path, frequency_per_rate=7 / 64))


def test_record_missing_or_garbled_fails(tmp_path):
    path = record_case(tmp_path)
    data = json.loads(path.read_text())
    del data["sndr_db"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError):
        sine_records.read_record(path)
    path.write_text("{not json")
    with pytest.raises(MeasurementError):
        sine_records.read_record(path)
    with pytest.raises(MeasurementError):
        sine_records.read_record(tmp_path / "none.json")
    with pytest.raises(MeasurementError):
        sine_records.read_record(record_case(tmp_path, sndr_db="59"))
