#!/usr/bin/env python3
"""The 32-stage slave line against the master's delay_line, code by code, on transistors."""

import argparse
import concurrent.futures
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench import dll_search  # noqa: E402
from bench.deck import FINE_UNITS, Deck, bits_of, code_bits, corner_vdd, defines  # noqa: E402
from matched_strobe import spice  # noqa: E402

SLAVE_STAGES = 32
SLAVE_TOP_COARSE = SLAVE_STAGES - 1
SLAVE_TOP_CODE = FINE_UNITS * SLAVE_TOP_COARSE
# 16 -> 17 is even to odd and 25 -> 26 odd to even, near the read slave's codes at tt and ff
PAIRS = (16, 25)
# coarse codes with coarse5 set, each run at fine 0
CLAMPED = (32, 33, 47, 63)
BLOCKS = ["delay_stage", "tap_mux", "slave_tap_mux", "phase_mixer", "delay_line", "slave_line",
          "clock_buffer", "strobe_split"]
LINES = {"slave": "slave_line", "master": "delay_line"}


def sweep_codes(pairs=PAIRS):
    """Every coarse code at fine 0 and every fine code of the given coarse pairs."""
    codes = {FINE_UNITS * coarse for coarse in range(SLAVE_STAGES)}
    for pair in pairs:
        if not 0 <= pair < SLAVE_TOP_COARSE:
            raise ValueError(f"pair {pair} has no upper tap in a {SLAVE_STAGES}-stage line")
        codes |= {FINE_UNITS * pair + fine for fine in range(FINE_UNITS + 1)}
    return sorted(codes)


def line_bits(coarse, fine):
    """Coarse bits and mixer weights. The weights follow the coarse parity only, so a code
    past the master's top (which the slave's clamp must take) borrows them from coarse 0 or 1."""
    if not 0 <= coarse < 64 or not 0 <= fine < FINE_UNITS:
        raise ValueError(f"coarse {coarse} fine {fine} is not a 6-bit, 4-bit code")
    return bits_of(coarse, 6) + code_bits(FINE_UNITS * (coarse % 2) + fine)[1]


# decks

def line_deck(line, header, files, folder, coarse, fine, stop, table):
    deck = Deck(f"{LINES[line]} at coarse {coarse} fine {fine}", header, files, folder)
    deck.supplies(dll_search.SUPPLY_RAMP)
    deck.clock(0, "line_in", first_edge=dll_search.FIRST_EDGE)
    ports = " ".join(deck.levels(line, line_bits(coarse, fine)))
    deck.add(f"X{line} line_in {ports} line_out vdd 0 {LINES[line]}")
    deck.add(*dll_search.line_load("line_out", "split"))
    deck.save("v(line_in)", "v(line_out)")
    return deck.transient(dll_search.TIME_STEP, stop, table)


def measure(line, header, files, folder, coarse, fine):
    """Rising-edge delay in seconds from the line input to its output, one transient.

    Each deck gets its own folder because the runner rewrites the folder's start-up file on
    every run, and a side-by-side run that reads it half written starts without the models.
    """
    name = f"{line}_c{coarse}_f{fine}"
    folder = Path(folder) / name
    stop = dll_search.stop_time(FINE_UNITS * min(coarse, SLAVE_TOP_COARSE) + fine)
    text = line_deck(line, header, files, folder, coarse, fine, stop, f"{name}.txt")
    spice.run(text, folder, name)
    table = spice.read_table(folder / f"{name}.txt", stop=stop)
    return dll_search.edge_delay(table, "v(line_in)", "v(line_out)", corner_vdd(header), f"{folder}: {name}")


# figures

