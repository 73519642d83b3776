#!/usr/bin/env python3
"""Block runs at one corner on transistors, written as blocks.json for the model and the logic bench's plant."""

import argparse
import concurrent.futures
import json
import os
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ibis_gen, segment_sweep, stimulus  # noqa: E402
from bench.deck import FINE_UNITS, TOP_CODE, Deck, code_bits, corner_vdd  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure.prbs import edges  # noqa: E402

UI = 125e-12
STROBE_PERIOD = 250e-12
CLOCK_PERIOD = 500e-12
STEP = 1e-12
RAMP = 50e-12
# the tap decode settles within 200 ps of the supply ramp at ss
FIRST_EDGE = 300e-12
# decks without a delay line only wait for the ramp, and their first cycles are a warm-up
SLICER_FIRST_EDGE = 100e-12
BENCH_EDGE = 20e-12
CODE_RAMP = 10e-12
PARENTS = ["spice/delay_line.sp", "spice/slave_line.sp", "spice/pod_driver.sp", "spice/demux.sp"]
BENCH_PARTS = ["bench/channel.sp", "bench/dram.sp"]
PAIRS = (15,)
# The mixer's steps change smoothly along a pair (0.59 to 0.76 ps at tt), so we measure every
# third fine code and interpolate the two between: against all sixteen, the table moves by 0.05 ps.
PAIR_FINE_CODES = (0, 3, 6, 9, 12, 15)
TOP_COARSE = TOP_CODE // FINE_UNITS
SLAVE_TOP_CODE = 496
VREF_BITS = 6
VREF_CODES = 1 << VREF_BITS
TRIM_BITS = 4
TRIM_LIMIT = (1 << TRIM_BITS) - 1
TRIM_MEASURED = (-15, -8, -7, 0, 7, 8, 15)
TRIM_BRACKETED = (-15, -8, 0, 8, 15)
# about 3.6 mV a trim step by design, so the first staircase is centred there
TRIM_STEP_GUESS = 3.6e-3
DQ_OHMS = 24
DQ_FARADS = 200e-15
VREF_OHMS = 3000
VREF_FARADS = 0.5e-12
DQ_EDGE = 30e-12
# read strobe path run: the bench DRAM's DQS through the channel (650 ps), 6 cycles, the first 4 skipped
CHANNEL_PARTS = ["bench/channel.sp", "bench/dram.sp"]
CHANNEL_DELAY = 650e-12
READ_DQS_ODT_OHMS = 120
READ_PATH_CYCLES = 6
READ_PATH_SKIP = 4
# The run ends 400 ps after the last pad crossing, against 257 ps from a falling crossing to the
# fall slicer's clock pin at ss with doubled wire loads.
READ_PATH_TAIL = 300e-12
READ_LOW = 0.4
READ_VREF = 0.7
ODT_LEVEL = 0.75
ZQ_CODES = 64
# The segment sweep holds each code for 300 ps or more and reads settled resistances. At a
# 10 ps step a segment with a weak pull-down leg read unsettled at 1 to 3 of its 64 codes and
# the bench stopped, so it keeps 5 ps.
ZQ_STEP = 5e-12
WARMUP_CYCLES = 2
# The line, detector, aperture and trim decks keep 1 ps. At 2 ps the line reads 0.45% long,
# which moves the detector's first guess by two codes, the sampling instants move by 0.3 to
# 0.4 ps, enough to move K by one code at tt, and the trim thresholds by up to 2.5 mV. The read
# strobe path, write path and driver decks move by 0.3 ps or less.
DECK_STEPS = {"taps": STEP, "pair": STEP, "read_path": 2e-12, "aperture": STEP, "write_path": 2e-12,
              "driver_memory": 2e-12, "trim": STEP}
# sampling instants are searched from 1.2 to 2.3 line stages behind the predicted clock pin
APERTURE_WINDOW_STAGES = (1.2, 2.3)
APERTURE_POINTS = 10

# A slicer's clock input (its 4-fin clock inverter) stands in for each slicer behind a strobe_split.
SLICER_CLOCK = """.subckt slicer_clock_load clk vdd vss
Nn clock_b clk vss vss nmos_rvt l=20n nfin=4
Np clock_b clk vdd vdd pmos_rvt l=20n nfin=4
Cclock_b clock_b vss 1f
.ends"""

# The slicer clock comes from a two-inverter driver with a 12-fin output, close to the strobe
# buffers of the lane. A kit BUFx2 gives slow edges there, which shrink the trim step by a quarter.
CLOCK_DRIVER = """.subckt slicer_clock_driver a y vdd vss
Nfirst_n middle a vss vss nmos_rvt l=20n nfin=4
Nfirst_p middle a vdd vdd pmos_rvt l=20n nfin=4
Nsecond_n y middle vss vss nmos_rvt l=20n nfin=12
Nsecond_p y middle vdd vdd pmos_rvt l=20n nfin=12
.ends"""


class MeasurementError(RuntimeError):
    pass


def _code(value, low, high, what):
    if isinstance(value, bool) or not hasattr(value, "__index__"):
        raise TypeError(f"{what} must be an integer, not {value!r}")
    value = value.__index__()
    if not low <= value <= high:
        raise ValueError(f"{what} {value} is outside {low}..{high}")
    return value


def vref_bits(code):
    """code0..code5 of a Vref code, LSB first."""
    code = _code(code, 0, VREF_CODES - 1, "Vref code")
    return [(code >> bit) & 1 for bit in range(VREF_BITS)]


def trim_bits(code):
    """trim0..trim3 and trim_sign of a signed trim code. A positive code raises the slicer threshold."""
    code = _code(code, -TRIM_LIMIT, TRIM_LIMIT, "trim code")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(TRIM_BITS)] + [int(code < 0)]


# measurement

def follow_edges(inputs, outputs, first_delay, guard):
    """Delay of each input edge to the first output edge after input + the previous delay - guard.

    The previous delay starts at first_delay, so a line whose delay drifts from edge to edge is
    followed without mistaking the edge of the cycle before. Raises when an output edge is missing.
    """
    inputs, outputs = np.asarray(inputs, float), np.sort(np.asarray(outputs, float))
    if first_delay <= 0 or guard <= 0:
        raise ValueError("first_delay and guard must be positive")
    delays, previous = [], first_delay
    for instant in inputs:
        later = outputs[outputs > instant + previous - guard]
        if not len(later):
            raise MeasurementError(f"no output edge follows the input edge at {instant * 1e12:.1f} ps")
        previous = float(later[0] - instant)
        delays.append(previous)
    return np.array(delays)


def line_table(points):
    """Delay in ps at every code 0..TOP_CODE, linear between the measured codes {code: seconds}."""
    if 0 not in points or TOP_CODE not in points:
        raise MeasurementError("the line table needs code 0 and the top code")
    codes = sorted(points)
    for code in codes:
        _code(code, 0, TOP_CODE, "line code")
    delays = np.array([points[code] for code in codes], float) * 1e12
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasurementError("a line delay is not a positive number")
    if delays[-1] <= delays[0]:
        raise MeasurementError("the line delay does not rise from code 0 to the top code")
    return np.interp(np.arange(TOP_CODE + 1), codes, delays).tolist()


def lowest_zero(read, start, low=0, high=TOP_CODE):
    """Lowest code at which read(code) gives 0, for a read that is 1 below some code and 0 from it on.

    We step out from start by doubling steps until the flip is bracketed and then bisect, so a good
    start costs two or three reads. Raises when the flip lies outside low..high.
    """
    start = _code(start, low, high, "start code")
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = read(code)
            if seen[code] not in (0, 1):
                raise MeasurementError(f"code {code} read {seen[code]!r}, not 0 or 1")
        return seen[code]

    step = 1
    if value(start) == 0:
        one, zero = start, start
        while value(one) == 0:
            if one == low:
                raise MeasurementError(f"the flip lies below code {low}")
            zero, one = one, max(one - step, low)
            step *= 2
    else:
        one, zero = start, start
        while value(zero) == 1:
            if zero == high:
                raise MeasurementError(f"the flip lies above code {high}")
            one, zero = zero, min(zero + step, high)
            step *= 2
    while zero - one > 1:
        middle = (one + zero) // 2
        if value(middle):
            one = middle
        else:
            zero = middle
    return zero


def step_point(positions, decisions):
    """Where a row of decisions changes from 0 to 1 along increasing positions.

    decisions are 0, 1, or 0.5 for an unresolved one. The result is the middle between the last 0
    and the first 1, or the mean of the unresolved positions between them. Raises when the row
    does not start at 0 and end at 1 or goes back to 0 after a 1.
    """
    positions, decisions = np.asarray(positions, float), np.asarray(decisions, float)
    if positions.shape != decisions.shape or len(positions) < 2:
        raise MeasurementError("positions and decisions must be equal rows of two or more")
    if np.any(np.diff(positions) <= 0):
        raise MeasurementError("positions must increase")
    if not np.all(np.isin(decisions, (0.0, 0.5, 1.0))):
        raise MeasurementError("a decision is not 0, 0.5 or 1")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasurementError("the decisions do not change from 0 to 1 inside the row")
    last_zero = np.flatnonzero(decisions == 0)[-1]
    first_one = np.flatnonzero(decisions == 1)[0]
    if first_one < last_zero:
        raise MeasurementError("the decisions go back to 0 after a 1")
    between = positions[last_zero + 1:first_one]
    if len(between):
        return float(np.mean(between))
    return float((positions[last_zero] + positions[first_one]) / 2)


