#!/usr/bin/env python3
"""Writes the kit cells the benches use, from the kit's schematic netlist, into a build folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench.deck import kit_cell  # noqa: E402

CELLS = ["BUFx2_ASAP7_75t_R"]

if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/kit")
    folder.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        (folder / f"{name}.sp").write_text(kit_cell(name))
