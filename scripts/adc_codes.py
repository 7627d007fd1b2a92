#!/usr/bin/env python3
"""rimsar converter code errors"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_metrics import (LSB_V, MeasurementError, code_errors_lsb,  # noqa: E402
                         fine_sweeps, max_error_offset_removed, missing_codes,
                         read_table, run_folder)


def report(run_dir):
    """Figures of a converter run from the codes table that its deck wrote."""
    rows = read_table(Path(run_dir) / "codes.txt", 2)
    levels = [row[0] for row in rows]
    codes = [row[1] for row in rows]
    errors = code_errors_lsb(levels, codes)
    worst, median = max_error_offset_removed(levels, codes)
    sweeps = fine_sweeps(levels, codes)
    missing = sorted(code for sweep in sweeps for code in missing_codes(sweep))
    lines = ["level_mv    code  error_lsb"]
    lines += [f"{level * 1e3:9.3f}  {int(code):5d}  {error:+8.2f}"
              for level, code, error in zip(levels, codes, errors)]
    if missing:
        lines.append("missing: " + " ".join(str(code) for code in missing))
    figures = {"max_error_lsb": worst, "median_error_lsb": median,
               "levels": len(levels), "sweeps": len(sweeps)}
    if sweeps:
        # missing codes are counted only where the levels step by half an LSB
        figures["missing_codes"] = len(missing)
    return lines, figures


def main():
    run_dir = run_folder("adc_codes")
    try:
        lines, figures = report(run_dir)
    except MeasurementError as error:
        sys.exit(f"adc_codes: {error}")
    print("\n".join(lines))
    print(f"lsb_mv = {LSB_V * 1e3:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
