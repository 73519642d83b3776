"""A bench run opens its own run folder, its inputs, the sources, the kit and the set-up, and nothing else."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OPENED = re.compile(r'^\d+\s+open(?:at2?)?\((?:AT_FDCWD(?:<[^>]*>)?|\d+<[^>]*>), "([^"]*)".*\) = (\d+)<([^>]*)>')


def opened_paths(trace):
    """Paths of the files that the traced processes opened, from strace -f -y output."""
    paths = []
    for line in trace.read_text(errors="replace").splitlines():
        found = OPENED.match(line)
        # an unnamed temporary file holds nothing another process wrote
        if found and "O_TMPFILE" not in line:
            paths.append(Path(found[3]))
    return paths


def outside(paths, run, inputs):
    """Opened paths that are no run output, input, source, kit, set-up or system file."""
    build = ROOT / "build"
    setup = [build / "venv", build / "kit"]
    system = [Path(prefix) for prefix in {sys.prefix, sys.base_prefix, "/usr", "/lib", "/lib64", "/etc", "/proc",
                                          "/sys", "/dev"}]
    found = []
    for path in paths:
        if any(path.is_relative_to(folder) for folder in [run, inputs, PDK_ROOT] + setup + system):
            continue
        if path.is_relative_to(ROOT) and not path.is_relative_to(build):
            continue
        found.append(path)
    return found


def test_outside_finds_another_runs_result(tmp_path):
    run, inputs = tmp_path / "run", tmp_path / "inputs"
    other = [ROOT / "build" / "block_decks" / "key" / "read.txt", tmp_path / "other_run" / "read.txt"]
    mine = [run / "deck.sp", inputs / "header.spice", ROOT / "spice" / "slicer.sp", ROOT / "build" / "kit" / "x.sp",
            PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_TT.pm"]
    assert outside(mine + other, run, inputs) == other


def test_opened_paths_reads_strace_lines(tmp_path):
    trace = tmp_path / "trace"
    trace.write_text('101 openat(AT_FDCWD</work/run>, "deck.sp", O_RDONLY) = 3</work/run/deck.sp>\n'
                     '101 openat(AT_FDCWD, "missing.sp", O_RDONLY) = -1 ENOENT (No such file or directory)\n'
                     '102 openat(5</work/run>, "read.txt", O_WRONLY|O_CREAT, 0666) = 4</work/run/read.txt>\n'
                     '103 openat(AT_FDCWD</work>, "/tmp", O_RDWR|O_EXCL|O_TMPFILE, 0600) = 5</tmp/#1234>\n')
    assert opened_paths(trace) == [Path("/work/run/deck.sp"), Path("/work/run/read.txt")]


def test_a_bench_run_opens_nothing_outside_its_run_folder(tmp_path):
    """The segment bench, the shortest that runs a deck through the project's runner, under strace."""
    strace = shutil.which("strace")
    assert strace, "strace is needed to trace the bench run"
    inputs, run = tmp_path / "inputs", tmp_path / "run"
    inputs.mkdir()
    header = inputs / "header.spice"
    header.write_text(f"* tt\n.include {PDK_ROOT}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param rscale=1.0\n.param cscale=1.0\n")
    netlist = inputs / "cells.spice"
    netlist.write_text((ROOT / "spice" / "pod_segment.sp").read_text())
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"HOME": str(tmp_path / "home"), "MPLCONFIGDIR": str(tmp_path / "home"), "TMPDIR": str(run)}
    run.mkdir()
    trace = tmp_path / "trace"
    result = subprocess.run([strace, "-f", "-y", "-qq", "-e", "trace=open,openat,openat2", "-o", str(trace),
                             sys.executable, str(ROOT / "bench" / "segment_sweep.py"), str(header), "--netlist",
                             str(netlist), "--folder", str(run)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stderr[-2000:]
    assert "worst_step_pct" in result.stdout

    paths = opened_paths(trace)
    # the trace saw the deck, its table and the kit's models
    assert run / "segment_sweep.sp" in paths and run / "segment_sweep.txt" in paths
    assert any(path.is_relative_to(PDK_ROOT) for path in paths)
    assert outside(paths, run, inputs) == []
