#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import (CLOCK_LEVEL_SHARE, MeasureError, column, extremes_between,  # noqa: E402
                     mean_between, read_table, starts_between, steady, steady_gap, steady_settle)

SIGNOFF = os.path.join("build", "signoff", "agrafe_pump")
OUT = os.path.join("build", "rerun")
WORKERS = 8  # one ngspice thread each
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN = re.compile(r"^(?P<corner>\w+?)_iload_(?P<load>[^_]+)(?:_sample_(?P<sample>\d+))?$")

# LONG RUNS
# Each corner at no load and 5 uA, nominal and the mismatch samples with the highest and the
# lowest mean output in the sign-off. A run holds its first window and one that starts at
# least LATER after it, and both must agree within AGREEMENT.
LONG_CORNERS = ["tt", "ss_cold", "ff_hot"]
LONG_LOADS = [0.0, 5e-6]
LATER = 50e-6
LONG_STOP = {0.0: 90e-6, 5e-6: 66e-6}  # the no-load window starts up to 9 us in, a period is at most 12.5 us
AGREEMENT = {"vout_mean": 3e-3, "ripple_pp": 3.0}  # V, mV

# TOLERANCE RUNS
# The steady runs whose comparator decisions crossed furthest, again at reltol 1e-4.
TOLERANCE_RUNS = 4
TIGHT = ".option reltol=1e-4"
FIGURES = ["vout_mean", "ripple_pp", "supply_current", "decision_overlap_mv"]


class RerunError(Exception):
    pass


# SIGN-OFF RUNS

