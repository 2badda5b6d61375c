#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join("rtl", "pulse_skip.sv")
GATES = os.path.join("build", "pulse_skip.v")
MODEL = os.path.join("models", "agrafe_pump.sv")
CELL_MODELS = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")

LOGIC_TB = os.path.join("tb", "logic_tb.sv")
RESET_TB = os.path.join("tb", "logic_reset_tb.sv")

# Each image: its testbench, the sources besides pulse_skip, compiler options and cases. The
# model takes VREF as a parameter, so the cases without a reference have an image of their own.
BENCHES = {
    "logic": (LOGIC_TB, [MODEL], [],
              ["regulation_0u", "regulation_5u", "enable_phase", "reenable_below_low", "disable_on_skip"]),
    "logic_no_reference": (LOGIC_TB, [MODEL], ["-Plogic_tb.VREF=0.0"], ["no_reference", "unresolved"]),
    "reset": (RESET_TB, [], [], ["clock_unknown", "clock_high", "clock_low"]),
}

# A case runs a few tens of microseconds of a 10 MHz clock, well under a second of CPU, so
# only a hung simulation reaches this.
CASE_SECONDS = 300

REQUIRED = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
COUNT = re.compile(r"\d+")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


class BenchError(Exception):
    pass


# OUTPUT

def case_figures(text):
    """Figures that one case printed as 'name = number'. Each name must appear once, and the
    two counts must be there as whole numbers."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        pattern = COUNT if name in REQUIRED else NUMBER
        if not pattern.fullmatch(value.strip()):
            raise BenchError(f"{name} has no value: '{value}'")
        figures[name] = int(value) if name in REQUIRED else float(value)
    for name in REQUIRED:
        if name not in figures:
            raise BenchError(f"no line '{name} = number' was printed")
    return figures


def totals(results):
    """Failures and unknown outputs summed over every netlist, bench and case."""
    return {name: sum(figures[name] for *_, figures in results) for name in REQUIRED}


def output_levels(results):
    """The lowest output at a rise of READY, and the lowest and highest output while READY was
    high, over every case that printed them."""
    levels = {}
    for name, pick in (("vout_at_ready", min), ("vout_lowest", min), ("vout_highest", max)):
        found = [figures[name] for *_, figures in results if name in figures]
        if found:
            levels[name] = pick(found)
    return levels


# TOOLS

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def netlists():
    """Sources and options of each netlist of pulse_skip. The synthesised one runs on the kit's
    functional cell models with a unit delay on every cell, as the RTL test does."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    models = os.path.join(os.environ["PDK_ROOT"], CELL_MODELS)
    gates = [os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v"),
             os.path.join(ROOT, GATES)]
    return {
        "rtl": ([os.path.join(ROOT, RTL)], []),
        "gates": (gates, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }


def compile_image(image, sources, options):
    for source in sources:
        if not os.path.exists(source):
            hint = ", run make" if source.endswith(GATES) else ""
            raise BenchError(f"no {source}{hint}")
    command = [tool("iverilog"), "-g2012", *options, "-o", image, *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"compiling {os.path.basename(image)} failed:\n{result.stdout}{result.stderr}")
    return image


def run_case(image, case, log):
    command = [tool("vvp"), "-n", image, f"+case={case}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=CASE_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{case} ran over {CASE_SECONDS} s")
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{case} stopped with exit code {result.returncode}, see {log}")
    try:
        return case_figures(result.stdout)
    except BenchError as error:
        raise BenchError(f"{case}: {error}, see {log}")


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description="run the logic bench and the reset test of pulse_skip")
    parser.add_argument("--out", help="work folder (default: $SIGNOFF_DIR/logic)")
    options = parser.parse_args(argv)
    out = os.path.abspath(options.out or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "logic"))
    results = []
    try:
        os.makedirs(out, exist_ok=True)
        for netlist, (sources, defines) in netlists().items():
            for bench, (testbench, extra, parameters, cases) in BENCHES.items():
                image = os.path.join(out, f"{bench}_{netlist}.vvp")
                paths = sources + [os.path.join(ROOT, path) for path in extra + [testbench]]
                compile_image(image, paths, defines + parameters)
                for case in cases:
                    log = os.path.join(out, f"{bench}_{netlist}_{case}.log")
                    results.append((netlist, bench, case, run_case(image, case, log)))
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for netlist, bench, case, figures in results:
        words = [f"{figures['failures']} failures", f"{figures['unknown_outputs']} unknown outputs"]
        words += [f"{name} {value:.6g}" for name, value in figures.items() if name not in REQUIRED]
        print(f"{netlist} {case}: {', '.join(words)}")
    for name, value in output_levels(results).items():
        print(f"{name} = {value:.4f}")
    for name, value in totals(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
