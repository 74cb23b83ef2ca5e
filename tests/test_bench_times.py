"""Tests of tools/bench_times.py"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "bench_times.py")


def make_run(spec, bench, name, seconds, command=False):
    """A run folder whose deck was written at t = 1000 s and its log seconds later."""
    folder = spec / bench / name
    folder.mkdir(parents=True)
    start, end = ("command.log.cmd", "command.log") if command else ("run.sp", "run.log")
    (folder / start).write_text("deck\n")
    (folder / end).write_text("log\n")
    os.utime(folder / start, (1000, 1000))
    os.utime(folder / end, (1000 + seconds, 1000 + seconds))


def row(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    make_run(spec, "sweep", "tt", 30)
    make_run(spec, "sweep", "ss_cold", 80)
    make_run(spec, "sweep", "ss_cold_sample_1", 10)
    make_run(spec, "sweep", "ss_cold_sample_2", 20)
    make_run(spec, "fullscale", "tt", 7)
    make_run(spec, "fullscale", "tt_temp_27", 5)
    make_run(spec, "fullscale", "ff_hot_temp_27", 3)
    make_run(spec, "fullscale", "ff_hot", 9)
    make_run(spec, "model", "tt", 40, command=True)
    return tmp_path / "run"


def test_times_by_corner(run):
    text, total = bench_times.table(bench_times.collect(str(run / "spec")))
    print(text)
    assert row(text, "sweep") == ["sweep", "30", "80", "", "", "", "2"]
    assert row(text, "sweep, one mismatch sample") == ["sweep, one mismatch sample", "",
                                                      "15 (mean)", "", "", "", "2"]
    # the range in both orders of the folders' names
    assert row(text, "fullscale") == ["fullscale", "5 to 7", "", "3 to 9", "", "", "4"]
    assert row(text, "model") == ["model", "40", "", "", "", "", "1"]
    assert total == pytest.approx(30 + 80 + 10 + 20 + 7 + 5 + 3 + 9 + 40)


def test_cross_corners_have_their_columns(run):
    make_run(run / "spec", "step", "fs_cold", 12)
    make_run(run / "spec", "step", "sf_cold", 21)
    text, total = bench_times.table(bench_times.collect(str(run / "spec")))
    assert row(text, "step") == ["step", "", "", "", "21", "12", "2"]
    assert total == pytest.approx(204 + 33)


def test_run_at_an_unknown_corner_fails(run):
    make_run(run / "spec", "step", "nokit_corner", 12)
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(run / "spec"))


def test_corners_option_sets_the_columns(run):
    result = subprocess.run([sys.executable, TOOL, str(run), "--corners", "tt,ss_cold,ff_hot"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "| sweep | 30 | 80 |  | 2 |" in result.stdout


def test_command_line_prints_the_table(run):
    result = subprocess.run([sys.executable, TOOL, str(run)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "| sweep | 30 | 80 |  |  |  | 2 |" in result.stdout
    assert "run time of all bench runs: 204 s" in result.stdout


def test_log_missing_fails(run):
    os.remove(run / "spec" / "sweep" / "tt" / "run.log")
    result = subprocess.run([sys.executable, TOOL, str(run)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "without run.log" in result.stdout


def test_log_older_than_deck_fails(run):
    log = run / "spec" / "sweep" / "tt" / "run.log"
    os.utime(log, (900, 900))
    with pytest.raises(bench_times.TimesError, match="older"):
        bench_times.collect(str(run / "spec"))


def test_no_spec_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, TOOL, str(tmp_path / "none")], capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "no spec folder" in result.stdout


def test_empty_spec_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_times.TimesError, match="no bench runs"):
        bench_times.collect(str(tmp_path / "spec"))
