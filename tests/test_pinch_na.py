"""Split-drain pinch-off post script on synthetic ramps"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "pinch_na.py")
GARBLED = os.path.join(ROOT, "tests", "cases", "pinch_na_levels_garbled.txt")

SPECIFIC_A = 2e-7
LEAK_A = 3e-12
KT_OVER_Q_PER_K = 8.617333262e-5
STEP_S = 0.005


def ekv(v):
    return np.log1p(np.exp(v / 2)) ** 2


def ekv_slope(v):
    return np.log1p(np.exp(v / 2)) * np.exp(v / 2) / (1 + np.exp(v / 2))


def copy_current(source_v, pinch_v, kelvin):
    """EKV copy with its drain far in saturation, plus a constant source junction leakage."""
    return SPECIFIC_A * ekv((pinch_v - source_v) / (KT_OVER_Q_PER_K * kelvin)) + LEAK_A


def expected_pinch(pinch_v, kelvin):
    # the exact source level where U_T g_ms / I = 0.74 for this EKV copy
    thermal = KT_OVER_Q_PER_K * kelvin

    def excess(source_v):
        v = (pinch_v - source_v) / thermal
        return ekv_slope(v) / ekv(v) - 0.74

    return brentq(excess, pinch_v - 0.2, pinch_v + 0.2)


def write_case(root, name, pinch_127=0.25, pinch_1=0.08, drain_127=0.40, drain_1=0.36,
               kelvin=300.15, drift_v=0.0):
    folder = os.path.join(root, name)
    os.makedirs(folder, exist_ok=True)

    # ramps of the copy's source, 0 to 1 V over 1 to 3 s and 4 to 6 s, as the bench writes them
    time = np.round(np.arange(0, 6 + STEP_S / 2, STEP_S), 6)
    source = np.zeros_like(time)
    pinch = np.where(time <= 3, pinch_127, pinch_1)
    for start in (1.0, 4.0):
        inside = (time >= start) & (time <= start + 2)
        source[inside] = (time[inside] - start) / 2
    table = np.column_stack([time, source, copy_current(source, pinch, kelvin)])
    np.savetxt(os.path.join(folder, "pinch_na_copy.txt"), table, fmt="%.10e")

    # picks, then VGN, SN, lowest and highest drain and kelvin at 1, 3, 4 and 6 s
    levels = [[200, 0.79, 0.178, drain_127, drain_127 + 0.01, kelvin],
              [600, 0.79, 0.178, drain_127 + drift_v, drain_127 + 0.01, kelvin],
              [800, 0.59, 0.178, drain_1, drain_1 + 0.01, kelvin],
              [1200, 0.59, 0.178, drain_1, drain_1 + 0.01, kelvin]]
    np.savetxt(os.path.join(folder, "pinch_na_levels.txt"), levels, fmt="%.10e")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("No. of Data Rows : 1245\n")
    return folder


def run_post(folder):
    print(f"running tools/pinch_na.py on {os.path.basename(folder)}")
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = float(value)
    return result, figures


def test_known_margins_at_both_codes(tmp_path):
    result, figures = run_post(write_case(tmp_path, "room"))
    assert result.returncode == 0, result.stdout
    thermal = KT_OVER_Q_PER_K * 300.15
    high = (0.40 - expected_pinch(0.25, 300.15)) / thermal
    low = (0.36 - expected_pinch(0.08, 300.15)) / thermal
    assert figures["vp_v_code127"] == pytest.approx(expected_pinch(0.25, 300.15), abs=1e-3)
    assert figures["margin_ut_code127"] == pytest.approx(high, abs=0.05)
    assert figures["margin_ut_code1"] == pytest.approx(low, abs=0.05)
    assert figures["margin_ut"] == pytest.approx(min(high, low), abs=0.05)


def test_margin_counts_in_the_run_temperature(tmp_path):
    # at 125 C, U_T is a third larger than at 27 C, so the same volts are fewer U_T
    result, figures = run_post(write_case(tmp_path, "hot", kelvin=398.15))
    assert result.returncode == 0, result.stdout
    thermal = KT_OVER_Q_PER_K * 398.15
    high = (0.40 - expected_pinch(0.25, 398.15)) / thermal
    assert figures["margin_ut_code127"] == pytest.approx(high, abs=0.05)


def test_drain_below_pinch_gives_negative_margin(tmp_path):
    result, figures = run_post(write_case(tmp_path, "below", drain_127=0.20))
    assert result.returncode == 0, result.stdout
    assert figures["margin_ut"] < 0
    assert figures["margin_ut"] == pytest.approx(figures["margin_ut_code127"])


def test_levels_moving_during_a_ramp_fail(tmp_path):
    result, figures = run_post(write_case(tmp_path, "moving", drift_v=1e-3))
    assert result.returncode != 0
    assert "margin_ut" not in figures
    assert "ERROR" in result.stdout


def test_missing_ramp_fails(tmp_path):
    folder = write_case(tmp_path, "missing")
    os.remove(os.path.join(folder, "pinch_na_copy.txt"))
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}


def test_garbled_levels_fail(tmp_path):
    folder = write_case(tmp_path, "garbled")
    shutil.copy(GARBLED, os.path.join(folder, "pinch_na_levels.txt"))
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == {}
