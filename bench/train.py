#!/usr/bin/env python3
"""Codes for the lane from one bring-up of ms_top on one corner's block parameters."""

import argparse
import json
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from bench import logic  # noqa: E402
from plant import check_blocks  # noqa: E402

CASE = "train_on_blocks"
CODES = ["zq_pu", "zq_pd", "vref", "trim_rise", "trim_fall", "master", "k", "kw", "gate", "read_slave",
         "write_slave", "read_clamped", "write_clamped", "probe_errors", "gate_ahead_ps"]


class TrainingError(RuntimeError):
    """Training ended in an error code; `result` holds what it returned."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


def load_blocks(path):
    path = Path(path)
    try:
        blocks = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise ValueError(f"{path} is not JSON: {exc}") from exc
    return check_blocks(blocks)


def run_worker(folder):
    """Build and one Icarus run of the training case, in its own process."""
    logic.build(folder)
    logic.run_worker(folder / "run", [CASE], {"TRAIN_BLOCKS": str(folder / "blocks.json")})


def simulate(folder):
    """Runs the worker and returns its figures, with the wall and CPU seconds of the run."""
    # We keep pytest's marker out of the worker's environment, because cocotb's runner names and
    # checks its results differently when it sees it.
    environment = {key: value for key, value in os.environ.items() if key != "PYTEST_CURRENT_TEST"}
    command = [sys.executable, str(Path(__file__).resolve()), "--worker", str(folder)]
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "worker.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
        # Bring-up is bounded in simulated time, so there is no wall-clock limit here.
        code = process.wait()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code != 0:
        raise logic.BenchError(f"the training worker exited with {code}, see {folder / 'worker.log'}")

    run = folder / "run"
    if not logic.parse_results(run / "results.xml", [CASE])[CASE]:
        raise logic.BenchError(f"the training case failed, see {run / 'sim.log'}")
    figures = logic.parse_figures(run / "figures.jsonl").get(CASE)
    if figures is None:
        raise logic.BenchError(f"the training case recorded no figures in {run / 'figures.jsonl'}")
    figures["wall_seconds"] = round(time.time() - started, 1)
    figures["cpu_seconds"] = round(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime, 1)
    return figures


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def collect(figures, corner):
    """The returned figures, with one trim when both slicers took the same code."""
    for key in ["error", "train_us"]:
        if not number(figures.get(key)):
            raise logic.BenchError(f"the training case recorded no {key}")
    result = {"corner": corner, "error": figures["error"], "train_us": figures["train_us"]}

    if figures["error"] == 0:
        missing = [key for key in CODES if not number(figures.get(key))]
        if missing:
            raise logic.BenchError(f"the training case recorded no {', '.join(missing)}")
        for key in CODES:
            if key == "trim_fall" and figures["trim_fall"] == figures["trim_rise"]:
                continue
            name = "trim" if key == "trim_rise" and figures["trim_fall"] == figures["trim_rise"] else key
            result[name] = figures[key]

    result["wall_seconds"] = figures["wall_seconds"]
    result["cpu_seconds"] = figures["cpu_seconds"]
    return result


def train(blocks, folder, allow_error=False):
    """Trained codes on one corner's block parameters; raises TrainingError on an error code
    unless allow_error is set, and BenchError when the run itself fails."""
    check_blocks(blocks)
    logic.check_tools()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / "run", ignore_errors=True)
    (folder / "blocks.json").write_text(json.dumps(blocks) + "\n")

    result = collect(simulate(folder), blocks["corner"])
    if result["error"] and not allow_error:
        raise TrainingError(f"training at {blocks['corner']} ended in error {result['error']:#04x} after "
                            f"{result['train_us']} us, so its codes must not be used", result)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", type=Path, nargs="?", help="block parameters of one corner (JSON)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "train", help="run folder")
    parser.add_argument("--worker", type=Path, help=argparse.SUPPRESS)
    args = parser.parse_args()

    if args.worker:
        run_worker(args.worker)
        return 0
    if args.blocks is None:
        parser.error("a block-parameter file is needed")

    result = train(load_blocks(args.blocks), args.folder, allow_error=True)
    for name, value in result.items():
        print(f"{name} = {value}")
    if result["error"]:
        print(f"training ended in error {result['error']:#04x}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.BenchError, OSError, ValueError, TypeError) as exc:
        print(f"training bench error: {exc}", file=sys.stderr)
        sys.exit(2)
