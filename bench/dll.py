#!/usr/bin/env python3
"""DLL bench: master line fine step over the codes in use, range and mixer DNL, on transistors."""

import argparse
import concurrent.futures
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks  # noqa: E402
from bench.blocks import MeasurementError  # noqa: E402
from bench.deck import FINE_UNITS, TOP_CODE  # noqa: E402
from matched_strobe.measure.prbs import edges  # noqa: E402

CLOCK_PERIOD = 500e-12
HALF_PERIOD = CLOCK_PERIOD / 2
FIRST_EDGE = blocks.FIRST_EDGE
# the coarse decode settles within 200 ps at ss
DECODE_SETTLE = 220e-12
# the fine bits reach the mixer through one inverter
FINE_SETTLE = 60e-12
# delay bounds from the rough table of the taps deck
DELAY_MARGIN = 1.1
DELAY_GUARD = 40e-12
# CK0 source edge to the line input, through the clock buffer and the gate, with room at ss
CLOCK_PATH = 90e-12
# the gate enable moves in the middle of a low phase of CK0
ENABLE_LEAD = 125e-12
READ_DETECTOR = HALF_PERIOD + 150e-12
# The first edge after a code change carries charge left on the mixer's stack nodes by the
# previous weights, up to 0.5 ps at ss after a jump of 14 units, so each code runs two CK0
# cycles and the second is measured.
GATED_CYCLES = 2
CHUNK_CODES = 64


