#!/usr/bin/env python3
"""Supply levels at which the outputs come up"""

import os
import sys

import numpy as np

from linearity import SweepError, check_log, post_main, read_table

HOLD = 100e-6
START_SHARE = 0.01
FULL_SHARE = 0.98


def first_reach(vsupply, current, share, full):
    """Supply level on the ramp where the current first reaches share of full."""
    above = np.nonzero(current >= share * full)[0]
    if len(above) == 0:
        raise SweepError(f"OUT0 never reaches {share:.0%} of its current at the end")
    k = above[0]
    if k == 0:
        raise SweepError(f"OUT0 is at {share:.0%} of its final current from the start")
    fraction = (share * full - current[k - 1]) / (current[k] - current[k - 1])
    return float(vsupply[k - 1] + fraction * (vsupply[k] - vsupply[k - 1]))


def analyse(time, vsupply, current):
    if len(time) < 10 or not np.all(np.diff(time) > 0):
        raise SweepError("the ramp's time points are too few or out of order")
    hold = time >= time[-1] - HOLD
    if np.ptp(vsupply[hold]) > 1e-3:
        raise SweepError("the supply is not held at the end of the run")
    full = current[hold].mean()
    if not full > 0:
        raise SweepError("no output current at the end of the ramp")
    return {"supply_start_v": first_reach(vsupply, current, START_SHARE, full),
            "supply_full_v": first_reach(vsupply, current, FULL_SHARE, full),
            "supply_end_v": float(vsupply[hold].mean())}


def read(folder):
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise SweepError(f"no ngspice log at {log}")
    with open(log) as handle:
        check_log(handle.read())
    data = read_table(os.path.join(folder, "supply_ramp_out0.txt"), 3, "supply ramp")
    return analyse(data[:, 0], data[:, 1], data[:, 2])


def main(argv):
    return post_main(argv, "supply_ramp", read)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
