#!/usr/bin/env python3
"""Standby bench: strobe delay after standby exit against its locked value, on transistors."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, stimulus  # noqa: E402
from bench.blocks import MeasurementError  # noqa: E402
from bench.deck import CLOCK_OHMS, CLOCK_PERIOD, FINE_UNITS, Deck, corner_vdd  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure.prbs import edges  # noqa: E402

UI = 125e-12
STEP = 1e-12
# Nothing switches in standby, so the hold runs at a coarse step under gear. The floating
# nodes settle within about 0.7 us at ss and 105 C but take about 70 us at ff and 0 C.
HOLD = 100e-6
HOLD_STEP = 100e-9
# the supplies have ramped and every block sits in standby
ENTRY_RAMP = 100e-12
ENTRY = ENTRY_RAMP + 200e-12
SETTLE_TOLERANCE = 1e-3
CLOCK_RESTART = 100e-12
ENABLE_LEAD = 125e-12
# clock_enable rises in the low phase before the second CK0 edge, so CK0 runs a cycle into closed gates first
EXIT = CLOCK_RESTART + CLOCK_PERIOD - ENABLE_LEAD
GATE_AHEAD = 2 * UI
BURST_EDGES = 4
MEASURED_EDGE = 4
# The second burst comes with the master running and the supplies settled after the exit step
# (within 0.3 mV by 1 ns at ss). At 1.25 ns the locked delay at tt read 0.02 ps shorter.
REFERENCE_AFTER = 1.5e-9
# the lag behind tap 0 that the rough taps must cover: one strobe period less code 0's delay, with room
ROUGH_LAG = 300e-12
TAIL = 350e-12
DQS_OHMS = 40
DQS_FARADS = 200e-15
DQS_EDGE = 30e-12
PARENTS = ["spice/delay_line.sp", "spice/slave_line.sp", "bench/dram.sp"]
# the reset value of K in ms_regs
K_PRESET = 106
# supply network and source nodes, which the exit deck's operating point solves for itself
SUPPLY_NODES = re.compile(r"^(vdd|vddq|vdd_board|vddq_board|level_high|level_low|xpackage_\w+\.mid|xdecap_\w+\.inner)$")


# stimulus

def dqs_points(vdd, starts, count=BURST_EDGES):
    """DQS_t and DQS_c legs (0.25 VDDQ to VDDQ, 30 ps 20-80% edges) idle low, with a burst of
    `count` crossings from each start, the first one rising. count must be even so DQS ends idle."""
    if count < 2 or count % 2:
        raise ValueError("a burst needs an even number of crossings")
    starts = sorted(starts)
    if any(later - earlier < (count + 1) * UI for earlier, later in zip(starts, starts[1:])):
        raise ValueError("bursts overlap")
    ramp = DQS_EDGE / 0.6
    low, high = 0.25 * vdd, vdd
    legs = {"t": [(0.0, low)], "c": [(0.0, high)]}
    for start in starts:
        for k in range(count):
            crossing = start + k * UI
            rising = k % 2 == 0
            for leg, going_up in (("t", rising), ("c", not rising)):
                before, after = (low, high) if going_up else (high, low)
                legs[leg] += [(crossing - ramp / 2, before), (crossing + ramp / 2, after)]
    end = starts[-1] + (count + 4) * UI if starts else 1e-9
    for leg in legs:
        legs[leg].append((end, legs[leg][-1][1]))
    return legs["t"], legs["c"]


def gate_points(vdd, windows, end):
    """A logic enable, high over each (rise, fall) window."""
    ramp = blocks.CODE_RAMP
    points = [(0.0, 0.0)]
    for rise, fall in windows:
        if rise <= points[-1][0] or fall <= rise:
            raise ValueError("enable windows must be ordered and positive")
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    points.append((max(end, points[-1][0] + 1e-12), points[-1][1]))
    return points


# measurement

def burst_delays(time, pad, strobe_t, strobe_c, vdd, start, count=BURST_EDGES, spread=60e-12):
    """Delay from each DQS crossing of the burst at start to its slicer clock edge, in crossing order.

    A rising crossing clocks strobe_t and a falling one strobe_c. The strobe leaves idle, so the
    k-th output edge after the first crossing belongs to the k-th crossing of that direction.
    Raises when crossings or output edges are missing or the delays spread over more than spread.
    """
    window = (start - UI / 2, start + (count - 0.5) * UI)
    crossings = edges(time, pad, 0.0)
    crossings = crossings[(crossings > window[0]) & (crossings < window[1])]
    rising = set(edges(time, pad, 0.0, rising=True))
    if len(crossings) != count or crossings[0] not in rising:
        raise MeasurementError(f"burst at {start * 1e12:.0f} ps: {len(crossings)} crossings, "
                               f"{count} expected, the first rising")
    delays = np.empty(count)
    for direction, clock in ((True, strobe_t), (False, strobe_c)):
        own = [k for k, instant in enumerate(crossings) if (instant in rising) == direction]
        outputs = edges(time, clock, vdd / 2, rising=True)
        outputs = outputs[outputs > crossings[0]]
        if len(outputs) < len(own):
            raise MeasurementError(f"burst at {start * 1e12:.0f} ps: {len(outputs)} strobe edges for {len(own)} crossings")
        delays[own] = outputs[:len(own)] - crossings[own]
    if np.any(delays <= 0) or np.ptp(delays) > spread:
        raise MeasurementError(f"burst at {start * 1e12:.0f} ps: delays spread over {np.ptp(delays) * 1e12:.1f} ps")
    return delays


def exit_errors(after_exit, locked, edge=MEASURED_EDGE):
    """Error of the edge-th crossing after exit against the same crossing of a locked burst, and the
    worst error from that crossing to the end of the burst, both as magnitudes in seconds."""
    after_exit, locked = np.asarray(after_exit, float), np.asarray(locked, float)
    if after_exit.shape != locked.shape or len(locked) < edge or edge < 1:
        raise MeasurementError(f"bursts of {after_exit.shape} and {locked.shape} crossings cannot give crossing {edge}")
    error = np.abs(after_exit - locked)
    if not np.all(np.isfinite(error)):
        raise MeasurementError("a delay is not a number")
    return float(error[edge - 1]), float(error[edge - 1:].max())


def settling(time, columns, tolerance=SETTLE_TOLERANCE):
    """Time after which every column stays within tolerance of its final value, and the largest
    change of any column over the last quarter of the run."""
    time = np.asarray(time, float)
    if not columns or len(time) < 2:
        raise MeasurementError("no nodes to follow")
    settled, drift = time[0], 0.0
    quarter = np.searchsorted(time, time[-1] - (time[-1] - time[0]) / 4)
    for name, volts in columns.items():
        volts = np.asarray(volts, float)
        if volts.shape != time.shape or not np.all(np.isfinite(volts)):
            raise MeasurementError(f"{name} does not fit the time axis")
        away = np.flatnonzero(np.abs(volts - volts[-1]) > tolerance)
        if len(away):
            settled = max(settled, time[min(away[-1] + 1, len(time) - 1)])
        drift = max(drift, float(np.abs(volts[quarter:] - volts[-1]).max()))
    return float(settled), drift


def settled_state(time, columns, state, low, high, tolerance=SETTLE_TOLERANCE):
    """The held state with every node that still moves by more than tolerance over the last quarter
    of the hold taken to where it is heading, and {node: (held, settled)} for those nodes.

    A node is sampled at half, three quarters and the end of the hold. When it slows down, its end
    point is extrapolated as a decaying exponential (Aitken's delta squared), otherwise it goes to
    the rail it is moving towards. Both are clamped to the rails low and high.
    """
    time = np.asarray(time, float)
    if len(time) < 3 or not low < high:
        raise MeasurementError("a settled state needs a hold of three points or more between two rails")
    settled, moved = dict(state), {}
    for node, held in state.items():
        if node not in columns:
            raise MeasurementError(f"{node} was not saved in the hold")
        first, middle, last = np.interp([time[-1] / 2, time[-1] * 3 / 4, time[-1]], time, columns[node])
        if abs(last - middle) <= tolerance:
            continue
        earlier, later = middle - first, last - middle
        if earlier * later > 0 and abs(later) < abs(earlier):
            heading = last + later * later / (earlier - later)
        else:
            heading = high if later > 0 else low
        settled[node] = float(min(max(heading, low), high))
        moved[node] = (held, settled[node])
    return settled, moved


def read_raw(path):
    """Names and rows of a binary ngspice raw file of real vectors."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no such output")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    text = head.decode(errors="replace")
    variables = re.search(r"No\. Variables:\s*(\d+)", text)
    points = re.search(r"No\. Points:\s*(\d+)", text)
    if not variables or not points or "Flags: real" not in text:
        raise spice.SimulationError(f"{path}: no real vectors in the header")
    count, rows = int(variables[1]), int(points[1])
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", text.split("Variables:\n", 1)[-1], re.M)
    if len(names) != count or names[0] != "time" or len(body) < count * rows * 8 or rows < 2:
        raise spice.SimulationError(f"{path}: {len(names)} names and {len(body)} bytes for {count} vectors of {rows} points")
    table = np.frombuffer(body[:count * rows * 8], dtype="<f8").reshape(rows, count)
    return names, table


