"""Pinch-off post script on synthetic sweeps"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "pinch.py")

TOP_A = 20e-6
START_A = 10e-6
LINEAR_A_PER_V = 20e-9
KNEE_V = 0.3
CURVE_A_PER_V2 = 1e-6


def node_current(node_v):
    beyond = np.maximum(node_v - KNEE_V, 0)
    return START_A - LINEAR_A_PER_V * (node_v - 0.1) - CURVE_A_PER_V2 * beyond**2


def expected_pinch():
    # fall of 0.05 LSB, solved past the knee
    fall = 0.05 * TOP_A / 128 - LINEAR_A_PER_V * (KNEE_V - 0.1)
    b, c = LINEAR_A_PER_V, CURVE_A_PER_V2
    return KNEE_V + (-b + np.sqrt(b * b + 4 * c * fall)) / (2 * c)


def write_case(root, name, level, node_current_of=node_current, log_text="No. of Data Rows : 801\n"):
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    force = np.arange(0, 0.8001, 0.001)
    node_v = force + 0.03
    # the code-127 sweep sits 0.04 V higher at the same force, and I_TOP does not move with NODE
    table = np.column_stack([force, node_v, node_current_of(node_v), node_v + 0.04,
                             np.full_like(node_v, TOP_A)])
    np.savetxt(os.path.join(folder, "pinch_sweep.txt"), table, fmt="%.10e")
    np.savetxt(os.path.join(folder, "pinch_op.txt"), [[0.03, level, 1.0]], fmt="%.10e")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log_text)
    return folder


def run_post(folder):
    print(f"running tools/pinch.py on {os.path.basename(folder)}")
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    return result, figures


def test_known_pinch_and_slope_below_knee(tmp_path):
    result, figures = run_post(write_case(tmp_path, "pinch_below_knee", 0.2))
    assert result.returncode == 0, result.stdout
    assert figures["vp_v"] == pytest.approx(expected_pinch(), abs=1e-3)
    assert figures["v_node"] == pytest.approx(0.2, abs=1e-6)
    assert figures["margin_v"] == pytest.approx(expected_pinch() - 0.2, abs=1e-3)
    # -0.1 %/V: I_NODE falls 20 nA/V against 20 uA of TOP
    assert figures["split_slope"] == pytest.approx(-0.1, rel=0.02)


def test_slope_past_knee_and_negative_margin(tmp_path):
    result, figures = run_post(write_case(tmp_path, "pinch_past_knee", 0.4))
    assert result.returncode == 0, result.stdout
    # derivative 20 nA/V + 2 x 1 uA/V2 x 0.1 V = 220 nA/V, so -1.1 %/V
    assert figures["split_slope"] == pytest.approx(-1.1, rel=0.02)
    assert figures["margin_v"] == pytest.approx(expected_pinch() - 0.4, abs=1e-3)
    assert figures["margin_v"] < 0


def test_rising_current_gives_positive_slope(tmp_path):
    def rising(node_v):
        return START_A + LINEAR_A_PER_V * (node_v - 0.1)

    result, figures = run_post(write_case(tmp_path, "pinch_rising", 0.2, rising))
    assert figures["split_slope"] == pytest.approx(0.1, rel=0.02)
    assert "vp_v" not in figures and "margin_v" not in figures
    assert "ERROR" in result.stdout
    assert result.returncode != 0


def test_missing_sweep_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_missing", 0.2)
    os.remove(os.path.join(folder, "pinch_sweep.txt"))
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_sweep_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_garbled", 0.2)
    with open(os.path.join(folder, "pinch_sweep.txt"), "w") as handle:
        handle.write("0.0 0.03 1.0e-05\n0.001 nonsense\n")
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}


def test_missing_log_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_missing_log", 0.2)
    os.remove(os.path.join(folder, "run.log"))
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}


def test_transient_operating_point_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_transient_op", 0.2, log_text="Note: Transient op started\n")
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}
