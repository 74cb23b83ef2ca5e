# Tests of tools/mainloop_na.py

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "mainloop_na.py"
CASES = ROOT / "tests" / "cases"

CODES = (1, 2, 8, 64, 127)
FREQUENCY = np.logspace(-3, 8, 221)

# output-node loop near the variant's: dominant pole at NGATE, crossing near 30 kHz, NODE's pole above
GAIN = 3e4
POLE1 = 2 * np.pi * 1.0
POLE2 = 2 * np.pi * 60e3


def two_pole_loop(gain, pole1, pole2):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / pole1) * (1 + s / pole2))


# |T| = 1 solved as a quadratic in omega squared, then the two poles' lag
def closed_form_margin(gain, pole1, pole2):
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1**2 + 1 / pole2**2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return 180 - np.degrees(np.arctan(omega / pole1) + np.arctan(omega / pole2))


# the same quadratic, as the crossing frequency
def closed_form_crossing_khz(gain):
    a = 1 / (POLE1 * POLE2) ** 2
    b = 1 / POLE1**2 + 1 / POLE2**2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    return omega / (2 * np.pi) / 1e3


def write_loop(path, loop):
    with open(path, "w") as handle:
        handle.write(" frequency         tloop             tloop            \n")
        for f, t in zip(FREQUENCY, loop):
            handle.write(f" {f:.10e} {t.real:.10e} {t.imag:.10e} \n")


def write_codes(folder, loops, prefix="mainloop"):
    for code, loop in zip(CODES, loops):
        write_loop(folder / f"{prefix}_code{code}.txt", loop)


def run_script(folder):
    print(f"running {SCRIPT.name} on {folder}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    print(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


@pytest.mark.parametrize("order", [1, -1])
def test_known_margins_and_worst(tmp_path, order):
    # second poles rising or falling with the code, so the worst lands on code 1 or on code 127
    poles = [2 * np.pi * f for f in (20e3, 35e3, 60e3, 120e3, 400e3)][::order]
    write_codes(tmp_path, [two_pole_loop(GAIN, POLE1, pole) for pole in poles])
    status, figures = run_script(tmp_path)
    assert status == 0

    expected = [closed_form_margin(GAIN, POLE1, pole) for pole in poles]
    assert 30 < min(expected) < 60 < max(expected)
    for code, margin in zip(CODES, expected):
        assert figures[f"pm_code{code}_deg"] == [pytest.approx(margin, abs=0.3)]
    assert figures["pm_deg"] == [pytest.approx(min(expected), abs=0.3)]
    assert figures["pm_worst_code"] == [1 if order == 1 else 127]
    assert figures["dc_loop_gain_code8_db"][0] == pytest.approx(20 * np.log10(GAIN), abs=0.01)
    assert figures["dc_return_sign"] == [1]


def test_half_gain_raises_margin(tmp_path):
    full = closed_form_margin(GAIN, POLE1, POLE2)
    write_codes(tmp_path, [two_pole_loop(GAIN / 2, POLE1, POLE2) for _ in CODES])
    status, figures = run_script(tmp_path)
    assert status == 0
    half = figures["pm_code64_deg"][0]
    assert half == pytest.approx(closed_form_margin(GAIN / 2, POLE1, POLE2), abs=0.3)
    assert half - full > 5
    crossing = figures["crossing_code64_khz"][0]
    assert crossing == pytest.approx(closed_form_crossing_khz(GAIN / 2), rel=0.02)


def test_positive_feedback_gives_negative_sign(tmp_path):
    loops = [two_pole_loop(GAIN, POLE1, POLE2) for _ in CODES]
    loops[1] = -loops[1]
    write_codes(tmp_path, loops)
    status, figures = run_script(tmp_path)
    assert status == 0
    assert figures["dc_return_sign"] == [-1]
    assert figures["pm_code2_deg"][0] < 0
    assert figures["pm_worst_code"] == [2]


def test_missing_file_fails(tmp_path):
    write_codes(tmp_path, [two_pole_loop(GAIN, POLE1, POLE2) for _ in CODES])
    (tmp_path / "mainloop_code127.txt").unlink()
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}


def test_vgn_loop_files_are_not_read(tmp_path):
    write_codes(tmp_path, [two_pole_loop(GAIN, POLE1, POLE2) for _ in CODES], prefix="vgn")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    write_codes(tmp_path, [two_pole_loop(GAIN, POLE1, POLE2) for _ in CODES])
    shutil.copy(CASES / "vgn_code_garbled.txt", tmp_path / "mainloop_code8.txt")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}


def test_no_unity_crossing_fails(tmp_path):
    write_codes(tmp_path, [two_pole_loop(0.5, POLE1, POLE2) for _ in CODES])
    status, figures = run_script(tmp_path)
    assert status != 0
    assert figures == {}
