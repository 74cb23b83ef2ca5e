#!/usr/bin/env python3
"""Datasheet curves of codebias"""

import argparse
import io
import os
import subprocess
import sys
import tomllib

import numpy as np

import layout_png
import linearity

CONFIG = "signoff/codebias.toml"
LIMITS = "signoff/codebias.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("sweep", "fullscale", "compliance", "startup")
OUT = "build/signoff/plots"
RUNS = os.path.join(OUT, "spec")
SIMULATE = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CORNERS),
            "--samples", "0", "-j", "3", "--out", OUT]
COMMAND = " ".join(SIMULATE)

# grids that the benches write
TEMPERATURES = np.arange(-40, 126, 5.0)
VOLTAGES = np.round(np.arange(0.5, 1.2001, 0.05), 3)
TIMES = np.arange(601) * 1e-7

# read-off points
NOMINAL_VOLTAGE = 0.85
SETTLED_FROM, SETTLED_TO = 50e-6, 60e-6
LATE_FROM = 40e-6

PICTURES = {
    "dnl_inl": "doc/plot_dnl_inl.png",
    "fullscale": "doc/plot_fullscale_temp.png",
    "compliance": "doc/plot_compliance.png",
    "startup": "doc/plot_startup.png",
}
TABLE = "doc/plots.md"
LAYOUT = "doc/ladder_layout.png"
SOURCE = "schematic blocks with the ladder and the sink extracted, no mismatch"


class PlotError(Exception):
    pass


def read_columns(path, what):
    """Two columns of numbers, as wrdata writes one vector against its scale."""
    try:
        data = linearity.read_table(path, 2, what)
    except linearity.SweepError as error:
        raise PlotError(str(error))
    return data[:, 0], data[:, 1]


def check_scale(path, scale, expected, unit):
    if len(scale) != len(expected) or not np.allclose(scale, expected, rtol=1e-6, atol=1e-12):
        raise PlotError(f"{path}: scale is not {expected[0]:g} to {expected[-1]:g} {unit} "
                        f"in {len(expected)} points")


def check_run(folder):
    log = os.path.join(folder, "run.log")
    if not os.path.isfile(log):
        raise PlotError(f"no ngspice log at {log}")
    with open(log) as handle:
        try:
            linearity.check_log(handle.read())
        except linearity.SweepError as error:
            raise PlotError(f"{log}: {error}")


def read_sweep(folder):
    try:
        return linearity.read_run(folder, "sweep_points.txt")
    except linearity.SweepError as error:
        raise PlotError(str(error))


def read_fullscale(folder):
    """Full scale (OUT0, code 127) against temperature."""
    check_run(folder)
    path = os.path.join(folder, "fullscale_temp.txt")
    temperature, current = read_columns(path, "full-scale")
    check_scale(path, temperature, TEMPERATURES, "C")
    if not np.all(current > 0):
        raise PlotError(f"{path}: full scale is not positive everywhere")
    return temperature, current


def read_compliance(folder):
    """OUT0 current at code 127 against OUT0 voltage."""
    check_run(folder)
    path = os.path.join(folder, "compliance_out0.txt")
    voltage, current = read_columns(path, "compliance")
    check_scale(path, voltage, VOLTAGES, "V")
    if not np.all(current > 0):
        raise PlotError(f"{path}: output current is not positive everywhere")
    return voltage, current


def read_startup(folder):
    """OUT0 current at code 64 against time from the start of the supply ramp."""
    check_run(folder)
    path = os.path.join(folder, "startup_out0.txt")
    time, current = read_columns(path, "start-up")
    check_scale(path, time, TIMES, "s")
    return time, current


def linearity_figures(points):
    """Worst |DNL| and |INL| over the four outputs, and OUT0's curves."""
    dnl_worst, inl_worst = 0.0, 0.0
    curves = None
    for k in range(4):
        _, dnl, inl = linearity.endpoint(points[f"i{k}"])
        dnl_worst = max(dnl_worst, float(np.max(np.abs(dnl))))
        inl_worst = max(inl_worst, float(np.max(np.abs(inl))))
        if curves is None:
            curves = (dnl, inl)
    return {"dnl_lsb": dnl_worst, "inl_lsb": inl_worst}, curves


def fullscale_figures(temperature, current):
    at = {t: float(np.interp(t, temperature, current)) for t in (-40, 27, 125)}
    return {
        "fs_cold_ua": at[-40] * 1e6,
        "fs_room_ua": at[27] * 1e6,
        "fs_hot_ua": at[125] * 1e6,
        "drift_pct": 100 * float(current.max() - current.min()) / at[27],
    }


