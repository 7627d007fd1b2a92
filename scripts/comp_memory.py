"""rimsar comparator memory and systematic offset"""

import argparse
import sys
from itertools import combinations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from comp_bench import HISTORIES, MAX_STEP_NS, Bench, MeasurementError  # noqa: E402

LIMIT_MV = 20.0
RESOLUTION_MV = 0.01

# Searches in order, each with its first step in mV. The idle trials are the longest, so
# the idle threshold is searched first, near zero and with the smallest step.
ORDER = (("idle", 0.05), ("positive", 0.25), ("negative", 0.25))

# Numerical floor at ss_cold on the schematic: with the largest step halved to 0.1 ns
# (--max-step 0.1) the thresholds moved by 7.5 uV or less, on two versions of the
# comparator, and with reltol 1e-5 (--reltol 1e-5) by 0.5 uV or less. Both are within
# the 10 uV resolution of the searches.


def memory_figures(thresholds):
    """Figures in mV from the thresholds in volts, keyed by history."""
    missing = [name for name in HISTORIES if name not in thresholds]
    if missing:
        raise MeasurementError("no threshold after the " + ", ".join(missing) + " history")
    shift = max(abs(first - second) for first, second in combinations(thresholds.values(), 2))
    return {"threshold_mv": thresholds["idle"] * 1e3,
            "offset_abs_mv": abs(thresholds["idle"]) * 1e3,
            "shift_mv": shift * 1e3}


def centre_for(name, thresholds):
    """Starting point of a search: zero for the idle threshold, the idle threshold for the
    positive one, and the positive one mirrored about the idle one for the negative."""
    if name == "idle":
        return 0.0
    if name == "positive":
        return thresholds["idle"]
    return 2 * thresholds["idle"] - thresholds["positive"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=MAX_STEP_NS,
                        help="largest transient step in ns, for a check of the numerical floor")
    parser.add_argument("--reltol", type=float, help="ngspice reltol, for the same check")
    args = parser.parse_args()

    bench = Bench("comp_memory", "rimsar comparator memory")
    bench.max_step_ns = args.max_step
    thresholds = {}
    try:
        if args.reltol:
            bench.session.run(f"option reltol={args.reltol:g}")
        for name, width_mv in ORDER:
            thresholds[name], _ = bench.threshold_near(
                HISTORIES[name], centre_for(name, thresholds), width_mv * 1e-3, RESOLUTION_MV * 1e-3,
                LIMIT_MV * 1e-3, name)
            print(f"threshold after the {name} history: {thresholds[name] * 1e3:+.4f} mV",
                  file=sys.stderr)
    finally:
        bench.close()

    figures = memory_figures(thresholds)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"comp_memory: {error}", file=sys.stderr)
        sys.exit(1)
