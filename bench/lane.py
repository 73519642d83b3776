#!/usr/bin/env python3
"""Transistor lane: PRBS7 write and read through pads and channel at one corner."""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bench import blocks, deck, eye_plot, ibis_gen, stimulus, train  # noqa: E402
import matched_strobe.model as model  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure import capture, energy, eye, prbs  # noqa: E402

UI = 125e-12
TCK = 2 * UI
CYCLE = 4 * UI
BURST_BITS = 16
EDGE = 30e-12
JITTER_RMS = 1e-12
LAUNCH = (105e-12, 230e-12)
DRAM_VREF = 0.7
DECAP_UNIT = 100e-12
PREAMBLE_UI = stimulus.PREAMBLE_UI
# The on-die decoupling charges with a 0.42 ns time constant after the 300 ps supply ramp,
# so four cycles pass before the energy window opens.
WARMUP_CYCLES = 4
# the read gate stays open until the strobe path has carried the postamble to the demux
TAIL_CYCLES = 5
POWER_UP = 300e-12
# 2 ps against 1 ps: see the side-by-side runs in the README
STEP = 2e-12
# Steps a deck takes in turn when it stops on "timestep too small". The read slicers' decisions
# stall ngspice above 2 ps at tt and above 1.5 ps at ff (bench/step_probe.py), so the ff read
# deck starts at 1.5 ps. The sign-off voids a run that printed a stall, so a rerun only gives
# figures to look at.
STEPS = (2e-12, 1.5e-12, 1e-12)
FIRST_STEP = {("ff", "read"): 1.5e-12}
# channel delay at 4 GHz (bench/channel.py)
FLIGHT = 650e-12
# read gate ahead of the first preamble edge at the pads, in idle-low time
GATE_AHEAD = 5 * UI
GATE_AFTER = 5 * UI
# demux words are read this long after their clkdiv edge, while the gate is still open
WORD_SETTLE = UI
# Master-only deck: cycles to settle, then cycles whose mean power is taken. The fourth and
# fifth cycles after the supply ramp draw within 0.002% of the fifth to eighth at tt, ss and ff
# (run Q, schematic).
DLL_SETTLE_CYCLES = 3
DLL_MEASURED_CYCLES = 2
PARENTS = ["spice/pod_driver.sp", "spice/delay_line.sp", "spice/slave_line.sp", "spice/demux.sp"]
BENCH_PARTS = ["bench/channel.sp", "bench/dram.sp"]
SLICER_INPUT = "{instance}.sense_p"
# the logic bench's wait for bring-up, twice the specification's 8 us
TRAINING_WAIT_US = 16.0
SEEDS = {"dq": 0x5A, "aggressor1": 0x33, "aggressor2": 0x4C, "jitter_dq": 11, "jitter_dqs": 12}


@dataclass
class Codes:
    zq_pu: int
    zq_pd: int
    vref: int
    trim_rise: int
    trim_fall: int
    master: int
    k: int
    kw: int

    @property
    def read_slave(self):
        """Each strobe edge samples the bit two after its own, 2.5 UI later."""
        return (5 * self.master + 2) // 4 - self.k

    @property
    def write_slave(self):
        """The DQS pattern leaves one UI early, so 3/4 of the master code puts its edges in the eye."""
        return (3 * self.master + 2) // 4 - self.kw

    def check(self):
        for name in ("read_slave", "write_slave"):
            if not 0 <= getattr(self, name) <= deck.SLAVE_TOP_CODE:
                raise ValueError(f"the {name.replace('_', ' ')} code {getattr(self, name)} is outside 0..{deck.SLAVE_TOP_CODE}")


@dataclass
class Plan:
    bits: int
    bursts: int
    vdd: float
    cscale: float = 1.0

    @property
    def data_cycles(self):
        return self.bits // 4

    @property
    def stop(self):
        return (WARMUP_CYCLES + self.data_cycles + TAIL_CYCLES) * CYCLE


def lane_deck(title, header, netlist, folder):
    # Looser vntol and abstol took only 3.2 and 5.3% off the whole tt read and write decks (run Y in
    # doc/design_failures.rst), so the tolerances stay at the defaults.
    lane = deck.Deck(title, header, [netlist] + [ROOT / path for path in PARENTS + BENCH_PARTS], folder,
                     options="method=gear klu rshunt=1e10")
    lane.supplies(POWER_UP, package=True)
    lane.save(*[f"v(xdecap_{supply}{unit}.inner)" for supply, units in (("vdd", 2), ("vddq", 3)) for unit in range(units)])
    lane.add(f"Vdram_vddq dram_vddq 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})",
             f"Vaggressor_vddq aggressor_vddq 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})")
    return lane


