#!/usr/bin/env python3
"""rimsar converter sine"""
import json
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import gen_adc_decks as gen  # noqa: E402
from adc_metrics import CODES, MeasurementError, ideal_code, read_table  # noqa: E402
from adc_power import includes  # noqa: E402
from comp_bench import SPICEINIT, comparator_include, run_deck  # noqa: E402
from model.measures import (check_coherent, enob_bits, harmonic_bins, single_sided_power,  # noqa: E402
                            sndr_db, sfdr_db)

PARTS = 4
WARM_UP = 1
HARMONICS = 9
LARGEST = 3
COSIM = ROOT / "build/rimsar_sar_cosim.vvp"
RECORD = "adc_sine.json"

# The MSB decision starts at rising 6 of each conversion, when bs9 opens.
MSB_FROM_NS = 6 * gen.PERIOD_NS
MSB_SPAN_NS = 15.0
REFERENCE_V = 1.0


def cycles_from_env():
    """Cycles of the sine in its 64 samples: ADC_SINE_CYCLES, else the near-Nyquist count."""
    text = os.environ.get("ADC_SINE_CYCLES", str(gen.SINE_CYCLES["nyquist"]))
    try:
        cycles = int(text)
    except ValueError:
        raise MeasurementError(f"ADC_SINE_CYCLES={text} is not a whole number") from None
    try:
        check_coherent(gen.SINE_SAMPLES, cycles)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    return cycles


def part_samples(part, parts=PARTS, samples=gen.SINE_SAMPLES, warm_up=WARM_UP):
    """Sample indices that one deck converts, the warm-up first, wrapped round the record."""
    if samples % parts:
        raise MeasurementError(f"{samples} samples do not split into {parts} decks")
    size = samples // parts
    first = part * size - warm_up
    return [index % samples for index in range(first, first + size + warm_up)]


def sine_source(name, node, sign, first_sample, cycles):
    """One side of the sine, in phase with the record so that conversion 0 of the deck samples
    first_sample when its top switch opens."""
    frequency_hz = cycles / gen.SINE_SAMPLES / (gen.CONVERSION_NS * 1e-9)
    sample_s = (gen.START_NS + gen.SAMPLE_NS) * 1e-9
    phase = 2 * math.pi * cycles * first_sample / gen.SINE_SAMPLES - 2 * math.pi * frequency_hz * sample_s
    degrees = math.degrees(phase) % 360
    amplitude = sign * gen.sine_amplitude_v() / 2
    return f"{name} {node} 0 sin({gen.COMMON_V:g} {amplitude:.7f} {frequency_hz:.9g} 0 0 {degrees:.9f})"


def msb_window_ns(index):
    start = gen.START_NS + index * gen.CONVERSION_NS + MSB_FROM_NS
    return start, start + MSB_SPAN_NS