def state_nodes(names, row, driven):
    """{node: volts} of the circuit nodes in a raw row, leaving out device-internal nodes, the supply
    network and nodes driven by a source, which the next deck's operating point solves for itself."""
    if len(names) != len(row):
        raise MeasurementError("names and values differ in length")
    state = {}
    for name, value in zip(names, row):
        match = re.fullmatch(r"v\((.+)\)", name)
        if not match or "#" in match[1] or SUPPLY_NODES.match(match[1]) or match[1] in driven:
            continue
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not a number")
        state[match[1]] = float(value)
    if not state:
        raise MeasurementError("the raw row holds no circuit node")
    return state


def driven_nodes(lines):
    """Nodes that a voltage source or a behavioural voltage source drives directly."""
    return {line.split()[1].lower() for line in lines if line[:1] in "vVbB" and len(line.split()) > 2}


# decks

def circuit(deck, codes, clock_first, enable, read_gate, dqs):
    """Master DLL and read strobe path on packaged supplies, in the same instance order in every deck."""
    if clock_first is None:
        # bench clocks stopped low, with the same parts as a running phase
        for phase in (0, 180):
            deck.add(f"Vck{phase} ck{phase}_src 0 0", f"Rck{phase} ck{phase}_src ck{phase}_pin {CLOCK_OHMS}",
                     f"Xclock_buffer{phase} ck{phase}_pin ck{phase} vdd 0 clock_buffer")
    else:
        deck.clock(0, "ck0", first_edge=clock_first)
        deck.clock(180, "ck180", first_edge=clock_first)
    deck.buffered_pwl("clock_enable", enable)
    deck.buffered_pwl("read_gate", read_gate)
    master, read = codes
    deck.add("Xgate_master ck0 clock_enable master_in vdd 0 clock_gate",
             "Xgate_detector ck180 clock_enable detector_clock vdd 0 clock_gate")
    deck.delay_line("master", "master_in", "master_out", master)
    deck.add("Xdetector master_out detector_clock vdd detector vdd 0 flop")

    dqs_t, dqs_c = dqs
    deck.add(stimulus.pwl_source("Bdqs_t", "dqs_t_src", dqs_t), stimulus.pwl_source("Bdqs_c", "dqs_c_src", dqs_c),
             f"Rdqs_t dqs_t_src dqs_t {DQS_OHMS}", f"Rdqs_c dqs_c_src dqs_c {DQS_OHMS}",
             f"Cdqs_t dqs_t 0 {DQS_FARADS:.4g}", f"Cdqs_c dqs_c 0 {DQS_FARADS:.4g}")
    cal, ck = deck.level("mux", 0), deck.level("mux_ck", 0)
    deck.add("Xreceiver dqs_t dqs_c read_gate strobe_raw vdd vddq 0 dqs_receiver",
             f"Xmux strobe_raw {ck} {cal} strobe_muxed vdd 0 strobe_mux")
    deck.delay_line("read_slave", "strobe_muxed", "strobe_delayed", read, cell="slave_line")
    deck.add(blocks.SLICER_CLOCK, "Xsplit strobe_delayed strobe_t strobe_c vdd 0 strobe_split",
             "Xslicer_t strobe_t vdd 0 slicer_clock_load", "Xslicer_c strobe_c vdd 0 slicer_clock_load")


