"""Input path measurement tests"""
import subprocess
import sys
from pathlib import Path

import pytest

from adc_metrics import LSB_V, MeasurementError
from input_path import (SAMPLE_S, across_caps, copy_columns, read_waves, report,
                        value_at, worst)

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "input_path.py"


def settled(copy, vinp, offsets=None):
    """Sample of one copy whose plates hold the input exactly, plus offsets in volts."""
    vinn = 1.0 - vinp
    sample = {f"v(xc{copy}.inp_src)": vinp, f"v(xc{copy}.inn_src)": vinn}
    for side, level in (("p", vinp), ("n", vinn)):
        for bit in range(9, 0, -1):
            sample[f"v(xc{copy}.xdac.b{side}{bit})"] = level
        sample[f"v(xc{copy}.bus{side})"] = level
        sample[f"v(xc{copy}.top{side})"] = 1.0
    for name, offset in (offsets or {}).items():
        sample[f"v(xc{copy}.{name})"] += offset
    return sample


def write_copy(folder, copy, sample, end=SAMPLE_S):
    """Write one copy as the deck does: the sample held from 0 to the end of the run."""
    names = copy_columns(copy)
    rows = [" ".join(names)]
    for time in (0.0, end / 2, end):
        rows.append(" ".join(f"{value:.8e}" for value in [time] + [sample[name] for name in names[1:]]))
    (Path(folder) / f"copy{copy}.txt").write_text("\n".join(rows) + "\n")


def test_settled_plates_give_no_error(tmp_path):
    write_copy(tmp_path, 1, settled(1, 0.8))
    lines, figures = report(tmp_path, copies=1)
    assert figures["input_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bus_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert "+0.600 V" in lines[0]


def test_msb_weighs_half_the_side():
    bottoms = [0.0] * 9
    bottoms[0] = 1e-3
    assert across_caps(bottoms, 0.0, 0.0) == pytest.approx(0.5e-3)
    assert across_caps([0.0] * 9, 1e-3, 0.0) == pytest.approx(1e-3 / 512)
    assert across_caps([0.0] * 9, 0.0, 1e-3) == pytest.approx(-1e-3)


def test_error_sign_follows_the_side(tmp_path):
    write_copy(tmp_path, 1, settled(1, 0.3, {"xdac.bp9": 1e-3}))
    _, figures = report(tmp_path, copies=1)
    assert figures["input_error_lsb"] == pytest.approx(0.5e-3 / LSB_V, rel=1e-6)
    assert figures["bus_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    write_copy(tmp_path, 1, settled(1, 0.3, {"topn": 1e-3}))
    lines, figures = report(tmp_path, copies=1)
    assert figures["input_error_lsb"] == pytest.approx(1e-3 / LSB_V, rel=1e-6)
    assert "+0.51200 LSB" in lines[0]
    write_copy(tmp_path, 1, settled(1, 0.3, {"topp": 1e-3}))
    lines, _ = report(tmp_path, copies=1)
    assert "-0.51200 LSB" in lines[0]


def test_bus_error_is_the_bus_alone(tmp_path):
    write_copy(tmp_path, 1, settled(1, 0.9, {"busn": -2e-3}))
    _, figures = report(tmp_path, copies=1)
    assert figures["bus_error_lsb"] == pytest.approx(2e-3 / LSB_V, rel=1e-6)
    assert figures["input_error_lsb"] == pytest.approx(2e-3 / 512 / LSB_V, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.2e-3, -0.6e-3), (-0.6e-3, 0.2e-3)])
def test_worst_copy_in_either_order(tmp_path, first, second):
    write_copy(tmp_path, 1, settled(1, 0.1, {"xdac.bn9": first}))
    write_copy(tmp_path, 2, settled(2, 0.9, {"xdac.bn9": second}))
    _, figures = report(tmp_path, copies=2)
    assert figures["input_error_lsb"] == pytest.approx(0.3e-3 / LSB_V, rel=1e-6)


def test_worst_takes_the_magnitude():
    assert worst([0.1, -0.3]) == 0.3
    assert worst([-0.3, 0.1]) == 0.3
    with pytest.raises(MeasurementError):
        worst([])


def test_value_at_interpolates_and_refuses_outside():
    assert value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)
    assert value_at([0.0, 1.0], [3.0, 5.0], 1.0) == pytest.approx(5.0)
    with pytest.raises(MeasurementError):
        value_at([0.0, 1.0], [3.0, 5.0], 1.1)


def test_run_that_stops_early_fails(tmp_path):
    write_copy(tmp_path, 1, settled(1, 0.5), end=SAMPLE_S / 2)
    with pytest.raises(MeasurementError, match="outside the run"):
        report(tmp_path, copies=1)


def test_missing_copy_fails(tmp_path):
    write_copy(tmp_path, 1, settled(1, 0.5))
    with pytest.raises(MeasurementError, match="copy2.txt: missing"):
        report(tmp_path, copies=2)


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "copy1.txt"
    write_copy(tmp_path, 1, settled(1, 0.5))
    text = path.read_text()
    path.write_text(text.replace("v(xc1.topn)", "v(xc1.topx)"))
    with pytest.raises(MeasurementError, match="header"):
        read_waves(path, copy_columns(1))
    path.write_text(text.replace("1.00000000e+00", "1.0e+0x", 1))
    with pytest.raises(MeasurementError, match="not a number"):
        read_waves(path, copy_columns(1))
    path.write_text(text.rsplit(" ", 2)[0] + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        read_waves(path, copy_columns(1))


def test_script_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "missing" in result.stderr
