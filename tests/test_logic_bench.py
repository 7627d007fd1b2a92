"""SAR logic bench and reset test scripts"""
from pathlib import Path

import pytest

import logic_bench
import logic_reset
import logic_sim
from logic_sim import SimulationError

CASES = Path(__file__).resolve().parent / "cases"


def record(name):
    return (CASES / name).read_text()


def reordered(text, prefix, first):
    """The record with its listed cases moved ahead of, or behind, every other line
    but the summary."""
    lines = text.strip().splitlines()
    cases = [line for line in lines[:-1] if line.startswith(prefix)]
    others = [line for line in lines[:-1] if not line.startswith(prefix)]
    body = cases + others if first else others + cases
    return "\n".join(body + lines[-1:]) + "\n"


def test_bench_record_of_the_design():
    conversions, cases = logic_bench.report(record("logic_bench_pass.txt"))
    assert conversions == 309
    assert cases == []


def test_bench_record_of_the_planted_fault():
    conversions, cases = logic_bench.report(record("logic_bench_cmp_en_nine.txt"))
    assert conversions == 15
    assert len(cases) == 21
    assert "code 1: input -510.200 LSB, expected code 1, data 0" in cases
    assert "after reset: 9 comparisons instead of 10" in cases
    assert sum("expected code" in case for case in cases) == 6


@pytest.mark.parametrize("first", [True, False])
def test_bench_failures_in_either_order(first):
    text = reordered(record("logic_bench_cmp_en_nine.txt"), "FAIL ", first)
    conversions, cases = logic_bench.report(text)
    assert conversions == 15
    assert len(cases) == 21
    assert cases[0] == "code 0: 9 comparisons instead of 10"
    assert cases[-1] == "after reset: 9 comparisons instead of 10"


@pytest.mark.parametrize("name", ["logic_bench_truncated.txt", "logic_bench_garbled.txt"])
def test_bench_record_without_its_summary(name):
    with pytest.raises(SimulationError, match="last line"):
        logic_bench.report(record(name))


def test_bench_record_missing_or_inconsistent():
    with pytest.raises(SimulationError, match="nothing"):
        logic_bench.report("")
    with pytest.raises(SimulationError, match="counts 0 failing cases but lists 1"):
        logic_bench.report("FAIL code 1: 9 comparisons instead of 10\n"
                           "logic_bench: 309 conversions checked, 0 failures\n")
    with pytest.raises(SimulationError, match="checked nothing"):
        logic_bench.report("logic_bench: 0 conversions checked, 0 failures\n")


def test_reset_records():
    edges, cases = logic_reset.report(record("logic_reset_pass.txt"))
    assert (edges, cases) == (212, [])
    edges, cases = logic_reset.report(record("logic_reset_data_unreset.txt"))
    assert edges == 212
    assert len(cases) == 31
    assert cases[0] == "rising edge 1 at 218000 ps: data is xxxxxxxxxx"


@pytest.mark.parametrize("first", [True, False])
def test_reset_unknowns_in_either_order(first):
    text = reordered(record("logic_reset_data_unreset.txt"), "UNKNOWN ", first)
    assert len(logic_reset.report(text)[1]) == 31


def test_reset_record_truncated():
    with pytest.raises(SimulationError, match="last line"):
        logic_reset.report(record("logic_reset_truncated.txt"))
    with pytest.raises(SimulationError, match="nothing"):
        logic_reset.report("\n")


def test_a_tool_that_fails_or_hangs(tmp_path):
    with pytest.raises(SimulationError, match="status 1"):
        logic_sim.run(["false"], tmp_path, "false.log")
    with pytest.raises(SimulationError, match="time-out"):
        logic_sim.run(["sleep", "10"], tmp_path, "sleep.log", time_out_s=0.2)
    with pytest.raises(SimulationError, match="not installed"):
        logic_sim.run(["nokit-iverilog"], tmp_path, "missing.log")


def test_bench_without_iverilog(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic_bench.main()
    assert stop.value.code != 0
    assert "failures" not in capsys.readouterr().out


def test_reset_without_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_reset, "NETLIST", logic_sim.ROOT / "build" / "nokit_sar.v")
    with pytest.raises(SystemExit) as stop:
        logic_reset.main()
    assert stop.value.code != 0
    assert "unknown_outputs" not in capsys.readouterr().out


def test_bench_on_the_design(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic_bench.main()
    out = capsys.readouterr().out.splitlines()
    assert "conversions = 309" in out
    assert out[-1] == "failures = 0"
