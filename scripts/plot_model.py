#!/usr/bin/env python3
"""rimsar model plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from adc_model import read_record  # noqa: E402
from adc_metrics import MeasurementError  # noqa: E402
from sine_records import points as sine_points  # noqa: E402
from model.measures import enob_bits  # noqa: E402

RATE_HZ = 1e6
SIZE_IN = (8, 5)
DPI = 100
METADATA = {"Software": "scripts/plot_model.py, from the record of adc_model"}


def plot_spectrum(data, path):
    arrays, corner = data["arrays"], data["corner"]
    sine = data.get("sine", {})
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.plot(arrays["frequency"] * RATE_HZ / 1e3, arrays["power_dbfs"], linewidth=0.5)
    axes.set_xlim(0, RATE_HZ / 2e3)
    axes.set_ylim(max(-160, float(np.min(arrays["power_dbfs"][1:])) - 5), 5)
    axes.set_xlabel("Frequency (kHz) at 1 MS/s")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model at {corner}: {sine.get('level_dbfs', '')} dBFS sine, "
                   f"{sine.get('samples', arrays['frequency'].size * 2 - 2)} samples, "
                   f"SNDR {data['sndr_db']:.2f} dB")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA, pil_kwargs={"optimize": True})
    plt.close(figure)


def plot_dnl_inl(data, path):
    arrays, corner = data["arrays"], data["corner"]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    upper.plot(np.arange(1, arrays["dnl"].size + 1), arrays["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model at {corner}: DAC-run capacitor weights, mismatch drawn for one seed")
    lower.plot(np.arange(1, arrays["inl"].size + 1), arrays["inl"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code (DNL) or transition (INL)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.set_xlim(0, 1024)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA, pil_kwargs={"optimize": True})
    plt.close(figure)


def plot_frequency(records, points, path, limits=((56.0, "specification"), (58.0, "sine_sndr row"))):
    """SNDR and ENOB of the model against input frequency, one curve for each record, with
    the transistor sines as points (corner, frequency over the rate, SNDR in dB)."""
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    colours = {}
    for data in records:
        frequency, sndr = data["arrays"]["sweep"]
        line, = axes.plot(frequency, sndr, marker="o", markersize=3, linewidth=0.8,
                          label=f"model at {data['corner']}")
        colours[data["corner"]] = line.get_color()
    markers = ("s", "D", "^", "v")
    for index, corner in enumerate(dict.fromkeys(corner for corner, _, _ in points)):
        shares = [share for name, share, _ in points if name == corner]
        values = [value for name, _, value in points if name == corner]
        axes.plot(shares, values, marker=markers[index % len(markers)], markersize=7,
                  fillstyle="none", markeredgewidth=1.5, linestyle="none", color=colours.get(corner, "black"),
                  label=f"transistors at {corner}, 64 samples, no device noise")
    for value, name in limits:
        axes.axhline(value, linestyle="--", linewidth=0.7, color="grey")
        axes.annotate(name, (0.495, value + 0.1), fontsize="small", color="grey", ha="right")
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("Input frequency over the sampling rate")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("-0.5 dBFS sine: SNDR and ENOB against input frequency")
    enob = axes.secondary_yaxis("right", functions=(enob_bits, lambda bits: bits * 6.02 + 1.76))
    enob.set_ylabel("ENOB (bits)")
    axes.grid(True, linewidth=0.3)
    axes.set_ylim(55, 63)
    axes.legend(loc="upper left", fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata=METADATA, pil_kwargs={"optimize": True})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="adc_model.json of an adc_model run")
    parser.add_argument("folder", help="where the PNGs go")
    parser.add_argument("--frequency", nargs="+", default=[], metavar="RECORD",
                        help="more adc_model records whose SNDR against frequency is drawn beside the first")
    parser.add_argument("--sines", nargs="+", default=[], metavar="RECORD",
                        help="adc_sine records drawn as points")
    args = parser.parse_args()
    try:
        data = read_record(args.record)
        records = [data] + [read_record(path) for path in args.frequency]
        points = sine_points(args.sines)
    except MeasurementError as error:
        sys.exit(f"plot_model: {error}")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in (("model_spectrum.png", plot_spectrum), ("model_dnl_inl.png", plot_dnl_inl)):
        draw(data, folder / name)
        print(f"plot_model: wrote {folder / name}")
    plot_frequency(records, points, folder / "sndr_frequency.png")
    print(f"plot_model: wrote {folder / 'sndr_frequency.png'}")


if __name__ == "__main__":
    main()
