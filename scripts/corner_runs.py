#!/usr/bin/env python3
import argparse
import concurrent.futures
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/agrafe_pump.toml"
OUT = os.path.join("build", "corner_runs")

# Each job is one signoff sim on one core, so four jobs at once keep to four ngspice threads.
WORKERS = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# CORNERS
# A run's corner comes from the main configuration where it has one of that name.
EXTRA_CORNERS = {
    "ff_cold": {"process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "high"},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 105, "res": "high", "cap": "low"},
    "sf_typical": {"process": "sf", "vdd": 1.8, "temp": 27},
    "fs_typical": {"process": "fs", "vdd": 1.8, "temp": 27},
    "ss_cold_cap_high": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "high"},
    "ff_hot_cap_low": {"process": "ff", "vdd": 1.98, "temp": 105, "res": "high", "cap": "low"},
}

# RUNS
# Benches are listed longest first so that the long runs start early.
RUNS = {
    "reversion": {
        "corners": ["tt", "ff_hot", "ff_cold"],
        "benches": ["reversion"],
    },
    "crossings": {
        "corners": ["ss_hot", "ff_cold", "sf_typical", "fs_typical", "ss_cold_cap_high", "ff_hot_cap_low"],
        "benches": ["startup", "pump_core", "comparator", "divider", "clock_gen"],
    },
}


# CONFIGURATION

def read_config(path):
    """The main configuration with its included files, as one table and the list of rows."""
    with open(os.path.join(ROOT, path), "rb") as handle:
        main = tomllib.load(handle)
    included = main.get("include", [])
    included = [included] if isinstance(included, str) else included
    merged = {key: value for key, value in main.items() if key != "include"}
    for name in included:
        with open(os.path.join(ROOT, name), "rb") as handle:
            part = tomllib.load(handle)
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = value + merged[key]
            elif isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**value, **merged[key]}
            else:
                merged.setdefault(key, value)
    return merged


def bench_of(row):
    return row.get("figure", "").partition(".")[0]


def variant(config, run):
    """Another table of corners, and only the run's benches and the rows that they feed."""
    wanted = RUNS[run]
    known = {corner["name"]: corner for corner in config.get("corner", [])}
    corners = []
    for name in wanted["corners"]:
        if name in known:
            corners.append(known[name])
        elif name in EXTRA_CORNERS:
            corners.append({"name": name, **EXTRA_CORNERS[name]})
        else:
            raise SystemExit(f"corner_runs: no corner {name}")
    benches = [entry for entry in config.get("bench", []) if entry["name"] in wanted["benches"]]
    missing = set(wanted["benches"]) - {entry["name"] for entry in benches}
    if missing:
        raise SystemExit(f"corner_runs: {CONFIG} has no bench {', '.join(sorted(missing))}")
    rows = [row for row in config.get("spec", []) if bench_of(row) in wanted["benches"]]
    dropped = ("corner", "bench", "spec", "fault", "goal", "name")
    table = {key: value for key, value in config.items() if key not in dropped}
    table["name"] = f"agrafe_pump_{run}"
    table["corner"] = corners
    table["bench"] = benches
    table["spec"] = rows
    return table


# TOML WRITER

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise SystemExit(f"corner_runs: cannot write {value} to TOML")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise SystemExit(f"corner_runs: cannot write {type(value).__name__} to TOML")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def is_table_array(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def toml_text(table):
    lines = []
    plain = {key: value for key, value in table.items()
             if not isinstance(value, dict) and not is_table_array(value)}
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in plain.items()]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"]
            lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, value in table.items():
        if is_table_array(value):
            for entry in value:
                lines += ["", f"[[{toml_key(key)}]]"]
                lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in entry.items()]
    return "\n".join(lines) + "\n"


# SIMULATION

