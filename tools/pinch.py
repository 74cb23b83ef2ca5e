#!/usr/bin/env python3
"""Pinch-off figures of the ladder from the pinch bench's files."""

import os
import sys

import numpy as np

FALL_LSB = 0.05
REFERENCE_V = 0.1
SLOPE_WINDOW_V = 0.02
# U_T g_ms / I at the EKV pinch-off level, where the forward current is ln^2 2 of I_spec
PINCH_RATIO = 0.74
BOLTZMANN_OVER_Q = 8.617333262e-5
LOG_FAULTS = ("transient op started", "gmin stepping failed", "source stepping failed")


class BenchError(Exception):
    pass


def load_columns(path, count):
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"unreadable file {path}: {error}") from error
    if data.shape[0] == 0 or data.shape[1] < count:
        raise BenchError(f"{path} has {data.shape[1]} columns, {count} expected")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    return data


def read_sweep(path):
    # wrdata writes the forcing voltage once, then NODE and its current at code 64, then NODE and
    # I_TOP (the code-127 current times 128/127) from the second sweep
    data = load_columns(path, 5)
    node_v, node_i, full_v, top_i = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    if len(node_v) < 20:
        raise BenchError(f"{path} has only {len(node_v)} points")
    if np.any(np.diff(node_v) <= 0) or np.any(np.diff(full_v) <= 0):
        raise BenchError("NODE voltage does not rise through the sweep")
    if np.any(node_i <= 0) or np.any(top_i <= 0):
        raise BenchError("NODE or TOP current is not positive")

    # take I_TOP at the same NODE levels as the code-64 sweep
    return node_v, node_i, np.interp(node_v, full_v, top_i)


def read_level(path):
    """Regulated NODE and the run's temperature in kelvin, from the op file."""
    # wrdata after op writes a leading column of its own, then NODE, the tail voltage and T
    data = load_columns(path, 4)
    level, kelvin = float(data[0, 1]), float(data[0, 3])
    if not 200 < kelvin < 450:
        raise BenchError(f"{path}: temperature {kelvin} K is out of range")
    return level, kelvin


def read_unit(path):
    """Source level and current of the lone arm unit, drain at 0 V."""
    data = load_columns(path, 2)
    source_v, current = data[:, 0], data[:, 1]
    if len(source_v) < 50 or source_v[0] != 0:
        raise BenchError(f"{path}: {len(source_v)} points from {source_v[0]} V, not from 0 V")
    if np.any(np.diff(source_v) <= 0):
        raise BenchError(f"{path}: source level does not rise through the sweep")

    # the junctions' leakage, read with source and drain both at 0 V, is no channel current
    channel = current - current[0]
    if not channel[-1] > 0:
        raise BenchError(f"{path}: no channel current at the top of the sweep")
    return source_v, channel


def ekv_pinch(source_v, current, kelvin):
    """Source level at which U_T g_ms / I falls through PINCH_RATIO, past its weak-inversion peak."""
    thermal = BOLTZMANN_OVER_Q * kelvin

    # below 6 U_T the drain term, and at the lowest currents the leakage, still bend the ratio
    used = (source_v >= 6 * thermal) & (current > 0)
    if np.count_nonzero(used) < 20 or not np.all(used[np.argmax(used):]):
        raise BenchError("unit current does not rise steadily out of its leakage")
    source_v, current = source_v[used], current[used]
    ratio = thermal * np.gradient(current, source_v) / current
    peak = int(np.argmax(ratio))
    if ratio[peak] <= PINCH_RATIO:
        raise BenchError(f"U_T g_ms/I peaks at {ratio[peak]:.3f}, never above {PINCH_RATIO}")
    below = np.nonzero(ratio[peak:] <= PINCH_RATIO)[0]
    if len(below) == 0:
        raise BenchError(f"U_T g_ms/I never falls through {PINCH_RATIO} inside the sweep")
    k = peak + below[0]
    fraction = (ratio[k - 1] - PINCH_RATIO) / (ratio[k - 1] - ratio[k])
    return float(source_v[k - 1] + fraction * (source_v[k] - source_v[k - 1]))