def standby_deck(title, header, files, folder, codes, vdd, state=None, options="klu"):
    """The circuit in standby: gates and receiver closed, bench clocks stopped, DQS idle, codes held.

    With a state, the supplies are steady and every free node starts where the state has it.
    """
    deck = Deck(title, header, files, folder, options=options)
    deck.supplies(ENTRY_RAMP, package=True)
    if state is not None:
        steady_supplies(deck, ENTRY_RAMP)
    circuit(deck, codes, None, gate_points(vdd, [], HOLD), gate_points(vdd, [], HOLD), dqs_points(vdd, []))
    if state is not None:
        held_state(deck, state)
    return deck


def steady_supplies(deck, ramp):
    ramp = f"pwl(0 0 {ramp:.6g} {{vdd}})"
    deck.lines = [line.replace(ramp, "{vdd}") if line.startswith(("Vsupply_", "Vlevel_high")) else line
                  for line in deck.lines]


def held_state(deck, state):
    driven = driven_nodes(deck.lines)
    deck.add(*[f".ic v({node})={value:.9g}" for node, value in state.items() if node not in driven])


def run_all_nodes(deck, folder, name, step, stop, start, uic):
    """Run a deck saving every node and return the names and rows of its raw file from start on.

    Without uic, the operating point holds every node at its .ic value and solves the
    device-internal nodes, which .ic cannot reach.
    """
    # the first steps are 1 ps, and the step grows to `step` once nothing moves
    deck.add(".control", "save all", f"tran {STEP:.3g} {stop:.6g} {start:.6g} {step:.3g}" + (" uic" if uic else ""),
             "set filetype=binary", f"write {name}.raw", ".endc", ".end")
    spice.run(deck.text(), folder, name)
    names, rows = read_raw(Path(folder) / f"{name}.raw")
    if rows[-1, 0] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{folder}/{name}: the analysis ended at {rows[-1, 0]:.4g} s, before {stop:.4g} s")
    return names, rows


