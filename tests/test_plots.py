"""Tests of tools/plots.py"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plots  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(ROOT, "tools", "plots.py")
LSB = 156e-9
CLEAN_LOG = "No. of Data Rows : 1\n"


def case(name):
    return os.path.join(CASES, name)


def folder_with(tmp_path, name, target, log=CLEAN_LOG):
    """A run folder holding one committed case under the name its bench writes."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(case(name), tmp_path / target)
    (tmp_path / "run.log").write_text(log)
    return str(tmp_path)


def sweep_points(outputs):
    """The sweep bench's columns, with the given output currents."""
    codes = np.arange(128)
    columns = [np.ones(128), codes] + list(outputs) + [outputs[0]]
    columns += [np.full(128, value) for value in (1.0, 0.18, 0.18, 0.5, 0.2, 0.2, 0.2, 0.2)]
    return np.column_stack(columns)


def outputs_of(currents):
    return {f"i{k}": current for k, current in enumerate(currents)}


def runs_folder(root):
    """Every bench at every corner, from the committed cases."""
    for corner in plots.CORNERS:
        folder_with(root / "fullscale" / corner, "fullscale_temp.txt", "fullscale_temp.txt")
        folder_with(root / "compliance" / corner, "compliance_out0.txt", "compliance_out0.txt")
        folder_with(root / "startup" / corner, "startup_out0.txt", "startup_out0.txt")
        sweep = root / "sweep" / corner
        sweep.mkdir(parents=True)
        np.savetxt(sweep / "sweep_points.txt", sweep_points([LSB * np.arange(128)] * 4),
                   fmt="%.12e")
        (sweep / "run.log").write_text(CLEAN_LOG)
    return root


# full scale against temperature
def test_fullscale_known_answer(tmp_path):
    temperature, current = plots.read_fullscale(
        folder_with(tmp_path, "fullscale_temp.txt", "fullscale_temp.txt"))
    figures = plots.fullscale_figures(temperature, current)
    print(f"read {figures}")
    assert figures["fs_cold_ua"] == pytest.approx(16.65, rel=1e-9)
    assert figures["fs_room_ua"] == pytest.approx(20.0, rel=1e-9)
    assert figures["fs_hot_ua"] == pytest.approx(24.9, rel=1e-9)
    assert figures["drift_pct"] == pytest.approx(41.25, rel=1e-9)


def test_fullscale_falling_with_temperature():
    temperature, current = plots.read_columns(case("fullscale_temp.txt"), "full-scale")
    figures = plots.fullscale_figures(temperature, current[::-1].copy())
    assert figures["fs_cold_ua"] == pytest.approx(24.9, rel=1e-9)
    assert figures["fs_hot_ua"] == pytest.approx(16.65, rel=1e-9)
    assert figures["drift_pct"] == pytest.approx(100 * 8.25 / 21.55, rel=1e-9)


def test_fullscale_swapped_columns_fail(tmp_path):
    folder = folder_with(tmp_path, "fullscale_temp_swapped.txt", "fullscale_temp.txt")
    with pytest.raises(plots.PlotError, match="scale"):
        plots.read_fullscale(folder)


def test_fullscale_failed_log_fails(tmp_path):
    folder = folder_with(tmp_path, "fullscale_temp.txt", "fullscale_temp.txt",
                         log="ERROR: full scale over temperature not measured\n")
    with pytest.raises(plots.PlotError, match="operating point failed"):
        plots.read_fullscale(folder)


# output current against output voltage
def test_compliance_known_answer(tmp_path):
    voltage, current = plots.read_compliance(
        folder_with(tmp_path, "compliance_out0.txt", "compliance_out0.txt"))
    assert plots.compliance_shift(voltage, current) == pytest.approx(0.07, rel=1e-9)


def test_compliance_falling_current():
    voltage, current = plots.read_columns(case("compliance_out0.txt"), "compliance")
    assert plots.compliance_shift(voltage, current[::-1].copy()) == pytest.approx(0.07, rel=1e-9)


def test_compliance_short_sweep_fails(tmp_path):
    lines = open(case("compliance_out0.txt")).read().splitlines(True)
    (tmp_path / "compliance_out0.txt").write_text("".join(lines[:-1]))
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    with pytest.raises(plots.PlotError, match="scale"):
        plots.read_compliance(str(tmp_path))


# start-up after the supply ramp
def test_startup_known_answer(tmp_path):
    time, current = plots.read_startup(
        folder_with(tmp_path, "startup_out0.txt", "startup_out0.txt"))
    assert plots.startup_time(time, current) == pytest.approx(13.03, abs=1e-6)


