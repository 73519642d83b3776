#!/usr/bin/env python3
"""ZQ calibration on transistors over comparator mismatch seeds, then the driver at the calibrated codes."""

import argparse
import concurrent.futures
import itertools
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import mismatch, segment_sweep  # noqa: E402
from bench import slicer_bench as loop  # noqa: E402
from bench.deck import Deck, bits_of, corner_vdd  # noqa: E402
from matched_strobe import spice  # noqa: E402

SEEDS = 16
CODES = 64
BITS = 6
ZQ_OHMS = 240.0
SEGMENTS = 6
ODT_SEGMENTS = 4
DRIVE_LEVEL = 0.5
ODT_LEVEL = 0.75
DRIVER_OHMS = 40.0
ODT_OHMS = 60.0
COMPARATOR = "spice/zq_comparator.sp"
PARENTS = ["spice/pod_driver.sp"]
PIN = "spice/zq_pin.sp"
REPLICA = "spice/zq_replica.sp"
# Both nodes balance at 2/3 VDDQ: two pull-up replica segments against the bench 240 ohm, or
# against one pull-down replica segment.
BALANCE = 2 / 3
# Thevenin resistance of the ZQ pin at balance (120 ohm against 240 ohm), and a pad's capacitance
ZQ_NODE_OHMS = 80
ZQ_NODE_FARADS = 200e-15
# Six decisions over +-32 mV leave a 1 mV bracket. A flip level outside the window stops the run.
# At 2/3 VDDQ the trimmed comparator still flips 7 to 17 mV off in each polarity, with
# opposite signs, which the swap averaging takes out.
FLIP_WINDOW = 32e-3
FLIP_DECISIONS = 6
# The path run steps ms_zqcal's codes every two clock cycles, and every three where bit 5 or 4 is
# tried, because the weight-16 and weight-32 leg gates settle slowly at ss. Its first read comes
# 1.9 ns into the deck. At tt the comparator still read the first step high at 1.4 and 1.65 ns,
# against the replay's low, while the pin had settled 1.2 mV under the flip level.
PATH_CYCLES = 2
PATH_CYCLES_LARGE = 3
PATH_WARM_UP = 5
# The logic lowers zq_enable_b with cal, and ms_trim acts on its first decision 13 word cycles
# (26 ns) later, as ms_zqcal does after its own start. The divider's tap rests at ground while it
# is off. The reference deck enables it from there and finds when it stays within 0.1 mV of where it
# ends, which must come well inside 26 ns. The per-seed and path decks then start the tap at its
# level.
REFERENCE_OFF = 1e-9
REFERENCE_ON = 10e-9
REFERENCE_BAND = 0.1e-3
REFERENCE_AVERAGE = 0.5e-9
# The node sweeps and the driver points are read settled, and a 10 ps step gave the same
# nodes within 3 uV and the same resistances as 5 ps at ss. A deck that stalls at 10 ps runs
# again at 5 ps.
DC_STEPS = (10e-12, 5e-12)
DRIVER_STOP = 1.5e-9
# the step each DC-reading deck ran at, by deck
STEPS_TAKEN = {}


class MeasurementError(RuntimeError):
    pass


# ms_zqcal, replayed

def zq_search(compare):
    """ms_zqcal's two searches, each run in both swap polarities and averaged.

    compare(pull_down_mode, swap, pull_up_code, pull_down_code) is the comparator's output for
    the codes that ms_zqcal applies. Returns the pull-up and pull-down averages, the error flag
    and every step as (mode, swap, pull_up_code, pull_down_code, output).
    """
    averages, trace = [0, 0], []
    for mode in (0, 1):
        results = []
        for swap in (0, 1):
            result = 0
            for bit in range(BITS - 1, -1, -1):
                trial = result | (1 << bit)
                pull_up, pull_down = (trial, averages[1]) if mode == 0 else (averages[0], trial)
                output = compare(mode, swap, pull_up, pull_down)
                if isinstance(output, bool) or output not in (0, 1):
                    raise MeasurementError(f"the comparator answered {output!r}, not 0 or 1")
                trace.append((mode, swap, pull_up, pull_down, output))
                above = output ^ swap
                too_strong = (not above) if mode else above
                if not too_strong:
                    result = trial
            results.append(result)
        averages[mode] = (results[0] + results[1] + 1) >> 1
    failed = any(code in (0, CODES - 1) for code in averages)
    return averages[0], averages[1], failed, trace


