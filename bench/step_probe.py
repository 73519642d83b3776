#!/usr/bin/env python3
"""Which maximum time steps the read slicers' decisions survive in ngspice, at one corner."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, deck, lane, stimulus  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure import prbs  # noqa: E402

STEPS_PS = (3.0, 2.5, 2.0, 1.5)
# Strobe periods a few tenths of a ps apart put the decisions at other phases of the step grid,
# and where a stall falls depends on that phase.
PERIODS_PS = (250.37, 250.11, 250.73, 251.3, 249.7)
FIRST = 1e-9
STOP = 10e-9
VREF_CODE = 30
STALL = re.compile(r"timestep too small;\s*time\s*=\s*([-+0-9.eE]+)", re.I)


def probe_deck(folder, header, netlist, period, vref_code=VREF_CODE):
    """Both slicers and their demuxes on the lane's strobe split, PRBS7 at two bits a strobe period.

    The data sit at the far end of a 40 ohm source behind the pad's 200 fF, 1 ohm and a 60 ohm
    termination, and the supplies come through the bench package, as in the read deck.
    """
    probe = deck.Deck("step probe: read slicers, strobe split and demuxes", header,
                      [netlist] + [ROOT / path for path in lane.PARENTS] + [ROOT / "bench/dram.sp"], folder,
                      options="method=gear klu rshunt=1e10")
    probe.supplies(lane.POWER_UP, package=True)
    vdd = deck.corner_vdd(header)
    ui = period / 2

    bits = prbs.prbs7(int((STOP - FIRST) / ui) - 2, lane.SEEDS["dq"])
    probe.add(stimulus.pwl_source("Bdata", "data_src", stimulus.nrz_pwl(bits, ui, FIRST, 0.0, vdd, lane.EDGE, idle=1)),
              "Rdata data_src pad 40", "Cpad pad 0 200f", "Rseries pad core 1", "Rtermination core vddq 60")
    probe.add(f"Xvref_dac {probe.code('vref_dac', vref_code, 6)} vref vdd vddq 0 vref_dac",
              f".ic v(vref)={(0.5 + 0.45 * vref_code / 63) * vdd:.5g}")

    # strobe edges at the bit centres
    ramp = lane.EDGE / 0.6
    probe.add(stimulus.clock_source("Bstrobe", "strobe_src", 0, "{vdd}", FIRST + ui / 2, ramp, ui - ramp, period),
              f"Rstrobe strobe_src strobe_in {deck.LEVEL_OHMS}",
              f"Xstrobe_buffer 0 vdd strobe_in strobe_raw {deck.KIT_BUFFER}",
              "Xsplit strobe_raw strobe_t strobe_c vdd 0 strobe_split")

    cal = probe.level("receive", 0)
    trim = " ".join(probe.levels("slicer", blocks.trim_bits(0)))
    gate = probe.level("gate", 1)
    for side, strobe in (("rise", "strobe_t"), ("fall", "strobe_c")):
        probe.add(f"Xslicer_{side} core vref {strobe} {cal} {trim} decision_{side} decision_{side}_b vdd vddq 0 slicer",
                  f"Xdemux_{side} decision_{side} {strobe} {gate} {side}_q0 {side}_q1 {side}_clkdiv vdd 0 demux")
    probe.save("v(core)", "v(strobe_t)", "v(decision_rise)", "v(decision_fall)")
    return probe.transient(lane.STEP, STOP, "probe.txt")


def at_step(text, step):
    """The deck with its transient at a maximum step of `step`."""
    built = f"tran {lane.STEP:.3g} {STOP:.6g} 0 {lane.STEP:.3g} uic"
    if built not in text:
        raise ValueError(f"no transient line '{built}' to change")
    return text.replace(built, f"tran {step:.3g} {STOP:.6g} 0 {step:.3g} uic")


def stall_time(error):
    """Instant of a 'timestep too small' stall in a SimulationError. Any other error is raised again."""
    message = str(error)
    if "timestep too small" not in message.lower():
        raise error
    match = STALL.search(message)
    if not match:
        raise ValueError(f"a stall without its instant: {message!r}")
    return float(match[1])


def probe(header, netlist, folder, steps_ps=STEPS_PS, periods_ps=PERIODS_PS):
    """{step in ps: [stall instant or None for each period]}."""
    results = {}
    for period in periods_ps:
        name = f"period_{period:g}".replace(".", "p")
        text = probe_deck(Path(folder) / name, header, netlist, period * 1e-12)
        for step in steps_ps:
            run = f"step_{step:g}".replace(".", "p")
            try:
                spice.run(at_step(text, step * 1e-12), Path(folder) / name, run)
                stalled = None
            except spice.SimulationError as error:
                stalled = stall_time(error)
            results.setdefault(step, []).append(stalled)
    return results


def largest_clean_step(results):
    """The largest step at and below which no probed step stalled."""
    clean = None
    for step in sorted(results):
        if any(instant is not None for instant in results[step]):
            break
        clean = step
    if clean is None:
        raise ValueError(f"every probed step stalled at least once: {sorted(results)}")
    return clean


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/step_probe"))
    parser.add_argument("--steps", default=",".join(f"{step:g}" for step in STEPS_PS), help="maximum steps in ps")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")
    steps = [float(step) for step in args.steps.split(",")]
    started = os.times()

    results = probe(Path(args.header).resolve(), Path(args.netlist).resolve(), Path(args.folder).resolve(), steps)
    for step, instants in sorted(results.items(), reverse=True):
        stalls = [instant for instant in instants if instant is not None]
        tag = f"{step:g}".replace(".", "p")
        print(f"step {step:g} ps: {len(stalls)} of {len(instants)} decks stalled"
              + (f", at {', '.join(f'{instant * 1e9:.5g}' for instant in stalls)} ns" if stalls else ""))
        print(f"stalls_{tag}ps = {len(stalls)}")
    print(f"largest_clean_step_ps = {largest_clean_step(results):g}")
    finished = os.times()
    print(f"cpu_seconds = {finished.children_user + finished.children_system - started.children_user - started.children_system:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
