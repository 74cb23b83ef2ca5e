# Tests of tools/phase_margin.py

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "phase_margin.py"
sys.path.insert(0, str(ROOT / "tools"))

import phase_margin  # noqa: E402

CODES = (1, 2, 8, 64, 127)
FREQUENCY = np.logspace(-3, 8, 221)


def miller_loop(frequency, gain, pole1, pole2, zero):
    s = 2j * np.pi * frequency
    return gain * (1 - s / zero) / ((1 + s / pole1) * (1 + s / pole2))


def closed_form_margin(gain, pole1, pole2, zero):
    def magnitude_db(log_omega):
        omega = 10**log_omega
        return (20 * np.log10(gain) + 10 * np.log10(1 + (omega / zero) ** 2)
                - 10 * np.log10(1 + (omega / pole1) ** 2) - 10 * np.log10(1 + (omega / pole2) ** 2))

    omega = 10 ** brentq(magnitude_db, np.log10(pole1), 12)
    lag = np.arctan(omega / zero) + np.arctan(omega / pole1) + np.arctan(omega / pole2)
    return 180 - np.degrees(lag)


def write_loop(path, frequency, loop):
    with open(path, "w") as handle:
        handle.write(" frequency         tloop             tloop            \n")
        for f, t in zip(frequency, loop):
            handle.write(f" {f:.10e} {t.real:.10e} {t.imag:.10e} \n")


def write_codes(folder, loops, prefix="loop"):
    for code, loop in zip(CODES, loops):
        write_loop(folder / f"{prefix}_code{code}.txt", FREQUENCY, loop)


def run_script(folder, names=False):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    print(result.stdout)
    figures = {}
    order = []
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
            order.append(name)
    if names:
        return result.returncode, figures, order
    return result.returncode, figures


def main_figures(figures):
    return {name: value for name, value in figures.items() if not name.startswith("casc_")}


def cascode_figures(figures):
    return {name: value for name, value in figures.items() if name.startswith("casc_")}


# two-stage Miller loop near the generator's: crossing near 10 kHz, second pole 20 kHz
GAIN = 1e4
POLE1 = 2 * np.pi * 1.0
POLE2 = 2 * np.pi * 20e3
ZERO = 2 * np.pi * 200e3

# cascode-bias loop: one dominant pole at VCASC, the replica drain's pole above the crossing
CASC_GAIN = 150
CASC_POLE1 = 2 * np.pi * 180
CASC_ZERO = 2 * np.pi * 1e9


def cascode_loop(pole2):
    return miller_loop(FREQUENCY, CASC_GAIN, CASC_POLE1, pole2, CASC_ZERO)


def write_cascode(folder, poles=(2 * np.pi * 150e3,) * 5):
    write_codes(folder, [cascode_loop(pole) for pole in poles], prefix="casc")


def test_known_margin():
    expected = closed_form_margin(GAIN, POLE1, POLE2, ZERO)
    figures = phase_margin.loop_figures(FREQUENCY, miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO))
    print(f"expected {expected:.3f} deg, got {figures['pm_deg']:.3f} deg")
    assert 50 < expected < 70
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["dc_loop_gain_db"] == pytest.approx(80, abs=0.01)
    assert figures["dc_return_sign"] == 1


def test_right_half_plane_zero_lowers_margin():
    expected = closed_form_margin(GAIN, POLE1, POLE2, ZERO / 4)
    figures = phase_margin.loop_figures(FREQUENCY, miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO / 4))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["pm_deg"] < closed_form_margin(GAIN, POLE1, POLE2, ZERO) - 5


def test_half_gain_moves_margin():
    full = phase_margin.loop_figures(FREQUENCY, miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO))
    half = phase_margin.loop_figures(FREQUENCY, miller_loop(FREQUENCY, GAIN / 2, POLE1, POLE2, ZERO))
    assert half["pm_deg"] == pytest.approx(closed_form_margin(GAIN / 2, POLE1, POLE2, ZERO), abs=0.3)
    assert half["pm_deg"] - full["pm_deg"] > 5
    assert half["crossing_hz"] == pytest.approx(full["crossing_hz"] / 2, rel=0.15)


