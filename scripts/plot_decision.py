"""Comparator decision time against input"""
import argparse
import csv
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/rimsar_comparator.toml"
BENCH = "comparator_delay"
ROW = "comparator_delay_time"
CORNERS = ("ss_cold", "tt")

# half the differential input, in volts: 0.1 mV to 500 mV across the inputs
HALF_INPUTS = (5e-5, 1e-4, 2e-4, 5e-4, 1e-3, 2e-3, 5e-3, 1e-2, 2e-2, 5e-2, 0.1, 0.25)


class SweepError(Exception):
    pass


def read_delays(path, corner):
    """Differential input in mV and delay in ns for each swept point of one corner."""
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    points = []
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        if row.get("row") != ROW:
            continue
        words = (row.get("where") or "").split()
        if not words or words[0] != corner:
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if "dv" not in settings:
            raise SweepError(f"no dv in the row's place: {row.get('where')!r}")
        try:
            half_input = float(settings["dv"])
            delay = float(row["value"])
        except (TypeError, ValueError):
            raise SweepError(f"unreadable row: {row}") from None
        points.append((2e3 * half_input, delay))
    if not points:
        raise SweepError(f"no {ROW} values at {corner} in {path}")
    return sorted(points)


def sweep(corner, out):
    """Run the comparator's delay bench across the inputs at one corner."""
    values = ",".join(f"{value:g}" for value in HALF_INPUTS)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"dv={values}",
               "--out", str(out)]
    print("plot_decision: " + " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"signoff sim failed at {corner}:\n{result.stdout}{result.stderr}")
    return read_delays(out / "spec" / "values.csv", corner)


def plot(curves, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for corner, points in curves.items():
        axes.semilogx([x for x, _ in points], [y for _, y in points], "o-", label=corner)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("clock to q (ns)")
    axes.set_title("rimsar comparator, extracted: decision time against input")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_decision: wrote {png}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Plot the comparator's decision time against input.")
    parser.add_argument("png", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/plots/decision"))
    args = parser.parse_args()
    try:
        curves = {corner: sweep(corner, args.out / corner) for corner in CORNERS}
    except SweepError as error:
        sys.exit(f"plot_decision: {error}")
    for corner, points in curves.items():
        for input_mv, delay in points:
            print(f"plot_decision: {corner} {input_mv:8.2f} mV {delay:6.3f} ns (extracted)")
    plot(curves, args.png)


if __name__ == "__main__":
    main()