def decision(q, qb, supply):
    """1 or 0 for a slicer output pair, 0.5 while q and qb have not parted by half the supply."""
    return 0.5 if abs(q - qb) < 0.5 * supply else float(q > qb)


def slave_table(master_ps, slave_code0_ps, master_code0_ps):
    """The slave line's delay in ps at codes 0..SLAVE_TOP_CODE, from the master's table moved by the
    difference of the two lines' code-0 delays.

    The slave has the master's stages, mixer and output buffer and only a smaller tap mux, so we take
    its code steps from the master's table instead of sweeping it.
    """
    master = np.asarray(master_ps, float)
    if master.shape != (TOP_CODE + 1,) or not np.all(np.isfinite(master)):
        raise MeasurementError(f"the master table must hold {TOP_CODE + 1} finite delays")
    for value in (slave_code0_ps, master_code0_ps):
        if not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"a code-0 delay of {value!r} ps is not a positive number")
    return (master[:SLAVE_TOP_CODE + 1] + (slave_code0_ps - master_code0_ps)).tolist()


def line_delay(time, line_in, line_out, threshold, measured=2):
    """Mean delay through a line from its input to its output over rising and falling edges 1..measured.

    The first edge of each direction leaves idle and is skipped. The line must be shorter than a period.
    """
    found = []
    for rising in (True, False):
        inputs = edges(time, line_in, threshold, rising)
        outputs = edges(time, line_out, threshold, rising)
        if len(inputs) < measured + 1:
            raise MeasurementError(f"{len(inputs)} input edges, {measured + 1} needed")
        first = outputs[outputs > inputs[0]]
        if not len(first):
            raise MeasurementError("no output edge follows the first input edge")
        found.append(follow_edges(inputs[1:measured + 1], outputs, first[0] - inputs[0], 20e-12))
    return float(np.mean(found))


def write_delays(launches, crossings, rising, spread=10e-12, skew=UI / 4):
    """Delay from each launch edge to its DQS pad crossing, for the crossings that follow a window.

    The first crossing must be DQS_t rising, as the first 1 leaves idle; any other start means the
    serialiser did not start from zeros and the crossings belong to other edges. Raises also when
    crossings are missing, when crossings of one direction spread over more than `spread`, or when
    the rising and falling crossings differ by more than `skew` on average.

    The rising and falling crossings are held apart because they really differ at the controller
    pad: for about a round trip of the channel after DQS leaves idle, DQS_t (idle low, carrying
    the DRAM termination's current) swings lower than DQS_c (idle high, carrying none). A crossing
    paired with the wrong edge is a whole UI off.
    """
    launches, crossings = np.asarray(launches, float), np.asarray(crossings, float)
    if len(crossings) < len(launches):
        raise MeasurementError(f"write path: {len(crossings)} pad crossings, {len(launches)} expected")
    if not rising[0]:
        raise MeasurementError("write path: the first pad crossing falls, so DQS did not start from idle low")
    delays = crossings[:len(launches)] - launches
    if np.any(delays <= 0):
        raise MeasurementError("write path: a pad crossing comes before its launch edge")

    rises = np.asarray(rising[:len(launches)], bool)
    for direction, chosen in (("rising", rises), ("falling", ~rises)):
        if np.any(chosen) and np.ptp(delays[chosen]) > spread:
            raise MeasurementError(f"write path: {direction} crossings spread over {np.ptp(delays[chosen]) * 1e12:.1f} ps")
    if np.any(~rises) and abs(delays[rises].mean() - delays[~rises].mean()) > skew:
        difference = (delays[rises].mean() - delays[~rises].mean()) * 1e12
        raise MeasurementError(f"write path: rising crossings {difference:.1f} ps behind the falling ones")
    return delays


def dq_pin_lag(time, pin, rise_boundary, fall_boundary):
    """Mean delay from the lane's UI boundary to the DQ pin's half-swing crossing, over one settled
    rise and one settled fall.

    The half swing lies between the pin's levels at the two boundaries, where each edge has not
    yet left the level that it settled at. Each edge must cross inside the UI boundary's own
    cycle, so a missing or swapped edge raises rather than pairing with another one.
    """
    time, pin = np.asarray(time, float), np.asarray(pin, float)
    if not rise_boundary < fall_boundary:
        raise MeasurementError("DQ pin lag: the rise must come first")
    low, high = (float(np.interp(boundary, time, pin)) for boundary in (rise_boundary, fall_boundary))
    if not high - low > 0.1 * np.max(np.abs(pin)):
        raise MeasurementError(f"DQ pin lag: the pin swings only {high - low:.3g} V between the boundaries")
    lags = []
    for boundary, rising in ((rise_boundary, True), (fall_boundary, False)):
        found = edges(time, pin, 0.5 * (low + high), rising)
        found = found[(found > boundary) & (found < boundary + CLOCK_PERIOD)]
        if found.size != 1:
            raise MeasurementError(f"DQ pin lag: {found.size} {'rising' if rising else 'falling'} crossings "
                                   f"in the cycle after {boundary:.4g} s, one expected")
        lags.append(found[0] - boundary)
    return float(np.mean(lags))


def aperture_offsets(pin, stage, lag, low_high=None, points=None):
    """DQ step offsets from the clock source edge that put the DQ crossing from low_high[0] to
    low_high[1] line stages behind the predicted clock pin, given the crossing's lag behind the step."""
    low, high = low_high or APERTURE_WINDOW_STAGES
    if not (stage > 0 and pin > 0 and lag >= 0 and high > low):
        raise ValueError("the aperture window needs a positive pin delay and stage and a rising window")
    return list(pin - lag + np.linspace(low * stage, high * stage, points or APERTURE_POINTS))


def bracket_shift(decisions):
    """0 when a staircase row starts at 0 and ends at 1, +1 when it does not reach 1 by its last
    step, -1 when it does not start at 0. Raises on a row that goes back to 0 after a 1."""
    decisions = np.asarray(decisions, float)
    if not len(decisions) or not np.all(np.isin(decisions, (0.0, 0.5, 1.0))):
        raise MeasurementError("a staircase row holds no decisions or one that is not 0, 0.5 or 1")
    ones = np.flatnonzero(decisions == 1)
    if len(ones) and np.any(decisions[ones[0]:] == 0):
        raise MeasurementError("the decisions go back to 0 after a 1")
    if decisions[0] != 0:
        return -1
    return 0 if decisions[-1] == 1 else 1


def trim_centres(measured, codes):
    """Expected threshold of each trim code, linear between the measured codes {code: volts}."""
    if len(measured) < 2:
        raise MeasurementError("the trim prediction needs two measured codes")
    known = sorted(measured)
    if any(code < known[0] or code > known[-1] for code in codes):
        raise MeasurementError("a trim code lies outside the measured ones")
    return {code: float(np.interp(code, known, [measured[k] for k in known])) for code in codes}


def crossing_delays(table, vdd, measured=2, skip=1):
    """Mean delay from the differential DQS crossings to the slicer clock edges, for strobe_t and strobe_c,
    over `measured` edges of each direction after the first `skip`.

    The strobe starts from idle, so the k-th output edge after the first pad edge belongs to
    the k-th pad edge even where the path is longer than a strobe period.
    """
    time = table["time"]
    pad = table["v(dqs_t)"] - table["v(dqs_c)"]
    found = {}
    for rising, node in ((True, "v(strobe_t)"), (False, "v(strobe_c)")):
        pad_edges = edges(time, pad, 0.0, rising=rising)
        out = edges(time, table[node], vdd / 2, rising=True)
        out = out[out > pad_edges[0]] if len(pad_edges) else out
        if len(pad_edges) < skip + measured or len(out) < skip + measured:
            raise MeasurementError(f"strobe path: too few edges at {node}")
        found[node[2:-1]] = float(np.mean(out[skip:skip + measured] - pad_edges[skip:skip + measured]))
    return found


# deck parts