def node_compare(pull_up_nodes, pull_down_nodes, flips):
    """The comparator's output from node tables and how it flips with swap low and high.

    pull_up_nodes[code] is the ZQ pin, pull_down_nodes[pull_up_code][code] the replica node.
    flips[swap] is (level, rising): the output is 1 above the level if rising, below it if not.
    A working swap makes the output rise with the node while swap is low and fall while it is high.
    """
    def compare(mode, swap, pull_up, pull_down):
        if mode == 0:
            node = pull_up_nodes[pull_up]
        else:
            if pull_up not in pull_down_nodes:
                raise MeasurementError(f"no pull-down table at pull-up code {pull_up}")
            node = pull_down_nodes[pull_up][pull_down]
        level, rising = flips[swap]
        return int(node > level) if rising else int(node < level)
    return compare


def check_direction(nodes, rising, what):
    """Raise unless a node table has CODES finite values that move the right way from code 0 to the top."""
    nodes = np.asarray(nodes, float)
    if nodes.shape != (CODES,) or not np.all(np.isfinite(nodes)):
        raise MeasurementError(f"{what}: {nodes.shape[0] if nodes.ndim else 0} values, {CODES} finite ones expected")
    if (nodes[-1] > nodes[0]) != rising:
        raise MeasurementError(f"{what} {'falls' if rising else 'rises'} with the code")
    return nodes


# resistance and worst values

def ohms(supply, pad, current, pull_up):
    """Resistance of a driver holding the pad against a bench source that sinks `current`.

    For a pull-up the current flows from VDDQ into the source, for a pull-down out of it, so
    each must come with its own sign.
    """
    values = [float(v) for v in (supply, pad, current)]
    if not all(np.isfinite(values)):
        raise MeasurementError("supply, pad and current must be finite")
    supply, pad, current = values
    drop, flow = (supply - pad, current) if pull_up else (pad, -current)
    if drop <= 0 or flow <= 0:
        raise MeasurementError(f"no {'pull-up' if pull_up else 'pull-down'} current (drop {drop:.4g} V, current {flow:.4g} A)")
    return drop / flow


