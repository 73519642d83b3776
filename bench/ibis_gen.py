#!/usr/bin/env python3
"""POD driver IBIS tables from ngspice: one corner through signoff, or model/matched_strobe.ibs at every corner
of the specification table."""

import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import deck as deck_builder  # noqa: E402
from matched_strobe import spice  # noqa: E402

TARGET = ROOT / "model" / "matched_strobe.ibs"
LIMITS = ROOT / "signoff" / "slice.limits.toml"
CONFIG = "signoff/slice.toml"
BENCH = "ibis"
CORNER_TABLES = "ibis_corner.json"
CORNER_FILE = "driver.ibs"
DRIVER_FILES = ["spice/pod_driver.sp", "spice/zq_code.sp", "spice/pod_segment.sp", "spice/predriver.sp",
                "spice/pad.sp"]
PARENT = ROOT / "spice" / "pod_driver.sp"
KIT_BUFFER = ROOT / "build" / "kit" / "BUFx2_ASAP7_75t_R.sp"
# IBIS column of each process corner: the slow one is min and the fast one max
IBIS_COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
COLUMN_ORDER = ("typ", "min", "max")

SEGMENT_OHM = 240.0
FIXTURE_OHM = 60.0
# V-t tables into the DRAM's 60 ohm ODT and into the controller package's 45 ohm, the load
# that an edge first meets: the driver is no linear source, so its edge depends on the load.
FIXTURES = (60.0, 45.0)
ODT_SEGMENTS = 4
BITS = 6
CODES = 1 << BITS

POWER_UP = 100e-12
SETTLE = 300e-12
RAMP = 10e-12
DWELL = 40e-12
CODE_DWELL = 300e-12
# A weight-16 or weight-32 leg settles slowly at ss, because its gate inverter is weak on purpose.
LONG_CODE_DWELL = 1000e-12
DC_STEP = 2e-12
# Against 2 ps at tt, the I-V tables at 8 ps stay within 2e-4 of full scale and C_comp comes out 0.7% low.
IV_STEP = 8e-12
EDGE_STEP = 1e-12
SETTLED = 2e-3

# 20-80% of a linear edge is 0.6 of its full ramp
INPUT_EDGE = 30e-12 / 0.6
# An ideal source straight into the kit buffer's input stalls the time step.
SOURCE_OHMS = 100
RISE_AT = 1.0e-9
FALL_AT = 1.5e-9
# Every edge has settled to 0.1 mV 500 ps after its input edge at every corner.
EDGE_WINDOW = 0.5e-9
WAVEFORM_POINTS = 201
# The block runs' driver memory deck gives the 45 ohm tables, the rest come from an edge deck.
MEMORY_FIXTURE = 45.0

# pin voltage grid of every I-V table, -VDDQ to 2 VDDQ at tt, finer between the rails
GRID = np.round(np.concatenate([np.arange(-0.70, 0.0, 0.1), np.arange(0.0, 0.70 + 1e-9, 0.05),
                                np.arange(0.80, 1.40 + 1e-9, 0.1)]), 3)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    models: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire: float

    @property
    def column(self):
        if self.process not in IBIS_COLUMNS:
            raise ValueError(f"corner {self.name}: no IBIS column for process {self.process!r}")
        return IBIS_COLUMNS[self.process]

    def describe(self):
        return (f"{self.name} ({self.vdd:g} V, {self.temp:g} C, R x{self.rscale:g}, C x{self.cscale:g}, "
                f"wire loads x{self.wire:g}, {self.models})")


def corner_of(header):
    """The corner that a signoff header sets: name on its title line, models, temperature and parameters."""
    text = Path(header).read_text()
    lines = text.splitlines()
    title = lines[0].lstrip("* ").split() if lines else []
    models = re.search(r"(?im)^\.include\s+(\S+\.pm)\s*$", text)
    temp = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if not title or not models or not temp:
        raise ValueError(f"{header}: not a corner header (title, model include and .temp needed)")
    name = title[0]
    process = Path(models[1]).stem.split("_")[-1].lower()
    wire = re.search(r"(?im)^\.param\b.*\bwire\s*=\s*([0-9.eE+-]+)", text)
    return Corner(name, process, Path(models[1]).name, deck_builder.corner_vdd(header), float(temp[1]),
                  deck_builder.corner_param(header, "rscale"), deck_builder.corner_param(header, "cscale"),
                  float(wire[1]) if wire else 1.0)


