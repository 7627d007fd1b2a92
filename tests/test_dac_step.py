"""DAC step measurement tests"""
import math
import subprocess
import sys
from pathlib import Path

import pytest

from adc_metrics import LSB_V, MeasurementError
from dac_step import COLUMNS, MOVES, move_error, report

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "dac_step.py"
TAU_S = 3e-9
STEP_S = 0.1e-9
END_S = 562e-9


def top_plates(step_v, move_s, tau_s=TAU_S, end_s=END_S):
    """Top plates of one copy that step apart by step_v at move_s with one time constant."""
    times, topp, topn = [], [], []
    for index in range(int(round(end_s / STEP_S)) + 1):
        time = index * STEP_S
        moved = 0.0 if time < move_s else step_v * (1.0 - math.exp(-(time - move_s) / tau_s))
        times.append(time)
        topp.append(1.0 + moved / 2)
        topn.append(1.0 - moved / 2)
    return times, topp, topn


def write_run(folder, msb=(0.49, TAU_S), msb1=(-0.245, TAU_S), end_s=END_S):
    times, msb_p, msb_n = top_plates(msb[0], MOVES["msb"][1], msb[1], end_s)
    _, next_p, next_n = top_plates(msb1[0], MOVES["msb1"][1], msb1[1], end_s)
    rows = [" ".join(COLUMNS)]
    rows += [f"{row[0]:.8e} {row[1]:.8e} {row[2]:.8e} {row[3]:.8e} {row[4]:.8e}"
             for row in zip(times, msb_p, msb_n, next_p, next_n)]
    (Path(folder) / "top_plates.txt").write_text("\n".join(rows) + "\n")


def test_single_pole_known_answer():
    times, topp, topn = top_plates(0.5, 100e-9)
    error, step = move_error(times, topp, topn, 100e-9)
    assert error == pytest.approx(-0.5 * math.exp(-20 / 3) / LSB_V, rel=1e-3)
    assert step == pytest.approx(0.5, rel=1e-6)


def test_sign_follows_the_move():
    times, topp, topn = top_plates(-0.25, 100e-9)
    error, step = move_error(times, topp, topn, 100e-9)
    assert error > 0
    assert step == pytest.approx(-0.25, rel=1e-6)


def test_twice_the_time_constant_is_far_worse():
    times, topp, topn = top_plates(0.5, 100e-9, tau_s=2 * TAU_S)
    slow, _ = move_error(times, topp, topn, 100e-9)
    assert slow == pytest.approx(-0.5 * math.exp(-20 / 6) / LSB_V, rel=1e-3)


@pytest.mark.parametrize("msb_tau, msb1_tau, worst_name", [(2e-9, 3e-9, "msb1"), (3e-9, 2e-9, "msb")])
def test_worst_move_in_either_order(tmp_path, msb_tau, msb1_tau, worst_name):
    write_run(tmp_path, msb=(0.49, msb_tau), msb1=(-0.49, msb1_tau))
    figures = report(tmp_path)
    assert figures["dac_error_lsb"] == pytest.approx(abs(figures[f"{worst_name}_error_lsb"]))
    assert figures["dac_error_lsb"] == pytest.approx(0.49 * math.exp(-20 / 3) / LSB_V, rel=1e-3)


def test_short_run_fails(tmp_path):
    write_run(tmp_path, end_s=500e-9)
    with pytest.raises(MeasurementError, match="outside the run"):
        report(tmp_path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        report(tmp_path)
    write_run(tmp_path)
    path = tmp_path / "top_plates.txt"
    text = path.read_text()
    path.write_text(text.replace("v(xnext.topn)", "v(xnext.topm)"))
    with pytest.raises(MeasurementError, match="header"):
        report(tmp_path)
    path.write_text(text.replace("1.00000000e+00", "nan", 1))
    with pytest.raises(MeasurementError, match="not finite"):
        report(tmp_path)


def test_script_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "missing" in result.stderr