def farthest(values, target):
    """The value farthest from target."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst from")
    return max(values, key=lambda value: abs(value - target))


def settle_time(time, values, start, band):
    """Time after start from which values stay within band of their last value."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("time and values must be finite columns of one length")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError(f"fewer than two samples after {start:.4g} s")
    outside = np.nonzero(after & (np.abs(values - values[-1]) > band))[0]
    if not outside.size:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def mean_between(time, values, start, stop):
    """Mean of values over samples from start to stop."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    window = (time >= start) & (time <= stop)
    if time.shape != values.shape or np.count_nonzero(window) < 2 or not np.all(np.isfinite(values[window])):
        raise MeasurementError(f"no finite samples between {start:.4g} and {stop:.4g} s")
    return float(np.mean(values[window]))


# comparator under closed-loop control

def comparator_station(deck, library, seed, vdd):
    subckt, text, _ = mismatch.copy(library, "zq_comparator", f"s{seed}", seed, "zq_comparator")
    deck.add(text)
    trims = [loop.adaptive_source(deck, f"zq_trim{bit}", 0.0) for bit in range(loop.TRIM_BITS)]
    trims.append(loop.adaptive_source(deck, "zq_trim_sign", 0.0))
    level = BALANCE * vdd
    zq = loop.adaptive_source(deck, "zq", level, ZQ_NODE_OHMS, buffered=False)
    loop.bench_clock(deck, "zq_clk")
    # The select stays on the pin here. The replica input sits at the balance level behind the
    # same resistance, and the path run takes the replica node through the select.
    mode = deck.level("zq", 0)
    enable_b = deck.level("zq_enable_b", 0)
    deck.add(f"Vreplica zq_replica_src 0 {level:.6g}", f"Rreplica zq_replica_src zq_replica {ZQ_NODE_OHMS}")
    # The reference starts at its level, and its divider (0.67 ns) takes back the few mV that
    # the slicer's inputs draw from it at power-up before cal is released.
    deck.add(f"Czq zq 0 {ZQ_NODE_FARADS:.4g}", f".ic v(zq)={level:.6g} v(xcomparator.reference)={level:.6g}",
             f"Xcomparator zq zq_replica {mode} zq_swap zq_clk zq_cal {enable_b} "
             f"{' '.join(f'zq_trim{bit}' for bit in range(loop.TRIM_BITS))} zq_trim_sign zq_out vdd vddq 0 {subckt}",
             "Czq_out zq_out 0 0.5f")
    phases = [loop.Phase("trim", loop.TRIM_STEPS, cycles=loop.TRIM_CYCLES), loop.Phase("settle", 1),
              loop.Phase("bisect", FLIP_DECISIONS, level, FLIP_WINDOW, probe=True), loop.Phase("settle", 1),
              loop.Phase("bisect", FLIP_DECISIONS, level, FLIP_WINDOW, probe=True)]
    station = loop.Station("zq", "zq_out", "", trims, zq, phases)
    layout = station.layout()
    loop.cal_until(deck, "zq_cal", layout[0][2][-1], vdd)
    swap_at = loop.decision_time(layout[2][2][-1]) + 5e-12
    deck.buffered_pwl("zq_swap", [(0.0, 0.0), (swap_at, 0.0), (swap_at + 10e-12, vdd)])
    return station


def run_comparator(header, netlist, library, folder, seed, vdd):
    """Trim and flips of one mismatched comparator: its trim code, whether the trim hit the end of its
    range, and for swap low and high the two ends of the flip level's bracket as (level, rising)."""
    folder = Path(folder) / f"comparator{seed}"
    deck = Deck(f"ZQ comparator, mismatch seed {seed}", header, [netlist, ROOT / COMPARATOR], folder)
    deck.vdd = vdd
    deck.supplies(loop.RAMP)
    deck.add(loop.CLOCK_DRIVER)
    station = comparator_station(deck, library, seed, vdd)
    stop = loop.decision_time(loop.decisions_needed(station) + loop.FIRST_DECISION - 1) + 10e-12
    vectors = ["v(vdd)", "v(zq_out)", "v(zq)"]
    deck.add(*loop.control_script([station], vdd, stop, vectors, f"comparator{seed}.txt"))
    log = spice.run(deck.text(), folder, f"comparator{seed}")
    table = spice.read_table(folder / f"comparator{seed}.txt", stop=stop)
    results, unresolved = loop.check_control(station, table, log, vdd)
    trim = results[0]
    brackets = [[(r["low"], r["rising"]), (r["high"], r["rising"])] for r in results if r["kind"] == "bisect"]
    if any(r["at_edge"] for r in results if r["kind"] == "bisect"):
        raise MeasurementError(f"seed {seed}: a flip level lies outside +-{FLIP_WINDOW * 1e3:g} mV of 2/3 VDDQ")
    return {"seed": seed, "trim": trim["final"], "trim_at_limit": trim["at_limit"], "brackets": brackets,
            "unresolved": unresolved}


def reference_figures(table, enable_at, stop, vdd):
    """The tap's settling from enable, its offset from 2/3 VDDQ, and the VDDQ current off and on."""
    time, tap = table["time"], table["v(xcomparator.reference)"]
    settle = settle_time(time, tap, enable_at, REFERENCE_BAND)
    if settle > REFERENCE_ON - REFERENCE_AVERAGE:
        raise MeasurementError(f"the reference is still moving {settle * 1e9:.3g} ns after enable")
    drawn = -np.asarray(table["i(vsupply_vddq)"], float)
    supply = mean_between(time, table["v(vddq)"], stop - REFERENCE_AVERAGE, stop)
    level = mean_between(time, tap, stop - REFERENCE_AVERAGE, stop)
    return {"reference_settle_ns": settle * 1e9,
            "reference_offset_mv": (level - BALANCE * supply) * 1e3,
            "comparator_vddq_off_ua": mean_between(time, drawn, enable_at - REFERENCE_AVERAGE, enable_at) * 1e6,
            "comparator_vddq_on_ua": mean_between(time, drawn, stop - REFERENCE_AVERAGE, stop) * 1e6}


