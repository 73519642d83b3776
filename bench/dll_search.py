#!/usr/bin/env python3
"""Strobe DLL on transistors: code mapping, line delays, the master lock code and the DLL figures."""

import argparse
import concurrent.futures
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench.deck import (FINE_UNITS, KIT_BUFFER, STAGES, TOP_COARSE, TOP_CODE, code_bits,  # noqa: E402,F401
                        corner_vdd, defines, kit_cell)
from bench import stimulus  # noqa: E402
from bench.blocks import SLICER_CLOCK  # noqa: E402
from matched_strobe import spice  # noqa: E402

STROBE_PERIOD = 250e-12
CLOCK_PERIOD = 500e-12
CLOCK_EDGE = 20e-12
SOURCE_OHMS = 50
TIME_STEP = 1e-12
SUPPLY_RAMP = 50e-12
# the tap decode settles within 200 ps of the ramp at ss
FIRST_EDGE = 300e-12
STOP_MARGIN = 250e-12
STOP_PER_CODE = 1.3e-12
PAIRS = (0, 15, 30, 45)
BLOCKS = ["delay_stage", "tap_mux", "phase_mixer", "delay_line", "clock_buffer", "clock_gate", "strobe_split", "flop"]











def deck_head(title, header_path, block_files, folder):
    """Title, corner, wire parameter, blocks, supplies and, where no file brings it, the kit buffer."""
    header_path = Path(header_path).resolve()
    lines = [f"* {title}", f".include {header_path}"]
    if not re.search(r"(?im)^\.param\b.*\bwire\s*=", header_path.read_text()):
        lines.append(".param wire=1")
    lines += [f".include {Path(path).resolve()}" for path in block_files]
    if not defines(block_files, KIT_BUFFER):
        buffer_file = Path(folder) / f"{KIT_BUFFER}.sp"
        buffer_file.write_text(kit_cell(KIT_BUFFER))
        lines.append(f".include {buffer_file.resolve()}")

    # We start from zero with the supply ramped, not from an operating point. The DC solution
    # of the tap decoder often fails to converge, and where it converges the mixer's stack
    # nodes start where the running line never has them (2.5 ps on the first edge at tt).
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})"
    lines += [".option klu", f"Vdd vdd 0 {ramp}", f"Vlevel_high level_high 0 {ramp}", "Vlevel_low level_low 0 0"]
    return lines


def static_inputs(names, values):
    """Static logic levels, each from an ideal level through a kit buffer."""
    return [f"Xlevel_{name} 0 vdd {'level_high' if value else 'level_low'} {name} {KIT_BUFFER}"
            for name, value in zip(names, values)]


def line_instance(name, source, out, code):
    coarse, fine = code_bits(code)
    inputs = [f"{name}_coarse{bit}" for bit in range(6)] + [f"{name}_fine{unit}" for unit in range(FINE_UNITS)]
    return static_inputs(inputs, coarse + fine) + [f"X{name} {source} {' '.join(inputs)} {out} vdd 0 delay_line"]


def clock_phase(phase_degrees, node):
    """A bench 2 GHz phase through 50 ohm with 20 ps (20-80%) edges, restored by a clock_buffer."""
    ramp = CLOCK_EDGE / 0.6
    delay = FIRST_EDGE + phase_degrees / 360 * CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - ramp
    return [stimulus.clock_source(f"Bck{phase_degrees}", f"ck{phase_degrees}_src", 0, "{vdd}", delay, ramp, width,
                                  CLOCK_PERIOD),
            f"Rck{phase_degrees} ck{phase_degrees}_src ck{phase_degrees}_pin {SOURCE_OHMS}",
            f"Xbuffer{phase_degrees} ck{phase_degrees}_pin {node} vdd 0 clock_buffer"]