def check_log(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing file {path}")
    with open(path, errors="replace") as handle:
        text = handle.read().lower()
    for fault in LOG_FAULTS:
        if fault in text:
            raise BenchError(f"run.log says '{fault}': the operating point is not trusted")


def knee_voltage(node_v, node_i, top_i):
    """NODE level where the current has fallen 0.05 LSB below its value at 0.1 V, or None."""
    if not node_v[0] <= REFERENCE_V <= node_v[-1]:
        raise BenchError(f"sweep {node_v[0]:.3f} to {node_v[-1]:.3f} V misses {REFERENCE_V} V")
    start_i = np.interp(REFERENCE_V, node_v, node_i)
    lsb = np.interp(REFERENCE_V, node_v, top_i) / 128
    target = start_i - FALL_LSB * lsb
    after = np.nonzero((node_v > REFERENCE_V) & (node_i <= target))[0]
    if len(after) == 0:
        return None
    k = after[0]
    if node_v[k - 1] < REFERENCE_V:
        return float(node_v[k])

    # interpolate between the last point above the target and the first below it
    fraction = (node_i[k - 1] - target) / (node_i[k - 1] - node_i[k])
    return float(node_v[k - 1] + fraction * (node_v[k] - node_v[k - 1]))


def node_shift(node_v, node_i, top_i, level):
    """Code-64 current at the regulated NODE less its value at 0 V, in LSB of I_TOP/128."""
    if not node_v[0] <= 0 <= level <= node_v[-1]:
        raise BenchError(f"sweep {node_v[0]:.3f} to {node_v[-1]:.3f} V does not hold 0 V and NODE")
    lsb = np.interp(level, node_v, top_i) / 128
    return float((np.interp(level, node_v, node_i) - np.interp(0.0, node_v, node_i)) / lsb)


def split_slope(node_v, node_i, top_i, level):
    """Slope of I_NODE/I_TOP against NODE at the given level, in percent per volt."""
    window = np.abs(node_v - level) <= SLOPE_WINDOW_V
    if np.count_nonzero(window) < 5:
        raise BenchError(f"too few sweep points within {SLOPE_WINDOW_V} V of NODE = {level:.4f} V")
    split = node_i[window] / top_i[window]
    slope, _ = np.polyfit(node_v[window], split, 1)
    return 100 * float(slope)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"pinch: reading {folder}")
    failed = False

    # load the run, refusing a transient operating point
    try:
        check_log(os.path.join(folder, "run.log"))
        level, kelvin = read_level(os.path.join(folder, "pinch_op.txt"))
        source_v, unit_i = read_unit(os.path.join(folder, "pinch_unit.txt"))
        node_v, node_i, top_i = read_sweep(os.path.join(folder, "pinch_sweep.txt"))
        pinch = ekv_pinch(source_v, unit_i, kelvin)
    except BenchError as error:
        print(f"ERROR: {error}")
        return 1

    # pinch-off of one arm unit against the regulated NODE
    print(f"v_node = {level:.5f}")
    print(f"vp_v = {pinch:.5f}")
    print(f"margin_v = {pinch - level:.5f}")

    # the split's slope and the code-64 move from NODE at 0 V to its level
    try:
        print(f"split_slope = {split_slope(node_v, node_i, top_i, level):.5f}")
        print(f"node_shift_lsb = {node_shift(node_v, node_i, top_i, level):.5f}")
    except BenchError as error:
        print(f"ERROR: {error}")
        failed = True

    # the level where the code-64 current has fallen 0.05 LSB
    try:
        knee = knee_voltage(node_v, node_i, top_i)
    except BenchError as error:
        print(f"ERROR: knee not measured, {error}")
        return 1
    if knee is None:
        print(f"ERROR: the code-64 current never falls by {FALL_LSB} LSB up to {node_v[-1]:.3f} V")
        return 1
    print(f"knee_v = {knee:.5f}")
    print(f"knee_margin_v = {knee - level:.5f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