class Slots:
    """When each code's gated CK0 cycles enter the line, and when the next code is loaded.

    A fine step within a coarse pair only moves mixer units, so it waits until the falling edge
    has passed the selected taps. While a coarse step settles, the select decode can pass through
    any tap whose coarse bits mix those of the two codes, and the even side's increment adds one
    or two, so the edge must first pass tap (a | b) + 3. bound[code] is an upper bound on the delay
    at every code.
    """

    def __init__(self, codes, bound):
        if not codes or len(bound) != TOP_CODE + 1 or not all(delay > 0 for delay in bound):
            raise ValueError("every code needs a positive delay bound")
        self.codes = list(codes)
        self.opens, self.changes = [], []
        edge = FIRST_EDGE
        for code, following in zip(self.codes, self.codes[1:] + [None]):
            self.opens.append(edge)
            last = edge + (GATED_CYCLES - 1) * CLOCK_PERIOD
            fine = following is not None and following // FINE_UNITS == code // FINE_UNITS
            wait = bound[code]
            if following is not None and not fine:
                tap = min((code // FINE_UNITS | following // FINE_UNITS) + 3, TOP_CODE // FINE_UNITS)
                wait = max(wait, bound[FINE_UNITS * tap])
            gone = last + HALF_PERIOD + CLOCK_PATH + wait
            self.changes.append(gone)
            settle = FINE_SETTLE if fine else DECODE_SETTLE
            # at least one closed cycle, so the line input stops around every change
            edge += CLOCK_PERIOD * max(GATED_CYCLES + 1, math.ceil((gone + settle - edge) / CLOCK_PERIOD))
        # a whole picosecond, so the printed stop of the transient is exact
        self.stop = round((self.changes[-1] + 50e-12) / 1e-12) * 1e-12

    def schedule(self):
        """(time, code) for blocks.scheduled_line: each code loaded while the line is empty."""
        return [(0.0, self.codes[0])] + list(zip(self.changes[:-1], self.codes[1:]))

    def enable(self, vdd):
        """Gate enable points: high across the low phases before each slot's gated edges only."""
        ramp = blocks.CODE_RAMP
        points = [(0.0, 0.0)]
        for edge in self.opens:
            rise, fall = edge - ENABLE_LEAD, edge + GATED_CYCLES * CLOCK_PERIOD - ENABLE_LEAD
            points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
        points.append((self.stop, 0.0))
        return points


def usable_top(lock_code):
    """Highest code the lock and the slaves can reach: the read slave's 5/4 of the master code."""
    lock_code = blocks._code(lock_code, 1, TOP_CODE, "lock code")
    return min((5 * lock_code + 2) // 4, TOP_CODE)


def pair_codes(pair):
    return [FINE_UNITS * pair, FINE_UNITS * pair + 1, FINE_UNITS * pair + FINE_UNITS - 1, FINE_UNITS * (pair + 1)]


def ci_codes(top):
    """Codes of the CI sweep for a usable range 0..top.

    Pairs differ at the ends of the line and with the coarse parity, which turns the mixer around.
    We take both ends of the mixer in the first pair, whose first stage the clock gate drives, and
    in the last two whole pairs below top, an even and an odd one. The steps bow across a pair and
    peak in its middle, so at ss this set reads about 0.16 ps below the sweep of every code.
    """
    top = blocks._code(top, 3 * FINE_UNITS, TOP_CODE, "top code")
    last = top // FINE_UNITS
    pairs = {0, last - 2, last - 1}
    return sorted({code for pair in pairs for code in pair_codes(pair)})


# measurement

def gated_delays(time, line_in, line_out, threshold, opens, cycles=GATED_CYCLES):
    """Rising and falling delay through the line for the last of the CK0 cycles let through at
    each opening.

    Each slot must carry exactly `cycles` input edges of each direction and as many output edges
    before the next slot opens. The k-th output edge belongs to the k-th input edge, since the
    line may hold more than one edge. Raises otherwise.
    """
    time = np.asarray(time, float)
    opens = np.asarray(opens, float)
    if len(opens) == 0 or np.any(np.diff(opens) <= 0):
        raise MeasurementError("slot openings must be a rising row")
    ends = np.append(opens[1:], time[-1]) - 60e-12
    found = {}
    for rising in (True, False):
        name = "rising" if rising else "falling"
        inputs = edges(time, line_in, threshold, rising)
        outputs = edges(time, line_out, threshold, rising)
        delays = []
        for k, (start, end) in enumerate(zip(opens, ends)):
            entered = inputs[(inputs > start - 100e-12) & (inputs < end)]
            if len(entered) != cycles:
                raise MeasurementError(f"slot {k}: {len(entered)} {name} input edges, {cycles} expected")
            left = outputs[(outputs > entered[0]) & (outputs < end + 60e-12)]
            if len(left) != cycles:
                raise MeasurementError(f"slot {k}: {len(left)} {name} output edges, {cycles} expected")
            delays.append(left[-1] - entered[-1])
        found[rising] = np.array(delays)
    return found[True], found[False]


def detector_reads(time, detector, vdd, opens, cycles=GATED_CYCLES):
    """The detector's value after the CK180 edge that samples each slot's last rising edge."""
    last = (cycles - 1) * CLOCK_PERIOD
    return [int(np.interp(edge + last + READ_DETECTOR, time, detector) > vdd / 2) for edge in opens]


def code_table(codes, rise, fall):
    """{code: (rise, fall)} in ps from delays in seconds, each code once."""
    if not (len(codes) == len(rise) == len(fall)):
        raise MeasurementError("codes and delays differ in length")
    if len(set(codes)) != len(codes):
        raise MeasurementError("a code appears twice")
    table = {}
    for code, up, down in zip(codes, rise, fall):
        if not (np.isfinite(up) and np.isfinite(down) and up > 0 and down > 0):
            raise MeasurementError(f"code {code}: delays {up!r}, {down!r} are not positive")
        table[int(code)] = (up * 1e12, down * 1e12)
    return table


def fine_steps(table, top=TOP_CODE):
    """Largest and smallest step of either edge between adjacent measured codes up to top, with the
    lower code of the largest one. Raises when no adjacent pair of codes was measured."""
    steps = [(np.subtract(table[code + 1], table[code]), code) for code in sorted(table)
             if code + 1 in table and code + 1 <= top]
    if not steps:
        raise MeasurementError("no two adjacent codes were measured")
    largest = max(steps, key=lambda item: item[0].max())
    smallest = min(step.min() for step, _ in steps)
    return float(largest[0].max()), largest[1], float(smallest)


def mixer_dnl(table, top=TOP_CODE):
    """Largest |step - pair step / 16| of either edge over the measured steps of pairs whose two
    fine-0 codes were measured, in ps. Raises when no such pair has a measured step."""
    worst = None
    for code in sorted(table):
        if code % FINE_UNITS or code + FINE_UNITS not in table or code + FINE_UNITS > top:
            continue
        mean = np.subtract(table[code + FINE_UNITS], table[code]) / FINE_UNITS
        for lower in range(code, code + FINE_UNITS):
            if lower in table and lower + 1 in table:
                error = np.abs(np.subtract(table[lower + 1], table[lower]) - mean).max()
                worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasurementError("no pair with both fine-0 codes and a step between them was measured")
    return float(worst)


def line_range(table):
    """Delay at the top code less the delay at code 0, mean of both edges, in ps."""
    if 0 not in table or TOP_CODE not in table:
        raise MeasurementError("the range needs code 0 and the top code")
    return float(np.mean(table[TOP_CODE]) - np.mean(table[0]))


# decks

def sweep(run, name, codes, rough_ps):
    """The master line behind its clock gate on CK0, two gated cycles a code, with the detector on the
    gated CK180 as its load. Returns {code: (rise, fall)} in ps and the detector's value per code."""
    slots = Slots(codes, [DELAY_MARGIN * delay * 1e-12 + DELAY_GUARD for delay in rough_ps])
    title = f"master delay_line, {len(codes)} codes from {codes[0]} to {codes[-1]}, {GATED_CYCLES} gated cycles each"
    deck = blocks.new_deck(title, run, run.folder / name, run.vdd)
    deck.clock(0, "ck0", first_edge=FIRST_EDGE)
    deck.clock(180, "ck180", first_edge=FIRST_EDGE)
    deck.buffered_pwl("master_enable", slots.enable(run.vdd))
    detector_enable = deck.level("detector_gate", 1)
    deck.add("Xgate_master ck0 master_enable master_in vdd 0 clock_gate",
             f"Xgate_detector ck180 {detector_enable} detector_clock vdd 0 clock_gate")
    blocks.scheduled_line(deck, "master", "master_in", "master_out", slots.schedule())
    deck.add("Xdetector master_out detector_clock vdd detector vdd 0 flop")
    deck.save("v(master_in)", "v(master_out)", "v(detector)")
    table = run.simulate(deck, name, slots.stop)

    time, half = table["time"], run.vdd / 2
    rise, fall = gated_delays(time, table["v(master_in)"], table["v(master_out)"], half, slots.opens)
    reads = detector_reads(time, table["v(detector)"], run.vdd, slots.opens)
    return code_table(codes, rise, fall), dict(zip(codes, reads))


def rough_line(run):
    """Rough delay at every code from the taps deck, and the master lock code at the detector's flip."""
    taps = blocks.taps_run(run)
    points = dict(blocks.tap_estimates(taps))
    points[0], points[TOP_CODE] = taps["code0"], taps["top"]
    rough = blocks.line_table(points)
    lock, decks = blocks.detector_flip_code(run, rough)
    return rough, lock, decks


def chunks(codes, size):
    """Runs of consecutive codes of at most size, each starting on the last code of the one before,
    so that every step between neighbours lies inside one deck."""
    if size < 2:
        raise ValueError("a chunk needs two codes or more")
    codes = sorted(codes)
    runs, start = [], 0
    while start < len(codes) - 1 or not runs:
        runs.append(codes[start:start + size])
        start += size - 1
    return runs


def figures_of(table, lock, top):
    largest, where, smallest = fine_steps(table, top)
    return {"lock_code": lock, "usable_top_code": top, "fine_step_ps": largest, "fine_step_code": where,
            "smallest_step_ps": smallest, "mixer_dnl_ps": mixer_dnl(table, top), "range_ps": line_range(table),
            "delay_code0_ps": float(np.mean(table[0])), "delay_top_ps": float(np.mean(table[TOP_CODE])),
            "lsb_ps": line_range(table) / TOP_CODE}


def cpu(start, end):
    return (end.children_user + end.children_system) - (start.children_user + start.children_system)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dll"))
    parser.add_argument("--full", action="store_true", help="every code from --first to --last, in chunks")
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--last", type=int, default=TOP_CODE)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")

    run = blocks.Run(args.header, args.netlist, args.folder, args.jobs)
    started = os.times()
    rough, lock, detector_decks = rough_line(run)
    searched = os.times()
    top = usable_top(lock)

    if args.full:
        codes = sorted(set(range(blocks._code(args.first, 0, TOP_CODE, "first code"),
                                 blocks._code(args.last, 0, TOP_CODE, "last code") + 1)) | {0, TOP_CODE})
        runs = chunks(codes, CHUNK_CODES)
    else:
        # the top code first: its edge must leave the whole line before any code follows it anyway
        runs = [[TOP_CODE] + ci_codes(top)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        done = list(pool.map(lambda item: sweep(run, f"sweep{item[0]}", item[1], rough), enumerate(runs)))
    table, detector = {}, {}
    for part, reads in done:
        table |= part
        detector |= reads
    # The lock code from the static decks must agree with the gated cycles away from the flip. Past
    # twice the lock code the delay nears 2T, where the detector reads 1 again.
    disagree = sum(1 for code, value in detector.items()
                   if abs(code - lock) > 2 and code < 2 * lock and value != int(code < lock))

    figures = figures_of(table, lock, top)
    figures |= {"codes_measured": len(table), "detector_decks": detector_decks, "detector_disagreements": disagree}
    if args.full:
        whole = figures_of(table, lock, TOP_CODE)
        figures |= {"fine_step_all_codes_ps": whole["fine_step_ps"], "fine_step_all_codes_code": whole["fine_step_code"],
                    "mixer_dnl_all_codes_ps": whole["mixer_dnl_ps"]}
        with open(run.folder / "delays.csv", "w") as out:
            out.write("# written by bench/dll.py --full\ncode,rise_ps,fall_ps\n")
            out.writelines(f"{code},{table[code][0]:.4f},{table[code][1]:.4f}\n" for code in sorted(table))
    finished = os.times()
    figures["lock_search_cpu_seconds"] = cpu(started, searched)
    figures["cpu_seconds"] = cpu(started, finished)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
