#!/usr/bin/env python3
"""Flow bench: ms_top through the stock ORFS flow on ASAP7, slack at both Liberty corners and route violations."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from matched_strobe import spice  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "asap7/ms_top/base"
CORNERS = ("slow", "fast")
# the flow_derate row's minimum
LEAST_DERATE_PCT = 5.0
DERATE_FLAGS = {"-early", "-late", "-rise", "-fall", "-clock", "-data", "-cell_delay", "-net_delay", "-cell_check"}
# inside the bench's own limit in signoff/slice.toml
FLOW_MINUTES = 105
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def single_match(pattern, text, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"expected one {what} line, found {len(matches)}")
    return matches[0]


def time_unit_ns(text):
    """Nanoseconds in one of the report's time units, from OpenSTA's report_units."""
    scale, unit = single_match(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns|us)\s*$", text, "time unit")
    return float(scale or 1) * TIME_UNITS_NS[unit]


def worst_slack_ns(text, kind):
    """Worst slack of one kind (max for setup, min for hold) in ns."""
    value = single_match(rf"^worst slack {kind} (\S+)\s*$", text, f"worst slack {kind}")
    if not re.fullmatch(NUMBER, value):
        raise ReportError(f"worst slack {kind} is {value!r}, not a number")
    return float(value) * time_unit_ns(text)


def derate_pct(text):
    """The smaller of the late and early derates, in percent, from one path timed with and without it."""
    lines = re.findall(rf"^derate (late|early) arrival ({NUMBER}) plain ({NUMBER}) from \S+ to \S+\s*$", text,
                       re.MULTILINE)
    found = {kind: (float(derated), float(plain)) for kind, derated, plain in lines}
    if sorted(found) != ["early", "late"] or len(lines) != 2:
        raise ReportError(f"expected one late and one early derate line, found {[kind for kind, _, _ in lines]}")
    for kind, (derated, plain) in found.items():
        if plain <= 0:
            raise ReportError(f"{kind} derate path has a plain arrival of {plain}")
    late = (found["late"][0] / found["late"][1] - 1) * 100
    early = (1 - found["early"][0] / found["early"][1]) * 100
    return min(late, early)


def derates_in_force(text):
    """The smallest early and late delay derates in percent, from the constraints as OpenSTA's write_sdc gives them back.

    A factor that write_sdc leaves out is 1.0, because it never writes a factor of 1. A line without a delay
    kind derates cell and net delays alike, and cell check derates do not count.
    """
    if not re.search(r"^# Created by write_sdc\s*$", text, re.MULTILINE) or \
            not re.search(r"^current_design \S+\s*$", text, re.MULTILINE):
        raise ReportError("the derate reading is not a write_sdc file")
    factors = {(kind, path, edge, when): 1.0 for kind in ("cell_delay", "net_delay") for path in ("clock", "data")
               for edge in ("rise", "fall") for when in ("early", "late")}
    on_objects = []
    for line in re.findall(r"^set_timing_derate\b(.*(?:\\\n.*)*)$", text, re.MULTILINE):
        words = line.replace("\\\n", " ").split()
        flags = []
        while words and words[0].startswith("-") and not re.fullmatch(NUMBER, words[0]):
            if words[0] not in DERATE_FLAGS:
                raise ReportError(f"set_timing_derate has an unknown option {words[0]}")
            flags.append(words.pop(0)[1:])
        if not words or not re.fullmatch(NUMBER, words[0]):
            raise ReportError(f"set_timing_derate{line} has no factor")
        factor = float(words.pop(0))
        when = [flag for flag in flags if flag in ("early", "late")]
        if len(when) != 1:
            raise ReportError(f"set_timing_derate{line} needs exactly one of -early and -late")
        kinds = [flag for flag in flags if flag.endswith(("_delay", "_check"))] or ["cell_delay", "net_delay"]
        kinds = [kind for kind in kinds if kind != "cell_check"]
        paths = [flag for flag in flags if flag in ("clock", "data")] or ["clock", "data"]
        edges = [flag for flag in flags if flag in ("rise", "fall")] or ["rise", "fall"]
        if words and kinds:
            on_objects.append((when[0], factor))
            continue
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[kind, path, edge, when[0]] = factor
    pairs = [(when, factor) for (_, _, _, when), factor in factors.items()] + on_objects
    # write_sdc prints four decimals, so rounding keeps 0.95 and 1.05 at exactly 5%
    return {"early": round(min((1 - factor) * 100 for when, factor in pairs if when == "early"), 6),
            "late": round(min((factor - 1) * 100 for when, factor in pairs if when == "late"), 6)}


def derate_shortfall(derates):
    """Why the flow must stop before the floorplan, or None when both derates reach the specification."""
    short = [f"the {when} derate is {derates[when]:.2f}%" for when in ("late", "early")
             if derates[when] < LEAST_DERATE_PCT]
    if not short:
        return None
    return f"{' and '.join(short)} after synthesis, under {LEAST_DERATE_PCT:g}%"


def corner_figures(text, corner):
    named = single_match(r"^corner (\S+)\s*$", text, "corner")
    if named != corner:
        raise ReportError(f"the {corner} report is of corner {named}")
    return {f"setup_slack_{corner}_ns": worst_slack_ns(text, "max"),
            f"hold_slack_{corner}_ns": worst_slack_ns(text, "min"),
            "derate_pct": derate_pct(text)}


def drc_violations(text):
    """Violations listed in the detailed router's DRC report; an empty report is a clean route."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def logged_violations(text):
    """The count the detailed router logged after its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    return int(counts[-1])


def route_violations(drc_text, log_text):
    return max(drc_violations(drc_text), logged_violations(log_text))


def read_figures(work):
    """Every figure of the bench from a finished flow in work."""
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    figures, derates = {}, []
    for corner in CORNERS:
        found = corner_figures(read_report(reports / f"timing_{corner}.rpt"), corner)
        derates.append(found.pop("derate_pct"))
        figures.update(found)
    figures["derate_pct"] = min(derates)
    drc = reports / "5_route_drc.rpt"
    if not drc.is_file():
        raise ReportError(f"{drc} is missing")
    figures["route_violations"] = route_violations(drc.read_text(errors="replace"),
                                                   read_report(logs / "5_2_route.log"))
    return figures


def check_tools():
    for tool in ["make", "yosys", "openroad"]:
        if shutil.which(tool) is None:
            raise ReportError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError(f"FLOW_HOME ({flow_home}) holds no ORFS flow")


def stop_session(process):
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass


def run_flow(work, threads, step="all", minutes=None):
    """Run one step of flow/run.sh (synth, layout or all) in work and return the CPU seconds it took."""
    minutes = FLOW_MINUTES if minutes is None else minutes
    work.mkdir(parents=True, exist_ok=True)
    log_path = work / f"flow_{step}.log"
    with open(log_path, "w") as log:
        # The flow runs in a session of its own so that a time-out stops make and OpenROAD too.
        process = subprocess.Popen([str(SCRIPT), str(work), step], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   env={**os.environ, "FLOW_THREADS": str(threads)}, start_new_session=True)
        code, cpu = spice.wait_with_cpu(process, minutes * 60, stop=lambda: stop_session(process))
    if code is None:
        raise ReportError(f"the flow ran past {minutes} minutes ({cpu:.1f} CPU-s)")
    if code != 0:
        raise ReportError(f"the flow exited with {code} ({cpu:.1f} CPU-s), see {log_path}")
    return cpu


def read_derates(work):
    return derates_in_force(read_report(Path(work) / "reports" / DESIGN / "derate_synth.sdc"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=None,
                        help="flow's work folder (default $SIGNOFF_DIR/orfs, else build/flow/run)")
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args()
    if args.folder:
        work = args.folder.resolve()
    elif "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow" / "run"

    started = time.time()
    cpu = None
    if not args.reports_only:
        check_tools()
        cpu = run_flow(work, args.threads, "synth")
    derates = read_derates(work)
    print(f"derate_pct = {min(derates.values()):.2f}", flush=True)

    # A derate under the specification stops the flow with its figure printed and exit code 0, because
    # the sign-off judges no figure of a bench that exits non-zero and the swapped-derate fault must
    # fail flow_derate on this one. The rows of the later steps get no figure and fail.
    if shortfall := derate_shortfall(derates):
        print(f"run_seconds = {time.time() - started:.0f}")
        if cpu is not None:
            print(f"cpu_seconds = {cpu:.0f}")
        print(f"flow bench stopped before the floorplan: {shortfall}", flush=True)
        return 0
    if not args.reports_only:
        cpu += run_flow(work, args.threads, "layout", FLOW_MINUTES - (time.time() - started) / 60)
    figures = read_figures(work)

    print(f"run_seconds = {time.time() - started:.0f}")
    if cpu is not None:
        print(f"cpu_seconds = {cpu:.0f}")
    for name in ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"]:
        print(f"{name} = {figures[name]:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ReportError as exc:
        print(f"flow bench error: {exc}", file=sys.stderr)
        sys.exit(2)
