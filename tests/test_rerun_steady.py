import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import op_check  # noqa: E402
import rerun_steady  # noqa: E402
from idle_share import ShareError  # noqa: E402
from test_measure import BURST, PERIOD, VDD, steady_table  # noqa: E402

DECK = """title
.option seed=3 method=gear klu
.param starts = {iload < 1e-6 ? 3 : 4}
.param tstop = {iload < 1e-6 ? 45u : 12u}
.tran 5n {tstop}
.control
stop when v(stop_margin) > 0
run
.endc
"""


def run(corner, load, sample, mean):
    name = f"{corner}_iload_{load}" + (f"_sample_{sample}" if sample else "")
    return (name, corner, load, sample, {"vout_mean": mean, "decision_overlap_mv": mean - 4.0})


# DECKS

def test_patched_rewrites_each_parameter_and_adds_options():
    deck = rerun_steady.patched(DECK, {"starts": 100000, "tstop": "66u"}, [".option reltol=1e-4"])
    assert ".param starts = 100000\n" in deck and ".param tstop = 66u\n" in deck
    assert ".option seed=3 method=gear klu\n.option reltol=1e-4\n" in deck


def test_patched_refuses_a_missing_parameter():
    with pytest.raises(rerun_steady.RerunError, match="settle"):
        rerun_steady.patched(DECK, {"settle": "1u"})


def test_cut_deck_stops_at_the_operating_point():
    deck = op_check.cut_deck(DECK)
    assert ".tran 5n 0.1u\n" in deck and "stop when" not in deck
    with pytest.raises(ShareError):
        op_check.cut_deck("title\n.end\n")


# PICKS

def test_long_picks_take_the_extreme_samples_in_either_order():
    runs = [run("tt", 0.0, 0, 4.0), run("tt", 0.0, 1, 4.05), run("tt", 0.0, 2, 3.95), run("tt", 0.0, 3, 4.01),
            run("ff_hot", 0.0, 1, 4.2)]
    for ordered in (runs, runs[::-1]):
        picks = rerun_steady.long_picks(ordered, "tt", 0.0)
        assert [(label, pick[3]) for label, pick in picks] == [("nominal", 0), ("highest", 1), ("lowest", 2)]


def test_long_picks_need_samples():
    with pytest.raises(rerun_steady.RerunError):
        rerun_steady.long_picks([run("tt", 0.0, 0, 4.0)], "tt", 0.0)


def test_tolerance_picks_take_the_furthest_crossings():
    runs = [run("tt", 0.0, index, 4.0 + index * 1e-3) for index in range(6)]
    picks = rerun_steady.tolerance_picks(runs[::-1], count=2)
    assert sorted(pick[3] for pick in picks) == [4, 5]


# WINDOWS

def test_early_and_late_windows_of_a_known_signal():
    table = steady_table(stop=60e-6, step=2e-9, settle=0.0, first_pump=BURST)
    first, late, begin = rerun_steady.early_and_late(table, VDD, 5e-6, later=50e-6)
    assert first["vout_mean"] == pytest.approx(4.0, abs=1e-3)
    assert late["ripple_pp"] == pytest.approx(60.0, abs=0.5)
    assert begin >= 50e-6 + 1e-6 and begin % (BURST * PERIOD) == pytest.approx(2.5e-9, abs=1e-9)


def test_early_and_late_needs_a_late_window():
    table = steady_table(stop=20e-6, step=2e-9, settle=0.0)
    with pytest.raises(rerun_steady.MeasureError, match="us after the first"):
        rerun_steady.early_and_late(table, VDD, 5e-6, later=50e-6)
