"""Run ngspice decks in their own folders and read back what they wrote."""

import contextlib
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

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


# shared deck results

INCLUDE = re.compile(r"(?im)^([ \t]*\.(?:include|inc|lib)[ \t]+)(\"[^\"]*\"|'[^']*'|\S+)")
_shared = None


@contextlib.contextmanager
def shared_results(folder):
    """Keep every deck run inside the block in folder, and reuse a deck's results found there.

    Two benches that run the same deck at the same corner (the model and lane benches' block
    runs) then simulate it once between them: the second waits on the deck's lock and copies the
    first's outputs. A deck is known by deck_key(), so a changed cell that the deck uses, corner or
    option makes a new deck.
    """
    global _shared
    previous, _shared = _shared, Path(folder)
    try:
        yield
    finally:
        _shared = previous


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # comments and blank lines simulate nothing (a netlist's first line names its bench)
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def _gather(text, base, seen, other, subckts):
    """Split a deck and everything it includes into subcircuit bodies and all other lines."""
    name, body = None, None
    for line in _logical_lines(text):
        lowered = line.lower()
        match = INCLUDE.match(line)
        if match:
            path = match[2].strip("\"'")
            target = Path(path) if Path(path).is_absolute() else Path(base) / path
            if not target.is_file():
                raise FileNotFoundError(f"{target} is included but missing")
            target = target.resolve()
            if target not in seen:
                seen.add(target)
                if lowered.startswith(".lib"):
                    # a library section: the whole file counts
                    other.append(target.read_text(errors="replace"))
                else:
                    _gather(target.read_text(errors="replace"), target.parent, seen, other, subckts)
            continue
        if body is not None:
            body.append(line)
            if lowered.startswith(".ends"):
                subckts.setdefault(name, []).extend(body)
                name, body = None, None
            continue
        if lowered.startswith(".subckt") and len(line.split()) > 1:
            name, body = lowered.split()[1], [line]
            continue
        other.append(line)
    if body is not None:
        subckts.setdefault(name, []).extend(body)


def _instanced(lines):
    for line in lines:
        if line[:1] in "xX":
            tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
            if len(tokens) > 1:
                yield tokens[-1].lower()


def deck_key(deck, folder):
    """SHA-256 of what a deck simulates: its own lines and those of every file it includes, the
    subcircuits that it instantiates at any depth (others do not count, so a deck keeps its key
    when an unused cell of the same netlist changes), the start-up file and the ngspice binary.
    Include paths do not count, only what they hold."""
    other, subckts = [], {}
    _gather(deck, folder, set(), other, subckts)
    reached, pending = set(), list(_instanced(other))
    while pending:
        name = pending.pop()
        if name not in reached:
            reached.add(name)
            pending.extend(_instanced(subckts.get(name, [])))
    digest = hashlib.sha256()
    digest.update("\n".join(other).encode())
    for name in sorted(reached):
        digest.update(f"\n.subckt {name}\n".encode())
        digest.update("\n".join(subckts.get(name, ["undefined"])).encode())
    startup = Path(os.environ.get("SPICE_USERINIT_DIR", str(folder))) / ".spiceinit"
    if "SPICE_USERINIT_DIR" in os.environ and startup.is_file():
        # sourcepath names the project's copy, and every include is already resolved above
        lines = [line for line in startup.read_text(errors="replace").splitlines() if "sourcepath" not in line]
        digest.update("\n".join(lines).encode())
    else:
        digest.update(f"osdi {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'asap7/models/osdi/bsimcmg.osdi'}".encode())
    binary = shutil.which("ngspice")
    if binary:
        stat = Path(binary).stat()
        digest.update(f"{binary} {stat.st_size} {stat.st_mtime_ns}".encode())
    return digest.hexdigest()


def _outputs(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in Path(folder).iterdir() if path.is_file()}


def _run_shared(deck, folder, name, timeout_s):
    try:
        key = deck_key(deck, folder)
    except (OSError, UnicodeError):
        # an include ngspice will report itself
        return _run(deck, folder, name, timeout_s)
    _shared.mkdir(parents=True, exist_ok=True)
    entry = _shared / key
    with open(_shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / ".complete").is_file():
            for path in entry.iterdir():
                if path.name != ".complete":
                    shutil.copyfile(path, folder / path.name)
            (folder / f"{name}.cpu").write_text("0.000\n")
            (folder / f"{name}.reused").write_text(f"{entry}\n")
            return (folder / f"{name}.log").read_text(errors="replace")
        before = _outputs(folder)
        text = _run(deck, folder, name, timeout_s)
        partial = _shared / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for file, stamp in _outputs(folder).items():
            if before.get(file) != stamp and not file.startswith(".spiceinit") and file not in (f"{name}.sp", f"{name}.cpu"):
                shutil.copyfile(folder / file, partial / file)
        (partial / ".complete").write_text("")
        partial.rename(entry)
        return text


def run(deck, folder, name, timeout_s=None):
    """Run one deck in batch mode and return its log. Raises on any ngspice error.

    Inside shared_results(), a deck already run there is not run again: its outputs are copied
    into folder, and NAME.cpu reads 0 with a NAME.reused file beside it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    if _shared is not None:
        return _run_shared(path.read_text(), folder, name, timeout_s)
    return _run(path.read_text(), folder, name, timeout_s)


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
