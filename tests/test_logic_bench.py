import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import logic_bench  # noqa: E402

CASE_OUTPUT = """FAIL    1205.0 ns: CLKP 1, expected 0
vout_at_ready = 3.9812
failures = 2
unknown_outputs = 1
tb/logic_tb.sv:400: $finish called at 40000000 (1ps)
"""


# OUTPUT

def test_case_figures_of_known_output():
    figures = logic_bench.case_figures(CASE_OUTPUT)
    assert figures == {"vout_at_ready": pytest.approx(3.9812), "failures": 2, "unknown_outputs": 1}


@pytest.mark.parametrize("name", ["failures", "unknown_outputs"])
def test_missing_count_fails(name):
    text = "\n".join(line for line in CASE_OUTPUT.splitlines() if not line.startswith(name))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_figures(text)


@pytest.mark.parametrize("garbled", ["failures = two", "failures = ", "failures = 1.5",
                                     "failures = -1", "unknown_outputs = x"])
def test_garbled_count_fails(garbled):
    name = garbled.split()[0]
    text = "\n".join(garbled if line.startswith(name) else line for line in CASE_OUTPUT.splitlines())
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_figures(text)


def test_garbled_figure_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_figures(CASE_OUTPUT.replace("3.9812", "nan"))


def test_count_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_figures(CASE_OUTPUT + "failures = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.case_figures("")


def test_totals_add_every_case_in_either_order():
    results = [("rtl", "logic", "a", {"failures": 0, "unknown_outputs": 3}),
               ("gates", "logic", "a", {"failures": 5, "unknown_outputs": 0}),
               ("gates", "reset", "b", {"failures": 1, "unknown_outputs": 2})]
    assert logic_bench.totals(results) == {"failures": 6, "unknown_outputs": 5}
    assert logic_bench.totals(results[::-1]) == {"failures": 6, "unknown_outputs": 5}


def test_output_levels_pick_the_extremes_in_either_order():
    results = [("rtl", "logic", "a", {"failures": 0, "unknown_outputs": 0, "vout_at_ready": 4.01,
                                      "vout_lowest": 3.95, "vout_highest": 4.05}),
               ("gates", "logic", "b", {"failures": 0, "unknown_outputs": 0, "vout_at_ready": 3.99,
                                        "vout_lowest": 3.97, "vout_highest": 4.11}),
               ("rtl", "reset", "c", {"failures": 0, "unknown_outputs": 0})]
    expected = {"vout_at_ready": 3.99, "vout_lowest": 3.95, "vout_highest": 4.11}
    assert logic_bench.output_levels(results) == pytest.approx(expected)
    assert logic_bench.output_levels(results[::-1]) == pytest.approx(expected)


# TOOLS

def test_missing_tool_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tool("iverilog")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.netlists()


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  wire a = ;\nendmodule\n")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.compile_image(str(tmp_path / "broken.vvp"), [str(source)], [])


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.compile_image(str(tmp_path / "none.vvp"), [str(tmp_path / "absent.sv")], [])


def test_crashed_case_fails(tmp_path):
    source = tmp_path / "crash.sv"
    source.write_text('module crash;\n  initial begin\n    $display("failures = 0");\n'
                      '    $display("unknown_outputs = 0");\n    $fatal(1, "stop");\n  end\nendmodule\n')
    image = logic_bench.compile_image(str(tmp_path / "crash.vvp"), [str(source)], [])
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_case(image, "any", str(tmp_path / "crash.log"))


# RESET TEST

@pytest.mark.parametrize("case", logic_bench.BENCHES["reset"][3])
def test_reset_of_rtl(tmp_path, case):
    testbench = os.path.join(ROOT, logic_bench.BENCHES["reset"][0])
    image = logic_bench.compile_image(str(tmp_path / "reset.vvp"),
                                      [os.path.join(ROOT, logic_bench.RTL), testbench], [])
    figures = logic_bench.run_case(image, case, str(tmp_path / "reset.log"))
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_reset_counts_a_flop_without_reset(tmp_path):
    with open(os.path.join(ROOT, logic_bench.RTL)) as handle:
        text = handle.read()
    broken = tmp_path / "pulse_skip.sv"
    reset = "always_ff @(posedge clock or negedge EN)"
    assert text.count(reset) == 1
    broken.write_text(text.replace(reset, "always_ff @(posedge clock)"))
    testbench = os.path.join(ROOT, logic_bench.BENCHES["reset"][0])
    image = logic_bench.compile_image(str(tmp_path / "reset.vvp"), [str(broken), testbench], [])
    assert logic_bench.run_case(image, "clock_unknown", str(tmp_path / "reset.log"))["unknown_outputs"] > 0
