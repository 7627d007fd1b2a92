"""Comparator offset and decision time tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import comp_bench  # noqa: E402
import comp_mismatch as bench  # noqa: E402


# crossings and interpolation
def ramp(start, stop, count):
    step = (stop - start) / (count - 1)
    return [start + step * index for index in range(count)]


def test_crossing_time_of_a_rising_ramp():
    times = ramp(0.0, 10e-9, 101)
    values = [max(0.0, min(1.5, (time - 2e-9) * 1.5 / 4e-9)) for time in times]
    crossing = bench.crossing_time(times, values, 0.75, 0.0, rising=True)
    assert crossing == pytest.approx(4e-9, abs=1e-12)


def test_crossing_time_keeps_the_direction_and_the_start():
    times = ramp(0.0, 20e-9, 201)
    values = [1.5 if 5e-9 <= time < 12e-9 else 0.0 for time in times]
    falling = bench.crossing_time(times, values, 0.75, 0.0, rising=False)
    rising = bench.crossing_time(times, values, 0.75, 0.0, rising=True)
    late = bench.crossing_time(times, values, 0.75, 6e-9, rising=True)
    print(f"rising {rising * 1e9:.2f} ns, falling {falling * 1e9:.2f} ns")
    assert 4.9e-9 < rising < 5.0e-9
    assert 11.9e-9 < falling < 12.0e-9
    assert late is None


def test_value_at_interpolates_and_refuses_outside():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 0.0]
    assert bench.value_at(times, values, 0.25) == pytest.approx(0.5)
    with pytest.raises(bench.MeasurementError):
        bench.value_at(times, values, 3.0)


# worst case
def test_worst_case_takes_the_longest_in_either_order():
    fast = {"cycle": 1, "decision_s": 6e-9}
    slow = {"cycle": 3, "decision_s": 9e-9}
    assert bench.worst_case([fast, slow]) is slow
    assert bench.worst_case([slow, fast]) is slow
    with pytest.raises(bench.MeasurementError):
        bench.worst_case([])


def synthetic_timing(decision_ns, sign, previous, vdd=1.5, vddd=1.62, cycles=3):
    """A timing waveform whose last cycle decides sign after decision_ns, with the SR
    latch holding previous before it."""
    edge = comp_bench.edge_s(cycles - 1)
    stop = edge + bench.HIGH_NS * 1e-9
    times = ramp(0.0, stop, int(stop / 0.05e-9) + 1)
    wave = {"time": times}
    for name in bench.WAVES:
        wave[name] = []
    for time in times:
        since = time - edge
        high = 0 <= since < bench.HIGH_NS * 1e-9
        fired = high and since >= decision_ns * 1e-9
        state = sign if fired else previous
        wave["v(clk)"].append(vddd if high else 0.0)
        wave["v(q)"].append(vdd if state > 0 else 0.0)
        wave["v(qb)"].append(0.0 if state > 0 else vdd)
        wave["v(xcmp.lp)"].append(vdd if fired and sign > 0 else 0.0)
        wave["v(xcmp.ln)"].append(vdd if fired and sign < 0 else 0.0)
        wave["v(xcmp.dip)"].append(1.0)
        wave["v(xcmp.din)"].append(1.1)
        wave["v(inp)"].append(1.0)
        wave["v(inn)"].append(1.0)
    return wave, edge


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_toggled_decision_is_timed_at_the_sr_output(sign):
    wave, edge = synthetic_timing(9.0, sign, -sign)
    case = bench.decision_case(wave, edge, sign, 1.5, 1.62)
    print(case)
    assert case["correct"] and case["toggled"]
    assert case["decision_s"] * 1e9 == pytest.approx(9.0, abs=0.1)
    assert case["cm_v"] == pytest.approx(1.05)


@pytest.mark.parametrize("sign", [+1, -1])
def test_a_held_decision_is_timed_at_its_own_latch_node(sign):
    wave, edge = synthetic_timing(4.0, sign, sign)
    case = bench.decision_case(wave, edge, sign, 1.5, 1.62)
    assert case["correct"] and not case["toggled"]
    assert case["decision_s"] * 1e9 == pytest.approx(4.0, abs=0.1)
    other = "v(xcmp.ln)" if sign > 0 else "v(xcmp.lp)"
    wave[other] = wave["v(xcmp.lp)" if sign > 0 else "v(xcmp.ln)"]
    wave["v(xcmp.lp)" if sign > 0 else "v(xcmp.ln)"] = [0.0] * len(wave["time"])
    assert not bench.decision_case(wave, edge, sign, 1.5, 1.62)["correct"]


def test_a_wrong_decision_takes_the_whole_high_phase():
    wave, edge = synthetic_timing(5.0, -1, +1)
    case = bench.decision_case(wave, edge, +1, 1.5, 1.62)
    assert not case["correct"]
    assert case["decision_s"] == pytest.approx(bench.HIGH_NS * 1e-9)


def test_an_unfinished_decision_takes_the_whole_high_phase():
    wave, edge = synthetic_timing(40.0, +1, -1)
    case = bench.decision_case(wave, edge, +1, 1.5, 1.62)
    assert not case["correct"]
    assert case["decision_s"] == pytest.approx(bench.HIGH_NS * 1e-9)


def test_a_missing_clock_edge_fails():
    wave, edge = synthetic_timing(5.0, +1, -1)
    with pytest.raises(bench.MeasurementError):
        bench.decision_case(wave, edge - 5e-9, +1, 1.5, 1.62)


# summary of the six decisions
def test_summary_takes_the_worst_in_either_order_and_counts_the_wrong():
    fast = {"decision_s": 6e-9, "cm_v": 0.62, "correct": True}
    slow = {"decision_s": 9e-9, "cm_v": 0.70, "correct": True}
    wrong = {"decision_s": bench.HIGH_NS * 1e-9, "cm_v": float("nan"), "correct": False}
    for cases in ([fast, slow], [slow, fast]):
        figures = bench.summary(cases)
        assert figures["decision_ns"] == pytest.approx(9.0)
        assert figures["preamp_cm_v"] == pytest.approx(0.70)
        assert figures["wrong_decisions"] == 0
    figures = bench.summary([fast, wrong, slow])
    assert figures["decision_ns"] == pytest.approx(bench.HIGH_NS)
    assert figures["wrong_decisions"] == 1
    assert figures["preamp_cm_v"] == pytest.approx(0.70)


def test_six_decisions_cover_every_history_and_polarity():
    assert len(bench.TIMED) == 6
    assert {history for history, _ in bench.TIMED} == set(bench.HISTORIES)
    assert sorted(sign for _, sign in bench.TIMED) == [-1, -1, -1, 1, 1, 1]


# wave files
def test_read_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(q)\n 0 0\n 1e-9 1.5\n 2e-9 1.5\n")
    columns = bench.read_waves(path)
    assert columns["v(q)"] == [0.0, 1.5, 1.5]


@pytest.mark.parametrize("content", [None, "", " time v(q)\n 0 0\n", " time v(q)\n 0 0\n 1e-9\n 2e-9 1\n",
                                     " time v(q)\n 0 0\n 1e-9 x\n 2e-9 1\n"])
def test_read_wrdata_refuses_missing_or_garbled_files(tmp_path, content):
    path = tmp_path / "wave.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(bench.MeasurementError):
        bench.read_waves(path)


# input fit
def test_fit_line_recovers_the_attenuation():
    points = [(level, 0.994 * level - 2e-5) for level in (-0.02, 0.0, 0.01, 0.015)]
    slope, intercept = bench.fit_line(points)
    assert slope == pytest.approx(0.994)
    assert intercept == pytest.approx(-2e-5)
    with pytest.raises(bench.MeasurementError):
        bench.fit_line([(0.01, 0.01), (0.01, 0.011)])


def test_input_shift_is_the_spread_of_the_intercepts_in_either_order():
    assert bench.input_shift({"positive": 1e-5, "idle": -2e-5, "negative": 3.3e-4}) == pytest.approx(3.5e-4)
    assert bench.input_shift({"negative": 3.3e-4, "idle": -2e-5, "positive": 1e-5}) == pytest.approx(3.5e-4)
    with pytest.raises(bench.MeasurementError):
        bench.input_shift({})
