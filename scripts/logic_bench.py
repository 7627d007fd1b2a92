#!/usr/bin/env python3
"""rimsar SAR logic testbench"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_sim import ROOT, SimulationError, read_record, simulate, work_folder  # noqa: E402

SOURCES = [ROOT / "rtl" / "rimsar_sar_tb.sv", ROOT / "rtl" / "rimsar_sar.sv"]
SUMMARY = r"logic_bench: (\d+) conversions checked, (\d+) failures"


def report(text):
    """Conversions checked and failing cases of the bench's output."""
    return read_record(text, SUMMARY, "FAIL ")


def main():
    folder = work_folder()
    print(f"logic_bench: simulating rimsar_sar in {folder}", file=sys.stderr)
    try:
        conversions, cases = report(simulate("logic_bench", SOURCES, folder))
    except SimulationError as error:
        sys.exit(f"logic_bench: {error}")
    for case in cases:
        print(f"failing: {case}")
    print(f"conversions = {conversions}")
    print(f"failures = {len(cases)}")


if __name__ == "__main__":
    main()