def channel_strobe(vdd, first, cycles, period=STROBE_PERIOD):
    """Differential DQS from the bench DRAM's 40 ohm drivers through the channel to the pads, as
    in the lane's read deck, with the pad cells and a calibrated 120 ohm ODT to VDDQ behind them.
    The receiver takes dqs_t_core and dqs_c_core; the pads are dqs_t and dqs_c."""
    ramp = DQ_EDGE / 0.6
    width = period / 2 - ramp
    stop = first + cycles * period
    lines = []
    for side, (idle, active) in (("t", (0.0, "{vdd}")), ("c", ("{vdd}", 0.0))):
        lines += [stimulus.clock_source(f"Bdqs_{side}", f"dqs_{side}_toggle", idle, active, first, ramp, width, period),
                  f"Bdqs_{side}_src dqs_{side}_src 0 V = (time < {stop:.6g}) ? v(dqs_{side}_toggle) : "
                  f"{idle if isinstance(idle, str) else f'{idle:g}'}",
                  f"Xdram_dqs_{side} dqs_{side}_src dram_dqs_{side} dram_driver",
                  f"Xchannel_dqs_{side} dqs_{side} dram_dqs_{side} channel_single",
                  f"Xpad_dqs_{side} dqs_{side} dqs_{side}_core vdd vddq 0 pad",
                  f"Rodt_dqs_{side} dqs_{side}_core vddq {READ_DQS_ODT_OHMS}"]
    return lines


def slicer_pair(deck, data, vref, clock_rise, clock_fall, vdd):
    """Both slicers at trim 0 in mission mode, each with its demux on its own strobe phase, as in the lane."""
    trims = " ".join(deck.levels("slicer", trim_bits(0)))
    cal = deck.level("slicer", 0)
    gate = deck.level("demux", 1)
    deck.add(f"Xslicer_rise {data} {vref} {clock_rise} {cal} {trims} q_rise qb_rise vdd vddq 0 slicer",
             f"Xslicer_fall {data} {vref} {clock_fall} {cal} {trims} q_fall qb_fall vdd vddq 0 slicer",
             f"Xdemux_rise q_rise {clock_rise} {gate} rise_q0 rise_q1 rise_clkdiv vdd 0 demux",
             f"Xdemux_fall q_fall {clock_fall} {gate} fall_q0 fall_q1 fall_clkdiv vdd 0 demux")


def scheduled_line(deck, name, source, out, schedule, cell="delay_line"):
    """A delay line (cell) whose code follows schedule [(time, code), ...], each bit through a kit buffer.

    A bit that never changes comes from the block's shared level buffer.
    """
    bits = [code_bits(code) for _, code in schedule]
    columns = [[coarse[bit] for coarse, _ in bits] for bit in range(6)]
    columns += [[fine[unit] for _, fine in bits] for unit in range(FINE_UNITS)]
    names = [f"coarse{bit}" for bit in range(6)] + [f"fine{unit}" for unit in range(FINE_UNITS)]
    ports = []
    for port, column in zip(names, columns):
        if len(set(column)) == 1:
            ports.append(deck.level(name, column[0]))
            continue
        level = deck.vdd * column[0]
        points = [(0.0, level)]
        for (time, _), value in zip(schedule[1:], column[1:]):
            if deck.vdd * value != level:
                points += [(time, level), (time + CODE_RAMP, deck.vdd * value)]
                level = deck.vdd * value
        points.append((points[-1][0] + 1e-9, level))
        node = f"{name}_{port}"
        deck.buffered_pwl(node, points)
        ports.append(node)
    deck.add(f"X{name} {source} {' '.join(ports)} {out} vdd 0 {cell}")


def bench_pulses(deck, node, rises, width):
    """Bench pulses through 50 ohm with 20 ps edges, restored to CMOS by a clock_buffer."""
    ramp = BENCH_EDGE / 0.6
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + ramp, deck.vdd), (rise + width, deck.vdd), (rise + width + ramp, 0.0)]
    deck.add(stimulus.pwl_source(f"B{node}_src", f"{node}_src", points),
             f"R{node} {node}_src {node}_pin 50", f"X{node}_buffer {node}_pin {node} vdd 0 clock_buffer")


def new_deck(title, run, folder, vdd):
    deck = Deck(title, run.header, run.files, folder)
    deck.vdd = vdd
    deck.supplies(RAMP)
    return deck


def simulate(deck, folder, name, stop, step=STEP):
    """Run a deck and read back its table, which must reach stop."""
    spice.run(deck.transient(step, stop, f"{name}.txt"), folder, name)
    return spice.read_table(Path(folder) / f"{name}.txt", stop=stop)


class Run:
    """The corner's files, folder and a limit on ngspice processes at once."""

    def __init__(self, header, netlist, folder, jobs):
        self.header = Path(header).resolve()
        self.files = [Path(netlist).resolve()] + [ROOT / path for path in PARENTS]
        self.folder = Path(folder).resolve()
        self.vdd = corner_vdd(self.header)
        self.slots = threading.Semaphore(jobs)

    def simulate(self, deck, name, stop, step=STEP):
        folder = self.folder / name
        with self.slots:
            return simulate(deck, folder, name, stop, step)


# delay line

def taps_run(run, step=STEP):
    """One pulse at the top code recording every tap, then one at code 0.

    The code changes once the first pulse has left the line. Returns the top and code 0 delays and
    the tap arrivals of the first pulse (seconds, the mean of rise and fall), with the stage delay
    and the bench clock's delay to strobe_t and strobe_c, which place the aperture sweeps.
    """
    deck = new_deck("delay_line at the top code and code 0, every tap", run, run.folder / "taps", run.vdd)
    # room for 1.8 ps a code against the ss line's 1.14, so that doubled wire loads fit too
    change = FIRST_EDGE + UI + TOP_CODE * 1.8e-12
    second = change + 200e-12
    bench_pulses(deck, "line_in", [FIRST_EDGE, second], UI)
    scheduled_line(deck, "line", "line_in", "line_out", [(0.0, TOP_CODE), (change, 0)])
    deck.add(SLICER_CLOCK, "Xsplit line_out strobe_t strobe_c vdd 0 strobe_split",
             "Xslicer_t strobe_t vdd 0 slicer_clock_load", "Xslicer_c strobe_c vdd 0 slicer_clock_load")
    taps = [f"v(xline.tap{tap})" for tap in range(TOP_COARSE + 1)]
    deck.save("v(line_in)", "v(line_out)", "v(strobe_t)", "v(strobe_c)", *taps)
    table = run.simulate(deck, "taps", second + UI + 150e-12, step)

    time, half = table["time"], run.vdd / 2

    def arrival(node, after):
        found = []
        for rising in (True, False):
            start = edges(time, table["v(line_in)"], half, rising)
            start = start[start > after]
            reach = edges(time, table[node], half, rising)
            reach = reach[reach > start[0]] if len(start) else reach[:0]
            if not len(reach):
                raise MeasurementError(f"no edge at {node} after {after * 1e12:.0f} ps")
            found.append(reach[0] - start[0])
        return float(np.mean(found))

    arrivals = [arrival(tap, 0.0) for tap in taps]

    # bench source to the line input, then line output to each strobe_split output
    pins = {}
    for rising, node in ((True, "v(strobe_t)"), (False, "v(strobe_c)")):
        source = FIRST_EDGE + (0.0 if rising else UI)
        line_in = edges(time, table["v(line_in)"], half, rising)
        line_out = edges(time, table["v(line_out)"], half, rising)
        pin = edges(time, table[node], half, True)
        line_in, line_out = line_in[line_in > source], line_out[line_out > source]
        if not len(line_in) or not len(line_out):
            raise MeasurementError(f"taps: no line edge after the source edge at {source * 1e12:.0f} ps")
        pin = pin[pin > line_out[0]]
        if not len(pin):
            raise MeasurementError(f"taps: no {node} edge after the line output")
        pins[node[2:-1]] = float(line_in[0] - source + pin[0] - line_out[0])

    return {"top": arrival("v(line_out)", 0.0), "code0": arrival("v(line_out)", change), "taps": arrivals,
            "stage": (arrivals[-1] - arrivals[0]) / TOP_COARSE, "clock_pins": pins}


def tap_estimates(taps):
    """Delay at fine 0 of every coarse code below 46: code 0's delay plus the tap's lag behind tap 0.

    The arrivals come from the top-code pulse, where only taps 46 and 47 are selected. A selected
    tap carries the mux tree and arrives about 2 ps later at tt, so tap 0's own lag is taken from
    that pulse too and the selected penalty stays inside code 0's delay.
    """
    arrivals = taps["taps"]
    return {FINE_UNITS * coarse: taps["code0"] + arrivals[coarse] - arrivals[0] for coarse in range(1, TOP_COARSE - 1)}


