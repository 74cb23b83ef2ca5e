#!/usr/bin/env python3
"""Split drains past the units' EKV pinch-off, in U_T, from the pinch_na bench's files."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pinch import BOLTZMANN_OVER_Q, BenchError, check_log, ekv_pinch, load_columns  # noqa: E402

# bench times: code 127 read at 1 and 3 s with the copy's ramp between, code 1 at 4 and 6 s
CODES = ((127, 1.0, 3.0), (1, 4.0, 6.0))
SETTLED_V = 1e-4


def read_levels(path):
    """VGN, SN, lowest and highest split drain and kelvin at the four read times."""
    # wrdata writes the pick index first, then the five levels
    data = load_columns(path, 6)
    if data.shape[0] != 4:
        raise BenchError(f"{path} has {data.shape[0]} rows, 4 expected")
    levels = data[:, 1:6]
    if not np.all((levels[:, 4] > 200) & (levels[:, 4] < 450)):
        raise BenchError(f"{path}: temperature out of range")
    if not np.all(levels[:, 2] <= levels[:, 3]):
        raise BenchError(f"{path}: lowest drain above the highest")

    # each code's levels before and after its ramp must agree, or the variant was still moving
    for first, last in ((0, 1), (2, 3)):
        moved = np.max(np.abs(levels[first, :4] - levels[last, :4]))
        if moved > SETTLED_V:
            raise BenchError(f"{path}: levels moved {moved * 1e3:.3f} mV during a ramp")
    return {127: levels[0], 1: levels[2]}


def read_copy(path):
    """Time, source level and current of the copy unit."""
    data = load_columns(path, 3)
    if len(data) < 100 or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: {len(data)} points, or time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def ramp_pinch(time, source_v, current, start, stop, kelvin):
    """Source level where U_T g_ms / I of the copy crosses pinch.PINCH_RATIO inside one ramp."""
    window = (time >= start - 1e-9) & (time <= stop + 1e-9)
    if np.count_nonzero(window) < 100:
        raise BenchError(f"only {np.count_nonzero(window)} points in the ramp from {start} to {stop} s")
    source_v, current = source_v[window], current[window]
    if np.any(np.diff(source_v) <= 0):
        raise BenchError(f"source level does not rise through the ramp from {start} s")

    # Count from the top of the ramp down, so the current rises as pinch.ekv_pinch expects and
    # its distance from the top is the gate-to-source side of the copy. The top's current, with
    # the copy off, is the source junction's leakage.
    top = source_v[-1]
    below_top = (top - source_v)[::-1]
    channel = (current - current[-1])[::-1]
    if below_top[0] != 0 or not channel[-1] > 0:
        raise BenchError(f"no channel current at the bottom of the ramp from {start} s")
    return float(top - ekv_pinch(below_top, channel, kelvin))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"pinch_na: reading {folder}")
    try:
        check_log(os.path.join(folder, "run.log"))
        levels = read_levels(os.path.join(folder, "pinch_na_levels.txt"))
        time, source_v, current = read_copy(os.path.join(folder, "pinch_na_copy.txt"))
        margins = {}
        for code, start, stop in CODES:
            vgn, sn, lowest, highest, kelvin = levels[code]
            thermal = BOLTZMANN_OVER_Q * kelvin
            pinch = ramp_pinch(time, source_v, current, start, stop, kelvin)
            margins[code] = (lowest - pinch) / thermal
            print(f"pinch_na: code {code}, VGN {vgn:.4f} V, SN {sn:.4f} V, drains {lowest:.4f} to {highest:.4f} V")
            print(f"vp_v_code{code} = {pinch:.5f}")
            print(f"drain_over_sn_v_code{code} = {lowest - sn:.5f}")
            print(f"margin_ut_code{code} = {margins[code]:.4f}")
    except BenchError as error:
        print(f"ERROR: {error}")
        return 1

    print(f"margin_ut = {min(margins.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