def exit_deck(header, files, folder, codes, vdd, state):
    """From the held state: CK0 restarts, the gates and the receiver open, and a DQS burst arrives at
    once. A second burst, with the master long running, gives the locked delays."""
    deck = Deck("standby exit from the held state, then a locked burst", header, files, folder)
    deck.supplies(ENTRY_RAMP, package=True)
    steady_supplies(deck, ENTRY_RAMP)
    first = EXIT + GATE_AHEAD
    second = first + REFERENCE_AFTER
    stop = second + (BURST_EDGES - 1) * UI + TAIL
    burst_end = (BURST_EDGES + 2) * UI
    circuit(deck, codes, CLOCK_RESTART, gate_points(vdd, [(EXIT, stop)], stop),
            gate_points(vdd, [(EXIT, first + burst_end), (second - GATE_AHEAD, stop)], stop),
            dqs_points(vdd, [first, second]))
    held_state(deck, state)
    deck.save("v(dqs_t)", "v(dqs_c)", "v(strobe_t)", "v(strobe_c)", "v(vdd)", "v(vddq)", "v(master_out)")
    vectors = " ".join(deck.saved)
    deck.add(".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
             f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g}", f"wrdata exit.txt {vectors}", ".endc", ".end")
    return deck, first, second, stop


def cpu(start, end):
    return (end.children_user + end.children_system) - (start.children_user + start.children_system)


