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

from bench import blocks, standby  # noqa: E402
from bench.blocks import MeasurementError  # noqa: E402
from bench.deck import FINE_UNITS, TOP_COARSE, TOP_CODE  # noqa: E402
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
# A fine code one above the code before it runs on without a closed cycle, one cycle a code, as the
# DLL itself steps. It is loaded CLOCK_PATH after the expected fall at the output, some 45 ps after
# the real one at ss. Each load must come QUIET_AFTER the falling output edge or later and settle
# before the next rising edge reaches the selected taps, MIXER_LEAD ahead of the output.
QUIET_AFTER = 10e-12
MIXER_LEAD = 45e-12
RANGE_BASE_PS = 100
RANGE_PER_CODE_PS = 1.8


class Slots:
    """When each code's gated CK0 cycles enter the line, and when the next code is loaded.

    A fine step within a coarse pair only moves mixer units, so it waits until the falling edge
    has passed the selected taps. While a coarse step settles, the select decode can pass through
    any tap whose coarse bits mix those of the two codes, and the even side's increment adds one
    or two, so the edge must first pass tap (a | b) + 3. bound[code] is an upper bound on the delay
    at every code.

    With expected delays given, a code one above the one before it in the same pair joins its slot:
    the gate stays open, the slot has one cycle, and the code is loaded CLOCK_PATH after the expected
    fall at the output. So has the first slot. Every other slot has GATED_CYCLES cycles and a closed
    cycle before it.
    """

    def __init__(self, codes, bound, expected=None, settled_first=False):
        if not codes or len(bound) != TOP_CODE + 1 or not all(delay > 0 for delay in bound):
            raise ValueError("every code needs a positive delay bound")
        if expected is not None and (len(expected) != TOP_CODE + 1 or not all(0 < delay for delay in expected)):
            raise ValueError("every code needs a positive expected delay")
        self.codes = list(codes)
        self.opens, self.changes, self.cycles = [], [], []
        edge = FIRST_EDGE
        for index, code in enumerate(self.codes):
            following = self.codes[index + 1] if index + 1 < len(self.codes) else None
            # The operating point already holds the first code's weights, but its first edge after the
            # supply ramp still reads slow, so a code whose step we take runs settled_first.
            first = not index and not settled_first
            cycles = 1 if expected is not None and (first or self.joined(index, expected)) else GATED_CYCLES
            self.opens.append(edge)
            self.cycles.append(cycles)
            last = edge + (cycles - 1) * CLOCK_PERIOD
            if following is not None and self.joined(index + 1, expected):
                self.changes.append(last + HALF_PERIOD + CLOCK_PATH + expected[code])
                edge = last + CLOCK_PERIOD
                continue
            fine = following is not None and following // FINE_UNITS == code // FINE_UNITS
            wait = bound[code]
            if following is not None and not fine:
                tap = min((code // FINE_UNITS | following // FINE_UNITS) + 3, TOP_CODE // FINE_UNITS)
                wait = max(wait, bound[FINE_UNITS * tap])
            gone = last + HALF_PERIOD + CLOCK_PATH + wait
            self.changes.append(gone)
            settle = FINE_SETTLE if fine else DECODE_SETTLE
            # at least one closed cycle, so the line input stops around every change
            edge += CLOCK_PERIOD * max(cycles + 1, math.ceil((gone + settle - edge) / CLOCK_PERIOD))
        # a whole picosecond, so the printed stop of the transient is exact
        self.stop = round((self.changes[-1] + 50e-12) / 1e-12) * 1e-12

    def joined(self, index, expected):
        code, before = self.codes[index], self.codes[index - 1]
        return expected is not None and code == before + 1 and code // FINE_UNITS == before // FINE_UNITS

    def schedule(self):
        """(time, code) for blocks.scheduled_line: each code loaded while the line or, in a joined run,
        the mixer is idle."""
        return [(0.0, self.codes[0])] + list(zip(self.changes[:-1], self.codes[1:]))

    def enable(self, vdd):
        """Gate enable points: high across the low phases before each slot's gated edges only."""
        ramp = blocks.CODE_RAMP
        windows = []
        for edge, cycles in zip(self.opens, self.cycles):
            rise, fall = edge - ENABLE_LEAD, edge + cycles * CLOCK_PERIOD - ENABLE_LEAD
            # a joined slot opens where the one before it closes
            if windows and rise <= windows[-1][1] + ramp:
                windows[-1][1] = fall
            else:
                windows.append([rise, fall])
        points = [(0.0, 0.0)]
        for rise, fall in windows:
            points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
        points.append((self.stop, 0.0))
        return points


def usable_top(lock_code):
    """Highest code the lock and the slaves can reach: the read slave's 5/4 of the master code."""
    lock_code = blocks._code(lock_code, 1, TOP_CODE, "lock code")
    return min((5 * lock_code + 2) // 4, TOP_CODE)


def fine_step_codes(lock_code):
    """Codes of the fine-step deck for a master locked at lock_code: every code of the last whole pair
    below the usable top, where the ss sweep found the largest steps. The dither step below the lock
    code comes from the lock search's own decks."""
    top = usable_top(lock_code)
    last = top // FINE_UNITS
    if last < 1:
        raise ValueError(f"lock code {lock_code} leaves no whole pair below its usable top {top}")
    return list(range(FINE_UNITS * (last - 1), FINE_UNITS * last + 1))


def range_allowance():
    """Delay allowance at every code for the range deck, which runs before anything is known about
    the line: 1.8 ps a code against the ss line's 1.14, as the taps deck allows, so that doubled
    wire loads fit too."""
    return [RANGE_BASE_PS + code * RANGE_PER_CODE_PS for code in range(TOP_CODE + 1)]


# measurement

def gated_delays(time, line_in, line_out, threshold, opens, cycles=GATED_CYCLES, changes=None):
    """Rising and falling delay through the line for the last of the CK0 cycles let through at
    each opening.

    cycles is one count for every slot or a count a slot. Each slot must carry exactly its count of
    input edges of each direction before the next slot opens. The k-th output edge of a direction
    belongs to the k-th input edge, since the line may hold more than one edge. With the code
    loads given (one fewer than the slots), each must come after the slot's last falling output
    edge and settle before the next slot's first rising edge reaches the mixer. Raises otherwise.
    """
    time = np.asarray(time, float)
    opens = np.asarray(opens, float)
    if len(opens) == 0 or np.any(np.diff(opens) <= 0):
        raise MeasurementError("slot openings must be a rising row")
    counts = [cycles] * len(opens) if np.isscalar(cycles) else list(cycles)
    if len(counts) != len(opens) or any(count < 1 for count in counts):
        raise MeasurementError("every slot needs one cycle or more")
    if changes is not None and len(changes) != len(opens) - 1:
        raise MeasurementError(f"{len(changes)} code loads for {len(opens)} slots")
    ends = np.append(opens[1:], time[-1]) - 60e-12
    found, firsts, lasts = {}, {}, {}
    for rising in (True, False):
        name = "rising" if rising else "falling"
        inputs = edges(time, line_in, threshold, rising)
        # the output settles from power-up before the first gated edge
        outputs = edges(time, line_out, threshold, rising)
        outputs = outputs[outputs > inputs[0]] if len(inputs) else outputs
        if len(inputs) != sum(counts) or len(outputs) != len(inputs):
            raise MeasurementError(f"{len(inputs)} {name} input and {len(outputs)} output edges, {sum(counts)} expected")
        if np.any(outputs <= inputs):
            raise MeasurementError(f"a {name} output edge comes before its input edge")
        delays, firsts[rising], lasts[rising] = [], [], []
        for k, (start, end, count) in enumerate(zip(opens, ends, counts)):
            inside = np.flatnonzero((inputs > start - 100e-12) & (inputs < end))
            if len(inside) != count:
                raise MeasurementError(f"slot {k}: {len(inside)} {name} input edges, {count} expected")
            delays.append(outputs[inside[-1]] - inputs[inside[-1]])
            firsts[rising].append(outputs[inside[0]])
            lasts[rising].append(outputs[inside[-1]])
        found[rising] = np.array(delays)
    for k, load in enumerate(changes if changes is not None else []):
        if load < lasts[False][k] + QUIET_AFTER or load + blocks.CODE_RAMP + FINE_SETTLE > firsts[True][k + 1] - MIXER_LEAD:
            raise MeasurementError(f"slot {k + 1}: its code is loaded at {load * 1e12:.0f} ps, outside the quiet time "
                                   f"from {lasts[False][k] * 1e12:.0f} to {firsts[True][k + 1] * 1e12:.0f} ps")
    return found[True], found[False]


def detector_reads(time, detector, vdd, opens, cycles=GATED_CYCLES):
    """The detector's value after the CK180 edge that samples each slot's last rising edge."""
    counts = [cycles] * len(opens) if np.isscalar(cycles) else list(cycles)
    return [int(np.interp(edge + (count - 1) * CLOCK_PERIOD + READ_DETECTOR, time, detector) > vdd / 2)
            for edge, count in zip(opens, counts)]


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

def sweep(run, name, codes, rough_ps, joined=True, settled_first=False):
    """The master line behind its clock gate on CK0, with the detector on the gated CK180 as its load.
    Returns {code: (rise, fall)} in ps and the detector's value per code."""
    expected = [delay * 1e-12 for delay in rough_ps] if joined else None
    slots = Slots(codes, [DELAY_MARGIN * delay * 1e-12 + DELAY_GUARD for delay in rough_ps], expected,
                  settled_first)
    title = f"master delay_line, {len(codes)} codes from {codes[0]} to {codes[-1]}, {sum(slots.cycles)} gated cycles"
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
    rise, fall = gated_delays(time, table["v(master_in)"], table["v(master_out)"], half, slots.opens, slots.cycles,
                              slots.changes[:-1])
    reads = detector_reads(time, table["v(detector)"], run.vdd, slots.opens, slots.cycles)
    return code_table(codes, rise, fall), dict(zip(codes, reads))


class Recording(blocks.Run):
    """A Run that also saves the master line's input and output in the static detector decks and
    keeps their tables, so the lock search gives the dither step as well."""

    def __init__(self, *args):
        super().__init__(*args)
        self.tables = {}

    def simulate(self, deck, name, *args, **options):
        if name.startswith("detector"):
            deck.save("v(master_in)", "v(master_out)")
        table = super().simulate(deck, name, *args, **options)
        self.tables[name] = table
        return table


def first_cycle(table, threshold, name="deck"):
    """Rising and falling delay of the first gated CK0 cycle through a static line, in seconds."""
    if "v(master_in)" not in table or "v(master_out)" not in table:
        raise MeasurementError(f"{name}: the line's input and output were not saved")
    time = table["time"]
    delays = []
    for rising in (True, False):
        inputs = edges(time, table["v(master_in)"], threshold, rising)
        inputs = inputs[inputs > FIRST_EDGE - 50e-12]
        outputs = edges(time, table["v(master_out)"], threshold, rising)
        outputs = outputs[outputs > inputs[0]] if len(inputs) else outputs[:0]
        if not len(outputs):
            raise MeasurementError(f"{name}: no {'rising' if rising else 'falling'} edge through the line")
        delays.append(outputs[0] - inputs[0])
    if not all(0 < delay < CLOCK_PERIOD for delay in delays):
        raise MeasurementError(f"{name}: delays {delays} are outside one CK0 period")
    return delays


def dither_step(run, lock):
    """{code: (rise, fall)} in ps of the codes below and at the lock code, from the first gated cycle of
    their static detector decks."""
    codes = [lock - 1, lock]
    missing = [code for code in codes if f"detector{code}" not in run.tables]
    if missing:
        raise MeasurementError(f"the lock search ran no static deck at code {missing[0]}")
    delays = [first_cycle(run.tables[f"detector{code}"], run.vdd / 2, f"detector{code}") for code in codes]
    return code_table(codes, *zip(*delays))


def rough_table(code0, arrivals):
    """Rough delay in ps at every code from code 0's delay and the tap arrivals of the short taps deck,
    as blocks.tap_estimates takes them. Past the last tap the deck reached, the line goes on at the
    mean stage delay, which only bounds the waits of the codes beyond."""
    last = 0
    while last + 1 in arrivals and last + 1 < TOP_COARSE - 1:
        last += 1
    if last < 1:
        raise MeasurementError("the taps deck reached no tap past tap 0")
    points = {FINE_UNITS * tap: code0 + arrivals[tap] - arrivals[0] for tap in range(1, last + 1)}
    stage = (arrivals[last] - arrivals[0]) / last
    points[0] = code0
    points[TOP_CODE] = code0 + arrivals[last] - arrivals[0] + (TOP_CODE - FINE_UNITS * last) / FINE_UNITS * stage
    return blocks.line_table(points)


def rough_line(run, whole=False):
    """Rough delay at every code, and the master lock code at the detector's flip. The short taps deck
    serves the codes in use, the taps deck of bench/blocks.py (every tap, and the top code) the whole
    line."""
    if whole:
        taps = blocks.taps_run(run)
        points = dict(blocks.tap_estimates(taps))
        points[0], points[TOP_CODE] = taps["code0"], taps["top"]
        rough = blocks.line_table(points)
    else:
        rough = rough_table(*standby.rough_run(run))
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


def step_figures(table, lock, top):
    largest, where, smallest = fine_steps(table, top)
    return {"lock_code": lock, "usable_top_code": top, "fine_step_ps": largest, "fine_step_code": where,
            "smallest_step_ps": smallest, "mixer_dnl_ps": mixer_dnl(table, top)}


def range_figures(table):
    return {"range_ps": line_range(table), "delay_code0_ps": float(np.mean(table[0])),
            "delay_top_ps": float(np.mean(table[TOP_CODE])), "lsb_ps": line_range(table) / TOP_CODE}


def default_figures(process):
    """The fine step grows as the stages slow down and the range shrinks as they speed up, so the
    slow process takes the fine step alone and the fast one the range alone."""
    return {"ss": "fine_step", "ff": "range"}.get(process, "both")


def cpu(start, end):
    return (end.children_user + end.children_system) - (start.children_user + start.children_system)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dll"))
    parser.add_argument("--figures", choices=["fine_step", "range", "both"],
                        default=default_figures(os.environ.get("SIGNOFF_PROCESS")),
                        help="what to measure; by default the fine step at ss, the range at ff and both elsewhere")
    parser.add_argument("--full", action="store_true", help="every code from --first to --last, in chunks")
    parser.add_argument("--first", type=int, default=0)
    parser.add_argument("--last", type=int, default=TOP_CODE)
    parser.add_argument("--settled", action="store_true", help="two gated cycles and a closed one for every code")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")

    run = Recording(args.header, args.netlist, args.folder, args.jobs)
    steps = args.full or args.figures != "range"
    started = os.times()
    figures, table, detector = {}, {}, {}

    # lock search and the fine-step decks
    if steps:
        rough, lock, detector_decks = rough_line(run, args.full)
        searched = os.times()
        if args.full:
            codes = sorted(set(range(blocks._code(args.first, 0, TOP_CODE, "first code"),
                                     blocks._code(args.last, 0, TOP_CODE, "last code") + 1)) | {0, TOP_CODE})
            runs = chunks(codes, CHUNK_CODES)
        else:
            runs = [fine_step_codes(lock)]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
            done = list(pool.map(lambda item: sweep(run, f"sweep{item[0]}", item[1], rough, not args.settled,
                                                    not args.full), enumerate(runs)))
        for part, reads in done:
            table |= part
            detector |= reads
        if not args.full:
            # the sweep's own value wins where the pair holds a dither code
            table = dither_step(run, lock) | table
        # The lock code from the static decks must agree with the gated cycles away from the flip. Past
        # twice the lock code the delay nears 2T, where the detector reads 1 again.
        disagree = sum(1 for code, value in detector.items()
                       if abs(code - lock) > 2 and code < 2 * lock and value != int(code < lock))
        figures |= step_figures(table, lock, usable_top(lock))
        figures |= {"detector_decks": detector_decks, "detector_disagreements": disagree,
                    "lock_search_cpu_seconds": cpu(started, searched)}

    # top code and code 0 in a deck of their own, scheduled on allowances alone
    if args.figures != "fine_step" and not args.full:
        part, _ = sweep(run, "range", [TOP_CODE, 0], range_allowance())
        table |= part
    if args.figures != "fine_step":
        figures |= range_figures(table)
    figures["codes_measured"] = len(table)

    if args.full:
        whole = step_figures(table, lock, TOP_CODE)
        figures |= {"fine_step_all_codes_ps": whole["fine_step_ps"], "fine_step_all_codes_code": whole["fine_step_code"],
                    "mixer_dnl_all_codes_ps": whole["mixer_dnl_ps"]}
        with open(run.folder / "delays.csv", "w") as out:
            out.write("# written by bench/dll.py --full\ncode,rise_ps,fall_ps\n")
            out.writelines(f"{code},{table[code][0]:.4f},{table[code][1]:.4f}\n" for code in sorted(table))
    figures["cpu_seconds"] = cpu(started, os.times())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
