#!/usr/bin/env python3
import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from idle_share import (ShareError, configuration, has_token, replace_token,  # noqa: E402
                        statements)
from measure import MeasureError, column, mean_between, read_table  # noqa: E402

OUT = os.path.join("build", "idle_rest")
CELL = "clock_gen"
VARIANT = "clock_gen_metered"
SETTLE = 2e-6
STOP = 3e-6

# PA and PB drive 4.2 pF, QA and QB 0.2 pF, RA and RB 0.25 pF in the macro.
DECK = """clock_gen at rest, one supply for each device
.include {cell}

* SUPPLY AND CLOCK
* One pump cycle sets the phases, then CLKP rests {level}.
Vvdd vdd 0 {{vdd}}
Vclkp clkp 0 PWL(0 0 100n 0 101n {{vdd}} 200n {{vdd}} 201n {final})

* DRIVER
Xdut vdd 0 clkp pa pb qa qb ra rb {variant}
Cpa pa 0 4.2p
Cpb pb 0 4.2p
Cqa qa 0 0.2p
Cqb qb 0 0.2p
Cra ra 0 0.25p
Crb rb 0 0.25p

.tran 1n {stop}

.control
set wr_singlescale
set wr_vecnames
save i(vvdd) clkp pa pb qa qb ra rb {meters}
run
let ivdd = i(vvdd)
{lets}
wrdata rest.dat clkp pa pb qa qb ra rb ivdd {columns}
.endc
.end
"""


# CELL TEXT

def metered(text):
    """The cell with each device's supply terminals on a net of their own, fed through a 0 V
    source from VDD, and the names of those devices."""
    groups = statements(text)
    heads = [index for index, group in enumerate(groups)
             if re.match(rf"\.subckt\s+{CELL}\s", group[0], re.IGNORECASE)]
    if len(heads) != 1:
        raise ShareError(f"the cell has no single .subckt {CELL}")
    head = heads[0]
    ports = " ".join(line.lstrip("+") for line in groups[head]).split()[2:]
    if [port.upper() for port in ports].count("VDD") != 1:
        raise ShareError(f"{CELL} has no single VDD port")
    groups[head] = [re.sub(rf"(?i)(\.subckt\s+){CELL}", rf"\g<1>{VARIANT}", groups[head][0])] + groups[head][1:]

    devices = []
    for index, group in enumerate(groups):
        if index <= head or group[0][:1].lower() not in ("x", "m"):
            continue
        body = [line.split("$")[0] for line in group]
        if not any(has_token(line, "VDD") for line in body):
            continue
        name = group[0].split()[0].lower()
        net = f"vdd_{name}"
        groups[index] = [f"Vmeter_{name} VDD {net} 0"] + [replace_token(line, "VDD", net) for line in body]
        devices.append(name)
    ends = [index for index, group in enumerate(groups)
            if re.match(r"\.ends\b", group[0], re.IGNORECASE) and index > head]
    if not ends or not devices:
        raise ShareError(f"{CELL} has no .ends or no device on VDD")
    groups[ends[0]] = [f".ends {VARIANT}"]
    return "\n".join(line for group in groups for line in group) + "\n", devices


def deck(devices, level, cell_path):
    final = "{vdd}" if level == "high" else "0"
    return DECK.format(
        cell=cell_path, level=level, final=final, variant=VARIANT, stop=f"{STOP * 1e6:g}u",
        meters=" ".join(f"i(v.xdut.vmeter_{name})" for name in devices),
        lets="\n".join(f"let dev_{name} = i(v.xdut.vmeter_{name})" for name in devices),
        columns=" ".join(f"dev_{name}" for name in devices))


# FIGURES

def device_currents(table, devices, start=SETTLE):
    """Mean supply current of each device and of the cell, nA, over [start, end of record]."""
    time = column(table, "time")
    if not time[-1] > start:
        raise MeasureError(f"the record ends before {start * 1e6:.3g} us")
    currents = {name: 1e9 * mean_between(time, column(table, f"dev_{name}"), start, time[-1])
                for name in devices}
    total = -1e9 * mean_between(time, column(table, "ivdd"), start, time[-1])
    if abs(sum(currents.values()) - total) > 1e-3 * abs(total) + 1e-3:
        raise MeasureError(f"the devices draw {sum(currents.values()):.3f} nA together, "
                           f"the supply gives {total:.3f} nA")
    levels = {phase: column(table, phase)[-1] for phase in ("pa", "pb", "qa", "qb", "ra", "rb")}
    return currents, total, levels


# RUNS

def main(argv=None):
    parser = argparse.ArgumentParser(description="supply current of each clock_gen device at rest")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--level", choices=["low", "high"], default="low", help="CLKP at rest")
    parser.add_argument("--top", type=int, default=12, help="devices to list")
    options = parser.parse_args(argv)
    folder = os.path.join(ROOT, OUT)
    os.makedirs(folder, exist_ok=True)
    try:
        with open(os.path.join(ROOT, "cells", f"{CELL}.spice")) as handle:
            cell, devices = metered(handle.read())
        with open(os.path.join(folder, f"{VARIANT}.spice"), "w") as handle:
            handle.write(cell)
        bench = os.path.join(OUT, f"rest_{options.level}.sp")
        with open(os.path.join(ROOT, bench), "w") as handle:
            handle.write(deck(devices, options.level, f"{VARIANT}.spice"))
        with open(os.path.join(ROOT, "signoff", "agrafe_pump.toml")) as handle:
            variant = os.path.join(OUT, "clock_gen_rest.toml")
            text = configuration(handle.read(), bench, bench="rest", new=True)
        with open(os.path.join(ROOT, variant), "w") as handle:
            handle.write(text)

        out = os.path.join(OUT, f"{options.corner}_{options.level}")
        command = ["signoff", "sim", variant, "rest", "--corner", options.corner, "--samples", "0",
                   "--out", out]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        tables = glob.glob(os.path.join(ROOT, out, "spec", "rest", "*", "rest.dat"))
        if len(tables) != 1:
            sys.stderr.write(result.stdout + result.stderr)
            raise ShareError(f"the rest run at {options.corner} wrote no single table")
        currents, total, levels = device_currents(read_table(tables[0]), devices)
    except (ShareError, MeasureError) as error:
        print(f"idle_rest: {error}", file=sys.stderr)
        return 1

    print(f"{options.corner}, CLKP {options.level}: "
          + ", ".join(f"{phase.upper()} {value:.2f} V" for phase, value in levels.items()))
    print(f"{'device':<10} {'nA':>9}")
    for name, value in sorted(currents.items(), key=lambda item: -abs(item[1]))[:options.top]:
        print(f"{name:<10} {value:>9.2f}")
    print(f"{'total':<10} {total:>9.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
