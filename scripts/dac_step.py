#!/usr/bin/env python3
"""rimsar DAC settling after the MSB and MSB-1 moves"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_metrics import LSB_V, MeasurementError, read_waves, run_folder, value_at  # noqa: E402
from input_path import worst  # noqa: E402

CYCLE_S = 62.5e-9
SETTLE_S = 20e-9
# copy, falling edge of the move
MOVES = {"msb": ("xmsb", 166.25e-9), "msb1": ("xnext", 228.75e-9)}
COLUMNS = ["time", "v(xmsb.topp)", "v(xmsb.topn)", "v(xnext.topp)", "v(xnext.topn)"]


def move_error(times, topp, topn, move_s, lsb=LSB_V):
    """Top-plate differential error 20 ns after a move against the same phase five cycles later, in LSB; also the step in volts."""
    def differential(instant):
        return value_at(times, topp, instant) - value_at(times, topn, instant)

    early = differential(move_s + SETTLE_S)
    late = differential(move_s + SETTLE_S + 5 * CYCLE_S)
    before = differential(move_s + SETTLE_S - CYCLE_S)
    return (early - late) / lsb, late - before


def report(run_dir):
    """Figures of a DAC step run from the top plates that its deck wrote."""
    waves = read_waves(Path(run_dir) / "top_plates.txt", COLUMNS)
    figures = {}
    for name, (copy, move_s) in MOVES.items():
        error, step = move_error(waves["time"], waves[f"v({copy}.topp)"], waves[f"v({copy}.topn)"], move_s)
        figures[f"{name}_error_lsb"] = error
        figures[f"{name}_step_v"] = step
    figures["dac_error_lsb"] = worst([figures["msb_error_lsb"], figures["msb1_error_lsb"]])
    return figures


def main():
    run_dir = run_folder("dac_step")
    print(f"dac_step: reading the top plates in {run_dir}")
    try:
        figures = report(run_dir)
    except MeasurementError as error:
        sys.exit(f"dac_step: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