def reference_run(header, netlist, folder, vdd):
    """The nominal comparator in cal mode, its divider off for REFERENCE_OFF and then enabled."""
    folder = Path(folder) / "reference"
    deck = Deck("ZQ comparator reference from enable", header, [netlist, ROOT / COMPARATOR], folder)
    deck.vdd = vdd
    # The supplies step up in 1 ps and every node starts at ground, where the tap rests while
    # the divider is off, so the VDDQ current before the enable is the leakage.
    deck.supplies(1e-12)
    enable_at = REFERENCE_OFF
    stop = enable_at + REFERENCE_ON
    deck.buffered_pwl("zq_enable_b", [(0.0, vdd), (enable_at, vdd), (enable_at + 10e-12, 0.0)])

    # The clock is held low: the slicer's kickback is in the seed decks, and here only the
    # divider's own time constant and leakage count.
    low, high = deck.level("zq", 0), deck.level("zq", 1)
    level = BALANCE * vdd
    deck.add(f"Vnode node_src 0 {level:.6g}", f"Rpin node_src zq {ZQ_NODE_OHMS}",
             f"Rreplica node_src zq_replica {ZQ_NODE_OHMS}",
             f"Xcomparator zq zq_replica {low} {low} {low} {high} zq_enable_b {' '.join([low] * (loop.TRIM_BITS + 1))} "
             "zq_out vdd vddq 0 zq_comparator")
    deck.save("v(vddq)", "v(xcomparator.reference)", "i(vsupply_vddq)")
    table, STEPS_TAKEN["reference"] = dc_run(deck, folder, "reference", stop)
    return reference_figures(table, enable_at, stop, vdd)


# node tables and driver on nominal segments

def swept_code(deck, prefix):
    """Six code bits that step from 0 to 63 on the segment sweep's schedule, each through a kit buffer."""
    starts = [0.0] + segment_sweep.code_starts()[1:]
    nodes = []
    for bit in range(BITS):
        level = 0.0
        points = [(0.0, 0.0)]
        for code, start in enumerate(starts):
            value = deck.vdd * (code >> bit & 1)
            if value != level:
                points += [(start, level), (start + segment_sweep.RAMP, value)]
                level = value
        points.append((segment_sweep.sweep_stop(), level))
        node = f"{prefix}{bit}"
        deck.buffered_pwl(node, points)
        nodes.append(node)
    return nodes


def code_block(deck, name, pull_up, pull_down):
    """zq_code for one replica or driver, fed six pull-up and six pull-down nets. Returns the segment's 24 code nets."""
    pull_up_b = [f"{name}_pu_b{bit}" for bit in range(BITS)]
    pull_down_b = [f"{name}_pd_b{bit}" for bit in range(BITS)]
    deck.add(f"X{name}_code {' '.join(pull_up)} {' '.join(pull_down)} {' '.join(pull_up_b)} {' '.join(pull_down_b)} "
             "vdd vddq 0 zq_code")
    return pull_up + pull_up_b + pull_down + pull_down_b


def sweep_values(table, vector):
    ends = [start + segment_sweep.dwell(code) - segment_sweep.RAMP for code, start in enumerate(segment_sweep.code_starts())]
    return segment_sweep.settled_values(table["time"], table[vector], ends)


def dc_run(deck, folder, name, stop):
    """Run a DC-reading deck at the first step that does not stall; returns its table and step."""
    lines = list(deck.lines)
    for step in DC_STEPS:
        deck.lines = list(lines)
        try:
            spice.run(deck.transient(step, stop, f"{name}.txt"), folder, name)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == DC_STEPS[-1]:
                raise
            continue
        return spice.read_table(Path(folder) / f"{name}.txt", stop=stop), step


def sweep_run(deck, folder, name):
    table, step = dc_run(deck, folder, name, segment_sweep.sweep_stop())
    STEPS_TAKEN[name] = step
    return table


