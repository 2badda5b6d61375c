import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402
from model_bench import ModelError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# PRINTED FIGURES

def test_figures_known():
    text = "vout_low = 3.83\nq_out_low            =  3.2e+00 from=  6.0e-07 to=  2.0e-06\nratio = -2E-3\n"
    assert model_bench.printed_figures(text, ["vout_low", "ratio"]) == {"vout_low": 3.83, "ratio": -0.002}


@pytest.mark.parametrize("text", ["ratio = 0.3\n", "current = 0.3x\nratio = 0.3\n",
                                  "current = nan\nratio = 0.3\n", "current =\nratio = 0.3\n",
                                  "current = 0.3\ncurrent = 0.4\nratio = 0.3\n"])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ModelError):
        model_bench.printed_figures(text, ["current", "ratio"])


def test_figures_of_the_pump_deck():
    with open(os.path.join(CASES, "model_pump_core.log")) as handle:
        text = handle.read()
    figures = model_bench.printed_figures(text, ["vout_low", "q_out_low", "early_out_low"])
    assert figures == {"vout_low": 3.83221, "q_out_low": 3.21982, "early_out_low": 3.21983}


# DECK COMPOSITION

def test_compose(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title line\n.include $ROOT/cells/pump_core.spice\n.include ../cells/divider.spice\n"
                    "R1 a 0 1k\n")
    text = model_bench.compose(str(deck), "/run/header.spice", "/run/cells.spice", {"ratio": 0.3})
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:4] == [".include /run/header.spice", ".param ratio = 0.3", ".include /run/cells.spice"]
    assert lines[4] == f".include {ROOT}/cells/pump_core.spice"
    assert lines[5] == f".include {tmp_path.parent}/cells/divider.spice"


def test_compose_parameter_replaces_the_decks_own(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title line\n.param starts = {iload < 1e-6 ? 2 : 11}\n.param startsafter = 3\n"
                    ".PARAM starts=7\nR1 a 0 1k\n")
    text = model_bench.compose(str(deck), "h", "n", {"starts": 4})
    assert "? 2 : 11" not in text and "starts=7" not in text
    assert ".param starts = 4" in text
    assert ".param startsafter = 3" in text
    assert "R1 a 0 1k" in text


def test_compose_missing_deck(tmp_path):
    with pytest.raises(ModelError):
        model_bench.compose(str(tmp_path / "none.sp"), "h", "n")


# PARAMETERS

def pump_point(vout, voc=5.4, rout=48e3, ratio=3.0, offset=1.2):
    delivered = (voc - vout) / (rout * model_bench.FREQUENCY) * 1e12
    return (vout, delivered, delivered, (ratio - 1) * delivered + offset)


def test_pump_fit_known():
    points = [pump_point(3.8), pump_point(4.2)]
    fitted = model_bench.pump_parameters(points, VDD, clock_current_ua=0.1)
    assert fitted["voc"] == pytest.approx(5.4, rel=1e-9)
    assert fitted["rout_kohm"] == pytest.approx(48.0, rel=1e-9)
    assert fitted["input_ratio"] == pytest.approx(3.0, rel=1e-9)
    # 1.2 pC less the clock driver's 0.01 pC a clock, at 1.8 V
    assert fitted["switching_pj"] == pytest.approx(1.8 * 1.19, rel=1e-9)
    assert model_bench.pump_parameters(points[::-1], VDD, 0.1) == pytest.approx(fitted)


def test_pump_fit_refuses():
    with pytest.raises(ModelError):
        model_bench.pump_parameters([pump_point(3.8), pump_point(3.81)], VDD, 0.0)
    low, high = pump_point(3.8), pump_point(4.2)
    with pytest.raises(ModelError):
        model_bench.pump_parameters([(low[0],) + high[1:], (high[0],) + low[1:]], VDD, 0.0)
    with pytest.raises(ModelError):
        model_bench.pump_parameters([low], VDD, 0.0)


def test_settled():
    figures = {"early_out_low": 3.20, "late_out_low": 3.22}
    model_bench.check_settled(figures, ["out_low"])
    figures["late_out_low"] = 3.27
    with pytest.raises(ModelError):
        model_bench.check_settled(figures, ["out_low"])


def quiescent_figures(**changes):
    figures = {"clkp_skip_v": 1e-6, "below_skip_v": 2e-3, "i_clock_gen": 0.001, "i_comparator": 0.95,
               "i_logic": 1.38}
    figures.update(changes)
    return figures


def test_quiescent():
    assert model_bench.quiescent_current(quiescent_figures(), VDD) == pytest.approx(2.331)
    for changes in ({"clkp_skip_v": 1.8}, {"below_skip_v": 1.7}, {"i_logic": -1.38}):
        with pytest.raises(ModelError):
            model_bench.quiescent_current(quiescent_figures(**changes), VDD)


def test_divider():
    assert model_bench.divider_parameters(0.336, 0.3) == {"divider_ratio": 0.3, "divider_mohm": pytest.approx(12.5)}
    for current, ratio in ((0.0, 0.3), (0.336, 1.3), (0.336, -0.3)):
        with pytest.raises(ModelError):
            model_bench.divider_parameters(current, ratio)


# MODEL FIGURES

def series(cycles=1000, period=5, swing=0.04, pump_charge=10e-12, clock_charge=1e-12):
    """One pumped cycle in period, the output stepping down evenly from 4.0 + swing to 4.0 + swing/period."""
    rows, charge = [], 0.0
    for index in range(cycles):
        phase = index % period
        charge += clock_charge + (pump_charge if phase == 0 else 0.0)
        rows.append((int(phase == 0), 4.0 + swing * (period - phase) / period, charge))
    return rows


