#!/usr/bin/env python3
"""Pull-up and pull-down resistance of one pod_segment over every ZQ code, pad at 0.5 VDDQ."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from matched_strobe import spice  # noqa: E402

CODES = 64
BITS = 6
TARGET_OHM = 240.0
NEAR = 0.05
POWER_UP = 100e-12
FIRST_CODE = 700e-12
DWELL = 300e-12
LONG_DWELL = 1000e-12
RAMP = 10e-12
SETTLE_CHECK = 50e-12
SETTLED = 5e-4
STEP = 1e-12


def deck_head(title, header, block_files):
    """Title, corner header and block files, plus the wire scale where the header leaves it out."""
    header = Path(header)
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {Path(path)}" for path in block_files]
    if not re.search(r"(?im)^\s*\.param\b.*\bwire\s*=", header.read_text()):
        lines.append(".param wire=1")
    return lines


def supplies():
    """vdd and vddq ramped up from zero. The decks start with uic and never solve an operating point,
    because a cold operating point of the segment can end in NaN at 0 C."""
    ramp = f"pwl(0 0 {POWER_UP:.6g} {{vdd}})"
    return [f"Vvdd vdd 0 {ramp}", f"Vvddq vddq 0 {ramp}"]


def complement(steps):
    """The code complements, as the pod_driver's zq_code block gives them to its segments."""
    return [(time, 1 - level) for time, level in steps]


def level_source(name, node, steps):
    """PWL source that follows the supply up and then steps between 0 and vdd: steps is [(time, 0 or 1)]."""
    value = steps[0][1]
    points = [(0.0, 0), (POWER_UP, value)]
    for time, new in steps[1:]:
        if new != value:
            points += [(time, value), (time + RAMP, new)]
            value = new
    text = " ".join(f"{time:.6g} {{{level}*vdd}}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def dwell(code):
    """Time a code is held. Codes 16, 32 and 48 turn on a weight-16 or weight-32 leg, whose gate
    settles slowly at ss because the leg inverters are weak on purpose to set the pad slew."""
    return LONG_DWELL if code and code % 16 == 0 else DWELL


def code_starts():
    return [FIRST_CODE + sum(dwell(earlier) for earlier in range(code)) for code in range(CODES)]


def sweep_stop():
    return code_starts()[-1] + dwell(CODES - 1)


def sweep_deck(header, block_files, table):
    lines = deck_head("pod_segment code sweep at 0.5 VDDQ", header, block_files)
    lines += supplies()
    lines += [level_source("Vlow", "low", [(0.0, 0)])]
    starts = [0.0] + code_starts()[1:]

    # the same code on both segments, stepped from 0 to 63
    for side in ("pu", "pd"):
        for bit in range(BITS):
            steps = [(start, code >> bit & 1) for code, start in enumerate(starts)]
            lines.append(level_source(f"V{side}_bit{bit}", f"{side}_bit{bit}", steps))
            lines.append(level_source(f"V{side}_bit_b{bit}", f"{side}_bit_b{bit}", complement(steps)))

    # one segment with only its pull-up on, one with only its pull-down on
    pu_code = " ".join([f"pu_bit{bit}" for bit in range(BITS)] + [f"pu_bit_b{bit}" for bit in range(BITS)])
    pd_code = " ".join([f"pd_bit{bit}" for bit in range(BITS)] + [f"pd_bit_b{bit}" for bit in range(BITS)])
    low = " ".join(["low"] * BITS + ["high"] * BITS)
    lines += [level_source("Vhigh", "high", [(0.0, 1)]),
              f"Vpad_pu pad_pu 0 pwl(0 0 {POWER_UP:.6g} {{0.5*vdd}})",
              f"Vpad_pd pad_pd 0 pwl(0 0 {POWER_UP:.6g} {{0.5*vdd}})",
              f"Xpull_up low low {pu_code} {low} pad_pu vdd vddq 0 pod_segment",
              f"Xpull_down high high {low} {pd_code} pad_pd vdd vddq 0 pod_segment"]

    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.6g} {sweep_stop():.6g} 0 {STEP:.6g} uic",
              "let pu_ohm = (v(vddq) - v(pad_pu)) / i(vpad_pu)",
              "let pd_ohm = v(pad_pd) / -i(vpad_pd)",
              f"wrdata {table} pu_ohm pd_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_values(time, values, ends):
    """values at each end time, checked against SETTLE_CHECK earlier. Raises if one still moves."""
    late = np.interp(ends, time, values)
    early = np.interp(np.asarray(ends) - SETTLE_CHECK, time, values)
    moving = np.abs(late - early) > SETTLED * np.abs(late)
    if np.any(moving) or not np.all(np.isfinite(late)):
        raise spice.SimulationError(f"not settled at {np.count_nonzero(moving)} of {len(ends)} sample instants")
    return [float(value) for value in late]


def parse_sweep(path):
    """{"pu": [ohm by code], "pd": [...]}, each code read at the end of its dwell."""
    table = spice.read_table(path, stop=sweep_stop())
    ends = [start + dwell(code) - RAMP for code, start in enumerate(code_starts())]
    return {side: settled_values(table["time"], table[f"{side}_ohm"], ends) for side in ("pu", "pd")}


def nearest_code(ohms, target=TARGET_OHM):
    return min(range(len(ohms)), key=lambda code: (abs(ohms[code] - target), code))


def worst_step_pct(ohms, target=TARGET_OHM, near=NEAR):
    """Largest resistance step between adjacent codes with either end within +-near of target, in % of target.

    Raises when no code lands in that window, because then the sweep never reaches the target.
    """
    low, high = target * (1 - near), target * (1 + near)
    steps = [abs(ohms[code + 1] - ohms[code]) for code in range(len(ohms) - 1)
             if low <= ohms[code] <= high or low <= ohms[code + 1] <= high]
    if not steps:
        raise ValueError(f"no code within {near:.0%} of {target:g} ohm")
    return 100 * max(steps) / target


def figures(sweep):
    result = {}
    for side in ("pu", "pd"):
        ohms = sweep[side]
        result[f"{side}_ohm_code0"] = ohms[0]
        result[f"{side}_ohm_code63"] = ohms[-1]
        result[f"{side}_code_240"] = nearest_code(ohms)
    result["worst_step_pct"] = max(worst_step_pct(sweep["pu"]), worst_step_pct(sweep["pd"]))
    return result


def run_sweep(header, block_files, folder):
    folder = Path(folder)
    spice.run(sweep_deck(header, block_files, "segment_sweep.txt"), folder, "segment_sweep")
    return parse_sweep(folder / "segment_sweep.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", nargs="?", default=os.environ.get("SIGNOFF_HEADER"),
                        help="file with the corner lines (models, .temp, vdd, rscale, cscale)")
    parser.add_argument("--netlist", nargs="+", default=None,
                        help="files that define pod_segment (default $SIGNOFF_NETLIST, else spice/pod_segment.sp)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/segment_sweep"))
    parser.add_argument("--table", action="store_true", help="also print the resistance of every code")
    args = parser.parse_args()
    if not args.header:
        parser.error("needs a corner header file, or $SIGNOFF_HEADER")
    netlist = args.netlist
    if netlist is None:
        netlist = [os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else [ROOT / "spice/pod_segment.sp"]

    sweep = run_sweep(Path(args.header).resolve(), [Path(path).resolve() for path in netlist], Path(args.folder).resolve())
    if args.table:
        for code in range(CODES):
            print(f"code {code:2d}  pu {sweep['pu'][code]:8.2f}  pd {sweep['pd'][code]:8.2f}")
    for name, value in figures(sweep).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
