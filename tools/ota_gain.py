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


def polarity(difference, output, low, high):
    """+1 where OUT falls as INN rises (so rises with INP) between low and high, -1 where it rises."""
    inside = (output >= low) & (output <= high)
    if np.count_nonzero(inside) < 3:
        raise SweepError(f"OUT has too few points between {low:.3f} and {high:.3f} V")
    return 1 if np.median(np.gradient(output, difference)[inside]) < 0 else -1


def analyse(folder):
    """Gain and polarity at each input level. An OTA whose output follows INN has no gain figure,
    only dc_sign = -1, since its loop would be positive."""
    with open(os.path.join(folder, "run.log")) as handle:
        check_log(handle.read())
    figures = {}
    signs = []
    for level in LEVELS:
        data = read_table(os.path.join(folder, f"ota_inputs_{level}.txt"), 4, "OTA transfer")
        if len(data) < 100 or not np.all(np.diff(data[:, 0]) > 0):
            raise SweepError(f"inputs at {level.replace('p', '.')} V: the sweep is short or out of order")
        difference, output, sink, top = data.T
        low, high = output_levels(output, sink, float(np.median(top)))
        sign = polarity(difference, output, low, high)
        signs.append(sign)
        figures[f"ngate_low_{level}_v"] = low
        figures[f"ngate_high_{level}_v"] = high
        if sign < 0:
            continue
        gain = worst_gain(difference, output, low, high)
        if not gain > 0:
            raise SweepError(f"inputs at {level.replace('p', '.')} V: no gain inside the range")
        figures[f"gain_{level}_db"] = 20 * np.log10(gain)
    figures["dc_sign"] = min(signs)
    if figures["dc_sign"] > 0:
        figures["gain_db"] = min(value for key, value in figures.items() if key.startswith("gain_"))
    else:
        figures = {key: value for key, value in figures.items() if not key.startswith("gain_")}
    return figures


def main(argv):
    return post_main(argv, "ota_gain", analyse)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
