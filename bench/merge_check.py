#!/usr/bin/env python3
"""The lane's write, read and master decks with and without merged copies, side by side at one corner."""

import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import deck, lane  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure import capture  # noqa: E402

DECKS = ("write", "read", "master")


def trained(model_run):
    """Codes and read-gate advance of the bring-up in a model bench's run folder."""
    for line in (Path(model_run) / "train" / "run" / "figures.jsonl").read_text().splitlines():
        record = json.loads(line)
        if record.get("case") == "train_on_blocks":
            if record["error"]:
                raise ValueError(f"bring-up in {model_run} ended in error {record['error']:#04x}")
            codes = lane.Codes(**{name: int(record[name]) for name in ("zq_pu", "zq_pd", "vref", "trim_rise",
                                                                       "trim_fall", "master", "k", "kw")})
            codes.check()
            return codes, float(record["gate_ahead_ps"]) * 1e-12
    raise ValueError(f"no bring-up record in {model_run}")


def run_decks(model_run, folder, bits, corner):
    header, netlist = Path(model_run) / "header.spice", Path(model_run) / "cells.spice"
    plan = lane.Plan(bits, bits // lane.BURST_BITS, deck.corner_vdd(header), deck.corner_param(header, "cscale"))
    codes, gate_ahead = trained(model_run)
    dll_stop = lane.POWER_UP + (lane.DLL_SETTLE_CYCLES + lane.DLL_MEASURED_CYCLES) * lane.CYCLE

    def one(merged, name):
        where = Path(folder) / ("merged" if merged else "plain") / name
        text, stop = {"write": (lambda: lane.write_deck(where, header, netlist, plan, codes), plan.stop),
                      "read": (lambda: lane.read_deck(where, header, netlist, plan, codes, gate_ahead), plan.stop),
                      "master": (lambda: lane.master_deck(where, header, netlist, codes.master, dll_stop), dll_stop)}[name]
        step = lane.FIRST_STEP.get((corner, name), lane.STEP)
        text = text().replace(f"tran {lane.STEP:.3g} {stop:.6g} 0 {lane.STEP:.3g} uic",
                              f"tran {step:.3g} {stop:.6g} 0 {step:.3g} uic")
        spice.run(text, where, name, merge=merged)
        return spice.read_table(where / f"{name}.txt", stop=stop), float((where / f"{name}.cpu").read_text())

    with concurrent.futures.ThreadPoolExecutor(2 * len(DECKS)) as pool:
        futures = {(merged, name): pool.submit(one, merged, name) for merged in (False, True) for name in DECKS}
        return plan, {key: future.result() for key, future in futures.items()}


def figures(plan, tables, folder):
    """The lane's write and read figures, energy and bit decisions of one set of tables.

    The read offsets are taken at the slicers' clock pins (no block-run lag), the same for both sets.
    """
    found = lane.measure_write(tables["write"], plan, folder)
    found |= lane.measure_read(tables["read"], plan, lane.SLICER_INPUT.format(instance="xslicer_rise"), folder,
                               {"strobe_t": 0.0, "strobe_c": 0.0})
    parts, _ = lane.lane_energy(tables["write"], tables["read"], tables["master"], plan)
    found["energy_pj_per_bit"] = sum(parts.values()) / (2 * plan.bits) * 1e12
    write, read = tables["write"], tables["read"]
    written = capture.write_bits(write["time"], write["v(dram_dq)"], write["v(dram_dqs_t)"] - write["v(dram_dqs_c)"],
                                 lane.DRAM_VREF * plan.vdd, lane.stream_start(plan) - lane.CYCLE, plan.bits)
    words = {side: capture.demux_words(read["time"], read["v(read_gate)"], read[f"v({side}_clkdiv)"],
                                       read[f"v({side}_q0)"], read[f"v({side}_q1)"], plan.vdd, lane.WORD_SETTLE)
             for side in ("rise", "fall")}
    return found, (list(written), list(capture.read_bits(words["rise"], words["fall"], plan.bits)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_run", help="run folder of the model bench at the corner (header, cells, bring-up)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", default="build/merge_check")
    parser.add_argument("--bits", type=int, default=128)
    args = parser.parse_args()
    folder = Path(args.folder).resolve() / args.corner

    plan, results = run_decks(args.model_run, folder, args.bits, args.corner)
    found, decisions = {}, {}
    for merged in (False, True):
        tables = {name: results[(merged, name)][0] for name in DECKS}
        found[merged], decisions[merged] = figures(plan, tables, folder / ("merged" if merged else "plain"))
        for name in DECKS:
            found[merged][f"{name}_cpu_seconds"] = results[(merged, name)][1]

    print(f"{'figure':34s} {'copies apart':>14s} {'merged':>14s} {'difference':>12s}")
    for name, apart in found[False].items():
        print(f"{name:34s} {apart:14.6g} {found[True][name]:14.6g} {found[True][name] - apart:12.4g}")
    for way, index in (("write", 0), ("read", 1)):
        same = np.array_equal(decisions[False][index], decisions[True][index])
        print(f"{way}_decisions_identical = {int(same)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
