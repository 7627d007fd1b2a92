"""rimsar comparator offset and decision time for one mismatch sample"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from comp_bench import (HIGH_NS, HISTORIES, SETTLE_BEFORE_EDGE_NS, Bench,  # noqa: E402
                        MeasurementError, edge_s, read_waves, value_at)

RANGE_MV = 40.0
RESOLUTION_MV = 0.02
OVERDRIVE_MV = 0.5
TOLERANCE_MV = 0.01
RUNS = 3

# The offset is bisected once, after the positive history, and every timed decision is
# set against it, so any memory of the other histories comes off their overdrive.
OFFSET_HISTORY = "positive"

# timed decisions, each after its own history
TIMED = [(history, sign) for history in ("idle", "positive", "negative") for sign in (+1, -1)]

WAVES = ["v(clk)", "v(q)", "v(qb)", "v(inp)", "v(inn)", "v(xcmp.dip)", "v(xcmp.din)",
         "v(xcmp.lp)", "v(xcmp.ln)"]


def crossing_time(times, values, level, start, rising=True, stop=None):
    """First time after start at which the waveform crosses level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        if stop is not None and times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            instant = times[index - 1] + share * (times[index] - times[index - 1])
            if instant >= start and (stop is None or instant <= stop):
                return instant
    return None


def worst_case(cases):
    """The case with the longest decision time, from a list of dicts."""
    if not cases:
        raise MeasurementError("no timed decision to judge")
    return max(cases, key=lambda case: case["decision_s"])


def fit_line(points):
    """Least-squares slope and intercept of (x, y) points."""
    if len(points) < 2:
        raise MeasurementError("too few points for the input fit")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise MeasurementError("the trial inputs do not differ")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x


def decision_case(wave, edge_nominal, sign, vdd, vddd):
    """Decision time and preamp common mode of the comparison that starts near edge_nominal.
    A wrong or unfinished decision takes the whole high phase."""
    times = wave["time"]
    edge = crossing_time(times, wave["v(clk)"], vddd / 2, edge_nominal - 1e-9, True,
                         edge_nominal + 1e-9)
    if edge is None:
        raise MeasurementError(f"no clock edge near {edge_nominal * 1e9:.2f} ns")
    phase_end = edge + HIGH_NS * 1e-9
    out, other = ("v(q)", "v(qb)") if sign > 0 else ("v(qb)", "v(q)")
    node = "v(xcmp.lp)" if sign > 0 else "v(xcmp.ln)"
    end_out = value_at(times, wave[out], phase_end - 0.2e-9)
    end_other = value_at(times, wave[other], phase_end - 0.2e-9)
    fired = crossing_time(times, wave[node], vdd / 2, edge, True, phase_end)
    if end_out < vdd / 2 or end_other > vdd / 2 or fired is None:
        return {"decision_s": HIGH_NS * 1e-9, "cm_v": float("nan"), "correct": False}

    # An SR output that already holds the answer does not move, so that decision is
    # timed at the latch node instead, where the SR latch would be set.
    toggled = value_at(times, wave[out], edge) < vdd / 2
    if toggled:
        done = crossing_time(times, wave[out], vdd / 2, edge, True, phase_end)
        if done is None:
            raise MeasurementError("the SR output never crossed")
    else:
        done = fired
    common_mode = 0.5 * (value_at(times, wave["v(xcmp.dip)"], fired)
                         + value_at(times, wave["v(xcmp.din)"], fired))
    return {"decision_s": done - edge, "cm_v": common_mode, "correct": True, "toggled": toggled}


def summary(cases):
    """Worst decision time, highest preamp common mode at firing, and the wrong count."""
    worst = worst_case(cases)
    right = [case["cm_v"] for case in cases if case["correct"]]
    return {"decision_ns": worst["decision_s"] * 1e9,
            "preamp_cm_v": max(right) if right else float("nan"),
            "wrong_decisions": sum(not case["correct"] for case in cases)}


def input_shift(intercepts):
    """Largest difference between the inputs that one bottom-plate level gives after the
    histories."""
    if not intercepts:
        raise MeasurementError("no input after any history")
    return max(intercepts.values()) - min(intercepts.values())


def timed_run(bench, levels, sign, name):
    """Run one timed schedule and judge its last decision."""
    wave_file = bench.folder / f"{name}.txt"
    if wave_file.exists():
        wave_file.unlink()
    bench.schedule(levels, f"set wr_singlescale\nset wr_vecnames\nwrdata {wave_file.name} "
                   + " ".join(WAVES))
    wave = read_waves(wave_file)
    for column in ["time"] + WAVES:
        if column not in wave:
            raise MeasurementError(f"{wave_file.name} lacks {column}")
    edge = edge_s(len(levels) - 1)
    case = decision_case(wave, edge, sign, bench.vdd, bench.vddd)
    differential = [p - n for p, n in zip(wave["v(inp)"], wave["v(inn)"])]
    case["input_v"] = value_at(wave["time"], differential, edge - SETTLE_BEFORE_EDGE_NS * 1e-9)
    return case


def main():
    bench = Bench("comp_mismatch", "rimsar comparator offset and decision time")
    try:
        # find the offset at the comparator inputs
        offset, trials = bench.threshold(HISTORIES[OFFSET_HISTORY], -RANGE_MV * 1e-3,
                                         RANGE_MV * 1e-3, RESOLUTION_MV * 1e-3,
                                         OFFSET_HISTORY)
        slope, intercept = fit_line([(level, inputs) for level, inputs, _ in trials])

        # time each decision at the offset plus and minus the overdrive
        # The same bottom-plate level can put another input on the floating top plates
        # after another history, so each history gets its own intercept, taken from its
        # runs, and a run whose input misses the target is repeated from it.
        bench.session.run("save " + " ".join(WAVES))
        intercepts = {history: intercept for history in HISTORIES}
        cases = []
        for history, sign in TIMED:
            target = offset + sign * OVERDRIVE_MV * 1e-3
            name = f"timed_{history}_{'positive' if sign > 0 else 'negative'}"
            for _ in range(RUNS):
                level = (target - intercepts[history]) / slope
                case = timed_run(bench, HISTORIES[history] + [level], sign, name)
                intercepts[history] = case["input_v"] - slope * level
                print(f"{name}: overdrive {(case['input_v'] - offset) * 1e3:+.4f} mV, decision "
                      f"{case['decision_s'] * 1e9:.3f} ns, common mode {case['cm_v']:.3f} V, "
                      f"correct {case['correct']}", file=sys.stderr)
                if abs(case["input_v"] - target) <= TOLERANCE_MV * 1e-3:
                    break
            else:
                raise MeasurementError(f"{name}: the input stays "
                                       f"{(case['input_v'] - target) * 1e3:+.4f} mV off its target")
            cases.append(case)
    finally:
        bench.close()

    figures = summary(cases)
    if figures["wrong_decisions"]:
        print("a timed comparison was wrong or undecided at the end of the high phase; "
              "its decision time is the high phase", file=sys.stderr)
    print(f"offset_mv = {offset * 1e3:.4f}")
    print(f"decision_ns = {figures['decision_ns']:.4f}")
    print(f"preamp_cm_v = {figures['preamp_cm_v']:.4f}")
    print(f"wrong_decisions = {figures['wrong_decisions']}")
    print(f"input_shift_mv = {input_shift(intercepts) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"comp_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
