"""Vref code and slicer trim code at a corner, found on transistors."""

import re
from pathlib import Path

import numpy as np

from bench import dll_search, stimulus
from bench.blocks import CLOCK_DRIVER, decision, trim_bits, vref_bits  # noqa: F401
from matched_strobe import spice

VREF_BITS = 6
VREF_TOP = (1 << VREF_BITS) - 1
TRIM_BITS = 4
TRIM_LIMIT = (1 << TRIM_BITS) - 1
SLICER_INPUT = "{instance}.sense_p"

CLOCK_PERIOD = 250e-12
CLOCK_EDGE = 20e-12
FIRST_EDGE = 150e-12
TRIM_CYCLES = 4
WARMUP_CYCLES = 2
SUPPLY_RAMP = 50e-12
PAD_OHMS = 24
PAD_FARADS = 200e-15
VREF_OHMS = 3000
VREF_FARADS = 0.5e-12
TIME_STEP = 1e-12
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

class SearchError(RuntimeError):
    pass


def deck_head(title, header_path, block_files, folder, ramp=False):
    """Title, corner header, wire parameter, blocks, kit buffer and the supplies, ramped from zero if asked."""
    header_path = Path(header_path).resolve()
    block_files = [Path(path).resolve() for path in block_files]
    lines = [f"* {title}", f".include {header_path}"]
    if not re.search(r"(?im)^\.param\b.*\bwire\s*=", header_path.read_text()):
        lines.append(".param wire=1")
    lines += [f".include {path}" for path in block_files]
    if not dll_search.defines(block_files, dll_search.KIT_BUFFER):
        Path(folder).mkdir(parents=True, exist_ok=True)
        buffer_file = Path(folder) / f"{dll_search.KIT_BUFFER}.sp"
        buffer_file.write_text(dll_search.kit_cell(dll_search.KIT_BUFFER))
        lines.append(f".include {buffer_file.resolve()}")
    supply = f"pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})" if ramp else "{vdd}"
    lines += [f"Vvdd vdd 0 {supply}", f"Vvddq vddq 0 {supply}", f"Vlevel_high level_high 0 {supply}",
              "Vlevel_low level_low 0 0"]
    return lines


def static_inputs(names, values):
    return [f"Xlevel_{name} 0 vdd {'level_high' if value else 'level_low'} {name} {dll_search.KIT_BUFFER}"
            for name, value in zip(names, values)]


# Vref

