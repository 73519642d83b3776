#!/usr/bin/env python3
"""Writes model/matched_strobe.ibs from ngspice runs of the POD driver at tt, ss and ff."""

import argparse
import concurrent.futures
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from matched_strobe import spice  # noqa: E402

TARGET = ROOT / "model" / "matched_strobe.ibs"
DRIVER_FILES = ["spice/pod_driver.sp", "spice/zq_code.sp", "spice/pod_segment.sp", "spice/predriver.sp",
                "spice/pad.sp"]
KIT_BUFFER = ROOT / "build" / "kit" / "BUFx2_ASAP7_75t_R.sp"

SEGMENT_OHM = 240.0
FIXTURE_OHM = 60.0
# V-t tables into the DRAM's 60 ohm ODT and into the controller package's 45 ohm, the load
# that an edge first meets: the driver is no linear source, so its edge depends on the load.
FIXTURES = (60.0, 45.0)
ODT_SEGMENTS = 4
BITS = 6
CODES = 1 << BITS

POWER_UP = 100e-12
SETTLE = 600e-12
RAMP = 10e-12
DWELL = 40e-12
CODE_DWELL = 300e-12
# A weight-16 or weight-32 leg settles slowly at ss, because its gate inverter is weak on purpose.
LONG_CODE_DWELL = 1000e-12
DC_STEP = 2e-12
EDGE_STEP = 1e-12
SETTLED = 2e-3

# 20-80% of a linear edge is 0.6 of its full ramp
INPUT_EDGE = 30e-12 / 0.6
# An ideal source straight into the kit buffer's input stalls the time step.
SOURCE_OHMS = 100
RISE_AT = 1.0e-9
FALL_AT = 2.0e-9
EDGE_WINDOW = 1.0e-9
WAVEFORM_POINTS = 401

# pin voltage grid of every I-V table, -VDDQ to 2 VDDQ at tt
GRID = np.round(np.arange(-0.70, 1.40 + 1e-9, 0.05), 3)


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float
    scale: float


# IBIS columns are typ, min, max: min is the slow corner and max the fast one.
CORNERS = [Corner("tt", "7nm_TT.pm", 0.70, 25, 1.0),
           Corner("ss", "7nm_SS.pm", 0.665, 105, 1.15),
           Corner("ff", "7nm_FF.pm", 0.735, 0, 0.85)]


@dataclass
class Characterisation:
    corner: Corner
    pu_code: int = 0
    pd_code: int = 0
    segment_pu_ohm: list = field(default_factory=list)
    segment_pd_ohm: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)
    c_comp: float = 0.0
    rising: tuple = ()
    falling: tuple = ()
    waveforms: dict = field(default_factory=dict)


def header(corner, folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice" / corner.models
    if not kit.exists():
        raise FileNotFoundError(f"{kit}: no such model file")
    path = Path(folder) / f"corner_{corner.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* corner {corner.name}\n.include {kit}\n.temp {corner.temp:g}\n"
                    f".param vdd={corner.vdd:g} rscale={corner.scale:g} cscale={corner.scale:g} wire=1\n")
    return path


def subckt_ports(path, name):
    match = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+([^\n]*)", Path(path).read_text())
    if not match:
        raise ValueError(f"{path}: no .subckt {name}")
    return [port for port in match[1].split() if "=" not in port]