def pair_run(run, coarse, expected, fines=PAIR_FINE_CODES):
    """The fine codes `fines` of one coarse pair on a running 4 GHz strobe, one cycle a code.

    Each fine code is loaded about 45 ps after the previous falling edge has left the mixer
    and settles before the next rising one reaches it. Only mixer weights change, never a tap,
    so no select decode is in flight. `expected` is the estimated delay in the middle of the pair.
    """
    fines = [_code(fine, 0, FINE_UNITS - 1, "fine code") for fine in fines]
    if not fines or fines != sorted(set(fines)):
        raise ValueError(f"the fine codes {fines} must rise")
    name = f"pair{coarse}"
    deck = new_deck(f"delay_line, fine codes of coarse {coarse}", run, run.folder / name, run.vdd)
    deck.clock(0, "line_in", first_edge=FIRST_EDGE, period=STROBE_PERIOD)
    schedule = [(0.0, FINE_UNITS * coarse + fines[0])]
    for cycle, fine in enumerate(fines[1:], start=1):
        falling = FIRST_EDGE + cycle * STROBE_PERIOD + UI
        schedule.append((falling + expected + 45e-12, FINE_UNITS * coarse + fine))
    scheduled_line(deck, "line", "line_in", "line_out", schedule)
    deck.add(SLICER_CLOCK, "Xsplit line_out strobe_t strobe_c vdd 0 strobe_split",
             "Xslicer_t strobe_t vdd 0 slicer_clock_load", "Xslicer_c strobe_c vdd 0 slicer_clock_load")
    deck.save("v(line_in)", "v(line_out)")
    stop = FIRST_EDGE + len(fines) * STROBE_PERIOD + UI + expected + 80e-12
    table = run.simulate(deck, name, stop, DECK_STEPS["pair"])

    time, half = table["time"], run.vdd / 2
    delays = []
    for rising in (True, False):
        inputs = edges(time, table["v(line_in)"], half, rising)[:len(fines) + 1]
        outputs = edges(time, table["v(line_out)"], half, rising)
        if len(inputs) < len(fines) + 1:
            raise MeasurementError(f"{name}: {len(inputs)} input edges, {len(fines) + 1} expected")
        first = outputs[outputs > inputs[0]]
        if not len(first):
            raise MeasurementError(f"{name}: no output edge")
        delays.append(follow_edges(inputs, outputs, first[0] - inputs[0], 40e-12))
    # cycle 0 runs at the first fine code too, as a warm-up
    mean = (delays[0] + delays[1]) / 2
    return {FINE_UNITS * coarse + fine: float(mean[cycle + 1]) for cycle, fine in enumerate(fines)}


# phase detector

def detector_run(run, code):
    """The master line at one static code behind its clock gate on CK0, sampled by the detector flop on
    the gated CK180. Returns the detector's value, which must be the same at two CK180 edges."""
    name = f"detector{code}"
    deck = new_deck(f"master line at code {code}, detector on the gated CK180", run, run.folder / name, run.vdd)
    deck.clock(0, "ck0", first_edge=FIRST_EDGE)
    deck.clock(180, "ck180", first_edge=FIRST_EDGE)
    enable = deck.level("gate", 1)
    deck.add(f"Xgate_master ck0 {enable} master_in vdd 0 clock_gate",
             f"Xgate_detector ck180 {enable} detector_clock vdd 0 clock_gate")
    deck.delay_line("master", "master_in", "master_out", code)
    deck.add("Xdetector master_out detector_clock vdd detector vdd 0 flop")
    deck.save("v(detector)")
    samples = [FIRST_EDGE + CLOCK_PERIOD / 2 + k * CLOCK_PERIOD + 200e-12 for k in range(2)]
    table = run.simulate(deck, name, samples[-1] + 10e-12)

    values = {int(np.interp(sample, table["time"], table["v(detector)"]) > run.vdd / 2) for sample in samples}
    if len(values) != 1:
        raise MeasurementError(f"{name}: the detector reads differently at two CK180 edges")
    return values.pop()


def detector_flip_code(run, table_ps):
    """Lowest master code at which the detector reads 0, by stepping out and bisecting static decks.

    The first deck sits where the line alone reaches T plus 2 ps, about the flop's setup time
    (the two clock gates match within 1 ps at tt). Returns the code and the number of decks.
    """
    delays = np.asarray(table_ps) * 1e-12
    start = min(max(int(np.searchsorted(delays, STROBE_PERIOD + 2e-12)), 1), TOP_CODE)

    # the start and the code below it usually settle the search, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        seen = dict(zip((start - 1, start), pool.map(lambda code: detector_run(run, code), (start - 1, start))))

    def read(code):
        if code not in seen:
            seen[code] = detector_run(run, code)
        return seen[code]

    return lowest_zero(read, start), len(seen)


# strobe paths

def read_clock_delay(run):
    """DQS pad crossing to each slicer's clock pin through receiver, strobe_mux, read slave at code 0
    and strobe_split, with both slicers and their demuxes as the lane loads them. Also returns the
    read slave's own code-0 delay ("slave") in its lane."""
    # The strobe comes through the channel, as in the lane: the receiver's delay depends on the
    # edge it is given, and the channel's edges are slower and smaller than a bench source's.
    deck = Deck("read strobe path at slave code 0 with the lane's loads and channel", run.header,
                run.files + [ROOT / path for path in CHANNEL_PARTS], run.folder / "read_path")
    deck.vdd = run.vdd
    deck.supplies(RAMP)
    deck.add(*channel_strobe(run.vdd, 200e-12, READ_PATH_CYCLES))
    gate, cal, ck = deck.level("receiver", 1), deck.level("mux", 0), deck.level("mux_ck", 0)
    deck.add(f"Xreceiver dqs_t_core dqs_c_core {gate} strobe_raw vdd vddq 0 dqs_receiver",
             f"Xmux strobe_raw {ck} {cal} strobe_muxed vdd 0 strobe_mux")
    deck.delay_line("slave", "strobe_muxed", "strobe_delayed", 0, cell="slave_line")
    # DQ sits at the read low level, so both slicers decide cleanly every cycle
    deck.add("Xsplit strobe_delayed strobe_t strobe_c vdd 0 strobe_split",
             f"Vdata data_src 0 {READ_LOW * run.vdd:.4g}", f"Rdata data_src data {DQ_OHMS}",
             f"Vref_src vref_src 0 {READ_VREF * run.vdd:.4g}", f"Rref vref_src vref {VREF_OHMS}")
    slicer_pair(deck, "data", "vref", "strobe_t", "strobe_c", run.vdd)
    deck.save("v(dqs_t)", "v(dqs_c)", "v(strobe_muxed)", "v(strobe_delayed)", "v(strobe_t)", "v(strobe_c)")
    # Edges from the fifth on are taken, past the channel's settling from idle as after the lane's
    # preamble, with room for the path with doubled wire loads at ss.
    table = run.simulate(deck, "read_path", 200e-12 + CHANNEL_DELAY + READ_PATH_CYCLES * STROBE_PERIOD + READ_PATH_TAIL,
                         DECK_STEPS["read_path"])
    # The pads cross while the supplies ramp and again when the DRAM's idle levels arrive, both
    # more than a quarter period ahead of the first edge.
    arrived = table["time"] > 200e-12 + CHANNEL_DELAY - STROBE_PERIOD / 4
    found = crossing_delays({name: values[arrived] for name, values in table.items()}, run.vdd,
                            measured=READ_PATH_CYCLES - READ_PATH_SKIP, skip=READ_PATH_SKIP)
    found["slave"] = line_delay(table["time"], table["v(strobe_muxed)"], table["v(strobe_delayed)"], run.vdd / 2)
    return found


