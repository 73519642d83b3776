"""Benches once at each crossing of the specification's ranges, or with doubled wire loads, and a table
of what they printed."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# name, process corner, settings in place of the corner's own
CROSSINGS = [
    ("ss_cold_high", "ss", ["temp=0", "vdd=0.735"]),
    ("ff_hot_low", "ff", ["temp=105", "vdd=0.665"]),
    ("tt_hot_low", "tt", ["temp=105", "vdd=0.665"]),
    ("tt_cold_high", "tt", ["temp=0", "vdd=0.735"]),
    ("ff_slow_passives", "ff", ["rscale=1.15", "cscale=1.15"]),
    ("ss_fast_passives", "ss", ["rscale=0.85", "cscale=0.85"]),
]
# every wire capacitor doubled, the layout's stand-in
WIRE2 = [("tt_wire2", "tt", ["wire=2"]), ("ss_wire2", "ss", ["wire=2"])]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def run(crossing, bench, folder):
    name, corner, settings = crossing
    out = folder / name / bench
    command = ["signoff", "sim", "signoff/slice.toml", bench, "--corner", corner, "--out", str(out)]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.{bench}.log").write_text(done.stdout + done.stderr)
    return figures(out)


def figures(out):
    """Every `name = value` line of the bench's command logs under `out`; none found is an empty dict."""
    found = {}
    for log in sorted(out.glob("spec/*/*/command.log")):
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match[1]] = match[2]
    return found


def table(results, crossings, benches, names):
    lines = ["| crossing | " + " | ".join(benches) + " |", "|---" * (len(benches) + 1) + "|"]
    for crossing in crossings:
        cells = []
        for bench in benches:
            found = results[(crossing[0], bench)]
            shown = [f"{name} {found[name]}" for name in names.get(bench, []) if name in found]
            cells.append(", ".join(shown) if shown else "no figures (see its log)")
        lines.append(f"| {crossing[0]} ({crossing[1]}, {' '.join(crossing[2])}) | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def pick(crossings, names):
    """The crossings named, in the list's order; every one of them if none is named."""
    known = [crossing[0] for crossing in crossings]
    unknown = sorted(set(names) - set(known))
    if unknown:
        raise SystemExit(f"unknown crossing {', '.join(unknown)} (known: {', '.join(known)})")
    return [crossing for crossing in crossings if not names or crossing[0] in names]


SHOWN = {"model": ["train_us", "training_error", "code_master", "code_k", "code_zq_pu", "code_zq_pd", "code_vref",
                   "margin_ui"],
         "zq": ["pu_ohm", "pd_ohm", "odt_ohm", "zq_failed_seeds"],
         "slicer": ["residual_mv", "receiver_idle_low_fails"],
         "dll": ["fine_step_ps", "range_ps"],
         "standby": ["exit_error_ps"],
         "lane": ["bit_errors", "write_eye_mv", "write_eye_ui", "read_eye_mv", "read_eye_ui", "sampling_offset_ui",
                  "write_dqs_offset_ui", "energy_pj_per_bit", "code_read_slave", "code_write_slave"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=["model", "zq", "slicer", "dll", "standby"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossed"))
    parser.add_argument("--parallel", type=int, default=2, help="bench runs at once")
    parser.add_argument("--wire2", action="store_true", help="tt and ss with doubled wire loads in place of the crossings")
    parser.add_argument("--only", action="append", default=[], metavar="NAME", help="this crossing alone (repeatable)")
    args = parser.parse_args()
    crossings = pick(WIRE2 if args.wire2 else CROSSINGS, args.only)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        jobs = {(crossing[0], bench): pool.submit(run, crossing, bench, folder)
                for crossing in crossings for bench in args.benches}
        results = {key: job.result() for key, job in jobs.items()}
    text = table(results, crossings, args.benches, SHOWN)
    (folder / "table.md").write_text(text)
    print(text)
    return 0 if all(results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