def instance(name, cell, connections, path):
    """An instance line with the ports taken by name from the cell's own .subckt line."""
    ports = subckt_ports(path, cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise ValueError(f"{cell}: no connection given for {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def deck_head(title, corner_header):
    lines = [f"* {title}", f".include {corner_header}"]
    lines += [f".include {ROOT / path}" for path in DRIVER_FILES]
    ramp = f"pwl(0 0 {POWER_UP:.6g} {{vdd}})"
    # The decks start with uic and never solve an operating point, because a cold operating
    # point of the driver fails to converge at 0 C.
    lines += [f"Vvdd vdd 0 {ramp}", f"Vvddq vddq 0 {ramp}",
              f"Vhigh high 0 {ramp}", "Vlow low 0 0"]
    return lines


def staircase(name, node, levels, start, dwell):
    """PWL source that rises with the supplies to levels[0], then steps through levels."""
    points = [(0.0, 0.0), (POWER_UP, levels[0])]
    times = [start + k * dwell for k in range(len(levels))]
    for k in range(1, len(levels)):
        points += [(times[k], levels[k - 1]), (times[k] + RAMP, levels[k])]
    points.append((times[-1] + dwell, levels[-1]))
    text = " ".join(f"{time:.6g} {volts:.6g}" for time, volts in points)
    return f"{name} {node} 0 pwl({text})", times


def control(table, vectors, stop, step):
    return [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic",
            f"wrdata {table} {' '.join(vectors)}", ".endc", ".end"]


def settled(time, values, ends, check=10e-12, scale=None, tolerance=SETTLED):
    """Values at each end time. Raises where a value still moves by more than `tolerance` of `scale`
    (default its own size) over the last `check` seconds."""
    late = np.interp(ends, time, values)
    early = np.interp(np.asarray(ends) - check, time, values)
    reference = np.abs(late) if scale is None else scale
    moving = np.abs(late - early) > tolerance * reference
    if np.any(moving) or not np.all(np.isfinite(late)):
        raise spice.SimulationError(f"not settled at {np.count_nonzero(moving)} of {len(ends)} instants")
    return late


# ZQ code sweep

def code_starts():
    starts, now = [], SETTLE
    for code in range(CODES):
        starts.append(now)
        now += LONG_CODE_DWELL if code and code % 16 == 0 else CODE_DWELL
    return starts, now


def zq_deck(corner_header, table):
    """One segment pulling up and one pulling down against a pad held at 0.5 VDDQ, codes 0 to 63."""
    segment = ROOT / "spice/pod_segment.sp"
    code = ROOT / "spice/zq_code.sp"
    lines = deck_head("pod_segment ZQ code sweep at 0.5 VDDQ", corner_header)
    starts, stop = code_starts()
    for bit in range(BITS):
        points = [(0.0, 0.0), (POWER_UP, 0.0)]
        level = 0
        for value, start in enumerate(starts):
            new = value >> bit & 1
            if new != level:
                points += [(start, level), (start + RAMP, new)]
                level = new
        points.append((stop, level))
        text = " ".join(f"{time:.6g} {{{value}*vdd}}" for time, value in points)
        lines.append(f"Vcode{bit} code{bit} 0 pwl({text})")

    connections = {f"zq_pu{bit}": f"code{bit}" for bit in range(BITS)}
    connections |= {f"zq_pd{bit}": f"code{bit}" for bit in range(BITS)}
    connections |= {f"zq_pu_b{bit}": f"code_pu_b{bit}" for bit in range(BITS)}
    connections |= {f"zq_pd_b{bit}": f"code_pd_b{bit}" for bit in range(BITS)}
    connections |= {"vdd": "vdd", "vddq": "vddq", "vss": "0"}
    lines.append(instance("Xcode", "zq_code", connections, code))
    half = f"pwl(0 0 {POWER_UP:.6g} {{0.5*vdd}})"
    lines += [f"Vpad_pu pad_pu 0 {half}", f"Vpad_pd pad_pd 0 {half}",
              instance("Xpull_up", "pod_segment", connections | {"pu_b": "low", "pd": "low", "pad": "pad_pu"}, segment),
              instance("Xpull_down", "pod_segment", connections | {"pu_b": "high", "pd": "high", "pad": "pad_pd"}, segment)]
    lines += control(table, ["v(vddq)", "v(pad_pu)", "i(vpad_pu)", "v(pad_pd)", "i(vpad_pd)"], stop, DC_STEP)
    return "\n".join(lines) + "\n"


def zq_codes(corner_header, folder):
    spice.run(zq_deck(corner_header, "zq.txt"), folder, "zq")
    starts, stop = code_starts()
    table = spice.read_table(Path(folder) / "zq.txt", stop=stop)
    ends = np.append(starts[1:], stop) - RAMP
    time = table["time"]
    pu = settled(time, (table["v(vddq)"] - table["v(pad_pu)"]) / table["i(vpad_pu)"], ends, check=50e-12)
    pd = settled(time, table["v(pad_pd)"] / -table["i(vpad_pd)"], ends, check=50e-12)
    return [float(value) for value in pu], [float(value) for value in pd]


def nearest_code(ohms, target=SEGMENT_OHM):
    """The code nearest the target. A code at either end of the range raises, because then the
    range does not cover the corner."""
    code = int(np.argmin(np.abs(np.asarray(ohms, dtype=float) - target)))
    if code in (0, len(ohms) - 1):
        raise ValueError(f"the code nearest {target:g} ohm is {code}, at the end of the range")
    return code


# I-V tables

def driver_line(name, data, oe, odt, segments, pu_code, pd_code, pad):
    enables = " ".join("high" if k < segments else "low" for k in range(6))
    pu = " ".join("high" if pu_code >> bit & 1 else "low" for bit in range(BITS))
    pd = " ".join("high" if pd_code >> bit & 1 else "low" for bit in range(BITS))
    return [f"X{name} {data} {oe} {odt} {enables} {pu} {pd} {name}_core vdd vddq 0 pod_driver",
            f"X{name}_pad {pad} {name}_core vdd vddq 0 pad"]


MODES = {
    # name: data, oe, odt, enabled segments, pin voltage measured from VDDQ
    "pulldown": ("low", "high", "low", 6, False),
    "pullup": ("high", "high", "low", 6, True),
    "clamp_gnd": ("low", "low", "low", 6, False),
    "clamp_power": ("low", "low", "low", 6, True),
    "odt": ("low", "low", "high", ODT_SEGMENTS, True),
}


def iv_deck(corner, corner_header, pu_code, pd_code, table):
    lines = deck_head(f"POD driver I-V tables at {corner.name}", corner_header)
    vectors = []
    for mode, (data, oe, odt, segments, from_supply) in MODES.items():
        levels = corner.vdd - GRID if from_supply else GRID
        source, times = staircase(f"Vpin_{mode}", f"pin_{mode}", list(levels), SETTLE, DWELL)
        lines.append(source)
        lines += driver_line(mode, data, oe, odt, segments, pu_code, pd_code, f"pin_{mode}")
        vectors.append(f"i(vpin_{mode})")
    stop = times[-1] + DWELL
    lines += control(table, vectors, stop, DC_STEP)
    return "\n".join(lines) + "\n", times, stop


def iv_tables(corner, corner_header, pu_code, pd_code, folder):
    """{mode: pin current into the pin on GRID}, and C_comp from the currents while the high-Z pin ramps."""
    deck, times, stop = iv_deck(corner, corner_header, pu_code, pd_code, "iv.txt")
    spice.run(deck, folder, "iv")
    table = spice.read_table(Path(folder) / "iv.txt", stop=stop)
    time = table["time"]
    ends = np.asarray(times) + DWELL - RAMP
    currents = {}
    for mode in MODES:
        current = -table[f"i(vpin_{mode})"]
        # Near the ESD diodes' turn-on the current still creeps by 0.3% of full scale 30 ps after
        # each step. An IBIS table needs no more than 1%, so we take it rather than dwell longer.
        currents[mode] = settled(time, current, ends, scale=np.max(np.abs(current)), tolerance=1e-2)

    # charging current in the middle of each ramp, less the mean of the settled currents around it
    pin = -table["i(vpin_clamp_gnd)"]
    middle = np.asarray(times[1:]) + RAMP / 2
    charge = np.interp(middle, time, pin) - 0.5 * (currents["clamp_gnd"][1:] + currents["clamp_gnd"][:-1])
    slope = np.diff(GRID) / RAMP
    inside = (GRID[1:] > 0.1) & (GRID[1:] < corner.vdd - 0.1)
    c_comp = float(np.median(charge[inside] / slope[inside]))
    if not 10e-15 < c_comp < 5e-12:
        raise spice.SimulationError(f"C_comp came out at {c_comp:.3g} F")
    return currents, c_comp


# V-t waveforms into the fixture

def edge_deck(corner_header, pu_code, pd_code, table, fixture_ohm=FIXTURE_OHM):
    if not KIT_BUFFER.exists():
        raise FileNotFoundError(f"{KIT_BUFFER}: no such file (make setup writes it)")
    lines = deck_head("POD driver edges into 60 ohm to VDDQ", corner_header)
    lines.insert(2, f".include {KIT_BUFFER}")
    stop = FALL_AT + EDGE_WINDOW
    points = [(0.0, "0"), (RISE_AT - INPUT_EDGE / 2, "0"), (RISE_AT + INPUT_EDGE / 2, "{vdd}"),
              (FALL_AT - INPUT_EDGE / 2, "{vdd}"), (FALL_AT + INPUT_EDGE / 2, "0"), (stop, "0")]
    text = " ".join(f"{time:.6g} {volts}" for time, volts in points)
    lines += [f"Vdata data_src 0 pwl({text})",
              f"Rdata data_src data_level {SOURCE_OHMS}",
              "Xdata 0 vdd data_level data BUFx2_ASAP7_75t_R"]
    lines += driver_line("driver", "data", "high", "low", 6, pu_code, pd_code, "pin")
    lines += [f"Rfixture pin fixture {fixture_ohm:g}", f"Vfixture fixture 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})"]
    lines += control(table, ["v(pin)"], stop, EDGE_STEP)
    return "\n".join(lines) + "\n", stop


def edges(corner_header, pu_code, pd_code, folder, fixture_ohm=FIXTURE_OHM):
    """(time, volts) of the rising and falling pin waveforms, time from the input edge."""
    deck, stop = edge_deck(corner_header, pu_code, pd_code, "edge.txt", fixture_ohm)
    spice.run(deck, folder, "edge")
    table = spice.read_table(Path(folder) / "edge.txt", stop=stop)
    offsets = np.linspace(0.0, EDGE_WINDOW, WAVEFORM_POINTS)
    rising = np.interp(RISE_AT + offsets, table["time"], table["v(pin)"])
    falling = np.interp(FALL_AT + offsets, table["time"], table["v(pin)"])
    for name, wave in (("rising", rising), ("falling", falling)):
        if abs(wave[-1] - wave[-11]) > 2e-3:
            raise spice.SimulationError(f"the {name} waveform has not settled within {EDGE_WINDOW * 1e9:g} ns")
    return (offsets, rising), (offsets, falling)


def characterise(corner, folder):
    folder = Path(folder).resolve() / corner.name
    corner_header = header(corner, folder)
    result = Characterisation(corner)
    result.segment_pu_ohm, result.segment_pd_ohm = zq_codes(corner_header, folder / "zq")
    result.pu_code = nearest_code(result.segment_pu_ohm)
    result.pd_code = nearest_code(result.segment_pd_ohm)
    result.tables, result.c_comp = iv_tables(corner, corner_header, result.pu_code, result.pd_code, folder / "iv")
    for fixture in FIXTURES:
        edge_folder = folder / ("edge" if fixture == FIXTURE_OHM else f"edge_{fixture:g}")
        result.waveforms[fixture] = edges(corner_header, result.pu_code, result.pd_code, edge_folder, fixture)
    result.rising, result.falling = result.waveforms[FIXTURE_OHM]
    return result


# IBIS text

def columns(values):
    return "  ".join(f"{value:12.5g}" for value in values)


def iv_section(keyword, runs, current):
    lines = [f"[{keyword}]", f"| {'voltage':>10}  {'I(typ)':>12}  {'I(min)':>12}  {'I(max)':>12}"]
    for k, volts in enumerate(GRID):
        lines.append(f"{volts:12.4g}  {columns(current(run)[k] for run in runs)}")
    return lines


def ramp_rate(offsets, wave):
    """0.6 of the swing over the 20-80% time, in volts and seconds."""
    low, high = min(wave[0], wave[-1]), max(wave[0], wave[-1])
    rising = wave[-1] > wave[0]
    levels = (low + 0.2 * (high - low), low + 0.8 * (high - low))
    signed = wave if rising else -wave
    crossings = [np.interp(level if rising else -level, signed, offsets) for level in levels]
    return 0.6 * (high - low), abs(crossings[1] - crossings[0])


def waveform_section(keyword, runs, which, fixture_ohm=FIXTURE_OHM):
    lines = [f"[{keyword}]", f"R_fixture = {fixture_ohm:g}",
             f"V_fixture = {runs[0].corner.vdd:g}", f"V_fixture_min = {runs[1].corner.vdd:g}",
             f"V_fixture_max = {runs[2].corner.vdd:g}",
             f"| {'time':>10}  {'V(typ)':>12}  {'V(min)':>12}  {'V(max)':>12}"]
    index = 0 if which == "rising" else 1
    offsets = runs[0].waveforms[fixture_ohm][index][0]
    for k, time in enumerate(offsets):
        lines.append(f"{time * 1e12:10.4g}ps  {columns(run.waveforms[fixture_ohm][index][1][k] for run in runs)}")
    return lines


def model_common(runs, c_comp):
    typ, slow, fast = runs
    return [f"C_comp {c_comp[0] * 1e15:.4g}fF {c_comp[1] * 1e15:.4g}fF {c_comp[2] * 1e15:.4g}fF",
            f"[Temperature Range] {typ.corner.temp:g} {slow.corner.temp:g} {fast.corner.temp:g}",
            f"[Voltage Range] {typ.corner.vdd:g} {slow.corner.vdd:g} {fast.corner.vdd:g}"]


def ibis_text(runs):
    typ, slow, fast = runs
    c_comp = [run.c_comp for run in runs]
    lines = ["| Written by bench/ibis_gen.py from ngspice transient runs of the schematic",
             "| (spice/pod_driver.sp with its segments, predriver and pad). Run `make ibis` to rewrite it.",
             "|",
             "[IBIS Ver] 5.1",
             "[File Name] matched_strobe.ibs",
             "[File Rev] 1",
             "[Source] ngspice, ASAP7 BSIM-CMG models, schematic with wire loads",
             "[Notes]",
             "Typ is tt (0.70 V, 25 C), min is ss (0.665 V, 105 C, R and C +15%) and max is ff",
             "(0.735 V, 0 C, R and C -15%). ZQ codes per corner, nearest 240 ohm a segment at 0.5 VDDQ:",
             *[f"{run.corner.name}: pull-up code {run.pu_code} ({run.segment_pu_ohm[run.pu_code]:.1f} ohm), "
               f"pull-down code {run.pd_code} ({run.segment_pd_ohm[run.pd_code]:.1f} ohm)" for run in runs],
             "The driver enables six segments, the ODT four. Currents are into the pin.",
             "[Component] matched_strobe_dq",
             "[Manufacturer] matched-strobe",
             "[Package]",
             "| The packages are part of the channel model.",
             "R_pkg 0 NA NA",
             "L_pkg 0 NA NA",
             "C_pkg 0 NA NA",
             "[Pin] signal_name model_name",
             "DQ    DQ     dq",
             "DQS_t DQS_t  dq",
             "DQS_c DQS_c  dq",
             "[Model Selector] dq",
             "dq_driver  POD driver, six segments, 40 ohm",
             "dq_odt     ODT, four pull-up segments, 60 ohm to VDDQ",
             "",
             "[Model] dq_driver",
             "Model_type 3-state",
             *model_common(runs, c_comp)]
    lines += iv_section("Pulldown", runs, lambda run: run.tables["pulldown"] - run.tables["clamp_gnd"])
    lines += iv_section("Pullup", runs, lambda run: run.tables["pullup"] - run.tables["clamp_power"])
    lines += iv_section("GND Clamp", runs, lambda run: run.tables["clamp_gnd"])
    # The high-Z current is all in the GND clamp table, which already covers the whole range.
    lines += iv_section("POWER Clamp", runs, lambda run: 0.0 * run.tables["clamp_power"])
    lines += ["[Ramp]", f"R_load = {FIXTURE_OHM:g}"]
    for label, which in (("r", "rising"), ("f", "falling")):
        rates = [ramp_rate(*getattr(run, which)) for run in runs]
        lines.append(f"dV/dt_{label} " + "  ".join(f"{volts:.4g}/{seconds * 1e12:.4g}ps" for volts, seconds in rates))
    for fixture in FIXTURES:
        lines += waveform_section("Rising Waveform", runs, "rising", fixture)
        lines += waveform_section("Falling Waveform", runs, "falling", fixture)
    lines += ["",
              "[Model] dq_odt",
              "Model_type Input",
              "| Vref trained near 0.7 VDDQ, less and plus the 12 mV residual slicer offset",
              f"Vinl = {0.7 * typ.corner.vdd - 0.012:.4g}",
              f"Vinh = {0.7 * typ.corner.vdd + 0.012:.4g}",
              *model_common(runs, c_comp)]
    lines += iv_section("GND Clamp", runs, lambda run: run.tables["clamp_gnd"])
    lines += iv_section("POWER Clamp", runs, lambda run: run.tables["odt"] - run.tables["clamp_power"])
    lines += ["", "[End]"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "ibis"))
    parser.add_argument("--output", default=str(TARGET))
    args = parser.parse_args()

    started = os.times()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(characterise, corner, args.folder) for corner in CORNERS]
        runs = [job.result() for job in jobs]
    finished = os.times()

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(ibis_text(runs))
    for run in runs:
        print(f"{run.corner.name}: pu code {run.pu_code}, pd code {run.pd_code}, C_comp {run.c_comp * 1e15:.1f} fF")
    cpu = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    print(f"ibis_cpu_seconds = {cpu:.1f}")
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
