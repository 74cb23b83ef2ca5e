"""Tests of tools/ladder_split.py"""

import os
import subprocess
import sys

import numpy as np

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "ladder_split.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
LSB = 153e-9


def ladder(errors):
    """NODE current of a ladder whose bit k weighs 2^k (1 + errors[k]) LSB."""
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(7)) & 1
    return LSB * bits @ (2.0 ** np.arange(7) * (1 + np.asarray(errors)))


def columns(current, vtop):
    """Sweep columns with NODE at 0 V and at VREF; only the VREF current is judged."""
    codes = np.arange(128)
    top = np.full(128, 128 * LSB)
    return np.column_stack([codes, codes, 0.999 * current, top - 0.999 * current, current,
                            top - current, vtop, np.full(128, 0.18)])


def write_run(folder, current, vtop=1.05, log="No. of Data Rows : 128\n"):
    data = columns(current, np.full(128, vtop))
    np.savetxt(os.path.join(folder, "ladder_points.txt"), data, fmt="%.12e")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def run_tool(folder):
    return subprocess.run([sys.executable, TOOL, str(folder)], capture_output=True, text=True)


def figures_of(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


def test_ideal_ladder_is_linear(tmp_path):
    write_run(tmp_path, ladder([0] * 7))
    result = run_tool(tmp_path)
    assert result.returncode == 0, result.stdout
    figures = figures_of(result.stdout)
    assert figures["dnl_lsb"] < 1e-6
    assert figures["inl_lsb"] < 1e-6
    assert abs(figures["fs_ua"] - 127 * LSB * 1e6) < 1e-6


def test_msb_high_by_one_percent(tmp_path):
    # MSB 0.64 LSB heavy: the 63 to 64 step is 1.64 raw LSB, 1.635 endpoint LSB
    write_run(tmp_path, ladder([0, 0, 0, 0, 0, 0, 0.01]))
    figures = figures_of(run_tool(tmp_path).stdout)
    lsb = (127 + 0.64) / 127
    assert abs(figures["step_63_64_lsb"] - 1.64 / lsb) < 1e-4
    assert abs(figures["dnl_lsb"] - (1.64 / lsb - 1)) < 1e-4
    assert figures["step_63_64_lsb"] > 1


def test_msb_low_gives_a_short_step(tmp_path):
    write_run(tmp_path, ladder([0, 0, 0, 0, 0, 0, -0.01]))
    figures = figures_of(run_tool(tmp_path).stdout)
    lsb = (127 - 0.64) / 127
    assert abs(figures["step_63_64_lsb"] - 0.36 / lsb) < 1e-4
    assert abs(figures["dnl_lsb"] - (1 - 0.36 / lsb)) < 1e-4


def stepped(first, second):
    """Unit steps but for one of 1 + first at code 20 and one of 1 + second at code 90."""
    steps = np.ones(127)
    steps[19] += first
    steps[89] += second
    return LSB * np.concatenate([[0.0], np.cumsum(steps)])


def test_worst_step_in_both_orders(tmp_path):
    for name, (first, second) in {"a": (0.3, -0.4), "b": (-0.4, 0.3)}.items():
        folder = tmp_path / name
        folder.mkdir()
        write_run(folder, stepped(first, second))
        figures = figures_of(run_tool(folder).stdout)
        lsb = (127 - 0.1) / 127
        assert abs(figures["dnl_lsb"] - (1 - 0.6 / lsb)) < 1e-6, name
    for name, (first, second) in {"c": (0.4, -0.3), "d": (-0.3, 0.4)}.items():
        folder = tmp_path / name
        folder.mkdir()
        write_run(folder, stepped(first, second))
        figures = figures_of(run_tool(folder).stdout)
        lsb = (127 + 0.1) / 127
        assert abs(figures["dnl_lsb"] - (1.4 / lsb - 1)) < 1e-6, name


def test_highest_top_level_is_taken(tmp_path):
    current = ladder([0] * 7)
    codes = np.arange(128)
    vtop = np.where(codes == 100, 1.2, 1.0)
    data = columns(current, vtop)
    np.savetxt(tmp_path / "ladder_points.txt", data)
    (tmp_path / "run.log").write_text("ok\n")
    assert abs(figures_of(run_tool(tmp_path).stdout)["v_top"] - 1.2) < 1e-9
    vtop = np.where(codes == 100, 1.0, 1.2)
    data[:, 6] = vtop
    np.savetxt(tmp_path / "ladder_points.txt", data)
    assert abs(figures_of(run_tool(tmp_path).stdout)["v_top"] - 1.2) < 1e-9


def test_missing_points_fail(tmp_path):
    (tmp_path / "run.log").write_text("ok\n")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "no ladder data" in result.stdout


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, ladder([0] * 7))
    os.remove(tmp_path / "run.log")
    assert run_tool(tmp_path).returncode != 0


def test_garbled_points_fail(tmp_path):
    write_run(tmp_path, ladder([0] * 7))
    with open(os.path.join(CASES, "ladder_points_garbled.txt")) as case:
        (tmp_path / "ladder_points.txt").write_text(case.read())
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "unparsed" in result.stdout


def test_short_sweep_fails(tmp_path):
    write_run(tmp_path, ladder([0] * 7))
    lines = (tmp_path / "ladder_points.txt").read_text().splitlines()
    (tmp_path / "ladder_points.txt").write_text("\n".join(lines[:100]) + "\n")
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "100 codes" in result.stdout


def test_failed_operating_point_fails(tmp_path):
    write_run(tmp_path, ladder([0] * 7), log="Warning: singular matrix\n")
    assert run_tool(tmp_path).returncode != 0
