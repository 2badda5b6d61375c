#!/usr/bin/env python3
import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import (CLOCK_LEVEL_SHARE, MeasureError, column, mean_between,  # noqa: E402
                     read_table, ripple_window, steady_gap, steady_settle)

OUT = os.path.join("build", "idle_share")
TOP = "agrafe_pump"
VARIANT = "agrafe_pump_share"
CORNERS = ["tt", "ff_hot"]

# Instance in the top level, supply net of the variant, name in the table.
BLOCKS = [
    ("Xcore", "pump", "pump core"),
    ("Xclock", "clock", "clock_gen"),
    ("Xcomparator", "comparator", "comparator"),
    ("Xlogic", "logic", "pulse_skip"),
]

# The block currents add up to the supply current at every time point, so only the rounding
# of the written table separates the two means.
SUM_TOLERANCE = 1e-3


class ShareError(Exception):
    pass


# NETLIST TEXT

def statements(text):
    """Lines of a SPICE text grouped into statements, each a list of its lines."""
    grouped = []
    for line in text.splitlines():
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def replace_token(line, old, new):
    return re.sub(rf"(?<!\S){re.escape(old)}(?!\S)", new, line, flags=re.IGNORECASE)


def has_token(line, token):
    return re.search(rf"(?<!\S){re.escape(token)}(?!\S)", line, re.IGNORECASE) is not None


def block_net(net):
    return f"VDD_{net.upper()}"


# TOP LEVEL

def split_top(text):
    """The top level with the supply port replaced by one supply net for each block."""
    groups = statements(text)
    heads = [index for index, group in enumerate(groups)
             if re.match(rf"\.subckt\s+{TOP}\s", group[0], re.IGNORECASE)]
    ends = [index for index, group in enumerate(groups)
            if re.match(rf"\.ends(\s+{TOP})?\s*$", group[0], re.IGNORECASE)]
    if len(heads) != 1 or not [index for index in ends if index > heads[0]]:
        raise ShareError(f"the top level has no single .subckt {TOP} ... .ends")
    head = heads[0]
    end = [index for index in ends if index > head][0]
    ports = " ".join(line.lstrip("+") for line in groups[head]).split()[2:]
    upper = [port.upper() for port in ports]
    if upper.count("VDD") != 1:
        raise ShareError(f"{TOP} has no single VDD port")
    supplies = [block_net(net) for _, net, _ in BLOCKS]
    position = upper.index("VDD")
    groups[head] = [" ".join([".subckt", VARIANT] + ports[:position] + supplies + ports[position + 1:])]

    found = {name.lower(): 0 for name, _, _ in BLOCKS}
    for index in range(head + 1, end):
        group = groups[index]
        if not group[0].strip() or group[0].lstrip().startswith("*"):
            continue
        name = group[0].split()[0].lower()
        block = [entry for entry in BLOCKS if entry[0].lower() == name]
        if block:
            found[name] += 1
            groups[index] = [replace_token(line, "VDD", block_net(block[0][1])) for line in group]
        elif any(has_token(line.split("$")[0], "VDD") for line in group):
            raise ShareError(f"{group[0].split()[0]} draws from VDD but is no block of the table")
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise ShareError(f"the top level does not hold {', '.join(missing)} once each")
    groups[end] = [f".ends {VARIANT}"]
    return "\n".join(line for group in groups for line in group) + "\n"


def top_ports(text):
    for group in statements(text):
        if re.match(rf"\.subckt\s+{TOP}\s", group[0], re.IGNORECASE):
            return " ".join(line.lstrip("+") for line in group).split()[2:]
    raise ShareError(f"the top level has no .subckt {TOP}")


# STEADY BENCH

