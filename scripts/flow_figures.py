#!/usr/bin/env python3
"""rimsar SAR logic flow figures"""
import argparse
import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "rimsar_sar" / "base"
LIBERTY = {"slow": "ss_100C_1v60", "fast": "ff_n40C_1v95"}
DERATE = "derate early 0.95 late 1.05"

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"\tsrcs: .*")
BOX = re.compile(r"\tbbox = \( *-?[\d.]+, *-?[\d.]+\) - \( *-?[\d.]+, *-?[\d.]+\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA = {"net": re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\."),
           "pin": re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")}
WORST = re.compile(r"worst slack (max|min) (\S+)")


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def only(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def drc_violations(report_path, log_path):
    """Violations left by the detailed router, counted in its report and checked against its log."""
    lines = read(report_path).splitlines()
    count = 0
    index = 0
    while index < len(lines):
        block = lines[index:index + 3]
        if len(block) < 3 or not (VIOLATION.fullmatch(block[0]) and SOURCES.fullmatch(block[1])
                                  and BOX.fullmatch(block[2].rstrip())):
            raise FlowReportError(f"{report_path}: line {index + 1} is no violation: {lines[index]!r}")
        count += 1
        index += 3

    counts = ROUTER_COUNT.findall(read(log_path))
    if not counts:
        raise FlowReportError(f"{log_path} has no violation count of the detailed router")
    if int(counts[-1]) != count:
        raise FlowReportError(f"{report_path} lists {count} violations, the router's log {counts[-1]}")
    return count


def antenna_violations(log_path):
    """Nets that break the antenna rule, from the check on the routed design."""
    text = read(log_path)
    nets = int(only(ANTENNA["net"], text, f"{log_path}, antenna nets"))
    pins = int(only(ANTENNA["pin"], text, f"{log_path}, antenna pins"))
    if (nets == 0) != (pins == 0):
        raise FlowReportError(f"{log_path}: {nets} nets but {pins} pins break the antenna rule")
    return nets


def slack(log_path, corner):
    """Worst setup and hold slack in ns from one corner's timing session."""
    text = read(log_path)
    lines = text.splitlines()
    for line in lines:
        if re.search(r"warning|error", line, re.IGNORECASE):
            raise FlowReportError(f"{log_path}: {line.strip()}")

    if only(re.compile(r"^corner (\S+)$", re.MULTILINE), text, f"{log_path}, corner") != corner:
        raise FlowReportError(f"{log_path} is not the {corner} corner")
    liberty = only(re.compile(r"^liberty (\S+)$", re.MULTILINE), text, f"{log_path}, Liberty")
    if LIBERTY[corner] not in Path(liberty).name:
        raise FlowReportError(f"{log_path}: the {corner} corner loaded {liberty}")
    if DERATE not in lines:
        raise FlowReportError(f"{log_path} shows no 5% derate")
    only(re.compile(r"^parasitics \S+\.spef$", re.MULTILINE), text, f"{log_path}, parasitics")

    if "check_setup" not in lines or "check_setup done" not in lines:
        raise FlowReportError(f"{log_path} has no constraint check")
    findings = lines[lines.index("check_setup") + 1:lines.index("check_setup done")]
    if findings:
        raise FlowReportError(f"{log_path}: constraint check found {findings[0].strip()}")

    worst = {}
    for kind, value in WORST.findall(text):
        if kind in worst:
            raise FlowReportError(f"{log_path} gives the worst {kind} slack twice")
        try:
            worst[kind] = float(value)
        except ValueError:
            raise FlowReportError(f"{log_path}: worst {kind} slack {value!r} is no number") from None
        if not math.isfinite(worst[kind]):
            raise FlowReportError(f"{log_path}: worst {kind} slack is {value}, so no path was timed")
    for kind in ("max", "min"):
        if kind not in worst:
            raise FlowReportError(f"{log_path} gives no worst {kind} slack")
    return worst["max"], worst["min"]


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    result = {"drc_violations": drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
              "antenna_violations": antenna_violations(work / "export.log")}
    for corner in ("slow", "fast"):
        setup, hold = slack(work / f"slack_{corner}.log", corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)

    print(f"flow_figures: reading {arguments.work}")
    try:
        values = figures(arguments.work)
    except FlowReportError as error:
        print(f"flow_figures: error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