def line_load(out, load):
    """The line's load in the lane: the phase detector, or a strobe_split clocking two slicers."""
    if load == "detector":
        return (clock_phase(180, "ck180") + static_inputs(["detector_enable"], [1]) +
                ["Xgate_detector ck180 detector_enable detector_clock vdd 0 clock_gate",
                 f"Xdetector {out} detector_clock vdd detector vdd 0 flop"])
    if load == "split":
        return [SLICER_CLOCK, f"Xsplit {out} strobe_t strobe_c vdd 0 strobe_split",
                "Xslicer_t strobe_t vdd 0 slicer_clock_load", "Xslicer_c strobe_c vdd 0 slicer_clock_load"]
    raise ValueError(f"unknown line load {load!r}")


def stop_time(code):
    return FIRST_EDGE + STOP_MARGIN + code * STOP_PER_CODE


def rising_crossings(time, volts, level):
    above = volts >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_delay(table, start, end, vdd, label):
    """Delay from the first clock edge at start to the first rising crossing after it at end."""
    settled = table["time"] >= FIRST_EDGE - CLOCK_EDGE
    time = table["time"][settled]
    starts = rising_crossings(time, table[start][settled], vdd / 2)
    ends = rising_crossings(time, table[end][settled], vdd / 2)
    if not len(starts):
        raise spice.SimulationError(f"{label}: no clock edge at {start}")
    ends = ends[ends > starts[0]]
    if not len(ends):
        raise spice.SimulationError(f"{label}: no rising edge at {end} before {time[-1] * 1e9:.3g} ns")
    return float(ends[0] - starts[0])


def line_deck(header_path, block_files, folder, code, load, gated, stop):
    """Deck text for one code and the node that the delay is measured from."""
    source = "gate_in" if gated else "line_in"
    lines = deck_head(f"delay_line at code {code}", header_path, block_files, folder) + clock_phase(0, source)
    if gated:
        lines += static_inputs(["master_enable"], [1]) + ["Xgate gate_in master_enable line_in vdd 0 clock_gate"]
    lines += line_instance("line", "line_in", "line_out", code) + line_load("line_out", load)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g} uic",
              f"wrdata code{code}.txt v({source}) v(line_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n", source


def delays(header_path, block_files, folder, codes, load, gated, jobs=1):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd(header_path)
    measured = {}
    guard = threading.Lock()

    def planned_stop(code):
        """Stop a little past the delay that the codes measured so far predict, so a fast corner
        does not simulate the slow corner's margin. A missed edge reruns at the full margin."""
        with guard:
            known = sorted(measured.items())
        if len(known) < 2:
            return stop_time(code)
        (first, first_delay), (last, last_delay) = known[0], known[-1]
        estimate = first_delay + (code - first) * (last_delay - first_delay) / (last - first)
        return min(stop_time(code), FIRST_EDGE + 1.25 * max(estimate, first_delay) + 100e-12)

    def attempt(code, stop):
        deck, source = line_deck(header_path, block_files, folder, code, load, gated, stop)
        spice.run(deck, folder, f"code{code}")
        table = spice.read_table(folder / f"code{code}.txt", stop=stop)
        return edge_delay(table, f"v({source})", "v(line_out)", vdd, f"{folder}: code {code}")

    def one(code):
        stop = planned_stop(code)
        try:
            delay = attempt(code, stop)
        except spice.SimulationError:
            if stop >= stop_time(code):
                raise
            delay = attempt(code, stop_time(code))
        with guard:
            measured[code] = delay
        return delay

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(codes, pool.map(one, codes)))


def line_delays(header_path, block_files, folder, codes, load="split", jobs=1):
    """{code: delay in seconds} of a delay_line fed by a clock_buffer-restored 2 GHz clock.

    The delay runs from the line's input 50% crossing to its output 50% crossing on a
    rising edge, one transient a code. load is "split" (a strobe_split clocking two slicer
    clock inputs, as the slaves) or "detector" (the master's flop, clocked by a gated CK180).
    """
    return delays(header_path, block_files, folder, list(codes), load, gated=False, jobs=jobs)


