#!/usr/bin/env python3
"""rimsar transistor sine records"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_metrics import MeasurementError, read_json  # noqa: E402

KEYS = ("corner", "cycles", "samples", "frequency_per_rate", "sndr_db", "sfdr_db", "enob_bits",
        "harmonics_dbc", "source")


def read_record(path):
    """One record that adc_sine wrote, checked for the keys the table and plots use."""
    data = read_json(path)
    missing = [key for key in KEYS if key not in data]
    if missing:
        raise MeasurementError(f"{path}: no " + ", ".join(missing))
    for key in ("frequency_per_rate", "sndr_db", "sfdr_db", "enob_bits"):
        if not isinstance(data[key], (int, float)) or isinstance(data[key], bool):
            raise MeasurementError(f"{path}: {key} is not a number")
    if abs(data["frequency_per_rate"] - data["cycles"] / data["samples"]) > 1e-9:
        raise MeasurementError(f"{path}: frequency does not match {data['cycles']} cycles "
                               f"in {data['samples']} samples")
    return data


def points(paths):
    """(corner, frequency per rate, SNDR) of each record, for the model's plot."""
    return [(data["corner"], data["frequency_per_rate"], data["sndr_db"])
            for data in map(read_record, paths)]


def table(records):
    lines = ["| Corner | Input frequency | SNDR | ENOB | SFDR | Largest harmonics |",
             "|---|---|---|---|---|---|"]
    for data in sorted(records, key=lambda data: (data["corner"], data["frequency_per_rate"])):
        harmonics = sorted(data["harmonics_dbc"].items(), key=lambda item: item[1], reverse=True)
        named = ", ".join(f"HD{order} {level:.1f} dBc" for order, level in harmonics)
        lines.append(f"| {data['corner']} | {data['frequency_per_rate']:.3f} fs | "
                     f"{data['sndr_db']:.1f} dB | {data['enob_bits']:.2f} | {data['sfdr_db']:.1f} dB | "
                     f"{named} |")
    return lines


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: sine_records.py RECORD.json ...")
    try:
        records = [read_record(path) for path in sys.argv[1:]]
    except MeasurementError as error:
        sys.exit(f"sine_records: {error}")
    print(f"sine_records: {len(records)} records, {records[0]['source']}")
    print("\n".join(table(records)))


if __name__ == "__main__":
    main()
