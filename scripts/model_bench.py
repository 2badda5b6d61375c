#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from measure import MeasureError, read_table, steady, steady_settle  # noqa: E402

FREQUENCY = 10e6   # Hz, CLK of every bench
VREF = 1.2         # V
DIVIDER_VOLTS = 4.2  # output at which the divider bench reads its current
LOADS = [index * 0.5e-6 for index in range(11)]
FULL_LOAD = 5e-6

# The steady bench at 5 uA ends at its fourth burst start, three ripple periods in place of its
# own ten. In the 33 runs at 5 uA of the sign-off of commit 5f687b0 the mean of the first three
# periods lay within 2.3 mV of the ten-period mean in the nominal runs and within 8.7 mV in every
# run, against the 3% of the model row, and the run took 40% less time.
STEADY_STARTS = 4
CYCLES = 4000
SETTLE_CYCLES = 500
SETTLE_TOLERANCE = 0.01  # largest change of a charge per cycle between the window's halves

MODEL_SOURCES = ["rtl/pulse_skip.sv", "models/agrafe_pump.sv", "benches/model/sweep.sv"]


class ModelError(Exception):
    pass


# FIGURES PRINTED BY A DECK

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_figures(text, names):
    """The values printed as 'name = number' for each of names.

    A name that is missing, printed twice with different values, or printed with a value that
    is not a finite number fails.
    """
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, text_value = match.groups()
        if not re.fullmatch(NUMBER, text_value):
            raise ModelError(f"{name} is printed as {text_value!r}, not as a number")
        value = float(text_value)
        if not math.isfinite(value):
            raise ModelError(f"{name} is printed as {text_value!r}")
        if name in found and found[name] != value:
            raise ModelError(f"{name} is printed twice, as {found[name]} and {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no figure {', '.join(missing)}")
    return found


# DECKS