def rough_run(run):
    """Code 0's delay and the tap arrivals at the top code, as the taps deck takes them, in a shorter deck.

    A pulse at code 0 comes first. Once it has left the output (code 0 lies below one strobe period,
    or nothing locks), the code steps to the top and a second pulse follows the decode's settling.
    Only taps 46 and 47 are selected then, so the arrivals carry no mux load, and the deck stops once
    the second pulse has run ROUGH_LAG past tap 0. Returns code 0's delay and {tap: arrival after
    the second pulse's input} for every tap that the first pulse had left before the second came,
    in seconds, the mean of rise and fall.
    """
    deck = blocks.new_deck("delay_line at code 0, then its taps at the top code", run, run.folder / "taps", run.vdd)
    change = blocks.FIRST_EDGE + UI + blocks.STROBE_PERIOD + 50e-12
    second = change + 200e-12
    blocks.bench_pulses(deck, "line_in", [blocks.FIRST_EDGE, second], UI)
    blocks.scheduled_line(deck, "line", "line_in", "line_out", [(0.0, 0), (change, blocks.TOP_CODE)])
    deck.add(blocks.SLICER_CLOCK, "Xsplit line_out strobe_t strobe_c vdd 0 strobe_split",
             "Xslicer_t strobe_t vdd 0 slicer_clock_load", "Xslicer_c strobe_c vdd 0 slicer_clock_load")
    taps = [f"v(xline.tap{tap})" for tap in range(blocks.TOP_COARSE + 1)]
    deck.save("v(line_in)", "v(line_out)", *taps)
    table = run.simulate(deck, "taps", second + UI + ROUGH_LAG)
    return rough_arrivals(table, run.vdd / 2, change, second)


def rough_arrivals(table, threshold, change, second):
    time = table["time"]
    code0, arrivals = [], {}
    for rising in (True, False):
        inputs = edges(time, table["v(line_in)"], threshold, rising)
        first, later = inputs[inputs < change], inputs[inputs > change]
        if len(first) != 1 or len(later) != 1 or abs(later[0] - second - (0 if rising else UI)) > 100e-12:
            raise MeasurementError(f"taps: {len(inputs)} {'rising' if rising else 'falling'} input edges, 2 expected")
        out = edges(time, table["v(line_out)"], threshold, rising)
        out = out[(out > first[0]) & (out < change)]
        if not len(out):
            raise MeasurementError("taps: the code 0 pulse did not leave the line before the code changed")
        code0.append(out[0] - first[0])
        for tap in range(blocks.TOP_COARSE + 1):
            name = f"v(xline.tap{tap})"
            if name not in table:
                raise MeasurementError(f"taps: {name} was not saved")
            reach = edges(time, table[name], threshold, rising)
            own = reach[reach > later[0]]
            # the first pulse must have passed this tap before the second one entered the line
            if len(own) and np.any((reach > first[0]) & (reach < later[0])):
                arrivals.setdefault(tap, []).append(own[0] - later[0])
    arrivals = {tap: float(np.mean(pair)) for tap, pair in arrivals.items() if len(pair) == 2}
    if 0 not in arrivals:
        raise MeasurementError("taps: no edge at tap 0")
    return float(np.mean(code0)), arrivals


