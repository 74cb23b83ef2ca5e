"""Tests of tools/ota_gain.py"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ota_gain  # noqa: E402
from linearity import SweepError  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "ota_gain.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")
TOP = 20e-6
DIFFERENCE = np.arange(-20e-3, 20.00001e-3, 20e-6)


def transfer(gain, offset=0.0):
    """OUT falling with INN: a tanh of the given small-signal gain about 0.5 V."""
    return 0.5 - 0.45 * np.tanh(gain * (DIFFERENCE - offset) / 0.45)


def sink(output):
    """M0 in weak inversion: 10 nA at 0.3 V, a decade every 0.1 V."""
    return 10e-9 * 10 ** ((output - 0.3) / 0.1)


def write_run(folder, gains, log="No. of Data Rows : 2001\n"):
    for level, gain in zip(ota_gain.LEVELS, gains):
        output = transfer(gain)
        data = np.column_stack([DIFFERENCE, output, sink(output), np.full(len(output), TOP)])
        np.savetxt(os.path.join(folder, f"ota_inputs_{level}.txt"), data)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def test_levels_follow_the_sink():
    output = transfer(200)
    low, high = ota_gain.output_levels(output, sink(output), TOP)
    assert low == pytest.approx(0.3 + 0.1 * np.log10(TOP / 128 / 10e-9), abs=1e-4)
    assert high == pytest.approx(0.3 + 0.1 * np.log10(TOP * 127 / 128 / 10e-9), abs=1e-4)


def test_gain_of_a_known_transfer(tmp_path):
    write_run(tmp_path, [200, 200, 200])
    figures = ota_gain.analyse(str(tmp_path))
    # the tanh's slope is 200 at 0.5 V and falls off towards its rails
    low, high = figures["ngate_low_0_v"], figures["ngate_high_0_v"]
    edge = max(abs(low - 0.5), abs(high - 0.5)) / 0.45
    assert figures["gain_db"] == pytest.approx(20 * np.log10(200 * (1 - edge ** 2)), abs=0.05)


@pytest.mark.parametrize("gains", [[60, 200, 300], [300, 200, 60], [200, 60, 300]])
def test_worst_level_is_taken(tmp_path, gains):
    write_run(tmp_path, gains)
    figures = ota_gain.analyse(str(tmp_path))
    worst = min(figures[f"gain_{level}_db"] for level in ota_gain.LEVELS)
    assert figures["gain_db"] == worst
    assert figures["gain_db"] < 20 * np.log10(61)


def test_right_sign_reads_plus_one(tmp_path):
    write_run(tmp_path, [200, 200, 200])
    assert ota_gain.analyse(str(tmp_path))["dc_sign"] == 1


@pytest.mark.parametrize("gains", [[-200, 200, 200], [200, 200, -200], [-200, -200, -200]])
def test_wrong_sign_reads_minus_one_and_no_gain(tmp_path, gains):
    write_run(tmp_path, gains)
    figures = ota_gain.analyse(str(tmp_path))
    assert figures["dc_sign"] == -1
    assert not any(key.startswith("gain_") for key in figures)


def test_flat_transfer_fails(tmp_path):
    write_run(tmp_path, [200, 200, 200])
    output = np.full(len(DIFFERENCE), 0.5)
    data = np.column_stack([DIFFERENCE, output, sink(output), np.full(len(output), TOP)])
    np.savetxt(os.path.join(tmp_path, "ota_inputs_0.txt"), data)
    with pytest.raises(SweepError):
        ota_gain.analyse(str(tmp_path))


def test_output_short_of_the_range_fails(tmp_path):
    write_run(tmp_path, [200, 200, 200])
    output = 0.5 - 0.05 * np.tanh(200 * DIFFERENCE / 0.05)
    data = np.column_stack([DIFFERENCE, output, sink(output), np.full(len(output), TOP)])
    np.savetxt(os.path.join(tmp_path, "ota_inputs_0p15.txt"), data)
    with pytest.raises(SweepError):
        ota_gain.analyse(str(tmp_path))


def test_garbled_transfer_fails(tmp_path):
    write_run(tmp_path, [200, 200, 200])
    with open(os.path.join(CASES, "ota_inputs_garbled.txt")) as source:
        text = source.read()
    with open(os.path.join(tmp_path, "ota_inputs_0p3.txt"), "w") as handle:
        handle.write(text)
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR" in result.stdout


def test_missing_transfer_fails(tmp_path):
    write_run(tmp_path, [200, 200, 200])
    os.remove(os.path.join(tmp_path, "ota_inputs_0.txt"))
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no OTA transfer data" in result.stdout
