"""Writes tests/cases/blocks_{tt,ss,ff}.json for the logic bench from block runs on transistors.

Each file is a corner's blocks.json from bench/blocks.py with the model's read eye added, as
the lane's training step builds it: python3 tb/make_cases.py RUN_FOLDER_TT RUN_FOLDER_SS RUN_FOLDER_FF
A run with doubled wire loads is written alone, as blocks_CORNER_wire2.json:
python3 tb/make_cases.py --wire2 RUN_FOLDER
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matched_strobe.model as model  # noqa: E402
from bench.blocks import fine_step  # noqa: E402


def case(blocks_file, wire2=False):
    blocks = json.loads(Path(blocks_file).read_text())
    blocks.setdefault("fine_step_ps", fine_step(blocks["line_delay_ps"]))
    blocks["read_eye"] = model.plant_eye(blocks)
    loads = " with every wire load doubled (wire = 2)" if wire2 else ""
    blocks["source"] = (f"{blocks['source']}{loads}, read eye from the model; written by tb/make_cases.py as a "
                        f"logic bench case")
    return blocks


if __name__ == "__main__":
    wire2 = sys.argv[1:2] == ["--wire2"]
    folders = sys.argv[2:] if wire2 else sys.argv[1:]
    if len(folders) != (1 if wire2 else 3):
        sys.exit(__doc__)
    for folder in folders:
        blocks = case(Path(folder) / "blocks.json", wire2)
        name = f"blocks_{blocks['corner']}_wire2.json" if wire2 else f"blocks_{blocks['corner']}.json"
        path = ROOT / "tests" / "cases" / name
        path.write_text(json.dumps(blocks, indent=1) + "\n")
        print(path)
