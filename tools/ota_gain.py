#!/usr/bin/env python3
"""DC gain of the OTA over its input range"""

import os
import sys

import numpy as np

from linearity import SweepError, check_log, post_main, read_table

LEVELS = ("0", "0p15", "0p3")
CODES = 128


def output_levels(output, sink, top):
    """NGATE where M0 sinks the currents of codes 1 and 127, read off the sweep."""
    order = np.argsort(output)
    if np.any(np.diff(sink[order]) < -1e-15):
        raise SweepError("M0's current does not rise with NGATE")
    levels = []
    for code in (1, CODES - 1):
        wanted = top * code / CODES
        if not sink.min() <= wanted <= sink.max():
            raise SweepError(f"M0 never sinks code {code}'s {wanted * 1e9:.1f} nA in the sweep")
        levels.append(float(np.interp(wanted, sink[order], output[order])))
    return levels


def worst_gain(difference, output, low, high):
    """Smallest gain, -dOUT/dINN, while OUT lies between low and high."""
    if not (output.min() <= low and output.max() >= high):
        raise SweepError(f"OUT spans {output.min():.3f} to {output.max():.3f} V, "
                         f"short of {low:.3f} to {high:.3f} V")
    gain = -np.gradient(output, difference)
    inside = (output >= low) & (output <= high)
    return float(gain[inside].min())


def analyse(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        check_log(handle.read())
    figures = {}
    for level in LEVELS:
        data = read_table(os.path.join(folder, f"ota_inputs_{level}.txt"), 4, "OTA transfer")
        if len(data) < 100 or not np.all(np.diff(data[:, 0]) > 0):
            raise SweepError(f"inputs at {level.replace('p', '.')} V: the sweep is short or out of order")
        difference, output, sink, top = data.T
        low, high = output_levels(output, sink, float(np.median(top)))
        gain = worst_gain(difference, output, low, high)
        if not gain > 0:
            raise SweepError(f"inputs at {level.replace('p', '.')} V: no gain, or the wrong sign, inside the range")
        name = level
        figures[f"gain_{name}_db"] = 20 * np.log10(gain)
        figures[f"ngate_low_{name}_v"] = low
        figures[f"ngate_high_{name}_v"] = high
    figures["gain_db"] = min(value for key, value in figures.items() if key.startswith("gain_"))
    return figures


def main(argv):
    return post_main(argv, "ota_gain", analyse)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
