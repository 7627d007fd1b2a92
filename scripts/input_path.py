#!/usr/bin/env python3
"""rimsar input path error when the top switch opens"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from adc_metrics import LSB_V, MeasurementError, read_waves, run_folder, value_at  # noqa: E402

SAMPLE_S = 312.5e-9
COPIES = 12
BITS = range(9, 0, -1)
UNITS = 512


def copy_columns(copy):
    """Vector names that the deck writes for one copy, in order."""
    names = ["time", f"v(xc{copy}.inp_src)", f"v(xc{copy}.inn_src)"]
    for side in ("p", "n"):
        names += [f"v(xc{copy}.xdac.b{side}{bit})" for bit in BITS]
        names += [f"v(xc{copy}.bus{side})", f"v(xc{copy}.top{side})"]
    return names


def across_caps(bottoms, bus, top):
    """Capacitance-weighted mean of bottom plate minus top plate for one side; the dummy sits on the bus."""
    if len(bottoms) != len(BITS):
        raise MeasurementError(f"{len(bottoms)} bottom plates, expected {len(BITS)}")
    charge = sum((1 << (bit - 1)) * voltage for bit, voltage in zip(BITS, bottoms)) + bus
    return charge / UNITS - top


def copy_errors(sample, copy, lsb=LSB_V):
    """Differential error across the capacitors and on the bus, in LSB, of one copy at the sampling instant."""
    source = sample[f"v(xc{copy}.inp_src)"] - sample[f"v(xc{copy}.inn_src)"]
    across = {}
    for side in ("p", "n"):
        bottoms = [sample[f"v(xc{copy}.xdac.b{side}{bit})"] for bit in BITS]
        across[side] = across_caps(bottoms, sample[f"v(xc{copy}.bus{side})"], sample[f"v(xc{copy}.top{side})"])
    error = (across["p"] - across["n"] - source) / lsb
    bus = (sample[f"v(xc{copy}.busp)"] - sample[f"v(xc{copy}.busn)"] - source) / lsb
    return source, error, bus


def worst(values):
    """Largest magnitude of a list of signed errors."""
    if not values:
        raise MeasurementError("no errors to compare")
    return max(abs(value) for value in values)


def report(run_dir, copies=COPIES, instant=SAMPLE_S):
    """Per-copy lines and the figures of an input path run."""
    lines, errors, buses = [], [], []
    for copy in range(1, copies + 1):
        names = copy_columns(copy)
        waves = read_waves(Path(run_dir) / f"copy{copy}.txt", names)
        sample = {name: value_at(waves["time"], waves[name], instant) for name in names[1:]}
        source, error, bus = copy_errors(sample, copy)
        lines.append(f"copy {copy:2d}: input {source:+.3f} V, across the capacitors {error:+.5f} LSB, bus {bus:+.5f} LSB")
        errors.append(error)
        buses.append(bus)
    return lines, {"input_error_lsb": worst(errors), "bus_error_lsb": worst(buses)}


def main():
    run_dir = run_folder("input_path")
    print(f"input_path: reading {COPIES} copies in {run_dir}")
    try:
        lines, figures = report(run_dir)
    except MeasurementError as error:
        sys.exit(f"input_path: {error}")
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
