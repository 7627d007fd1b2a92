#!/usr/bin/env python3
"""rimsar SAR reset test"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from logic_sim import ROOT, SimulationError, read_record, simulate, work_folder  # noqa: E402

BENCH = ROOT / "rtl" / "rimsar_sar_reset_tb.sv"
RTL = ROOT / "rtl" / "rimsar_sar.sv"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "rimsar_sar" / "base" / "6_final.v"
CELL_MODELS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
SUMMARY = r"logic_reset: (\d+) edges checked, (\d+) unknown outputs"

# The kit's functional cell models, with a 1 ns clock-to-output delay on every
# flip-flop so that no flip-flop races the next one on a shared clock edge.
NETLIST_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


def report(text):
    """Edges checked and unknown outputs listed in the reset test's output."""
    return read_record(text, SUMMARY, "UNKNOWN ")


def cell_models():
    """The kit's Verilog primitives and cells of sky130_fd_sc_hd."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(pdk_root) / CELL_MODELS
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise SimulationError(f"no cell models at {model}")
    return models


def netlist_sources():
    """The reset test, the routed netlist and the cell models."""
    if not NETLIST.is_file():
        raise SimulationError(f"{NETLIST.relative_to(ROOT)} is missing: run make flow")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise SimulationError(f"{NETLIST.relative_to(ROOT)} is older than rtl/rimsar_sar.sv: run make flow")
    return [BENCH, NETLIST] + cell_models()


def main():
    folder = work_folder()
    unknown = {}
    try:
        print(f"logic_reset: simulating rimsar_sar in {folder}", file=sys.stderr)
        _, cases = report(simulate("logic_reset_rtl", [BENCH, RTL], folder))
        unknown["rtl"] = cases
        print("logic_reset: simulating the routed netlist on the kit's cell models",
              file=sys.stderr)
        _, cases = report(simulate("logic_reset_netlist", netlist_sources(), folder,
                                   NETLIST_DEFINES))
        unknown["netlist"] = cases
    except SimulationError as error:
        sys.exit(f"logic_reset: {error}")
    for view, cases in unknown.items():
        for case in cases:
            print(f"unknown in {view}: {case}")
    for view, cases in unknown.items():
        print(f"unknown_outputs_{view} = {len(cases)}")
    print(f"unknown_outputs = {sum(len(cases) for cases in unknown.values())}")


if __name__ == "__main__":
    main()
