"""rimsar crossing runs"""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff/rimsar.toml")
LIMITS = Path("signoff/rimsar.limits.toml")
CORNERS = Path("signoff/rimsar.corners.toml")
FOLDER = Path("build/crossings")
REPORT = Path("doc/crossings.md")

# crossings: (name, locked corner it starts from, {key: locked corner to take it from})
# Every value comes from a locked corner, so the crossings follow the corners file.
CROSSINGS = [
    ("ss_cold", "ss_cold", {}),
    ("ff_hot_1v5", "ff_hot_1v5", {}),
    ("tt_cold", "tt", {"temp": "ss_cold"}),
    ("tt_hot", "tt", {"temp": "ff_hot"}),
    ("ss_passives_low", "ss_cold", {"res": "ff_hot", "cap": "ff_hot"}),
    ("ff_passives_high", "ff_hot", {"res": "ss_cold", "cap": "ss_cold"}),
    ("ss_hot", "ss_cold", {"temp": "ff_hot"}),
    ("ff_cold", "ff_hot", {"temp": "ss_cold"}),
]

# each block's shortest bench
BENCHES = ["input_path", "dac_step", "comp_memory", "comp_noise", "comp_energy", "comp_mismatch"]

# A bench that another change may add: run it once it is listed or its deck exists.
LATER = {"comp_kick": Path("bench/comp_kick.sp")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(RuntimeError):
    """A configuration or a run that this script cannot use."""


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None


def crossing_corners(locked):
    """The crossing corners as tables, each built from the locked corners."""
    named = {corner["name"]: corner for corner in locked}
    corners = []
    for name, base, changes in CROSSINGS:
        for source in [base, *changes.values()]:
            if source not in named:
                raise CrossingError(f"crossing {name}: no locked corner {source}")
        corner = dict(named[base])
        corner["name"] = name
        for key, source in changes.items():
            if key not in named[source]:
                raise CrossingError(f"crossing {name}: corner {source} has no {key}")
            corner[key] = named[source][key]
        corners.append(corner)
    return corners


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def configuration(corners, locked_names):
    """Text of the crossing configuration: the project's, plus the corners it lacks."""
    lines = ["# rimsar crossing corners", "# written by scripts/crossings.py, do not edit", "",
             f'include = "{CONFIG}"']
    for corner in corners:
        if corner["name"] in locked_names:
            continue
        lines += ["", "[[corner]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in corner.items()]
    return "\n".join(lines) + "\n"


def benches_to_run(listed, names=None):
    """The benches in order; a later bench runs once it is listed or its deck exists, and
    fails here when only one of the two is true."""
    chosen = list(names or BENCHES)
    for name, deck in LATER.items():
        if names is not None and name not in names:
            continue
        if name in listed and not deck.is_file():
            raise CrossingError(f"{name} is listed in {CONFIG} but {deck} is missing")
        if deck.is_file() and name not in listed:
            raise CrossingError(f"{deck} exists but {name} is not listed in {CONFIG}")
        if name in listed and name not in chosen:
            chosen.append(name)
    unknown = [name for name in chosen if name not in listed]
    if unknown:
        raise CrossingError("not benches of " + str(CONFIG) + ": " + ", ".join(unknown))
    return chosen


def rows_by_figure(*configs):
    """Every [[spec]] row of the configurations, keyed by its figure."""
    rows = {}
    for config in configs:
        for row in config.get("spec", []):
            if "figure" not in row or "name" not in row:
                raise CrossingError(f"a row lacks its name or figure: {row}")
            rows.setdefault(row["figure"].lower(), []).append(row)
    return rows


def parse_summary(line, bench, corner):
    """Figures from the line that signoff sim prints for one run, or the fault it gives."""
    prefix = f"{bench} {corner}: "
    if not line.startswith(prefix):
        raise CrossingError(f"not the summary of {bench} at {corner}: {line!r}")
    text = line[len(prefix):]
    # signoff shows the first 30 names only; a row figure beyond them reads as not printed
    shown = re.sub(r" and \d+ more$", "", text)
    figures = {}
    for part in shown.split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER}|none)(?:\.\.({NUMBER}))?", part)
        if not match:
            return None, text
        low = math.nan if match[2] == "none" else float(match[2])
        figures[match[1].lower()] = (low, low if match[3] is None else float(match[3]))
    return figures, None


