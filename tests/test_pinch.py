"""Pinch-off post script on synthetic sweeps"""

import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "pinch.py")

TOP_A = 20e-6
START_A = 10e-6
LINEAR_A_PER_V = 20e-9
KNEE_V = 0.3
CURVE_A_PER_V2 = 1e-6
UNIT_PINCH_V = 0.45
SPECIFIC_A = 1e-6
LEAK_A = -2e-12
KT_OVER_Q_PER_K = 8.617333262e-5


def ekv(v):
    return np.log1p(np.exp(v / 2)) ** 2


def ekv_slope(v):
    return np.log1p(np.exp(v / 2)) * np.exp(v / 2) / (1 + np.exp(v / 2))


def unit_current(source_v, kelvin, pinch_v=UNIT_PINCH_V):
    """EKV unit with its drain at 0 V, plus a constant junction leakage."""
    thermal = KT_OVER_Q_PER_K * kelvin
    return SPECIFIC_A * (ekv((source_v - pinch_v) / thermal) - ekv(-pinch_v / thermal)) + LEAK_A


def expected_unit_pinch(kelvin, pinch_v=UNIT_PINCH_V):
    # the exact source level where U_T g_ms / I = 0.74 for this EKV unit
    thermal = KT_OVER_Q_PER_K * kelvin
    drain = ekv(-pinch_v / thermal)

    def excess(source_v):
        v = (source_v - pinch_v) / thermal
        return ekv_slope(v) / (ekv(v) - drain) - 0.74

    return brentq(excess, pinch_v - 0.1, pinch_v + 0.2)


def node_current(node_v):
    beyond = np.maximum(node_v - KNEE_V, 0)
    return START_A - LINEAR_A_PER_V * (node_v - 0.1) - CURVE_A_PER_V2 * beyond**2


def expected_pinch():
    # fall of 0.05 LSB, solved past the knee
    fall = 0.05 * TOP_A / 128 - LINEAR_A_PER_V * (KNEE_V - 0.1)
    b, c = LINEAR_A_PER_V, CURVE_A_PER_V2
    return KNEE_V + (-b + np.sqrt(b * b + 4 * c * fall)) / (2 * c)


def write_case(root, name, level, node_current_of=node_current, log_text="No. of Data Rows : 801\n",
               kelvin=300.15, unit_of=unit_current):
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)
    source = np.round(np.arange(0, 1.0001, 0.005), 6)
    np.savetxt(os.path.join(folder, "pinch_unit.txt"),
               np.column_stack([source, unit_of(source, kelvin)]), fmt="%.10e")
    force = np.arange(-0.1, 0.8001, 0.001)
    node_v = force + 0.03
    # the code-127 sweep sits 0.04 V higher at the same force, and I_TOP does not move with NODE
    table = np.column_stack([force, node_v, node_current_of(node_v), node_v + 0.04,
                             np.full_like(node_v, TOP_A)])
    np.savetxt(os.path.join(folder, "pinch_sweep.txt"), table, fmt="%.10e")
    np.savetxt(os.path.join(folder, "pinch_op.txt"), [[0.03, level, 1.0, kelvin]], fmt="%.10e")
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


def test_known_unit_pinch_and_margin(tmp_path):
    result, figures = run_post(write_case(tmp_path, "pinch_unit_room", 0.2))
    assert result.returncode == 0, result.stdout
    assert figures["vp_v"] == pytest.approx(expected_unit_pinch(300.15), abs=2e-3)
    assert figures["v_node"] == pytest.approx(0.2, abs=1e-6)
    assert figures["margin_v"] == pytest.approx(expected_unit_pinch(300.15) - 0.2, abs=2e-3)


def test_unit_pinch_reads_the_run_temperature(tmp_path):
    # U_T g_ms / I is 1 up to 0.3 V and falls 1 per volt above, so it is 0.74 at 0.56 V; a script
    # that took U_T at 27 C instead of 125 C would read 0.98 there and cross near 0.32 V
    def falling(source_v, kelvin):
        thermal = KT_OVER_Q_PER_K * kelvin
        above = np.maximum(source_v - 0.3, 0)
        return 1e-15 * np.exp((np.minimum(source_v, 0.3) + above - above**2 / 2) / thermal)

    result, figures = run_post(write_case(tmp_path, "pinch_unit_hot", 0.2, kelvin=398.15,
                                          unit_of=falling))
    assert result.returncode == 0, result.stdout
    assert figures["vp_v"] == pytest.approx(0.56, abs=3e-3)


