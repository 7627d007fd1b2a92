"""Flow figure tests"""
import shutil
from pathlib import Path

import pytest

from flow_figures import STAGE, FlowReportError, antenna_violations, drc_violations, figures, main, slack

CASES = Path(__file__).resolve().parent / "cases"


def work_tree(root, slow="flow_slack_slow.log", fast="flow_slack_fast.log"):
    """A WORK_HOME of the flow with a clean route and the recorded timing sessions."""
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "flow_route_clean.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_export.log", root / "export.log")
    shutil.copy(CASES / slow, root / "slack_slow.log")
    shutil.copy(CASES / fast, root / "slack_fast.log")
    return root


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def test_known_figures(tmp_path):
    values = figures(work_tree(tmp_path))
    assert values == {"drc_violations": 0, "antenna_violations": 0,
                      "setup_slack_slow_ns": 2.346, "hold_slack_slow_ns": 0.451,
                      "setup_slack_fast_ns": 3.977, "hold_slack_fast_ns": 0.142}


def test_violations_are_counted(tmp_path):
    assert drc_violations(CASES / "flow_drc_violations.rpt", CASES / "flow_route_violations.log") == 4


def test_report_and_log_must_agree(tmp_path):
    with pytest.raises(FlowReportError, match="lists 4 violations, the router's log 0"):
        drc_violations(CASES / "flow_drc_violations.rpt", CASES / "flow_route_clean.log")
    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    with pytest.raises(FlowReportError, match="lists 0 violations, the router's log 4"):
        drc_violations(empty, CASES / "flow_route_violations.log")


@pytest.mark.parametrize("setup, hold", [("-0.512", "0.3"), ("0.3", "-0.512")])
def test_negative_slack_keeps_its_sign(tmp_path, setup, hold):
    path = edited(tmp_path, "flow_slack_slow.log", "worst slack max 2.346\nworst slack min 0.451",
                  f"worst slack max {setup}\nworst slack min {hold}")
    assert slack(path, "slow") == (float(setup), float(hold))


def test_setup_and_hold_are_not_swapped():
    setup, hold = slack(CASES / "flow_slack_fast.log", "fast")
    assert (setup, hold) == (3.977, 0.142)


def test_swapped_corner_fails(tmp_path):
    with pytest.raises(FlowReportError, match="is not the slow corner"):
        figures(work_tree(tmp_path, slow="flow_slack_fast.log", fast="flow_slack_slow.log"))


def test_wrong_liberty_fails(tmp_path):
    path = edited(tmp_path, "flow_slack_slow.log", "ss_100C_1v60", "tt_025C_1v80")
    with pytest.raises(FlowReportError, match="the slow corner loaded"):
        slack(path, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max 2.346", "worst slack max abc", "is no number"),
    ("worst slack max 2.346", "worst slack max INF", "no path was timed"),
    ("worst slack min 0.451\n", "", "no worst min slack"),
    ("worst slack min 0.451\n", "worst slack min 0.451\nworst slack min 0.2\n", "twice"),
    ("derate early 0.95 late 1.05\n", "", "no 5% derate"),
    ("parasitics build", "parasitics_missing build", "parasitics: expected one line, found 0"),
    ("check_setup done\n", "", "no constraint check"),
    ("check_setup\n", "check_setup\n  data[0]\n", "constraint check found data"),
    ("check_setup\n", "Warning: There are 11 unconstrained endpoints.\ncheck_setup\n", "unconstrained"),
])
def test_garbled_timing_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "flow_slack_slow.log", old, new)
    with pytest.raises(FlowReportError, match=message):
        slack(path, "slow")


@pytest.mark.parametrize("old, new, message", [
    ("violation type: Metal Spacing\n\tsrcs: net:net26\n", "violation type: Metal Spacing\n",
     "is no violation"),
    ("\tbbox = (13.4250, 30.9000)", "\tbbox = (13.4250 30.9000)", "is no violation"),
])
def test_garbled_drc_report_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "flow_drc_violations.rpt", old, new)
    with pytest.raises(FlowReportError, match=message):
        drc_violations(path, CASES / "flow_route_violations.log")


def test_router_log_without_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(FlowReportError, match="no violation count"):
        drc_violations(CASES / "flow_drc_violations.rpt", log)


def test_antenna_counts(tmp_path):
    assert antenna_violations(CASES / "flow_export.log") == 0
    path = edited(tmp_path, "flow_export.log", "Found 0 net violations.\n[INFO ANT-0001] Found 0 pin",
                  "Found 2 net violations.\n[INFO ANT-0001] Found 3 pin")
    assert antenna_violations(path) == 2


@pytest.mark.parametrize("old, new, message", [
    ("[INFO ANT-0002] Found 0 net violations.\n", "", "antenna nets: expected one line, found 0"),
    ("Found 0 pin violations.", "Found some pin violations.", "antenna pins: expected one line, found 0"),
    ("Found 0 net violations.", "Found 1 net violations.", "1 nets but 0 pins"),
])
def test_garbled_antenna_log_fails(tmp_path, old, new, message):
    with pytest.raises(FlowReportError, match=message):
        antenna_violations(edited(tmp_path, "flow_export.log", old, new))


@pytest.mark.parametrize("missing", ["reports/sky130hd/rimsar_sar/base/5_route_drc.rpt",
                                     "logs/sky130hd/rimsar_sar/base/5_2_route.log",
                                     "export.log", "slack_slow.log", "slack_fast.log"])
def test_missing_report_fails(tmp_path, capsys, missing):
    (work_tree(tmp_path) / missing).unlink()
    assert main([str(tmp_path)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, capsys):
    assert main([str(work_tree(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "drc_violations = 0" in lines
    assert "setup_slack_slow_ns = 2.346" in lines
    assert "hold_slack_fast_ns = 0.142" in lines
