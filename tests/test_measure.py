import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402

PERIOD = 100e-9
VDD = 1.8
BURST = 5  # one pump cycle in five


def square(t, high_from, high_to):
    """A 0 to VDD pulse with 1 ns edges, high between high_from and high_to within one period."""
    phase = t % PERIOD
    if phase < high_from or phase > high_to + 1e-9:
        return 0.0
    if phase < high_from + 1e-9:
        return VDD * (phase - high_from) / 1e-9
    if phase > high_to:
        return VDD * (1 - (phase - high_to) / 1e-9)
    return VDD


def steady_table(stop=6e-6, step=1e-9, extra=None, settle=1e-6, phase=0, first_pump=0, burst=BURST):
    """One pump cycle in burst, in the cycles phase, phase + burst, ... from first_pump on.

    count is the bench's burst counter, which counts burst starts from settle on.
    """
    count = int(round(stop / step)) + 1
    table = {name: [] for name in ("time", "clk", "clkc", "clkp", "vout", "vout_preset", "count",
                                   "ivdd", "vdd", "v1",
                                   "pa", "pb", "qa", "qb", "ra", "rb", "fb", "vref",
                                   "s1_pw", "s1_dnw", "s2_pw", "s2_dnw", "isub", "idiv")}
    for stage in (1, 2):
        for node in ("a", "b", "ga", "gb", "ha", "hb", "wr", "wa", "wb"):
            table[f"s{stage}_{node}"] = []
    for index in range(count):
        t = index * step
        cycle = int(t // PERIOD)
        pumping = cycle % burst == phase and cycle >= first_pump
        starts = [edge for edge in range(first_pump, cycle + 1) if edge % burst == phase
                  and settle <= edge * PERIOD + 2.5e-9 <= t]
        ripple = 2 * math.pi * t / (burst * PERIOD)
        table["time"].append(t)
        table["clk"].append(square(t, 0.0, 50e-9))
        table["clkc"].append(square(t, 10e-9, 52e-9))  # evaluates from 53 ns, 50 ns before a pump edge
        table["clkp"].append(square(t, 2e-9, 50e-9) if pumping else 0.0)
        table["vout"].append(4.0 + 0.03 * math.sin(ripple))
        table["vout_preset"].append(4.0)
        table["count"].append(float(len(starts)))
        table["ivdd"].append(-(10e-6 + 5e-6 * math.cos(ripple)))
        table["vdd"].append(VDD)
        table["v1"].append(3.5)
        table["pa"].append(VDD)
        table["pb"].append(0.0)
        table["qa"].append(0.0)
        table["qb"].append(VDD)
        table["ra"].append(0.0)
        table["rb"].append(VDD)
        table["isub"].append(-0.01e-6)  # 0.01 uA into the substrate
        table["idiv"].append(0.3e-6)
        table["s1_a"].append(3.5)
        table["s1_b"].append(VDD)
        table["s1_ga"].append(VDD)
        table["s1_gb"].append(3.6)
        table["s2_a"].append(3.5)
        table["s2_b"].append(4.0)
        table["s2_ga"].append(3.5)
        table["s2_gb"].append(5.3)
        for stage, (vin, out) in ((1, (VDD, 3.5)), (2, (3.5, 4.0))):
            table[f"s{stage}_ha"].append(out - 1.6)
            table[f"s{stage}_hb"].append(out)
            table[f"s{stage}_wr"].append(vin + 1.6)
            table[f"s{stage}_wa"].append(vin + 1.6)
            table[f"s{stage}_wb"].append(vin)
        table["fb"].append(1.2)
        table["vref"].append(1.2)
        table["s1_pw"].append(VDD)
        table["s1_dnw"].append(VDD)
        table["s2_pw"].append(3.5)
        table["s2_dnw"].append(3.5)
    for name, values in (extra or {}).items():
        table[name] = values(table)
    return table


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# KNOWN ANSWERS

def test_steady_known_signal():
    figures = measure.steady(steady_table(), VDD, 2e-6, settle=1e-6)
    assert figures["vout_mean"] == pytest.approx(4.0, abs=2e-4)
    assert figures["ripple_pp"] == pytest.approx(60.0, abs=0.5)
    assert figures["supply_current"] == pytest.approx(10.0, abs=0.05)
    assert figures["efficiency_pct"] == pytest.approx(100 * 4.0 * 2e-6 / (VDD * 10e-6), rel=2e-3)
    assert figures["regulating"] == 1
    assert figures["ripple_periods"] >= 8


def decision_fb(wrong_cycle=None):
    """FB 2 mV under VREF in the period before each pump cycle and 10 mV over it otherwise; in
    the period before wrong_cycle, 15 mV over it."""
    def values(table):
        levels = []
        for t in table["time"]:
            cycle = int(t // PERIOD) + 1  # the cycle that this period's evaluation decides
            if cycle == wrong_cycle:
                levels.append(1.215)
            else:
                levels.append(1.198 if cycle % BURST == 0 else 1.21)
        return levels
    return values


def test_decision_overlap_known_answer():
    table = steady_table(extra={"fb": decision_fb()})
    assert measure.decision_overlap(table, VDD, 1e-6, 6e-6) == pytest.approx(-12.0, abs=0.1)


def test_decision_overlap_finds_a_wrong_decision():
    table = steady_table(extra={"fb": decision_fb(wrong_cycle=30)})
    assert measure.decision_overlap(table, VDD, 1e-6, 6e-6) == pytest.approx(5.0, abs=0.1)


def test_decision_overlap_counts_the_burst_that_opens_the_window():
    # The window from 1.5 to 2.0 us holds one ripple period, and its only pumping evaluations
    # come before 1.5 us and at 1.953 us.
    table = steady_table(extra={"fb": decision_fb(wrong_cycle=15)})
    assert measure.decision_overlap(table, VDD, 1.5e-6, 2.0e-6) == pytest.approx(5.0, abs=0.1)


def test_decision_overlap_needs_the_comparator_clock():
    table = steady_table()
    del table["clkc"]
    with pytest.raises(measure.MeasureError):
        measure.decision_overlap(table, VDD, 1e-6, 6e-6)


def test_window_is_whole_ripple_periods():
    table = steady_table()
    start, stop, periods, _ = measure.ripple_window(
        table["time"], table["clk"], table["clkp"], 0.9, 1.05e-6)
    assert start == pytest.approx(1.5e-6 + 2.5e-9, abs=1e-10)
    assert (stop - start) == pytest.approx(periods * BURST * PERIOD, abs=1e-10)


def test_burst_starts_skip_edges_inside_a_burst():
    edges = [0.0, 1e-7, 2e-7, 6e-7, 7e-7, 1.5e-6]
    assert measure.burst_starts(edges, 1e-7) == [0.0, 6e-7, 1.5e-6]


def test_no_skipping_falls_back_to_clock_periods():
    table = steady_table(stop=2e-6)
    table["clkp"] = [value for value in table["clk"]]
    start, stop, periods, regulating = measure.ripple_window(
        table["time"], table["clk"], table["clkp"], 0.9, 0.5e-6)
    assert not regulating and periods == 0
    assert (stop - start) == pytest.approx(round((stop - start) / PERIOD) * PERIOD, abs=1e-10)


def test_supply_sign_is_checked_through_efficiency():
    table = steady_table()
    table["ivdd"] = [-value for value in table["ivdd"]]
    figures = measure.steady(table, VDD, 2e-6, settle=1e-6)
    assert figures["supply_current"] < 0 and figures["efficiency_pct"] < 0


def test_startup_known_times():
    count = 12001
    time = [index * 1e-9 for index in range(count)]
    table = steady_table(stop=12e-6)
    table["en"] = [VDD if t >= 1e-6 else 0.0 for t in time]
    table["ready"] = [VDD if t >= 5e-6 else 0.0 for t in time]
    figures = measure.startup(table, VDD, settle=1e-6)
    assert figures["t_start"] == pytest.approx(4.0, abs=2e-3)
    assert figures["vout_settled"] == pytest.approx(4.0, abs=2e-4)


def startup_table():
    """EN rises at 1 us and READY at 5 us in the steady signal, with 0.01 uA into the substrate."""
    table = steady_table(stop=12e-6)
    table["en"] = [VDD if t >= 1e-6 else 0.0 for t in table["time"]]
    table["ready"] = [VDD if t >= 5e-6 else 0.0 for t in table["time"]]
    return table


def pulse(t, start, stop, height):
    return height if start <= t < stop else 0.0


def test_charge_between_known_answer():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    current = [0.0, 2e-6, 2e-6, 0.0]
    assert measure.charge_between(time, current, 0.0, 3e-6) == pytest.approx(4e-12, rel=1e-9)
    assert measure.charge_between(time, current, 0.5e-6, 1.5e-6) == pytest.approx(1.75e-12, rel=1e-9)


def test_substrate_charge_from_enable_to_ready():
    table = startup_table()
    # 1 uA for 50 ns after the first lift adds 0.05 pC; the pulses before EN and after READY
    # lie outside the span.
    table["isub"] = [value - pulse(t, 1.1e-6, 1.15e-6, 1e-6) - pulse(t, 0.2e-6, 0.3e-6, 1e-6)
                     - pulse(t, 6e-6, 6.5e-6, 1e-6) for t, value in zip(table["time"], table["isub"])]
    figures = measure.startup(table, VDD, settle=1e-6)
    assert figures["substrate_charge_pc"] == pytest.approx(0.04 + 0.05, abs=2e-3)


def test_forward_bias_from_enable_to_ready():
    table = startup_table()
    # 0.4 V over the rail after EN, 0.9 V before it and 0.8 V after READY.
    table["s1_wb"] = [rail + (0.4 if 2e-6 <= t <= 2.01e-6 else 0.9 if t < 0.5e-6 else
                              0.8 if t > 6e-6 else -1.0)
                      for t, rail in zip(table["time"], table["s1_wr"])]
    figures = measure.startup(table, VDD, settle=1e-6)
    assert figures["fwd_enable_to_ready"] == pytest.approx(0.4, abs=1e-9)


def sequence_table():
    """A disable from 5 to 6 us, READY at 0.3 and 6.5 us, and 5 uA from 8 us on."""
    table = steady_table(stop=12e-6)
    time = table["time"]
    table["en"] = [0.0 if 5e-6 <= t < 6e-6 else VDD for t in time]
    table["iload"] = [5e-6 if t >= 8e-6 else 0.0 for t in time]
    table["ready"] = [VDD if 0.3e-6 <= t < 5e-6 or t >= 6.5e-6 else 0.0 for t in time]
    return table


def test_sequence_windows_follow_enable_and_load():
    table = sequence_table()
    windows, at_ready, on_skip, disabled = measure.sequence(table, VDD, settle=0.5e-6)
    assert [round(load * 1e6, 3) for load, _ in windows] == [0.0, 0.0, 5.0]
    assert all(value == pytest.approx(4.0, abs=2e-3) for _, value in windows)
    assert len(at_ready) == 2
    assert on_skip == [1]
    assert len(disabled) == 1 and disabled[0][0] == pytest.approx(5e-6, abs=2e-9)
    assert disabled[0][2] == pytest.approx(10.0, abs=5.0)


def test_window_after_a_load_step_opens_at_the_step():
    table = sequence_table()
    time = table["time"]
    # 0.1 V low for the first 0.5 us after the step, and 4.0 V after it.
    table["vout"] = [3.9 if 8e-6 <= t < 8.5e-6 else 4.0 for t in time]
    windows, _, _, _ = measure.sequence(table, VDD, settle=0.5e-6)
    whole = 11.5025e-6 - 8.0025e-6  # the last burst start in the record
    assert windows[2][1] == pytest.approx(4.0 - 0.1 * 0.4975e-6 / whole, abs=1e-4)


def test_load_ramp_joins_the_span_after_it():
    time = [index * 1e-9 for index in range(4001)]
    enable = [VDD] * len(time)
    load = [min(max((t - 2e-6) / 10e-9, 0.0), 1.0) * 5e-6 for t in time]
    spans = measure.segments(time, enable, load, VDD)
    assert len(spans) == 2
    assert spans[1][0] == pytest.approx(2e-6, abs=2e-9)
    assert spans[1][3] == pytest.approx(5e-6)


@pytest.mark.parametrize("pumping, expected", [(True, 0), (False, 1)])
def test_disable_on_a_skipped_cycle(pumping, expected):
    table = steady_table(stop=1e-6)
    time = table["time"]
    table["clkp"] = [square(t, 2e-9, 50e-9) if pumping and 500e-9 <= t < 600e-9 else 0.0 for t in time]
    table["en"] = [VDD if t < 575e-9 else 0.0 for t in time]
    assert measure.disables_on_skip(table, VDD) == [expected]


def no_reference_table(pump_from=None, ready_from=None, stop=7e-6, enable_at=1e-6):
    time = [index * 1e-9 for index in range(int(round(stop / 1e-9)) + 1)]
    pumping = [pump_from is not None and t >= pump_from for t in time]
    return {
        "time": time,
        "clk": [square(t, 0.0, 50e-9) for t in time],
        "clkp": [square(t, 2e-9, 50e-9) if pump else 0.0 for t, pump in zip(time, pumping)],
        "en": [VDD if t >= enable_at else 0.0 for t in time],
        "ready": [VDD if ready_from is not None and t >= ready_from else 0.0 for t in time],
        "vout": [0.1] * len(time),
        "below": [VDD if pump else 0.0 for pump in pumping],
    }


def test_no_reference_quiet_run_gives_zero():
    figures = measure.no_reference(no_reference_table(), VDD)
    assert figures["pump_edges"] == 0
    assert figures["ready_rises"] == 0
    assert figures["clock_edges"] == 60


def test_no_reference_counts_only_after_enable():
    table = no_reference_table(pump_from=0.5e-6, ready_from=6.05e-6)
    table["ready"] = [VDD if 0.2e-6 <= t < 0.4e-6 or t >= 6.05e-6 else 0.0 for t in table["time"]]
    figures = measure.no_reference(table, VDD)
    assert figures["pump_edges"] == 60
    assert figures["ready_rises"] == 1


def test_no_reference_counts_a_burst():
    table = no_reference_table()
    table["clkp"] = [square(t, 2e-9, 50e-9) if 2e-6 <= t < 3.5e-6 else 0.0 for t in table["time"]]
    assert measure.no_reference(table, VDD)["pump_edges"] == 15


# WORST OF SEVERAL

@pytest.mark.parametrize("stage_node, other_node", [("s1_b", "s2_b"), ("s2_b", "s1_b")])
def test_forward_bias_takes_the_worst_in_either_order(stage_node, other_node):
    table = steady_table(stop=1e-6)
    rail = {"s1_b": "s1_wr", "s2_b": "s2_wr"}
    table[stage_node] = [value + 0.3 for value in table[rail[stage_node]]]
    table[other_node] = [value + 0.1 for value in table[rail[other_node]]]
    figures = measure.junction_bias(table, 0.0, 1e-6)
    assert figures["fwd_pdrain_nwell"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("high, low", [("s1_a", "s2_hb"), ("s2_hb", "s1_a")])
def test_forward_bias_from_enable_takes_the_worst_in_either_order(high, low):
    table = startup_table()
    for node, bias in ((high, 0.7), (low, 0.3)):
        rail = f"{node[:2]}_wr"
        table[node] = [value + (bias if 3e-6 <= t <= 3.01e-6 else -1.0)
                       for t, value in zip(table["time"], table[rail])]
    figures = measure.startup(table, VDD, settle=1e-6)
    assert figures["fwd_enable_to_ready"] == pytest.approx(0.7, abs=1e-9)


def test_substrate_share_of_the_delivered_current():
    figures = measure.steady(steady_table(), VDD, 2e-6, settle=1e-6)
    assert figures["substrate_current"] == pytest.approx(0.01, abs=1e-6)
    assert figures["substrate_pct"] == pytest.approx(100 * 0.01 / 2.3, rel=1e-4)


def test_first_lift_reads_only_the_first_period_of_a_burst():
    table = steady_table()
    time = table["time"]
    # 0.4 V over the rail in the first pump period of each burst, 0.7 V two periods later.
    table["s2_a"] = [rail + (0.4 if t % (BURST * PERIOD) < 60e-9 else
                             0.7 if 200e-9 < t % (BURST * PERIOD) < 260e-9 else -1.0)
                     for t, rail in zip(time, table["s2_wr"])]
    figures = measure.steady(table, VDD, 2e-6, settle=1e-6)
    assert figures["fwd_first_lift"] == pytest.approx(0.4, abs=1e-9)
    assert figures["fwd_pdrain_nwell"] == pytest.approx(0.7, abs=1e-9)


def test_divider_capacitor_counts_in_the_mim_stress():
    table = steady_table(stop=1e-6)
    table["fb"] = [-2.0] * len(table["time"])
    assert measure.stress(table, 0.0, 1e-6)["max_vmim"] == pytest.approx(4.03 + 2.0, abs=1e-3)


@pytest.mark.parametrize("high_stage", [1, 2])
def test_gate_stress_takes_the_worst_in_either_order(high_stage):
    table = steady_table(stop=1e-6)
    low_stage = 3 - high_stage
    base = {1: VDD, 2: 3.5}
    table[f"s{high_stage}_ga"] = [base[high_stage] + 4.5] * len(table["time"])
    table[f"s{low_stage}_ga"] = [base[low_stage] + 2.0] * len(table["time"])
    figures = measure.stress(table, 0.0, 1e-6)
    assert figures["max_vgs_hv"] == pytest.approx(4.5, abs=1e-9)


# BAD INPUT

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "steady.dat"
    write_table(path, steady_table(stop=0.2e-6))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "steady.dat"
    write_table(path, steady_table(stop=0.2e-6))
    with open(path, "a") as handle:
        handle.write("1.0 2.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_missing_column_fails():
    table = steady_table(stop=1e-6)
    del table["clkp"]
    with pytest.raises(measure.MeasureError):
        measure.steady(table, VDD, 0.0, settle=0.1e-6)


@pytest.mark.parametrize("name", ["clkp", "ready", "en", "below"])
def test_no_reference_missing_column_fails(name):
    table = no_reference_table()
    del table[name]
    with pytest.raises(measure.MeasureError):
        measure.no_reference(table, VDD)


def test_no_reference_without_enable_fails():
    with pytest.raises(measure.MeasureError):
        measure.no_reference(no_reference_table(enable_at=8e-6), VDD)


def test_no_reference_short_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.no_reference(no_reference_table(stop=4e-6), VDD)


def test_no_reference_stopped_clock_fails():
    table = no_reference_table()
    table["clk"] = [value if t < 2e-6 else 0.0 for t, value in zip(table["time"], table["clk"])]
    with pytest.raises(measure.MeasureError):
        measure.no_reference(table, VDD)


@pytest.mark.parametrize("name", ["isub", "s2_wb", "s1_ha"])
def test_startup_missing_column_fails(name):
    table = startup_table()
    del table[name]
    with pytest.raises(measure.MeasureError):
        measure.startup(table, VDD, settle=1e-6)


def test_startup_command_line_fails_on_garbled_current(tmp_path):
    path = tmp_path / "startup.dat"
    write_table(path, startup_table())
    script = os.path.join(ROOT, "scripts", "measure.py")
    good = subprocess.run([sys.executable, script, "startup", "--table", str(path), "--vdd", "1.8",
                           "--settle", "1e-6"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "substrate_charge_pc = 0.04" in good.stdout and "fwd_enable_to_ready = " in good.stdout
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[lines[0].split().index("isub")] = "nan?"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    bad = subprocess.run([sys.executable, script, "startup", "--table", str(path), "--vdd", "1.8",
                          "--settle", "1e-6"], capture_output=True, text=True)
    assert bad.returncode != 0 and "not numeric" in bad.stderr


def test_charge_between_needs_a_span():
    with pytest.raises(measure.MeasureError):
        measure.charge_between([0.0, 1e-6], [1e-6, 1e-6], 0.5e-6, 0.5e-6)


def test_lost_presets_fail():
    table = steady_table()
    table["vout"][0] = 0.03
    with pytest.raises(measure.MeasureError):
        measure.steady(table, VDD, 2e-6, settle=1e-6)


# With no load a burst start follows at least 1 us of skipped cycles, so these tables pump one
# cycle in twelve.
SKIPPING = 12


def test_no_load_window_opens_at_the_first_burst_of_the_loop():
    table = steady_table(stop=6.5e-6, settle=0.0, first_pump=SKIPPING, burst=SKIPPING)
    figures = measure.steady(table, VDD, 0.0, settle=0.0)
    assert figures["window_us"] == pytest.approx(4 * SKIPPING * PERIOD * 1e6, abs=1e-3)
    assert figures["ripple_periods"] == 4


def test_burst_of_the_first_decision_is_left_out():
    table = steady_table(stop=5.5e-6, settle=0.15e-6, phase=1, burst=SKIPPING)
    figures = measure.steady(table, VDD, 0.0, settle=0.15e-6)
    assert figures["window_us"] == pytest.approx(3 * SKIPPING * PERIOD * 1e6, abs=1e-3)
    assert figures["ripple_periods"] == 3
    # The 1 us gap alone leaves it out, as the bench's counter does with its empty timer.
    assert measure.steady(table, VDD, 0.0, settle=0.0)["window_us"] == figures["window_us"]


def test_no_load_bursts_need_a_long_skip():
    table = steady_table(burst=BURST)
    with pytest.raises(measure.MeasureError, match="fewer than two pump bursts"):
        measure.steady(table, VDD, 0.0, settle=0.0)
    assert measure.steady_gap(0.0) == 1e-6
    assert measure.steady_gap(5e-6) == 0.0


def test_burst_starts_after_a_long_skip():
    edges = [0.0, 2e-7, 4e-7, 6e-7, 2e-6, 2.1e-6, 3.5e-6]
    assert measure.burst_starts(edges, 1e-7) == [0.0, 2e-7, 4e-7, 6e-7, 2e-6, 3.5e-6]
    assert measure.burst_starts(edges, 1e-7, gap=1e-6) == [0.0, 2e-6, 3.5e-6]


def test_burst_counter_stopped_half_a_step_short_agrees():
    table = steady_table()
    table["count"][-1] -= 0.49
    assert measure.steady(table, VDD, 2e-6, settle=1e-6)["regulating"] == 1


@pytest.mark.parametrize("error", [-1.0, 1.0])
def test_burst_counter_that_disagrees_fails(error):
    table = steady_table()
    table["count"][-1] += error
    with pytest.raises(measure.MeasureError, match="counted"):
        measure.steady(table, VDD, 2e-6, settle=1e-6)


def test_preset_is_read_from_the_table():
    table = steady_table()
    table["vout_preset"] = [4.07] * len(table["time"])
    assert measure.steady(table, VDD, 2e-6, settle=1e-6)["vout_mean"] == pytest.approx(4.0, abs=2e-4)
    table["vout_preset"] = [4.2] * len(table["time"])
    with pytest.raises(measure.MeasureError, match="preset"):
        measure.steady(table, VDD, 2e-6, settle=1e-6)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.steady(steady_table(stop=0.6e-6), VDD, 0.0, settle=0.1e-6)


def test_command_line_prints_figures_and_fails_on_bad_input(tmp_path):
    path = tmp_path / "steady.dat"
    write_table(path, steady_table(stop=3e-6, settle=0.5e-6))
    script = os.path.join(ROOT, "scripts", "measure.py")
    good = subprocess.run([sys.executable, script, "steady", "--table", str(path), "--vdd", "1.8",
                           "--iload", "2e-6", "--settle", "0.5e-6"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "vout_mean = 4" in good.stdout
    bad = subprocess.run([sys.executable, script, "steady", "--table", str(tmp_path / "none.dat"),
                          "--vdd", "1.8", "--iload", "0"], capture_output=True, text=True)
    assert bad.returncode != 0 and "cannot read" in bad.stderr


def test_command_line_no_reference(tmp_path):
    path = tmp_path / "no_reference.dat"
    write_table(path, no_reference_table())
    script = os.path.join(ROOT, "scripts", "measure.py")
    good = subprocess.run([sys.executable, script, "no_reference", "--table", str(path), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "pump_edges = 0\n" in good.stdout and "ready_rises = 0\n" in good.stdout
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    bad = subprocess.run([sys.executable, script, "no_reference", "--table", str(path), "--vdd", "1.8"],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "not numeric" in bad.stderr
    missing = subprocess.run([sys.executable, script, "no_reference", "--table", str(tmp_path / "none.dat"),
                              "--vdd", "1.8"], capture_output=True, text=True)
    assert missing.returncode != 0 and "cannot read" in missing.stderr


def test_first_burst_is_left_out_of_the_steady_window():
    table = steady_table()
    whole = measure.ripple_window(table["time"], table["clk"], table["clkp"], 0.9, 1.05e-6)
    later = measure.ripple_window(table["time"], table["clk"], table["clkp"], 0.9, 1.05e-6, skip=1)
    assert later[0] == pytest.approx(whole[0] + BURST * PERIOD, abs=1e-10)
    assert later[2] == whole[2] - 1


# SUPPLY STEP

LOW, HIGH = 1.62, 1.98
STEP_SETTLE = 1e-6


def stepped_supply(t):
    """1.62 V, a 0.2 us ramp at 4 us to 1.98 V, and a ramp back at 8.2 us."""
    if t < 4e-6:
        return LOW
    if t < 4.2e-6:
        return LOW + (HIGH - LOW) * (t - 4e-6) / 0.2e-6
    if t < 8.2e-6:
        return HIGH
    if t < 8.4e-6:
        return HIGH - (HIGH - LOW) * (t - 8.2e-6) / 0.2e-6
    return LOW


def supply_step_table(bumps=()):
    """Output at 4.0, 4.1 and 3.9 V in the three levels, and flying nodes 1 V under their rails.

    bumps holds (node, start, height over the rail), each 50 ns long.
    """
    table = steady_table(stop=12.4e-6, step=2e-9)
    time = table["time"]
    table["vdd"] = [stepped_supply(t) for t in time]
    base = [4.0 if t < 4.1e-6 else 4.1 if t < 8.3e-6 else 3.9 for t in time]
    table["vout"] = [level + (value - 4.0) for level, value in zip(base, table["vout"])]
    table["vout"] = [3.7 if 0.5e-6 <= t < 0.52e-6 else value for t, value in zip(time, table["vout"])]
    for stage in (1, 2):
        for node in ("a", "b"):
            table[f"s{stage}_{node}"] = [rail - 1.0 for rail in table[f"s{stage}_wr"]]
    for node, start, height in bumps:
        rail = table[f"{node[:2]}_wr"]
        table[node] = [rail[index] + height if start <= t < start + 50e-9 else value
                       for index, (t, value) in enumerate(zip(time, table[node]))]
    return table


def test_supply_levels_skip_the_ramps():
    table = supply_step_table()
    levels = measure.supply_levels(table["time"], table["vdd"], shortest=STEP_SETTLE)
    assert [round(level, 3) for _, _, level in levels] == [LOW, HIGH, LOW]
    assert levels[0][1] == pytest.approx(4e-6, abs=3e-9)
    assert levels[1][0] == pytest.approx(4.2e-6, abs=3e-9)
    assert levels[2][0] == pytest.approx(8.4e-6, abs=3e-9)


def test_supply_step_known_windows():
    windows, extremes, steps = measure.supply_step(
        supply_step_table(bumps=[("s1_a", 2e-6, 0.9), ("s1_a", 5e-6, 0.7), ("s2_b", 9e-6, 0.3)]),
        VDD, STEP_SETTLE)
    assert [round(level, 3) for level, _ in windows] == [LOW, HIGH, LOW]
    assert [value for _, value in windows] == pytest.approx([4.0, 4.1, 3.9], abs=2e-4)
    assert extremes["vout_min"] == pytest.approx(3.87, abs=1e-3)
    assert extremes["vout_max"] == pytest.approx(4.13, abs=1e-3)
    assert [(round(before, 3), round(after, 3)) for before, after, _ in steps] == [(LOW, HIGH), (HIGH, LOW)]
    assert [value for _, _, value in steps] == pytest.approx([0.7, 0.3], abs=1e-9)


@pytest.mark.parametrize("first, second", [("s1_b", "s2_a"), ("s2_a", "s1_b")])
def test_forward_bias_after_a_step_takes_the_worst_in_either_order(first, second):
    table = supply_step_table(bumps=[(first, 5e-6, 0.7), (second, 6e-6, 0.4)])
    _, _, steps = measure.supply_step(table, VDD, STEP_SETTLE)
    assert steps[0][2] == pytest.approx(0.7, abs=1e-9)
    assert steps[1][2] == pytest.approx(-1.0, abs=1e-9)


def test_supply_that_never_steps_fails():
    table = supply_step_table()
    table["vdd"] = [LOW] * len(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.supply_step(table, VDD, STEP_SETTLE)


def test_supply_step_without_supply_column_fails():
    table = supply_step_table()
    del table["vdd"]
    with pytest.raises(measure.MeasureError):
        measure.supply_step(table, VDD, STEP_SETTLE)


def test_supply_step_command_line(tmp_path):
    path = tmp_path / "supply_step.dat"
    write_table(path, supply_step_table(bumps=[("s1_a", 5e-6, 0.7)]))
    script = os.path.join(ROOT, "scripts", "measure.py")
    good = subprocess.run([sys.executable, script, "supply_step", "--table", str(path), "--vdd", "1.62",
                           "--settle", "1e-6"], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert good.stdout.count("vout_window = ") == 3
    assert good.stdout.count("fwd_after_step = ") == 2
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    bad = subprocess.run([sys.executable, script, "supply_step", "--table", str(path), "--vdd", "1.62",
                          "--settle", "1e-6"], capture_output=True, text=True)
    assert bad.returncode != 0 and "not numeric" in bad.stderr


# DISABLED SUPPLY

# EN falls at 1.0303 and 5.0471 us, off the clock's phase, and rises at 4.0127 us.
DISABLED_SPANS = [(1.0303e-6, 4.0127e-6, 1.0e-6), (5.0471e-6, None, 0.25e-6)]
ENABLED_CURRENT = 30e-6
TRANSIENT_CURRENT = 50e-6


def disabled_table(spans=DISABLED_SPANS, stop=7.5e-6, step=1e-9, clock_until=None):
    """EN high except in spans, each (fall, rise or None, mean current while low).

    While EN is low the supply draws its mean as a 20 ns pulse of five times it at the start
    of each clock period, so a window that is not whole periods reads it wrongly, and a
    transient of TRANSIENT_CURRENT for the first 0.4 us after each fall.
    """
    table = {name: [] for name in ("time", "clk", "en", "ivdd")}
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        low = [(fall, mean) for fall, rise, mean in spans if fall <= t and (rise is None or t < rise)]
        running = clock_until is None or t < clock_until
        table["time"].append(t)
        table["clk"].append(square(t, 5e-9, 54e-9) if running else 0.0)
        table["en"].append(0.0 if low else VDD)
        if low:
            fall, mean = low[0]
            drawn = 5 * mean if (t - 5e-9) % PERIOD < 20e-9 and running else (0.0 if running else mean)
            if t - fall < 0.4e-6:
                drawn = TRANSIENT_CURRENT
        else:
            drawn = ENABLED_CURRENT
        table["ivdd"].append(-drawn)
    return table


def test_disabled_currents_known_answer():
    spans = measure.disabled_currents(disabled_table(), VDD)
    assert len(spans) == 2
    for (fall, end, current), (expected_fall, expected_rise, mean) in zip(spans, DISABLED_SPANS):
        assert fall == pytest.approx(expected_fall, abs=2e-9)
        assert end == pytest.approx(expected_rise if expected_rise else 7.5e-6, abs=2e-9)
        assert current == pytest.approx(mean * 1e6, rel=0.01)


def test_disabled_currents_in_either_order():
    swapped = [(1.0303e-6, 4.0127e-6, 0.25e-6), (5.0471e-6, None, 1.0e-6)]
    currents = [current for *_, current in measure.disabled_currents(disabled_table(swapped), VDD)]
    assert currents == pytest.approx([0.25, 1.0], rel=0.01)


def test_disabled_currents_leave_out_the_settling():
    early = measure.disabled_currents(disabled_table(), VDD, settle=0.1e-6)
    assert early[0][2] > 2.0


def test_disabled_currents_with_the_clock_stopped():
    table = disabled_table(clock_until=5.2e-6)
    currents = [current for *_, current in measure.disabled_currents(table, VDD)]
    assert currents == pytest.approx([1.0, 0.25], rel=0.01)


def test_disabled_currents_skip_the_operating_point_span():
    table = disabled_table(spans=[(0.0, 0.2e-6, 3e-6)] + DISABLED_SPANS)
    assert table["en"][0] == 0.0
    currents = [current for *_, current in measure.disabled_currents(table, VDD)]
    assert currents == pytest.approx([1.0, 0.25], rel=0.01)


def test_disabled_currents_need_a_fall_of_enable():
    with pytest.raises(measure.MeasureError):
        measure.disabled_currents(disabled_table(spans=[]), VDD)


def test_disabled_currents_short_span_fails():
    with pytest.raises(measure.MeasureError):
        measure.disabled_currents(disabled_table(spans=[(1.0303e-6, 1.4e-6, 1e-6)]), VDD)


def test_disabled_currents_clock_stopping_inside_the_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.disabled_currents(disabled_table(clock_until=5.6e-6), VDD)


def test_disabled_currents_supply_sign_is_checked():
    table = disabled_table()
    table["ivdd"] = [-value for value in table["ivdd"]]
    with pytest.raises(measure.MeasureError):
        measure.disabled_currents(table, VDD)


@pytest.mark.parametrize("name", ["time", "clk", "en", "ivdd"])
def test_disabled_currents_missing_column_fails(name):
    table = disabled_table()
    del table[name]
    with pytest.raises(measure.MeasureError):
        measure.disabled_currents(table, VDD)