def split_bench(text, ports, include_map):
    """The steady bench on the variant, with a 0 V source in each block supply.

    include_map gives the .include path to write for each one of the bench.
    """
    groups = statements(text)
    position = [port.upper() for port in ports].index("VDD")

    instances = [index for index, group in enumerate(groups)
                 if group[0][:1].lower() == "x" and group[0].split()[-1].lower() == TOP]
    if len(instances) != 1:
        raise ShareError(f"the bench does not instantiate {TOP} once")
    index = instances[0]
    fields = " ".join(line.lstrip("+") for line in groups[index]).split()
    nodes = fields[1:-1]
    if len(nodes) != len(ports):
        raise ShareError(f"{fields[0]} has {len(nodes)} nodes, {TOP} has {len(ports)} ports")
    supply = nodes[position]
    meters = [f"Vshare_{net} {supply} {block_net(net).lower()} 0" for _, net, _ in BLOCKS]
    nodes = nodes[:position] + [block_net(net).lower() for _, net, _ in BLOCKS] + nodes[position + 1:]
    groups[index] = ["* BLOCK SUPPLIES"] + meters + ["", " ".join([fields[0]] + nodes + [VARIANT])]

    saves = [i for i, group in enumerate(groups) if re.match(r"\s*save\s", group[0])]
    writes = [i for i, group in enumerate(groups) if re.match(r"\s*wrdata\s", group[0])]
    if len(saves) != 1 or len(writes) != 1:
        raise ShareError("the bench has no single save and wrdata")
    groups[saves[0]] = groups[saves[0]] + [
        "+ " + " ".join(f"i(vshare_{net})" for _, net, _ in BLOCKS)]
    lets = [f"let share_{net} = i(vshare_{net})" for _, net, _ in BLOCKS]
    groups[writes[0]] = lets + groups[writes[0]] + [
        "+ " + " ".join(f"share_{net}" for _, net, _ in BLOCKS)]

    included = set()
    for group in groups:
        match = re.match(r"\.include\s+(\S+)", group[0], re.IGNORECASE)
        if match:
            path = match.group(1).strip("'\"")
            if path not in include_map:
                raise ShareError(f"no path given for the bench's .include {path}")
            group[0] = f".include {include_map[path]}"
            included.add(path)
    groups[0] = [groups[0][0] + ", one supply for each block"]
    return "\n".join(line for group in groups for line in group) + "\n"


# CONFIGURATION

def configuration(text, deck, bench="steady", new=False):
    """The sign-off configuration with its cells and [spice] as they are, no rows or faults of
    its own, and one bench on deck: the configuration's own of that name, or a new one."""
    parts = re.split(r"(?m)^(?=\[)", text)
    kept, benches = [], 0
    for part in parts:
        header = part.split("\n", 1)[0].strip()
        if header == "[[bench]]":
            if not re.search(rf'(?m)^name = "{bench}"$', part):
                continue
            part, count = re.subn(r'(?m)^deck = ".*"$', f'deck = "{deck}"', part)
            if count != 1:
                raise ShareError(f"the {bench} bench has no single deck")
            benches += 1
        elif header in ("[[spec]]", "[[fault]]"):
            continue
        kept.append(part)
    if benches != (0 if new else 1):
        raise ShareError(f"the sign-off configuration lists the {bench} bench {benches} times")
    if new:
        kept.append(f'\n[[bench]]\nname = "{bench}"\ndeck = "{deck}"\n')
    return "".join(kept)


# FIGURES

def shares(table, settle=steady_settle(0.0)):
    """Mean supply current of each block and of the whole macro, uA, over whole ripple periods
    from the first burst after settle, as the steady bench takes its no-load figures."""
    time = column(table, "time")
    vdd = column(table, "vdd")[0]
    start, stop, periods, regulating = ripple_window(
        time, column(table, "clk"), column(table, "clkp"), CLOCK_LEVEL_SHARE * vdd, settle, gap=steady_gap(0.0))
    if not regulating:
        raise MeasureError("the pump never skips, so the run is not at no load")
    currents = {net: 1e6 * mean_between(time, column(table, f"share_{net}"), start, stop)
                for _, net, _ in BLOCKS}
    total = -1e6 * mean_between(time, column(table, "ivdd"), start, stop)
    if not total > 0:
        raise MeasureError("the supply delivers no current")
    if abs(sum(currents.values()) - total) > SUM_TOLERANCE * total:
        raise MeasureError(f"the blocks draw {sum(currents.values()):.4f} uA together, "
                           f"the supply gives {total:.4f} uA")
    return currents, total, periods, (stop - start) * 1e6


