#!/usr/bin/env python3
"""Split linearity of the ladder alone"""

import os
import sys

import numpy as np

from linearity import SweepError, endpoint, read_run
from weights import COLUMNS


def analyse(points):
    """NODE's current at VREF is the share that the code steers there: endpoint DNL and INL."""
    lsb, dnl, inl = endpoint(points["inode_vref"])
    return {"dnl_lsb": float(np.max(np.abs(dnl))),
            "inl_lsb": float(np.max(np.abs(inl))),
            "step_63_64_lsb": float(dnl[63] + 1),
            "fs_ua": float(points["inode_vref"][-1] * 1e6),
            "v_top": float(points["vtop"].max())}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    print(f"ladder_split: reading {folder}", file=sys.stderr)
    try:
        figures = analyse(read_run(folder, "ladder_points.txt", COLUMNS, "ladder"))
    except SweepError as error:
        print(f"ERROR: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