def compose(deck, header, netlist, parameters=None):
    """The deck with the corner's header and cell netlist, $ROOT and its .include paths resolved.

    Each of parameters is set ahead of the deck and takes the place of the deck's own .param
    line of that name.
    """
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {deck}: {error.strerror}")
    if not lines:
        raise ModelError(f"{deck} is empty")
    folder = os.path.dirname(os.path.abspath(deck))
    parameters = parameters or {}
    body = []
    for line in lines[1:]:
        own = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if own and own.group(1) in parameters:
            continue
        line = line.replace("$ROOT", ROOT)
        match = re.match(r"^(\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match:
            path = match.group(2).strip("'\"")
            line = match.group(1) + os.path.normpath(os.path.join(folder, path)) + match.group(3)
        body.append(line)
    head = [lines[0], f".include {header}"]
    head += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    head.append(f".include {netlist}")
    return "\n".join(head + body) + "\n"


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


DECK_SECONDS = {}  # wall time of each deck run by simulate


def simulate(name, deck, folder, header, netlist, parameters=None):
    """Runs one deck in ngspice in folder and returns its log."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist, parameters))
    log = os.path.join(folder, f"{name}.log")
    started = time.monotonic()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    DECK_SECONDS[name] = time.monotonic() - started
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped with status {result.returncode} on {name} (see {log})")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise ModelError(f"ngspice reported an error on {name}: {line}")
    return text


# PARAMETERS FROM THE BLOCK BENCHES

def divider_parameters(current_ua, ratio):
    if not current_ua > 0:
        raise ModelError(f"the divider draws {current_ua} uA")
    if not 0 < ratio < 1:
        raise ModelError(f"the divider ratio is {ratio}")
    return {"divider_ratio": ratio, "divider_mohm": DIVIDER_VOLTS / current_ua}


def check_settled(figures, names, tolerance=SETTLE_TOLERANCE):
    for name in names:
        early, late = figures[f"early_{name}"], figures[f"late_{name}"]
        if abs(late - early) > tolerance * max(abs(early), abs(late)):
            raise ModelError(f"{name} moves from {early:.4g} to {late:.4g} pC a cycle within the "
                             f"window, so the pump has not settled")


def pump_parameters(points, vdd, clock_current_ua, frequency=FREQUENCY):
    """Voc, Rout, input ratio and switching energy from two operating points.

    Each point is (vout, delivered, core, drive): the mean output in V and the charge a cycle
    in pC delivered to the output, drawn by the core's supply pin and drawn by the clock driver.
    The clock driver's static current is drawn every clock in the quiescent charge, so it is
    taken out of the switching energy.
    """
    if len(points) != 2:
        raise ModelError("the pump fit needs two operating points")
    (v1, q1, core1, drive1), (v2, q2, core2, drive2) = points
    if abs(v2 - v1) < 0.05:
        raise ModelError(f"the two outputs, {v1:.4g} and {v2:.4g} V, are too close for a fit")
    slope = (q1 - q2) / (v2 - v1)  # pC per V
    if not slope > 0:
        raise ModelError(f"the pump delivers {q1:.4g} pC at {v1:.4g} V and {q2:.4g} pC at {v2:.4g} V")
    rout = 1 / (slope * 1e-12 * frequency)
    voc = v1 + q1 / slope
    input1, input2 = core1 + drive1, core2 + drive2
    ratio = (input1 - input2) / (q1 - q2)
    offset = input1 - ratio * q1
    switching = vdd * (offset - clock_current_ua * 1e-6 / frequency * 1e12)
    return {"voc": voc, "rout_kohm": rout / 1e3, "input_ratio": ratio, "switching_pj": switching}


def quiescent_current(figures, vdd):
    """Sum of the clock driver's, comparator's and logic's supply currents while skipping, uA."""
    if figures["clkp_skip_v"] > 0.5 * vdd:
        raise ModelError("CLKP pulsed in the window where the loop should skip")
    if figures["below_skip_v"] > 0.5 * vdd:
        raise ModelError("BELOW was high in the window where the loop should skip")
    currents = [figures[name] for name in ("i_clock_gen", "i_comparator", "i_logic")]
    if any(current < -0.01 for current in currents):
        raise ModelError(f"a block supply gives back current while skipping: {currents}")
    return sum(currents)


# MODEL RUN

def sweep_options(parameters, vdd, table):
    values = {
        "VDD": vdd,
        "VREF": VREF,
        "VOC": parameters["voc"],
        "ROUT": parameters["rout_kohm"] * 1e3,
        "INPUT_RATIO": parameters["input_ratio"],
        "SWITCHING_ENERGY": parameters["switching_pj"] * 1e-12,
        "TRIP_OFFSET": parameters["trip_offset_mv"] * 1e-3,
        "DIVIDER_RATIO": parameters["divider_ratio"],
        "DIVIDER_RESISTANCE": parameters["divider_mohm"] * 1e6,
        "QUIESCENT_CURRENT": parameters["quiescent_ua"] * 1e-6,
        "VSTART": (VREF + parameters["trip_offset_mv"] * 1e-3) / parameters["divider_ratio"],
        "LOAD_STEP": LOADS[1] - LOADS[0],
    }
    options = [f"-Pmodel_sweep.{name}={value:.9g}" for name, value in values.items()]
    options += [f"-Pmodel_sweep.POINTS={len(LOADS)}", f"-Pmodel_sweep.CYCLES={CYCLES}",
                f'-Pmodel_sweep.TABLE="{table}"']
    return options


def run_model(parameters, vdd, folder):
    table = os.path.join(folder, "sweep.txt")
    program = os.path.join(folder, "sweep.vvp")
    sources = [os.path.join(ROOT, path) for path in MODEL_SOURCES]
    log = os.path.join(folder, "sweep.log")
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-o", program] + sweep_options(parameters, vdd, table)
                        + sources, ["vvp", "-n", program]):
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise ModelError(f"{command[0]} stopped with status {result.returncode} (see {log})")
    return read_sweep(table)


