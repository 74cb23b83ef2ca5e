#!/usr/bin/env python3
"""Full-code yield of the model over drawn bit errors"""

import argparse
import glob
import os
import re
import subprocess
import sys

import numpy as np
from scipy import stats

import ladder_split
import linearity
import model_bench
import weights
from linearity import CODES, SweepError

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
OUT = "build/yield"
DNL_LIMIT = 0.5
INL_LIMIT = 1.0
CONFIDENCE = 0.95
SEED = 1
BATCH = 500
LADDER_RUN = "signoff sim signoff/ladder.toml ladder --corner {corners} -j {jobs} --out {out}"
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
KINDS = {"joint": "joint draws", "independent": "draws of each bit on its own",
         "upper": "draws at the upper covariance"}


def ladder_samples(folder):
    """Each mismatch sample's bit errors, NODE term and own linearity, by corner."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", "ladder", "*_sample_*"))):
        match = SAMPLE.match(os.path.basename(path))
        if not match:
            raise SweepError(f"unexpected run folder {path}")
        points = linearity.read_run(path, "ladder_points.txt", weights.COLUMNS, "ladder")
        split = weights.analyse(points)
        own = ladder_split.analyse(points)
        found.setdefault(match["corner"], []).append(
            np.concatenate([split["errors"], [split["g"], own["dnl_lsb"], own["inl_lsb"]]]))
    return {corner: np.array(rows) for corner, rows in found.items()}


def variance_bound(count, confidence=CONFIDENCE):
    """Factor that takes a variance from count samples to its upper confidence bound."""
    alpha = 1 - confidence
    return (count - 1) / stats.chi2.ppf(alpha / 2, count - 1)


def draw(samples, count, seed, independent=False, scale=1.0):
    """Bit errors and NODE term drawn from the samples' mean and covariance, times scale."""
    parameters = samples[:, :8]
    mean = parameters.mean(axis=0)
    covariance = scale * np.cov(parameters, rowvar=False)
    if independent:
        covariance = np.diag(np.diag(covariance))
    return np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)