def master_code(code0, arrivals):
    """The lowest code at which code 0's delay plus the taps' lag behind tap 0, linear between the
    taps, reaches one strobe period plus 2 ps, where the lock search in bench/blocks.py starts. The
    held codes only set the currents and the read slave's length, so the static detector decks that
    find the exact flip buy this bench nothing."""
    target = blocks.STROBE_PERIOD + 2e-12
    codes, delays = [0], [code0]
    for tap in range(1, blocks.TOP_COARSE - 1):
        if tap not in arrivals:
            break
        codes.append(FINE_UNITS * tap)
        delays.append(code0 + arrivals[tap] - arrivals[0])
    delays = np.asarray(delays, float)
    if not np.all(np.isfinite(delays)) or np.any(np.diff(delays) <= 0) or delays[0] <= 0:
        raise MeasurementError("the tap delays do not rise from code 0")
    if delays[0] >= target or delays[-1] < target:
        raise MeasurementError(f"the taps up to code {codes[-1]} do not bracket {target * 1e12:.0f} ps")
    table = np.interp(np.arange(codes[-1] + 1), codes, delays)
    return int(np.searchsorted(table, target))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/standby"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")

    header = Path(args.header).resolve()
    files = [Path(args.netlist).resolve()] + [ROOT / path for path in PARENTS]
    folder = Path(args.folder).resolve()
    vdd = corner_vdd(header)
    started = os.times()

    run = blocks.Run(header, args.netlist, folder, args.jobs)
    master = master_code(*rough_run(run))
    searched = os.times()
    read = (5 * master + 2) // 4 - K_PRESET
    if not 0 <= read <= blocks.SLAVE_TOP_CODE:
        raise MeasurementError(f"the read slave code {read} is outside 0..{blocks.SLAVE_TOP_CODE}")
    codes = (master, read)

    # power-up straight into standby at 1 ps, since the ramp needs fine steps
    entry = standby_deck("standby: power-up into standby", header, files, folder / "entry", codes, vdd)
    names, rows = run_all_nodes(entry, folder / "entry", "entry", STEP, ENTRY, ENTRY - 5 * STEP, uic=True)
    state = state_nodes(names, rows[-1], driven_nodes(entry.lines))

    hold = standby_deck("standby: the quiet hold", header, files, folder / "hold", codes, vdd, state,
                        options="klu method=gear")
    names, rows = run_all_nodes(hold, folder / "hold", "hold", HOLD_STEP, HOLD, 0.0, uic=False)
    state = state_nodes(names, rows[-1], driven_nodes(hold.lines))
    index = {name: column for column, name in enumerate(names)}
    columns = {node: rows[:, index[f"v({node})"]] for node in state}
    settled, drift = settling(rows[:, 0], columns)
    # Floating stack nodes can still creep at the end of the hold at 0 C, so the exit starts from
    # where they are heading, which stands for an indefinitely long standby.
    state, moved = settled_state(rows[:, 0], columns, state, 0.0, vdd)
    held = os.times()

    deck, first, second, stop = exit_deck(header, files, folder / "exit", codes, vdd, state)
    spice.run(deck.text(), folder / "exit", "exit")
    table = spice.read_table(folder / "exit" / "exit.txt", stop=stop)
    time = table["time"]
    pad = table["v(dqs_t)"] - table["v(dqs_c)"]
    after_exit = burst_delays(time, pad, table["v(strobe_t)"], table["v(strobe_c)"], vdd, first)
    locked = burst_delays(time, pad, table["v(strobe_t)"], table["v(strobe_c)"], vdd, second)
    error, worst = exit_errors(after_exit, locked)
    before = float(np.interp(EXIT, time, table["v(vdd)"]))
    later = time > EXIT
    droop = before - float(table["v(vdd)"][later].min())

    finished = os.times()
    figures = {"master_code": master, "read_code": read,
               "exit_error_ps": error * 1e12, "exit_error_worst_ps": worst * 1e12,
               "first_edge_error_ps": abs(after_exit[0] - locked[0]) * 1e12,
               "locked_delay_ps": locked[MEASURED_EDGE - 1] * 1e12, "exit_delay_ps": after_exit[MEASURED_EDGE - 1] * 1e12,
               "exit_droop_mv": droop * 1e3, "hold_ns": HOLD * 1e9, "standby_settled_ns": settled * 1e9,
               "standby_drift_mv": drift * 1e3, "held_nodes": len(state), "extrapolated_nodes": len(moved),
               "extrapolated_shift_mv": max([abs(end - held) for held, end in moved.values()], default=0.0) * 1e3,
               "taps_cpu_seconds": cpu(started, searched), "standby_cpu_seconds": cpu(searched, held),
               "exit_cpu_seconds": cpu(held, finished), "cpu_seconds": cpu(started, finished)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
