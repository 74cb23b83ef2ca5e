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
OWN_CELL = re.compile(r"^\s*\.include\s+\$ROOT/cells/(codebias\w*)\.spice\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
MODEL_COLUMNS = ["scale", "code", "i0", "i1", "i2", "i3", "idd"]
VOUT = 0.85

# code step 0 to 64 of benches/model_step.sp and model_step_card.sp
STEP_EDGE = 10e-6
STEP_CODES = 64
STEP_BAND_LSB = 0.25
STEP_FINAL = 40e-6
STEP_DRIFT_LSB = 0.05


def listed_cells(netlist):
    """Names of the subcircuits that signoff's netlist defines (the configuration's listed cells)."""
    with open(netlist) as handle:
        names = {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}
    if not names:
        raise SweepError(f"{netlist} defines no subcircuit")
    return names


def deck_text(path, root, header=None, netlist=None, params=None):
    """A bench deck made to run on its own: the corner's header and cells ahead of its body.

    A deck's include of a cell that the netlist defines is dropped; the levels above the listed
    cells (codebias_core, the top cells) stay included from cells/.
    """
    with open(path) as handle:
        lines = handle.read().splitlines()
    listed = listed_cells(netlist) if netlist else set()
    head = [lines[0]]
    if header:
        head.append(f".include {header}")
    if netlist:
        head.append(f".include {netlist}")
    for name, value in (params or {}).items():
        head.append(f".{name} {value}")
    # the listed cells come with the netlist
    body = []
    for line in lines[1:]:
        match = OWN_CELL.match(line)
        if match and match.group(1).lower() in listed:
            continue
        body.append(line.replace("$ROOT", root))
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


def model_card(terms, errors, g, tau):
    fields = [f"i_fs={terms['i_fs']:.9e}", f"i_leak={terms['i_leak']:.9e}"]
    fields += [f"e{k}={errors[k]:.9e}" for k in range(len(errors))]
    fields += [f"g={g:.9e}", f"lambda={terms['lambda']:.9e}", f"v_out={VOUT}",
               f"idd_0={terms['idd_0']:.9e}", f"idd_fs={terms['idd_fs']:.9e}", f"tau={tau:.9e}"]
    return ".model codebias_card codebias\n" + "".join(f"+ {field}\n" for field in fields)


def read_step(folder):
    """Time and OUT0 current of a code step run."""
    with open(os.path.join(folder, "run.log")) as handle:
        linearity.check_log(handle.read())
    data = read_table(os.path.join(folder, "model_step_out0.txt"), 2)
    if data.shape[0] < 10 or not np.all(np.diff(data[:, 0]) > 0):
        raise SweepError(f"{folder}: the step's time points are too few or out of order")
    return data[:, 0], data[:, 1]


def settling(time, current, edge=STEP_EDGE, codes=STEP_CODES, band_lsb=STEP_BAND_LSB):
    """Time from the edge until OUT0 stays within band_lsb of its final current, in s.

    The LSB is the step's own swing over its codes, and the final current is the mean of the
    last STEP_FINAL of the run."""
    end = time[-1]
    final_window = time >= end - STEP_FINAL
    late_window = (time >= end - 2 * STEP_FINAL) & ~final_window
    before_window = time < edge
    if not (final_window.sum() > 1 and late_window.sum() > 1 and before_window.sum() > 1):
        raise SweepError("the step run is too short to read its settling")
    before = current[before_window].mean()
    final = current[final_window].mean()
    lsb = (final - before) / codes
    if not lsb > 0:
        raise SweepError(f"the step does not rise: {before:.4g} A before, {final:.4g} A after")
    if abs(current[late_window].mean() - final) > STEP_DRIFT_LSB * lsb:
        raise SweepError(f"OUT0 still moves by over {STEP_DRIFT_LSB} LSB at the end of the run")

    # last point outside the band, then the band's crossing after it
    excess = np.abs(current - final) - band_lsb * lsb
    outside = np.nonzero((time >= edge) & (excess > 0))[0]
    if len(outside) == 0:
        raise SweepError("OUT0 never leaves the band after the edge")
    k = outside[-1]
    if k == len(time) - 1:
        raise SweepError("OUT0 ends outside the band")
    crossing = time[k] + (time[k + 1] - time[k]) * excess[k] / (excess[k] - excess[k + 1])
    return crossing - edge


def time_constant(settle, codes=STEP_CODES, band_lsb=STEP_BAND_LSB):
    """First-order tau that settles a step of codes within band_lsb in the given time."""
    return settle / np.log(codes / band_lsb)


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
                           ("sweep", "benches/sweep.sp"),
                           ("step", "benches/model_step.sp")):
            runs[name] = start(os.path.join(folder, name), name,
                               deck_text(deck, root, header, netlist))
        for name, run in runs.items():
            finish(name, run)

        split = weights.read(os.path.join(folder, "weights"))
        terms = generator_terms(os.path.join(folder, "generator"))
        transistors = linearity.read_run(os.path.join(folder, "sweep"), "sweep_points.txt")
        settle_transistors = settling(*read_step(os.path.join(folder, "step")))
        tau = time_constant(settle_transistors)

        # model through its OSDI file, swept and stepped
        card = (f"* codebias model card at {corner}, written by tools/model_bench.py\n"
                + model_card(terms, split["errors"], split["g"], tau))
        params = {"param": f"vdd={vdd}", "temp": temp}
        model_runs = {}
        for name, deck in (("model", "benches/model_sweep.sp"),
                           ("model_step", "benches/model_step_card.sp")):
            model_folder = os.path.join(folder, name)
            os.makedirs(model_folder, exist_ok=True)
            with open(os.path.join(model_folder, "model_card.sp"), "w") as handle:
                handle.write(card)
            model_runs[name] = start(model_folder, name, deck_text(deck, root, params=params))
        for name, run in model_runs.items():
            finish(name, run)
        model = read_model_sweep(os.path.join(folder, "model"))
        err = agreement(transistors, model)
        settle_model = settling(*read_step(os.path.join(folder, "model_step")))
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
    print(f"tau_us = {tau * 1e6:.6g}")
    print(f"settle_transistors_us = {settle_transistors * 1e6:.6g}")
    print(f"settle_model_us = {settle_model * 1e6:.6g}")
    print(f"settle_error_us = {(settle_model - settle_transistors) * 1e6:.6g}")
    print(f"settle_error_abs_us = {abs(settle_model - settle_transistors) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
