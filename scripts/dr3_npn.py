#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "dr3")
CASES = [("tt", 0.0), ("tt", 5e-6), ("ff_hot", 0.0), ("ff_hot", 5e-6)]
FIGURES = ["vout_mean", "ripple_pp", "supply_current", "efficiency_pct", "fwd_pwell_flying"]

# The vertical n+ / p-well / deep n-well transistor under each flying-node drain. The kit's
# 1 x 1 um device stands for the 3 x 0.6 um drain of the input switch.
PARASITICS = """
* DR3 PARASITIC BIPOLARS
XQA DNW PW A 0 sky130_fd_pr__npn_05v5_W1p00L1p00
XQB DNW PW B 0 sky130_fd_pr__npn_05v5_W1p00L1p00
"""


def with_parasitics(text):
    marker = re.search(r"^\.ends\s+pump_stage", text, re.MULTILINE)
    if not marker:
        raise SystemExit("dr3: cells/pump_stage.spice has no .ends pump_stage")
    return text[:marker.start()] + PARASITICS.lstrip("\n") + "\n" + text[marker.start():]


def configuration(text):
    updated, count = re.subn(r'schematic = "cells/pump_stage.spice"',
                             f'schematic = "{OUT}/pump_stage.spice"', text)
    if count != 1:
        raise SystemExit("dr3: the sign-off configuration does not list pump_stage once")
    updated = re.sub(r"\n\[\[fault\]\][^\[]*", "\n", updated)
    return updated


def figures_of(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^steady \S+.*?:\s*(.*)$", line)
        if match:
            for item in match.group(1).split(", "):
                name, _, value = item.partition("=")
                found[name.strip()] = value.strip()
    return found


def simulate(config, corner, iload):
    command = ["signoff", "sim", config, "steady", "--corner", corner, "--at", f"iload={iload}",
               "--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits non-zero when a row of the bench is missed, such as the efficiency
    # rows at no load, so the figures themselves decide.
    found = figures_of(result.stdout)
    if "vout_mean" not in found:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"dr3: the steady run at {corner}, {iload} A gave no figures")
    return found


def main():
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, "cells", "pump_stage.spice")) as handle:
        stage = handle.read()
    with open(os.path.join(ROOT, OUT, "pump_stage.spice"), "w") as handle:
        handle.write(with_parasitics(stage))
    with open(os.path.join(ROOT, "signoff", "agrafe_pump.toml")) as handle:
        config = handle.read()
    variant = os.path.join(OUT, "agrafe_pump_dr3.toml")
    with open(os.path.join(ROOT, variant), "w") as handle:
        handle.write(configuration(config))
    print(f"{'corner':<8} {'load uA':>7}  {'figure':<18} {'plain':>12} {'with npn':>12}")
    for corner, iload in CASES:
        plain = simulate("signoff/agrafe_pump.toml", corner, iload)
        parasitic = simulate(variant, corner, iload)
        for name in FIGURES:
            if name in plain or name in parasitic:
                print(f"{corner:<8} {iload * 1e6:>7.1f}  {name:<18} {plain.get(name, '-'):>12} "
                      f"{parasitic.get(name, '-'):>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
