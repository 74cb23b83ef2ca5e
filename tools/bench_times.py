#!/usr/bin/env python3
"""Wall time of each bench run in a signoff run folder"""

import argparse
import os
import re
import statistics
import sys

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")
# a run folder is CORNER, CORNER_sample_N or CORNER_NAME_VALUE (an `at` or a swept parameter)
SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_\d+$")


class TimesError(Exception):
    pass


def run_time(folder):
    """Seconds from a run's deck (or command) to its log, as the files' times give them."""
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        start_path, end_path = os.path.join(folder, start), os.path.join(folder, end)
        if os.path.isfile(start_path):
            if not os.path.isfile(end_path):
                raise TimesError(f"{folder}: {start} without {end}")
            seconds = os.path.getmtime(end_path) - os.path.getmtime(start_path)
            if seconds < 0:
                raise TimesError(f"{folder}: {end} is older than {start}")
            return seconds
    return None


def corner_of(name, corners):
    """(corner, sampled) of a run folder's name, or None for a corner not in the table."""
    match = SAMPLE.match(name)
    base, sampled = (match.group("corner"), True) if match else (name, False)
    for corner in corners:
        if base == corner or base.startswith(corner + "_"):
            return corner, sampled
    return None


def collect(spec, corners=CORNERS):
    """{bench: {(corner, sampled): [seconds, ...]}} of a run's spec folder."""
    if not os.path.isdir(spec):
        raise TimesError(f"no spec folder at {spec}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for name in sorted(os.listdir(path)):
            found = corner_of(name, corners)
            seconds = run_time(os.path.join(path, name))
            if seconds is None:
                continue
            if found is None:
                raise TimesError(f"{path}/{name}: a run at a corner outside {', '.join(corners)}")
            times.setdefault(bench, {}).setdefault(found, []).append(seconds)
    if not times:
        raise TimesError(f"{spec}: no bench runs")
    return times


def cell(values, sampled):
    if not values:
        return ""
    if sampled:
        return f"{statistics.mean(values):.0f} (mean)"
    low, high = round(min(values)), round(max(values))
    return f"{low}" if low == high else f"{low} to {high}"


def table(times, corners=CORNERS):
    lines = ["| bench | " + " | ".join(f"{corner} (s)" for corner in corners) + " | runs |",
             "|---|" + "---|" * len(corners) + "---|"]
    for bench, found in times.items():
        for sampled in (False, True):
            cells = [cell(found.get((corner, sampled), []), sampled) for corner in corners]
            count = sum(len(found.get((corner, sampled), [])) for corner in corners)
            if count:
                name = f"{bench}, one mismatch sample" if sampled else bench
                lines.append(f"| {name} | " + " | ".join(cells) + f" | {count} |")
    total = sum(sum(values) for found in times.values() for values in found.values())
    return "\n".join(lines), total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder (build/signoff/NAME)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="the table's corners, with commas between them")
    args = parser.parse_args(argv)
    corners = tuple(corner for corner in args.corners.split(",") if corner)
    print(f"bench_times: reading {args.run}", file=sys.stderr, flush=True)
    try:
        text, total = table(collect(os.path.join(args.run, "spec"), corners), corners)
    except (TimesError, OSError) as error:
        print(f"ERROR: {error}")
        return 1
    print(text)
    print(f"\nrun time of all bench runs: {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