def pull_up_nodes(header, netlist, folder, vdd):
    """The ZQ pin with the two pull-up replica segments at every code against the bench 240 ohm."""
    folder = Path(folder) / "pull_up"
    deck = Deck("ZQ pull-up replica against 240 ohm, every code", header, [netlist, ROOT / PIN], folder)
    deck.vdd = vdd
    deck.supplies(segment_sweep.POWER_UP)
    low = deck.level("replica", 0)
    code = code_block(deck, "replica", swept_code(deck, "pu_code"), [low] * BITS)
    deck.add(f"Xpin {low} {' '.join(code)} zq vdd vddq 0 zq_pin", f"Rzq zq 0 {ZQ_OHMS:g}")
    deck.save("v(zq)")
    return check_direction(sweep_values(sweep_run(deck, folder, "pull_up"), "v(zq)"), True, "pull-up ZQ pin")


def pull_down_nodes(header, netlist, folder, vdd, pull_up_codes):
    """The replica node with the pull-up replicas at each given code against the pull-down replica at every code."""
    folder = Path(folder) / "pull_down"
    deck = Deck("ZQ pull-down replica against the pull-up replica, every code", header, [netlist, ROOT / REPLICA], folder)
    deck.vdd = vdd
    deck.supplies(segment_sweep.POWER_UP)
    swept = swept_code(deck, "pd_code")
    enable_b = deck.level("replica", 0)
    for pull_up in pull_up_codes:
        name = f"replica{pull_up}"
        code = code_block(deck, name, deck.levels("replica", bits_of(pull_up, BITS)), swept)
        deck.add(f"X{name} {enable_b} {' '.join(code)} {name} vdd vddq 0 zq_replica")
        deck.save(f"v({name})")
    table = sweep_run(deck, folder, "pull_down")
    return {pull_up: check_direction(sweep_values(table, f"v(replica{pull_up})"), False, f"replica node at pull-up {pull_up}")
            for pull_up in pull_up_codes}


def driver_ohms(header, netlist, folder, vdd, pull_up_codes, pull_down_codes):
    """pod_driver pull-up and ODT at each pull-up code, pull-down at each pull-down code: {code: ohm} each."""
    folder = Path(folder) / "driver"
    deck = Deck("pod_driver at the calibrated codes", header, [netlist] + [ROOT / p for p in PARENTS], folder)
    deck.vdd = vdd
    deck.supplies(loop.RAMP)
    ramp = f"{loop.RAMP:.6g}"
    points = []

    def driver(name, data, oe, odt, segments, pull_up, pull_down, level):
        controls = deck.levels("driver", [data, oe, odt] + [int(k < segments) for k in range(SEGMENTS)])
        codes = deck.levels("driver", bits_of(pull_up, BITS) + bits_of(pull_down, BITS))
        deck.add(f"Vpad_{name} {name} 0 pwl(0 0 {ramp} {{{level:g}*vdd}})",
                 f"X{name} {' '.join(controls)} {' '.join(codes)} {name} vdd vddq 0 pod_driver")
        deck.save(f"v({name})", f"i(vpad_{name})")
        points.append(name)

    for code in pull_up_codes:
        driver(f"pull_up{code}", 1, 1, 0, SEGMENTS, code, 0, DRIVE_LEVEL)
        driver(f"odt{code}", 0, 0, 1, ODT_SEGMENTS, code, 0, ODT_LEVEL)
    for code in pull_down_codes:
        driver(f"pull_down{code}", 0, 1, 0, SEGMENTS, 0, code, DRIVE_LEVEL)
    deck.save("v(vddq)")
    table, STEPS_TAKEN["driver"] = dc_run(deck, folder, "driver", DRIVER_STOP)

    def settled(vector):
        return segment_sweep.settled_values(table["time"], table[vector], [DRIVER_STOP])[0]

    supply = settled("v(vddq)")
    result = {"pull_up": {}, "odt": {}, "pull_down": {}}
    for name in points:
        kind = name.rstrip("0123456789")
        code = int(name[len(kind):])
        result[kind][code] = ohms(supply, settled(f"v({name})"), settled(f"i(vpad_{name})"), kind != "pull_down")
    return result


# the whole path on one seed

def path_schedule(trace):
    """Read slot of every step of a ms_zqcal trace, and the slot after which its codes are applied."""
    if not trace:
        raise MeasurementError("no ms_zqcal steps to run")
    reads, applied, previous = [], [], PATH_WARM_UP - 1
    for index, _ in enumerate(trace):
        applied.append(previous)
        previous += PATH_CYCLES_LARGE if index % BITS < 2 else PATH_CYCLES
        reads.append(previous)
    return reads, applied


