#!/usr/bin/env python3
"""Model bench: block simulations, transistor sweep, Verilog-A sweep"""

import os
import re
import subprocess
import sys

import numpy as np

import linearity
import weights
from linearity import CODES, SweepError

OSDI = "build/model/codebias.osdi"
SOURCE = "model/codebias.va"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset num_threads=1\n"
OWN_CELL = re.compile(r"^\s*\.include\s+\$ROOT/cells/codebias_\w+\.spice\s*$", re.IGNORECASE)
MODEL_COLUMNS = ["scale", "code", "i0", "i1", "i2", "i3", "idd"]
VOUT = 0.85


def deck_text(path, root, header=None, netlist=None, params=None):
    """A bench deck made to run on its own: the corner's header and cells ahead of its body."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    head = [lines[0]]
    if header:
        head.append(f".include {header}")
    if netlist:
        head.append(f".include {netlist}")
    for name, value in (params or {}).items():
        head.append(f".{name} {value}")
    # the listed cells come with the netlist
    body = [line.replace("$ROOT", root) for line in lines[1:] if not OWN_CELL.match(line)]
    return "\n".join(head + body) + "\n"


def launch(folder, text):
    """Write a deck into its own folder and start ngspice on it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    log = open(os.path.join(folder, "run.log"), "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def start(folder, name, text):
    print(f"model: {name} started in {folder}", flush=True)
    return launch(folder, text)


def stale_model():
    """Why the compiled model can't be used, or None."""
    if not os.path.isfile(OSDI) or os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        return f"{OSDI} is missing or older than {SOURCE}: run make model"
    return None


def finish(name, run):
    process, log = run
    code = process.wait()
    log.close()
    if code != 0:
        raise SweepError(f"ngspice exited with {code} in the {name} run")
    print(f"model: {name} done", flush=True)


def read_table(path, columns, rows=None):
    data = linearity.read_table(path, columns, "model")
    if rows is not None and data.shape[0] != rows:
        raise SweepError(f"{path}: {data.shape[0]} rows, expected {rows}")
    return data


def generator_terms(folder):
    """Full scale, code 0, supply current and output conductance from the generator runs."""
    with open(os.path.join(folder, "run.log")) as handle:
        linearity.check_log(handle.read())
    # each table leads with its plot's scale
    points = read_table(os.path.join(folder, "model_points.txt"), 5, 1)[0]
    sweep = read_table(os.path.join(folder, "model_compliance.txt"), 3)
    i_code0, idd_0, i_fs, idd_fs = points[1:]
    if not i_fs > 0:
        raise SweepError("no full-scale current at code 127")
    vout, iout = sweep[:, 1], sweep[:, 2]
    slope, intercept = np.polyfit(vout, iout, 1)
    return {"i_fs": i_fs, "i_leak": max(i_code0, 0.0), "idd_0": idd_0, "idd_fs": idd_fs,
            "lambda": slope / (slope * VOUT + intercept)}


def model_card(terms, errors, g):
    fields = [f"i_fs={terms['i_fs']:.9e}", f"i_leak={terms['i_leak']:.9e}"]
    fields += [f"e{k}={errors[k]:.9e}" for k in range(len(errors))]
    fields += [f"g={g:.9e}", f"lambda={terms['lambda']:.9e}", f"v_out={VOUT}",
               f"idd_0={terms['idd_0']:.9e}", f"idd_fs={terms['idd_fs']:.9e}"]
    return ".model codebias_card codebias\n" + "".join(f"+ {field}\n" for field in fields)


def read_model_sweep(folder):
    with open(os.path.join(folder, "run.log")) as handle:
        linearity.check_log(handle.read())
    data = read_table(os.path.join(folder, "model_sweep_points.txt"), len(MODEL_COLUMNS), CODES)
    if not np.array_equal(data[:, 1], np.arange(CODES)):
        raise SweepError("model sweep: codes are not 0 to 127 in order")
    return {name: data[:, i] for i, name in enumerate(MODEL_COLUMNS)}


def agreement(transistors, model):
    """Worst |model - transistors| over every code and output, in the transistors' endpoint LSB."""
    worst = 0.0
    for k in range(4):
        lsb = linearity.endpoint(transistors[f"i{k}"])[0]
        worst = max(worst, float(np.max(np.abs(model[f"i{k}"] - transistors[f"i{k}"])) / lsb))
    return worst


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"ERROR: the model bench runs under signoff ({error} is missing or unreadable)")
        return 1
    stale = stale_model()
    if stale:
        print(f"ERROR: {stale}")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model: corner {corner}, {vdd} V, {temp} C", flush=True)

    try:
        # block simulations and the transistor sweep, side by side
        runs = {}
        for name, deck in (("weights", "benches/ladder.sp"),
                           ("generator", "benches/model_generator.sp"),
                           ("sweep", "benches/sweep.sp")):
            runs[name] = start(os.path.join(folder, name), name,
                               deck_text(deck, root, header, netlist))
        for name, run in runs.items():
            finish(name, run)

        split = weights.read(os.path.join(folder, "weights"))
        terms = generator_terms(os.path.join(folder, "generator"))
        transistors = linearity.read_run(os.path.join(folder, "sweep"), "sweep_points.txt")

        # model through its OSDI file
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        with open(os.path.join(model_folder, "model_card.sp"), "w") as handle:
            handle.write(f"* codebias model card at {corner}, written by tools/model_bench.py\n")
            handle.write(model_card(terms, split["errors"], split["g"]))
        finish("model", start(model_folder, "model", deck_text(
            "benches/model_sweep.sp", root, params={"param": f"vdd={vdd}", "temp": temp})))
        model = read_model_sweep(model_folder)
        err = agreement(transistors, model)
    except (SweepError, OSError) as error:
        print(f"ERROR: {error}")
        return 1

    # parameters and agreement
    print(f"fs_ua = {terms['i_fs'] * 1e6:.6g}")
    for k, value in enumerate(split["errors"]):
        print(f"e{k}_pct = {value * 100:.6g}")
    print(f"g_pct = {split['g'] * 100:.6g}")
    print(f"lambda_pct_per_v = {terms['lambda'] * 100:.6g}")
    print(f"err_lsb = {err:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
