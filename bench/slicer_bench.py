#!/usr/bin/env python3
"""Residual offset of the two read slicers after ms_trim's search, and the DQS receiver's idle read and its edges
after a read burst, over mismatch seeds."""

import argparse
import concurrent.futures
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import mismatch, stimulus  # noqa: E402
from bench.blocks import CLOCK_DRIVER  # noqa: E402
from bench.deck import KIT_BUFFER, LEVEL_OHMS, Deck, corner_vdd  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure import capture  # noqa: E402

SEEDS = 16
STEP = 1e-12
RAMP = 50e-12
PERIOD = 250e-12
# The first evaluation comes 100 ps after the supplies are up, a full precharge, so no warm-up
# decision is needed.
FIRST_EDGE = 150e-12
FIRST_DECISION = 0
CLOCK_EDGE = 20e-12
# decisions are read in precharge, where the SR stage holds them
READ_AFTER = 175e-12
TRIM_BITS = 4
TRIM_STEPS = 5
# The code-3 varactor control settles 143 ps after its kit buffer at ss, later than the next
# evaluation, so each trim step after the first lasts two clock cycles and is read at the second.
TRIM_CYCLES = 2
READ_VREF = 0.7
DQ_OHMS = 24
DQ_FARADS = 200e-15
VREF_OHMS = 3000
VREF_FARADS = 0.5e-12
RESIDUAL_WINDOW = 16e-3
RESIDUAL_DECISIONS = 5
RANGE_WINDOW = 96e-3
RANGE_DECISIONS = 8
SLICERS = ("rise", "fall")
# The receiver starts from zero with the run, and at ff its output took 0.6 ns to fall, so it is
# held at 0 V differential for 1.6 ns and judged over the last 0.4 ns of that.
RECEIVER_HOLD = 1.6e-9
RECEIVER_JUDGED = 400e-12
RECEIVER_SWING = 150e-3
# The receivers run in a deck of their own. Their figures at 5 ps lay within 5 uV of those at 1 ps
# (tt, 16 seeds), because only the slow DQS_c ramp moves them. The ramp ends where the seed decks
# ended when the receiver ran in them, so its slope is unchanged. After the burst every seed gave
# the same edges at 5 ps as at 1 ps, and its last fall within 0.7 ps (tt and ss).
RECEIVER_STEP = 5e-12
RECEIVER_RAMP_END = 3.835e-9
DQS_OHMS = 40
DQS_FARADS = 200e-15
# After the ramp DQS_c returns to VDDQ in one edge, and once the outputs are back at idle low one
# BL16 read burst follows as the lane's bench DRAM sends it, from 0.25 VDDQ to VDDQ.
BURST_BITS = 16
BURST_UI = 125e-12
BURST_EDGE = 30e-12
BURST_LOW = 0.25
BURST_PREAMBLE = RECEIVER_RAMP_END + 400e-12
BURST_FIRST_BIT = BURST_PREAMBLE + stimulus.PREAMBLE_UI * BURST_UI
# both legs are back at VDDQ from here
POSTAMBLE_END = BURST_FIRST_BIT + (BURST_BITS + stimulus.POSTAMBLE_UI) * BURST_UI
# The idle sink comes back 100 ps or more after the postamble, and 600 ps of idle leave room for
# an edge after that.
POSTAMBLE_IDLE = 600e-12
RECEIVER_STOP = POSTAMBLE_END + POSTAMBLE_IDLE


class MeasurementError(RuntimeError):
    pass


# ms_trim, replayed

def trim_value(sign, magnitude):
    return -magnitude if sign else magnitude


def trim_search(decisions):
    """ms_trim's search on the comparator's answers at its five steps.

    decisions[0] is read at code 0 and sets the sign (a 1 asks for a positive code). Each
    later step tries the next magnitude bit, from bit 3 down, and keeps it while the answer
    still equals the first one. Returns the five codes applied, the final code and whether
    the search kept magnitude 15, which ms_trim reports as a failure.
    """
    decisions = _bits(decisions, TRIM_STEPS, "trim decisions")
    sign = 1 - decisions[0]
    magnitude = 0
    applied = [0]
    at_limit = False
    for step in range(1, TRIM_STEPS):
        trial = magnitude | (1 << (TRIM_STEPS - 1 - step))
        applied.append(trim_value(sign, trial))
        if decisions[step] != sign:
            magnitude = trial
            at_limit = at_limit or trial == (1 << TRIM_BITS) - 1
    return applied, trim_value(sign, magnitude), at_limit


