#!/usr/bin/env python3
"""Split linearity of the ladder alone"""

import sys

import numpy as np

from linearity import endpoint, post_main, read_run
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
    return post_main(argv, "ladder_split",
                     lambda folder: analyse(read_run(folder, "ladder_points.txt", COLUMNS, "ladder")))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