def test_startup_early_spike_is_skipped():
    time, current = plots.read_columns(case("startup_out0.txt"), "start-up")
    current = current.copy()
    current[(time > 6e-6) & (time < 6.5e-6)] = 9.5e-6
    assert plots.startup_time(time, current) == pytest.approx(13.03, abs=1e-6)


def test_startup_late_dip_moves_the_time():
    time, current = plots.read_columns(case("startup_out0.txt"), "start-up")
    current = current.copy()
    dip = (time > 20.05e-6) & (time < 21.05e-6)
    current[dip] = 8e-6
    assert plots.startup_time(time, current) == pytest.approx(21.05, abs=1e-6)


def test_startup_unsettled_fails():
    time, current = plots.read_columns(case("startup_out0.txt"), "start-up")
    with pytest.raises(plots.PlotError, match="settle"):
        plots.startup_time(time, current * (1 + 0.5 * (time > 50e-6)))


def test_startup_already_up_fails():
    time, current = plots.read_columns(case("startup_out0.txt"), "start-up")
    with pytest.raises(plots.PlotError, match="never rises"):
        plots.startup_time(time, np.full(len(time), 10e-6))


def test_startup_garbled_fails(tmp_path):
    folder = folder_with(tmp_path, "startup_out0_garbled.txt", "startup_out0.txt")
    with pytest.raises(plots.PlotError, match="1 columns"):
        plots.read_startup(folder)


def test_not_finite_fails(tmp_path):
    text = open(case("compliance_out0.txt")).read().replace("1.9999000000e-05", "nan", 1)
    (tmp_path / "compliance_out0.txt").write_text(text)
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.read_compliance(str(tmp_path))


def test_missing_data_fails(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    with pytest.raises(plots.PlotError, match="no start-up data"):
        plots.read_startup(str(tmp_path))


def test_missing_log_fails(tmp_path):
    shutil.copy(case("compliance_out0.txt"), tmp_path / "compliance_out0.txt")
    with pytest.raises(plots.PlotError, match="no ngspice log"):
        plots.read_compliance(str(tmp_path))


# worst of the four outputs
def bumped(code, size):
    current = LSB * np.arange(128)
    current[code] += size * LSB
    return current


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_output_in_either_place(worst_first):
    mild, bad = bumped(40, 0.2), bumped(70, -0.3)
    outputs = [bad, mild, mild, mild] if worst_first else [mild, mild, mild, bad]
    figures, (dnl, inl) = plots.linearity_figures(outputs_of(outputs))
    assert figures["dnl_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.3, rel=1e-6)
    first = -0.3 if worst_first else 0.2
    code = 70 if worst_first else 40
    assert inl[code] == pytest.approx(first, rel=1e-6)
    assert dnl[code - 1] == pytest.approx(first, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_magnitude_of_either_sign(sign):
    outputs = [bumped(40, 0.1 * sign) + bumped(90, -0.25 * sign) - LSB * np.arange(128)] * 4
    figures, _ = plots.linearity_figures(outputs_of(outputs))
    assert figures["dnl_lsb"] == pytest.approx(0.25, rel=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.25, rel=1e-6)


# whole runs
def test_collect_every_corner(tmp_path):
    data = plots.collect(str(runs_folder(tmp_path)))
    text = plots.table(data, plots.read_corners(os.path.join(ROOT, plots.LIMITS)))
    print(text)
    for corner in plots.CORNERS:
        figures = data[corner]["figures"]
        assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
        assert figures["fs_room_ua"] == pytest.approx(20.0, rel=1e-9)
        assert figures["shift_pct"] == pytest.approx(0.07, rel=1e-9)
        assert figures["t90_us"] == pytest.approx(13.03, abs=1e-6)
    assert "| 16.65 | 20.00 | 24.90 | 41.2 | 0.070 | 13.0 |" in text


def test_script_fails_on_a_missing_run(tmp_path):
    runs = runs_folder(tmp_path)
    os.remove(runs / "compliance" / "ff_hot" / "compliance_out0.txt")
    result = subprocess.run([sys.executable, TOOL, "--runs", str(runs)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "ERROR: no compliance data" in result.stdout
    assert "ff_hot" in result.stdout
    assert "wrote" not in result.stdout


def test_script_fails_on_a_garbled_sweep(tmp_path):
    runs = runs_folder(tmp_path)
    shutil.copy(case("sweep_points_garbled.txt"), runs / "sweep" / "tt" / "sweep_points.txt")
    result = subprocess.run([sys.executable, TOOL, "--runs", str(runs)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "ERROR:" in result.stdout
    assert "wrote" not in result.stdout