def aperture_run(run, name, offsets, start_high=False):
    """Each slicer's sampling instant from its clock pin, with the strobe_split and the lane's loads.

    The DQ input steps once near every strobe edge, offsets[k] after the clock source edge, in
    alternate directions, so the rise slicer sees only rising steps when DQ starts low and only
    falling ones when it starts high. A decision that takes the new value means the step came
    before the instant. Returns, per slicer, the measured (DQ crossing - clock pin crossing) of
    each step and whether its decision took the new value.
    """
    deck = new_deck("slicer sampling instants against a DQ step", run, run.folder / name, run.vdd)
    deck.clock(0, "strobe", first_edge=SLICER_FIRST_EDGE, period=STROBE_PERIOD)
    deck.add("Xsplit strobe strobe_t strobe_c vdd 0 strobe_split")
    vdd = run.vdd
    low, high, vref = READ_LOW * vdd, vdd, READ_VREF * vdd
    ramp = DQ_EDGE / 0.6
    steps = []
    for k, offset in enumerate(offsets):
        edge = SLICER_FIRST_EDGE + (k + WARMUP_CYCLES) * STROBE_PERIOD
        steps += [edge + offset, edge + UI + offset]
    level = high if start_high else low
    points = [(0.0, level)]
    for step in steps:
        new = high if level == low else low
        points += [(step - ramp / 2, level), (step + ramp / 2, new)]
        level = new
    deck.add(stimulus.pwl_source("Bdata", "data_src", points), f"Rdata data_src data {DQ_OHMS}",
             f"Cdata data 0 {DQ_FARADS:.4g}", f"Vref_src vref_src 0 {vref:.4g}", f"Rref vref_src vref {VREF_OHMS}",
             f"Cref vref 0 {{{VREF_FARADS:.4g}*cscale}}", f".ic v(vref)={vref:.4g} v(data)={points[0][1]:.4g}")
    slicer_pair(deck, "data", "vref", "strobe_t", "strobe_c", vdd)
    inputs = {"rise": "v(xslicer_rise.sense_p)", "fall": "v(xslicer_fall.sense_p)"}
    deck.save("v(strobe_t)", "v(strobe_c)", "v(q_rise)", "v(qb_rise)", "v(q_fall)", "v(qb_fall)", *inputs.values())
    stop = steps[-1] + STROBE_PERIOD
    table = run.simulate(deck, name, stop, DECK_STEPS["aperture"])

    time = table["time"]
    found = {}
    for side, clock, first in (("rise", "v(strobe_t)", 0), ("fall", "v(strobe_c)", 1)):
        clocks = edges(time, table[clock], vdd / 2, True)
        crossings = edges(time, table[inputs[side]], vref)
        rows = []
        for k in range(len(offsets)):
            step = steps[2 * k + first]
            crossing = crossings[np.argmin(np.abs(crossings - step))]
            if abs(crossing - step) > 40e-12:
                raise MeasurementError(f"{name}: no DQ crossing near {step * 1e12:.0f} ps")
            pin = clocks[np.argmin(np.abs(clocks - crossing))]
            q = np.interp(pin + 150e-12, time, table[f"v(q_{side})"])
            qb = np.interp(pin + 150e-12, time, table[f"v(qb_{side})"])
            # DQ toggles at every step, so the steps with an even index leave the starting level
            new = float(((2 * k + first) % 2 == 0) != start_high)
            taken = decision(q, qb, vdd)
            rows.append((crossing - pin, 0.5 if taken == 0.5 else float(taken == new)))
        found[side] = rows
    return found


def sampling_instants(run, pin, stage):
    """Clock pin to effective sampling instant of each slicer, the mean over rising and falling DQ steps.

    Two sweeps, one with DQ starting low and one starting high, give every slicer both step
    directions. They cover a window placed behind the clock pin that the taps deck predicts
    (pin, from the clock source edge) in units of its line stage. Should an instant fall outside,
    a coarse sweep from DQ low brackets both slicers (the rise slicer on rising steps and the
    fall slicer on falling ones) and the two sweeps run again across the bracket.
    """
    def both_directions(offsets, name):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            sweeps = list(pool.map(lambda high: aperture_run(run, f"{name}_{'high' if high else 'low'}", offsets, high),
                                   (False, True)))
        instants = {}
        for side in ("rise", "fall"):
            directions = []
            for sweep in sweeps:
                rows = sorted(sweep[side])
                # old decisions at the late steps, so 1 - taken rises along the offset
                directions.append(step_point([offset for offset, _ in rows],
                                             [1 - new if new != 0.5 else 0.5 for _, new in rows]))
            instants[side] = float(np.mean(directions))
            instants[f"{side}_directions"] = directions
        return instants

    lag = DQ_OHMS * DQ_FARADS
    try:
        return both_directions(aperture_offsets(pin, stage, lag), "aperture"), 2
    except MeasurementError:
        pass

    coarse = [pin - lag - 10e-12 + 7e-12 * k for k in range(12)]
    first = aperture_run(run, "aperture_coarse", coarse)
    windows = []
    for side, rows in first.items():
        taken = [new for _, new in rows]
        if taken[0] != 1 or taken[-1] != 0:
            raise MeasurementError(f"the {side} slicer's instant is outside the coarse sweep")
        change = next(k for k, new in enumerate(taken) if new != 1)
        windows.append((coarse[change - 1], coarse[min(change + 1, len(coarse) - 1)]))
    fine = list(np.linspace(min(w[0] for w in windows) - 2e-12, max(w[1] for w in windows) + 2e-12, 12))
    return both_directions(fine, "aperture_fine"), 5


