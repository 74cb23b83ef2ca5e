"""Tests of tools/linearity.py"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import linearity  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "linearity.py")
LSB = 156e-9


def ladder(errors, offset=0.0):
    """Output currents of an R-2R ladder whose bit k weighs 2^k (1 + errors[k]) LSB."""
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(7)) & 1
    weights = 2.0 ** np.arange(7) * (1 + np.asarray(errors))
    return offset + LSB * bits @ weights


def points(currents, im0=None, vnode=0.21, drains=0.25):
    codes = np.arange(128)
    outputs = list(currents) if np.ndim(currents) == 2 else [currents] * 4
    columns = [np.ones(128), codes] + outputs
    columns += [outputs[0] if im0 is None else im0]
    columns += [np.full(128, 1.0), np.full(128, vnode), np.full(128, 0.21), np.full(128, 0.5)]
    columns += [np.full(128, drains)] * 4
    return np.column_stack(columns)


def write_run(folder, data, log="No. of Data Rows : 1\n"):
    np.savetxt(os.path.join(folder, "sweep_points.txt"), data, fmt="%.12e")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def use_case(folder, case, target):
    """Put a committed case file in place of one the run wrote."""
    with open(os.path.join(CASES, case)) as source, open(os.path.join(folder, target), "w") as out:
        out.write(source.read())


def run_tool(folder):
    return subprocess.run([sys.executable, TOOL, str(folder)], capture_output=True, text=True)


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


def test_msb_high_by_three_tenths_percent(tmp_path):
    errors = [0, 0, 0, 0, 0, 0, 0.003]
    write_run(tmp_path, points(ladder(errors)))
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stdout
    figures = figures_of(result.stdout)

    # endpoint LSB grows by 64 x 0.003 / 127; the 63 to 64 step is 1 + 0.192 nominal LSB
    lsb = (127 + 64 * 0.003) / 127
    expected = (1 + 64 * 0.003) / lsb - 1
    assert figures["dnl_lsb"] == pytest.approx(expected, rel=1e-4)
    assert figures["step_63_64_lsb"] == pytest.approx(1 + expected, rel=1e-4)
    assert figures["bad_codes"] == 0


def test_msb_low_gives_negative_step(tmp_path):
    write_run(tmp_path, points(ladder([0, 0, 0, 0, 0, 0, -0.003])))
    figures = figures_of(run_tool(tmp_path).stdout)
    lsb = (127 - 64 * 0.003) / 127
    assert figures["step_63_64_lsb"] == pytest.approx((1 - 64 * 0.003) / lsb, rel=1e-4)
    assert figures["step_63_64_lsb"] < 1


def test_bad_codes_counts_missing_step(tmp_path):
    # an MSB 1% low: the 63 to 64 step falls to 0.36 LSB, a DNL of -0.64
    errors = [0, 0, 0, 0, 0, 0, -0.01]
    write_run(tmp_path, points(ladder(errors)))
    figures = linearity.analyse(linearity.read_points(str(tmp_path / "sweep_points.txt")))
    assert figures["bad_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(abs((1 - 0.64) / ((127 - 0.64) / 127) - 1), rel=1e-3)


def test_inl_of_bowed_transfer(tmp_path):
    codes = np.arange(128)
    bow = 0.8 * np.sin(np.pi * codes / 127)
    current = LSB * (codes + bow)
    write_run(tmp_path, points(current))
    figures = figures_of(run_tool(tmp_path).stdout)
    assert figures["inl_lsb"] == pytest.approx(0.8 * np.sin(np.pi * 63 / 127), rel=1e-6)
    assert figures["bad_codes"] == 0


def test_worst_output_in_both_orders(tmp_path):
    good = ladder([0] * 7)
    poor = ladder([0, 0, 0, 0, 0, 0, 0.002])
    for order in ([good, good, good, poor], [poor, good, good, good]):
        data = points(np.array(order))
        figures = linearity.analyse({name: data[:, i] for i, name in enumerate(linearity.COLUMNS)})
        lsb = (127 + 64 * 0.002) / 127
        assert figures["dnl_lsb"] == pytest.approx((1 + 0.128) / lsb - 1, rel=1e-4)


def test_worst_keeps_sign():
    assert linearity.worst([0.1, -0.3, 0.2]) == -0.3
    assert linearity.worst([-0.1, 0.3, -0.2]) == 0.3


def test_code_zero_and_drains(tmp_path):
    current = ladder([0] * 7, offset=0.2 * LSB)
    write_run(tmp_path, points(current, vnode=0.21, drains=0.2))
    figures = figures_of(run_tool(tmp_path).stdout)
    assert figures["i0_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert figures["drain_margin_mv"] == pytest.approx(-10.0, rel=1e-6)


def test_ratio_spread(tmp_path):
    current = ladder([0] * 7)
    im0 = current.copy()
    im0[1] = current[1] / 1.02
    write_run(tmp_path, points(current, im0=im0))
    figures = figures_of(run_tool(tmp_path).stdout)
    ratios = np.array([1.02, 1, 1, 1])
    assert figures["ratio_spread_pct"] == pytest.approx(0.02 / ratios.mean() * 100, rel=1e-6)
    assert figures["ratio_code1"] == pytest.approx(1.02, rel=1e-9)
    assert figures["ratio_code16"] == pytest.approx(1.0, rel=1e-9)


def test_failed_operating_point_in_log(tmp_path):
    write_run(tmp_path, points(ladder([0] * 7)))
    use_case(tmp_path, "sweep_failed_op.log", "run.log")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "ERROR" in result.stdout
    assert "bad_codes" not in result.stdout


def test_missing_points(tmp_path):
    write_run(tmp_path, points(ladder([0] * 7)))
    os.remove(tmp_path / "sweep_points.txt")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "bad_codes" not in result.stdout


def test_missing_log(tmp_path):
    write_run(tmp_path, points(ladder([0] * 7)))
    os.remove(tmp_path / "run.log")
    assert run_tool(tmp_path).returncode != 0


def test_garbled_points(tmp_path):
    write_run(tmp_path, points(ladder([0] * 7)))
    use_case(tmp_path, "sweep_points_garbled.txt", "sweep_points.txt")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "bad_codes" not in result.stdout


def test_short_sweep(tmp_path):
    write_run(tmp_path, points(ladder([0] * 7))[:100])
    assert run_tool(tmp_path).returncode != 0