def master_delays(header_path, block_files, folder, codes, jobs=1):
    """{code: delay} from CK0 at the clock_gate input through the gate and the master line."""
    return delays(header_path, block_files, folder, list(codes), "detector", gated=True, jobs=jobs)


def find_master_code(header_path, block_files, folder, period=STROBE_PERIOD):
    """The master code whose gate and line delay lies nearest one strobe period.

    The delay rises with the code, so we bracket the period between code 0 and the top
    code and close the bracket by interpolation, with a bisection step whenever an
    interpolation fails to halve it. Each step is one transient.
    """
    folder = Path(folder)
    known = {}

    def delay(code):
        if code not in known:
            known.update(master_delays(header_path, block_files, folder, [code]))
        return known[code]

    low, high = 0, TOP_CODE
    if delay(low) >= period:
        raise RuntimeError(f"the master delay at code 0 is {delay(low) * 1e12:.1f} ps, already past "
                           f"{period * 1e12:.1f} ps")
    if delay(high) < period:
        raise RuntimeError(f"the master delay at the top code is {delay(high) * 1e12:.1f} ps, short of "
                           f"{period * 1e12:.1f} ps")
    halve = False
    while high - low > 1:
        if halve:
            guess = (low + high) // 2
        else:
            slope = (delay(high) - delay(low)) / (high - low)
            guess = min(max(low + int(round((period - delay(low)) / slope)), low + 1), high - 1)
        width = high - low
        if delay(guess) < period:
            low = guess
        else:
            high = guess
        halve = not halve and high - low > width // 2
    return low if period - delay(low) <= delay(high) - period else high


def characterise(header_path, block_files, folder, pairs=PAIRS, jobs=1):
    """Stage delay, LSB, worst step and DNL over every fine code of the given coarse pairs,
    the range to the top code and the code-0 insertion with and without the clock gate."""
    folder = Path(folder)
    codes = sorted({0, TOP_CODE} | {FINE_UNITS * pair + fine for pair in pairs for fine in range(FINE_UNITS + 1)})
    delay = line_delays(header_path, block_files, folder / "line", codes, jobs=jobs)
    master = master_delays(header_path, block_files, folder / "master", [0])[0]
    steps, dnl, stages = [], [], []
    for pair in pairs:
        curve = np.array([delay[FINE_UNITS * pair + fine] for fine in range(FINE_UNITS + 1)])
        step = np.diff(curve)
        steps.append(step.max())
        dnl.append(np.abs(step - step.mean()).max())
        stages.append(curve[-1] - curve[0])
    figures = {
        "stage_ps": (delay[TOP_CODE] - delay[0]) / TOP_COARSE,
        "stage_min_ps": min(stages),
        "stage_max_ps": max(stages),
        "lsb_ps": (delay[TOP_CODE] - delay[0]) / TOP_CODE,
        "fine_step_ps": max(steps),
        "dnl_ps": max(dnl),
        "range_ps": delay[TOP_CODE] - delay[0],
        "line_d0_ps": delay[0],
        "master_d0_ps": master,
        "top_delay_ps": delay[TOP_CODE],
    }
    figures = {name: value * 1e12 for name, value in figures.items()}
    figures["codes_swept"] = len(codes)
    return figures, delay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells; without it the blocks are read from spice/")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/dll"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--lock", action="store_true", help="also search the master lock code")
    args = parser.parse_args()
    if not args.header:
        parser.error("needs $SIGNOFF_HEADER or --header")
    if args.netlist:
        files = [Path(args.netlist), ROOT / "spice/delay_line.sp"]
    else:
        files = [ROOT / f"spice/{block}.sp" for block in BLOCKS]
    folder = Path(args.folder)
    figures, delay = characterise(args.header, files, folder, jobs=args.jobs)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if args.lock:
        print(f"master_code = {find_master_code(args.header, files, folder / 'lock')}")
    with open(folder / "delays.csv", "w") as table:
        table.write("code,delay_ps\n")
        table.writelines(f"{code},{delay[code] * 1e12:.4f}\n" for code in sorted(delay))


if __name__ == "__main__":
    main()