def path_levels(trace, applied, field):
    """PWL points of one control net: each step's value from just after the read before it."""
    if not trace or len(trace) != len(applied):
        raise MeasurementError(f"{len(trace)} steps and {len(applied)} change slots")
    values = [field(step) for step in trace]
    points, level = [(0.0, values[0])], values[0]
    for value, slot in zip(values[1:], applied[1:]):
        if value != level:
            at = loop.decision_time(slot) + 5e-12
            points += [(at, level), (at + 10e-12, value)]
            level = value
    return points


def run_path(header, netlist, library, folder, seed, vdd, trim, trace):
    """The seed's comparator at its trim code reading one mode's replica through the select, at every
    code and swap of that mode's steps of a ms_zqcal trace. Returns the comparator's answers, one a step."""
    modes = {step[0] for step in trace}
    if len(modes) != 1:
        raise MeasurementError(f"a path deck runs one mode, these steps hold modes {sorted(modes)}")
    mode = modes.pop()
    name = f"path{mode}"
    folder = Path(folder) / name
    deck = Deck(f"ZQ path on the {'replica node' if mode else 'ZQ pin'}, mismatch seed {seed}", header,
                [netlist, ROOT / COMPARATOR, ROOT / (REPLICA if mode else PIN)], folder)
    deck.vdd = vdd
    deck.supplies(loop.RAMP)
    deck.add(loop.CLOCK_DRIVER)
    subckt, text, _ = mismatch.copy(library, "zq_comparator", f"s{seed}", seed, "zq_comparator")
    deck.add(text)
    loop.bench_clock(deck, "zq_clk")
    reads, applied = path_schedule(trace)

    # swap and the searched code follow the steps, the other code holds
    deck.buffered_pwl("zq_swap", [(at, vdd * value) for at, value in path_levels(trace, applied, lambda step: step[1])])
    fields = {}
    for bit in range(BITS):
        fields[f"path_pu{bit}"] = lambda step, bit=bit: step[2] >> bit & 1
        fields[f"path_pd{bit}"] = lambda step, bit=bit: step[3] >> bit & 1
    nets = {}
    for node, field in fields.items():
        points = path_levels(trace, applied, field)
        if len(points) == 1:
            nets[node] = deck.level("path_code", points[0][1])
        else:
            deck.buffered_pwl(node, [(at, vdd * value) for at, value in points])
            nets[node] = node

    # One replica per deck: the pin in mode 0 and the replica node in mode 1. The input that the
    # select leaves off sits at the balance level behind the pin's resistance, as in the seed decks.
    # zq_enable_b and cal are separate logic outputs, so each gets its own buffer here. With the
    # enable switch's gate on the same buffer as cal, both flip levels moved toward zero by up to
    # 2 mV in this deck, and 2 of 24 steps at tt disagreed with the replay.
    level = BALANCE * vdd
    enable_b = deck.level("zq_enable_b", 0)
    code = code_block(deck, "path", [nets[f"path_pu{bit}"] for bit in range(BITS)],
                      [nets[f"path_pd{bit}"] for bit in range(BITS)])
    if mode:
        deck.add(f"Xreplica {enable_b} {' '.join(code)} replica vdd vddq 0 zq_replica",
                 f"Vpin zq_src 0 {level:.6g}", f"Rpin zq_src zq {ZQ_NODE_OHMS}", f"Czq zq 0 {ZQ_NODE_FARADS:.4g}")
        initial = f" v(zq)={level:.6g}"
    else:
        deck.add(f"Xpin {enable_b} {' '.join(code)} zq vdd vddq 0 zq_pin", f"Rzq zq 0 {ZQ_OHMS:g}",
                 f"Vreplica replica_src 0 {level:.6g}", f"Rreplica replica_src replica {ZQ_NODE_OHMS}")
        initial = ""

    # comparator at the seed's trim code, cal released
    trims = " ".join(deck.levels("zq_trim", loop.trim_bits(trim)))
    cal = deck.level("zq_cal", 0)
    deck.add(f".ic v(xcomparator.reference)={level:.6g}{initial}",
             f"Xcomparator zq replica {deck.level('zq_mode', mode)} zq_swap zq_clk {cal} {enable_b} {trims} zq_out "
             f"vdd vddq 0 {subckt}",
             "Czq_out zq_out 0 0.5f")
    stop = loop.decision_time(reads[-1]) + 10e-12
    deck.save("v(vdd)", "v(zq_out)", "v(zq)", "v(replica)")
    spice.run(deck.transient(loop.STEP, stop, f"{name}.txt"), folder, name)
    table = spice.read_table(folder / f"{name}.txt", stop=stop)
    answers, unresolved = [], 0
    for slot in reads:
        at = loop.decision_time(slot)
        q = float(np.interp(at, table["time"], table["v(zq_out)"]))
        answers.append(int(q > 0.5 * vdd))
        unresolved += abs(q - 0.5 * vdd) < 0.25 * vdd
    return answers, unresolved