def test_negative_dc_gain():
    loop = -miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO)
    figures = phase_margin.loop_figures(FREQUENCY, loop)
    assert figures["dc_return_sign"] == -1
    assert figures["pm_deg"] == pytest.approx(closed_form_margin(GAIN, POLE1, POLE2, ZERO) - 180, abs=0.3)


def test_script_prints_every_code(tmp_path):
    loops = [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES]
    write_codes(tmp_path, loops)
    write_cascode(tmp_path)
    status, figures = run_script(tmp_path)
    assert status == 0
    assert len(figures["pm_deg"]) == 5
    assert len(figures["dc_loop_gain_db"]) == 5
    assert figures["dc_return_sign"] == [1]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_unequal_margins(tmp_path, order):
    poles = [2 * np.pi * f for f in (8e3, 15e3, 30e3, 60e3, 120e3)]
    if order == "falling":
        poles = poles[::-1]
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, pole, ZERO) for pole in poles])
    write_cascode(tmp_path)
    status, figures = run_script(tmp_path)
    assert status == 0

    # each code keeps its own margin
    expected = [closed_form_margin(GAIN, POLE1, pole, ZERO) for pole in poles]
    for code, margin in zip(CODES, expected):
        assert figures[f"pm_code{code}_deg"][0] == pytest.approx(margin, abs=0.3)
    assert sorted(figures["pm_deg"]) == pytest.approx(sorted(expected), abs=0.3)

    # the worst is the lowest margin, at its own code
    worst = int(np.argmin(expected))
    assert figures["pm_worst_deg"][0] == pytest.approx(expected[worst], abs=0.3)
    assert figures["pm_worst_code"][0] == CODES[worst]


def test_one_code_with_wrong_sign(tmp_path):
    loops = [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES]
    loops[3] = -loops[3]
    write_codes(tmp_path, loops)
    write_cascode(tmp_path)
    status, figures = run_script(tmp_path)
    assert status == 0
    assert figures["dc_return_sign"] == [-1]
    assert min(figures["pm_deg"]) < 0


def test_missing_file_fails(tmp_path):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path)
    (tmp_path / "loop_code64.txt").unlink()
    status, figures = run_script(tmp_path)
    assert status != 0
    assert main_figures(figures) == {}


@pytest.mark.parametrize("damage", ["text", "columns", "truncated", "header", "nan"])
def test_garbled_file_fails(tmp_path, damage):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path)
    path = tmp_path / "loop_code8.txt"
    lines = path.read_text().splitlines()
    frequency = lines[50].split()[0]
    if damage == "text":
        lines[50] = f" {frequency} garbage 2.0e+00"
    elif damage == "columns":
        lines[50] = " ".join(lines[50].split()[:2])
    elif damage == "truncated":
        lines = lines[:4]
    elif damage == "header":
        lines = lines[1:]
    elif damage == "nan":
        lines[50] = f" {frequency} nan 2.0e+00"
    path.write_text("\n".join(lines) + "\n")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert main_figures(figures) == {}


