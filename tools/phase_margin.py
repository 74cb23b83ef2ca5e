#!/usr/bin/env python3
# Phase margins of the codebias output-node and cascode-bias loops

import os
import sys

import numpy as np

CODES = (1, 2, 8, 64, 127)


class LoopDataError(Exception):
    pass


# Each file holds a wrdata header, then frequency, Re(T) and Im(T) a row, with T = -v(NODE)/v(INP)
# in loop_codeN.txt and T = -v(RDRAIN)/v(SENSE) in casc_codeN.txt.
def read_loop(path):
    if not os.path.isfile(path):
        raise LoopDataError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0][0] != "frequency":
        raise LoopDataError(f"{path}: no wrdata header")

    # parse the rows, three numbers each
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise LoopDataError(f"{path}: line {number} has {len(fields)} fields, not 3")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise LoopDataError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)

    # check the sweep itself
    if len(data) < 10:
        raise LoopDataError(f"{path}: only {len(data)} points")
    if not np.all(np.isfinite(data)):
        raise LoopDataError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopDataError(f"{path}: frequency not positive and rising")
    loop = data[:, 1] + 1j * data[:, 2]
    if np.any(loop == 0):
        raise LoopDataError(f"{path}: zero loop gain")
    return frequency, loop


# Take the worst margin when |T| crosses 1 more than once.
def loop_figures(frequency, loop):
    magnitude_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # start the phase in (-270, 90], so a negative DC loop gain starts near -180
    start = phase[0]
    shift = 360 * np.ceil((start - 90) / 360)
    phase = phase - shift

    # interpolate each unity crossing in log frequency
    crossings = np.nonzero(np.signbit(magnitude_db[:-1]) != np.signbit(magnitude_db[1:]))[0]
    if len(crossings) == 0:
        raise LoopDataError("|T| never crosses 1")
    margins = []
    crossing_hz = []
    for k in crossings:
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        margins.append(180 + phase[k] + fraction * (phase[k + 1] - phase[k]))
        crossing_hz.append(10**log_f)
    worst = int(np.argmin(margins))

    return {
        "pm_deg": float(margins[worst]),
        "crossing_hz": float(crossing_hz[worst]),
        "dc_loop_gain_db": float(magnitude_db[0]),
        "dc_return_sign": 1 if loop[0].real > 0 else -1,
    }


def read_codes(folder, prefix, label):
    results = {}
    for code in CODES:
        path = os.path.join(folder, f"{prefix}_code{code}.txt")
        results[code] = loop_figures(*read_loop(path))
        print(f"phase_margin: {label}code {code}, unity crossing at {results[code]['crossing_hz']:.4g} Hz")
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    status = 0

    # read every code of a loop before printing, so a bad file prints no figure of that loop
    try:
        results = read_codes(folder, "loop", "")
    except LoopDataError as error:
        print(f"ERROR phase_margin: {error}")
        results = None
        status = 1
    try:
        cascode = read_codes(folder, "casc", "cascode-bias loop, ")
    except LoopDataError as error:
        print(f"ERROR phase_margin: {error}")
        cascode = None
        status = 1

    # print the output-node loop's figures
    if results is not None:
        for code in CODES:
            print(f"pm_deg = {results[code]['pm_deg']:.3f}")
            print(f"dc_loop_gain_db = {results[code]['dc_loop_gain_db']:.3f}")
        for code in CODES:
            print(f"pm_code{code}_deg = {results[code]['pm_deg']:.3f}")
        worst_code = min(CODES, key=lambda code: results[code]["pm_deg"])
        print(f"pm_worst_deg = {results[worst_code]['pm_deg']:.3f}")
        print(f"pm_worst_code = {worst_code}")
        print(f"dc_return_sign = {min(results[code]['dc_return_sign'] for code in CODES)}")

    # print the cascode-bias loop's figures
    if cascode is not None:
        for code in CODES:
            print(f"casc_pm_deg = {cascode[code]['pm_deg']:.3f}")
            print(f"casc_dc_loop_gain_db = {cascode[code]['dc_loop_gain_db']:.3f}")
        for code in CODES:
            print(f"casc_pm_code{code}_deg = {cascode[code]['pm_deg']:.3f}")
        print(f"casc_dc_return_sign = {min(cascode[code]['dc_return_sign'] for code in CODES)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