def path_parts(trace):
    """A trace split by mode, in order: the pull-up search's steps, then the pull-down search's."""
    parts = [[step for step in trace if step[0] == mode] for mode in (0, 1)]
    if not all(parts) or parts[0] + parts[1] != list(trace):
        raise MeasurementError("a ms_zqcal trace runs every pull-up step before every pull-down step")
    return parts


def path_differences(trace, answers, compares):
    """Steps of a trace where the path's answer is none of the answers that the compare functions give."""
    if len(answers) != len(trace):
        raise MeasurementError(f"{len(answers)} path answers for {len(trace)} steps")
    return [index for index, (step, answer) in enumerate(zip(trace, answers))
            if all(compare(*step[:4]) != answer for compare in compares)]


def worst_seed(comparators, vdd):
    """The seed whose flip level lies farthest from the balance level."""
    if not comparators:
        raise MeasurementError("no comparator seeds")

    def distance(result):
        return max(abs((low + high) / 2 - BALANCE * vdd) for (low, _), (high, _) in result["brackets"])
    return max(comparators, key=distance)


# per corner

def calibrate(comparators, pull_up_table, pull_down_tables):
    """Every seed's codes, replayed at both ends of both flip-level brackets: {seed: [(pull-up, pull-down, failed)]}."""
    outcomes = {}
    for result in comparators:
        runs = []
        for levels in itertools.product(*result["brackets"]):
            runs.append(zq_search(node_compare(pull_up_table, pull_down_tables, levels))[:3])
        outcomes[result["seed"]] = runs
    return outcomes


