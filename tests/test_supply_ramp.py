"""Tests of tools/supply_ramp.py"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import supply_ramp  # noqa: E402
from linearity import SweepError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "supply_ramp.py")


def ramp(start=1.1, full=1.4, current=10e-6, points=17701):
    """Supply 0 V for 1 ms, then 0.1 V/ms to 1.62 V and held; OUT0 rises linearly from start to full."""
    time = np.linspace(0, 17.7e-3, points)
    vsupply = np.clip((time - 1e-3) * 100, 0, 1.62)
    share = np.clip((vsupply - start) / (full - start), 0, 1)
    return time, vsupply, current * share


def test_levels_of_a_linear_rise():
    # 1% and 98% of a rise from 1.1 to 1.4 V
    figures = supply_ramp.analyse(*ramp())
    assert figures["supply_start_v"] == pytest.approx(1.1 + 0.01 * 0.3, abs=1e-4)
    assert figures["supply_full_v"] == pytest.approx(1.1 + 0.98 * 0.3, abs=1e-4)
    assert figures["supply_end_v"] == pytest.approx(1.62)


def test_levels_follow_the_rise_in_either_order():
    early = supply_ramp.analyse(*ramp(start=0.8, full=1.3))
    late = supply_ramp.analyse(*ramp(start=1.2, full=1.5))
    assert early["supply_start_v"] < late["supply_start_v"]
    assert early["supply_full_v"] == pytest.approx(0.8 + 0.98 * 0.5, abs=1e-4)
    assert late["supply_full_v"] == pytest.approx(1.2 + 0.98 * 0.3, abs=1e-4)


def test_levels_do_not_depend_on_the_current():
    small = supply_ramp.analyse(*ramp(current=1e-6))
    large = supply_ramp.analyse(*ramp(current=2e-6))
    assert small["supply_full_v"] == pytest.approx(large["supply_full_v"], abs=1e-9)


def test_no_output_current_fails():
    time, vsupply, current = ramp()
    with pytest.raises(SweepError):
        supply_ramp.analyse(time, vsupply, 0 * current)


def test_supply_not_held_fails():
    time, vsupply, current = ramp()
    with pytest.raises(SweepError):
        supply_ramp.analyse(time, vsupply * time / time[-1], current)


def test_current_from_the_start_fails():
    time, vsupply, current = ramp()
    with pytest.raises(SweepError):
        supply_ramp.analyse(time, vsupply, current + 1e-5)


def write_run(folder, time, vsupply, current, log="No. of Data Rows : 17701\n"):
    np.savetxt(os.path.join(folder, "supply_ramp_out0.txt"), np.column_stack([time, vsupply, current]))
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)


def test_tool_prints_the_levels(tmp_path):
    write_run(tmp_path, *ramp())
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "supply_start_v = 1.103" in result.stdout
    assert "supply_full_v = 1.394" in result.stdout


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, *ramp())
    with open(os.path.join(CASES, "supply_ramp_garbled.txt")) as source:
        (tmp_path / "supply_ramp_out0.txt").write_text(source.read())
    result = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "ERROR" in result.stdout


def test_missing_log_fails(tmp_path):
    np.savetxt(tmp_path / "supply_ramp_out0.txt", np.column_stack(ramp()))
    with pytest.raises(SweepError):
        supply_ramp.read(str(tmp_path))
