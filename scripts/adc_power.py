#!/usr/bin/env python3
"""rimsar converter power shares"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_codes import report as code_report  # noqa: E402
from adc_metrics import MeasurementError, power_shares_uw, read_named, run_folder  # noqa: E402

SOURCES = ("vdda", "vddd", "vrefp", "vcm")


def shares(run_dir):
    """Power of each rail and reference in uW; a source current is negative while it delivers."""
    rows = read_named(Path(run_dir) / "charges.txt")
    missing = [name for name in SOURCES + ("duration_s",) if name not in rows]
    if missing:
        raise MeasurementError(f"charges.txt lacks {', '.join(missing)}")
    charges, volts = {}, {}
    for name in SOURCES:
        if len(rows[name]) != 2:
            raise MeasurementError(f"charges.txt: {name} needs a charge and a voltage")
        charges[name] = -rows[name][0]
        volts[name] = rows[name][1]
    return power_shares_uw(charges, volts, rows["duration_s"][0], references=("vrefp", "vcm"))


def main():
    run_dir = run_folder("adc_power")
    try:
        lines, figures = code_report(run_dir)
        power = shares(run_dir)
    except MeasurementError as error:
        sys.exit(f"adc_power: {error}")
    print("\n".join(lines))
    print(f"max_error_lsb = {figures['max_error_lsb']:.4g}")
    for name in SOURCES:
        print(f"{name}_uw = {power[name]:.4g}")
    print(f"power_uw = {power['total']:.4g}")


if __name__ == "__main__":
    main()
