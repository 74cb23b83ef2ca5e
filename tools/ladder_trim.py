#!/usr/bin/env python3
"""Switch trims of the R-2R ladder against the kit model's split error"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BITS = 7
CORNERS = {
    "tt": ("tt", 1.8, 27, 20.6e-6),
    "ss_cold": ("ss", 1.62, -40, 15.5e-6),
    "ff_hot": ("ff", 1.98, 125, 27e-6),
}
NODE_V = 0.225
LINE = re.compile(r"^bits(( [-+0-9.eE]+){%d})\s*$" % BITS, re.MULTILINE)


class TrimError(Exception):
    pass


def kit_section(process):
    """The kit's own .lib section for a process corner, with absolute include paths."""
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    path = os.path.join(root, "sky130.lib.spice")
    if not os.path.isfile(path):
        raise TrimError(f"no model library at {path}")
    text = open(path).read()
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise TrimError(f"no section {process} in {path}")
    return re.sub(r"^\.include (\S+)", lambda m: f".include {os.path.join(root, m.group(1))}",
                  match.group(1), flags=re.MULTILINE)


def unit(width, length):
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    return (f"w={width:.4f} l={length} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} "
            f"ps={perimeter:.4f}")


def deck(corner, width, length, scale):
    """Ladder alone from an ideal TOP feed; every arm's on switch drains into NODE_V, so one
    operating point gives all seven bit currents."""
    process, vdd, temp, top = CORNERS[corner]
    lines = ["ladder split", kit_section(process), f".temp {temp}", f"vwell well 0 {vdd}",
             f"itop well n6 {top}"]
    device = "sky130_fd_pr__pfet_01v8_lvt"
    for k in range(BITS - 1, -1, -1):
        lines.append(f"xarm{k} a{k} 0 n{k} well {device} {unit(width, length)}")
        lines.append(f"xon{k} d{k} 0 a{k} well {device} {unit(width * scale[k], length)}")
        lines.append(f"xoff{k} 0 well a{k} well {device} {unit(width * scale[k], length)}")
        lines.append(f"vd{k} d{k} 0 {NODE_V}")
        if k:
            lines.append(f"xser{k} n{k - 1} 0 n{k} well {device} {unit(width, length)}")
    lines.append(f"xterm t0 0 n0 well {device} {unit(width, length)}")
    lines.append(f"xtsw 0 0 t0 well {device} {unit(width, length)}")
    probes = " ".join(f"$&i(vd{k})" for k in range(BITS))
    lines += [".control", "set num_threads=1", "op", f"echo bits {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_bits(text):
    match = LINE.search(text)
    if not match or re.search(r"^\s*error|transient op", text, re.IGNORECASE | re.MULTILINE):
        raise TrimError("ngspice gave no bit currents")
    currents = np.array([float(x) for x in match.group(1).split()])
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise TrimError("bit currents are not all positive")
    return currents


def simulate(corner, width, length, scale):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "split.sp")
        with open(path, "w") as handle:
            handle.write(deck(corner, width, length, scale))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    return parse_bits(result.stdout + result.stderr)


def weight_errors(currents):
    """log of bit k over bit 0 times 2^k, k = 1 to 6"""
    return np.log(currents[1:] / (currents[0] * 2.0 ** np.arange(1, BITS)))


def linearity(currents):
    """Worst DNL, DNL at code 64 and worst INL, endpoint method, in LSB."""
    codes = np.arange(2 ** BITS)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    current = bits @ currents
    lsb = (current[-1] - current[0]) / (len(codes) - 1)
    dnl = np.diff(current) / lsb - 1
    inl = (current - current[0]) / lsb - codes
    return float(np.max(np.abs(dnl))), float(dnl[63]), float(np.max(np.abs(inl)))


def trim(measure, tolerance=2e-4, steps=8, delta=0.01):
    """Newton search on the switch scales of bits 1 to 6; bit 0 stays the reference."""
    scale = np.ones(BITS)
    for step in range(steps):
        base = weight_errors(measure(scale))
        print(f"trim: step {step}, worst weight error {np.max(np.abs(base)) * 100:.4f}%", flush=True)
        if np.max(np.abs(base)) < tolerance:
            return scale
        columns = []
        for j in range(1, BITS):
            probe = scale.copy()
            probe[j] *= 1 + delta
            columns.append((weight_errors(measure(probe)) - base) / delta)
        try:
            scale[1:] *= 1 + np.linalg.solve(np.array(columns).T, -base)
        except np.linalg.LinAlgError:
            raise TrimError("the bit currents do not follow the switch widths") from None
    raise TrimError(f"no convergence in {steps} steps")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--width", type=float, default=48.0)
    parser.add_argument("--length", type=float, default=9.6)
    args = parser.parse_args(argv)

    # trim at tt
    pool = ThreadPoolExecutor(4)
    print(f"trim: unit {args.width}/{args.length} um at tt", flush=True)
    try:
        scale = trim(lambda s: simulate("tt", args.width, args.length, s))
        widths = [round(args.width * s, 2) for s in scale]
        print("switch widths (um), bit 0 to 6: " + " ".join(f"{w:.2f}" for w in widths))

        # read the trimmed ladder at every corner
        results = pool.map(lambda c: (c, linearity(simulate(c, args.width, args.length, scale))),
                           CORNERS)
        for corner, (dnl, dnl64, inl) in results:
            print(f"{corner}: dnl_lsb = {dnl:.3f}, dnl64_lsb = {dnl64:+.3f}, inl_lsb = {inl:.3f}")
    except TrimError as error:
        print(f"ERROR: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