def driver(lane, name, data, oe, odt, segments, codes, pad):
    controls = lane.levels(name, [oe, odt] + [int(segment < segments) for segment in range(6)])
    zq = lane.code(name, codes.zq_pu, 6) + " " + lane.code(name, codes.zq_pd, 6)
    lane.add(f"X{name} {data} {' '.join(controls)} {zq} {name}_core vdd vddq 0 pod_driver",
             f"X{name}_pad {pad} {name}_core vdd vddq 0 pad")


def serialiser_inputs(lane, name, words, launch_of_cycle, vdd):
    """d0..d3 of one serialiser: one nibble a 2 GHz cycle, launched after CK0 inside the RTL's window."""
    ramp = EDGE / 0.6
    for index in range(4):
        points, level = [(0.0, vdd * words[0][index])], words[0][index]
        for cycle, nibble in enumerate(words):
            if nibble[index] != level:
                start = cycle * CYCLE + launch_of_cycle(cycle)
                points += [(start, vdd * level), (start + ramp, vdd * nibble[index])]
                level = nibble[index]
        lane.buffered_pwl(f"{name}_d{index}", points)
    lane.add(f"X{name} {name}_d0 {name}_d1 {name}_d2 {name}_d3 ck0 ck90 ck180 ck270 {name}_out vdd 0 serialiser")