def batch_deck(parameters, vdd, root):
    """One ngspice deck of many model instances, each with its own card, swept through every code."""
    lines = ["codebias yield batch: model instances swept through every code",
             f".param vdd={vdd}", "vdd VDD 0 {vdd}",
             f".include {root}/benches/code_sweep.inc",
             "vshared OUTS 0 0.85"]
    for n, row in enumerate(parameters):
        card = " ".join(f"e{k}={row[k]:.9e}" for k in range(7))
        lines.append(f".model card{n} codebias i_fs=20u {card} g={row[7]:.9e}")
        lines.append(f"n{n} VDD 0 C0 C1 C2 C3 C4 C5 C6 out{n} OUTS OUTS OUTS card{n}")
        lines.append(f"vo{n} out{n} 0 0.85")
    meters = " ".join(f"i(vo{n})" for n in range(len(parameters)))
    lines += [".control", f"pre_osdi {root}/{model_bench.OSDI}", "set num_threads=1",
              "set wr_singlescale",
              f"save {meters}", "dc vcode 0 127 1", f"wrdata batch_points.txt {meters}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_batch(folder, count):
    with open(os.path.join(folder, "run.log")) as handle:
        linearity.check_log(handle.read())
    data = model_bench.read_table(os.path.join(folder, "batch_points.txt"), count + 1, CODES)
    # sources see the sink current flowing in: turn it round
    return -data[:, 1:].T


def run_model(parameters, vdd, folder, root, jobs):
    """Model currents, one row of 128 codes a draw, run in batches of BATCH instances."""
    pending = [(start, parameters[start:start + BATCH])
               for start in range(0, len(parameters), BATCH)]
    running, currents = [], {}
    while pending or running:
        while pending and len(running) < jobs:
            start, chunk = pending.pop(0)
            batch_folder = os.path.join(folder, f"batch_{start // BATCH:03d}")
            running.append((start, len(chunk), batch_folder,
                            model_bench.launch(batch_folder, batch_deck(chunk, vdd, root))))
        start, count, batch_folder, (process, log) = running.pop(0)
        code = process.wait()
        log.close()
        if code != 0:
            raise SweepError(f"ngspice exited with {code} in {batch_folder}")
        currents[start] = read_batch(batch_folder, count)
    return np.vstack([currents[start] for start in sorted(currents)])


def linearity_of(currents):
    """Worst |DNL| and |INL| of each draw, endpoint method."""
    lsb = (currents[:, -1] - currents[:, 0]) / (CODES - 1)
    if not np.all(lsb > 0):
        raise SweepError("a draw's full scale is not above code 0")
    dnl = np.diff(currents, axis=1) / lsb[:, None] - 1
    inl = (currents - currents[:, :1]) / lsb[:, None] - np.arange(CODES)
    return np.max(np.abs(dnl), axis=1), np.max(np.abs(inl), axis=1)


def interval(passed, total, confidence=CONFIDENCE):
    """Clopper-Pearson interval of a yield."""
    alpha = 1 - confidence
    low = stats.beta.ppf(alpha / 2, passed, total - passed + 1) if passed > 0 else 0.0
    high = stats.beta.ppf(1 - alpha / 2, passed + 1, total - passed) if passed < total else 1.0
    return float(low), float(high)


def summarise(dnl, inl):
    passed = int(np.sum((dnl <= DNL_LIMIT) & (inl <= INL_LIMIT)))
    low, high = interval(passed, len(dnl))
    return {"draws": len(dnl), "passed": passed, "yield": passed / len(dnl), "low": low,
            "high": high, "dnl_fail": int(np.sum(dnl > DNL_LIMIT)),
            "inl_fail": int(np.sum(inl > INL_LIMIT)),
            "dnl_median": float(np.median(dnl)), "dnl_999": float(np.quantile(dnl, 0.999)),
            "dnl_max": float(dnl.max()), "inl_median": float(np.median(inl)),
            "inl_999": float(np.quantile(inl, 0.999)), "inl_max": float(inl.max())}


def percent(value):
    return f"{100 * value:.2f}%"


def write_report(path, results, command, ladder_command, revision):
    counts = sorted({len(result["samples"]) for result in results.values()})
    count = counts[0] if len(counts) == 1 else " or ".join(str(n) for n in counts)
    scale = next(iter(results.values()))["scale"]
    draws = next(iter(results.values()))["joint"]["draws"]
    lines = ["<!-- generated by tools/yield_run.py (make yield); do not edit by hand -->",
             "# Linearity yield",
             "",
             f"The yield below is the share of {draws:,} draws of the Verilog-A model "
             "(`model/codebias.va`, compiled by OpenVAF and run in ngspice) whose worst |DNL| over "
             f"all 128 codes is at most {DNL_LIMIT} LSB and whose worst |INL| is at most "
             f"{INL_LIMIT} LSB, by the endpoint method. Each draw takes the model's bit errors e_0 "
             "to e_6 and NODE-side term g from a Gaussian fitted to the mean and covariance of "
             f"{count} mismatch samples of the ladder at the same corner. Those samples come from "
             "the extracted ladder, fed by the reference, mirror and drive schematics. Only the "
             "ladder's mismatch is drawn. The output mirrors' mismatch scales every code of an "
             "output alike, so it leaves the endpoint DNL and INL unchanged.",
             "",
             f"The interval is the two-sided {int(CONFIDENCE * 100)}% Clopper-Pearson interval of "
             "that share. It bounds the model's yield under the fitted Gaussian, not the yield of "
             "silicon. It leaves out the error of the fit itself and every effect that the model "
             f"does not carry. With {count} samples a fitted sigma may be "
             f"{np.sqrt(scale):.2f} times low at {int(CONFIDENCE * 100)}% confidence, so the "
             "last table repeats the joint draws with the covariance scaled to that bound.",
             "",
             f"The run was `{command}` at revision {revision}. Its ladder samples came from "
             f"`{ladder_command}`, and the draws use numpy's default generator with seed {SEED} "
             "plus the corner's index.",
             "",
             "## Yield",
             "",
             "| corner | draws | passing | yield | interval | fail DNL | fail INL |",
             "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        joint = result["joint"]
        lines.append(f"| {corner} | {joint['draws']} | {joint['passed']} | "
                     f"{percent(joint['yield'])} | {percent(joint['low'])} to "
                     f"{percent(joint['high'])} | {joint['dnl_fail']} | {joint['inl_fail']} |")
    lines += ["",
              "## Worst linearity of the draws",
              "",
              "| corner | DNL median | DNL 99.9% | DNL max | INL median | INL 99.9% | INL max |",
              "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        joint = result["joint"]
        lines.append(f"| {corner} | {joint['dnl_median']:.3f} | {joint['dnl_999']:.3f} | "
                     f"{joint['dnl_max']:.3f} | {joint['inl_median']:.3f} | "
                     f"{joint['inl_999']:.3f} | {joint['inl_max']:.3f} |")
    lines += ["",
              "Values are in LSB. The same draws with each bit drawn on its own (the samples' "
              "per-bit sigmas, no correlation between bits) give:",
              "",
              "| corner | yield | interval | DNL max | INL max |",
              "|---|---|---|---|---|"]
    for corner, result in results.items():
        alone = result["independent"]
        lines.append(f"| {corner} | {percent(alone['yield'])} | {percent(alone['low'])} to "
                     f"{percent(alone['high'])} | {alone['dnl_max']:.3f} | {alone['inl_max']:.3f} |")
    lines += ["",
              "## Covariance at its upper bound",
              "",
              f"The joint draws again, with the covariance times {scale:.3f} (the "
              f"{int(CONFIDENCE * 100)}% upper bound of a variance from {count} samples, "
              f"{count} - 1 over the chi-square quantile at {(1 - CONFIDENCE) / 2:g}), so every "
              f"sigma is {np.sqrt(scale):.3f} times the fitted one.",
              "",
              "| corner | draws | passing | yield | interval | DNL 99.9% | DNL max | INL 99.9% | INL max |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        upper = result["upper"]
        lines.append(f"| {corner} | {upper['draws']} | {upper['passed']} | "
                     f"{percent(upper['yield'])} | {percent(upper['low'])} to "
                     f"{percent(upper['high'])} | {upper['dnl_999']:.3f} | {upper['dnl_max']:.3f} | "
                     f"{upper['inl_999']:.3f} | {upper['inl_max']:.3f} |")
    lines += ["",
              "## Bit errors of the ladder samples",
              "",
              "Mean and sigma over the 30 samples, in percent of each bit's weight, and the "
              "samples' own worst |DNL| and |INL| (NODE's current at VREF, in LSB).",
              "",
              "| corner | | e_0 | e_1 | e_2 | e_3 | e_4 | e_5 | e_6 | g | own DNL | own INL |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        samples = result["samples"]
        mean = samples[:, :8].mean(axis=0) * 100
        sigma = samples[:, :8].std(axis=0, ddof=1) * 100
        lines.append(f"| {corner} | mean | " + " | ".join(f"{v:.3f}" for v in mean)
                     + f" | {samples[:, 8].max():.3f} | {samples[:, 9].max():.3f} |")
        lines.append(f"| | sigma | " + " | ".join(f"{v:.3f}" for v in sigma) + " | | |")
    lines += ["",
              "## Failing draws",
              ""]
    failing = [(corner, KINDS[kind], result[kind]) for corner, result in results.items()
               for kind in KINDS if result[kind]["passed"] < result[kind]["draws"]]
    if not failing:
        lines.append("No draw failed at any corner.")
    for corner, kind, summary in failing:
        lines.append(f"At {corner}, {summary['draws'] - summary['passed']} of {summary['draws']} "
                     f"{kind} failed: {summary['dnl_fail']} on DNL (worst "
                     f"{summary['dnl_max']:.3f} LSB) and {summary['inl_fail']} on INL (worst "
                     f"{summary['inl_max']:.3f} LSB).")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def revision_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               cwd=root, check=True, capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return f"{head} with uncommitted changes" if dirty.strip() else head


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=10000, help="draws a corner")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--report", default="doc/yield.md")
    args = parser.parse_args(argv)
    if args.samples < 2000:
        print("ERROR: the yield needs at least 2000 draws a corner")
        return 1
    root = os.getcwd()
    stale = model_bench.stale_model()
    if stale:
        print(f"ERROR: {stale}")
        return 1
    command = f"python3 tools/yield_run.py --samples {args.samples} --jobs {args.jobs}"
    revision = revision_of(root)

    # ladder mismatch samples at every corner
    ladder_folder = os.path.join(OUT, "ladder")
    ladder_command = LADDER_RUN.format(corners=",".join(CORNERS), jobs=args.jobs, out=ladder_folder)
    print(f"yield: {ladder_command}", flush=True)
    if subprocess.run(ladder_command.split(), cwd=root).returncode != 0:
        print("ERROR: the ladder's mismatch runs failed")
        return 1

    try:
        samples = ladder_samples(ladder_folder)
        missing = [corner for corner in CORNERS if len(samples.get(corner, [])) < 30]
        if missing:
            raise SweepError(f"fewer than 30 ladder samples at {', '.join(missing)}")
        results = {}
        for index, (corner, vdd) in enumerate(CORNERS.items()):
            scale = variance_bound(len(samples[corner]))
            results[corner] = {"samples": samples[corner], "scale": scale}
            for kind in KINDS:
                print(f"yield: {corner}, {args.samples} draws ({kind})", flush=True)
                drawn = draw(samples[corner], args.samples, SEED + index, kind == "independent",
                             scale if kind == "upper" else 1.0)
                currents = run_model(drawn, vdd, os.path.join(OUT, f"{corner}_{kind}"), root,
                                     args.jobs)
                results[corner][kind] = summarise(*linearity_of(currents))
                result = results[corner][kind]
                print(f"yield: {corner} {kind}: {result['passed']} of {result['draws']} pass, "
                      f"{percent(result['yield'])} ({percent(result['low'])} to "
                      f"{percent(result['high'])}), worst DNL {result['dnl_max']:.3f}, "
                      f"worst INL {result['inl_max']:.3f}", flush=True)
    except (SweepError, OSError, np.linalg.LinAlgError) as error:
        print(f"ERROR: {error}")
        return 1

    write_report(args.report, results, command, ladder_command, revision)
    print(f"yield: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
