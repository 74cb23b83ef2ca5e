#!/usr/bin/env python3
"""Routing violations and worst slack of the stock flow's run"""

import argparse
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "codebias_drive"

DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
RULER = re.compile(r"^={20,}\s*$", re.M)
CHECKS_TITLE = re.compile(r"^\S+ report_checks -path_delay (min|max)$")
SLACK = re.compile(r"^\s*(-?\d+\.(\d+))\s+slack \((MET|VIOLATED)\)\s*$", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)


class ReportError(Exception):
    pass


def route_violations(log_text):
    """Violations left by the last detailed-routing pass and the last antenna check."""
    drc = DRC_COUNT.findall(log_text)
    if not drc:
        raise ReportError("no detailed-routing violation count (DRT-0199) in the route log")
    antenna = ANTENNA_COUNT.findall(log_text)
    if not antenna:
        raise ReportError("no antenna check (ANT-0002) in the route log")
    return int(drc[-1]), int(antenna[-1])


def check_sections(report_text):
    """Bodies of the report's report_checks sections, keyed by min (hold) and max (setup)."""
    sections = {"min": [], "max": []}
    for chunk in RULER.split(report_text)[1:]:
        lines = chunk.strip("\n").splitlines()
        if not lines:
            continue
        match = CHECKS_TITLE.match(lines[0].strip())
        if match:
            sections[match.group(1)].append("\n".join(lines[1:]))
    return sections


def worst_path(bodies, check):
    """Least slack, and its corner, over every path of one check's sections."""
    paths = []
    for body in bodies:
        for path in re.split(r"^Startpoint: ", body, flags=re.M)[1:]:
            slack = SLACK.findall(path)
            corner = CORNER.findall(path)
            if len(slack) != 1 or len(corner) != 1:
                raise ReportError(f"{check} path without one slack and one corner")
            text, decimals, status = slack[0]
            value = float(text)
            # A miss under half the last printed digit prints as -0.00, so count it as that much.
            if status == "VIOLATED" and value >= 0:
                value = -0.5 * 10 ** -len(decimals)
            paths.append((value, corner[0]))
    if not paths:
        raise ReportError(f"no {check} path in the final report")
    return min(paths)


def worst_slacks(report_text):
    sections = check_sections(report_text)
    return worst_path(sections["max"], "setup"), worst_path(sections["min"], "hold")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", help="the flow's WORK_HOME")
    parser.add_argument("--route-log", help="detailed routing log (5_2_route.log)")
    parser.add_argument("--final-report", help="final timing report (6_finish.rpt)")
    args = parser.parse_args(argv)

    # find the flow's log and report
    tail = Path(PLATFORM) / DESIGN / "base"
    route_log = args.route_log
    final_report = args.final_report
    if args.work:
        route_log = route_log or Path(args.work) / "logs" / tail / "5_2_route.log"
        final_report = final_report or Path(args.work) / "reports" / tail / "6_finish.rpt"
    if not route_log or not final_report:
        parser.error("give the flow's folder, or both --route-log and --final-report")

    try:
        print(f"flow_report: reading {route_log}")
        drc, antenna = route_violations(read(route_log))
        print(f"flow_report: reading {final_report}")
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(read(final_report))
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"flow_report: {drc} routing violations, {antenna} antenna nets")
    print(f"flow_report: worst setup slack {setup:.3f} ns ({setup_corner}), "
          f"worst hold slack {hold:.3f} ns ({hold_corner})")
    print(f"violations = {drc + antenna}")
    print(f"slack_ns = {min(setup, hold):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
