#!/usr/bin/env python3
"""Pad edges of the write driver into the channel's 40 ohm line, at the ZQ codes of each corner."""

import argparse
import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import ibis_gen  # noqa: E402
from matched_strobe import spice  # noqa: E402

LINE_OHMS = 40
LINE_DELAY = 300e-12
TERMINATION_OHMS = 60
FALL_AT = 3.0e-9
RISE_AT = 4.5e-9
STOP = 5.1e-9
# The reflection from the far end returns 600 ps after an edge, so each edge is read before it.
WINDOW = 500e-12
BUDGET = (25e-12, 40e-12)


class MeasurementError(RuntimeError):
    pass


def deck(corner_header, pull_up, pull_down, table):
    lines = ibis_gen.deck_head("pod_driver pad edges into a 40 ohm line", corner_header)
    lines.append(f".include {ibis_gen.KIT_BUFFER}")
    half = ibis_gen.INPUT_EDGE / 2
    points = [(0, "0"), (ibis_gen.POWER_UP, "{vdd}"), (FALL_AT - half, "{vdd}"), (FALL_AT + half, "0"),
              (RISE_AT - half, "0"), (RISE_AT + half, "{vdd}"), (STOP, "{vdd}")]
    text = " ".join(f"{time:.6g} {level}" for time, level in points)
    lines += [f"Vdata data_source 0 pwl({text})",
              f"Rdata data_source data_level {ibis_gen.SOURCE_OHMS}",
              "Xdata 0 vdd data_level data BUFx2_ASAP7_75t_R"]
    lines += ibis_gen.driver_line("driver", "data", "high", "low", 6, pull_up, pull_down, "pin")
    lines += [f"Tline pin 0 far 0 z0={LINE_OHMS} td={LINE_DELAY:.6g}", f"Rtermination far vddq {TERMINATION_OHMS}"]
    lines += ibis_gen.control(table, ["v(pin)"], STOP, ibis_gen.EDGE_STEP)
    return "\n".join(lines) + "\n"


def edge_20_80(time, volts, start, rising):
    """20-80% time of the one edge in [start, start + WINDOW], taken of its own swing."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise MeasurementError("time and voltage must be equal, non-empty arrays")
    inside = (time >= start) & (time <= start + WINDOW)
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than three points between {start:.4g} and {start + WINDOW:.4g} s")
    time, volts = time[inside], volts[inside]
    first, last = volts[0], volts[-1]
    if (last > first) != rising or abs(last - first) < 1e-3:
        kind = "rise" if rising else "fall"
        raise MeasurementError(f"no {kind} in the window: {first:.4g} V to {last:.4g} V")
    crossings = []
    for fraction in (0.2, 0.8):
        level = first + fraction * (last - first)
        above = volts > level if rising else volts < level
        index = int(np.argmax(above))
        if index == 0:
            raise MeasurementError(f"the edge starts past its {fraction:.0%} level")
        before, after = volts[index - 1], volts[index]
        crossings.append(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))
    return crossings[1] - crossings[0]


def corner_edges(corner_header, folder):
    folder = Path(folder).resolve()
    pull_up_ohms, pull_down_ohms = ibis_gen.zq_codes(corner_header, folder)
    pull_up, pull_down = ibis_gen.nearest_code(pull_up_ohms), ibis_gen.nearest_code(pull_down_ohms)
    spice.run(deck(corner_header, pull_up, pull_down, "edges.txt"), folder, "edges")
    table = spice.read_table(folder / "edges.txt", stop=STOP)
    time, pin = table["time"], table["v(pin)"]
    return {"pull_up_code": pull_up, "pull_down_code": pull_down,
            "rise": edge_20_80(time, pin, RISE_AT - 20e-12, True),
            "fall": edge_20_80(time, pin, FALL_AT - 20e-12, False)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "pad_edges")
    parser.add_argument("--ibis-folder", type=Path, default=ROOT / "build" / "ibis",
                        help="the signoff runs of make ibis, whose corner headers are taken")
    parser.add_argument("--corners", default=",".join(ibis_gen.limits_corners()))
    args = parser.parse_args()

    corners = args.corners.split(",")
    headers = {corner: ibis_gen.signoff_folder(args.ibis_folder, corner) / "header.spice" for corner in corners}
    missing = [str(path) for path in headers.values() if not path.exists()]
    if missing:
        parser.error(f"no corner header at {', '.join(missing)} (run make ibis first)")
    with concurrent.futures.ThreadPoolExecutor(len(corners)) as pool:
        results = list(pool.map(lambda corner: corner_edges(headers[corner], args.folder / corner), corners))

    inside = True
    for corner, result in zip(corners, results):
        print(f"{corner}: codes {result['pull_up_code']}/{result['pull_down_code']}, "
              f"rise {result['rise'] * 1e12:.1f} ps, fall {result['fall'] * 1e12:.1f} ps")
        inside &= all(BUDGET[0] <= result[edge] <= BUDGET[1] for edge in ("rise", "fall"))
    print(f"every edge within {BUDGET[0] * 1e12:g} to {BUDGET[1] * 1e12:g} ps: {'yes' if inside else 'no'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