def limits_corners(path=LIMITS):
    """Corner names of the specification table, in its order."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    names = [corner.get("name") for corner in table.get("corner", [])]
    if not names or not all(isinstance(name, str) and name for name in names):
        raise ValueError(f"{path}: no named [[corner]] entries")
    return names


@dataclass
class Characterisation:
    corner: Corner
    pu_code: int = 0
    pd_code: int = 0
    segment_pu_ohm: float = 0.0
    segment_pd_ohm: float = 0.0
    tables: dict = field(default_factory=dict)
    c_comp: float = 0.0
    waveforms: dict = field(default_factory=dict)

    @property
    def rising(self):
        return self.waveforms[MEMORY_FIXTURE][0]

    @property
    def falling(self):
        return self.waveforms[MEMORY_FIXTURE][1]

    def to_json(self):
        data = asdict(self)
        data["tables"] = {mode: list(map(float, values)) for mode, values in self.tables.items()}
        data["waveforms"] = [[fixture, [[list(map(float, part)) for part in edge] for edge in edges]]
                             for fixture, edges in self.waveforms.items()]
        return data

    @classmethod
    def from_json(cls, data):
        try:
            result = cls(Corner(**data["corner"]), int(data["pu_code"]), int(data["pd_code"]),
                         float(data["segment_pu_ohm"]), float(data["segment_pd_ohm"]),
                         {mode: np.asarray(values, dtype=float) for mode, values in data["tables"].items()},
                         float(data["c_comp"]),
                         {float(fixture): tuple(tuple(np.asarray(part, dtype=float) for part in edge) for edge in edges)
                          for fixture, edges in data["waveforms"]})
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"garbled corner tables: {error}") from error
        if set(result.tables) != set(MODES) or any(len(values) != len(GRID) for values in result.tables.values()):
            raise ValueError(f"the corner tables need {len(GRID)} points of every mode {sorted(MODES)}")
        if MEMORY_FIXTURE not in result.waveforms:
            raise ValueError(f"the corner tables need V-t edges into {MEMORY_FIXTURE:g} ohm")
        return result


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


def deck_head(title, corner_header, files=None):
    """Title, corner, cells and supplies. Without files the driver's cells come straight from spice/."""
    lines = [f"* {title}", f".include {corner_header}"]
    if not re.search(r"(?im)^\.param\b.*\bwire\s*=", Path(corner_header).read_text()):
        lines.append(".param wire=1")
    lines += [f".include {path}" for path in (files or [ROOT / path for path in DRIVER_FILES])]
    lines.append(".option klu")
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


def iv_deck(corner, corner_header, files, pu_code, pd_code, table):
    lines = deck_head(f"POD driver I-V tables at {corner.name}", corner_header, files)
    vectors = []
    for mode, (data, oe, odt, segments, from_supply) in MODES.items():
        levels = corner.vdd - GRID if from_supply else GRID
        source, times = staircase(f"Vpin_{mode}", f"pin_{mode}", list(levels), SETTLE, DWELL)
        lines.append(source)
        lines += driver_line(mode, data, oe, odt, segments, pu_code, pd_code, f"pin_{mode}")
        vectors.append(f"i(vpin_{mode})")
    stop = times[-1] + DWELL
    lines += control(table, vectors, stop, IV_STEP)
    return "\n".join(lines) + "\n", times, stop


def iv_tables(run, corner, pu_code, pd_code):
    """{mode: pin current into the pin on GRID}, and C_comp from the currents while the high-Z pin ramps."""
    folder = run.folder / "ibis_iv"
    deck, times, stop = iv_deck(corner, run.header, run.files, pu_code, pd_code, "iv.txt")
    with run.slots:
        spice.run(deck, folder, "iv")
    table = spice.read_table(folder / "iv.txt", stop=stop)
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

def edge_deck(corner_header, files, pu_code, pd_code, table, fixture_ohm=FIXTURE_OHM):
    lines = deck_head(f"POD driver edges into {fixture_ohm:g} ohm to VDDQ", corner_header, files)
    if not deck_builder.defines(files, deck_builder.KIT_BUFFER):
        raise ValueError(f"the cells hold no {deck_builder.KIT_BUFFER}, which drives the data input")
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


