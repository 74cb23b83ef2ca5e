"""Tests of tools/curve_na.py"""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import curve_na  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(ROOT, "tools", "curve_na.py")
CLEAN_LOG = "No. of Data Rows : 1\n"

# each corner's scale on the committed line of 1.2 nA a code, so a swapped corner shows
SCALES = {"tt": 1.0, "ss_cold": 0.85, "ff_hot": 1.25}
LSB_NA = 1.2
CURRENT_COLUMNS = slice(2, 7)


def case(name):
    return os.path.join(CASES, name)


def corner_folder(runs, corner):
    folder = runs / curve_na.BENCH / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def runs_folder(root):
    """Every corner's run from the committed straight line, scaled by the corner."""
    line = np.loadtxt(case("sweep_na_line.txt"))
    for corner, scale in SCALES.items():
        data = line.copy()
        data[:, CURRENT_COLUMNS] *= scale
        folder = corner_folder(root, corner)
        np.savetxt(folder / "sweep_points.txt", data, fmt="%.12e")
        (folder / "run.log").write_text(CLEAN_LOG)
    return root


def run_tool(runs, picture):
    return subprocess.run([sys.executable, TOOL, "--runs", str(runs), "--out", str(picture)],
                          capture_output=True, text=True, cwd=ROOT)


# a straight line with a known slope at each corner
def test_known_line(tmp_path):
    data = curve_na.collect(str(runs_folder(tmp_path)))
    for corner, scale in SCALES.items():
        figures = data[corner]["figures"]
        print(f"{corner}: {figures}")
        assert figures["fs_na"] == pytest.approx(127 * LSB_NA * scale, rel=1e-9)
        assert figures["lsb_na"] == pytest.approx(LSB_NA * scale, rel=1e-9)
        assert figures["code0_na"] == pytest.approx(0, abs=1e-12)
        assert figures["fs_spread_pct"] == pytest.approx(0, abs=1e-9)
        assert data[corner]["outputs"][0][64] == pytest.approx(64 * LSB_NA * scale, rel=1e-9)


def test_spread_of_one_high_output(tmp_path):
    runs = runs_folder(tmp_path)
    path = corner_folder(runs, "tt") / "sweep_points.txt"
    data = np.loadtxt(path)
    data[:, 4] *= 1.01
    np.savetxt(path, data, fmt="%.12e")
    figures = curve_na.collect(str(runs))["tt"]["figures"]
    assert figures["fs_spread_pct"] == pytest.approx(100 * 0.01 / 1.0025, rel=1e-9)
    assert figures["fs_na"] == pytest.approx(127 * LSB_NA * 1.0025, rel=1e-9)


def test_picture_and_table(tmp_path):
    picture = tmp_path / "curve.png"
    result = run_tool(runs_folder(tmp_path / "runs"), picture)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert picture.stat().st_size > 1000
    rows = {line.split(" (")[0].strip("| "): line for line in result.stdout.splitlines()
            if line.startswith("| ") and " (" in line and "corner" not in line}
    assert "| 152.4 | 1.200 |" in rows["tt"]
    assert "| 129.5 | 1.020 |" in rows["ss_cold"]
    assert "| 190.5 | 1.500 |" in rows["ff_hot"]


# inputs that must fail
def test_missing_points(tmp_path):
    runs = runs_folder(tmp_path / "runs")
    os.remove(corner_folder(runs, "ss_cold") / "sweep_points.txt")
    picture = tmp_path / "curve.png"
    result = run_tool(runs, picture)
    assert result.returncode != 0
    assert "ERROR: ss_cold: no sweep data" in result.stdout
    assert not picture.exists()


def test_missing_corner(tmp_path):
    runs = runs_folder(tmp_path)
    os.remove(corner_folder(runs, "ff_hot") / "sweep_points.txt")
    os.remove(corner_folder(runs, "ff_hot") / "run.log")
    with pytest.raises(curve_na.CurveError, match="ff_hot: no ngspice log"):
        curve_na.collect(str(runs))


def test_garbled_points(tmp_path):
    runs = runs_folder(tmp_path / "runs")
    (corner_folder(runs, "ff_hot") / "sweep_points.txt").write_text(
        open(case("sweep_na_garbled.txt")).read())
    picture = tmp_path / "curve.png"
    result = run_tool(runs, picture)
    assert result.returncode != 0
    assert "ERROR: ff_hot:" in result.stdout
    assert "columns" in result.stdout
    assert not picture.exists()


def test_failed_operating_point(tmp_path):
    runs = runs_folder(tmp_path)
    (corner_folder(runs, "tt") / "run.log").write_text(open(case("sweep_failed_op.log")).read())
    with pytest.raises(curve_na.CurveError, match="tt: an operating point failed"):
        curve_na.collect(str(runs))


def test_flat_output_fails(tmp_path):
    runs = runs_folder(tmp_path)
    path = corner_folder(runs, "ss_cold") / "sweep_points.txt"
    data = np.loadtxt(path)
    data[:, 3] = 0
    np.savetxt(path, data, fmt="%.12e")
    with pytest.raises(curve_na.CurveError, match="ss_cold: full scale is not above code 0"):
        curve_na.collect(str(runs))