def test_model_figures_known():
    figures = model_bench.model_figures(series(), 5e-6, VDD, settle=100)
    assert figures["vout"] == pytest.approx(4.024)
    assert figures["ripple_mv"] == pytest.approx(32.0)
    # 15 pC in five clocks at 10 MHz is 30 uA
    assert figures["supply_ua"] == pytest.approx(30.0)
    assert figures["efficiency_pct"] == pytest.approx(100 * 4.024 * 5e-6 / (1.8 * 30e-6))


def test_model_figures_no_bursts():
    rows = [(1, 4.0, index * 1e-12) for index in range(1000)]
    with pytest.raises(ModelError):
        model_bench.model_figures(rows, 5e-6, VDD, settle=100)


def sweep_rows(swings):
    return {load: series(swing=swing) for load, swing in zip(model_bench.LOADS, swings)}


@pytest.mark.parametrize("rising", [True, False])
def test_sweep_worst(rising):
    swings = [0.02 + 0.002 * index for index in range(len(model_bench.LOADS))]
    if not rising:
        swings.reverse()
    printed = model_bench.sweep_figures(sweep_rows(swings), VDD)
    assert printed["model_ripple_max_mv"] == pytest.approx(max(swings) * 0.8e3)
    efficiencies = [printed[f"model_efficiency_{model_bench.load_name(load)}_pct"]
                    for load in model_bench.LOADS[1:]]
    assert printed["model_efficiency_min_pct"] == min(efficiencies)
    assert printed["model_efficiency_min_pct"] == printed["model_efficiency_0p5u_pct"]
    regulation = 1e3 * (printed["model_vout_0u"] - printed["model_vout_5u"])
    assert printed["model_load_regulation_mv"] == pytest.approx(regulation)
    assert (regulation < 0) == rising


def test_sweep_missing_load():
    rows = sweep_rows([0.04] * len(model_bench.LOADS))
    del rows[model_bench.LOADS[3]]
    with pytest.raises(ModelError):
        model_bench.sweep_figures(rows, VDD)


def test_load_names():
    assert [model_bench.load_name(load) for load in (0.0, 0.5e-6, 2.5e-6, 5e-6)] == ["0u", "0p5u", "2p5u", "5u"]


def test_vout_error():
    assert model_bench.vout_error_pct(4.04, 4.0) == pytest.approx(1.0)
    assert model_bench.vout_error_pct(3.96, 4.0) == pytest.approx(1.0)
    assert model_bench.vout_error_pct(4.0, 4.04) == pytest.approx(100 * 0.04 / 4.04)
    with pytest.raises(ModelError):
        model_bench.vout_error_pct(4.0, 0.0)


# MODEL TABLE

def test_read_sweep():
    rows = model_bench.read_sweep(os.path.join(CASES, "model_sweep.txt"))
    assert sorted(rows) == [0.0, 5e-6]
    assert len(rows[0.0]) == len(rows[5e-6]) == 8
    assert rows[5e-6][4] == (1, pytest.approx(3.947975717), pytest.approx(1.158432300e-11))


@pytest.mark.parametrize("change", [
    lambda lines: lines[:1] + lines[2:],                                  # a cycle missing
    lambda lines: [lines[0].replace("vout", "volts")] + lines[1:],        # wrong columns
    lambda lines: lines[:3] + [lines[3].replace("e+00", "x+00")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(" 0 ", " x ", 1)] + lines[4:],
    lambda lines: lines[:3] + [lines[3].rsplit(" ", 1)[0]] + lines[4:],
    lambda lines: [],
])
def test_read_sweep_garbled(tmp_path, change):
    with open(os.path.join(CASES, "model_sweep.txt")) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ModelError):
        model_bench.read_sweep(str(path))


def test_read_sweep_missing(tmp_path):
    with pytest.raises(ModelError):
        model_bench.read_sweep(str(tmp_path / "none.txt"))


# COMMAND

def test_command_without_its_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# BEHAVIOURAL MODEL IN ICARUS

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model_tb.vvp"
    sources = [os.path.join(ROOT, "models", "agrafe_pump.sv"), os.path.join(CASES, "model_tb.sv")]
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return model_bench.printed_figures(result.stdout, [
        "vout_after_half", "vout_after_cycle", "qsupply_after_cycle", "below_under_trip",
        "below_over_trip", "below_cleared", "below_unresolved", "below_resolved"])


def test_model_pump_cycle(model_run):
    # (5.4 - 4.0) / (48 kOhm * 10 MHz) is 2.917 pC, half of it before the comparator samples
    assert model_run["vout_after_half"] == pytest.approx(4.0 + 1.4 / (48e3 * 10e6) / 2 / 40e-12, abs=1e-6)
    assert model_run["vout_after_cycle"] == pytest.approx(4.0 + 1.4 / (48e3 * 10e6) / 40e-12, abs=1e-6)
    # three times the delivered charge, 2 pJ at 1.8 V, and 1 uA for two clocks
    expected = 3 * 1.4 / (48e3 * 10e6) + 2e-12 / 1.8 + 2 * 1e-6 / 10e6
    assert model_run["qsupply_after_cycle"] == pytest.approx(expected, rel=1e-6)


def test_model_comparator(model_run):
    assert model_run["below_under_trip"] == 1
    assert model_run["below_over_trip"] == 0
    assert model_run["below_cleared"] == 0
    assert model_run["below_unresolved"] == 1
    assert model_run["below_resolved"] == 0
