"""Tests of tools/weights.py"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import weights  # noqa: E402
from linearity import SweepError  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "weights.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
TOP = 20e-6


def ladder_run(folder, errors, g=0.0, leak=0.0, log="No. of Data Rows : 128\n"):
    """Sweep file of a ladder whose bit k weighs 2^k (1 + errors[k]) of 128 units of TOP."""
    codes = np.arange(128)
    unit = 2.0 ** np.arange(7) * (1 + np.asarray(errors)) / 128
    share_zero = leak + weights.bits_of(codes) @ unit
    share_vref = weights.bend(share_zero, g)
    data = np.column_stack([codes, codes, share_zero * TOP, (1 - share_zero) * TOP,
                            share_vref * TOP, (1 - share_vref) * TOP, np.full(128, 1.05),
                            np.full(128, 0.18)])
    np.savetxt(os.path.join(folder, "ladder_points.txt"), data, fmt="%.14e")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def test_known_errors_and_node_term(tmp_path):
    errors = [-0.03, -0.018, 0.002, 0.013, 0.0, 0.0, 0.0]
    ladder_run(tmp_path, errors, g=0.001)
    result = weights.read(str(tmp_path))
    assert np.allclose(result["errors"], errors, atol=1e-9)
    assert result["g"] == pytest.approx(0.001, rel=1e-6)
    assert result["figures"]["additivity_lsb"] < 1e-9
    assert result["figures"]["node_fit_lsb"] < 1e-9
    assert result["figures"]["copy_split_pct"] < 1e-7


def test_node_term_sign(tmp_path):
    # NODE-side arms that conduct more give a negative g, not its magnitude
    ladder_run(tmp_path, [0] * 7, g=-0.002)
    assert weights.read(str(tmp_path))["g"] == pytest.approx(-0.002, rel=1e-6)


def test_leakage_is_taken_out_of_the_weights(tmp_path):
    ladder_run(tmp_path, [0.01, 0, 0, 0, 0, 0, 0], leak=1e-4)
    result = weights.read(str(tmp_path))
    assert result["errors"][0] == pytest.approx(0.01, abs=1e-9)
    assert result["figures"]["leak_lsb"] == pytest.approx(0.0128, rel=1e-6)


@pytest.mark.parametrize("errors, worst", [
    ([0, 0, 0, 0, 0.001, 0, -0.002], 0.2),
    ([0, 0, 0, 0, -0.002, 0, 0.001], 0.2),
    ([0, 0, 0, 0.05, 0, 0.0005, 0], 0.05),
])
def test_copy_split_is_the_worst_copy_bit(tmp_path, errors, worst):
    ladder_run(tmp_path, errors)
    assert weights.read(str(tmp_path))["figures"]["copy_split_pct"] == pytest.approx(worst, rel=1e-6)


def test_tool_prints_figures(tmp_path):
    ladder_run(tmp_path, [0, 0, 0, 0, 0, 0.004, 0])
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "e5_pct = 0.4\n" in result.stdout
    assert "copy_split_pct = 0.4\n" in result.stdout


def test_missing_sweep_fails(tmp_path):
    with open(os.path.join(tmp_path, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 128\n")
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR" in result.stdout


def test_garbled_sweep_fails(tmp_path):
    ladder_run(tmp_path, [0] * 7)
    with open(os.path.join(CASES, "ladder_points_garbled.txt")) as source:
        garbled = source.read()
    with open(os.path.join(tmp_path, "ladder_points.txt"), "w") as handle:
        handle.write(garbled)
    with pytest.raises(SweepError):
        weights.read(str(tmp_path))


def test_failed_operating_point_fails(tmp_path):
    ladder_run(tmp_path, [0] * 7, log="Warning: transient op started\n")
    with pytest.raises(SweepError):
        weights.read(str(tmp_path))