def compliance_shift(voltage, current):
    """Spread of the current over the sweep, in percent of the current at 0.85 V."""
    nominal = float(np.interp(NOMINAL_VOLTAGE, voltage, current))
    return 100 * float(current.max() - current.min()) / nominal


def startup_time(time, current):
    """Last rise through 90% of the settled current, in us.

    The switches' charge can carry OUT0 through 90% for a moment while the supply still ramps, so
    the time is where the output reaches that level for good.
    """
    settled = float(np.mean(current[(time >= SETTLED_FROM) & (time <= SETTLED_TO)]))
    late = float(np.mean(current[(time >= LATE_FROM) & (time < SETTLED_FROM)]))
    if not settled > 0 or abs(settled - late) > 0.01 * settled:
        raise PlotError("the output did not settle by 60 us")
    threshold = 0.9 * settled
    above = current >= threshold
    rises = np.nonzero(above[1:] & ~above[:-1])[0]
    if not len(rises):
        raise PlotError("the output never rises through 90% of its settled current")
    k = rises[-1]
    crossing = time[k] + (threshold - current[k]) / (current[k + 1] - current[k]) * (
        time[k + 1] - time[k])
    return crossing * 1e6


def read_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise PlotError(f"{path}: no corner {', '.join(missing)}")
    return corners


def collect(runs):
    """Every curve and figure, for each corner."""
    data = {}
    for corner in CORNERS:
        print(f"plots: reading the {corner} runs", file=sys.stderr)
        points = read_sweep(os.path.join(runs, "sweep", corner))
        figures, (dnl, inl) = linearity_figures(points)
        temperature, full = read_fullscale(os.path.join(runs, "fullscale", corner))
        figures.update(fullscale_figures(temperature, full))
        voltage, out = read_compliance(os.path.join(runs, "compliance", corner))
        figures["shift_pct"] = compliance_shift(voltage, out)
        time, rise = read_startup(os.path.join(runs, "startup", corner))
        figures["t90_us"] = startup_time(time, rise)
        data[corner] = {
            "figures": figures,
            "dnl": dnl, "inl": inl,
            "temperature": temperature, "full": full,
            "voltage": voltage, "out": out,
            "time": time, "rise": rise,
        }
    return data


def label(corner, settings, with_temp=True):
    text = f"{corner} ({settings['process']}, {settings['vdd']:g} V"
    return text + (f", {settings['temp']:g} C)" if with_temp else ")")


def draw(data, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3,
                         "legend.fontsize": 8})

    def finish(figure, title, path):
        figure.suptitle(f"{title}\nfrom the {SOURCE}", fontsize=10)
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, dpi=100, format="png")
        plt.close(figure)

        # store a palette image, which is a third of the size of the full-colour one
        buffer.seek(0)
        Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
        layout_png.add_text_chunk(path, "Comment",
                                 f"generated by tools/plots.py from the runs of {COMMAND}")
        print(f"plots: wrote {path}")

    # draw DNL and INL against code
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for corner in CORNERS:
        top.plot(np.arange(1, 128), data[corner]["dnl"], lw=1, label=label(corner, corners[corner]))
        bottom.plot(np.arange(128), data[corner]["inl"], lw=1, label=label(corner, corners[corner]))
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 127)
    top.legend(loc="upper right")
    finish(figure, "DNL and INL of OUT0 against code, endpoint", PICTURES["dnl_inl"])

    # draw full scale against temperature
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        axes.plot(data[corner]["temperature"], data[corner]["full"] * 1e6, marker=".", lw=1,
                  label=label(corner, corners[corner], with_temp=False))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("OUT0 current at code 127 (uA)")
    axes.set_xlim(-40, 125)
    axes.legend(loc="upper left")
    finish(figure, "Full scale (OUT0, code 127) against temperature", PICTURES["fullscale"])

    # draw output current against output voltage
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for corner in CORNERS:
        voltage, out = data[corner]["voltage"], data[corner]["out"]
        nominal = np.interp(NOMINAL_VOLTAGE, voltage, out)
        top.plot(voltage, out * 1e6, marker=".", lw=1, label=label(corner, corners[corner]))
        bottom.plot(voltage, 100 * (out / nominal - 1), marker=".", lw=1,
                    label=label(corner, corners[corner]))
    top.set_ylabel("OUT0 current (uA)")
    top.set_ylim(bottom=0)
    bottom.set_ylabel("change from 0.85 V (%)")
    bottom.set_xlabel("OUT0 voltage (V)")
    bottom.set_xlim(0.5, 1.2)
    bottom.legend(loc="upper left")
    finish(figure, "OUT0 current at code 127 against OUT0 voltage", PICTURES["compliance"])

    # draw the start-up after the supply ramp
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        line, = axes.plot(data[corner]["time"] * 1e6, data[corner]["rise"] * 1e6, lw=1,
                          label=label(corner, corners[corner]))
        t90 = data[corner]["figures"]["t90_us"]
        axes.plot([t90], [np.interp(t90 * 1e-6, data[corner]["time"], data[corner]["rise"]) * 1e6],
                  "o", color=line.get_color(), ms=4)
    axes.axvspan(0, 10, color="0.85", lw=0, label="supply ramp, 0 to 10 us")
    axes.set_xlabel("time from the start of the supply ramp (us)")
    axes.set_ylabel("OUT0 current at code 64 (uA)")
    axes.set_xlim(0, 60)
    axes.legend(loc="lower right")
    finish(figure, "OUT0 current at code 64 after the supply ramp, 90% points marked",
           PICTURES["startup"])