def vt_windows(time, volts, rise_at, fall_at):
    """(offsets, volts) of the rising and falling pin waveforms from their input edges at rise_at and
    fall_at. Raises where the pin still moves just before an edge or at the end of its window."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    offsets = np.linspace(0.0, EDGE_WINDOW, WAVEFORM_POINTS)
    if time.size < 2 or time[0] > min(rise_at, fall_at) - 50e-12 or time[-1] < max(rise_at, fall_at) + EDGE_WINDOW:
        raise spice.SimulationError("the pin waveform does not cover both edge windows")
    found = []
    for name, start in (("rising", rise_at), ("falling", fall_at)):
        wave = np.interp(start + offsets, time, volts)
        ahead = np.interp(start - 50e-12, time, volts)
        if abs(wave[0] - ahead) > 2e-3 or abs(wave[-1] - wave[-11]) > 2e-3:
            raise spice.SimulationError(f"the {name} waveform is not settled before its edge and "
                                        f"{EDGE_WINDOW * 1e12:g} ps after it")
        if (wave[-1] > wave[0]) != (name == "rising") or abs(wave[-1] - wave[0]) < 0.1:
            raise spice.SimulationError(f"the {name} waveform swings from {wave[0]:.3g} V to {wave[-1]:.3g} V")
        found.append((offsets, wave))
    return tuple(found)


def edges(run, pu_code, pd_code, fixture_ohm=FIXTURE_OHM):
    """(time, volts) of the rising and falling pin waveforms, time from the input edge."""
    folder = run.folder / f"ibis_edge_{fixture_ohm:g}"
    deck, stop = edge_deck(run.header, run.files, pu_code, pd_code, "edge.txt", fixture_ohm)
    with run.slots:
        spice.run(deck, folder, "edge")
    table = spice.read_table(folder / "edge.txt", stop=stop)
    return vt_windows(table["time"], table["v(pin)"], RISE_AT, FALL_AT)


def characterise(run, codes, segment_ohms, measured, fixtures=(MEMORY_FIXTURE,)):
    """The tables of one corner at the ZQ codes (pull-up, pull-down) that the segment sweep found.

    run holds the corner header, the cell files, a folder and the ngspice slots (bench.blocks.Run).
    measured gives {fixture: future} of the V-t edges that another deck already carries; an edge
    deck runs for every other fixture in `fixtures`.
    """
    corner = corner_of(run.header)
    result = Characterisation(corner, int(codes[0]), int(codes[1]), float(segment_ohms[0]), float(segment_ohms[1]))
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 + len(fixtures)) as pool:
        tables = pool.submit(iv_tables, run, corner, *codes)
        waveforms = {fixture: measured[fixture] if fixture in measured else pool.submit(edges, run, *codes, fixture)
                     for fixture in fixtures}
        result.tables, result.c_comp = tables.result()
        result.waveforms = {fixture: job.result() for fixture, job in waveforms.items()}
    return result


# IBIS text

def by_column(runs):
    """{column: characterisation}: one corner goes in typ, and three go in typ, min and max by process."""
    runs = list(runs)
    if len(runs) == 1:
        return {"typ": runs[0]}
    found = {}
    for run in runs:
        column = run.corner.column
        if column in found:
            raise ValueError(f"corners {found[column].corner.name} and {run.corner.name} both go in the {column} column")
        found[column] = run
    if sorted(found) != sorted(COLUMN_ORDER):
        raise ValueError(f"an IBIS file needs one corner or a typical, a slow and a fast one, not {sorted(found)}")
    return found


def cells(runs, value, form="{:12.5g}"):
    """One formatted value a column, NA where the file has no corner for it."""
    return "  ".join(form.format(value(runs[column])) if column in runs else f"{'NA':>12}" for column in COLUMN_ORDER)


def iv_section(keyword, runs, current):
    lines = [f"[{keyword}]", f"| {'voltage':>10}  {'I(typ)':>12}  {'I(min)':>12}  {'I(max)':>12}"]
    for k, volts in enumerate(GRID):
        lines.append(f"{volts:12.4g}  {cells(runs, lambda run: current(run)[k])}")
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
    keys = {"typ": "V_fixture", "min": "V_fixture_min", "max": "V_fixture_max"}
    lines = [f"[{keyword}]", f"R_fixture = {fixture_ohm:g}"]
    lines += [f"{keys[column]} = {runs[column].corner.vdd:g}" for column in COLUMN_ORDER if column in runs]
    lines.append(f"| {'time':>10}  {'V(typ)':>12}  {'V(min)':>12}  {'V(max)':>12}")
    index = 0 if which == "rising" else 1
    offsets = runs["typ"].waveforms[fixture_ohm][index][0]
    for run in runs.values():
        if not np.allclose(run.waveforms[fixture_ohm][index][0], offsets, rtol=0, atol=1e-15):
            raise ValueError("the corners' V-t tables are on different time points")
    for k, time in enumerate(offsets):
        lines.append(f"{time * 1e12:10.4g}ps  {cells(runs, lambda run: run.waveforms[fixture_ohm][index][1][k])}")
    return lines


def model_common(runs):
    return ["C_comp " + " ".join(f"{runs[c].c_comp * 1e15:.4g}fF" if c in runs else "NA" for c in COLUMN_ORDER),
            "[Temperature Range] " + " ".join(f"{runs[c].corner.temp:g}" if c in runs else "NA" for c in COLUMN_ORDER),
            "[Voltage Range] " + " ".join(f"{runs[c].corner.vdd:g}" if c in runs else "NA" for c in COLUMN_ORDER)]


def corners_line(runs):
    """The note that tells the reader which corner each column holds (matched_strobe.model.driver reads it)."""
    return "Corners by column: " + ", ".join(f"{column} {runs[column].corner.name}" for column in COLUMN_ORDER
                                             if column in runs)


def ibis_text(characterisations, file_name, written_by):
    runs = by_column(characterisations)
    typ = runs["typ"]
    lines = [f"| Written by {written_by} from ngspice transient runs of the schematic",
             "| (spice/pod_driver.sp with its segments, predriver and pad) at the corners named below.",
             "|",
             "[IBIS Ver] 5.1",
             f"[File Name] {file_name}",
             "[File Rev] 1",
             "[Source] ngspice, ASAP7 BSIM-CMG models, schematic with wire loads",
             "[Notes]",
             corners_line(runs),
             *[f"{column}: {runs[column].corner.describe()}" for column in COLUMN_ORDER if column in runs],
             "ZQ codes per corner, nearest 240 ohm a segment at 0.5 VDDQ:",
             *[f"{run.corner.name}: pull-up code {run.pu_code} ({run.segment_pu_ohm:.1f} ohm), "
               f"pull-down code {run.pd_code} ({run.segment_pd_ohm:.1f} ohm)" for run in runs.values()],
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
             *model_common(runs)]
    lines += iv_section("Pulldown", runs, lambda run: run.tables["pulldown"] - run.tables["clamp_gnd"])
    lines += iv_section("Pullup", runs, lambda run: run.tables["pullup"] - run.tables["clamp_power"])
    lines += iv_section("GND Clamp", runs, lambda run: run.tables["clamp_gnd"])
    # The high-Z current is all in the GND clamp table, which already covers the whole range.
    lines += iv_section("POWER Clamp", runs, lambda run: 0.0 * run.tables["clamp_power"])
    lines += ["[Ramp]", f"R_load = {MEMORY_FIXTURE:g}"]
    for label, which in (("r", "rising"), ("f", "falling")):
        rates = [ramp_rate(*getattr(runs[column], which)) if column in runs else None for column in COLUMN_ORDER]
        lines.append(f"dV/dt_{label} " + "  ".join(f"{rate[0]:.4g}/{rate[1] * 1e12:.4g}ps" if rate else "NA"
                                                     for rate in rates))
    fixtures = sorted({fixture for run in runs.values() for fixture in run.waveforms}, reverse=True)
    if any(sorted(run.waveforms, reverse=True) != fixtures for run in runs.values()):
        raise ValueError("the corners hold V-t tables into different fixtures")
    for fixture in fixtures:
        lines += waveform_section("Rising Waveform", runs, "rising", fixture)
        lines += waveform_section("Falling Waveform", runs, "falling", fixture)
    lines += ["",
              "[Model] dq_odt",
              "Model_type Input",
              "| Vref trained near 0.7 VDDQ, less and plus the 12 mV residual slicer offset",
              f"Vinl = {0.7 * typ.corner.vdd - 0.012:.4g}",
              f"Vinh = {0.7 * typ.corner.vdd + 0.012:.4g}",
              *model_common(runs)]
    lines += iv_section("GND Clamp", runs, lambda run: run.tables["clamp_gnd"])
    lines += iv_section("POWER Clamp", runs, lambda run: run.tables["odt"] - run.tables["clamp_power"])
    lines += ["", "[End]"]
    return "\n".join(lines) + "\n"


def write_file(characterisations, path, written_by="bench/ibis_gen.py"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ibis_text(characterisations, path.name, written_by))
    return path


# runs through signoff

def corner_run(header, netlist, folder, jobs=2):
    """The ibis bench at one corner: the segment sweep, then the tables at the codes nearest 240 ohm."""
    from bench import blocks, segment_sweep

    run = blocks.Run(header, netlist, folder, jobs)
    run.files = [Path(netlist).resolve(), PARENT]
    pu, pd, _ = blocks.segment_ohms(run)
    codes = (segment_sweep.nearest_code(pu), segment_sweep.nearest_code(pd))
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        memory = pool.submit(blocks.driver_memory, run, codes)
        edges_45 = concurrent.futures.Future()
        memory.add_done_callback(lambda done: edges_45.set_exception(done.exception()) if done.exception()
                                 else edges_45.set_result(done.result()[1]))
        return characterise(run, codes, (pu[codes[0]], pd[codes[1]]), {MEMORY_FIXTURE: edges_45}, FIXTURES)


def signoff_folder(folder, corner):
    """Where signoff sim leaves the ibis bench's run of one corner."""
    return Path(folder) / corner / "spec" / BENCH / corner


