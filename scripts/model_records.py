#!/usr/bin/env python3
"""rimsar model records outside CI"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
from adc_model import CYCLES, LEVEL_DBFS, SAMPLES, convert_sine, read_record  # noqa: E402
from adc_metrics import MeasurementError  # noqa: E402
from model.converter import FULL_SCALE_V, Converter, dnl_inl_lsb, preamp_input_sigma_v  # noqa: E402
from model.measures import (code_density, enob_bits, harmonic_bins, sfdr_db,  # noqa: E402
                            single_sided_power, sndr_db, spectrum_dbfs, thd_db)

OUTPUT = ROOT / "build/model_records"
SEEDS = range(1, 6)
CORNER_SEEDS = range(1, 11)
DENSITY_SAMPLES = 1 << 22
DENSITY_CHUNK = 1 << 20
RAMP_OVERRANGE = 1.02
LONG_SAMPLES = 1 << 20
LONG_CYCLES = 104729


def ramp(samples, overrange=RAMP_OVERRANGE):
    """A rising ramp a little past either end of full scale."""
    return np.linspace(-overrange, overrange, samples) * FULL_SCALE_V / 2


def density(parameters, seed, samples=DENSITY_SAMPLES, chunk=DENSITY_CHUNK):
    """Code-density DNL and INL of one seed's converter for a uniform ramp."""
    converter = Converter(parameters, seed)
    inputs = ramp(samples)
    codes = np.concatenate([converter.convert(inputs[start:start + chunk])
                            for start in range(0, samples, chunk)])
    return code_density(codes)


def density_main(path, seeds, samples):
    data = read_record(path)
    corner = data["corner"]
    parameters = data["model_parameters"]
    OUTPUT.mkdir(parents=True, exist_ok=True)
    print(f"model at {corner}: code density of a ramp to {RAMP_OVERRANGE:g} of full scale, "
          f"{samples} samples ({samples / 1024:.0f} a code), every error source, seeds "
          f"{seeds.start} to {seeds.stop - 1}")
    columns, rows = ["code"], []
    for seed in seeds:
        dnl, inl = density(parameters, seed, samples)
        static_dnl, static_inl = dnl_inl_lsb(Converter(parameters, seed).transitions_v())
        print(f"model at {corner}, seed {seed}: code-density DNL {np.abs(dnl).max():.4f} LSB "
              f"(code {int(np.argmax(np.abs(dnl))) + 1}), INL {np.abs(inl).max():.4f} LSB; "
              f"static DNL {np.abs(static_dnl).max():.4f} LSB, INL {np.abs(static_inl).max():.4f} LSB")
        columns += [f"dnl_seed{seed}", f"inl_seed{seed}"]
        rows.append((dnl, inl[:-1]))
    table = OUTPUT / f"density_{corner}.csv"
    with open(table, "w") as out:
        out.write(",".join(columns) + "\n")
        for index in range(rows[0][0].size):
            values = [f"{value[index]:.5f}" for pair in rows for value in pair]
            out.write(f"{index + 1}," + ",".join(values) + "\n")
    print(f"model_records: wrote {table}")


def long_spectrum(parameters, seed, samples, cycles):
    return convert_sine(parameters, seed, cycles, samples)


def spectrum_main(path, samples, cycles):
    data = read_record(path)
    corner = data["corner"]
    codes = long_spectrum(data["model_parameters"], 1, samples, cycles)
    power = single_sided_power(codes.astype(float))
    frequency, dbfs = spectrum_dbfs(codes)
    sndr = sndr_db(codes, cycles)
    noise_bins = np.delete(np.arange(1, power.size), [cycles - 1] + [bin_ - 1 for bin_ in harmonic_bins(cycles, samples)])
    floor = 10 * np.log10(np.median(power[noise_bins]) / ((512 ** 2) / 2))
    print(f"model at {corner}: {LEVEL_DBFS} dBFS sine, {samples} samples, {cycles} cycles, seed 1")
    print(f"model at {corner}: SNDR {sndr:.3f} dB, ENOB {enob_bits(sndr):.3f} bits, "
          f"SFDR {sfdr_db(codes, cycles):.2f} dB, THD {thd_db(codes, cycles):.2f} dB, "
          f"median bin {floor:.1f} dBFS")
    for order, bin_ in enumerate(harmonic_bins(cycles, samples, 5), start=2):
        print(f"model at {corner}: harmonic {order} at {frequency[bin_] * 1e3:.3f} kHz of 1 MS/s: "
              f"{dbfs[bin_] - dbfs[cycles]:.1f} dBc")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    table = OUTPUT / f"spectrum_{corner}.csv"
    np.savetxt(table, np.column_stack([frequency, np.maximum(dbfs, -300.0)]), delimiter=",",
               header="frequency_per_rate,power_dbfs", comments="", fmt="%.8g")
    print(f"model_records: wrote {table}")