def read_sweep(path):
    """Rows of the model's table by load: lists of (pumped, vout, qsupply), one a clock period."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    if not lines or lines[0] != ["load", "cycle", "pumped", "vout", "qsupply"]:
        raise ModelError(f"{path} does not start with the model's column names")
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != 5:
                raise ValueError
            load, cycle, pumped = float(fields[0]), int(fields[1]), int(fields[2])
            vout, charge = float(fields[3]), float(fields[4])
        except ValueError:
            raise ModelError(f"{path}: line {number} is not a row of the model's table")
        if pumped not in (0, 1) or not all(math.isfinite(x) for x in (load, vout, charge)):
            raise ModelError(f"{path}: line {number} holds an unknown value")
        series = rows.setdefault(load, [])
        if cycle != len(series) + 1:
            raise ModelError(f"{path}: line {number} is cycle {cycle} of {load:.3g} A, "
                             f"not cycle {len(series) + 1}")
        series.append((pumped, vout, charge))
    if not rows:
        raise ModelError(f"{path} holds no rows")
    return rows


def model_figures(series, load, vdd, settle=SETTLE_CYCLES, frequency=FREQUENCY):
    """Mean output, ripple and efficiency over whole ripple periods of the model.

    The window runs from the second burst start after settle to the last burst start. The
    model starts from its own initial state, not from a burst's, so its first burst is left out.
    """
    pumped = [row[0] for row in series]
    starts = [index for index in range(max(settle, 1), len(series))
              if pumped[index] and not pumped[index - 1]][1:]
    if len(starts) < 2:
        raise ModelError(f"the model at {load * 1e6:.3g} uA has fewer than two ripple periods "
                         f"after cycle {settle}")
    first, last = starts[0], starts[-1]
    vout = [row[1] for row in series[first:last]]
    charge = series[last - 1][2] - series[first - 1][2]
    figures = {
        "vout": sum(vout) / len(vout),
        "ripple_mv": (max(vout) - min(vout)) * 1e3,
        "periods": len(starts) - 1,
    }
    supply = charge * frequency / (last - first)
    if not supply > 0:
        raise ModelError(f"the model at {load * 1e6:.3g} uA draws no supply charge")
    figures["supply_ua"] = supply * 1e6
    if load > 0:
        figures["efficiency_pct"] = 100 * figures["vout"] * load / (vdd * supply)
    return figures


def load_name(load):
    """5e-6 is 5u, 2.5e-6 is 2p5u."""
    text = f"{load * 1e6:.6g}"
    return text.replace(".", "p") + "u"


def sweep_figures(rows, vdd):
    loads = sorted(rows)
    if [round(load * 1e9) for load in loads] != [round(load * 1e9) for load in LOADS]:
        raise ModelError(f"the model's table holds loads {loads}, not {LOADS}")
    printed = {}
    results = {}
    for load in loads:
        results[load] = model_figures(rows[load], load, vdd)
        name = load_name(load)
        printed[f"model_vout_{name}"] = results[load]["vout"]
        printed[f"model_ripple_{name}_mv"] = results[load]["ripple_mv"]
        if load > 0:
            printed[f"model_efficiency_{name}_pct"] = results[load]["efficiency_pct"]
    printed["model_supply_0u_ua"] = results[loads[0]]["supply_ua"]
    printed["model_load_regulation_mv"] = 1e3 * (results[loads[0]]["vout"] - results[loads[-1]]["vout"])
    printed["model_ripple_max_mv"] = max(result["ripple_mv"] for result in results.values())
    printed["model_efficiency_min_pct"] = min(result["efficiency_pct"] for load, result in results.items()
                                              if load > 0)
    return printed


def vout_error_pct(model, transistors):
    if not transistors > 0:
        raise ModelError(f"the transistors give a mean output of {transistors} V")
    return 100 * abs(model - transistors) / transistors


# CORNER RUN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def run_corner(folder, header, netlist, vdd):
    figures = {}
    parameters = {}

    # DIVIDER
    text = simulate("divider", os.path.join(ROOT, "benches/divider.sp"), folder, header, netlist)
    # The model takes the current as ngspice gives it, without the temperature coefficient that
    # the divider row applies, because it is compared with a transistor run that lacks it too.
    divider = printed_figures(text, ["current_simulated", "ratio"])
    parameters.update(divider_parameters(divider["current_simulated"], divider["ratio"]))

    # COMPARATOR
    text = simulate("trip", os.path.join(ROOT, "benches/model/trip.sp"), folder, header, netlist,
                    {"ratio": parameters["divider_ratio"]})
    trip = printed_figures(text, ["trip_offset_mv", "hysteresis_mv"])
    parameters["trip_offset_mv"] = trip["trip_offset_mv"]
    figures["comparator_hysteresis_mv"] = trip["hysteresis_mv"]

    # QUIESCENT SUPPLY
    names = ["clkp_skip_v", "below_skip_v", "i_clock_gen", "i_comparator", "i_logic"]
    text = simulate("quiescent", os.path.join(ROOT, "benches/model/quiescent.sp"), folder, header,
                    netlist, {"ratio": parameters["divider_ratio"]})
    quiescent = printed_figures(text, names)
    parameters["quiescent_ua"] = quiescent_current(quiescent, vdd)
    for block in ("clock_gen", "comparator", "logic"):
        figures[f"quiescent_{block}_ua"] = quiescent[f"i_{block}"]

    # PUMP CORE
    charges = [f"{kind}_{level}" for level in ("low", "high") for kind in ("out", "core", "drive")]
    names = ["vout_low", "vout_high"] + [f"{prefix}{name}" for name in charges
                                         for prefix in ("q_", "early_", "late_")]
    text = simulate("pump_core", os.path.join(ROOT, "benches/model/pump_core.sp"), folder, header, netlist)
    pump = printed_figures(text, names)
    check_settled(pump, charges)
    points = [(pump[f"vout_{level}"], pump[f"q_out_{level}"], pump[f"q_core_{level}"],
               pump[f"q_drive_{level}"]) for level in ("low", "high")]
    parameters.update(pump_parameters(points, vdd, quiescent["i_clock_gen"]))

    # MODEL
    started = time.monotonic()
    sweep = sweep_figures(run_model(parameters, vdd, folder), vdd)
    DECK_SECONDS["model sweep"] = time.monotonic() - started

    # TRANSISTORS AT FULL LOAD
    simulate("steady", os.path.join(ROOT, "benches/steady.sp"), folder, header, netlist,
             {"iload": FULL_LOAD, "starts": STEADY_STARTS})
    transistors = steady(read_table(os.path.join(folder, "steady.dat")), vdd, FULL_LOAD,
                         steady_settle(FULL_LOAD))

    figures["vout_error_pct"] = vout_error_pct(sweep["model_vout_5u"], transistors["vout_mean"])
    figures.update(sweep)
    figures["transistor_vout_5u"] = transistors["vout_mean"]
    figures["transistor_ripple_5u_mv"] = transistors["ripple_pp"]
    figures["transistor_efficiency_5u_pct"] = transistors["efficiency_pct"]
    figures.update({f"model_{name}": value for name, value in parameters.items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural model bench: block benches, model sweep "
                                                 "and the whole macro at 5 uA")
    parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd_text = environment("SIGNOFF_VDD")
        try:
            vdd = float(vdd_text)
        except ValueError:
            raise ModelError(f"SIGNOFF_VDD is not a number: {vdd_text!r}")
        figures = run_corner(folder, header, netlist, vdd)
    except (ModelError, MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in DECK_SECONDS.items():
        print(f"deck {name} took {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