def write_insertion(run, zq_codes):
    """CK phase edge at the DQS serialiser to the DQS_t/DQS_c pad crossing, write slave at code 0.

    The serialiser sends 1010 from idle, so the k-th pad crossing belongs to the k-th phase edge
    after the CK0 edge whose window carries the first 1. Its flops power up in any state, so
    the 1010 starts only after a whole cycle of zeros has been retimed. Also returns the write
    slave's own code-0 delay in its lane and the DQ path's lag (dq_pin_lag) from a DQ serialiser
    and driver of its own.
    """
    deck = new_deck("write strobe path at slave code 0", run, run.folder / "write_path", run.vdd)
    deck.add(*[f".include {ROOT / path}" for path in BENCH_PARTS])
    # The clocks start during the ramp. The first DQS edge enters the write slave a cycle later,
    # long after its tap decode has settled. We launch no earlier because the channels are still
    # charging from the power-up, and a launch 300 ps earlier moves the crossings by 1.3 ps.
    first_edge = RAMP
    for phase in (0, 90, 180, 270):
        deck.clock(phase, f"ck{phase}", first_edge=first_edge)
    start = first_edge + CLOCK_PERIOD + 105e-12
    ramp = DQ_EDGE / 0.6
    deck.buffered_pwl("dqs_d_high", [(0.0, 0.0), (start, 0.0), (start + ramp, run.vdd), (start + 1e-9, run.vdd)])
    quiet = deck.level("dqs_serialiser", 0)
    deck.add(f"Xdqs_serialiser dqs_d_high {quiet} dqs_d_high {quiet} ck0 ck90 ck180 ck270 dqs_serial vdd 0 serialiser")
    deck.delay_line("write_slave", "dqs_serial", "write_strobe", 0, cell="slave_line")
    deck.add("Xwrite_split write_strobe write_strobe_t write_strobe_c vdd 0 strobe_split")
    pu, pd = zq_codes
    zq = deck.code("zq_pu", pu, 6) + " " + deck.code("zq_pd", pd, 6)
    oe, odt = deck.level("driver", 1), deck.level("driver", 0)
    segments = " ".join([oe] * 6)
    for side in ("t", "c"):
        deck.add(f"Xdqs_{side}_driver write_strobe_{side} {oe} {odt} {segments} {zq} dqs_{side}_core vdd vddq 0 pod_driver",
                 f"Xdqs_{side}_pad dqs_{side}_pad dqs_{side}_core vdd vddq 0 pad",
                 f"Xchannel_dqs_{side} dqs_{side}_pad dram_dqs_{side} channel_single",
                 f"Xdram_dqs_{side} dram_dqs_{side} vddq dram_termination")

    # The DQ path as the lane has it: its own serialiser, so the driver sees the serialiser's
    # slower edge rather than the strobe_split's, and settled edges into the IBIS tables' 45 ohm,
    # so the lag compares with their pin lag. One settled rise leaves the window, one settled fall
    # follows a cycle later.
    deck.buffered_pwl("dq_d", [(0.0, 0.0), (start, 0.0), (start + ramp, run.vdd), (start + CLOCK_PERIOD, run.vdd),
                               (start + CLOCK_PERIOD + ramp, 0.0)])
    deck.add("Xdq_serialiser dq_d dq_d dq_d dq_d ck0 ck90 ck180 ck270 dq_serial vdd 0 serialiser",
             f"Xdq_driver dq_serial {oe} {odt} {segments} {zq} dq_core vdd vddq 0 pod_driver",
             "Xdq_pad dq_pin dq_core vdd vddq 0 pad",
             f"Rdq_fixture dq_pin vddq {FIXTURE_OHM:g}")
    deck.save("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(dqs_serial)", "v(write_strobe)",
              "v(write_strobe_t)", "v(write_strobe_c)", "v(dqs_t_pad)", "v(dqs_c_pad)", "v(dq_pin)")
    crossings = 3
    window_edge = first_edge + 2 * CLOCK_PERIOD
    # room for a 450 ps path behind the last launch, twice the path at tt, so that the ss path
    # with doubled wire loads fits too; the DQ fall is the last launch
    stop = window_edge + CLOCK_PERIOD + 450e-12
    table = run.simulate(deck, "write_path", stop, DECK_STEPS["write_path"])

    time, half = table["time"], run.vdd / 2
    window = edges(time, table["v(ck0)"], half, True)
    window = window[window > start][0]
    launches = []
    for k in range(crossings):
        phase = (0, 90, 180, 270)[k % 4]
        phase_edges = edges(time, table[f"v(ck{phase})"], half, True)
        launches.append(phase_edges[phase_edges >= window - 1e-12][k // 4])
    difference = table["v(dqs_t_pad)"] - table["v(dqs_c_pad)"]
    pad = edges(time, difference, 0.0)
    rising_pad = edges(time, difference, 0.0, rising=True)
    later = pad > window
    delays = write_delays(launches, pad[later], np.isin(pad[later], rising_pad))
    after = time > window - 10e-12
    slave = line_delay(time[after], table["v(dqs_serial)"][after], table["v(write_strobe)"][after], half, measured=1)
    # the DQ bits change on the CK0 launches, whose boundaries are the CK0 source edges
    lag = dq_pin_lag(time, table["v(dq_pin)"], window_edge, window_edge + CLOCK_PERIOD)

    # The first crossing leaves idle, so it is checked but left out. The mean takes one falling and
    # one rising crossing, whose opposite offsets at the pad cancel.
    return float(np.mean(delays[1:])), slave, lag


# driver memory

# A settled fall, an isolated 0, a settled rise, an isolated 1: every transition that the
# model needs once, each run long enough for the driver to settle.
MEMORY_PATTERN = [1] * 5 + [0] + [1] * 5 + [0] * 5 + [1] + [0] * 5 + [1] * 5
MEMORY_START = 0.5e-9
MEMORY_WINDOW = 500e-12
MEMORY_POINTS = 201
# the controller package's impedance, into which the model's driver edges are also taken
FIXTURE_OHM = ibis_gen.MEMORY_FIXTURE


def memory_boundaries(pattern, hold=4):
    """Boundary index of the settled fall, the rise 1 UI after a fall, the settled rise and the
    fall 1 UI after a rise, in a pattern that idles high before its first bit and holds its
    last. Each edge must be followed by `hold` equal bits, so that it is seen alone."""
    sequence = [1] + list(pattern)
    changes = [k for k in range(1, len(sequence)) if sequence[k] != sequence[k - 1]]
    found = {}
    for number, k in enumerate(changes):
        before = k - (changes[number - 1] if number else 0)
        after = changes[number + 1] - k if number + 1 < len(changes) else hold
        if after < hold or (number and before > 1 and before < hold):
            continue
        kind = ("rise" if sequence[k] else "fall") + ("_after_one" if before == 1 else "_settled")
        found.setdefault(kind, k - 1)
    missing = {"rise_settled", "rise_after_one", "fall_settled", "fall_after_one"} - set(found)
    if missing:
        raise MeasurementError(f"the pattern has no {', '.join(sorted(missing))} transition")
    return found


def memory_edges(time, volts, pattern, start, ui):
    """Normalised pin steps (0 to 1 in their own direction) of settled edges and of edges 1 UI
    after the previous one, on a grid of MEMORY_POINTS over MEMORY_WINDOW from the boundary.

    An edge after one UI is taken as what the isolated bit holds beyond the settled edge that
    began it, so the two add back to the measured pin waveform as superposed steps do.
    """
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    at = memory_boundaries(pattern)
    grid = np.linspace(0.0, MEMORY_WINDOW, MEMORY_POINTS)
    last = start + (max(at.values()) + 1) * ui + MEMORY_WINDOW
    if time.size < 2 or time[0] > start or time[-1] < last:
        raise MeasurementError(f"the pin waveform does not cover {start:.3g} to {last:.3g} s")

    def pin(boundary, offset=0.0):
        return np.interp(start + boundary * ui + offset + grid, time, volts)

    high = float(np.interp(start + at["fall_settled"] * ui, time, volts))
    low = float(np.interp(start + at["rise_settled"] * ui, time, volts))
    swing = high - low
    if swing < 0.2 * float(np.max(np.abs(volts))):
        raise MeasurementError(f"the pin swings only {swing:.3g} V")
    rise = (pin(at["rise_settled"]) - low) / swing
    fall = (high - pin(at["fall_settled"])) / swing
    for name, step in (("settled rise", rise), ("settled fall", fall)):
        if abs(step[-1] - 1.0) > 0.05:
            raise MeasurementError(f"the {name} ends at {step[-1]:.3g} of its swing, not settled")
    # the isolated 0 starts with a settled fall one UI before its rise, the isolated 1 with a rise
    fall_before = np.interp(grid + ui, grid, fall, right=1.0)
    rise_before = np.interp(grid + ui, grid, rise, right=1.0)
    rise_after_one = (pin(at["rise_after_one"]) - high) / swing + fall_before
    fall_after_one = (low - pin(at["fall_after_one"])) / swing + rise_before
    return {"time_ps": list(grid * 1e12), "high_v": high, "low_v": low,
            "rise_settled": list(rise), "rise_after_one": list(rise_after_one),
            "fall_settled": list(fall), "fall_after_one": list(fall_after_one)}


def long_edges(pattern, ui, window, hold=4):
    """Boundary index of the first rise and the first fall with `hold` equal bits before them and
    at least `window` of equal bits after them, in a pattern that idles high before its first bit."""
    sequence = [1] + list(pattern)
    changes = [k for k in range(1, len(sequence)) if sequence[k] != sequence[k - 1]]
    found = {}
    for number, k in enumerate(changes):
        before = k - (changes[number - 1] if number else 0)
        after = (changes[number + 1] if number + 1 < len(changes) else len(sequence)) - k
        if before >= hold and after * ui >= window - 1e-15:
            found.setdefault("rise" if sequence[k] else "fall", k - 1)
    if set(found) != {"rise", "fall"}:
        raise MeasurementError(f"the pattern holds no settled {' or '.join({'rise', 'fall'} - set(found))} "
                               f"followed by {window * 1e12:g} ps")
    return found


def driver_memory(run, zq_codes):
    """The DQ driver into 45 ohm to VDDQ, as the IBIS edges the model takes, with settled and isolated bits.
    Returns the memory steps and the pin's settled rise and fall as the IBIS V-t tables into 45 ohm."""
    deck = new_deck("pod_driver settled and isolated bits into 45 ohm to VDDQ", run, run.folder / "driver_memory",
                    run.vdd)
    points = stimulus.nrz_pwl(MEMORY_PATTERN, UI, MEMORY_START, 0.0, run.vdd, DQ_EDGE, idle=1)
    deck.buffered_pwl("driver_data", [(0.0, run.vdd)] + [point for point in points if point[0] > 0.0])
    pu, pd = zq_codes
    zq = deck.code("zq_pu", pu, 6) + " " + deck.code("zq_pd", pd, 6)
    oe, odt = deck.level("driver", 1), deck.level("driver", 0)
    deck.add(f"Xdriver driver_data {oe} {odt} {' '.join([oe] * 6)} {zq} driver_core vdd vddq 0 pod_driver",
             "Xdriver_pad pin driver_core vdd vddq 0 pad",
             f"Rfixture pin vddq {FIXTURE_OHM:g}")
    deck.save("v(pin)")
    stop = MEMORY_START + len(MEMORY_PATTERN) * UI + MEMORY_WINDOW
    table = run.simulate(deck, "driver_memory", stop, DECK_STEPS["driver_memory"])
    settled = long_edges(MEMORY_PATTERN, UI, ibis_gen.EDGE_WINDOW)
    edges_45 = ibis_gen.vt_windows(table["time"], table["v(pin)"], MEMORY_START + settled["rise"] * UI,
                                   MEMORY_START + settled["fall"] * UI)
    return memory_edges(table["time"], table["v(pin)"], MEMORY_PATTERN, MEMORY_START, UI), edges_45


# termination, Vref and trim

def odt_sweep_deck(deck):
    """The segment sweep deck with a third segment, pull-up only, whose pad is held at 0.75 VDDQ."""
    lines = deck.splitlines()

    def one(prefix):
        found = [index for index, line in enumerate(lines) if line.startswith(prefix)]
        if len(found) != 1:
            raise MeasurementError(f"the segment sweep deck has {len(found)} lines starting {prefix!r}")
        return found[0]

    pull_up = one("Xpull_up ")
    pad = one("Vpad_pu pad_pu 0 pwl(")
    if " pad_pu " not in lines[pull_up] or "{0.5*vdd}" not in lines[pad]:
        raise MeasurementError("the segment sweep deck's pull-up is not on pad_pu at 0.5 VDDQ")
    extra = [lines[pad].replace("Vpad_pu pad_pu", "Vpad_odt pad_odt").replace("{0.5*vdd}", f"{{{ODT_LEVEL}*vdd}}"),
             lines[pull_up].replace("Xpull_up ", "Xodt ", 1).replace(" pad_pu ", " pad_odt ")]
    lines[pull_up + 1:pull_up + 1] = extra
    lines.insert(one("let pu_ohm = ") + 1, "let odt_ohm = (v(vddq) - v(pad_odt)) / i(vpad_odt)")
    write = one("wrdata ")
    lines[write] += " odt_ohm"
    return "\n".join(lines) + "\n"


def coarse_step(deck, step):
    """The deck with its one transient line run at a maximum step of `step` instead."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise MeasurementError(f"the deck has {len(found)} tran lines, one expected")
    words = lines[found[0]].split()
    if len(words) != 6 or words[3] != "0" or words[5] != "uic" or words[1] != words[4]:
        raise MeasurementError(f"unexpected transient line {lines[found[0]]!r}")
    words[1] = words[4] = f"{step:.3g}"
    lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def segment_ohms(run):
    """Pull-up and pull-down at 0.5 VDDQ and the pull-up at 0.75 VDDQ over every code, in one sweep."""
    folder = run.folder / "zq"
    deck = odt_sweep_deck(segment_sweep.sweep_deck(run.header, [run.files[0]], "segment_sweep.txt"))
    deck = coarse_step(deck, ZQ_STEP)
    with run.slots:
        spice.run(deck, folder, "segment_sweep")
    path = folder / "segment_sweep.txt"
    sweep = segment_sweep.parse_sweep(path)
    table = spice.read_table(path, stop=segment_sweep.sweep_stop())
    ends = [start + segment_sweep.dwell(code) - segment_sweep.RAMP for code, start in enumerate(segment_sweep.code_starts())]
    odt = segment_sweep.settled_values(table["time"], table["odt_ohm"], ends)
    return sweep["pu"], sweep["pd"], odt


def vref_levels(run):
    """vref_dac output at every code: one DAC a code, all in one operating point.

    ngspice's own order is kept: gmin stepping, then source stepping. Source stepping alone is
    about 15 CPU-s faster at tt, ss and ff, but at 0 C and 0.735 V it fails on an unselected
    node of the transmission-gate tree and the transient operating point that follows runs on
    for more than 20 CPU-minutes; gmin stepping solves it in 35 CPU-s to the same volts.
    The plain Newton solve that ngspice tries first never converges on this deck, so it is
    skipped (noopiter), which saves about a quarter of the run.
    """
    folder = run.folder / "vref"
    deck = Deck("vref_dac at every code, one operating point", run.header, run.files, folder,
                options="klu noopiter")
    deck.add(f"Vsupply_vdd vdd 0 {run.vdd:.6g}", f"Vsupply_vddq vddq 0 {run.vdd:.6g}",
             f"Vlevel_high level_high 0 {run.vdd:.6g}", "Vlevel_low level_low 0 0")
    for code in range(VREF_CODES):
        bits = " ".join(deck.levels("vref", vref_bits(code)))
        deck.add(f"Xdac{code} {bits} vref{code} vdd vddq 0 vref_dac")
    deck.add(".control", "op")
    deck.add(*[f'echo "vref_code {code} $&v(vref{code})"' for code in range(VREF_CODES)])
    deck.add(".endc", ".end")
    with run.slots:
        log = spice.run(deck.text(), folder, "vref")
    return parse_vref(log)


def parse_vref(log):
    """Vref by code from the 'vref_code N volts' lines of the run's log; every code exactly once."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "vref_code":
            code, volts = int(words[1]), float(words[2])
            if code in found:
                raise MeasurementError(f"Vref code {code} appears twice")
            found[code] = volts
    if sorted(found) != list(range(VREF_CODES)):
        raise MeasurementError(f"the log holds {len(found)} of {VREF_CODES} Vref codes")
    return [found[code] for code in range(VREF_CODES)]


def trim_staircase(run, name, centres, spacing, count):
    """One slicer a measured trim code, each with its own clock driver, pad and vref, every one
    stepped through `count` input differences around its centre. Returns {code: (levels, decisions)}."""
    folder = run.folder / name
    deck = new_deck("slicers at several trim codes against a staircase", run, folder, run.vdd)
    vdd = run.vdd
    vref = READ_VREF * vdd
    ramp = BENCH_EDGE / 0.6
    width = STROBE_PERIOD / 2 - ramp
    deck.add(CLOCK_DRIVER, stimulus.clock_source("Bclock", "clock_src", 0, "{vdd}", SLICER_FIRST_EDGE, ramp, width,
                                                 STROBE_PERIOD))
    cal = deck.level("slicer", 0)
    offsets = (np.arange(count) - (count - 1) / 2) * spacing
    levels = {}
    for index, code in enumerate(sorted(centres)):
        steps = centres[code] + offsets
        differences = [steps[0]] * WARMUP_CYCLES + list(steps)
        points, level = [(0.0, vref + differences[0])], vref + differences[0]
        for cycle, difference in enumerate(differences[1:], start=1):
            change = SLICER_FIRST_EDGE + (cycle - 0.5) * STROBE_PERIOD + 20e-12
            points += [(change, level), (change + 10e-12, vref + difference)]
            level = vref + difference
        trims = " ".join(deck.levels(f"trim{index}", trim_bits(code)))
        deck.add(stimulus.pwl_source(f"Bpad{index}", f"pad{index}_src", points),
                 f"Rpad{index} pad{index}_src pad{index} {DQ_OHMS}", f"Cpad{index} pad{index} 0 {DQ_FARADS:.4g}",
                 f"Vref{index} vref{index}_src 0 {vref:.6g}", f"Rref{index} vref{index}_src vref{index} {VREF_OHMS}",
                 f"Cref{index} vref{index} 0 {{{VREF_FARADS:.4g}*cscale}}",
                 f".ic v(vref{index})={vref:.6g} v(pad{index})={vref + differences[0]:.6g}",
                 f"Rclock{index} clock_src clock{index}_in 50",
                 f"Xclock{index} clock{index}_in clk{index} vdd 0 slicer_clock_driver", f"Cclock{index} clk{index} 0 0.5f",
                 f"Xslicer{index} pad{index} vref{index} clk{index} {cal} {trims} q{index} qb{index} vdd vddq 0 slicer")
        deck.save(f"v(q{index})", f"v(qb{index})")
        levels[code] = steps
    stop = SLICER_FIRST_EDGE + (WARMUP_CYCLES + count) * STROBE_PERIOD
    table = run.simulate(deck, name, stop, DECK_STEPS["trim"])

    found = {}
    for index, code in enumerate(sorted(centres)):
        taken = []
        for cycle in range(WARMUP_CYCLES, WARMUP_CYCLES + count):
            sample = SLICER_FIRST_EDGE + (cycle + 0.45) * STROBE_PERIOD
            taken.append(decision(np.interp(sample, table["time"], table[f"v(q{index})"]),
                                  np.interp(sample, table["time"], table[f"v(qb{index})"]), vdd))
        found[code] = (levels[code], taken)
    return found


def trim_offsets(run):
    """Input-referred threshold (mV) at every trim code, measured at TRIM_MEASURED and linear between.

    A first staircase of 4 mV steps around the designed step brackets the thresholds of
    TRIM_BRACKETED, and a second one of 0.75 mV steps, centred on the lines between them, sets every
    measured code. The second spans 5.25 mV, wider than the bracket, because a decision within a
    fraction of a millivolt of the threshold can go either way. A code whose threshold lies off that
    line is bracketed on its own and measured again. Returns the table, the measured codes and the
    number of decks.
    """
    names = []

    def staircase(name, centres, spacing):
        names.append(name)
        return trim_staircase(run, name, centres, spacing, 8)

    def bracketed(codes, name):
        centres, found = {code: code * TRIM_STEP_GUESS for code in codes}, {}
        # a threshold outside the staircase moves its next staircase by half the span
        for attempt in range(3):
            first = staircase(f"trim_coarse{name}{'_shifted' * attempt}", centres, 4e-3)
            shifts = {code: bracket_shift(first[code][1]) for code in centres}
            found |= {code: step_point(*first[code]) for code, shift in shifts.items() if shift == 0}
            centres = {code: centres[code] + shift * 4 * 4e-3 for code, shift in shifts.items() if shift}
            if not centres:
                return found
        raise MeasurementError(f"no trim bracket found for codes {sorted(centres)} after three staircases")

    def settled(centres, name):
        second = staircase(f"trim_fine{name}", centres, 0.75e-3)
        found = {}
        for code in centres:
            try:
                found[code] = step_point(*second[code]) * 1e3
            except MeasurementError:
                pass
        return found

    measured = settled(trim_centres(bracketed(TRIM_BRACKETED, ""), TRIM_MEASURED), "")
    missed = [code for code in TRIM_MEASURED if code not in measured]
    if missed:
        measured |= settled(bracketed(missed, "_again"), "_again")
    if sorted(measured) != sorted(TRIM_MEASURED):
        raise MeasurementError(f"no trim threshold found for codes {sorted(set(TRIM_MEASURED) - set(measured))}")
    codes = np.arange(-TRIM_LIMIT, TRIM_LIMIT + 1)
    table = np.interp(codes, sorted(measured), [measured[code] for code in sorted(measured)]).tolist()
    return table, measured, len(names)


def rise_less_fall(results):
    """The read strobe's duty-cycle distortion in ps, signed: the rising DQS edge's insertion to the rise
    slicer's sampling instant less the falling edge's insertion to the fall slicer's."""
    values = []
    for name in ("strobe_insertion_rise_ps", "strobe_insertion_fall_ps"):
        value = results.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise MeasurementError(f"the strobe's duty-cycle distortion needs a finite {name}, got {value!r}")
        values.append(float(value))
    return values[0] - values[1]


# all blocks

def measure(run):
    """Every block figure of the shared interface, run as independent chains on the run's slots."""
    results = {}
    taps_done = concurrent.futures.Future()

    def line_chain():
        try:
            taps = taps_run(run, DECK_STEPS["taps"])
        except BaseException as error:
            taps_done.set_exception(error)
            raise
        taps_done.set_result(taps)
        estimates = tap_estimates(taps)
        points = dict(estimates)
        points[0], points[TOP_CODE] = taps["code0"], taps["top"]
        rough = line_table(points)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(PAIRS) + 1) as pool:
            pairs = [pool.submit(pair_run, run, coarse, rough[FINE_UNITS * coarse + FINE_UNITS // 2] * 1e-12)
                     for coarse in PAIRS]
            flip = pool.submit(detector_flip_code, run, rough)
            for pair in pairs:
                points.update(pair.result())
            results["detector_flip_code"], results["detector_decks"] = flip.result()
        # the tap estimate against the pair's own fine 0, measured on the running line
        results["tap_estimate_error_ps"] = max(abs(points[FINE_UNITS * c] - estimates[FINE_UNITS * c]) * 1e12
                                               for c in PAIRS)
        results["line_delay_ps"] = line_table(points)
        results["master_code0_ps"] = taps["code0"] * 1e12

    def driver_chain():
        pu, pd, odt = segment_ohms(run)
        results["zq_pu_ohm"], results["zq_pd_ohm"], results["odt_ohm"] = pu, pd, odt
        codes = (segment_sweep.nearest_code(pu), segment_sweep.nearest_code(pd))
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            memory = pool.submit(driver_memory, run, codes)
            edges_45 = pool.submit(lambda: memory.result()[1])
            ibis = pool.submit(ibis_gen.characterise, run, codes, (pu[codes[0]], pd[codes[1]]),
                               {ibis_gen.MEMORY_FIXTURE: edges_45})
            insertion, slave, lag = write_insertion(run, codes)
            results["driver_memory"] = memory.result()[0]
            results["ibis"] = ibis.result()
        results["write_insertion_ps"], results["write_slave_code0_ps"] = insertion * 1e12, slave * 1e12
        results["write_dq_lag_ps"] = lag * 1e12

    def receive_chain():
        results["vref_v"] = vref_levels(run)
        results["trim_mv"], measured, results["trim_decks"] = trim_offsets(run)
        results["slicer_offset_mv"] = measured[0]

    def strobe_chain():
        clock_pins = read_clock_delay(run)
        results["read_slave_code0_ps"] = clock_pins.pop("slave") * 1e12
        taps = taps_done.result()
        instants, results["aperture_decks"] = sampling_instants(run, float(np.mean(list(taps["clock_pins"].values()))),
                                                                taps["stage"])
        results["strobe_insertion_rise_ps"] = (clock_pins["strobe_t"] + instants["rise"]) * 1e12
        results["strobe_insertion_fall_ps"] = (clock_pins["strobe_c"] + instants["fall"]) * 1e12
        results["strobe_insertion_ps"] = (results["strobe_insertion_rise_ps"] + results["strobe_insertion_fall_ps"]) / 2
        results["strobe_rise_less_fall_ps"] = rise_less_fall(results)
        results["dcd_ps"] = abs(results["strobe_rise_less_fall_ps"])
        # the low-start sweep gives the rise slicer rising steps and the fall slicer falling ones
        rise, fall = instants["rise_directions"], instants["fall_directions"]
        results["sampling_steps_ps"] = {"rise_slicer_rising_step": rise[0], "rise_slicer_falling_step": rise[1],
                                        "fall_slicer_falling_step": fall[0], "fall_slicer_rising_step": fall[1]}
        results["read_clock_pin_ps"] = clock_pins

    # four chains share the run's ngspice slots, the longest first
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        for chain in [pool.submit(step) for step in (line_chain, driver_chain, strobe_chain, receive_chain)]:
            chain.result()
    # The read slave's code 0 is taken in its lane, behind the strobe_mux, so the shift also holds
    # the difference between that drive and the taps deck's clock buffer. The plant only uses
    # delays relative to code 0, where it cancels.
    results["slave_delay_ps"] = slave_table(results["line_delay_ps"], results["read_slave_code0_ps"],
                                            results["master_code0_ps"])
    return results


INTERFACE = ["corner", "vdd", "source", "line_delay_ps", "slave_delay_ps", "detector_flip_code", "strobe_insertion_ps",
             "write_insertion_ps", "write_dq_lag_ps", "zq_pu_ohm", "zq_pd_ohm", "odt_ohm", "vref_v", "trim_mv", "slicer_offset_mv",
             "dcd_ps"]


def interface(results, corner, vdd, source):
    """The shared dict, with every list of the agreed length."""
    blocks = {"corner": corner, "vdd": vdd, "source": source}
    blocks |= {name: results[name] for name in INTERFACE[3:]}
    lengths = {"line_delay_ps": TOP_CODE + 1, "slave_delay_ps": SLAVE_TOP_CODE + 1, "zq_pu_ohm": ZQ_CODES, "zq_pd_ohm": ZQ_CODES, "odt_ohm": ZQ_CODES,
               "vref_v": VREF_CODES, "trim_mv": 2 * TRIM_LIMIT + 1}
    for name, length in lengths.items():
        if len(blocks[name]) != length or not np.all(np.isfinite(blocks[name])):
            raise MeasurementError(f"{name} holds {len(blocks[name])} values, {length} finite ones expected")
    if not np.isfinite(blocks["dcd_ps"]) or blocks["dcd_ps"] < 0:
        raise MeasurementError(f"dcd_ps is {blocks['dcd_ps']!r}, a finite magnitude expected")
    blocks["detector_flip_code"] = int(blocks["detector_flip_code"])
    # The table joins measured fine codes to interpolated taps, so its largest step may sit at a
    # seam; the fine step proper comes from the measured pairs alone.
    blocks["fine_step_ps"] = fine_step(blocks["line_delay_ps"])
    if "driver_memory" in results:
        blocks["driver_memory"] = results["driver_memory"]
    return blocks


def fine_step(delays, pairs=PAIRS):
    """Largest step between adjacent codes inside the measured coarse pairs, in ps."""
    delays = np.asarray(delays, dtype=float)
    return float(max(np.diff(delays[FINE_UNITS * c:FINE_UNITS * (c + 1) + 1]).max() for c in pairs))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/blocks"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")
    corner = args.corner or Path(args.header).read_text().splitlines()[0].lstrip("* ").split()[0]

    run = Run(args.header, args.netlist, args.folder, args.jobs)
    started = os.times()
    results = measure(run)
    blocks = interface(results, corner, run.vdd, f"bench/blocks.py on transistors at {corner} (schematic)")
    (run.folder / "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")

    finished = os.times()
    cpu = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    delays = blocks["line_delay_ps"]
    slaves = blocks["slave_delay_ps"]
    figures = {"detector_flip_code": blocks["detector_flip_code"], "detector_decks": results["detector_decks"],
               "line_delay_code0_ps": delays[0], "line_delay_top_ps": delays[-1],
               "slave_delay_code0_ps": slaves[0], "slave_delay_top_ps": slaves[-1],
               "write_slave_code0_ps": results["write_slave_code0_ps"],
               "line_lsb_ps": (delays[-1] - delays[0]) / TOP_CODE,
               "fine_step_max_ps": blocks["fine_step_ps"],
               "tap_estimate_error_ps": results["tap_estimate_error_ps"],
               "strobe_insertion_ps": blocks["strobe_insertion_ps"],
               "strobe_insertion_rise_ps": results["strobe_insertion_rise_ps"],
               "strobe_insertion_fall_ps": results["strobe_insertion_fall_ps"],
               "strobe_rise_less_fall_ps": results["strobe_rise_less_fall_ps"], "dcd_ps": blocks["dcd_ps"],
               "write_insertion_ps": blocks["write_insertion_ps"],
               "write_dq_lag_ps": blocks["write_dq_lag_ps"],
               "zq_pu_code_240": segment_sweep.nearest_code(blocks["zq_pu_ohm"]),
               "zq_pd_code_240": segment_sweep.nearest_code(blocks["zq_pd_ohm"]),
               "odt_ohm_code_240": blocks["odt_ohm"][segment_sweep.nearest_code(blocks["zq_pu_ohm"])],
               "vref_code0_v": blocks["vref_v"][0], "vref_code63_v": blocks["vref_v"][-1],
               "trim_step_mv": (blocks["trim_mv"][-1] - blocks["trim_mv"][0]) / (2 * TRIM_LIMIT),
               "slicer_offset_mv": blocks["slicer_offset_mv"], "trim_decks": results["trim_decks"],
               "aperture_decks": results["aperture_decks"], "cpu_seconds": cpu}
    figures |= {f"read_clock_pin_{node}_ps": value * 1e12 for node, value in results["read_clock_pin_ps"].items()}
    figures |= {f"sampling_{name}_ps": value * 1e12 for name, value in results["sampling_steps_ps"].items()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
