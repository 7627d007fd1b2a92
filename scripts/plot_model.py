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
from adc_model import read_record  # noqa: E402
from adc_metrics import MeasurementError  # noqa: E402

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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="adc_model.json of an adc_model run")
    parser.add_argument("folder", help="where the PNGs go")
    args = parser.parse_args()
    try:
        data = read_record(args.record)
    except MeasurementError as error:
        sys.exit(f"plot_model: {error}")
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in (("model_spectrum.png", plot_spectrum), ("model_dnl_inl.png", plot_dnl_inl)):
        draw(data, folder / name)
        print(f"plot_model: wrote {folder / name}")


if __name__ == "__main__":
    main()