def test_no_unity_crossing_fails(tmp_path):
    write_codes(tmp_path, [miller_loop(FREQUENCY, 0.5, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path)
    status, figures = run_script(tmp_path)
    assert status != 0
    assert main_figures(figures) == {}


def test_worst_of_several_crossings():
    # resonant pair lifts |T| back over 1 near 30 kHz, after the first crossing near 10 kHz
    natural = 2 * np.pi * 30e3
    damping = 0.1

    def loop_at(frequency):
        s = 2j * np.pi * frequency
        return GAIN / (1 + s / POLE1) / (1 + 2 * damping * s / natural + (s / natural) ** 2)

    # find every crossing and its margin on a dense grid, phase from the closed form
    dense = np.logspace(2, 6, 400001)
    magnitude_db = 20 * np.log10(np.abs(loop_at(dense)))
    s = 2 * np.pi * dense
    lag = np.arctan(s / POLE1) + np.arctan2(2 * damping * s / natural, 1 - (s / natural) ** 2)
    crossings = np.nonzero(np.diff(np.signbit(magnitude_db)))[0]
    expected = [180 - np.degrees(lag[k]) for k in crossings]
    assert len(expected) == 3

    # use 200 points a decade, since the peak is narrow
    frequency = np.logspace(-3, 8, 2201)
    figures = phase_margin.loop_figures(frequency, loop_at(frequency))
    print(f"margins {expected}, got {figures['pm_deg']:.2f} deg")
    assert figures["pm_deg"] == pytest.approx(min(expected), abs=1)
    assert figures["pm_deg"] < expected[0] - 30


# --- cascode-bias loop, casc_codeN.txt -----------------------------------------------------------

def test_cascode_known_margins(tmp_path):
    poles = [2 * np.pi * f for f in (60e3, 90e3, 150e3, 400e3, 1e6)]
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path, poles)
    status, figures = run_script(tmp_path)
    assert status == 0

    # each code keeps its own margin, against the closed form
    expected = [closed_form_margin(CASC_GAIN, CASC_POLE1, pole, CASC_ZERO) for pole in poles]
    print(f"expected {expected}")
    assert 40 < min(expected) < 70
    for code, margin in zip(CODES, expected):
        assert figures[f"casc_pm_code{code}_deg"][0] == pytest.approx(margin, abs=0.3)
    assert figures["casc_pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["casc_dc_loop_gain_db"] == pytest.approx([20 * np.log10(CASC_GAIN)] * 5, abs=0.01)
    assert figures["casc_dc_return_sign"] == [1]

    # the output-node loop's figures are untouched by the cascode files
    assert figures["pm_deg"] == pytest.approx([closed_form_margin(GAIN, POLE1, POLE2, ZERO)] * 5, abs=0.3)
    assert figures["dc_return_sign"] == [1]


def test_cascode_figures_follow_the_old_ones(tmp_path):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path)
    status, _, order = run_script(tmp_path, names=True)
    assert status == 0
    old = (["pm_deg", "dc_loop_gain_db"] * 5 + [f"pm_code{code}_deg" for code in CODES]
           + ["pm_worst_deg", "pm_worst_code", "dc_return_sign"])
    assert order[:len(old)] == old
    assert all(name.startswith("casc_") for name in order[len(old):])


def test_cascode_wrong_sign(tmp_path):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    loops = [cascode_loop(2 * np.pi * 150e3) for _ in CODES]
    loops[0] = -loops[0]
    write_codes(tmp_path, loops, prefix="casc")
    status, figures = run_script(tmp_path)
    assert status == 0
    assert figures["casc_dc_return_sign"] == [-1]
    assert figures["dc_return_sign"] == [1]
    assert figures["casc_pm_code1_deg"][0] < 0


def test_cascode_missing_file_fails(tmp_path):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path)
    (tmp_path / "casc_code2.txt").unlink()
    status, figures = run_script(tmp_path)
    assert status != 0
    assert cascode_figures(figures) == {}
    assert len(figures["pm_deg"]) == 5


def test_cascode_files_all_missing_fails(tmp_path):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    status, figures = run_script(tmp_path)
    assert status != 0
    assert cascode_figures(figures) == {}


@pytest.mark.parametrize("damage", ["text", "columns", "truncated", "header", "nan", "falling"])
def test_cascode_garbled_file_fails(tmp_path, damage):
    write_codes(tmp_path, [miller_loop(FREQUENCY, GAIN, POLE1, POLE2, ZERO) for _ in CODES])
    write_cascode(tmp_path)
    path = tmp_path / "casc_code127.txt"
    lines = path.read_text().splitlines()
    frequency = lines[80].split()[0]
    if damage == "text":
        lines[80] = f" {frequency} 1.0e+00 oops"
    elif damage == "columns":
        lines[80] = lines[80] + " 1.0e+00"
    elif damage == "truncated":
        lines = lines[:6]
    elif damage == "header":
        lines[0] = " 1.0 2.0 3.0"
    elif damage == "nan":
        lines[80] = f" {frequency} 1.0e+00 inf"
    elif damage == "falling":
        lines[80], lines[81] = lines[81], lines[80]
    path.write_text("\n".join(lines) + "\n")
    status, figures = run_script(tmp_path)
    assert status != 0
    assert cascode_figures(figures) == {}
    assert figures["dc_return_sign"] == [1]