def figures_of(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^steady \S+.*?:\s*(.*)$", line)
        if match:
            for item in match.group(1).split(", "):
                name, _, value = item.partition("=")
                found[name.strip()] = value.strip()
    return found


# RUNS

def derive():
    folder = os.path.join(ROOT, OUT)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "cells", f"{TOP}.spice")) as handle:
        top = handle.read()
    with open(os.path.join(ROOT, "benches", "steady.sp")) as handle:
        bench = handle.read()
    with open(os.path.join(ROOT, "signoff", "agrafe_pump.toml")) as handle:
        config = handle.read()

    include_map = {}
    for path in re.findall(r"(?im)^\.include\s+(\S+)", bench):
        target = os.path.normpath(os.path.join(ROOT, "benches", path.strip("'\"")))
        if os.path.basename(target) == f"{TOP}.spice":
            include_map[path] = f"{VARIANT}.spice"
        else:
            include_map[path] = os.path.relpath(target, folder)

    with open(os.path.join(folder, f"{VARIANT}.spice"), "w") as handle:
        handle.write(split_top(top))
    deck = os.path.join(OUT, "steady.sp")
    with open(os.path.join(ROOT, deck), "w") as handle:
        handle.write(split_bench(bench, top_ports(top), include_map))
    variant = os.path.join(OUT, f"{VARIANT}.toml")
    with open(os.path.join(ROOT, variant), "w") as handle:
        handle.write(configuration(config, deck))
    return variant


def simulate(variant, corner):
    out = os.path.join(OUT, corner)
    command = ["signoff", "sim", variant, "steady", "--corner", corner, "--at", "iload=0",
               "--samples", "0", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits non-zero when a row of the bench has no figure, as the efficiency rows
    # at no load, so the table and the printed figures decide.
    found = figures_of(result.stdout)
    tables = glob.glob(os.path.join(ROOT, out, "spec", "steady", "*", "steady.dat"))
    if "supply_current" not in found or len(tables) != 1:
        sys.stderr.write(result.stdout + result.stderr)
        raise ShareError(f"the steady run at {corner} gave no supply current or no single table")

    # A failed operating point falls back to a transient one that drops the presets, and the
    # run then measures a start-up instead of the regulated state.
    with open(os.path.join(os.path.dirname(tables[0]), "run.log")) as handle:
        if "Transient op started" in handle.read():
            raise ShareError(f"the operating point at {corner} failed, so the presets did not hold")
    return read_table(tables[0]), float(found["supply_current"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's share of the no-load supply current")
    parser.add_argument("--corner", action="append", help="corner to run, repeatable (default: tt, ff_hot)")
    options = parser.parse_args(argv)
    corners = options.corner or CORNERS
    try:
        variant = derive()
        results = {}
        for corner in corners:
            table, macro = simulate(variant, corner)
            currents, total, periods, window = shares(table)
            if abs(total - macro) > SUM_TOLERANCE * macro + 1e-4:
                raise ShareError(f"at {corner} the blocks add up to {total:.4f} uA, "
                                 f"the steady bench reads {macro:.4f} uA")
            results[corner] = (currents, total, macro)
            print(f"{corner}: {periods} ripple periods, {window:.3g} us")
    except (ShareError, MeasureError) as error:
        print(f"idle_share: {error}", file=sys.stderr)
        return 1

    print()
    print("| Block | " + " | ".join(f"{corner} (uA)" for corner in corners) + " |")
    print("|---|" + "---:|" * len(corners))
    for _, net, label in BLOCKS:
        print(f"| {label} | " + " | ".join(f"{results[corner][0][net]:.3f}" for corner in corners) + " |")
    print("| sum of the blocks | " + " | ".join(f"{sum(results[corner][0].values()):.3f}" for corner in corners)
          + " |")
    print("| whole macro, steady bench | " + " | ".join(f"{results[corner][2]:.3f}" for corner in corners)
          + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
