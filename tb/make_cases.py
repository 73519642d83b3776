"""Writes tests/cases/blocks_{tt,ss,ff}.json for the logic bench from block runs on transistors.

Each file is a corner's blocks.json from bench/blocks.py with the model's read eye added, as
the lane's training step builds it: python3 tb/make_cases.py RUN_FOLDER_TT RUN_FOLDER_SS RUN_FOLDER_FF
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matched_strobe.model as model  # noqa: E402
from bench.blocks import fine_step  # noqa: E402


def case(blocks_file):
    blocks = json.loads(Path(blocks_file).read_text())
    blocks.setdefault("fine_step_ps", fine_step(blocks["line_delay_ps"]))
    blocks["read_eye"] = model.plant_eye(blocks)
    blocks["source"] = (f"{blocks['source']}, read eye from the model; written by tb/make_cases.py as a "
                        f"logic bench case")
    return blocks


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    for folder in sys.argv[1:]:
        blocks = case(Path(folder) / "blocks.json")
        path = ROOT / "tests" / "cases" / f"blocks_{blocks['corner']}.json"
        path.write_text(json.dumps(blocks, indent=1) + "\n")
        print(path)