def test_pinch_above_level_gives_negative_margin(tmp_path):
    def early(source_v, kelvin):
        return unit_current(source_v, kelvin, pinch_v=0.3)

    result, figures = run_post(write_case(tmp_path, "pinch_unit_low", 0.4, unit_of=early))
    assert result.returncode == 0, result.stdout
    assert figures["margin_v"] == pytest.approx(expected_unit_pinch(300.15, 0.3) - 0.4, abs=2e-3)
    assert figures["margin_v"] < 0


def test_unit_that_never_reaches_weak_inversion_fails(tmp_path):
    def flat(source_v, kelvin):
        # U_T g_ms / I stays at 0.5 everywhere: no peak above 0.74
        return 1e-9 * np.exp(0.5 * source_v / (KT_OVER_Q_PER_K * kelvin))

    result, figures = run_post(write_case(tmp_path, "pinch_unit_flat", 0.2, unit_of=flat))
    assert result.returncode != 0
    assert "vp_v" not in figures
    assert "ERROR" in result.stdout


def test_known_knee_and_slope_below_knee(tmp_path):
    result, figures = run_post(write_case(tmp_path, "pinch_below_knee", 0.2))
    assert result.returncode == 0, result.stdout
    assert figures["knee_v"] == pytest.approx(expected_pinch(), abs=1e-3)
    assert figures["knee_margin_v"] == pytest.approx(expected_pinch() - 0.2, abs=1e-3)
    # -0.1 %/V: I_NODE falls 20 nA/V against 20 uA of TOP
    assert figures["split_slope"] == pytest.approx(-0.1, rel=0.02)


def test_node_shift_from_zero_to_level(tmp_path):
    result, figures = run_post(write_case(tmp_path, "pinch_shift", 0.2))
    assert result.returncode == 0, result.stdout
    # 20 nA/V over 0.2 V is 4 nA, against an LSB of 20 uA / 128
    assert figures["node_shift_lsb"] == pytest.approx(-4e-9 / (TOP_A / 128), rel=1e-3)


def test_slope_past_knee_and_negative_knee_margin(tmp_path):
    result, figures = run_post(write_case(tmp_path, "pinch_past_knee", 0.4))
    assert result.returncode == 0, result.stdout
    # derivative 20 nA/V + 2 x 1 uA/V2 x 0.1 V = 220 nA/V, so -1.1 %/V
    assert figures["split_slope"] == pytest.approx(-1.1, rel=0.02)
    assert figures["knee_margin_v"] == pytest.approx(expected_pinch() - 0.4, abs=1e-3)
    assert figures["knee_margin_v"] < 0
    # the lone unit's pinch-off does not move with the ladder's knee
    assert figures["vp_v"] == pytest.approx(expected_unit_pinch(300.15), abs=2e-3)


def test_rising_current_gives_positive_slope(tmp_path):
    def rising(node_v):
        return START_A + LINEAR_A_PER_V * (node_v - 0.1)

    result, figures = run_post(write_case(tmp_path, "pinch_rising", 0.2, rising))
    assert figures["split_slope"] == pytest.approx(0.1, rel=0.02)
    assert "knee_v" not in figures and "knee_margin_v" not in figures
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


def test_missing_unit_sweep_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_unit_missing", 0.2)
    os.remove(os.path.join(folder, "pinch_unit.txt"))
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_unit_sweep_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_unit_garbled", 0.2)
    with open(os.path.join(folder, "pinch_unit.txt"), "w") as handle:
        handle.write("0.0 -2e-12\n0.005 x\n")
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}


def test_op_without_temperature_fails(tmp_path):
    folder = write_case(tmp_path, "pinch_op_short", 0.2)
    np.savetxt(os.path.join(folder, "pinch_op.txt"), [[0.03, 0.2, 1.0]], fmt="%.10e")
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
