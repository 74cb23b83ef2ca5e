#!/usr/bin/env python3
# Phase margin of the codebias_na VGN loop

import os
import sys

from phase_margin import CODES, LoopDataError, loop_figures, read_loop


# Each vgn_codeN.txt holds T = -v(SN)/v(SENSE), in the wrdata layout that phase_margin reads.
# tools/mainloop_na.py reads the main loop's mainloop_codeN.txt the same way.
def read_codes(folder, prefix="vgn", name="vgn_margin"):
    results = {}
    for code in CODES:
        path = os.path.join(folder, f"{prefix}_code{code}.txt")
        results[code] = loop_figures(*read_loop(path))
        print(f"{name}: code {code}, unity crossing at {results[code]['crossing_hz']:.4g} Hz, "
              f"DC return sign {results[code]['dc_return_sign']:+d}")
    return results


def main(argv, prefix="vgn", name="vgn_margin"):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")

    # read every code before printing, so a bad file prints no figure
    try:
        results = read_codes(folder, prefix, name)
    except LoopDataError as error:
        print(f"ERROR {name}: {error}")
        return 1

    # print each code's margin, then the worst under the row's own name
    for code in CODES:
        print(f"pm_code{code}_deg = {results[code]['pm_deg']:.3f}")
        print(f"dc_loop_gain_code{code}_db = {results[code]['dc_loop_gain_db']:.3f}")
        print(f"crossing_code{code}_khz = {results[code]['crossing_hz'] / 1e3:.4g}")
    worst_code = min(CODES, key=lambda code: results[code]["pm_deg"])
    print(f"pm_worst_code = {worst_code}")
    print(f"pm_deg = {results[worst_code]['pm_deg']:.3f}")
    print(f"dc_return_sign = {min(results[code]['dc_return_sign'] for code in CODES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