def trim_bits(code):
    """trim0..trim3 and trim_sign of a signed code; -0 never occurs outside ms_trim's step 0."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not -15 <= code <= 15:
        raise ValueError(f"trim code must be an integer from -15 to 15, not {code!r}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(TRIM_BITS)] + [int(code < 0)]


def trim_levels(sign, magnitude):
    return [(magnitude >> bit) & 1 for bit in range(TRIM_BITS)] + [sign]


# threshold by bisection

def bisect(decisions, low, high):
    """Input levels tried and the final bracket of a bisection between low and high.

    Each decision is the comparator's answer at the middle of the bracket: a 1 means the
    input was above the threshold, so the threshold lies in the lower half.
    """
    if not low < high:
        raise MeasurementError("the bisection needs low < high")
    decisions = _bits(decisions, None, "bisection decisions")
    tried = []
    for answer in decisions:
        middle = (low + high) / 2
        tried.append(middle)
        if answer:
            high = middle
        else:
            low = middle
    return tried, low, high


def _bits(values, count, what):
    values = list(values)
    if count is not None and len(values) != count:
        raise MeasurementError(f"{what}: {len(values)} values, {count} expected")
    if not values or any(isinstance(v, bool) or v not in (0, 1) for v in values):
        raise MeasurementError(f"{what} must be a non-empty row of 0 and 1, not {values!r}")
    return [int(v) for v in values]


def worst_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = [float(v) for v in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst from")
    return max(values, key=abs)


# closed-loop control in the transient

@dataclass
class Phase:
    """A stretch of clock cycles: trim (ms_trim's five steps), bisect (one decision a cycle) or settle.

    A trim step after the first lasts `cycles` clock cycles and is read at its last one, so the
    new code has settled through the trim decode before the decision that counts. A bisection
    with `probe` first reads the output at the top of its window, which tells whether the output
    rises or falls with the input, and then bisects in that direction.
    """
    kind: str
    decisions: int
    centre: float = 0.0
    window: float = 0.0
    probe: bool = False
    cycles: int = 1

    def slots(self):
        if self.kind == "trim":
            return 1 + (TRIM_STEPS - 1) * self.cycles
        return self.decisions + int(self.kind == "bisect" and self.probe)

    def reads(self, start):
        if self.kind == "trim":
            return [start] + [start + step * self.cycles for step in range(1, TRIM_STEPS)]
        if self.kind == "bisect":
            return list(range(start, start + self.slots()))
        return []


@dataclass
class Station:
    """One comparator under closed-loop control: its output vectors, its adaptive sources and its phases."""
    name: str
    output: str
    output_b: str = ""
    trim_sources: list = field(default_factory=list)
    input_source: str = ""
    phases: list = field(default_factory=list)

    def layout(self):
        """(phase, first slot, read slots) for every phase."""
        rows, start = [], FIRST_DECISION
        for phase in self.phases:
            rows.append((phase, start, phase.reads(start)))
            start += phase.slots()
        return rows


def decision_time(index):
    return FIRST_EDGE + index * PERIOD + READ_AFTER


def decisions_needed(station):
    return sum(phase.slots() for phase in station.phases)


def read_decision(table, station, index, vdd):
    """1 or 0 at the decision's read time, and whether the outputs had resolved by then."""
    at = decision_time(index)
    q = float(np.interp(at, table["time"], table[f"v({station.output})"]))
    if station.output_b:
        qb = float(np.interp(at, table["time"], table[f"v({station.output_b})"]))
        return int(q > qb), abs(q - qb) >= 0.5 * vdd
    return int(q > 0.5 * vdd), abs(q - 0.5 * vdd) >= 0.25 * vdd


def replay(station, decisions):
    """What the controller applied after each read, from the decisions alone.

    decisions holds one value a slot. Returns [(slot, source, level)] for the trim sources and a
    dict of results per phase: the trim's codes, final code and limit flag, and each bisection's
    tried levels and bracket.
    """
    applied, results = [], []
    for phase, _, reads in station.layout():
        row = [decisions[index] for index in reads]
        if phase.kind == "trim":
            codes, final, at_limit = trim_search(row)
            sign = 1 - row[0]
            for step, index in enumerate(reads):
                code = final if step == TRIM_STEPS - 1 else codes[step + 1]
                applied += [(index, source, bit) for source, bit in zip(station.trim_sources, trim_levels(sign, abs(code)))]
            results.append({"kind": "trim", "codes": codes, "final": final, "at_limit": at_limit})
        elif phase.kind == "bisect":
            low, high = phase.centre - phase.window, phase.centre + phase.window
            rising, probed = (row[0], [high]) if phase.probe else (1, [])
            answers = row[len(probed):]
            tried, low, high = bisect(answers if rising else [1 - d for d in answers], low, high)
            edge = low <= phase.centre - phase.window or high >= phase.centre + phase.window
            results.append({"kind": "bisect", "tried": probed + tried, "low": low, "high": high, "at_edge": edge,
                            "rising": bool(rising)})
        else:
            results.append({"kind": phase.kind})
    return applied, results


def control_script(stations, vdd, stop, vectors, table, timed_stops=False):
    """nutmeg lines that stop the transient after every slot and set the next codes and levels.

    The same steps as replay(): ms_trim on the trim sources, then bisections on the input
    source. Every decision and every applied value is echoed, so the run can be checked against
    the replay.

    With timed_stops, each stop fires at the first point at or after its decision time, is
    deleted once it has fired, and echoes the time it fired at (check_stops). A stop on time
    equal to a value fires only within 3 ULP of it, and at a 2 ps step two of 15 were missed
    although the step had landed on them.
    """
    count = max(decisions_needed(station) for station in stations) + FIRST_DECISION
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}"]
    relation = "ge" if timed_stops else "="
    lines += [f"stop when time {relation} {decision_time(index):.6g}" for index in range(count)]
    lines.append(f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic")
    plans = {station.name: _station_plan(station) for station in stations}
    for index in range(count):
        if index:
            lines.append("resume")
        lines.append("let last = length(time) - 1")
        if timed_stops:
            # ngspice numbers each saved vector and then each stop, from 1 in the order given
            lines += [f"delete {len(vectors) + 1 + index}", "let now = time[last]", f'echo "stopped {index} $&now"']
        for station in stations:
            lines += plans[station.name].get(index, [])
    lines += ["resume", f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]
    return lines


def check_stops(log, count):
    """Raises unless the run stopped once for each of the first `count` decisions, at its time or up to one step later."""
    stops = {}
    for index, time in re.findall(r"\bstopped (\d+) (\S+)", log):
        if int(index) in stops:
            raise MeasurementError(f"the run stopped twice for decision {index}")
        try:
            stops[int(index)] = float(time)
        except ValueError:
            raise MeasurementError(f"decision {index}: stop time {time!r} is not a number") from None
    if sorted(stops) != list(range(count)):
        raise MeasurementError(f"the run stopped for decisions {sorted(stops)}, 0 to {count - 1} expected")
    for index, time in stops.items():
        if not -10e-15 <= time - decision_time(index) <= STEP + 10e-15:
            raise MeasurementError(f"decision {index} was read at {time * 1e12:.3f} ps, not at "
                                   f"{decision_time(index) * 1e12:.3f} ps or up to one step later")
    return stops


def _station_plan(station):
    """nutmeg lines by slot for one station."""
    name, plan = station.name, {}

    def read(at):
        if station.output_b:
            rows = [f"let answer_{name} = v({station.output})[last] gt v({station.output_b})[last]"]
        else:
            rows = [f"let answer_{name} = v({station.output})[last] gt (0.5 * v(vdd)[last])"]
        rows.append(f'echo "decision {name} {at} $&answer_{name}"')
        return rows

    def apply(source, expression):
        return [f"let level_{name} = {expression}", f"alter {source} dc = $&level_{name}",
                f'echo "applied {name} {source} $&level_{name}"']

    for phase, start, reads in station.layout():
        if phase.kind == "bisect":
            rows = plan.setdefault(start - 1, [])
            rows += [f"let low_{name} = {phase.centre - phase.window:.9g}",
                     f"let high_{name} = {phase.centre + phase.window:.9g}", f"let rising_{name} = 1"]
            rows += apply(station.input_source, f"high_{name}" if phase.probe else f"(low_{name} + high_{name}) / 2")
        for step, at in enumerate(reads):
            rows = plan.setdefault(at, [])
            rows += read(at)
            if phase.kind == "bisect" and phase.probe and step == 0:
                rows.append(f"let rising_{name} = answer_{name}")
                rows += apply(station.input_source, f"(low_{name} + high_{name}) / 2")
                continue
            if phase.kind == "trim":
                if step == 0:
                    rows += [f"let sign_{name} = 1 - answer_{name}"] + [f"let bit{b}_{name} = 0" for b in range(TRIM_BITS)]
                else:
                    rows.append(f"let bit{TRIM_STEPS - 1 - step}_{name} = answer_{name} ne sign_{name}")
                trial = TRIM_STEPS - 2 - step
                for b in range(TRIM_BITS):
                    value = "1" if b == trial else ("0" if b < trial else f"bit{b}_{name}")
                    rows += apply(station.trim_sources[b], f"{value} * v(vdd)[last]")
                rows += apply(station.trim_sources[TRIM_BITS], f"sign_{name} * v(vdd)[last]")
            elif phase.kind == "bisect":
                rows += [f"let answer_{name} = rising_{name} * answer_{name} + (1 - rising_{name}) * (1 - answer_{name})",
                         f"let middle_{name} = (low_{name} + high_{name}) / 2",
                         f"if answer_{name}", f"let high_{name} = middle_{name}", "else",
                         f"let low_{name} = middle_{name}", "end"]
                if step < len(reads) - 1:
                    rows += apply(station.input_source, f"(low_{name} + high_{name}) / 2")
    return plan


def parse_echoes(log):
    """{(station, slot): decision} and [(station, source, value)] from the run's echo lines."""
    decisions, applied = {}, []
    # ngspice's progress lines can share a line with an echo, so the echoes are found anywhere
    for kind, station, key, value in re.findall(r"\b(decision|applied) (\w+) (\S+) (\S+)", log):
        if kind == "decision":
            decisions[(station, int(key))] = int(float(value))
        else:
            applied.append((station, key.lower(), float(value)))
    return decisions, applied


def check_control(station, table, log, vdd):
    """Decisions read from the table, checked against the live controller and replayed.

    Raises when the controller saw another decision or applied another value than the replay.
    """
    count = decisions_needed(station) + FIRST_DECISION
    read = [read_decision(table, station, index, vdd) for index in range(count)]
    decisions = [answer for answer, _ in read]
    echoed, applied = parse_echoes(log)
    for phase, _, reads in station.layout():
        for index in reads:
            if (station.name, index) not in echoed:
                raise MeasurementError(f"{station.name}: the run echoed no decision {index}")
            if echoed[(station.name, index)] != decisions[index]:
                raise MeasurementError(f"{station.name}: decision {index} was {echoed[(station.name, index)]} in the run "
                                       f"and {decisions[index]} in the table")
    expected, results = replay(station, decisions)
    wanted = []
    for (phase, _, reads), result in zip(station.layout(), results):
        if phase.kind == "trim":
            wanted += [(source, bit * vdd) for slot, source, bit in expected if slot in reads]
        elif phase.kind == "bisect":
            wanted += [(station.input_source, value) for value in result["tried"]]
    levels = [(source, value) for name, source, value in applied if name == station.name]
    if len(levels) != len(wanted):
        raise MeasurementError(f"{station.name}: {len(levels)} values applied, the replay expects {len(wanted)}")
    for (source, value), (want_source, want) in zip(levels, wanted):
        if source != want_source.lower() or abs(value - want) > 1e-6:
            raise MeasurementError(f"{station.name}: applied {source}={value:.6g}, the replay expects {want_source}={want:.6g}")
    unresolved = sum(1 for _, _, reads in station.layout() for index in reads if not read[index][1])
    return results, unresolved


# deck parts

def adaptive_source(deck, node, level, ohms=LEVEL_OHMS, buffered=True):
    """A DC source the controller alters, into a kit buffer (code bits) or straight into a pin's RC."""
    source = f"v{node}_src"
    if buffered:
        deck.add(f"{source} {node}_src 0 {level:.6g}", f"Rsource_{node} {node}_src {node}_in {ohms}",
                 f"Xsource_{node} 0 vdd {node}_in {node} {KIT_BUFFER}")
    else:
        deck.add(f"{source} {node}_src 0 {level:.6g}", f"Rsource_{node} {node}_src {node} {ohms}")
    return source


def bench_clock(deck, node):
    ramp = CLOCK_EDGE / 0.6
    width = PERIOD / 2 - ramp
    deck.add(stimulus.clock_source(f"Bclock_{node}", f"{node}_src", 0, "{vdd}", FIRST_EDGE, ramp, width, PERIOD),
             f"Rclock_{node} {node}_src {node}_in 50", f"Xclock_{node} {node}_in {node} vdd 0 slicer_clock_driver",
             f"Cclock_{node} {node} 0 0.5f")


def cal_until(deck, node, index, vdd):
    """cal high from power-up until just after decision `index` is read."""
    release = decision_time(index) + 5e-12
    deck.buffered_pwl(node, [(0.0, 0.0), (RAMP, vdd), (release, vdd), (release + 10e-12, 0.0)])


def slicer_station(deck, library, name, seed, vdd, clock):
    """A mismatched read slicer with its own pad, vref and trim sources, under ms_trim and a bisection."""
    subckt, text, _ = mismatch.copy(library, "slicer", f"{name}_s{seed}", seed, f"slicer_{name}")
    deck.add(text)
    vref = READ_VREF * vdd
    trims = [adaptive_source(deck, f"{name}_trim{bit}", 0.0) for bit in range(TRIM_BITS)]
    trims.append(adaptive_source(deck, f"{name}_trim_sign", 0.0))
    pad = adaptive_source(deck, f"{name}_pad", vref, DQ_OHMS, buffered=False)
    deck.add(f"Cpad_{name} {name}_pad 0 {DQ_FARADS:.4g}",
             f"Vref_{name} {name}_vref_src 0 {vref:.6g}", f"Rref_{name} {name}_vref_src {name}_vref {VREF_OHMS}",
             f"Cref_{name} {name}_vref 0 {{{VREF_FARADS:.4g}*cscale}}",
             f".ic v({name}_vref)={vref:.6g} v({name}_pad)={vref:.6g}",
             f"X{name} {name}_pad {name}_vref {clock} {name}_cal "
             + " ".join(f"{name}_trim{bit}" for bit in range(TRIM_BITS)) + f" {name}_trim_sign"
             + f" {name}_q {name}_qb vdd vddq 0 {subckt}",
             f"Cq_{name} {name}_q 0 1f", f"Cqb_{name} {name}_qb 0 1f")
    # one cycle after cal for the final code and the pad to settle
    phases = [Phase("trim", TRIM_STEPS, cycles=TRIM_CYCLES), Phase("settle", 1),
              Phase("bisect", RESIDUAL_DECISIONS, vref, RESIDUAL_WINDOW)]
    station = Station(name, f"{name}_q", f"{name}_qb", trims, pad, phases)
    cal_until(deck, f"{name}_cal", station.layout()[0][2][-1], vdd)
    return station


def receivers(deck, library, seeds, vdd):
    """One mismatched DQS receiver a seed, gate open: both pins at VDDQ, DQS_c pulled slowly down and
    back, then a read burst and idle.

    The receivers share the pin sources and the enable, and each has its own pin resistors and
    capacitors. Returns the vectors to save.
    """
    deck.buffered_pwl("receiver_en", [(0.0, 0.0), (RAMP, vdd)])
    true, complement = burst_pwl(vdd)
    low = vdd - RECEIVER_SWING
    deck.add(pwl_line("Vdqs_t", "dqs_t_src", [(0.0, 0.0), (RAMP, vdd)] + true),
             pwl_line("Vdqs_c", "dqs_c_src", [(0.0, 0.0), (RAMP, vdd), (RECEIVER_HOLD, vdd), (RECEIVER_RAMP_END, low),
                                              (RECEIVER_RAMP_END + BURST_EDGE / stimulus.EDGE_FRACTION, vdd)]
                      + complement))
    vectors = []
    for seed in seeds:
        subckt, text, _ = mismatch.copy(library, "dqs_receiver", f"s{seed}", seed, "dqs_receiver")
        deck.add(text, f"Rdqs_t{seed} dqs_t_src dqs_t{seed} {DQS_OHMS}", f"Rdqs_c{seed} dqs_c_src dqs_c{seed} {DQS_OHMS}",
                 f"Cdqs_t{seed} dqs_t{seed} 0 {DQS_FARADS:.4g}", f"Cdqs_c{seed} dqs_c{seed} 0 {DQS_FARADS:.4g}",
                 f"Xreceiver{seed} dqs_t{seed} dqs_c{seed} receiver_en strobe_raw{seed} vdd vddq 0 {subckt}",
                 f"Cstrobe_raw{seed} strobe_raw{seed} 0 1f")
        vectors += [f"v(dqs_t{seed})", f"v(dqs_c{seed})", f"v(strobe_raw{seed})"]
    return vectors


def burst_pwl(vdd):
    """DQS_t and DQS_c points of the read burst, from the first preamble boundary to VDDQ after the postamble."""
    true, complement = stimulus.read_strobe_pwl(BURST_BITS, BURST_UI, BURST_FIRST_BIT, BURST_LOW * vdd, vdd, BURST_EDGE)
    # both legs idle high before the preamble, so the point at time 0 is dropped
    return true[1:], complement[1:]


def pwl_line(name, node, points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{name}: PWL times must increase")
    pairs = [f"{time:.6g} {volts:.6g}" for time, volts in points]
    rows = [" ".join(pairs[first:first + 6]) for first in range(0, len(pairs), 6)]
    return "\n+ ".join([f"{name} {node} 0 pwl({rows[0]}"] + rows[1:]) + ")"


def receiver_figures(table, vdd, seed):
    """Highest output during the idle hold, and the differential input where the output first rises past
    half supply on the ramp."""
    time, out = table["time"], table[f"v(strobe_raw{seed})"]
    held = (time > RECEIVER_HOLD - RECEIVER_JUDGED) & (time <= RECEIVER_HOLD)
    if not np.any(held):
        raise MeasurementError("no receiver samples in the idle hold")
    idle_high = float(np.max(out[held]))
    differential = table[f"v(dqs_t{seed})"] - table[f"v(dqs_c{seed})"]
    ramp = time <= RECEIVER_RAMP_END
    return idle_high, trip_level(time[ramp], out[ramp], differential[ramp], vdd / 2, RECEIVER_HOLD - RECEIVER_JUDGED)


def postamble_edges(time, out, vdd):
    """Rises and falls of a receiver output past half supply after the burst, and how long after both
    legs return high it last falls (None if it does not end low).

    The count starts halfway through the postamble's last UI, where DQS_t is back high and DQS_c
    still low, so the output is high there and must fall exactly once.
    """
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"vdd must be a positive level, not {vdd!r}")
    try:
        rises, falls = capture.edges_between(time, out, vdd / 2, POSTAMBLE_END - BURST_UI / 2, RECEIVER_STOP)
    except ValueError as error:
        raise MeasurementError(f"receiver output after the postamble: {error}") from None
    if not falls.size or (rises.size and rises[-1] > falls[-1]):
        return rises.size, falls.size, None
    return rises.size, falls.size, float(falls[-1] - POSTAMBLE_END)


def trip_level(time, output, level, threshold, after):
    """The input level at the output's first rising crossing of threshold after `after`; None if it never crosses."""
    time, output, level = (np.asarray(x, float) for x in (time, output, level))
    if not (len(time) == len(output) == len(level)) or len(time) < 2:
        raise MeasurementError("time, output and input rows must be equally long, two or more")
    late = np.flatnonzero((time > after) & (output >= threshold))
    if not len(late):
        return None
    k = late[0]
    if k == 0 or time[k - 1] <= after:
        return float(level[k])
    fraction = (threshold - output[k - 1]) / (output[k] - output[k - 1])
    return float(level[k - 1] + fraction * (level[k] - level[k - 1]))


# runs

def seed_deck(header, netlist, folder, seed, vdd):
    library = mismatch.subcircuits(Path(netlist).read_text())
    deck = Deck(f"read slicers, mismatch seed {seed}", header, [netlist], folder)
    deck.vdd = vdd
    deck.supplies(RAMP)
    deck.add(CLOCK_DRIVER)
    stations = []
    for name in SLICERS:
        bench_clock(deck, f"{name}_clk")
        stations.append(slicer_station(deck, library, name, seed, vdd, f"{name}_clk"))
    stop = decision_time(max(decisions_needed(s) for s in stations) + FIRST_DECISION - 1) + 10e-12
    vectors = ["v(vdd)"]
    for station in stations:
        vectors += [f"v({station.output})", f"v({station.output_b})"]
    deck.add(*control_script(stations, vdd, stop, vectors, f"seed{seed}.txt", timed_stops=True))
    return deck.text(), stations, stop


def receiver_deck(header, netlist, folder, seeds, vdd):
    if not seeds:
        raise MeasurementError("the receiver deck needs at least one seed")
    library = mismatch.subcircuits(Path(netlist).read_text())
    deck = Deck(f"DQS receivers, mismatch seeds {seeds[0]} to {seeds[-1]}", header, [netlist], folder)
    deck.vdd = vdd
    deck.supplies(RAMP)
    deck.save("v(vdd)", *receivers(deck, library, seeds, vdd))
    return deck.transient(RECEIVER_STEP, RECEIVER_STOP, "receivers.txt")


def range_deck(header, netlist, folder, vdd):
    """One slicer without mismatch, its threshold bisected at codes -15 and +15."""
    deck = Deck("read slicer trim range, no mismatch", header, [netlist], folder)
    deck.vdd = vdd
    deck.supplies(RAMP)
    deck.add(CLOCK_DRIVER)
    bench_clock(deck, "range_clk")
    vref = READ_VREF * vdd
    schedule = [-15, 15]
    columns = [trim_bits(code) for code in schedule]
    nodes = []
    # the code changes once the first bisection's last decision is read
    change = decision_time(FIRST_DECISION + RANGE_DECISIONS - 1) + 5e-12
    for bit in range(TRIM_BITS + 1):
        points = [(0.0, 0.0), (RAMP, vdd * columns[0][bit])]
        points += [(change, vdd * columns[0][bit]), (change + 10e-12, vdd * columns[1][bit])]
        deck.buffered_pwl(f"range_trim{bit}", points)
        nodes.append(f"range_trim{bit}")
    pad = adaptive_source(deck, "range_pad", vref, DQ_OHMS, buffered=False)
    deck.add(f"Cpad_range range_pad 0 {DQ_FARADS:.4g}", f"Vref_range range_vref_src 0 {vref:.6g}",
             f"Rref_range range_vref_src range_vref {VREF_OHMS}", f"Cref_range range_vref 0 {{{VREF_FARADS:.4g}*cscale}}",
             f".ic v(range_vref)={vref:.6g} v(range_pad)={vref:.6g}")
    cal = deck.level("range", 0)
    deck.add(f"Xrange range_pad range_vref range_clk {cal} {' '.join(nodes)} range_q range_qb vdd vddq 0 slicer",
             "Cq_range range_q 0 1f", "Cqb_range range_qb 0 1f")
    phases = [Phase("settle", 1), Phase("bisect", RANGE_DECISIONS - 1, vref, RANGE_WINDOW),
              Phase("settle", 1), Phase("bisect", RANGE_DECISIONS - 1, vref, RANGE_WINDOW)]
    station = Station("range", "range_q", "range_qb", [], pad, phases)
    stop = decision_time(decisions_needed(station) + FIRST_DECISION - 1) + 10e-12
    vectors = ["v(vdd)", "v(range_q)", "v(range_qb)"]
    deck.add(*control_script([station], vdd, stop, vectors, "range.txt", timed_stops=True))
    return deck.text(), station, stop


def run_seed(header, netlist, folder, seed, vdd):
    folder = Path(folder) / f"seed{seed}"
    text, stations, stop = seed_deck(header, netlist, folder, seed, vdd)
    log = spice.run(text, folder, f"seed{seed}")
    check_stops(log, max(decisions_needed(station) for station in stations) + FIRST_DECISION)
    table = spice.read_table(folder / f"seed{seed}.txt", stop=stop)
    result = {"seed": seed, "unresolved": 0}
    for station in stations:
        results, unresolved = check_control(station, table, log, vdd)
        trim = next(r for r in results if r["kind"] == "trim")
        residual = next(r for r in results if r["kind"] == "bisect")
        result["unresolved"] += unresolved
        result[station.name] = {"code": trim["final"], "at_limit": trim["at_limit"], "codes": trim["codes"],
                                "residual_mv": ((residual["low"] + residual["high"]) / 2 - READ_VREF * vdd) * 1e3,
                                "at_edge": residual["at_edge"]}
    return result


def run_receivers(header, netlist, folder, seeds, vdd):
    """{seed: (highest idle output in V, trip level in mV or None, (rises, falls, last fall in s or None) after
    the postamble)}."""
    folder = Path(folder) / "receivers"
    spice.run(receiver_deck(header, netlist, folder, seeds, vdd), folder, "receivers")
    table = spice.read_table(folder / "receivers.txt", stop=RECEIVER_STOP)
    out = {}
    for seed in seeds:
        idle, trip = receiver_figures(table, vdd, seed)
        after = postamble_edges(table["time"], table[f"v(strobe_raw{seed})"], vdd)
        out[seed] = (idle, None if trip is None else trip * 1e3, after)
    return out


def run_range(header, netlist, folder, vdd):
    folder = Path(folder) / "range"
    text, station, stop = range_deck(header, netlist, folder, vdd)
    log = spice.run(text, folder, "range")
    check_stops(log, decisions_needed(station) + FIRST_DECISION)
    table = spice.read_table(folder / "range.txt", stop=stop)
    results, _ = check_control(station, table, log, vdd)
    low, high = [(r["low"] + r["high"]) / 2 - READ_VREF * vdd for r in results if r["kind"] == "bisect"]
    if any(r["at_edge"] for r in results if r["kind"] == "bisect"):
        raise MeasurementError("a trim end lies outside the range bisection's window")
    return low * 1e3, high * 1e3


def figures(results, trim_range, vdd):
    """The printed figures from the per-seed results."""
    residuals = [result[name]["residual_mv"] for result in results for name in SLICERS]
    worst = worst_magnitude(residuals)
    trips = [result["trip_mv"] for result in results]
    idle = [result["idle_high_v"] for result in results]
    low, high = trim_range
    out = {"residual_mv": abs(worst), "residual_signed_mv": worst, "seeds": len(results),
           "residual_rise_mv": abs(worst_magnitude([r["rise"]["residual_mv"] for r in results])),
           "residual_fall_mv": abs(worst_magnitude([r["fall"]["residual_mv"] for r in results])),
           "trim_at_limit": sum(result[name]["at_limit"] for result in results for name in SLICERS),
           "residual_at_window_edge": sum(result[name]["at_edge"] for result in results for name in SLICERS),
           "unresolved_decisions": sum(result["unresolved"] for result in results),
           "trim_code_min": min(result[name]["code"] for result in results for name in SLICERS),
           "trim_code_max": max(result[name]["code"] for result in results for name in SLICERS),
           "trim_low_mv": low, "trim_high_mv": high, "trim_step_mv": (high - low) / 30,
           "receiver_idle_low_fails": sum(1 for value, t in zip(idle, trips) if value >= vdd / 2 or (t is not None and t <= 0)),
           "receiver_idle_out_max_mv": max(idle) * 1e3,
           "receiver_trip_min_mv": min(t if t is not None else RECEIVER_SWING * 1e3 for t in trips),
           "receiver_no_trip": sum(1 for t in trips if t is None)}
    out |= postamble_figures([result["postamble"] for result in results])
    return out


def postamble_figures(counts):
    """The seeds' edges after the postamble: the most on one seed, how many seeds fall exactly once and
    never rise, and the latest last fall after both legs return high. A seed that does not end low
    counts as falling at the end of the idle."""
    if not counts:
        raise MeasurementError("no receiver seeds to count edges on")
    return {"receiver_postamble_edges_max": max(rises + falls for rises, falls, _ in counts),
            "receiver_single_fall_seeds": sum(1 for rises, falls, _ in counts if (rises, falls) == (0, 1)),
            "receiver_idle_fall_ps_max": max(POSTAMBLE_IDLE if settled is None else settled
                                             for _, _, settled in counts) * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/slicer_bench"))
    parser.add_argument("--seeds", type=int, default=int(os.environ.get("MISMATCH_SEEDS", SEEDS)),
                        help="mismatch seeds, 0 upward (default 16, or $MISMATCH_SEEDS for the longer make runs)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    folder = Path(args.folder).resolve()
    vdd = corner_vdd(header)
    started = os.times()

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        trim_range = pool.submit(run_range, header, netlist, folder, vdd)
        idle = pool.submit(run_receivers, header, netlist, folder, list(range(args.seeds)), vdd)
        seeds = [pool.submit(run_seed, header, netlist, folder, seed, vdd) for seed in range(args.seeds)]
        results = [future.result() for future in seeds]
        trim_range = trim_range.result()
        idle = idle.result()
    for result in results:
        result["idle_high_v"], result["trip_mv"], result["postamble"] = idle[result["seed"]]

    for result in results:
        print(f"seed {result['seed']:2d}: rise code {result['rise']['code']:3d} residual {result['rise']['residual_mv']:+6.2f} mV, "
              f"fall code {result['fall']['code']:3d} residual {result['fall']['residual_mv']:+6.2f} mV, "
              f"receiver idle {result['idle_high_v'] * 1e3:5.1f} mV trip "
              + ("none" if result["trip_mv"] is None else f"{result['trip_mv']:+6.1f} mV")
              + ", after the postamble {} rises {} falls, low ".format(*result["postamble"][:2])
              + ("never" if result["postamble"][2] is None else f"at {result['postamble'][2] * 1e12:+.1f} ps"))
    out = figures(results, trim_range, vdd)
    finished = os.times()
    out["cpu_seconds"] = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
