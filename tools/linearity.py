#!/usr/bin/env python3
"""Linearity of the codebias sweep"""

import os
import re
import sys

import numpy as np

CODES = 128
COLUMNS = ["scale", "code", "i0", "i1", "i2", "i3", "im0", "vtop", "vnode", "vref", "vgate",
           "md1", "md2", "md3", "md4"]
RATIO_CODES = (1, 16, 64, 127)

# ngspice lines that mean an operating point did not converge honestly
FAILED_OP = re.compile(r"transient op|source stepping failed|singular matrix|"
                       r"timestep too small|no convergence|^\s*error", re.IGNORECASE | re.MULTILINE)


class SweepError(Exception):
    pass


def read_table(path, width, what):
    """Rows of numbers, width to a row, as wrdata writes them."""
    if not os.path.isfile(path):
        raise SweepError(f"no {what} data at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise SweepError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
            if len(values) != width:
                raise SweepError(f"{path}:{number}: {len(values)} columns, expected {width}")
            rows.append(values)
    data = np.array(rows).reshape(-1, width)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a value is not finite")
    return data


def read_points(path, columns=COLUMNS, what="sweep"):
    data = read_table(path, len(columns), what)
    if data.shape[0] != CODES:
        raise SweepError(f"{path}: {data.shape[0]} codes, expected {CODES}")
    if not np.array_equal(data[:, 1], np.arange(CODES)):
        raise SweepError(f"{path}: codes are not 0 to 127 in order")
    return {name: data[:, i] for i, name in enumerate(columns)}


def check_log(text):
    match = FAILED_OP.search(text)
    if match:
        raise SweepError(f"an operating point failed: '{match.group(0).strip()}'")


def read_run(folder, points_name, columns=COLUMNS, what="sweep"):
    """A run's points, once its ngspice log shows that every point converged."""
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise SweepError(f"no ngspice log at {log}")
    with open(log) as handle:
        check_log(handle.read())
    return read_points(os.path.join(folder, points_name), columns, what)


def endpoint(current):
    """DNL and INL of one output, endpoint method, in LSB."""
    lsb = (current[-1] - current[0]) / (len(current) - 1)
    if not lsb > 0:
        raise SweepError("full scale is not above code 0")
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - np.arange(len(current))
    return lsb, dnl, inl


def worst(values):
    """Signed value of largest magnitude."""
    values = np.asarray(values)
    return values[np.argmax(np.abs(values))]


def analyse(points):
    outputs = [points[f"i{k}"] for k in range(4)]
    bad = np.zeros(CODES, dtype=bool)
    figures = {"dnl_lsb": 0.0, "inl_lsb": 0.0, "i0_lsb": 0.0}
    steps, ratios = [], []
    for current in outputs:
        lsb, dnl, inl = endpoint(current)
        bad[1:] |= np.abs(dnl) > 0.5
        bad |= np.abs(inl) > 1.0
        figures["dnl_lsb"] = max(figures["dnl_lsb"], float(np.max(np.abs(dnl))))
        figures["inl_lsb"] = max(figures["inl_lsb"], float(np.max(np.abs(inl))))
        figures["i0_lsb"] = max(figures["i0_lsb"], float(current[0] / lsb))
        steps.append(dnl[63] + 1)
        ratios.append(np.array([current[c] / points["im0"][c] for c in RATIO_CODES]))
    regulated = slice(1, CODES)
    drains = np.min([points[f"md{k}"] for k in range(1, 5)], axis=0)
    figures["bad_codes"] = int(bad.sum())
    figures["step_63_64_lsb"] = float(worst(np.array(steps) - 1) + 1)
    figures["ratio_spread_pct"] = float(max((r.max() - r.min()) / r.mean() * 100 for r in ratios))
    for code, value in zip(RATIO_CODES, ratios[0]):
        figures[f"ratio_code{code}"] = float(value)
    figures["v_top"] = float(points["vtop"].max())
    figures["v_node_min"] = float(points["vnode"][regulated].min())
    figures["v_node_max"] = float(points["vnode"][regulated].max())
    figures["drain_margin_mv"] = float((drains - points["vnode"])[regulated].min() * 1e3)
    figures["fs_ua"] = float(np.mean([current[-1] for current in outputs]) * 1e6)
    return figures


def report(figures):
    lines = [f"bad_codes = {figures['bad_codes']}"]
    for name in ("dnl_lsb", "inl_lsb", "i0_lsb", "step_63_64_lsb", "ratio_spread_pct", "v_top",
                 "drain_margin_mv", "fs_ua"):
        lines.append(f"{name} = {figures[name]:.6g}")
    for code in RATIO_CODES:
        lines.append(f"ratio_code{code} = {figures[f'ratio_code{code}']:.6g}")
    lines.append(f"v_node = {figures['v_node_min']:.6g}")
    lines.append(f"v_node = {figures['v_node_max']:.6g}")
    return "\n".join(lines)


def post_main(argv, name, figures_of, text=None):
    """Run a post script: figures_of(folder) gives the figures, printed by text(figures) or else
    each as name = value."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"{name}: reading {folder}", file=sys.stderr)
    try:
        figures = figures_of(folder)
    except (SweepError, OSError) as error:
        print(f"ERROR: {error}")
        return 1
    if text:
        print(text(figures))
    else:
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    return post_main(argv, "linearity", lambda folder: analyse(read_run(folder, "sweep_points.txt")),
                     report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