def simulate(path, run, corner, bench):
    out = os.path.join(OUT, run, f"{corner}_{bench}")
    command = ["signoff", "sim", path, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return corner, bench, out, result


def parse(bench, corner, output):
    """The fault of the bench line, if any, and (status, value) of each row line."""
    fault, rows = None, {}
    for line in output.splitlines():
        match = re.match(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:]*:\s*(.*)$", line)
        if match and not re.match(r"\w+=", match.group(1)):
            fault = match.group(1)
        match = re.match(r"^row (\w+), ([^:]+): (\S+)", line)
        if match:
            rows[match.group(1)] = (match.group(2), match.group(3))
    return fault, rows


def logged_figures(out, bench):
    """Every 'name = number' line that the deck and its post script printed, in order.

    signoff's own bench line stops after 30 figures, so the run folders are read instead.
    """
    figures = {}
    for folder in sorted(glob.glob(os.path.join(ROOT, out, "spec", bench, "*"))):
        for log in ("run.log", "post.log"):
            path = os.path.join(folder, log)
            if not os.path.exists(path):
                continue
            with open(path, errors="replace") as handle:
                for line in handle:
                    match = re.match(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
                    if match:
                        figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


# TABLES

def print_table(header, lines):
    widths = [max(len(str(cells[index])) for cells in [header] + lines) for index in range(len(header))]
    for cells in [header] + lines:
        text = [f"{cell:<{width}}" if index == 0 else f"{cell:>{width}}"
                for index, (cell, width) in enumerate(zip(cells, widths))]
        print("  ".join(text).rstrip())


def print_figures(benches, corners, results):
    for bench in benches:
        names = list(dict.fromkeys(name for corner in corners for name in results[corner, bench]["figures"]))
        if not names:
            continue
        print()
        lines = [[name] + [" ".join(results[corner, bench]["figures"].get(name, ["-"])) for corner in corners]
                 for name in names]
        print_table([bench] + corners, lines)


def print_rows(rows, corners, results):
    lines = []
    for row in rows:
        limit = ", ".join(f"{word} {row[word]:g}" for word in ("min", "max") if word in row)
        cells = [row["name"], f"{limit} {row.get('unit', '')}".strip()]
        for corner in corners:
            found = results[corner, bench_of(row)]["rows"].get(row["name"])
            if found is None:
                cells.append("no verdict")
            elif found[0] == "not measured":
                cells.append("not measured")
            else:
                cells.append(f"{found[1]} {found[0].split()[0]}")
        lines.append(cells)
    print()
    print_table(["row", "limit"] + corners, lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches at corners outside the sign-off run")
    parser.add_argument("run", choices=sorted(RUNS))
    options = parser.parse_args(argv)
    run = options.run

    config = read_config(CONFIG)
    table = variant(config, run)
    path = os.path.join(OUT, f"agrafe_pump_{run}.toml")
    os.makedirs(os.path.join(ROOT, OUT, run), exist_ok=True)
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(toml_text(table))

    corners = RUNS[run]["corners"]
    benches = RUNS[run]["benches"]
    jobs = [(corner, bench) for bench in benches for corner in corners]
    results, faults = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner, bench, out, result in pool.map(lambda job: simulate(path, run, *job), jobs):
            fault, rows = parse(bench, corner, result.stdout)
            results[corner, bench] = {"figures": logged_figures(out, bench), "rows": rows}
            if fault:
                faults.append(f"{corner} {bench}: {fault}")
            elif result.returncode and not rows and not results[corner, bench]["figures"]:
                said = (result.stdout + result.stderr).strip() or f"exit {result.returncode}"
                faults.append(f"{corner} {bench}: signoff said: {said}")

    described = [f"{corner['name']} ({describe(corner)})" for corner in table["corner"]]
    print(f"{run}: " + "; ".join(described))
    print_figures(benches, corners, results)
    print_rows(table["spec"], corners, results)
    if faults:
        print()
    for line in faults:
        print(line)

    missed = [found for result in results.values() for found in result["rows"].values()
              if not found[0].startswith("met")]
    return 1 if missed or faults else 0


def describe(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    parts += [f"{part} {corner[part]}" for part in ("res", "cap") if part in corner]
    return ", ".join(parts)


if __name__ == "__main__":
    sys.exit(main())