def deck(title, header, netlist, cells, samples, cycles):
    levels = [gen.sine_sample_v(index, cycles) for index in samples]
    lines = [f"* rimsar sine, {title}"]
    lines += includes(header, netlist, cells) + [""]
    lines += gen.supply_lines() + [""] + gen.clock_lines() + [""]
    lines += ["* sine input",
              sine_source("vinp_src", "vinp_s", 1, samples[0], cycles),
              "rinp vinp_s vinp 100",
              sine_source("vinn_src", "vinn_s", -1, samples[0], cycles),
              "rinn vinn_s vinn 100",
              ""]
    lines += gen.converter_lines() + gen.liberty_pin_lines() + [""]
    lines += [line.replace("$ROOT/build/rimsar_sar_cosim.vvp", "./cosim.vvp")
              for line in gen.cosim_lines()]
    lines += ["",
              ".control",
              "save " + " ".join(f"v({name})" for name in gen.DATA) + " v(xana.topp) v(xana.topn)",
              f"tran 0.5n {gen.stop_ns(levels):g}n",
              ""]
    lines += gen.code_lines(levels) + [""]
    lines += ["* top plates' common mode in the MSB decision",
              f"let cm = (v(xana.topp) + v(xana.topn)) / 2 - {REFERENCE_V:g}",
              "echo \"# conversion cm_mean_v cm_low_v\" > common_mode.txt"]
    for index in range(len(levels)):
        start, end = msb_window_ns(index)
        lines += [f"meas tran cm_mean{index} avg cm from={start:g}n to={end:g}n",
                  f"meas tran cm_low{index} min cm from={start:g}n to={end:g}n",
                  f"echo \"{index} $&cm_mean{index} $&cm_low{index}\" >> common_mode.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# readers

def read_part(folder, samples, cycles):
    """Codes and MSB common mode of one deck, the warm-up dropped."""
    codes = read_table(Path(folder) / "codes.txt", 2)
    common = read_table(Path(folder) / "common_mode.txt", 3)
    if len(codes) != len(samples) or len(common) != len(samples):
        raise MeasurementError(f"{Path(folder).name}: {len(codes)} codes and {len(common)} common-mode "
                               f"rows for {len(samples)} conversions")
    rows = []
    for index, (sample, (level, code), (conversion, mean, low)) in enumerate(zip(samples, codes, common)):
        if abs(level - gen.sine_sample_v(sample, cycles)) > 1e-6:
            raise MeasurementError(f"{Path(folder).name}: conversion {index} reads level {level:g} V, "
                                   f"not sample {sample}")
        if code != int(code) or not 0 <= code < CODES:
            raise MeasurementError(f"{Path(folder).name}: {code:g} is not a code")
        if conversion != index:
            raise MeasurementError(f"{Path(folder).name}: common-mode row {index} is numbered {conversion:g}")
        if index >= WARM_UP:
            rows.append({"sample": sample, "level_v": level, "code": int(code),
                         "cm_mean_v": mean, "cm_low_v": low})
    return rows


def gather(parts, samples=gen.SINE_SAMPLES):
    """The whole record in sample order, each sample exactly once."""
    rows = sorted((row for part in parts for row in part), key=lambda row: row["sample"])
    if [row["sample"] for row in rows] != list(range(samples)):
        raise MeasurementError("the decks do not convert every sample of the record exactly once")
    return rows


def spectrum_figures(codes, cycles, harmonics=HARMONICS, largest=LARGEST):
    """SNDR, SFDR, ENOB and the largest harmonics in dBc, each with its order."""
    codes = np.asarray(codes, dtype=float)
    power = single_sided_power(codes)
    signal = power[cycles]
    bins = harmonic_bins(cycles, codes.size, harmonics)
    levels = []
    for order, bin_ in zip(range(2, harmonics + 2), bins):
        if bin_ in (0, cycles):
            raise MeasurementError(f"harmonic {order} folds onto bin {bin_}")
        levels.append((order, 10 * math.log10(max(power[bin_], 1e-30) / signal)))
    levels.sort(key=lambda item: item[1], reverse=True)
    sndr = sndr_db(codes, cycles)
    return {"sndr_db": sndr, "sfdr_db": sfdr_db(codes, cycles), "enob_bits": enob_bits(sndr),
            "harmonics": levels[:largest]}


def worst_common_mode(rows):
    """Mean and lowest common mode of the conversion whose MSB window sits furthest from vrefp."""
    if not rows:
        raise MeasurementError("no conversions")
    worst = max(rows, key=lambda row: abs(row["cm_mean_v"]))
    return worst["cm_mean_v"], min(row["cm_low_v"] for row in rows), worst["sample"]


# runs

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not set: " + ", ".join(missing))
    if not COSIM.is_file():
        raise MeasurementError(f"{COSIM.relative_to(ROOT)} is missing: run make rtl")
    return {name: os.environ[name] for name in names}


def run_part(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    link = folder / "cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM)
    run_deck(folder, "sine", text, f"adc_sine {folder.name}")
    print(f"adc_sine: {folder.name} done", flush=True)


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    cycles = cycles_from_env()
    cells = Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    print(f"adc_sine: {gen.SINE_DBFS} dBFS sine, {cycles} cycles in {gen.SINE_SAMPLES} samples "
          f"({cycles / gen.SINE_SAMPLES:.3f} of the rate) at {corner}, {PARTS} decks of "
          f"{gen.SINE_SAMPLES // PARTS} conversions after {WARM_UP} to warm up", flush=True)

    # run the decks side by side
    plan = []
    for part in range(PARTS):
        samples = part_samples(part)
        title = f"samples {samples[WARM_UP]} to {samples[-1]}, {cycles} cycles"
        plan.append((folder / f"part{part + 1}", samples,
                     deck(title, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], cells, samples, cycles)))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        for future in [pool.submit(run_part, path, text) for path, _, text in plan]:
            future.result()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"adc_sine: {PARTS} decks took {seconds:.0f} CPU s in all", flush=True)
    rows = gather([read_part(path, samples, cycles) for path, samples, _ in plan])
    return folder, corner, cycles, rows


def record(folder, corner, cycles, rows, figures):
    comparator = "schematic" if comparator_include(os.environ["SIGNOFF_NETLIST"], ROOT) else "extracted"
    data = {"source": f"transistors, {comparator} comparator, schematic sampler, DAC and drivers, "
                      "co-simulated logic, no device noise",
            "corner": corner, "cycles": cycles, "samples": gen.SINE_SAMPLES,
            "frequency_per_rate": cycles / gen.SINE_SAMPLES, "level_dbfs": gen.SINE_DBFS,
            "sndr_db": figures["sndr_db"], "sfdr_db": figures["sfdr_db"],
            "enob_bits": figures["enob_bits"],
            "harmonics_dbc": {str(order): level for order, level in figures["harmonics"]},
            "codes": [row["code"] for row in rows]}
    path = Path(folder) / RECORD
    path.write_text(json.dumps(data, indent=1) + "\n")
    print(f"adc_sine: wrote {path}")


def report(folder, corner, cycles, rows):
    print("  sample  input_mv  code  ideal  cm_mean_mv  cm_low_mv")
    for row in rows:
        print(f"  {row['sample']:6d}  {row['level_v'] * 1e3:8.2f}  {row['code']:4d}  "
              f"{ideal_code(row['level_v']):5d}  {row['cm_mean_v'] * 1e3:10.2f}  {row['cm_low_v'] * 1e3:9.2f}")
    figures = spectrum_figures([row["code"] for row in rows], cycles)
    mean, low, sample = worst_common_mode(rows)
    print(f"adc_sine at {corner}, transistors with co-simulated logic, no device noise:")
    print("largest harmonics: " + ", ".join(f"HD{order} {level:.1f} dBc"
                                            for order, level in figures["harmonics"]))
    print(f"MSB decision: top plates' common mode {mean * 1e3:+.1f} mV from {REFERENCE_V:g} V "
          f"on average at worst (sample {sample}), {low * 1e3:+.1f} mV at its lowest")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    print(f"enob_bits = {figures['enob_bits']:.3f}")
    for rank, (order, level) in enumerate(figures["harmonics"], start=1):
        print(f"harmonic{rank}_order = {order}")
        print(f"harmonic{rank}_dbc = {level:.2f}")
    print(f"msb_cm_mean_mv = {mean * 1e3:.2f}")
    print(f"msb_cm_low_mv = {low * 1e3:.2f}")
    record(folder, corner, cycles, rows, figures)


def main():
    try:
        report(*run())
    except MeasurementError as error:
        sys.exit(f"adc_sine: {error}")


if __name__ == "__main__":
    main()