def nibbles(stream):
    return [tuple(stream[4 * cycle:4 * cycle + 4]) for cycle in range(len(stream) // 4)]


def strobe_stream(plan):
    """Write DQS bits by UI: idle low, a 2 tCK preamble, toggling through the data and one tCK after.

    The pattern leaves one UI ahead of the data, so with the write slave at 3/4 of the master
    code each rising DQS crossing lands in the middle of an even bit at every corner.
    """
    first = WARMUP_CYCLES * 4
    toggling = [1 - index % 2 for index in range(PREAMBLE_UI + plan.bits + 2)]
    stream = [0] * (first - PREAMBLE_UI - 1) + toggling
    return stream + [0] * ((WARMUP_CYCLES + plan.data_cycles + TAIL_CYCLES) * 4 - len(stream))


def launch_window(cycle):
    burst_cycles = BURST_BITS // 4
    return LAUNCH[((cycle - WARMUP_CYCLES) // burst_cycles) % 2] if cycle >= WARMUP_CYCLES else LAUNCH[0]


def write_deck(folder, header, netlist, plan, codes, data=None):
    vdd = plan.vdd
    lane = lane_deck("lane write: serialisers, drivers, write slave, channel, bench DRAM", header, netlist, folder)
    lane.save("i(vdram_vddq)")
    for phase in (0, 90, 180, 270):
        lane.clock(phase, f"ck{phase}")

    data = prbs.prbs7(plan.bits, SEEDS["dq"]) if data is None else list(prbs.bit_array(data, "data"))
    if len(data) != plan.bits:
        raise ValueError(f"{len(data)} data bits for a {plan.bits}-bit write")
    words = [(1, 1, 1, 1)] * WARMUP_CYCLES + nibbles(data) + [(1, 1, 1, 1)] * TAIL_CYCLES
    lane.add("* DQ serialiser and driver")
    serialiser_inputs(lane, "dq_serialiser", words, launch_window, vdd)
    driver(lane, "dq_driver", "dq_serialiser_out", 1, 0, 6, codes, "dq_pad")

    lane.add("* DQS serialiser, write slave, strobe split and drivers")
    serialiser_inputs(lane, "dqs_serialiser", nibbles(strobe_stream(plan)), launch_window, vdd)
    lane.delay_line("write_slave", "dqs_serialiser_out", "write_strobe", codes.write_slave, cell="slave_line")
    lane.add("Xwrite_split write_strobe write_strobe_t write_strobe_c vdd 0 strobe_split")
    driver(lane, "dqs_t_driver", "write_strobe_t", 1, 0, 6, codes, "dqs_t_pad")
    driver(lane, "dqs_c_driver", "write_strobe_c", 1, 0, 6, codes, "dqs_c_pad")

    lane.add("* channel, aggressors and bench DRAM",
             "Xchannel_dq dq_pad dram_dq aggressor1_near aggressor1_far aggressor2_near aggressor2_far channel_dq",
             "Xchannel_dqs_t dqs_t_pad dram_dqs_t channel_single",
             "Xchannel_dqs_c dqs_c_pad dram_dqs_c channel_single",
             "Xdram_dq dram_dq dram_vddq dram_termination",
             "Xdram_dqs_t dram_dqs_t dram_vddq dram_termination",
             "Xdram_dqs_c dram_dqs_c dram_vddq dram_termination")
    aggressors(lane, plan, "near", "far", first_bit=stream_start(plan))
    lane.save("v(vdd)", "v(vddq)", "v(dram_dq)", "v(dram_dqs_t)", "v(dram_dqs_c)", "v(dq_pad)", "v(dq_serialiser_out)",
              "v(write_strobe_t)")
    return lane.transient(STEP, plan.stop, "write.txt")


def stream_start(plan):
    """Nominal time of the first data bit at its source, the serialiser's first data window or the DRAM's first bit."""
    return (WARMUP_CYCLES + 1) * CYCLE


def aggressors(lane, plan, driven, terminated, first_bit):
    for number, seed in ((1, SEEDS["aggressor1"]), (2, SEEDS["aggressor2"])):
        bits = prbs.prbs7(plan.bits + 8, seed)
        points = stimulus.nrz_pwl(bits, UI, first_bit - 4 * UI, 0.0, plan.vdd, EDGE, idle=1)
        lane.add(stimulus.pwl_source(f"Baggressor{number}", f"aggressor{number}_src", points),
                 f"Xaggressor{number}_driver aggressor{number}_src aggressor{number}_{driven} aggressor_driver",
                 f"Xaggressor{number}_termination aggressor{number}_{terminated} aggressor_vddq aggressor_termination")


def read_deck(folder, header, netlist, plan, codes, gate_opens):
    vdd = plan.vdd
    lane = lane_deck("lane read: bench DRAM, channel, ODT, slicers, gated strobe, read slave, demux", header, netlist, folder)
    lane.clock(0, "ck0")

    lane.add("* bench DRAM: PRBS7 on DQ, edge-aligned DQS with preamble and postamble")
    first = stream_start(plan)
    data = prbs.prbs7(plan.bits, SEEDS["dq"])
    dq = stimulus.nrz_pwl(data, UI, first, 0.0, vdd, EDGE, jitter_rms=JITTER_RMS, seed=SEEDS["jitter_dq"], idle=1)
    strobe_t, strobe_c = stimulus.read_strobe_pwl(plan.bits, UI, first, 0.0, vdd, EDGE, jitter_rms=JITTER_RMS,
                                                  seed=SEEDS["jitter_dqs"])
    lane.add(stimulus.pwl_source("Bdram_dq", "dram_dq_src", dq),
             stimulus.pwl_source("Bdram_dqs_t", "dram_dqs_t_src", strobe_t),
             stimulus.pwl_source("Bdram_dqs_c", "dram_dqs_c_src", strobe_c),
             "Xdram_dq dram_dq_src dram_dq dram_driver",
             "Xdram_dqs_t dram_dqs_t_src dram_dqs_t dram_driver",
             "Xdram_dqs_c dram_dqs_c_src dram_dqs_c dram_driver",
             "Xchannel_dq dq_pad dram_dq aggressor1_near aggressor1_far aggressor2_near aggressor2_far channel_dq",
             "Xchannel_dqs_t dqs_t_pad dram_dqs_t channel_single",
             "Xchannel_dqs_c dqs_c_pad dram_dqs_c channel_single")
    aggressors(lane, plan, "far", "near", first_bit=first)

    lane.add("* pads with ODT")
    quiet = lane.level("odt", 0)
    driver(lane, "dq_odt", quiet, 0, 1, 4, codes, "dq_pad")
    driver(lane, "dqs_t_odt", quiet, 0, 1, 2, codes, "dqs_t_pad")
    driver(lane, "dqs_c_odt", quiet, 0, 1, 2, codes, "dqs_c_pad")

    lane.add("* Vref and slicers")
    lane.add(f"Xvref_dac {lane.code('vref_dac', codes.vref, 6)} vref vdd vddq 0 vref_dac")
    # The DAC is static long before a read, but from a zero start its 0.5 pF takes up to
    # 13 ns to settle at ss, so vref starts at its code's level.
    lane.add(f".ic v(vref)={(0.5 + 0.45 * codes.vref / 63) * vdd:.5g}")
    cal = lane.level("receive", 0)
    rise = " ".join(lane.levels("slicer_rise", blocks.trim_bits(codes.trim_rise)))
    fall = " ".join(lane.levels("slicer_fall", blocks.trim_bits(codes.trim_fall)))
    lane.add(f"Xslicer_rise dq_odt_core vref strobe_t {cal} {rise} decision_rise decision_rise_b vdd vddq 0 slicer",
             f"Xslicer_fall dq_odt_core vref strobe_c {cal} {fall} decision_fall decision_fall_b vdd vddq 0 slicer")

    lane.add("* gated strobe, read slave, strobe split")
    lane.buffered_pwl("read_gate", read_gate(plan, first, gate_opens))
    lane.add("Xdqs_receiver dqs_t_odt_core dqs_c_odt_core read_gate strobe_raw vdd vddq 0 dqs_receiver",
             f"Xstrobe_mux strobe_raw ck0 {cal} strobe_muxed vdd 0 strobe_mux")
    lane.delay_line("read_slave", "strobe_muxed", "strobe_delayed", codes.read_slave, cell="slave_line")
    lane.add("Xread_split strobe_delayed strobe_t strobe_c vdd 0 strobe_split")

    lane.add("* demux")
    lane.add("Xdemux_rise decision_rise strobe_t read_gate rise_q0 rise_q1 rise_clkdiv vdd 0 demux",
             "Xdemux_fall decision_fall strobe_c read_gate fall_q0 fall_q1 fall_clkdiv vdd 0 demux")
    lane.save(f"v({SLICER_INPUT.format(instance='xslicer_rise')})",
              "v(vdd)", "v(vddq)", "v(dq_pad)", "v(dq_odt_core)", "v(vref)", "v(strobe_t)", "v(strobe_c)",
              "v(decision_rise)", "v(decision_fall)", "v(rise_q0)", "v(rise_q1)", "v(rise_clkdiv)", "v(fall_q0)",
              "v(fall_q1)", "v(fall_clkdiv)", "v(read_gate)", "v(dqs_t_pad)", "v(dqs_c_pad)")
    return lane.transient(STEP, plan.stop, "read.txt")


def read_gate(plan, first, opens_ahead):
    """Opens `opens_ahead` before the first preamble edge reaches the pads and closes GATE_AFTER past the postamble.

    The gate also resets the demuxes, so it must stay open until the strobe path (2.5 UI)
    has carried the last postamble edge to them and the last word has been taken.
    """
    ramp = EDGE / 0.6
    preamble = first + FLIGHT - stimulus.PREAMBLE_UI * UI
    opens = preamble - opens_ahead
    closes = first + FLIGHT + (plan.bits + stimulus.POSTAMBLE_UI) * UI + GATE_AFTER
    return [(0.0, 0.0), (opens, 0.0), (opens + ramp, plan.vdd), (closes, plan.vdd), (closes + ramp, 0.0)]


def master_deck(folder, header, netlist, code, stop):
    """The master line at the lane's code with its detector, on a supply of its own, for the DLL's energy."""
    dll = deck.Deck("DLL energy: gated master line and detector at the lane's code", header,
                    [netlist] + [ROOT / path for path in PARENTS], folder, options="method=gear klu rshunt=1e10")
    dll.supplies(POWER_UP)
    dll.add(f"Vsupply_dll vdd_dll 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})")
    dll.save("i(vsupply_dll)", "v(detector)")
    dll.clock(0, "ck0")
    dll.clock(180, "ck180")
    enable = dll.level("dll", 1)
    dll.add("Xgate_master ck0 {0} master_in vdd_dll 0 clock_gate".format(enable),
            "Xgate_detector ck180 {0} detector_clock vdd_dll 0 clock_gate".format(enable))
    coarse, fine = deck.code_bits(code)
    dll.add(f"Xmaster master_in {' '.join(dll.levels('master', coarse + fine))} master_out vdd_dll 0 delay_line",
            "Xdetector master_out detector_clock vdd_dll detector vdd_dll 0 flop")
    return dll.transient(STEP, stop, "master.txt")


def bit_centre_estimate(time, volts, bits, threshold, start, span):
    """Coarse alignment: the middle of the longest run of bit-0 centres whose UI-spaced decisions best match."""
    centres, counts = [], []
    for centre in np.arange(start, start + span, UI / 8):
        instants = centre + UI * np.arange(len(bits))
        if instants[-1] > time[-1]:
            break
        decisions = (np.interp(instants, time, volts) > threshold).astype(np.uint8)
        centres.append(centre)
        counts.append(int(np.count_nonzero(decisions != bits)))
    if not centres:
        raise spice.SimulationError("the waveform is too short to hold the stream")
    best = np.asarray(counts) == min(counts)
    runs, first = [], None
    for index, hit in enumerate(list(best) + [False]):
        if hit and first is None:
            first = index
        elif not hit and first is not None:
            runs.append((index - first, first, index - 1))
            first = None
    _, low, high = max(runs)
    return (centres[low] + centres[high]) / 2


def signed_phase(instants, centre):
    phase = (np.asarray(instants) - centre) / UI
    return float(np.mean((phase + 0.5) % 1.0 - 0.5))


def measure_write(table, plan, folder):
    time, sent = table["time"], prbs.prbs7(plan.bits, SEEDS["dq"])
    dq = table["v(dram_dq)"]
    level = DRAM_VREF * plan.vdd
    strobe = table["v(dram_dqs_t)"] - table["v(dram_dqs_c)"]
    decisions = capture.write_bits(time, dq, strobe, level, stream_start(plan) - CYCLE, plan.bits)
    result = capture.compare_fixed(sent, decisions)

    centre = bit_centre_estimate(time, dq, sent, level, stream_start(plan), 2e-9)
    opening = eye.measure_eye(time, dq, sent, UI, centre - UI / 2, threshold=level)
    offsets = eye.strobe_offsets(time, strobe, opening.centre, UI, opening.centre - UI / 2,
                                 opening.centre + (plan.bits - 1) * UI)
    eye_plot.eye_png(time, dq, opening.centre, UI, 1, plan.bits - 1, folder / "eye_write.png",
                     f"write eye at the DRAM pad, {plan.bits} bits", level=level)
    return {"write_bit_errors": result.errors, "write_bits_checked": result.checked,
            "write_eye_mv": opening.height_v * 1e3, "write_eye_ui": opening.width_ui,
            "write_dqs_offset_rise_ui": offsets["rising"], "write_dqs_offset_fall_ui": offsets["falling"],
            "write_dqs_offset_ui": max(abs(offset) for offset in offsets.values())}


def measure_read(table, plan, slicer_node, folder, lags):
    """Read errors in the designed nibble order, the read eye at vref, both slicers' sampling offsets, and
    the edges of clkdiv and the strobe before the read gate opens.

    The offset is taken at each slicer's effective sampling instant, its clock pin's crossing
    plus the lag that the block runs measure between the two (lags, in seconds, by strobe node).
    """
    time, sent = table["time"], prbs.prbs7(plan.bits, SEEDS["dq"])
    words = {side: capture.demux_words(time, table["v(read_gate)"], table[f"v({side}_clkdiv)"], table[f"v({side}_q0)"],
                                       table[f"v({side}_q1)"], plan.vdd, WORD_SETTLE)
             for side in ("rise", "fall")}
    result = capture.compare_fixed(sent, capture.read_bits(words["rise"], words["fall"], plan.bits))

    slicer_in = table[f"v({slicer_node})"]
    level = float(np.median(table["v(vref)"]))
    centre = bit_centre_estimate(time, slicer_in, sent, level, stream_start(plan), 2e-9)
    opening = eye.measure_eye(time, slicer_in, sent, UI, centre - UI / 2, threshold=level)
    in_data = lambda instants: instants[(instants > opening.centre) & (instants < opening.centre + (plan.bits - 1) * UI)]
    offsets = [signed_phase(in_data(prbs.edges(time, table[f"v({node})"], plan.vdd / 2, rising=True) + lags[node]),
                            opening.centre)
               for node in ("strobe_t", "strobe_c")]
    sampling = sampling_offsets(*offsets)
    gated_edges, gated_peak = edges_before_gate(table, ("rise_clkdiv", "fall_clkdiv"), plan.vdd)
    strobe_edges, _ = edges_before_gate(table, ("strobe_t", "strobe_c"), plan.vdd)
    eye_plot.eye_png(time, slicer_in, opening.centre, UI, 1, plan.bits - 1, folder / "eye_read.png",
                     f"read eye at the slicer input, {plan.bits} bits", level=level, samples=offsets)
    return {"read_bit_errors": result.errors, "read_bits_checked": result.checked,
            "read_eye_mv": opening.height_v * 1e3, "read_eye_ui": opening.width_ui,
            "clkdiv_edges_before_gate": gated_edges, "clkdiv_before_gate_max_mv": gated_peak * 1e3,
            "strobe_edges_before_gate": strobe_edges, **sampling}


def edges_before_gate(table, nodes, vdd):
    """Crossings of half supply on the nodes, all counted together, from the deck's start until the
    read gate first opens (an edge at that instant counts), and the highest level they reach by then."""
    for name in ["time", "v(read_gate)"] + [f"v({node})" for node in nodes]:
        if name not in table:
            raise spice.SimulationError(f"the read table has no {name}")
    time, gate = table["time"], table["v(read_gate)"]
    if not np.all(np.isfinite(gate)) or gate[0] > vdd / 2:
        raise spice.SimulationError("the read gate does not start closed")
    opened = prbs.edges(time, gate, vdd / 2, rising=True)
    if not opened.size:
        raise spice.SimulationError("the read gate never opens")
    count, highest = 0, -np.inf
    for node in nodes:
        volts = table[f"v({node})"]
        rises, falls = capture.edges_between(time, volts, vdd / 2, time[0], opened[0])
        count += rises.size + falls.size
        highest = max(highest, float(np.max(volts[time <= opened[0]])))
    return count, highest


def sampling_offsets(rise, fall):
    """Each slicer's signed sampling offset from the eye centre in UI (late is positive), and the worse
    of the two in magnitude as sampling_offset_ui."""
    for side, value in (("rise", rise), ("fall", fall)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise spice.SimulationError(f"no sampling offset for the {side} slicer (got {value!r})")
    return {"sampling_offset_rise_ui": float(rise), "sampling_offset_fall_ui": float(fall),
            "sampling_offset_ui": max(abs(float(rise)), abs(float(fall)))}


def energy_window(plan):
    """From ahead of the write preamble and the read gate to just after the read gate closes."""
    start = stream_start(plan) - PREAMBLE_UI * UI - GATE_AHEAD + FLIGHT - UI
    stop = stream_start(plan) + FLIGHT + (plan.bits + stimulus.POSTAMBLE_UI) * UI + GATE_AFTER + 100e-12
    return min(start, stream_start(plan) - 6 * UI), stop


def supply_settling(tables, stop):
    """Largest change, in mV, of a die supply between the idle times just before the window and after it to the end.

    Any difference left between the two is the power-up still settling, because both sit
    outside the bursts.
    """
    worst = 0.0
    for table, start in tables:
        time = table["time"]
        for node in ("v(vdd)", "v(vddq)"):
            before = table[node][(time > start - 200e-12) & (time <= start)]
            after = table[node][time > stop]
            if not before.size or not after.size:
                raise spice.SimulationError(f"no {node} samples in the idle time around the energy window")
            worst = max(worst, abs(before.mean() - after.mean()) * 1e3)
    return worst


def decap_charge(tables, plan, start, stop):
    """Energy in joules that the on-die decoupling still takes up inside the window (its charge change times VDD)."""
    total = 0.0
    for table in tables:
        time = table["time"]
        for supply, units in (("vdd", 2), ("vddq", 3)):
            for unit in range(units):
                across = table[f"v({supply})"] - table[f"v(xdecap_{supply}{unit}.inner)"]
                change = np.interp(stop, time, across) - np.interp(start, time, across)
                total += DECAP_UNIT * plan.cscale * change * plan.vdd
    return total


def lane_energy(write, read, master, plan):
    start, stop = energy_window(plan)
    parts = {}
    for name, table, sources in (("write", write, ("vsupply_vdd", "vsupply_vddq", "vdram_vddq")),
                                 ("read", read, ("vsupply_vdd", "vsupply_vddq"))):
        for source in sources:
            parts[f"{name}_{source}"] = energy.energy(table["time"], -table[f"i({source})"], plan.vdd, start, stop)

    # The master line is static at its code, so its power is periodic in CK0: the mean over
    # whole clock cycles, once settled, is charged to both decks' windows.
    settled = POWER_UP + DLL_SETTLE_CYCLES * CYCLE
    measured = DLL_MEASURED_CYCLES * CYCLE
    power = energy.energy(master["time"], -master["i(vsupply_dll)"], plan.vdd, settled, settled + measured) / measured
    parts["dll"] = 2 * power * (stop - start)
    return parts, (start, stop)


def simulate(name, text, folder, stop, first=STEP):
    """Table and step of one deck, run at `first` and, each time it stalls on a time step too
    small, once more at the next smaller step of STEPS.

    A stall falls on whichever slicer decision meets the step grid at the wrong phase, so it
    moves with any change to the deck; see doc/design_failures.rst.
    """
    built = f"tran {STEP:.3g} {stop:.6g} 0 {STEP:.3g} uic"
    if built not in text:
        raise spice.SimulationError(f"{name}: no transient line at the {STEP * 1e12:g} ps step to change")
    for step in [step for step in STEPS if step <= first]:
        try:
            spice.run(text.replace(built, f"tran {step:.3g} {stop:.6g} 0 {step:.3g} uic"), folder, name)
            return spice.read_table(folder / f"{name}.txt", stop=stop), step
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
            print(f"{name} deck stalled at a {step * 1e12:g} ps step ({error})")
    raise spice.SimulationError(f"{name} deck stalled at every step down to {STEPS[-1] * 1e12:g} ps")


def trained_codes(header, netlist, folder, allow_error=False):
    """Block runs at the corner, the model's read eye, and the logic's bring-up on both."""
    run = blocks.Run(header, netlist, folder / "blocks", jobs=3)
    measured = blocks.measure(run)
    print(f"block_decks = {len(list(run.folder.rglob('*.cpu')))}")
    corner = header.read_text().splitlines()[0].lstrip("* ").split()[0]
    parameters = blocks.interface(measured, corner, run.vdd, f"bench/blocks.py on transistors at {corner} (schematic)")
    # The model's driver comes from this corner's own IBIS file, read back as any IBIS user would.
    parameters["ibis_file"] = str(ibis_gen.write_file([measured["ibis"]], folder / ibis_gen.CORNER_FILE))
    parameters["read_eye"] = model.plant_eye(parameters)
    (folder / "blocks.json").write_text(json.dumps(parameters, indent=1) + "\n")
    result = train.train(parameters, folder / "train", allow_error=allow_error)
    return parameters, measured, result


def sampling_lags(measured):
    """Seconds from each strobe node's crossing to its slicer's effective sampling instant, from the block runs."""
    pins = measured["read_clock_pin_ps"]
    return {"strobe_t": measured["strobe_insertion_rise_ps"] * 1e-12 - pins["strobe_t"],
            "strobe_c": measured["strobe_insertion_fall_ps"] * 1e-12 - pins["strobe_c"]}


def codes_of(result):
    trims = {side: int(result.get(side, result.get("trim"))) for side in ("trim_rise", "trim_fall")}
    codes = Codes(**trims, **{name: int(result[name]) for name in ("zq_pu", "zq_pd", "vref", "master", "k", "kw")})
    codes.check()
    if (codes.read_slave, codes.write_slave) != (int(result["read_slave"]), int(result["write_slave"])):
        raise ValueError(f"the logic's slave codes {result['read_slave']}, {result['write_slave']} differ from the "
                         f"lane's rule ({codes.read_slave}, {codes.write_slave})")
    return codes


def model_figures(parameters, result):
    train_us = result["train_us"]
    if result["error"]:
        # Bring-up never completed, so it is printed as the whole time the bench waits for it.
        print(f"training ended in error {result['error']:#04x} at {train_us:.3g} us and never completed; "
              f"train_us is printed as the bench's {TRAINING_WAIT_US:g} us wait")
        print("no trained sampling point, so no timing margin is printed")
        return {"train_us": TRAINING_WAIT_US, "training_error": result["error"]}

    codes = codes_of(result)
    margin = model.margin_ui(parameters, codes.read_slave, codes.vref, (codes.trim_rise, codes.trim_fall))
    figures = {"train_us": train_us, "training_error": result["error"], "margin_ui": margin["margin_ui"],
               "margin_setup_ui": margin["setup_ui"], "margin_hold_ui": margin["hold_ui"],
               "margin_window_ui": margin["window_ui"], "margin_sampling_offset_ui": margin["sampling_offset_ui"],
               "margin_height_mv": margin["height_mv"]}
    print(f"timing margin at {margin['ber']:g} (model estimate) about the trained sampling point (read slave "
          f"{codes.read_slave}, Vref code {codes.vref}, trims {codes.trim_rise} and {codes.trim_fall}), worst on the "
          f"{margin['slicer']} slicer with the neighbours {margin['crosstalk']}: noise {margin['noise_mv']:g} mV rms, "
          f"random jitter {margin['random_jitter_ps']:.3g} ps rms, dual-Dirac {margin['deterministic_jitter_ps']:.3g} ps "
          f"(DLL step {margin['dll_step_ps']:.3g} ps + DCD {margin['dcd_ps']:g} ps from {margin['dcd_source']})")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--model", action="store_true", help="stop after the block runs, the model and the training")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")
    if args.bits % BURST_BITS:
        parser.error("bits must be whole BL16 bursts")

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    plan = Plan(args.bits, args.bits // BURST_BITS, deck.corner_vdd(header), deck.corner_param(header, "cscale"))
    started = os.times()

    parameters, measured, result = trained_codes(header, netlist, folder, allow_error=args.model)
    if args.model:
        figures = model_figures(parameters, result)
        if not result["error"]:
            figures |= {f"code_{name}": value for name, value in dataclasses.asdict(codes_of(result)).items()}
        report(figures, started)
        return 0

    codes = codes_of(result)
    corner = parameters["corner"]
    gate_ahead = float(result["gate_ahead_ps"]) * 1e-12
    print("codes from the logic's bring-up on this corner's block runs and model")
    for name, value in dataclasses.asdict(codes).items():
        print(f"code_{name} = {value}")
    print(f"code_read_slave = {codes.read_slave}")
    print(f"code_write_slave = {codes.write_slave}")
    print(f"gate_ahead_ps = {gate_ahead * 1e12:.6g}")

    dll_stop = POWER_UP + (DLL_SETTLE_CYCLES + DLL_MEASURED_CYCLES) * CYCLE
    runs = {"write": (write_deck(folder / "write", header, netlist, plan, codes), plan.stop),
            "read": (read_deck(folder / "read", header, netlist, plan, codes, gate_ahead), plan.stop),
            "master": (master_deck(folder / "master", header, netlist, codes.master, dll_stop), dll_stop)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(simulate, name, text, folder / name, stop, FIRST_STEP.get((corner, name), STEP))
                   for name, (text, stop) in runs.items()}
        results = {name: future.result() for name, future in futures.items()}
    tables = {name: table for name, (table, _) in results.items()}
    for name, (_, step) in results.items():
        print(f"{name}_step_ps = {step * 1e12:g}")
        counts = spice.devices(folder / name)
        print(f"{name}_transistors = {counts['transistors']}")
        print(f"{name}_transistors_simulated = {counts['transistors_simulated']}")

    figures = measure_write(tables["write"], plan, folder)
    figures |= measure_read(tables["read"], plan, SLICER_INPUT.format(instance="xslicer_rise"), folder,
                            sampling_lags(measured))
    parts, (start, stop) = lane_energy(tables["write"], tables["read"], tables["master"], plan)
    figures["energy_pj_per_bit"] = energy.energy_per_bit(parts, 2 * plan.bits)
    for name, share in energy.breakdown(parts, 2 * plan.bits).items():
        figures[f"energy_{name.replace('vsupply_', '')}_pj_per_bit"] = share
    figures["dll_energy_pj"] = parts["dll"] * 1e12
    figures["energy_window_ns"] = (stop - start) * 1e9
    figures["supply_settling_mv"] = supply_settling([(tables["write"], start), (tables["read"], start)], stop)
    figures["decap_charge_pj"] = decap_charge([tables["write"], tables["read"]], plan, start, stop) * 1e12
    figures["bit_errors"] = figures["write_bit_errors"] + figures["read_bit_errors"]
    figures["bits_checked"] = figures["write_bits_checked"] + figures["read_bits_checked"]

    bits = prbs.prbs7(plan.bits, SEEDS["dq"])
    write_height, write_width = model.write_eye(parameters, bits)
    alignment = model.write_alignment(parameters)
    read_height, read_width = model.read_eye(parameters, bits, parameters["vref_v"][codes.vref])
    figures |= {"model_write_dq_lag_ps": alignment["dq_lag_ps"], "model_write_pin_lag_ps": alignment["pin_lag_ps"],
                "model_write_eye_mv": write_height * 1e3, "model_write_eye_ui": write_width,
                "model_read_eye_mv": read_height * 1e3, "model_read_eye_ui": read_width,
                "write_height_ratio": write_height * 1e3 / figures["write_eye_mv"],
                "write_width_ratio": write_width / figures["write_eye_ui"],
                "read_height_ratio": read_height * 1e3 / figures["read_eye_mv"],
                "read_width_ratio": read_width / figures["read_eye_ui"]}
    report(figures, started, bits=2 * plan.bits)
    return 0


def report(figures, started, bits=None):
    finished = os.times()
    figures["cpu_seconds"] = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    if bits:
        figures["cpu_seconds_per_bit"] = figures["cpu_seconds"] / bits
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
