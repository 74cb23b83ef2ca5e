#!/usr/bin/env python3
"""Bit weights of the ladder"""

import sys

import numpy as np

from linearity import CODES, SweepError, post_main, read_run

COLUMNS = ["scale", "code", "inode_zero", "idump_zero", "inode_vref", "idump_vref", "vtop", "vref"]
BITS = 7
UNITS = 128
COPY_BITS = (4, 5, 6)


def bits_of(codes):
    return (np.asarray(codes)[:, None] >> np.arange(BITS)) & 1


def shares(inode, idump):
    """NODE's share of the ladder's current, code by code."""
    total = inode + idump
    if not np.all(total > 0):
        raise SweepError("no current into the ladder at some code")
    return inode / total


def bend(share_equal, g):
    """Share once arms that end at NODE conduct (1 - g) times as much as at DUMP."""
    return (1 - g) * share_equal / (1 - g * share_equal)


def fit_node_term(share_equal, share_vref):
    """Least-squares g of share_vref = bend(share_equal, g), over the codes that reach NODE."""
    x, s = share_equal[1:], share_vref[1:]
    # (x - s) = g x (1 - s) exactly, so the fit is linear in g
    a = x * (1 - s)
    return float(np.dot(a, x - s) / np.dot(a, a))


def analyse(points):
    share_zero = shares(points["inode_zero"], points["idump_zero"])
    share_vref = shares(points["inode_vref"], points["idump_vref"])
    leak = share_zero[0]
    weights = np.array([share_zero[1 << k] - leak for k in range(BITS)]) * UNITS
    errors = weights / 2.0 ** np.arange(BITS) - 1
    predicted = leak + bits_of(np.arange(CODES)) @ weights / UNITS
    g = fit_node_term(share_zero, share_vref)
    fitted = bend(share_zero, g)
    figures = {f"e{k}_pct": float(errors[k] * 100) for k in range(BITS)}
    figures["et_pct"] = float(((1 - share_zero[-1]) * UNITS - 1) * 100)
    figures["copy_split_pct"] = float(np.max(np.abs(errors[list(COPY_BITS)])) * 100)
    figures["g_pct"] = g * 100
    figures["additivity_lsb"] = float(np.max(np.abs(share_zero - predicted)) * UNITS)
    figures["node_fit_lsb"] = float(np.max(np.abs(share_vref - fitted)[1:]) * UNITS)
    figures["leak_lsb"] = float(leak * UNITS)
    return {"errors": errors, "g": g, "figures": figures}


def read(folder):
    return analyse(read_run(folder, "ladder_points.txt", COLUMNS, "ladder"))


def main(argv):
    return post_main(argv, "weights", lambda folder: read(folder)["figures"])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