def table(data, corners):
    lines = [
        "| corner | DNL (LSB) | INL (LSB) | full scale at -40 C (uA) | at 27 C (uA) | at 125 C (uA) "
        "| drift (%) | shift from 0.5 to 1.2 V (%) | start-up to 90% (us) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f = data[corner]["figures"]
        lines.append(
            f"| {label(corner, corners[corner])} | {f['dnl_lsb']:.3f} | {f['inl_lsb']:.3f} "
            f"| {f['fs_cold_ua']:.2f} | {f['fs_room_ua']:.2f} | {f['fs_hot_ua']:.2f} "
            f"| {f['drift_pct']:.1f} | {f['shift_pct']:.3f} | {f['t90_us']:.1f} |")
    return "\n".join(lines)


def write_document(text, path=TABLE):
    pictures = "\n".join(f"| `{path}` | {about} |" for path, about in (
        (PICTURES["dnl_inl"], "DNL and INL of OUT0 against code"),
        (PICTURES["fullscale"], "full scale against temperature at each corner's supply"),
        (PICTURES["compliance"], "OUT0 current at code 127 against OUT0 voltage"),
        (PICTURES["startup"], "OUT0 current at code 64 after the 10 us supply ramp"),
        (LAYOUT, "the ladder's layout, drawn by `make picture`"),
    ))
    with open(path, "w") as handle:
        handle.write(f"""<!-- generated by tools/plots.py; do not edit -->
# Datasheet curves

The curves and the figures below come from the schematic blocks with the ladder and the sink extracted, with
no mismatch. `make plots` made them: `python3 tools/plots.py` ran

    {COMMAND}

and read the runs' data files.

{text}

DNL and INL are the largest magnitudes of the endpoint figures over the four outputs. Full scale
is OUT0 at code 127 with the outputs at 0.85 V, swept over temperature at the corner's process and
supply, and its drift is the spread from -40 to 125 C over the value at 27 C. The shift is the
spread of OUT0 at code 127 as OUT0 sweeps 0.5 to 1.2 V, over its value at 0.85 V. Start-up is the
time from the start of the 10 us supply ramp until OUT0 at code 64 last rises through 90% of its
current settled over 50 to 60 us.

| file | curve |
|---|---|
{pictures}
""")
    print(f"plots: wrote {path}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="read the runs in this folder and simulate nothing, "
                        f"e.g. {RUNS} from an earlier make plots")
    args = parser.parse_args(argv)
    command = f"python3 tools/plots.py --runs {args.runs}" if args.runs else "python3 tools/plots.py"
    print(f"plots: {command}, from the runs of {COMMAND}", flush=True)
    try:
        corners = read_corners()

        # run the benches
        if not args.runs:
            # Read the data files whatever signoff says: rows set at fewer corners read as missed
            # at the others, so its exit status alone says nothing about the curves.
            result = subprocess.run(SIMULATE)
            if result.returncode not in (0, 1):
                raise PlotError(f"signoff sim exited {result.returncode}")
            if result.returncode:
                print(f"plots: signoff sim exited {result.returncode}; reading its runs all the same",
                      file=sys.stderr)

        # read the runs, then draw and tabulate
        data = collect(args.runs or RUNS)
        text = table(data, corners)
        print(text)
        draw(data, corners)
        write_document(text)
    except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"ERROR: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
