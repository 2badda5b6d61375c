import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "pulse_skip.sv"
BENCH = ROOT / "tests" / "cases" / "pulse_skip_tb.sv"
GATES = ROOT / "build" / "pulse_skip.v"

SCENARIOS = ["reset", "decided", "stale", "no_reference", "stale_no_reference", "unresolved", "ready"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_bench(image, sources, options=()):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", *options, "-o", str(image), *map(str, sources), str(BENCH)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("rtl") / "pulse_skip_tb.vvp", [RTL])


# The synthesised netlist runs the same bench on the kit's functional cell models, with a
# unit delay on every cell, so that a mapping fault in Yosys shows as a failure.
@pytest.fixture(scope="module")
def compiled_gates(tmp_path_factory):
    if not GATES.exists():
        pytest.fail(f"{GATES} is missing, run make first")
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return compile_bench(
        tmp_path_factory.mktemp("gates") / "pulse_skip_tb.vvp",
        [models / "primitives.v", models / "sky130_fd_sc_hd.v", GATES],
        ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"],
    )


def figure(name, text):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} missing from the bench output:\n{text}"
    return int(found[0])


def run_scenario(image, scenario):
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+scenario={scenario}"],
        capture_output=True,
        text=True,
        timeout=120,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert figure("failures", output) == 0, output
    assert figure("unknown_outputs", output) == 0, output


@pytest.mark.parametrize("scenario", SCENARIOS)
def test_rtl(compiled, scenario):
    run_scenario(compiled, scenario)


@pytest.mark.parametrize("scenario", SCENARIOS)
def test_gates(compiled_gates, scenario):
    run_scenario(compiled_gates, scenario)
