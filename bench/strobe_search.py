"""Strobe placement on transistors: the read slave offset K and the write slave offset Kw."""

import concurrent.futures
from pathlib import Path

import numpy as np

from bench import blocks, dll_search
from matched_strobe import spice
from matched_strobe.measure import prbs

PERIOD = 500e-12
FIRST = 200e-12
EDGES_MEASURED = 2


def _transient(stop, wrfile, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:.6g} 0 1p",
            f"wrdata {wrfile} " + " ".join(vectors), ".endc", ".end"]


def _slicer_loads(vdd):
    """Two slicers, one on each strobe phase, as in the lane."""
    names = ["load_trim0", "load_trim1", "load_trim2", "load_trim3", "load_trim_sign", "load_cal"]
    lines = dll_search.static_inputs(names, [0] * len(names))
    trims = " ".join(names[:5])
    lines += [f"Vload_in load_in 0 {0.7 * vdd:.4g}", f"Vload_ref load_ref 0 {0.7 * vdd:.4g}",
              f"Xload_rise load_in load_ref strobe_t load_cal {trims} load_q1 load_qb1 vdd vdd 0 slicer",
              f"Xload_fall load_in load_ref strobe_c load_cal {trims} load_q2 load_qb2 vdd vdd 0 slicer"]
    return lines


def read_path_delay(header, files, folder, code, vdd):
    """DQS pad crossing to the slicers' clock edges through receiver, strobe_mux, read slave and split."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = dll_search.deck_head(f"read strobe path at slave code {code}", header, files, folder)
    lines += blocks.strobe_pair(vdd, FIRST, PERIOD / 2)
    lines += dll_search.static_inputs(["gate", "cal"], [1, 0])
    lines += ["Vvddq vddq 0 {vdd}", "Vck ck 0 0",
              "Xreceiver dqs_t dqs_c gate strobe_raw vdd vddq 0 dqs_receiver",
              "Xmux strobe_raw ck cal strobe_muxed vdd 0 strobe_mux"]
    lines += dll_search.line_instance("slave", "strobe_muxed", "strobe_delayed", code)
    lines += ["Xsplit strobe_delayed strobe_t strobe_c vdd 0 strobe_split"] + _slicer_loads(vdd)
    stop = FIRST + (EDGES_MEASURED + 2) * PERIOD / 2 + code * 1.5e-12 + 400e-12
    lines += _transient(stop, f"read{code}.txt", ["v(dqs_t)", "v(dqs_c)", "v(strobe_t)", "v(strobe_c)"])
    spice.run("\n".join(lines), folder, f"read{code}")
    delays = blocks.crossing_delays(spice.read_table(folder / f"read{code}.txt", stop=stop), vdd, EDGES_MEASURED)
    return float(np.mean(list(delays.values())))


def write_path_delay(header, files, folder, code, vdd):
    """Write slave input to the DQS_t/DQS_c crossing at the split, loaded by two predrivers."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = dll_search.deck_head(f"write strobe path at slave code {code}", header, files, folder)
    lines += dll_search.clock_phase(0, "strobe_in")
    lines += dll_search.line_instance("slave", "strobe_in", "strobe_delayed", code)
    lines += ["Xsplit strobe_delayed strobe_t strobe_c vdd 0 strobe_split"]
    controls = ["oe", "odt"] + [f"seg{segment}" for segment in range(6)]
    lines += dll_search.static_inputs(controls, [1, 0] + [1] * 6)
    segments = " ".join(controls[2:])
    gates = " ".join(f"{{side}}_pu{segment} " for segment in range(6)) + " ".join(f"{{side}}_pd{segment}" for segment in range(6))
    for side, node in (("t", "strobe_t"), ("c", "strobe_c")):
        lines.append(f"Xpredriver_{side} {node} oe odt {segments} {gates.format(side=side)} vdd 0 predriver")
    stop = dll_search.FIRST_EDGE + 3 * PERIOD + code * 1.5e-12
    lines += _transient(stop, f"write{code}.txt", ["v(strobe_in)", "v(strobe_t)", "v(strobe_c)"])
    spice.run("\n".join(lines), folder, f"write{code}")
    table = spice.read_table(folder / f"write{code}.txt", stop=stop)
    time = table["time"]
    start = prbs.edges(time, table["v(strobe_in)"], vdd / 2, rising=True)
    cross = prbs.edges(time, table["v(strobe_t)"] - table["v(strobe_c)"], 0.0, rising=True)
    if len(start) < 2 or len(cross) < 2:
        raise spice.SimulationError("write strobe path: too few edges")
    return float(cross[cross > start[1]][0] - start[1])


def _settle_code(delay_at, target, first_guess):
    """Secant steps on the slave code until the path delay is within half an LSB of target."""
    low, high = 0, dll_search.TOP_CODE
    code_a, delay_a = 0, delay_at(0)
    if delay_a > target:
        return 0, delay_a
    code_b = min(max(first_guess, 1), high)
    delay_b = delay_at(code_b)
    for _ in range(4):
        slope = (delay_b - delay_a) / (code_b - code_a)
        if slope <= 0:
            raise spice.SimulationError("slave delay does not rise with its code")
        code = int(round(code_b + (target - delay_b) / slope))
        code = min(max(code, low), high)
        if code == code_b:
            break
        code_a, delay_a, code_b = code_b, delay_b, code
        delay_b = delay_at(code_b)
        if abs(delay_b - target) < slope / 2:
            break
    return code_b, delay_b


def find_k(header, files, folder, master, ui, vdd=None, lsb=0.75e-12):
    """K and Kw for the master code found at this corner.

    The read strobe edge samples the bit after the one it starts, so the path from the DQS
    pad to the slicer clock must be 1.5 UI. The write DQS must lead its pad by half a UI
    against DQ; that is 0.5 UI plus whole UIs, since one UI more only swaps DQS_t and DQS_c.
    """
    vdd = vdd if vdd is not None else dll_search.corner_vdd(header)
    folder = Path(folder)

    def read_side():
        code, _ = _settle_code(lambda code: read_path_delay(header, files, folder, code, vdd), 1.5 * ui, int(0.75 * master))
        return round(0.75 * master) - code

    def write_side():
        delay_zero = write_path_delay(header, files, folder, 0, vdd)
        target = 0.5 * ui
        while delay_zero > target:
            target += ui
        quarters = 1 if target < ui else 3
        code, _ = _settle_code(lambda code: write_path_delay(header, files, folder, code, vdd), target,
                               int((target - delay_zero) / lsb))
        return round(quarters / 4 * master) - code, quarters

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        read, write = pool.submit(read_side), pool.submit(write_side)
        k, (kw, quarters) = read.result(), write.result()
    return k, kw, quarters
