#!/usr/bin/env python3
import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


# WAVEFORM PRIMITIVES

def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if rising and before < level <= after or not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the record")
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            share = 0.0 if span == 0 else (moment - time[index - 1]) / span
            return signal[index - 1] + share * (signal[index] - signal[index - 1])
    return signal[-1]


def mean_between(time, signal, start, stop):
    """Time-weighted mean of a piecewise-linear signal over [start, stop]."""
    if not stop > start:
        raise MeasureError("an averaging window must have a positive length")
    points = [(start, value_at(time, signal, start))]
    points += [(t, v) for t, v in zip(time, signal) if start < t < stop]
    points.append((stop, value_at(time, signal, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def charge_between(time, current, start, stop):
    """Integral of a piecewise-linear current over [start, stop], in C."""
    return mean_between(time, current, start, stop) * (stop - start)


def extremes_between(time, signal, start, stop):
    inside = [value_at(time, signal, start), value_at(time, signal, stop)]
    inside += [v for t, v in zip(time, signal) if start < t < stop]
    return min(inside), max(inside)


def clock_period(time, clock, level):
    edges = crossings(time, clock, level)
    if len(edges) < 3:
        raise MeasureError("fewer than three clock edges in the record")
    gaps = sorted(b - a for a, b in zip(edges, edges[1:]))
    return gaps[len(gaps) // 2]


def burst_starts(edges, period, gap=0.0, origin=-math.inf):
    """The pump edges that follow at least one skipped clock cycle and more than gap without a
    pump edge. The first edge starts a burst if it comes as long after origin."""
    least = max(1.5 * period, gap)
    return [edge for index, edge in enumerate(edges)
            if edge - (edges[index - 1] if index else origin) > least]


def starts_between(time, clock, pump_clock, level, after, stop=None, gap=0.0):
    """Burst starts in [after, stop], each after more than gap without a pump edge, the first
    counted from the start of the record, with the pump edges and the clock period."""
    stop = time[-1] if stop is None else stop
    period = clock_period(time, clock, level)
    edges = crossings(time, pump_clock, level)
    starts = [edge for edge in burst_starts(edges, period, gap, time[0]) if after <= edge <= stop]
    return starts, edges, period


def ripple_window(time, clock, pump_clock, level, after, stop=None, skip=0, gap=0.0):
    """Whole ripple periods between the first and the last burst start in [after, stop].

    A burst start follows more than gap without a pump edge, and the first skip burst starts in
    that span are left out.
    When the pump never skips in that span, the window is whole clock periods instead,
    and regulating is False.
    """
    stop = time[-1] if stop is None else stop
    starts, edges, period = starts_between(time, clock, pump_clock, level, after, stop, gap)
    starts = starts[skip:]
    if len(starts) >= 2:
        return starts[0], starts[-1], len(starts) - 1, True
    inside = [edge for edge in edges if after <= edge <= stop]
    gaps = [b - a for a, b in zip(inside, inside[1:])]
    if len(inside) >= 3 and all(gap < 1.5 * period for gap in gaps) and stop - inside[-1] < 1.5 * period:
        return inside[0], inside[-1], 0, False
    raise MeasureError(f"fewer than two pump bursts start between {after * 1e6:.3g} and "
                       f"{stop * 1e6:.3g} us, so no whole ripple period can be taken")


# PUMP DEVICES

def stage_nodes(stage):
    """Node columns of one pump stage; stage 2 takes the phases exchanged."""
    vin, vout = ("vdd", "v1") if stage == 1 else ("v1", "vout")
    phases = ("pa", "pb", "qa", "qb", "ra", "rb")
    if stage == 2:
        phases = ("pb", "pa", "qb", "qa", "rb", "ra")
    nodes = {"vin": vin, "vout": vout}
    nodes.update(zip(("pa", "pb", "qa", "qb", "ra", "rb"), phases))
    for name in ("a", "b", "ga", "gb", "ha", "hb", "wr", "wa", "wb"):
        nodes[name] = f"s{stage}_{name}"
    return nodes


def pump_devices(stage):
    """(name, gate, channel ends) of every g5v0d10v5 device, and (name, top, bottom) of every MIM."""
    n = stage_nodes(stage)
    mos = [
        ("mna", n["ga"], (n["a"], n["vin"])),
        ("mnb", n["gb"], (n["b"], n["vin"])),
        ("mpa", n["ha"], (n["a"], n["vout"])),
        ("mpb", n["hb"], (n["b"], n["vout"])),
        ("mxa", n["gb"], (n["ga"], n["vin"])),
        ("mxb", n["ga"], (n["gb"], n["vin"])),
        ("mwna", n["ga"], (n["wa"], n["vin"])),
        ("mwnb", n["gb"], (n["wb"], n["vin"])),
        ("mwpa", n["wb"], (n["wa"], n["wr"])),
        ("mwpb", n["wa"], (n["wb"], n["wr"])),
        ("mha", n["hb"], (n["ha"], n["vout"])),
        ("mhb", n["ha"], (n["hb"], n["vout"])),
    ]
    mim = [
        ("ca", n["a"], n["pa"]),
        ("cb", n["b"], n["pb"]),
        ("cxa", n["ga"], n["qa"]),
        ("cxb", n["gb"], n["qb"]),
        ("cwa", n["wa"], n["pa"]),
        ("cwb", n["wb"], n["pb"]),
        ("cha", n["ha"], n["ra"]),
        ("chb", n["hb"], n["rb"]),
    ]
    return [(f"s{stage}.{name}", gate, ends) for name, gate, ends in mos], \
        [(f"s{stage}.{name}", top, bottom) for name, top, bottom in mim]


GROUND = "0"


def worst_difference(table, pairs, start, stop):
    """Largest v(first) - v(second) over [start, stop] and the pair that gives it."""
    time = column(table, "time")
    zero = [0.0] * len(time)
    best = (-math.inf, None)
    for first, second in pairs:
        a = zero if first == GROUND else column(table, first)
        b = zero if second == GROUND else column(table, second)
        for t, x, y in zip(time, a, b):
            if start <= t <= stop and x - y > best[0]:
                best = (x - y, (first, second))
    return best


def stress(table, start, stop):
    """Largest gate and channel voltage of the pump devices and largest MIM voltage."""
    gate_pairs, channel_pairs, mim_pairs = [], [], []
    for stage in (1, 2):
        mos, mim = pump_devices(stage)
        for _, gate, (one, other) in mos:
            gate_pairs += [(gate, one), (one, gate), (gate, other), (other, gate)]
            channel_pairs += [(one, other), (other, one)]
        for _, top, bottom in mim:
            mim_pairs += [(top, bottom), (bottom, top)]
    # The V1 reservoir, the divider and the VREF decoupling hold the other MIM capacitors.
    mim_pairs += [("v1", GROUND), ("vout", "fb"), ("fb", GROUND), ("vref", GROUND)]
    return {
        "max_vgs_hv": worst_difference(table, gate_pairs, start, stop)[0],
        "max_vds_hv": worst_difference(table, channel_pairs, start, stop)[0],
        "max_vmim": worst_difference(table, mim_pairs, start, stop)[0],
    }


def drain_pairs(main_only=False):
    """(p+ drain, its n-well rail) for every PMOS drain of the pump, or for the main switches only."""
    pairs = []
    for stage in (1, 2):
        n = stage_nodes(stage)
        names = ("a", "b") if main_only else ("a", "b", "wa", "wb", "ha", "hb")
        pairs += [(n[name], n["wr"]) for name in names]
    return pairs


def junction_bias(table, start, stop):
    """Worst forward bias of a PMOS drain over its well rail and of a p-well over its n+ drains."""
    pwell = []
    for stage in (1, 2):
        n = stage_nodes(stage)
        pwell += [(n["vin"], n[name]) for name in ("a", "b", "wa", "wb", "ga", "gb")]
    figures = {
        "fwd_pdrain_nwell": worst_difference(table, drain_pairs(), start, stop)[0],
        "fwd_pwell_flying": worst_difference(table, pwell, start, stop)[0],
    }
    figures["fwd_pwell_dnw"] = worst_difference(
        table, [("s1_pw", "s1_dnw"), ("s2_pw", "s2_dnw")], start, stop)[0]
    return figures


def first_lift_bias(table, vdd, start, stop):
    """Worst forward bias of a main drain over its well rail in the first clock period of each burst."""
    time = column(table, "time")
    level = CLOCK_LEVEL_SHARE * vdd
    period = clock_period(time, column(table, "clk"), level)
    starts = [edge for edge in burst_starts(crossings(time, column(table, "clkp"), level), period)
              if start <= edge <= stop]
    if not starts:
        raise MeasureError("no burst starts inside the window")
    return max(worst_difference(table, drain_pairs(main_only=True), edge, edge + period)[0]
               for edge in starts)


def substrate(table, iload, start, stop):
    """Mean current that the PNPs send into the substrate, and its share of the current delivered
    to the output.

    ngspice gives each collector current as the current into the collector, so injection reads
    negative in isub. The output delivers the load and the divider current, read through the
    top divider unit.
    """
    time = column(table, "time")
    substrate_current = -mean_between(time, column(table, "isub"), start, stop)
    delivered = iload + mean_between(time, column(table, "idiv"), start, stop)
    if not delivered > 0:
        raise MeasureError("no current is delivered to the output")
    return {
        "substrate_current": substrate_current * 1e6,
        "substrate_pct": 100 * substrate_current / delivered,
    }


def substrate_charge(table, start, stop):
    """Charge that the PNPs send into the substrate over [start, stop], pC.

    ngspice gives each collector current as the current into the collector, so a PNP that
    injects into the substrate reads negative in isub.
    """
    return -charge_between(column(table, "time"), column(table, "isub"), start, stop) * 1e12


def decision_overlap(table, vdd, start, stop):
    """How far the comparator's decisions for the cycles in [start, stop] cross, mV of FB - VREF.

    Each evaluation starts at a falling edge of CLKC, and it passed a pump cycle when a pump edge
    follows within one clock period. The evaluations taken run from one clock period before
    start to stop, so that the burst that opens the window counts. A consistent comparator pumps
    at lower FB than any level at which it skips, so the highest FB - VREF of a pumping
    evaluation, less the lowest of a skipping one, is below zero; a positive figure is a
    decision made the wrong way by that much.
    """
    time = column(table, "time")
    level = CLOCK_LEVEL_SHARE * vdd
    period = clock_period(time, column(table, "clk"), level)
    pump_edges = crossings(time, column(table, "clkp"), level)
    fb, vref = column(table, "fb"), column(table, "vref")
    pumped, skipped = [], []
    for moment in crossings(time, column(table, "clkc"), level, rising=False):
        if not start - period <= moment <= min(stop, time[-1] - period):
            continue
        offset = value_at(time, fb, moment) - value_at(time, vref, moment)
        if any(moment < edge <= moment + period for edge in pump_edges):
            pumped.append(offset)
        else:
            skipped.append(offset)
    if not pumped or not skipped:
        raise MeasureError("the window holds no pumping or no skipping evaluation")
    return 1e3 * (max(pumped) - min(skipped))


# BENCHES

CLOCK_LEVEL_SHARE = 0.5


PRESET_VOUT = 4.0  # the supply-step bench starts VOUT here


def check_preset(table, preset):
    """A run whose operating point fell back to a transient one has lost its presets."""
    start = column(table, "vout")[0]
    if abs(start - preset) > 0.1:
        raise MeasureError(f"VOUT starts at {start:.3g} V, not at its {preset:.3g} V preset")


def steady_settle(iload):
    """Time left out before the steady window, as the steady bench counts its bursts from it.

    With no load steady_gap already leaves out the burst that the first decision starts.
    """
    return 1e-6 if iload > 0 else 0.45e-6


def steady_gap(iload):
    """Least skip before a burst start that bounds the steady window, as the bench's counter
    takes it.

    With no load it is 1 us, counted from the start of the run for the first burst, which only
    the loop's decay from its own trip point gives. The burst that the first decision starts
    (0.41 us into the run at tt, 0.51 us at ss_cold) and the climb of a sample from the preset to
    a higher trip point are then left out.
    """
    return 0.0 if iload > 0 else 1e-6


def check_burst_count(table, starts):
    """The bench's burst counter must agree with the starts found here.

    The counter steps by one at each start, and the bench stops the run as it passes half a
    step short of its last start, so the table ends with it between N - 0.5 and N.
    """
    counted = math.floor(column(table, "count")[-1] + 0.5)
    if counted != starts:
        raise MeasureError(f"the bench counted {counted} burst starts where {starts} were found")


def steady(table, vdd, iload, settle):
    """Figures over whole ripple periods from the first burst after settle.

    The bench presets every pump-core node at the level where a burst leaves it, so the first
    burst is already a regulated one.
    """
    check_preset(table, column(table, "vout_preset")[0])
    time = column(table, "time")
    level = CLOCK_LEVEL_SHARE * vdd
    start, stop, periods, regulating = ripple_window(
        time, column(table, "clk"), column(table, "clkp"), level, settle, gap=steady_gap(iload))
    if regulating:
        check_burst_count(table, periods + 1)
    vout = column(table, "vout")
    supply = [-current for current in column(table, "ivdd")]
    vout_mean = mean_between(time, vout, start, stop)
    low, high = extremes_between(time, vout, start, stop)
    supply_mean = mean_between(time, supply, start, stop)
    figures = {
        "vout_mean": vout_mean,
        "ripple_pp": (high - low) * 1e3,
        "supply_current": supply_mean * 1e6,
        "ripple_periods": periods,
        "regulating": int(regulating),
        "window_us": (stop - start) * 1e6,
    }
    if iload > 0:
        figures["efficiency_pct"] = 100 * vout_mean * iload / (vdd * supply_mean)
    figures.update(substrate(table, iload, start, stop))
    figures.update(junction_bias(table, start, stop))
    figures["fwd_first_lift"] = first_lift_bias(table, vdd, start, stop)
    if regulating:
        figures["decision_overlap_mv"] = decision_overlap(table, vdd, start, stop)
    figures.update(stress(table, time[0], time[-1]))
    figures["max_vmim_window"] = stress(table, start, stop)["max_vmim"]
    return figures


def enable_and_ready(table, vdd):
    time = column(table, "time")
    enables = crossings(time, column(table, "en"), 0.5 * vdd)
    readies = crossings(time, column(table, "ready"), 0.5 * vdd)
    return enables, readies


def startup(table, vdd, settle):
    time = column(table, "time")
    enables, readies = enable_and_ready(table, vdd)
    if not enables:
        raise MeasureError("EN never rises")
    after = [ready for ready in readies if ready > enables[0]]
    if not after:
        raise MeasureError(f"READY never rises in the {time[-1] * 1e6:.3g} us run")
    start, stop, periods, _ = ripple_window(
        time, column(table, "clk"), column(table, "clkp"), CLOCK_LEVEL_SHARE * vdd, after[0] + settle)
    figures = {
        "t_start": (after[0] - enables[0]) * 1e6,
        "vout_settled": mean_between(time, column(table, "vout"), start, stop),
        "vout_at_ready": value_at(time, column(table, "vout"), after[0]),
        "ripple_periods": periods,
        "fwd_after_ready": worst_difference(table, drain_pairs(main_only=True), after[0], time[-1])[0],
        "fwd_enable_to_ready": worst_difference(table, drain_pairs(), enables[0], after[0])[0],
        "substrate_charge_pc": substrate_charge(table, enables[0], after[0]),
    }
    figures.update(auxiliary_levels(table, start, stop))
    return figures


def auxiliary_levels(table, start, stop):
    """Levels of the auxiliary doublers over [start, stop], against each stage's input and output.

    well_rail: lowest well rail over the stage input; gate_boost: highest NMOS gate over the
    input; pgate_depth: deepest PMOS gate under the stage output.
    """
    time = column(table, "time")
    figures = {}
    for stage in (1, 2):
        n = stage_nodes(stage)
        vin, vout, rail = column(table, n["vin"]), column(table, n["vout"]), column(table, n["wr"])
        inside = [index for index, t in enumerate(time) if start <= t <= stop]
        if not inside:
            raise MeasureError("no samples inside the window")
        figures[f"well_rail_s{stage}"] = min(rail[i] - vin[i] for i in inside)
        figures[f"gate_boost_s{stage}"] = max(
            max(column(table, n[gate])[i] - vin[i] for i in inside) for gate in ("ga", "gb"))
        figures[f"pgate_depth_s{stage}"] = max(
            max(vout[i] - column(table, n[gate])[i] for i in inside) for gate in ("ha", "hb"))
    return figures


def segments(time, enable, load, vdd, shortest=0.2e-6):
    """Spans of constant EN and load, as (start, stop, enabled, load).

    A span shorter than shortest is a load ramp and joins the span after it.
    """
    bounds = [time[0], time[-1]]
    bounds += crossings(time, enable, 0.5 * vdd) + crossings(time, enable, 0.5 * vdd, rising=False)
    for index in range(1, len(time)):
        if abs(load[index] - load[index - 1]) > 0.05e-6:
            bounds.append(time[index])
    bounds = sorted(set(bounds))
    spans = []
    for start, stop in zip(bounds, bounds[1:]):
        middle = (start + stop) / 2
        spans.append([start, stop, value_at(time, enable, middle) > 0.5 * vdd,
                      value_at(time, load, middle)])
    joined = []
    for span in spans:
        if joined and joined[-1][1] - joined[-1][0] < shortest:
            span[0] = joined.pop()[0]
        if joined and joined[-1][2] == span[2] and abs(joined[-1][3] - span[3]) < 0.05e-6:
            joined[-1][1] = span[1]
        else:
            joined.append(span)
    return [tuple(span) for span in joined]


def disables_on_skip(table, vdd):
    """For each fall of EN, 1 when the last rising edge of CLK before it passed no pump edge."""
    time = column(table, "time")
    level = 0.5 * vdd
    clock_edges = crossings(time, column(table, "clk"), level)
    pump_edges = crossings(time, column(table, "clkp"), level)
    flags = []
    for moment in crossings(time, column(table, "en"), level, rising=False):
        earlier = [edge for edge in clock_edges if edge < moment]
        if not earlier:
            raise MeasureError("EN falls before the first clock edge")
        flags.append(int(not any(abs(edge - earlier[-1]) < 10e-9 for edge in pump_edges)))
    return flags


def sequence(table, vdd, settle):
    """Mean output in each enabled span of constant load, output at each rise of READY, whether
    each disable starts on a skipped cycle, and the supply current of each disabled span.

    A span that READY rises in opens its window settle after READY; one that a load step opens
    takes its window from the first burst start after the step, since the loop is already
    regulating there.
    """
    time = column(table, "time")
    _, readies = enable_and_ready(table, vdd)
    windows, at_ready = [], []
    for start, stop, enabled, load in segments(time, column(table, "en"), column(table, "iload"), vdd):
        if not enabled:
            continue
        ready = [moment for moment in readies if start <= moment < stop]
        if ready:
            at_ready.append(value_at(time, column(table, "vout"), ready[0]))
        begin = ready[0] + settle if ready else start
        first, last, _, _ = ripple_window(
            time, column(table, "clk"), column(table, "clkp"), CLOCK_LEVEL_SHARE * vdd, begin, stop)
        windows.append((load, mean_between(time, column(table, "vout"), first, last)))
    if not windows:
        raise MeasureError("no enabled span in the record")
    return windows, at_ready, disables_on_skip(table, vdd), disabled_currents(table, vdd)


def no_reference(table, vdd, shortest=5e-6):
    """Pump edges and READY rises after EN rises, with the run at least shortest beyond it."""
    time = column(table, "time")
    level = 0.5 * vdd
    enables = crossings(time, column(table, "en"), level)
    if not enables:
        raise MeasureError("EN never rises")
    if time[-1] - enables[0] < shortest:
        raise MeasureError(f"the record ends {(time[-1] - enables[0]) * 1e6:.3g} us after EN rises, "
                           f"not {shortest * 1e6:.3g} us")
    clock_edges = [edge for edge in crossings(time, column(table, "clk"), level) if edge > enables[0]]
    if len(clock_edges) < 0.5 * shortest / clock_period(time, column(table, "clk"), level):
        raise MeasureError(f"only {len(clock_edges)} clock edges after EN rises")
    pump_edges = [edge for edge in crossings(time, column(table, "clkp"), level) if edge > enables[0]]
    ready_rises = [edge for edge in crossings(time, column(table, "ready"), level) if edge > enables[0]]
    return {
        "pump_edges": len(pump_edges),
        "ready_rises": len(ready_rises),
        "clock_edges": len(clock_edges),
        "vout_end": column(table, "vout")[-1],
        "below_end": column(table, "below")[-1],
    }


def supply_levels(time, supply, shortest, tolerance=1e-3):
    """Spans of at least shortest in which the supply stays within tolerance of its first value there.

    Each is (start, stop, level). Samples on a ramp begin spans too short to count.
    """
    levels = []
    begin = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(supply[index] - supply[begin]) > tolerance:
            if time[index - 1] - time[begin] >= shortest:
                levels.append((time[begin], time[index - 1], supply[begin]))
            begin = index
    return levels


def supply_step(table, vdd, settle):
    """Mean output in each steady supply window, output extremes, and forward bias after each step.

    A window is whole ripple periods from settle after its level is reached to the next step.
    A step's forward bias is the worst of a main flying node over its well rail from the end of
    the level before it to the end of the level after it.
    """
    check_preset(table, PRESET_VOUT)
    time = column(table, "time")
    vout = column(table, "vout")
    levels = supply_levels(time, column(table, "vdd"), shortest=settle)
    if len(levels) < 2:
        raise MeasureError("the supply never steps between two steady levels")
    windows = []
    for start, stop, level in levels:
        first, last, _, _ = ripple_window(
            time, column(table, "clk"), column(table, "clkp"), CLOCK_LEVEL_SHARE * vdd, start + settle, stop)
        windows.append((level, mean_between(time, vout, first, last)))
    low, high = extremes_between(time, vout, time[0] + settle, time[-1])
    steps = []
    for (_, before_end, before), (_, after_end, after) in zip(levels, levels[1:]):
        bias = worst_difference(table, drain_pairs(main_only=True), before_end, after_end)[0]
        steps.append((before, after, bias))
    return windows, {"vout_min": low, "vout_max": high}, steps


# DISABLED SUPPLY

DISABLED_SETTLE = 0.5e-6  # left out after each fall of EN


def disabled_currents(table, vdd, settle=DISABLED_SETTLE):
    """Mean supply current in uA over each span in which EN is low, as (fall, end, current).

    A span runs from settle after a fall of EN to the next rise of EN or the end of the record,
    and its mean is taken over whole periods of CLK, between its first and last rising edges in
    the span, or over the whole span where CLK does not move. A span that EN starts low belongs
    to the operating point and is left out. ivdd is i(vvdd), negative for current drawn.
    """
    time = column(table, "time")
    enable = column(table, "en")
    clock = column(table, "clk")
    supply = [-current for current in column(table, "ivdd")]
    level = 0.5 * vdd
    falls = crossings(time, enable, level, rising=False)
    rises = crossings(time, enable, level)
    if not falls:
        raise MeasureError("EN never falls")
    spans = []
    for fall in falls:
        later = [moment for moment in rises if moment > fall]
        end = later[0] if later else time[-1]
        start = fall + settle
        if not end > start:
            raise MeasureError(f"EN is low for only {(end - fall) * 1e6:.3g} us from {fall * 1e6:.4g} us")
        rising = [edge for edge in crossings(time, clock, level) if start <= edge <= end]
        falling = [edge for edge in crossings(time, clock, level, rising=False) if start <= edge <= end]
        if len(rising) >= 2:
            first, last = rising[0], rising[-1]
        elif not rising and not falling:
            first, last = start, end
        else:
            raise MeasureError(f"the span from {fall * 1e6:.4g} us holds no whole clock period")
        current = mean_between(time, supply, first, last)
        if not current > 0:
            raise MeasureError(f"the supply delivers no current in the span from {fall * 1e6:.4g} us")
        spans.append((fall, end, current * 1e6))
    return spans


# COMMAND LINE

def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the whole-macro benches")
    parser.add_argument("bench", choices=["steady", "startup", "sequence", "no_reference", "supply_step"])
    parser.add_argument("--table", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--iload", type=float, help="load in A (default: $SIGNOFF_ILOAD)")
    parser.add_argument("--settle", type=float, help="time left out before the window, s")
    options = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        table = read_table(options.table or os.path.join(folder, f"{options.bench}.dat"))
        vdd = options.vdd if options.vdd is not None else environment_number("SIGNOFF_VDD")
        if options.bench == "steady":
            iload = options.iload if options.iload is not None else environment_number("SIGNOFF_ILOAD")
            settle = options.settle if options.settle is not None else steady_settle(iload)
            print_figures(steady(table, vdd, iload, settle))
        elif options.bench == "startup":
            print_figures(startup(table, vdd, 2e-6 if options.settle is None else options.settle))
        elif options.bench == "no_reference":
            print_figures(no_reference(table, vdd))
        elif options.bench == "supply_step":
            windows, extremes, steps = supply_step(
                table, vdd, 2e-6 if options.settle is None else options.settle)
            for level, value in windows:
                print(f"window at {level:.3g} V")
                print(f"vout_window = {value:.6g}")
            print_figures(extremes)
            for before, after, value in steps:
                print(f"step from {before:.3g} to {after:.3g} V")
                print(f"fwd_after_step = {value:.6g}")
        else:
            windows, at_ready, on_skip, disabled = sequence(
                table, vdd, 1e-6 if options.settle is None else options.settle)
            for load, value in windows:
                print(f"window at {load * 1e6:.3g} uA")
                print(f"vout_window = {value:.6g}")
            for value in at_ready:
                print(f"vout_at_ready = {value:.6g}")
            for flag in on_skip:
                print(f"disable_on_skip = {flag}")
            for fall, end, current in disabled:
                print(f"disabled {(end - fall) * 1e6:.3g} us from {fall * 1e6:.4g} us")
                print(f"disabled_current = {current:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