def vref_deck(header_path, block_files, folder, code):
    names = [f"code{bit}" for bit in range(VREF_BITS)]
    lines = deck_head(f"vref_dac operating point at code {code}", header_path, block_files, folder)
    lines += static_inputs(names, vref_bits(code))
    lines += [f"Xdac {' '.join(names)} vref vdd vddq 0 vref_dac",
              ".control", "op", 'echo "vref_volts $&v(vref)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vref_volts(header_path, block_files, folder, code):
    log = spice.run(vref_deck(header_path, block_files, folder, code), folder, f"vref_code{code}")
    found = re.findall(rf"^vref_volts ({NUMBER})\s*$", log, re.M)
    if len(found) != 1:
        raise spice.SimulationError(f"the operating point at Vref code {code} reported no vref")
    return float(found[0])


def find_vref_code(header_path, block_files, folder, target_volts):
    """The Vref code whose simulated output (.op) is nearest target_volts.

    Bits are set from the top while the output stays at or below the target, and the last
    code is then compared with the next one up. Raises when a run fails or the code ends at
    0 or 63, because the ladder then does not cover the target at this corner.
    """
    folder = Path(folder)
    seen = {}

    def volts(code):
        if code not in seen:
            seen[code] = vref_volts(header_path, block_files, folder, code)
        return seen[code]

    code = 0
    for bit in reversed(range(VREF_BITS)):
        trial = code | 1 << bit
        if volts(trial) <= target_volts:
            code = trial

    # nearer of the two codes around the target
    if code < VREF_TOP and abs(volts(code + 1) - target_volts) < abs(volts(code) - target_volts):
        code += 1
    if code in (0, VREF_TOP):
        raise SearchError(f"Vref code {code} for {target_volts:.4g} V sits at a limit of the ladder")
    return code


# slicer trim

def slicer_deck(header_path, block_files, folder, vref_volts, trim_code, cal, differences, title):
    """One slicer clocked at 4 GHz, one input difference a cycle.

    inn is vref through the DAC's output resistance and decoupling. inp is the ODT-terminated pad
    at vref plus the cycle's difference, changed while the clock is low. In cal mode the pad is
    held at VDDQ instead, as the idle ODT holds it, so the series switch must isolate it.
    """
    names = [f"trim{bit}" for bit in range(TRIM_BITS)] + ["trim_sign", "cal"]
    # The run starts from zero with the supplies ramped, because at ff the operating point of
    # the kit buffers often fails to converge. vref starts at its level.
    lines = deck_head(title, header_path, block_files, folder, ramp=True)
    lines += static_inputs(names, trim_bits(trim_code) + [cal])

    ramp = CLOCK_EDGE / 0.6
    width = CLOCK_PERIOD / 2 - ramp
    lines += [CLOCK_DRIVER,
              f"Vclock clock_src 0 pulse(0 {{vdd}} {FIRST_EDGE:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {CLOCK_PERIOD:.6g})",
              "Xclock clock_src clk vdd 0 slicer_clock_driver", "Cclock clk 0 0.5f"]

    if cal:
        lines.append(f"Vpad pad_src 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})")
    else:
        points, level = [(0.0, vref_volts + differences[0])], vref_volts + differences[0]
        for cycle, difference in enumerate(differences[1:], start=1):
            change = FIRST_EDGE + (cycle - 0.5) * CLOCK_PERIOD + 20e-12
            points += [(change, level), (change + 10e-12, vref_volts + difference)]
            level = vref_volts + difference
        lines.append(stimulus.pwl_source("Vpad", "pad_src", points))
    lines += [f"Rpad pad_src pad {PAD_OHMS}", f"Cpad pad 0 {PAD_FARADS:.4g}",
              f"Vref vref_src 0 {vref_volts:.6g}", f"Rref vref_src vref {VREF_OHMS}",
              f"Cref vref 0 {{{VREF_FARADS:.4g}*cscale}}",
              f"Xslicer pad vref clk cal {' '.join(names[:-1])} q qb vdd vddq 0 slicer",
              "Cq q 0 1f", "Cqb qb 0 1f",
              f".ic v(vref)={vref_volts:.6g} v(pad)={vref_volts + differences[0] if not cal else 0:.6g}"]
    stop = FIRST_EDGE + len(differences) * CLOCK_PERIOD
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g} uic",
              "wrdata decisions.txt v(clk) v(q) v(qb)", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def decisions(header_path, block_files, folder, vref_volts, trim_code, cal=1, differences=None, name=None):
    """q of each clock cycle, read late in its evaluation phase: 1, 0, or 0.5 where q and qb have
    not yet parted (a metastable decision on an input within a fraction of a millivolt of the threshold)."""
    differences = [0.0] * TRIM_CYCLES if differences is None else list(differences)
    differences = differences[:1] * WARMUP_CYCLES + differences
    folder = Path(folder)
    name = name or f"trim{trim_code:+d}"
    deck, stop = slicer_deck(header_path, block_files, folder / name, vref_volts, trim_code, cal, differences,
                             f"slicer at trim code {trim_code}, cal {cal}")
    spice.run(deck, folder / name, name)
    table = spice.read_table(folder / name / "decisions.txt", stop=stop)
    time, q, qb = table["time"], table["v(q)"], table["v(qb)"]
    supply = float(np.max(table["v(clk)"]))
    found = []
    for cycle in range(len(differences)):
        sample = FIRST_EDGE + cycle * CLOCK_PERIOD + 0.45 * CLOCK_PERIOD
        high, low = np.interp(sample, time, q), np.interp(sample, time, qb)
        found.append(decision(high, low, supply))
    return found[WARMUP_CYCLES:]


def find_trim_code(header_path, block_files, folder, vref_volts):
    """Signed trim code of one slicer in cal mode, by a binary search as the logic runs it.

    Each step runs a few clock cycles with both inputs at vref and keeps the majority of q. The
    result is the lowest code at which q reads 0, so the threshold lies between it and the code
    below. Raises when a run fails or the code ends at -15 or +15.
    """
    low, high = -TRIM_LIMIT, TRIM_LIMIT
    while low < high:
        middle = (low + high) // 2
        votes = decisions(header_path, block_files, folder, vref_volts, middle)
        if 2 * sum(votes) < len(votes):
            high = middle
        else:
            low = middle + 1
    if abs(low) == TRIM_LIMIT:
        raise SearchError(f"trim code {low:+d} sits at a limit of the trim range")
    return low


def slicer_threshold(header_path, block_files, folder, vref_volts, trim_code, span=0.08, coarse=2e-3, fine=0.25e-3):
    """Input-referred threshold (inp - inn, volts) at a trim code, from two input staircases.

    A coarse staircase over +-span finds the step, a fine one around it sets the value from
    the share of cycles that read 0. Raises when the staircase does not start at 0 and end at 1.
    """
    def staircase(start, stop, step, name):
        count = int(round((stop - start) / step)) + 1
        levels = start + step * np.arange(count)
        found = np.array(decisions(header_path, block_files, folder, vref_volts, trim_code, 0, levels, name))
        if found[0] != 0 or found[-1] != 1:
            raise SearchError(f"the threshold at trim code {trim_code} is outside {start:.4g}..{stop:.4g} V")
        return start + step * (np.sum(1 - found) - 0.5)

    rough = staircase(-span, span, coarse, f"coarse{trim_code:+d}")
    return staircase(rough - 2 * coarse, rough + 2 * coarse, fine, f"fine{trim_code:+d}")