def with_comparator_noise(parameters, noise_v):
    """The parameters with the gain scaled so that equation 14, times the excess, gives
    noise_v at the comparator inputs, for a model run with another noise figure."""
    present = preamp_input_sigma_v(parameters.drop_v, parameters.c_p, parameters.gain,
                                   parameters.noise_excess)
    return dataclasses.replace(parameters, gain=parameters.gain * present / noise_v)


def corner_figures(data, seeds, noise_v=None):
    measured = data["model_parameters"]
    parameters = with_comparator_noise(measured, noise_v) if noise_v else measured
    values = [sndr_db(convert_sine(parameters, seed, CYCLES), CYCLES) for seed in seeds]
    converter = Converter(parameters, seeds.start)
    dnl, inl = dnl_inl_lsb(converter.transitions_v())
    return {"corner": data["corner"], "sndr": values, "dnl": np.abs(dnl).max(),
            "inl": np.abs(inl).max(), "noise_mv": converter.noise_v * 1e3,
            "drop_v": measured.drop_v, "gain": measured.gain, "c_p_ff": measured.c_p * 1e15,
            "tau_ns": parameters.tau_s * 1e9}


def corners_main(paths, seeds, noise_v=None):
    print(f"model: SNDR of a {LEVEL_DBFS} dBFS sine, {SAMPLES} samples, {CYCLES} cycles, seeds "
          f"{seeds.start} to {seeds.stop - 1}; DNL and INL of seed {seeds.start}")
    if noise_v:
        print(f"model: comparator noise set to {noise_v * 1e3:g} mV rms at the comparator inputs "
              "in place of equation 14's")
    print("| Corner | SNDR mean (dB) | SNDR min to max (dB) | DNL (LSB) | INL (LSB) | "
          "Comparator noise, input-referred (mV rms) | Drop (V) | Gain | C_P (fF) | Tracking (ns) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    records = [read_record(path) for path in paths]
    for data in records:
        figures = corner_figures(data, seeds, noise_v)
        sndr = figures["sndr"]
        print(f"| {figures['corner']} | {np.mean(sndr):.2f} | {min(sndr):.2f} to {max(sndr):.2f} | "
              f"{figures['dnl']:.3f} | {figures['inl']:.3f} | {figures['noise_mv']:.3f} | "
              f"{figures['drop_v']:.3f} | {figures['gain']:.2f} | {figures['c_p_ff']:.2f} | "
              f"{figures['tau_ns']:.2f} |")

    # write each record's SNDR against frequency
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for data in records:
        table = OUTPUT / f"frequency_{data['corner']}.csv"
        frequency, sndr = data["arrays"]["sweep"]
        with open(table, "w") as out:
            out.write("frequency_per_rate,sndr_db,enob_bits\n")
            for share, value in zip(frequency, sndr):
                out.write(f"{share:.6f},{value:.3f},{enob_bits(value):.4f}\n")
        print(f"model_records: wrote {table}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="record", required=True)
    density_parser = commands.add_parser("density", help="code-density DNL and INL")
    density_parser.add_argument("path")
    density_parser.add_argument("--samples", type=int, default=DENSITY_SAMPLES)
    spectrum_parser = commands.add_parser("spectrum", help="a long spectrum")
    spectrum_parser.add_argument("path")
    spectrum_parser.add_argument("--samples", type=int, default=LONG_SAMPLES)
    spectrum_parser.add_argument("--cycles", type=int, default=LONG_CYCLES)
    corners_parser = commands.add_parser("corners", help="SNDR at each record's corner")
    corners_parser.add_argument("paths", nargs="+")
    corners_parser.add_argument("--comparator-noise-mv", type=float,
                                help="comparator noise at its inputs in place of equation 14's")
    args = parser.parse_args()

    try:
        if args.record == "density":
            density_main(args.path, SEEDS, args.samples)
        elif args.record == "spectrum":
            spectrum_main(args.path, args.samples, args.cycles)
        else:
            noise = args.comparator_noise_mv
            if noise is not None and noise <= 0:
                raise ValueError("the comparator noise must be positive")
            corners_main(args.paths, CORNER_SEEDS, noise * 1e-3 if noise else None)
    except (MeasurementError, ValueError) as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