def judge(values, row):
    """Verdict of a figure's least and greatest value against one row."""
    if "statistic" in row:
        return f"not judged: the row holds the {row['statistic']} of its samples"
    if values is None or not all(map(math.isfinite, values)):
        return "missed: no value"
    low, high = values
    within = ("min" not in row or low >= row["min"]) and ("max" not in row or high <= row["max"])
    return "met" if within else "missed"


def value_text(values):
    if values is None:
        return "not printed"
    low, high = values
    return f"{low:.5g}" if low == high or not math.isfinite(high) else f"{low:.5g} to {high:.5g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    if row.get("stretch"):
        text += " (stretch)"
    if row.get("corners"):
        text += " (row set at " + ", ".join(row["corners"]) + ")"
    return text


def table_rows(crossing, bench, result, rows):
    """Table lines of one run: each row's figure and verdict, or the run's failure."""
    if result["fault"]:
        return [[crossing, bench, "", "", "", "", f"run failed: {result['fault']}"]]
    lines = []
    figures = result["figures"]
    for figure, entries in rows.items():
        if not figure.startswith(bench + "."):
            continue
        name = figure.split(".", 1)[1]
        values = figures.get(name)
        for row in entries:
            lines.append([crossing, bench, name, value_text(values), row["name"], limit_text(row),
                          judge(values, row)])
    if not lines:
        lines.append([crossing, bench, "", "", "", "", "no row holds a figure of this bench"])
    return lines


COMPARATOR = "rimsar_comparator"


def schematic_cells(line):
    """Cells that signoff's closing line says it simulated as schematics."""
    found = re.search(r"Schematic of ([^;]*);", line)
    return {name.strip() for name in found.group(1).split(",")} if found else set()


