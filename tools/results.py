#!/usr/bin/env python3
"""Results tables from one sign-off run"""

import argparse
import csv
import glob
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
SOURCES = {"layout": "extracted layout", "schematic": "schematic", "configured": "its command, as printed"}
STATUSES = {"pass": "met", "fail": "missed"}
MODEL_BENCH = "model"
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic\s*$")


class ResultsError(Exception):
    pass


def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True)
    if result.returncode != 0:
        raise ResultsError(f"git {' '.join(arguments)}: {result.stderr.decode().strip()}")
    return result.stdout


def committed(root, commit, path):
    return git(root, "show", f"{commit}:{path}")


def configuration(root, commit, path):
    """Corners and spec rows of a configuration as committed, its includes' first."""
    try:
        data = tomllib.loads(committed(root, commit, path).decode())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path} at {commit}: {error}")
    include = data.get("include", [])
    corners, rows = [], []
    for included in [include] if isinstance(include, str) else include:
        more_corners, more_rows = configuration(root, commit, included)
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += data.get("spec", [])
    return corners, rows


def read_report(path):
    if not os.path.isfile(path):
        raise ResultsError(f"no report at {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
        name = report["name"]
        items = report["checks"]["spec"]["items"]
        statuses = {item["name"]: item["status"] for item in items}
        inputs = report["inputs"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: not JSON ({error})")
    except (KeyError, TypeError) as error:
        raise ResultsError(f"{path}: no spec check or no {error} in the report")
    return {"name": name, "verdict": report.get("verdict", "?"), "statuses": statuses,
            "inputs": inputs, "not_run": report.get("not_run", [])}


def check_inputs(root, commit, inputs):
    """The run's committed inputs must be the commit's files."""
    for path, digest in sorted(inputs.items()):
        if path.startswith("build/"):
            continue
        if hashlib.sha256(committed(root, commit, path)).hexdigest() != digest:
            raise ResultsError(f"{path} in the report is not the file of commit {commit}")


def read_values(path, corners):
    """Each row's values by corner, with the netlist that each came from."""
    if not os.path.isfile(path):
        raise ResultsError(f"no values at {path}")
    pattern = re.compile(r"^(" + "|".join(sorted(map(re.escape, corners), key=len, reverse=True))
                         + r")(?=$|[ ,])")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ResultsError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, line in enumerate(reader, 2):
            match = pattern.match(line["where"] or "")
            if not match or line["netlist"] not in SOURCES:
                raise ResultsError(f"{path}:{number}: unparsed line")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: unparsed value {line['value']!r}")
            values.setdefault(line["row"], {}).setdefault(match.group(1), []).append(
                (value, line["netlist"], line["unit"]))
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif high is not None:
        text = f"at most {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = "reported"
    return f"{text}, stretch" if row.get("stretch") and (low is not None or high is not None) else text


def worst(row, found):
    """The value nearest to failing the row's limits, or the range where it has none."""
    numbers = [value for value, _, _ in found]
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        least, greatest = min(numbers), max(numbers)
        return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"
    if low is None:
        return f"{max(numbers):.4g}"
    if high is None:
        return f"{min(numbers):.4g}"
    return f"{min(numbers, key=lambda value: min(value - low, high - value)):.4g}"


def extracted_cells(folder, bench):
    """Cells that every run of a bench simulated from their extraction, from its cells.spice files."""
    paths = sorted(glob.glob(os.path.join(folder, "spec", bench, "*", "cells.spice")))
    if not paths:
        raise ResultsError(f"no cells.spice of bench {bench} in {folder}/spec")
    seen = []
    for path in paths:
        with open(path) as handle:
            seen.append(frozenset(match.group(1) for match in map(EXTRACTED.match, handle) if match))
    if len(set(seen)) != 1:
        raise ResultsError(f"the runs of bench {bench} simulated different extracted cells")
    return sorted(seen[0])


def source(row, found, extracted=()):
    """Where a row's figures came from: the model, the schematic (naming its extracted cells), the
    extracted layout, or a command's print."""
    if row["figure"].split(".")[0] == MODEL_BENCH:
        return "model"
    kinds = sorted({SOURCES[netlist] for _, netlist, _ in found}, reverse=True)
    if "schematic" in kinds and extracted:
        names = [name.removeprefix("codebias_") for name in extracted]
        listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
        kinds[kinds.index("schematic")] = f"schematic, {listed} extracted"
    return " and ".join(kinds)


def table_rows(report, corners, rows, values, folder=None):
    lines = []
    for row in rows:
        name = row["name"]
        # a stretch row gates nothing, so the report lists it among its notes, not its items
        if name not in report["statuses"] and not row.get("stretch"):
            raise ResultsError(f"row {name} is not in the report of {report['name']}")
        found = values.get(name)
        if not found:
            raise ResultsError(f"row {name} has no values in the run of {report['name']}")
        units = {unit for points in found.values() for _, _, unit in points}
        cells = [worst(row, found[corner]) if corner in found else "" for corner in corners]
        if name in report["statuses"]:
            status = STATUSES.get(report["statuses"][name], report["statuses"][name])
        else:
            status = "stretch, printed"
        points = [point for corner in found for point in found[corner]]
        extracted = ()
        if folder and any(netlist == "schematic" for _, netlist, _ in points) \
                and row["figure"].split(".")[0] != MODEL_BENCH:
            extracted = extracted_cells(folder, row["figure"].split(".")[0])
        lines.append(f"| {report['name']} | `{name}` | {limit_text(row)} | {', '.join(sorted(units))} | "
                     + " | ".join(cells) + f" | {source(row, points, extracted)} | {status} |")
    return lines


def results_table(runs):
    corners = []
    for run in runs:
        corners += [corner for corner in run["corners"] if corner not in corners]
    lines = ["| block | row | limit | unit | " + " | ".join(corners) + " | from | status |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for run in runs:
        lines += table_rows(run["report"], corners, run["rows"], run["values"], run.get("folder"))
    return "\n".join(lines)


def collect(root, commit, paths):
    runs = []
    for path in paths:
        report = read_report(path)
        check_inputs(root, commit, report["inputs"])
        corners, rows = configuration(root, commit, f"signoff/{report['name']}.toml")
        if not corners or not rows:
            raise ResultsError(f"signoff/{report['name']}.toml at {commit} has no corners or rows")
        values = read_values(os.path.join(os.path.dirname(path), "spec", "values.csv"), corners)
        runs.append({"report": report, "corners": corners, "rows": rows, "values": values,
                     "folder": os.path.dirname(path)})
    return runs


def document(table, runs, commit, command):
    verdicts = []
    for run in runs:
        report = run["report"]
        left = f", without {', '.join(report['not_run'])}" if report["not_run"] else ""
        verdicts.append(f"{report['name']} {report['verdict']}{left}")
    verdicts = "; ".join(verdicts)
    return "\n".join([
        f"<!-- generated by tools/results.py ({command}) from the run of commit {commit}; do not edit by hand -->",
        "# Results",
        "",
        f"Every figure below comes from one sign-off run of commit {commit}, read from its "
        "report.json and the spec/values.csv beside it. Each corner column gives the row's worst "
        "figure at that corner: the largest under a maximum, the smallest over a minimum, the "
        "nearer to either bound of a window, and the range of a reported row. Mismatch rows give "
        "the worst sample or the row's statistic over the samples. An empty cell is a corner at "
        "which the row was not run. The last columns say whether the figure came from the "
        "schematic (naming the cells that its runs simulated from their extracted layout, as their "
        "cells.spice reads), the extracted layout or the Verilog-A model, and the row's status in the "
        f"report (verdicts: {verdicts}).",
        "",
        table,
        ""])


def markers(name):
    """The begin and end markers of a table: <!-- results begin --> or <!-- results NAME begin -->."""
    if name == "results":
        return BEGIN, END
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise ResultsError(f"marker {name!r} is not a lower-case word")
    return f"<!-- results {name} begin -->", f"<!-- results {name} end -->"


def splice(text, table, path, marker="results"):
    """A document's text with the table between its markers."""
    begin, end = markers(marker)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ResultsError(f"{path}: needs one {begin} ahead of one {end}")
    head, rest = text.split(begin)
    tail = rest.split(end)[1]
    return f"{head}{begin}\n{table}\n{end}{tail}"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", help="report.json of each configuration of the run")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    parser.add_argument("--out", default="doc/results.md")
    parser.add_argument("--splice", nargs="*", default=["README.md", "doc/datasheet.md"],
                        help="documents that take the table between their markers")
    parser.add_argument("--marker", default="results",
                        help="the markers' name: results, or a word for a second table in the same documents")
    args = parser.parse_args(argv)
    root = os.getcwd()
    if not COMMIT.match(args.commit):
        print(f"ERROR: {args.commit!r} is not a commit hash")
        return 1
    command = "make results REPORT=\"" + " ".join(args.reports) + f"\" COMMIT={args.commit}"
    if args.marker != "results":
        command = f"python3 tools/results.py {' '.join(args.reports)} --commit {args.commit} " \
                  f"--out {args.out} --marker {args.marker}"

    try:
        print(f"results: reading {', '.join(args.reports)} of commit {args.commit}", flush=True)
        runs = collect(root, args.commit, args.reports)
        table = results_table(runs)

        # check every document's markers before anything is written
        spliced = {}
        for path in args.splice:
            with open(path) as handle:
                spliced[path] = splice(handle.read(), table, path, args.marker)

        with open(args.out, "w") as handle:
            handle.write(document(table, runs, args.commit, command))
        print(f"results: wrote {args.out}", flush=True)
        for path, text in spliced.items():
            with open(path, "w") as handle:
                handle.write(text)
            print(f"results: table placed in {path}", flush=True)
    except (ResultsError, OSError) as error:
        print(f"ERROR: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