def printed(path):
    """Figures printed as 'name = number' in a log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RerunError(f"cannot read {path}: {error.strerror}")
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", text)}


def steady_runs(signoff):
    """Every steady run of a sign-off as (folder, corner, load, sample, figures)."""
    runs = []
    for folder in sorted(glob.glob(os.path.join(ROOT, signoff, "spec", "steady", "*"))):
        match = RUN.match(os.path.basename(folder))
        if not match:
            continue
        sample = int(match["sample"]) if match["sample"] else 0
        runs.append((folder, match["corner"], float(match["load"]), sample,
                     printed(os.path.join(folder, "post.log"))))
    if not runs:
        raise RerunError(f"no steady runs under {signoff}; run the sign-off first")
    return runs


def long_picks(runs, corner, load):
    """Nominal and the samples of highest and lowest mean output, at one corner and load."""
    here = [run for run in runs if run[1] == corner and abs(run[2] - load) < 1e-9]
    nominal = [run for run in here if run[3] == 0]
    samples = [run for run in here if run[3] > 0 and "vout_mean" in run[4]]
    if len(nominal) != 1 or len(samples) < 2:
        raise RerunError(f"the sign-off has no nominal run or fewer than two samples at {corner}, "
                         f"{load * 1e6:.3g} uA")
    ordered = sorted(samples, key=lambda run: run[4]["vout_mean"])
    return [("nominal", nominal[0]), ("highest", ordered[-1]), ("lowest", ordered[0])]


def tolerance_picks(runs, count=TOLERANCE_RUNS):
    """The runs whose decisions crossed furthest."""
    crossing = [run for run in runs if "decision_overlap_mv" in run[4]]
    if len(crossing) < count:
        raise RerunError(f"only {len(crossing)} steady runs print decision_overlap_mv")
    return sorted(crossing, key=lambda run: run[4]["decision_overlap_mv"])[-count:]


# DECKS

def patched(deck, replacements, extra=()):
    """The deck with each .param line of replacements rewritten and extra lines after .option."""
    for name, value in replacements.items():
        deck, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", deck)
        if count != 1:
            raise RerunError(f"the deck has no single .param {name}")
    if extra:
        deck, count = re.subn(r"(?m)^(\.option seed=.*)$", lambda match: "\n".join([match[1], *extra]),
                              deck, count=1)
        if count != 1:
            raise RerunError("the deck has no .option seed line")
    return deck


def prepare(source, folder, deck):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(source, "cells.spice"), folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)


def simulate(folder, spiceinit):
    with open(os.path.join(folder, "run.log"), "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=os.environ | {"SPICE_USERINIT_DIR": spiceinit})
    if result.returncode != 0:
        raise RerunError(f"ngspice stopped with status {result.returncode} in {folder}")
    return folder


def run_all(jobs, spiceinit, workers):
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for future in [pool.submit(simulate, folder, spiceinit) for folder in jobs]:
            future.result()


def corner_vdd(deck):
    match = re.search(rf"(?m)^\.param vdd=({NUMBER})$", deck)
    if not match:
        raise RerunError("the deck sets no vdd")
    return float(match[1])


# FIGURES

def window(table, vdd, first, last):
    time = column(table, "time")
    vout = column(table, "vout")
    low, high = extremes_between(time, vout, first, last)
    return {"vout_mean": mean_between(time, vout, first, last), "ripple_pp": 1e3 * (high - low)}


def early_and_late(table, vdd, load, later=LATER):
    """The bench's window (one ripple period from settle with no load, ten with a load) and
    the same number of periods from the first burst start at least later after it."""
    starts, _, _ = starts_between(column(table, "time"), column(table, "clk"), column(table, "clkp"),
                                  CLOCK_LEVEL_SHARE * vdd, steady_settle(load), gap=steady_gap(load))
    periods = 1 if load == 0 else 10
    if len(starts) < periods + 1:
        raise MeasureError("the run holds no whole window")
    late = [index for index, edge in enumerate(starts) if edge >= starts[0] + later]
    if not late or late[0] + periods >= len(starts):
        raise MeasureError(f"no whole window starts {later * 1e6:.3g} us after the first")
    return (window(table, vdd, starts[0], starts[periods]),
            window(table, vdd, starts[late[0]], starts[late[0] + periods]), starts[late[0]])


def long_runs(signoff, out, workers, simulate_runs=True, loads=LONG_LOADS):
    runs = steady_runs(signoff)
    spiceinit = os.path.join(ROOT, signoff, "spice")
    jobs, rows = [], []
    for corner in LONG_CORNERS:
        for load in loads:
            for label, (source, _, _, sample, _) in long_picks(runs, corner, load):
                with open(os.path.join(source, "run.sp")) as handle:
                    deck = handle.read()
                folder = os.path.join(ROOT, out, "long", os.path.basename(source))
                if simulate_runs:
                    prepare(source, folder, patched(deck, {"starts": 100000, "tstop": f"{LONG_STOP[load]:.3g}"}))
                jobs.append(folder)
                rows.append((corner, load, label, sample, folder, corner_vdd(deck)))
    if simulate_runs:
        run_all(jobs, spiceinit, workers)
    print("| Corner | Load (uA) | Run | Sample | First mean (V) | Late mean (V) | First ripple (mV) "
          "| Late ripple (mV) | Late window from (us) | Agree |")
    print("|---|---:|---|---:|---:|---:|---:|---:|---:|---|")
    missed = 0
    for corner, load, label, sample, folder, vdd in rows:
        try:
            first, late, begin = early_and_late(read_table(os.path.join(folder, "steady.dat")), vdd, load)
        except MeasureError as error:
            missed += 1
            print(f"| {corner} | {load * 1e6:.3g} | {label} | {sample} | {error} | | | | | no |")
            continue
        agree = all(abs(first[name] - late[name]) <= AGREEMENT[name] for name in AGREEMENT)
        missed += not agree
        print(f"| {corner} | {load * 1e6:.3g} | {label} | {sample} | {first['vout_mean']:.4f} "
              f"| {late['vout_mean']:.4f} | {first['ripple_pp']:.1f} | {late['ripple_pp']:.1f} "
              f"| {begin * 1e6:.1f} | {'yes' if agree else 'no'} |")
    print(f"{len(rows) - missed} agree, {missed} do not")
    return missed


def tolerance_runs(signoff, out, workers):
    runs = tolerance_picks(steady_runs(signoff))
    spiceinit = os.path.join(ROOT, signoff, "spice")
    jobs, rows = [], []
    for source, corner, load, sample, _ in runs:
        with open(os.path.join(source, "run.sp")) as handle:
            deck = handle.read()
        pair = []
        for label, extra in (("default", ()), ("tight", (TIGHT,))):
            folder = os.path.join(ROOT, out, "tolerance", label, os.path.basename(source))
            prepare(source, folder, patched(deck, {}, extra))
            jobs.append(folder)
            pair.append(folder)
        rows.append((corner, load, sample, pair, corner_vdd(deck)))
    run_all(jobs, spiceinit, workers)
    print("| Corner | Load (uA) | Sample | Figure | reltol 1e-3 | reltol 1e-4 |")
    print("|---|---:|---:|---|---:|---:|")
    for corner, load, sample, pair, vdd in rows:
        figures = [steady(read_table(os.path.join(folder, "steady.dat")), vdd, load, steady_settle(load))
                   for folder in pair]
        for name in FIGURES:
            print(f"| {corner} | {load * 1e6:.3g} | {sample} | {name} | {figures[0][name]:.5g} "
                  f"| {figures[1][name]:.5g} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="long steady runs, or steady runs at a tighter tolerance, "
                                                 "from the decks of a sign-off")
    parser.add_argument("kind", choices=["long", "tolerance"])
    parser.add_argument("--signoff", default=SIGNOFF, help="folder of the sign-off run")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--tables-only", action="store_true",
                        help="long: read the tables that an earlier run left in --out, simulate nothing")
    parser.add_argument("--load", type=float, action="append", choices=LONG_LOADS,
                        help="long: only this load in A (repeatable), for example 0 after a change "
                             "to the no-load window alone")
    options = parser.parse_args(argv)
    try:
        if options.kind == "long":
            return 1 if long_runs(options.signoff, options.out, options.workers,
                                  simulate_runs=not options.tables_only,
                                  loads=options.load or LONG_LOADS) else 0
        return tolerance_runs(options.signoff, options.out, options.workers)
    except (RerunError, MeasureError) as error:
        print(f"rerun_steady: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