def run_one(crossing, bench, config_path):
    """One signoff sim run at one crossing; a crash or an unread summary is a failure."""
    out = FOLDER / "runs" / f"{crossing}.{bench}"
    command = ["signoff", "sim", str(config_path), bench, "--corner", crossing, "--samples", "0",
               "-j", "1", "--out", str(out)]
    print(f"crossings: {bench} at {crossing}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    (FOLDER / "runs" / f"{crossing}.{bench}.log").write_text(done.stdout + done.stderr)
    lines = done.stdout.splitlines()
    summary = [line for line in lines if line.startswith(f"{bench} {crossing}: ")]
    netlist = next((line for line in lines if line.startswith("Not a sign-off.")), "")
    result = {"command": shlex.join(command), "figures": {}, "fault": None,
              "schematic": COMPARATOR in schematic_cells(netlist)}
    if len(summary) != 1:
        tail = " | ".join(line for line in (done.stdout + done.stderr).splitlines()[-3:])
        result["fault"] = f"signoff exited with {done.returncode}: {tail}"
        return result
    figures, fault = parse_summary(summary[0], bench, crossing)
    if fault:
        result["fault"] = fault
    else:
        result["figures"] = figures
    if not netlist:
        result["fault"] = result["fault"] or "signoff did not say which netlists it simulated"
    return result


def corner_table(corners):
    lines = ["| Crossing | Process | vdda (V) | vddd (V) | Temperature (C) | Passives |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {passives}, cap {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{params.get('vddd', corner['vdd']):g} | {corner['temp']:g} | {passives} |")
    return lines


def report(corners, results, command, rows):
    """The Markdown page of a crossing run."""
    table = ["| Crossing | Bench | Figure | Value | Row | Limit | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for (crossing, bench), result in results.items():
        for line in table_rows(crossing, bench, result, rows):
            table.append("| " + " | ".join(cell.replace("|", r"\|") for cell in line) + " |")
    ran = [corner for corner in corners if corner["name"] in {key[0] for key in results}]
    clean = [result["schematic"] for result in results.values() if not result["fault"]]
    if clean and all(clean):
        source = "the schematic of the cells that signoff/rimsar.toml lists"
    elif clean and not any(clean):
        source = ("the extracted layout of rimsar_comparator and the schematics of the other "
                  "cells that signoff/rimsar.toml lists")
    else:
        source = ("the netlists that signoff/rimsar.toml configures, extracted where a cell "
                  "has a layout")
    text = [
        "# Crossing runs",
        "",
        "<!-- generated by scripts/crossings.py (make crossings), do not edit -->",
        "",
        "The locked corners hold the rows, but the operating ranges also allow corners that "
        "none of them reaches: the rails apart in either direction, either end of the "
        "temperature range at the typical process, and passives against transistors. Each "
        "block's shortest bench is run once at each of these crossings, outside CI. You run "
        "them with `make crossings`, which writes build/crossings/crossings.toml (the "
        "project's configuration with the crossing corners added) and this page.",
        "",
        "## Crossings",
        "",
        "Each crossing is a locked corner with one or two of its values taken from another "
        "locked corner.",
        "",
        *corner_table(ran),
        "",
        "## Results",
        "",
        f"Every figure below is from {source}, made by this command:",
        "",
        "```",
        command,
        "```",
        "",
        "Each run is `signoff sim build/crossings/crossings.toml BENCH --corner CROSSING "
        "--samples 0`, and its output is kept in build/crossings/runs/. A figure is judged "
        "against every row of signoff/rimsar.toml and signoff/rimsar.limits.toml that holds "
        "it, also where the row itself is set at other corners. A run that failed is listed "
        "as a failure. comp_mismatch runs without mismatch, so a row on the spread of its "
        "samples is not judged.",
        "",
        *table,
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--crossings", help="these crossings, with commas between them")
    parser.add_argument("--benches", help="these benches, with commas between them")
    parser.add_argument("-j", dest="jobs", type=int, default=2, help="runs side by side")
    parser.add_argument("--report", default=str(REPORT), help="the page to write")
    args = parser.parse_args(argv)

    project = read_toml(CONFIG)
    limits = read_toml(LIMITS)
    locked = read_toml(CORNERS).get("corner", [])
    corners = crossing_corners(locked)
    if args.crossings:
        wanted = args.crossings.split(",")
        unknown = [name for name in wanted if name not in {corner["name"] for corner in corners}]
        if unknown:
            raise CrossingError("no crossing " + ", ".join(unknown))
        corners = [corner for corner in corners if corner["name"] in wanted]
    listed = {bench["name"] for bench in project.get("bench", [])}
    benches = benches_to_run(listed, args.benches.split(",") if args.benches else None)
    rows = rows_by_figure(project, limits)

    # write the configuration
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / "runs").mkdir(exist_ok=True)
    config_path = FOLDER / "crossings.toml"
    config_path.write_text(configuration(corners, {corner["name"] for corner in locked}))
    print(f"crossings: {len(benches)} benches at {len(corners)} crossings, configuration "
          f"{config_path}", flush=True)

    # run every bench at every crossing
    pairs = [(corner["name"], bench) for corner in corners for bench in benches]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        done = list(pool.map(lambda pair: run_one(*pair, config_path), pairs))
    results = dict(zip(pairs, done))

    # write the page
    command = shlex.join(["python3", "scripts/crossings.py", *(argv if argv is not None else sys.argv[1:])])
    Path(args.report).write_text(report(corners, results, command, rows))
    failed = [pair for pair, result in results.items() if result["fault"]]
    missed = sum(line[-1].startswith("missed") for pair, result in results.items()
                 for line in table_rows(*pair, result, rows))
    print(f"crossings: {len(failed)} runs failed, {missed} figures missed their rows; "
          f"see {args.report}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
