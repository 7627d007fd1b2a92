"""Tests of the comparator bench's measurement functions."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import comp_mismatch as bench  # noqa: E402


# bisection
def test_bisection_finds_a_known_offset():
    offset = 3.217e-3
    calls = []

    def compare(level):
        calls.append(level)
        return level > offset

    low, high = bench.bisect_offset(compare, -40e-3, 40e-3, 12)
    print(f"bracket {low * 1e3:.4f} .. {high * 1e3:.4f} mV after {len(calls)} trials")
    assert len(calls) == 12
    assert low <= offset <= high
    assert high - low == pytest.approx(80e-3 / 2 ** 12)


def test_bisection_keeps_the_sign_of_a_negative_offset():
    offset = -5.5e-3
    low, high = bench.bisect_offset(lambda level: level > offset, -40e-3, 40e-3, 12)
    assert low < 0 and high < 0
    assert 0.5 * (low + high) == pytest.approx(offset, abs=0.02e-3)


def test_bisection_with_an_inverted_comparator_misses_the_offset():
    offset = 2e-3
    low, high = bench.bisect_offset(lambda level: level < offset, -40e-3, 40e-3, 12)
    assert not low <= offset <= high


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


def synthetic_timing(decisions_ns, vdd=1.5, vddd=1.62):
    """A timing waveform with timed cycles that decide after the given delays."""
    edges = [(bench.FIRST_EDGE_NS + cycle * bench.PERIOD_NS) * 1e-9 for cycle in range(len(decisions_ns))]
    expected = [+1 if cycle % 2 == 0 else -1 for cycle in range(len(decisions_ns))]
    stop = edges[-1] + bench.HIGH_NS * 1e-9
    times = ramp(0.0, stop, int(stop / 0.05e-9) + 1)
    wave = {"time": times}
    for name in ("v(clk)", "v(q)", "v(qb)", "v(xcmp.dip)", "v(xcmp.din)", "v(xcmp.xlat.lp)",
                 "v(xcmp.xlat.ln)"):
        wave[name] = []
    for time in times:
        cycle = max(0, min(len(edges) - 1, int((time - edges[0] + 20e-9) // (bench.PERIOD_NS * 1e-9))))
        since = time - edges[cycle]
        high = 0 <= since < bench.HIGH_NS * 1e-9
        wave["v(clk)"].append(vddd if high else 0.0)
        fired = high and since >= decisions_ns[cycle] * 1e-9
        sign = expected[cycle]
        previous = expected[cycle - 1] if cycle else -sign
        state = sign if since >= decisions_ns[cycle] * 1e-9 else previous
        wave["v(q)"].append(vdd if state > 0 else 0.0)
        wave["v(qb)"].append(0.0 if state > 0 else vdd)
        wave["v(xcmp.xlat.lp)"].append(vdd if fired and sign > 0 else 0.0)
        wave["v(xcmp.xlat.ln)"].append(vdd if fired and sign < 0 else 0.0)
        wave["v(xcmp.dip)"].append(1.0)
        wave["v(xcmp.din)"].append(1.1)
    return wave, edges, expected


def test_decision_cases_time_each_cycle_from_the_clock_edge():
    wave, edges, expected = synthetic_timing([4.0, 9.0])
    cases = bench.decision_cases(wave, edges, expected, 1.5, 1.62)
    found = [case["decision_s"] * 1e9 for case in cases]
    print("decisions", [f"{value:.2f}" for value in found])
    assert found == [pytest.approx(4.0, abs=0.1), pytest.approx(9.0, abs=0.1)]
    assert bench.worst_case(cases)["cycle"] == 1
    assert cases[0]["cm_v"] == pytest.approx(1.05)


def test_decision_cases_mark_a_wrong_decision():
    wave, edges, expected = synthetic_timing([4.0, 5.0])
    flipped = [-sign for sign in expected]
    cases = bench.decision_cases(wave, edges, flipped, 1.5, 1.62)
    assert not any(case["correct"] for case in cases)
    assert bench.worst_case(cases)["decision_s"] == pytest.approx(bench.HIGH_NS * 1e-9)


# ngspice output
def test_parse_figures_reads_measure_lines():
    text = "trial_p              =  1.000123e+00\nnoise\ntrial_q = 1.5\n"
    values = bench.parse_figures(text, ["trial_p", "trial_q"])
    assert values == {"trial_p": pytest.approx(1.000123), "trial_q": 1.5}


@pytest.mark.parametrize("text", ["", "trial_p = \n", "trial_p = nan\n", "trial_p = 1.0e+0x\n",
                                  "meas trial_p failed!\n"])
def test_parse_figures_refuses_missing_or_garbled_values(text):
    with pytest.raises(bench.MeasurementError):
        bench.parse_figures(text, ["trial_p"])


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