def pull_up_averages(comparators, pull_up_table):
    """Pull-up averages that the seeds can reach, so the pull-down tables are swept at each of them.

    The pull-down answers cannot change the pull-up average, so they are left at 0 here.
    """
    codes = set()
    for result in comparators:
        for levels in itertools.product(*result["brackets"]):
            pull_up_only = node_compare(pull_up_table, {}, levels)
            codes.add(zq_search(lambda mode, swap, up, down: 0 if mode else pull_up_only(mode, swap, up, down))[0])
    return sorted(codes)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/zq"))
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("MISMATCH_SEEDS", SEEDS)),
                        help="mismatch seeds, 0 upward (default 16, or $MISMATCH_SEEDS for the longer make runs)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("ZQ_JOBS", 2)),
                        help="ngspice processes at once (default 2, or $ZQ_JOBS)")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    folder = Path(args.folder).resolve()
    vdd = corner_vdd(header)
    library = mismatch.subcircuits(netlist.read_text() + "\n" + (ROOT / COMPARATOR).read_text())
    started = os.times()

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        pull_up = pool.submit(pull_up_nodes, header, netlist, folder, vdd)
        reference = pool.submit(reference_run, header, netlist, folder, vdd)
        comparators = [pool.submit(run_comparator, header, netlist, library, folder, seed, vdd) for seed in range(args.seeds)]
        comparators = [future.result() for future in comparators]
        pull_up = pull_up.result()
        reference = reference.result()
    pull_down = pull_down_nodes(header, netlist, folder, vdd, pull_up_averages(comparators, pull_up))
    outcomes = calibrate(comparators, pull_up, pull_down)
    pull_up_codes = sorted({run[0] for runs in outcomes.values() for run in runs})
    pull_down_codes = sorted({run[1] for runs in outcomes.values() for run in runs})

    # The path run reads the real replicas through the select at the codes that the replay applied
    # at the low end of both brackets. A step differs when neither end of the brackets gives the
    # path's answer.
    chosen = worst_seed(comparators, vdd)
    ends = [node_compare(pull_up, pull_down, [bracket[end] for bracket in chosen["brackets"]]) for end in (0, 1)]
    *_, trace = zq_search(ends[0])
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        paths = [pool.submit(run_path, header, netlist, library, folder, chosen["seed"], vdd, chosen["trim"], part)
                 for part in path_parts(trace)]
        driver = driver_ohms(header, netlist, folder, vdd, pull_up_codes, pull_down_codes)
        paths = [path.result() for path in paths]
    path_answers = [answer for answers, _ in paths for answer in answers]
    path_unresolved = sum(unresolved for _, unresolved in paths)
    path_differs = path_differences(trace, path_answers, ends)

    # The open pin carries no current, so it sits at VDDQ at every pull-up code. ms_zqcal flags a
    # pull-up average at a limit whatever the pull-down search finds, so its answers are left at 0.
    open_pin = [vdd] * CODES
    open_failed = 0
    for result in comparators:
        runs = []
        for levels in itertools.product(*result["brackets"]):
            pull_up_only = node_compare(open_pin, {}, levels)
            runs.append(zq_search(lambda mode, swap, up, down: 0 if mode else pull_up_only(mode, swap, up, down)))
        open_failed += all(run[2] and run[0] in (0, CODES - 1) for run in runs)

    for result in comparators:
        runs = outcomes[result["seed"]]
        flips = [f"{((low + high) / 2 - BALANCE * vdd) * 1e3:+5.2f} mV {'rising' if rising else 'falling'}"
                 for (low, rising), (high, _) in result["brackets"]]
        print(f"seed {result['seed']:2d}: trim {result['trim']:+3d}, flips {flips[0]} / {flips[1]} from 2/3 VDDQ, codes "
              + ", ".join(f"{pu}/{pd}" + (" error" if failed else "") for pu, pd, failed in sorted(set(runs))))
    print("pull-up code, driver ohm, ODT ohm: " + ", ".join(f"{c} {driver['pull_up'][c]:.2f} {driver['odt'][c]:.2f}" for c in pull_up_codes))
    print("pull-down code, driver ohm: " + ", ".join(f"{c} {driver['pull_down'][c]:.2f}" for c in pull_down_codes))
    print(f"path run, seed {chosen['seed']}: replay " + "".join(str(step[4]) for step in trace)
          + ", replicas " + "".join(map(str, path_answers)))

    offsets = [(low + high) / 2 - BALANCE * vdd for result in comparators for (low, _), (high, _) in result["brackets"]]
    wrong_way = sum(result["brackets"][0][0][1] != 1 or result["brackets"][1][0][1] != 0 for result in comparators)
    figures = {"pu_ohm": farthest([driver["pull_up"][run[0]] for runs in outcomes.values() for run in runs], DRIVER_OHMS),
               "pd_ohm": farthest([driver["pull_down"][run[1]] for runs in outcomes.values() for run in runs], DRIVER_OHMS),
               "odt_ohm": farthest([driver["odt"][run[0]] for runs in outcomes.values() for run in runs], ODT_OHMS),
               "seeds": len(comparators),
               "zq_failed_seeds": sum(any(run[2] for run in runs) for runs in outcomes.values()),
               "trim_at_limit": sum(result["trim_at_limit"] for result in comparators),
               "comparator_offset_mv": abs(loop.worst_magnitude(offsets)) * 1e3,
               "swap_wrong_way_seeds": wrong_way,
               "pu_code_min": min(pull_up_codes), "pu_code_max": max(pull_up_codes),
               "pd_code_min": min(pull_down_codes), "pd_code_max": max(pull_down_codes),
               "open_pin_failed_seeds": open_failed,
               "unresolved_decisions": sum(result["unresolved"] for result in comparators) + path_unresolved,
               "path_seed": chosen["seed"], "path_steps": len(trace), "path_differing_steps": len(path_differs),
               **reference,
               "dc_decks_at_5ps": sum(step < DC_STEPS[0] for step in STEPS_TAKEN.values())}
    finished = os.times()
    figures["cpu_seconds"] = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
