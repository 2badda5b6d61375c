#!/usr/bin/env python3
# `make datasheet-plots` runs this script on a sign-off run folder to write the generated
# doc/datasheet_*.png. It needs matplotlib, which CI does not install.
import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import column, read_table  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


# RUN FOLDERS

def figures(path):
    """Every 'name = number' line of one log."""
    if not os.path.exists(path):
        raise PlotError(f"no log {path}")
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(rf"^(\w+)\s*=\s*({NUMBER})\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def steady_runs(spec, corner):
    """Nominal steady runs at one corner, by load in A."""
    runs = {}
    for folder in glob.glob(os.path.join(spec, "steady", f"{corner}_iload_*")):
        match = re.fullmatch(rf"{corner}_iload_({NUMBER})", os.path.basename(folder))
        if match:
            runs[float(match.group(1))] = folder
    if not runs:
        raise PlotError(f"no nominal steady run at {corner} under {spec}")
    return dict(sorted(runs.items()))


def model_sweep(spec, corner):
    found = figures(os.path.join(spec, "model", corner, "command.log"))
    sweep = []
    for name, value in found.items():
        match = re.fullmatch(r"model_vout_(\d+)(?:p(\d+))?u", name)
        if match:
            load = float(match.group(1) + "." + (match.group(2) or "0"))
            key = name[len("model_vout_"):]
            sweep.append((load, value, found.get(f"model_efficiency_{key}_pct")))
    if not sweep:
        raise PlotError(f"the model run at {corner} printed no sweep")
    return sorted(sweep)


# PLOTS

def plot_load(spec, corner, vdd, out):
    loads, vouts, supplies, efficiencies = [], [], [], []
    for load, folder in steady_runs(spec, corner).items():
        found = figures(os.path.join(folder, "post.log"))
        loads.append(load * 1e6)
        vouts.append(found["vout_mean"])
        supplies.append(found["supply_current"])
        efficiencies.append(found.get("efficiency_pct"))
    sweep = model_sweep(spec, corner)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(loads, vouts, "o-", label="transistors, VOUT")
    axis.plot([s[0] for s in sweep], [s[1] for s in sweep], "--", label="model, VOUT")
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("mean VOUT (V)")
    axis.set_ylim(3.8, 4.2)
    other = axis.twinx()
    other.plot(loads, supplies, "s-", color="tab:red", label="transistors, supply")
    model_supply = [s[1] * s[0] / (vdd * s[2] / 100) for s in sweep if s[2]]
    other.plot([s[0] for s in sweep if s[2]], model_supply, ":", color="tab:red", label="model, supply")
    other.set_ylabel("supply current (uA)")
    lines = axis.get_legend_handles_labels()[0] + other.get_legend_handles_labels()[0]
    labels = axis.get_legend_handles_labels()[1] + other.get_legend_handles_labels()[1]
    axis.legend(lines, labels, fontsize=7, loc="lower left")
    save(figure, os.path.join(out, "datasheet_load.png"))

    figure, axis = plt.subplots(figsize=SIZE)
    measured = [(x, y) for x, y in zip(loads, efficiencies) if y is not None]
    axis.plot([m[0] for m in measured], [m[1] for m in measured], "o-", label="transistors")
    axis.plot([s[0] for s in sweep if s[2]], [s[2] for s in sweep if s[2]], "--", label="model")
    axis.axhline(35, color="grey", linewidth=0.8)
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("efficiency (%)")
    axis.legend(fontsize=7)
    save(figure, os.path.join(out, "datasheet_efficiency.png"))


def plot_startup(spec, corner, out):
    folder = os.path.join(spec, "startup", f"{corner}_iload_5e-06")
    table = read_table(os.path.join(folder, "startup.dat"))
    time = [t * 1e6 for t in column(table, "time")]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, column(table, "vout"), label="VOUT")
    axis.plot(time, column(table, "en"), label="EN")
    axis.plot(time, column(table, "ready"), label="READY")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=7)
    save(figure, os.path.join(out, "datasheet_startup.png"))


def plot_ripple(spec, corner, out):
    folder = steady_runs(spec, corner)[5e-6]
    table = read_table(os.path.join(folder, "steady.dat"))
    time = [t * 1e6 for t in column(table, "time")]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, column(table, "vout"))
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    save(figure, os.path.join(out, "datasheet_ripple.png"))


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet plots from a sign-off run")
    parser.add_argument("spec", help="the spec folder of a sign-off run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)
    try:
        plot_load(options.spec, options.corner, options.vdd, options.out)
        plot_startup(options.spec, options.corner, options.out)
        plot_ripple(options.spec, options.corner, options.out)
    except (PlotError, KeyError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