def signoff_corner(corner, folder):
    """Runs the ibis bench at one corner through signoff sim and reads back its tables."""
    out = Path(folder) / corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / f"{corner}.log").parent.mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{corner}.log").write_text(done.stdout + done.stderr)
    tables = signoff_folder(folder, corner) / CORNER_TABLES
    if done.returncode != 0 or not tables.exists():
        raise RuntimeError(f"signoff sim of the {BENCH} bench at {corner} failed (see {folder}/{corner}.log)")
    return Characterisation.from_json(json.loads(tables.read_text()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner-run", action="store_true",
                        help="the tables of the corner that $SIGNOFF_HEADER and $SIGNOFF_NETLIST give (the ibis bench)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "ibis"))
    parser.add_argument("--output", default=str(TARGET))
    parser.add_argument("--parallel", type=int, default=2, help="corners at once")
    args = parser.parse_args()

    started = os.times()
    if args.corner_run:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            parser.error("--corner-run needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim)")
        folder = Path(os.environ.get("SIGNOFF_DIR", args.folder)).resolve()
        result = corner_run(header, netlist, folder)
        (folder / CORNER_TABLES).write_text(json.dumps(result.to_json()) + "\n")
        write_file([result], folder / CORNER_FILE)
        figures = {"pu_code": result.pu_code, "pd_code": result.pd_code,
                   "pull_up_ohm": 0.5 * result.corner.vdd / -np.interp(0.5 * result.corner.vdd, GRID,
                                                                        result.tables["pullup"]),
                   "pull_down_ohm": 0.5 * result.corner.vdd / np.interp(0.5 * result.corner.vdd, GRID,
                                                                        result.tables["pulldown"]),
                   "c_comp_ff": result.c_comp * 1e15}
    else:
        corners = limits_corners()
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
            runs = list(pool.map(lambda corner: signoff_corner(corner, args.folder), corners))
        path = write_file(runs, args.output, "bench/ibis_gen.py (make ibis)")
        for run in runs:
            print(f"{run.corner.name}: pu code {run.pu_code}, pd code {run.pd_code}, C_comp {run.c_comp * 1e15:.1f} fF")
        print(f"wrote {path}")
        figures = {}
    finished = os.times()
    figures["cpu_seconds"] = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
