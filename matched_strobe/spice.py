"""Run ngspice decks in their own folders and read back what they wrote."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

from matched_strobe import netlist

FATAL = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
    r"is not a valid .* line|no simulations run",
    re.I | re.M,
)


class SimulationError(RuntimeError):
    pass


def spice_environment(folder):
    """ngspice needs the BSIM-CMG OSDI model. Under signoff its start-up file is already named."""
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
        # Written aside and renamed, because a run starting beside this one in the same folder
        # must never read a half-written file and lose the models.
        partial = Path(folder) / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {kit}\n")
        partial.replace(Path(folder) / ".spiceinit")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def wait_with_cpu(process, timeout_s=None, stop=None):
    """Wait for a child and return (exit code, its user and system CPU seconds).

    os.wait4 reaps this one child with its own resource use, so threads that run decks side by
    side each get their own figure; it includes every descendant the child reaped. Past timeout_s
    the child is killed (or stop() is called) and the code is None.
    """
    killed = threading.Event()

    def kill():
        killed.set()
        (stop or process.kill)()

    timer = None
    if timeout_s is not None:
        timer = threading.Timer(timeout_s, kill)
        timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        if timer is not None:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return (None if killed.is_set() else process.returncode), usage.ru_utime + usage.ru_stime


def cpu_seconds(folder):
    """Sum of the NAME.cpu files that run() left under folder, and how many there are."""
    files = sorted(Path(folder).rglob("*.cpu"))
    return sum(float(path.read_text()) for path in files), len(files)


def run(deck, folder, name, timeout_s=None, merge=True):
    """Run one deck in batch mode and return its log. Raises on any ngspice error.

    The deck is written as NAME.sp with its instances flattened and exact parallel copies merged
    (matched_strobe.netlist); NAME.devices gives its elements in the design and as simulated.
    merge=False runs the deck as written, for side-by-side checks of the merge.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = deck if deck.endswith("\n") else deck + "\n"
    try:
        merged = netlist.merge(deck, folder, copies=merge)
    except (netlist.NetlistError, OSError) as error:
        raise SimulationError(f"{folder / name}.sp: {error}") from error
    (folder / f"{name}.sp").write_text(merged.text)
    (folder / f"{name}.devices").write_text(
        f"elements {merged.devices}\nelements_simulated {merged.simulated}\n"
        f"transistors {merged.transistors}\ntransistors_simulated {merged.transistors_simulated}\n")
    return _run(merged.text, folder, name, timeout_s)


def devices(folder):
    """{count name: total} over the NAME.devices files that run() left under folder."""
    totals = {}
    for path in sorted(Path(folder).rglob("*.devices")):
        for line in path.read_text().splitlines():
            key, value = line.split()
            totals[key] = totals.get(key, 0) + int(value)
    return totals


def _run(deck, folder, name, timeout_s):
    path = folder / f"{name}.sp"
    log, progress = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(progress, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                   env=spice_environment(folder))
        returncode, cpu = wait_with_cpu(process, timeout_s)
    # user and system seconds of this ngspice process, for the benches' cost tables
    (folder / f"{name}.cpu").write_text(f"{cpu:.3f}\n")
    if returncode is None:
        raise SimulationError(f"{path}: no result within {timeout_s} s")
    text = log.read_text(errors="replace")
    # ngspice's progress lines and most of its complaints go to stderr
    complaints = progress.read_text(errors="replace").replace("\r", "\n")
    bad = [line.strip() for line in (text + "\n" + complaints).splitlines() if FATAL.search(line)]
    if bad or returncode != 0:
        reason = bad[0] if bad else f"exit code {returncode}"
        raise SimulationError(f"{path}: {reason}")
    return text


def read_table(path, stop=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    With stop given, the file must reach that time, because an aborted transient can still exit 0.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no such output")
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"{path}: empty output")
        if len(set(names)) != len(names):
            raise SimulationError(f"{path}: repeated column names (a complex vector?)")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape} does not fit {len(names)} named columns")
    # Breakpoints closer than the printed digits repeat a time; the later sample is kept.
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    table = {name.lower(): data[:, column] for column, name in enumerate(names)}
    if stop is not None:
        end = data[-1, 0]
        # decks print their stop to six figures, which may round it down by 5e-6 of itself
        if end < stop * (1 - 1e-5):
            raise SimulationError(f"{path}: the analysis ended at {end:.4g} s, before {stop:.4g} s")
    return table


def measures(text):
    """{name: value} of the 'name = number' lines that .meas and print leave in a log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b", text):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            pass
    return found
