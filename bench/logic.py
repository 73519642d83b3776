#!/usr/bin/env python3
"""Logic bench: ms_top in Icarus through cocotb, closing its loops around the plant."""

import argparse
import ast
import json
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
TEST_MODULE = "test_ms_top"
TOPLEVEL = "ms_top"
# at most two Icarus runs side by side
WORKERS = 2
# cases that take many bring-ups go first, each in its own worker's share
HEAVY = {"flight_sweep": 8, "noisy_detector": 3}
# cases that take their block parameters from a file, run one at a time by bench/train.py
STANDALONE = {"train_on_blocks"}


class BenchError(RuntimeError):
    pass


def case_names(path=TB / f"{TEST_MODULE}.py"):
    """Names of the cocotb tests in the module, in file order."""
    tree = ast.parse(Path(path).read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test" and node.name not in STANDALONE:
                    names.append(node.name)
    if not names:
        raise BenchError(f"no cocotb test found in {path}")
    return names


def split(names, workers=WORKERS):
    """Deals the cases out by weight so the workers finish together."""
    shares = [[] for _ in range(workers)]
    loads = [0] * workers
    for name in sorted(names, key=lambda n: -HEAVY.get(n, 1)):
        index = loads.index(min(loads))
        shares[index].append(name)
        loads[index] += HEAVY.get(name, 1)
    return [share for share in shares if share]


def parse_results(path, expected):
    """Pass or fail for every expected case from a cocotb results file; anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the simulation did not finish")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as exc:
        raise BenchError(f"{path} cannot be read: {exc}") from exc
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path} has a test case with no name")
        if name in outcome:
            raise BenchError(f"{path} lists {name} twice")
        bad = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        outcome[name] = not bad
    missing = [name for name in expected if name not in outcome]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    unknown = [name for name in outcome if name not in expected]
    if unknown:
        raise BenchError(f"unexpected cases in {path}: {', '.join(unknown)}")
    return outcome


def parse_figures(path):
    """Figures the cases recorded, one JSON object a line, keyed by case.

    Cases record as they go, so a worker whose cases all stopped early can leave no file.
    """
    path = Path(path)
    if not path.is_file():
        return {}
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            entry = json.loads(line)
        except json.JSONDecodeError as exc:
            raise BenchError(f"{path} line {number} is not JSON: {exc}") from exc
        if not isinstance(entry, dict) or not isinstance(entry.get("case"), str):
            raise BenchError(f"{path} line {number} names no case")
        figures[entry.pop("case")] = entry
    return figures


def reset_unknown_outputs(figures):
    entry = figures.get("reset_unknown")
    if entry is None or not isinstance(entry.get("reset_x_outputs"), int):
        raise BenchError("the reset case recorded no count of unknown outputs")
    return entry["reset_x_outputs"]


def check_tools():
    for tool in ["iverilog", "vvp"]:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed for {sys.executable}: {exc}") from exc


def build(folder):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel=TOPLEVEL, build_dir=folder / "sim",
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")


def run_worker(folder, names, environment=None):
    """One Icarus run of some cases; writes results.xml and figures.jsonl in its folder."""
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(TB))
    folder.mkdir(parents=True, exist_ok=True)
    figures = folder / "figures.jsonl"
    figures.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, hdl_toplevel_lang="verilog",
                build_dir=folder.parent / "sim", test_dir=folder, results_xml="results.xml",
                test_filter=r"(^|\.)(" + "|".join(names) + ")$",
                extra_env={"LOGIC_RESULTS": str(figures), **(environment or {})},
                timescale=("1ps", "1ps"), seed=1, log_file=folder / "sim.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None, help="run folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--worker", nargs="+", metavar="CASE", help=argparse.SUPPRESS)
    args = parser.parse_args()
    folder = (args.folder or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))).resolve()

    if args.worker:
        run_worker(folder, args.worker)
        return 0

    check_tools()
    folder.mkdir(parents=True, exist_ok=True)
    names = case_names()
    started = time.time()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    build(folder)

    shares = split(names)
    processes = []
    for index, share in enumerate(shares):
        worker = folder / f"worker{index}"
        shutil.rmtree(worker, ignore_errors=True)
        command = [sys.executable, str(Path(__file__).resolve()), "--folder", str(worker), "--worker", *share]
        log = open(folder / f"worker{index}.log", "w")
        processes.append((subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log, worker, share))

    outcome, figures = {}, {}
    for process, log, worker, share in processes:
        # Every case is bounded in simulated time, so the workers get no wall-clock limit of
        # their own: on a loaded machine one would stop a healthy run.
        try:
            code = process.wait()
        finally:
            log.close()
        if code != 0:
            raise BenchError(f"{worker.name} exited with {code}, see {folder / (worker.name + '.log')}")
        outcome.update(parse_results(worker / "results.xml", share))
        figures.update(parse_figures(worker / "figures.jsonl"))

    failed = [name for name in names if not outcome[name]]
    for name in failed:
        print(f"failed case: {name}")
    for name, entry in figures.items():
        if "train_us" in entry:
            print(f"train_us_{name.removeprefix('bring_up_')} = {entry['train_us']}")
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run_seconds = {time.time() - started:.1f}")
    print(f"cpu_seconds = {finished.ru_utime + finished.ru_stime - usage.ru_utime - usage.ru_stime:.1f}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(outcome)}")
    print(f"reset_x_outputs = {reset_unknown_outputs(figures)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as exc:
        print(f"logic bench error: {exc}", file=sys.stderr)
        sys.exit(2)
