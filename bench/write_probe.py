#!/usr/bin/env python3
"""Short write decks of the lane at one corner, against the model's eye of the same bits."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import deck, ibis_gen, lane  # noqa: E402
import matched_strobe.model as model  # noqa: E402
from matched_strobe.measure import eye, prbs  # noqa: E402

PACKAGE_LINES = ("Xpackage_vdd vdd_board vdd package_supply", "Xpackage_vddq vddq_board vddq package_supply")


def logged_codes(path):
    """The trained codes from the code_* lines of a model or lane run's command.log."""
    found = dict(re.findall(r"(?m)^code_(\w+) = (-?\d+)\s*$", Path(path).read_text()))
    names = ("zq_pu", "zq_pd", "vref", "trim_rise", "trim_fall", "master", "k", "kw")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} has no code_{', code_'.join(missing)} line")
    codes = lane.Codes(**{name: int(found[name]) for name in names})
    codes.check()
    return codes


def pattern_bits(text):
    bits = [int(character) for character in text if character in "01"]
    if len(bits) != len(text) or not bits:
        raise ValueError(f"a pattern is a string of 0 and 1, not {text!r}")
    return bits


def ideal_supplies(text):
    """The deck with the package branches of VDD and VDDQ shorted, the on-die decoupling kept."""
    for line in PACKAGE_LINES:
        if text.count(line) != 1:
            raise ValueError(f"the write deck holds {text.count(line)} lines {line!r}, one expected")
        name, board, die = line.split()[:3]
        text = text.replace(line, f"V{name[1:]} {board} {die} 0")
    return text


def transistor_eye(table, bits, plan):
    """The write eye at the DRAM pad as the lane's measure_write takes it."""
    time, dq = table["time"], table["v(dram_dq)"]
    level = lane.DRAM_VREF * plan.vdd
    centre = lane.bit_centre_estimate(time, dq, bits, level, lane.stream_start(plan), 2e-9)
    return eye.measure_eye(time, dq, bits, lane.UI, centre - lane.UI / 2, threshold=level)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a model run: header.spice, cells.spice, blocks.json, driver.ibs, command.log")
    parser.add_argument("folder")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--bits", type=int, help="the lane's PRBS7, this many bits")
    source.add_argument("--pattern", help="these bits, as a string of 0 and 1")
    parser.add_argument("--ideal-supplies", action="store_true", help="short the package branches")
    parser.add_argument("--ibis", help="the run's IBIS file, where it is not the run folder's driver.ibs")
    args = parser.parse_args()

    run, folder = Path(args.run).resolve(), Path(args.folder).resolve()
    header, netlist = run / "header.spice", run / "cells.spice"
    blocks = model.load_blocks(run / "blocks.json")
    # blocks.json names the IBIS file where the run wrote it, which a later run may have emptied
    ibis = Path(args.ibis) if args.ibis else run / ibis_gen.CORNER_FILE
    if not ibis.is_file():
        raise FileNotFoundError(f"no IBIS file {ibis}")
    blocks["ibis_file"] = str(ibis.resolve())
    codes = logged_codes(run / "command.log")
    bits = prbs.prbs7(args.bits, lane.SEEDS["dq"]) if args.bits else pattern_bits(args.pattern)
    if len(bits) % 4:
        raise ValueError("the bits must fill whole 4-bit words")
    plan = lane.Plan(len(bits), 1, deck.corner_vdd(header), deck.corner_param(header, "cscale"))
    started = os.times()

    text = lane.write_deck(folder, header, netlist, plan, codes, data=bits)
    if args.ideal_supplies:
        text = ideal_supplies(text)
    table, step = lane.simulate("write", text, folder, plan.stop)
    measured = transistor_eye(table, bits, plan)
    height, width = model.write_eye(blocks, bits)

    finished = os.times()
    figures = {"bits": len(bits), "step_ps": step * 1e12, "write_eye_mv": measured.height_v * 1e3,
               "write_eye_ui": measured.width_ui, "write_eye_centre_ns": measured.centre * 1e9,
               "model_write_eye_mv": height * 1e3, "model_write_eye_ui": width,
               "write_height_ratio": height / measured.height_v, "write_width_ratio": width / measured.width_ui,
               "cpu_seconds": finished.children_user + finished.children_system
               - started.children_user - started.children_system}
    print(f"write deck at {blocks['corner']}, {'ideal supplies' if args.ideal_supplies else 'supplies through the package'}, "
          f"bits {''.join(map(str, bits))}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