def checked(delay, codes):
    """The delays in picoseconds at the given codes; a missing or non-finite one raises."""
    missing = [code for code in codes if code not in delay]
    if not codes or missing:
        raise ValueError(f"no delay at codes {missing or 'any'}")
    values = {code: float(delay[code]) * 1e12 for code in codes}
    bad = [code for code, value in values.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite delay at codes {bad}")
    return values


def line_figures(delay, pairs=PAIRS):
    """Figures of one line from {code: delay in seconds} over sweep_codes(pairs), and the broken rules.

    Each fine step must be positive and smaller than one stage (the mean coarse step). Each
    coarse step must be positive and within half a stage of the mean, because a skipped or
    repeated tap is off by a whole stage.
    """
    ps = checked(delay, sweep_codes(pairs))
    stage = (ps[SLAVE_TOP_CODE] - ps[0]) / SLAVE_TOP_COARSE
    coarse_steps = {FINE_UNITS * c: ps[FINE_UNITS * (c + 1)] - ps[FINE_UNITS * c] for c in range(SLAVE_TOP_COARSE)}
    fine_steps = {FINE_UNITS * pair + f: ps[FINE_UNITS * pair + f + 1] - ps[FINE_UNITS * pair + f]
                  for pair in pairs for f in range(FINE_UNITS)}

    failures = []
    for kind, steps in (("coarse", coarse_steps), ("fine", fine_steps)):
        for code, step in steps.items():
            if step <= 0:
                failures.append(f"{kind} step {code} -> {code + (FINE_UNITS if kind == 'coarse' else 1)} "
                                f"is {step:.2f} ps, not monotonic")
    failures += [f"fine step {code} -> {code + 1} is {step:.2f} ps, above one stage ({stage:.2f} ps)"
                 for code, step in fine_steps.items() if step > stage]
    failures += [f"coarse step {code} -> {code + FINE_UNITS} is {step:.2f} ps, a stage is {stage:.2f} ps"
                 for code, step in coarse_steps.items() if step > 0 and abs(step - stage) > stage / 2]

    figures = {
        "d0_ps": ps[0],
        "top_ps": ps[SLAVE_TOP_CODE],
        "stage_ps": stage,
        "lsb_ps": stage / FINE_UNITS,
        "coarse_step_min_ps": min(coarse_steps.values()),
        "coarse_step_max_ps": max(coarse_steps.values()),
        "fine_step_min_ps": min(fine_steps.values()),
        "fine_step_max_ps": max(fine_steps.values()),
    }
    return figures, failures


def clamp_failures(clamped, delay, stage_ps):
    """Broken clamp cases: {coarse: delay} at fine 0 for coarse codes with coarse5 set.

    The clamp reads coarse 31, whose pair is taps 30 and 31. At fine 0 an odd code puts all
    weight on tap 31 and an even one on tap 30, so each case must land on coarse 31 or 30
    within half a stage.
    """
    ps = checked(delay, [FINE_UNITS * (SLAVE_TOP_COARSE - 1), SLAVE_TOP_CODE])
    if not clamped:
        raise ValueError("no clamp cases")
    failures = []
    for coarse, value in sorted(clamped.items()):
        if coarse < SLAVE_STAGES:
            raise ValueError(f"coarse {coarse} is not past the slave's top")
        value = float(value) * 1e12
        target = SLAVE_TOP_COARSE if coarse % 2 else SLAVE_TOP_COARSE - 1
        expected = ps[FINE_UNITS * target]
        if not math.isfinite(value) or abs(value - expected) > stage_ps / 2:
            failures.append(f"coarse {coarse} fine 0 is {value:.2f} ps, coarse {target} is {expected:.2f} ps")
    return failures


def differences(slave, master, codes):
    """{code: slave minus master in ps} at the given codes."""
    slave_ps, master_ps = checked(slave, codes), checked(master, codes)
    return {code: slave_ps[code] - master_ps[code] for code in codes}


# run

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the cells; without it the blocks are read from spice/")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/slave_line"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-master", action="store_true", help="leave out the delay_line comparison")
    parser.add_argument("--no-clamp", action="store_true", help="leave out the clamped codes")
    args = parser.parse_args()
    if not args.header:
        parser.error("needs $SIGNOFF_HEADER or --header")
    if args.netlist:
        files = [Path(args.netlist)]
        files += [ROOT / f"spice/{block}.sp" for block in ("slave_tap_mux", "delay_line", "slave_line")
                  if not defines(files, block)]
    else:
        files = [ROOT / f"spice/{block}.sp" for block in BLOCKS]
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    codes = sweep_codes()
    runs = [("slave", *divmod(code, FINE_UNITS)) for code in codes]
    if not args.no_master:
        runs += [("master", *divmod(code, FINE_UNITS)) for code in codes]
    if not args.no_clamp:
        runs += [("slave", coarse, 0) for coarse in CLAMPED]

    # shortest decks first
    runs.sort(key=lambda run: (FINE_UNITS * min(run[1], SLAVE_TOP_COARSE) + run[2], run[1], run[0]))
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        delays = dict(zip(runs, pool.map(lambda run: measure(run[0], args.header, files, folder, *run[1:]), runs)))
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_after.ru_utime - cpu_before.ru_utime) + (cpu_after.ru_stime - cpu_before.ru_stime)

    slave = {FINE_UNITS * coarse + fine: value for (line, coarse, fine), value in delays.items()
             if line == "slave" and coarse < SLAVE_STAGES}
    master = {FINE_UNITS * coarse + fine: value for (line, coarse, fine), value in delays.items() if line == "master"}

    # table
    with open(folder / "delays.csv", "w") as table:
        table.write("# written by bench/testbenches/slave_line_check.py\n")
        table.write("code,coarse,fine,slave_ps,master_ps,slave_minus_master_ps\n")
        print(f"{'code':>5} {'coarse':>6} {'fine':>4} {'slave_ps':>9} {'master_ps':>9} {'diff_ps':>8}")
        difference = differences(slave, master, codes) if master else {}
        for code in codes:
            coarse, fine = divmod(code, FINE_UNITS)
            row = [f"{slave[code] * 1e12:.2f}"]
            row += [f"{master[code] * 1e12:.2f}", f"{difference[code]:+.2f}"] if master else ["", ""]
            table.write(f"{code},{coarse},{fine},{','.join(row)}\n")
            print(f"{code:>5} {coarse:>6} {fine:>4} {row[0]:>9} {row[1]:>9} {row[2]:>8}")

    # figures
    failures = []
    for line, delay in (("slave", slave), ("master", master)):
        if not delay:
            continue
        figures, broken = line_figures(delay)
        failures += [f"{line}: {text}" for text in broken]
        for name, value in figures.items():
            print(f"{line}_{name} = {value:.4g}")
        if line == "slave" and not args.no_clamp:
            clamped = {coarse: delays[("slave", coarse, 0)] for coarse in CLAMPED}
            failures += [f"slave clamp: {text}" for text in clamp_failures(clamped, slave, figures["stage_ps"])]
            for coarse in CLAMPED:
                print(f"slave_clamp_c{coarse}_ps = {clamped[coarse] * 1e12:.4g}")
    if master:
        print(f"slave_minus_master_d0_ps = {difference[0]:.4g}")
        print(f"slave_minus_master_top_ps = {difference[SLAVE_TOP_CODE]:.4g}")
        print(f"slave_minus_master_max_ps = {max(difference.values()):.4g}")
        print(f"slave_minus_master_min_ps = {min(difference.values()):.4g}")
    print(f"decks = {len(runs)}")
    print(f"cpu_s = {cpu:.0f}")

    for text in failures:
        print(f"FAIL {text}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
