#!/usr/bin/env python3
"""Read sampling offset with K held from the training corner and the master relocked at a crossing (model)."""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import crossed, lane  # noqa: E402
from bench.blocks import SLAVE_TOP_CODE  # noqa: E402

UI_PS = lane.UI * 1e12


def read_slave(master, k):
    return lane.Codes(zq_pu=0, zq_pd=0, vref=0, trim_rise=0, trim_fall=0, master=master, k=k, kw=0).read_slave


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a finite number")
    return float(value)


def number(blocks, key):
    if key not in blocks:
        raise KeyError(f"the block figures lack {key!r}")
    return finite(blocks[key], key)


def sampling_offset_ui(blocks, master, k):
    """Effective sampling instant less the centre of the bit it samples, in UI; positive is late.

    This is the sum that the logic bench's plant trains K on. The DQS pad to the slicers' mean
    sampling instant with the read slave at code 0, plus the slave's delay above its code 0 at
    the lane's read slave code, less the two UI that each edge reaches forward and the model's
    eye centre (half a UI and the series switch).
    """
    for name, code in (("master", master), ("K", k)):
        if isinstance(code, bool) or not isinstance(code, int):
            raise TypeError(f"the {name} code {code!r} is not an integer")
    slave = blocks.get("slave_delay_ps")
    if not isinstance(slave, list) or len(slave) != SLAVE_TOP_CODE + 1:
        raise ValueError(f"slave_delay_ps must hold {SLAVE_TOP_CODE + 1} delays")
    slave = [finite(value, f"slave_delay_ps[{code}]") for code, value in enumerate(slave)]
    eye = blocks.get("read_eye")
    if not isinstance(eye, dict):
        raise KeyError("the block figures lack the model's read_eye")

    code = read_slave(master, k)
    # the logic would clamp it, which leaves nothing to train, so it is an error here as in the lane
    if not 0 <= code <= SLAVE_TOP_CODE:
        raise ValueError(f"the read slave code {code} (master {master}, K {k}) is outside 0..{SLAVE_TOP_CODE}")
    delay = number(blocks, "strobe_insertion_ps") + slave[code] - slave[0]
    return (delay - 2 * UI_PS - number(eye, "centre_ps")) / UI_PS


def model_run(folder):
    """Block figures, master code and trained K of one model or lane bench run (its --out folder)."""
    folder = Path(folder)
    found = sorted(folder.glob("spec/*/*/blocks.json"))
    if len(found) != 1:
        raise FileNotFoundError(f"{folder} holds {len(found)} blocks.json files under spec/, one expected")
    blocks = json.loads(found[0].read_text())
    figures = crossed.figures(folder)
    missing = [name for name in ("code_master", "code_k") if name not in figures]
    if missing:
        raise KeyError(f"{folder} printed no {', '.join(missing)} (bring-up failed or the run stopped)")
    return blocks, int(figures["code_master"]), int(figures["code_k"]), found[0].parent.name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("crossings", nargs="+", help="model bench runs at the crossings (signoff sim --out folders)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--trained", help="model or lane bench run at the corner where K was trained")
    source.add_argument("--k", type=int, help="K trained elsewhere")
    args = parser.parse_args()

    k, trained = args.k, None
    if args.trained:
        blocks, master, k, corner = model_run(args.trained)
        trained = sampling_offset_ui(blocks, master, k)
        print(f"trained at {corner}: master {master}, K {k}, read slave {read_slave(master, k)}, "
              f"sampling offset {trained:+.4f} UI (model)")
        print(f"trained_offset_ui = {trained:.6g}")
        print(f"trained_k = {k}")

    for folder in args.crossings:
        blocks, master, own_k, corner = model_run(folder)
        name = Path(folder).resolve().parent.name
        held = sampling_offset_ui(blocks, master, k)
        own = sampling_offset_ui(blocks, master, own_k)
        print(f"{name} ({corner}): master {master}, read slave {read_slave(master, k)} with K {k} held: "
              f"sampling offset {held:+.4f} UI; with its own K {own_k}: {own:+.4f} UI (model)")
        print(f"{name}_offset_ui = {held:.6g}")
        print(f"{name}_own_k_offset_ui = {own:.6g}")
        if trained is not None:
            print(f"{name}_shift_ui = {held - trained:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
