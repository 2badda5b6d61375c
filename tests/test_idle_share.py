import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import idle_rest  # noqa: E402
import idle_share  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9
VDD = 1.8
BURST = 12  # a no-load burst start follows at least 1 us of skipped cycles
BLOCK_CURRENTS = {"pump": 0.25e-6, "clock": 0.75e-6, "comparator": 1.0e-6, "logic": 1.5e-6}


def source(*parts):
    with open(os.path.join(ROOT, *parts)) as handle:
        return handle.read()


def pulse(t, pumping):
    phase = t % PERIOD
    return VDD if pumping and 2e-9 <= phase <= 50e-9 else 0.0


def idle_table(stop=8e-6, step=1e-9, currents=BLOCK_CURRENTS):
    table = {name: [] for name in ["time", "clk", "clkp", "vdd", "ivdd"]
             + [f"share_{net}" for net in currents]}
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        # Each block draws a ramp that repeats with the ripple period, so its mean is its
        # value at mid-period.
        ramp = (t % (BURST * PERIOD)) / (BURST * PERIOD) - 0.5
        table["time"].append(t)
        table["clk"].append(pulse(t, True))
        table["clkp"].append(pulse(t, int(t // PERIOD) % BURST == 0))
        table["vdd"].append(VDD)
        total = 0.0
        for net, mean in currents.items():
            value = mean * (1 + 0.4 * ramp)
            table[f"share_{net}"].append(value)
            total += value
        table["ivdd"].append(-total)
    return table


# TOP LEVEL

def test_each_block_draws_from_its_own_supply():
    variant = idle_share.split_top(source("cells", "agrafe_pump.spice"))
    head = variant.splitlines()[1]
    assert head.split()[:6] == [".subckt", "agrafe_pump_share", "VDD_PUMP", "VDD_CLOCK",
                                "VDD_COMPARATOR", "VDD_LOGIC"]
    for name, net, _ in idle_share.BLOCKS:
        line = [text for text in variant.splitlines() if text.split()[:1] == [name]][0]
        assert f"VDD_{net.upper()}" in line.split()
    body = [line.split("$")[0] for line in variant.splitlines()[2:] if not line.startswith("*")]
    assert not any(re.search(r"(?<!\S)VDD(?!\S)", line, re.IGNORECASE) for line in body)
    assert variant.rstrip().endswith(".ends agrafe_pump_share")


def test_a_new_user_of_the_supply_is_refused():
    top = source("cells", "agrafe_pump.spice").replace(
        ".ends agrafe_pump", "Cdecap VDD VSS 10p\n.ends agrafe_pump")
    with pytest.raises(idle_share.ShareError, match="Cdecap"):
        idle_share.split_top(top)


def test_a_missing_block_is_refused():
    top = re.sub(r"(?m)^Xclock .*$", "", source("cells", "agrafe_pump.spice"))
    with pytest.raises(idle_share.ShareError, match="xclock"):
        idle_share.split_top(top)


def test_a_garbled_top_level_is_refused():
    with pytest.raises(idle_share.ShareError):
        idle_share.split_top("Xcore VDD V1 pump_core\n")


# STEADY BENCH

def bench_variant(text):
    ports = idle_share.top_ports(source("cells", "agrafe_pump.spice"))
    includes = {"../cells/agrafe_pump.spice": "agrafe_pump_share.spice",
                "../cells/pump_core.spice": "../../cells/pump_core.spice",
                "burst_counter.inc": "../../benches/burst_counter.inc"}
    return idle_share.split_bench(text, ports, includes)


def test_bench_meters_each_block_and_writes_its_current():
    deck = bench_variant(source("benches", "steady.sp"))
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith("Vshare_")] == [
        "Vshare_pump vdd vdd_pump 0", "Vshare_clock vdd vdd_clock 0",
        "Vshare_comparator vdd vdd_comparator 0", "Vshare_logic vdd vdd_logic 0"]
    assert "Xdut vdd_pump vdd_clock vdd_comparator vdd_logic 0 clk en vref vout ready agrafe_pump_share" in lines
    assert ".include agrafe_pump_share.spice" in lines
    written = deck[deck.index("wrdata"):deck.index(".endc")]
    assert all(f"share_{net}" in written.split() for _, net, _ in idle_share.BLOCKS)
    assert "Vvdd vdd 0 {vdd}" in lines


def test_bench_without_wrdata_is_refused():
    text = re.sub(r"(?m)^wrdata .*$", "", source("benches", "steady.sp"))
    with pytest.raises(idle_share.ShareError, match="wrdata"):
        bench_variant(text)


def test_bench_with_an_unknown_include_is_refused():
    text = source("benches", "steady.sp").replace(".include ../cells/pump_core.spice",
                                                  ".include ../cells/other.spice")
    with pytest.raises(idle_share.ShareError, match="other.spice"):
        bench_variant(text)


# CONFIGURATION

def test_configuration_keeps_cells_and_spice_and_drops_rows():
    original = source("signoff", "agrafe_pump.toml")
    variant = idle_share.configuration(original, "build/idle_share/steady.sp")
    for part in re.split(r"(?m)^(?=\[)", original):
        if part.startswith("[[cell]]") or part.startswith("[spice]"):
            assert part.strip() in variant
    assert variant.count("[[bench]]") == 1
    assert 'deck = "build/idle_share/steady.sp"' in variant
    assert "[[spec]]" not in variant and "[[fault]]" not in variant
    assert variant.startswith('include = "signoff/agrafe_pump.limits.toml"')


def test_configuration_without_the_bench_is_refused():
    original = source("signoff", "agrafe_pump.toml").replace('name = "steady"', 'name = "calm"')
    with pytest.raises(idle_share.ShareError):
        idle_share.configuration(original, "build/idle_share/steady.sp")


# FIGURES

def test_shares_known_answer():
    currents, total, periods, window = idle_share.shares(idle_table())
    for net, mean in BLOCK_CURRENTS.items():
        assert currents[net] == pytest.approx(mean * 1e6, rel=1e-3)
    assert total == pytest.approx(3.5, rel=1e-3)
    assert periods >= 5
    assert window == pytest.approx(periods * BURST * PERIOD * 1e6, rel=1e-6)


def test_shares_that_miss_the_supply_current_fail():
    table = idle_table()
    table["ivdd"] = [value - 0.1e-6 for value in table["ivdd"]]
    with pytest.raises(MeasureError, match="the supply gives"):
        idle_share.shares(table)


def test_shares_without_a_block_column_fail():
    table = idle_table()
    del table["share_logic"]
    with pytest.raises(MeasureError, match="share_logic"):
        idle_share.shares(table)


def test_shares_of_a_garbled_table_fail(tmp_path):
    path = tmp_path / "steady.dat"
    path.write_text("time clk clkp\n0 0 0\n1e-9 0.1 zero\n")
    with pytest.raises(MeasureError, match="not numeric"):
        idle_share.shares(idle_share.read_table(str(path)))


# DEVICES AT REST

def test_every_supply_device_of_clock_gen_gets_a_meter():
    text = source("cells", "clock_gen.spice")
    variant, devices = idle_rest.metered(text)
    expected = [line.split()[0].lower() for line in text.splitlines()
                if line[:1] in ("X", "M") and re.search(r"(?<!\S)VDD(?!\S)", line.split("$")[0])]
    assert devices == expected and "xmba2p" in devices
    assert variant.count("Vmeter_") == len(devices)
    for line in variant.splitlines():
        if line[:1] == "X":
            assert not re.search(r"(?<!\S)VDD(?!\S)", line)
    assert variant.splitlines()[0].startswith(".subckt clock_gen_metered VDD VSS CLKP")


def test_device_currents_known_answer():
    time = [index * 1e-8 for index in range(301)]
    table = {"time": time, "ivdd": [-30e-9] * len(time),
             "dev_xma": [10e-9] * len(time), "dev_xmb": [20e-9] * len(time)}
    for phase in ("pa", "pb", "qa", "qb", "ra", "rb"):
        table[phase] = [0.0] * len(time)
    currents, total, _ = idle_rest.device_currents(table, ["xma", "xmb"])
    assert currents == {"xma": pytest.approx(10.0), "xmb": pytest.approx(20.0)}
    assert total == pytest.approx(30.0)
    table["ivdd"] = [-40e-9] * len(time)
    with pytest.raises(MeasureError, match="the supply gives"):
        idle_rest.device_currents(table, ["xma", "xmb"])
