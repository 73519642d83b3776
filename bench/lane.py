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

from bench import dll_search, eye_plot, receive_search, stimulus, strobe_search, zq_search  # noqa: E402
from matched_strobe import spice  # noqa: E402
from matched_strobe.measure import energy, eye, prbs  # noqa: E402

UI = 125e-12
TCK = 2 * UI
CYCLE = 4 * UI
BURST_BITS = 16
EDGE = 30e-12
CLOCK_EDGE = 20e-12
JITTER_RMS = 1e-12
LAUNCH = (105e-12, 230e-12)
DECAP_VDD = 200e-12
DECAP_VDDQ = 300e-12
DRAM_VREF = 0.7
WARMUP_CYCLES = 3
POWER_UP = 300e-12
# An ideal source straight into the kit buffer's parasitic network stalls the time step.
SOURCE_OHMS = 100
# channel delay at 4 GHz (bench/channel.py), where the trained read gate sits
FLIGHT = 650e-12
PARENTS = ["spice/pod_driver.sp", "spice/delay_line.sp", "spice/demux.sp"]
BENCH_PARTS = ["bench/channel.sp", "bench/dram.sp"]
SEEDS = {"dq": 0x5A, "aggressor1": 0x33, "aggressor2": 0x4C, "jitter_dq": 11, "jitter_dqs": 12}


@dataclass
class Codes:
    zq_pu: int
    zq_pd: int
    vref: int
    trim: int
    master: int
    k: int
    kw: int
    write_quarters: int = 1

    @property
    def read_slave(self):
        return min(max(round(0.75 * self.master) - self.k, 0), dll_search.TOP_CODE)

    @property
    def write_slave(self):
        return min(max(round(self.write_quarters / 4 * self.master) - self.kw, 0), dll_search.TOP_CODE)


@dataclass
class Plan:
    bits: int
    bursts: int
    vdd: float

    @property
    def data_cycles(self):
        return self.bits // 4

    @property
    def stop(self):
        return (WARMUP_CYCLES + self.data_cycles + 5) * CYCLE


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


class Deck:
    """Text of one lane deck, built from the corner header, the cells and the bench parts."""

    def __init__(self, title, header, netlist, vdd):
        self.lines = [f"* {title}", f".include {header}", f".include {netlist}"]
        self.lines += [f".include {ROOT / path}" for path in PARENTS + BENCH_PARTS]
        self.lines += [".param wire=1", ".option method=gear klu rshunt=1e10"]
        self.vdd = vdd
        self.saved = []
        self.buffers = 0

    def add(self, *lines):
        self.lines.extend(lines)

    def supplies(self):
        # The decks hold hundreds of flops and latches whose operating point ngspice cannot
        # find, so every supply and level ramps up from zero and the transient starts with uic.
        ramp = f"pwl(0 0 {POWER_UP:.6g} {{vdd}})"
        self.add("* supplies through the package, ramped up",
                 f"Vsupply_vdd vdd_board 0 {ramp}", "Xpkg_vdd vdd_board vdd package_supply",
                 f"Vsupply_vddq vddq_board 0 {ramp}", "Xpkg_vddq vddq_board vddq package_supply",
                 f"Cdecap_vdd vdd decap_vdd {DECAP_VDD * 1e12:g}p", "Rdecap_vdd decap_vdd 0 0.5",
                 f"Cdecap_vddq vddq decap_vddq {DECAP_VDDQ * 1e12:g}p", "Rdecap_vddq decap_vddq 0 0.5",
                 f"Vlevel_high level_high 0 {ramp}", "Vlevel_low level_low 0 0")
        self.saved += ["i(vsupply_vdd)", "i(vsupply_vddq)"]

    def static(self, node, value):
        """A static code bit from an ideal level through a kit buffer."""
        level = "level_high" if value else "level_low"
        self.buffers += 1
        self.add(f"Rcode{self.buffers} {level} {node}_level {SOURCE_OHMS}",
                 f"Xcode{self.buffers} 0 vdd {node}_level {node} BUFx2_ASAP7_75t_R")

    def static_bus(self, prefix, code, width):
        for bit, value in enumerate(bits_of(code, width)):
            self.static(f"{prefix}{bit}", value)

    def thermometer_bus(self, prefix, units):
        for bit in range(16):
            self.static(f"{prefix}{bit}", int(bit < units))

    def buffered_pwl(self, node, points):
        """A bench-driven logic input: an ideal PWL through a kit buffer."""
        self.add(stimulus.pwl_source(f"V{node}_src", f"{node}_src", points))
        self.buffers += 1
        self.add(f"Rdrive{self.buffers} {node}_src {node}_level {SOURCE_OHMS}",
                 f"Xdrive{self.buffers} 0 vdd {node}_level {node} BUFx2_ASAP7_75t_R")

    def clocks(self, phases):
        for phase in phases:
            delay = phase / 360 * CYCLE
            ramp = CLOCK_EDGE / 0.6
            width = CYCLE / 2 - ramp
            self.add(f"Vck{phase} ck{phase}_src 0 pulse(0 {{vdd}} {delay:.6g} {ramp:.6g} {ramp:.6g} {width:.6g} {CYCLE:.6g})",
                     f"Rck{phase} ck{phase}_src ck{phase}_in 50",
                     f"Xclock_buffer{phase} ck{phase}_in ck{phase} vdd 0 clock_buffer")

    def delay_line(self, name, source, out, code):
        coarse, fine = dll_search.code_bits(code)
        for bit, value in enumerate(coarse):
            self.static(f"{name}_coarse{bit}", value)
        for bit, value in enumerate(fine):
            self.static(f"{name}_fine{bit}", value)
        ports = " ".join([f"{name}_coarse{bit}" for bit in range(6)] + [f"{name}_fine{bit}" for bit in range(16)])
        self.add(f"X{name} {source} {ports} {out} vdd 0 delay_line")

    def master(self, code):
        """The master line at its code with its phase detector on the gated CK180."""
        self.add("* master line and detector")
        self.static("master_enable", 1)
        self.add("Xgate_master ck0 master_enable master_in vdd 0 clock_gate",
                 "Xgate_detector ck180 master_enable detector_clock vdd 0 clock_gate")
        self.delay_line("master", "master_in", "master_out", code)
        self.add("Xdetector master_out detector_clock vdd detector vdd 0 flop")
        self.saved += ["v(detector)"]

    def driver(self, name, data, oe, odt, segments, codes, pad):
        self.static(f"{name}_oe", oe)
        self.static(f"{name}_odt", odt)
        for segment in range(6):
            self.static(f"{name}_seg{segment}", int(segment < segments))
        seg = " ".join(f"{name}_seg{segment}" for segment in range(6))
        self.add(f"X{name} {data} {name}_oe {name}_odt {seg} {zq_ports('zq_pu')} {zq_ports('zq_pd')} {name}_core vdd vddq 0 pod_driver",
                 f"X{name}_pad {pad} {name}_core vdd vddq 0 pad")

    def zq(self, codes):
        self.static_bus("zq_pu", codes.zq_pu, 6)
        self.static_bus("zq_pd", codes.zq_pd, 6)

    def tran(self, stop, wrfile):
        # Only the measured vectors are kept: with every node saved a deck holds about 5 GB,
        # and six side by side ran the machine out of memory.
        self.add(".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(self.saved),
                 f"tran 1p {stop:.6g} 0 1p uic", f"wrdata {wrfile} " + " ".join(self.saved), ".endc", ".end")
        return "\n".join(self.lines) + "\n"


def zq_ports(prefix):
    return " ".join(f"{prefix}{bit}" for bit in range(6))


def serialiser_inputs(deck, name, words, launch_of_cycle, vdd):
    """d0..d3 of one serialiser: one nibble a 2 GHz cycle, launched after CK0 inside the RTL's window."""
    ramp = EDGE / 0.6
    for lane in range(4):
        points, level = [(0.0, vdd * words[0][lane])], words[0][lane]
        for cycle, nibble in enumerate(words):
            if nibble[lane] != level:
                start = cycle * CYCLE + launch_of_cycle(cycle)
                points += [(start, vdd * level), (start + ramp, vdd * nibble[lane])]
                level = nibble[lane]
        # a one-point PWL stalls ngspice's breakpoint handling
        points.append((points[-1][0] + len(words) * CYCLE, vdd * level))
        deck.buffered_pwl(f"{name}_d{lane}", points)
    deck.add(f"X{name} {name}_d0 {name}_d1 {name}_d2 {name}_d3 ck0 ck90 ck180 ck270 {name}_out vdd 0 serialiser")


def write_deck(folder, header, netlist, plan, codes):
    vdd = plan.vdd
    deck = Deck("lane write: serialisers, drivers, write slave, channel, bench DRAM", header, netlist, vdd)
    deck.supplies()
    deck.add(f"Vdram_vddq dram_vddq 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})")
    deck.saved += ["i(vdram_vddq)"]
    deck.clocks([0, 90, 180, 270])
    deck.zq(codes)
    deck.master(codes.master)

    data = prbs.prbs7(plan.bits, SEEDS["dq"])
    idle = [(1, 1, 1, 1)] * WARMUP_CYCLES
    words = idle + [tuple(data[4 * cycle:4 * cycle + 4]) for cycle in range(plan.data_cycles)] + [(1, 1, 1, 1)] * 6
    burst_cycles = BURST_BITS // 4

    def launch(cycle):
        return LAUNCH[((cycle - WARMUP_CYCLES) // burst_cycles) % 2] if cycle >= WARMUP_CYCLES else LAUNCH[0]

    deck.add("* DQ serialiser and driver")
    serialiser_inputs(deck, "dq_serialiser", words, launch, vdd)
    deck.driver("dq_driver", "dq_serialiser_out", 1, 0, 6, codes, "dq_pad")

    deck.add("* DQS serialiser, write slave, strobe split and drivers")
    toggles = [(0, 0, 0, 0)] * (WARMUP_CYCLES - 1) + [(1, 0, 1, 0)] * (plan.data_cycles + 2) + [(0, 0, 0, 0)] * 5
    serialiser_inputs(deck, "dqs_serialiser", toggles, launch, vdd)
    deck.delay_line("write_slave", "dqs_serialiser_out", "write_strobe", codes.write_slave)
    deck.add("Xwrite_split write_strobe write_strobe_t write_strobe_c vdd 0 strobe_split")
    deck.driver("dqs_t_driver", "write_strobe_t", 1, 0, 6, codes, "dqs_t_pad")
    deck.driver("dqs_c_driver", "write_strobe_c", 1, 0, 6, codes, "dqs_c_pad")

    deck.add("* channel, aggressors and bench DRAM")
    deck.add("Xchannel_dq dq_pad dram_dq aggressor1_near aggressor1_far aggressor2_near aggressor2_far channel_dq",
             "Xchannel_dqs_t dqs_t_pad dram_dqs_t channel_single",
             "Xchannel_dqs_c dqs_c_pad dram_dqs_c channel_single",
             "Xdram_dq dram_dq dram_vddq dram_termination",
             "Xdram_dqs_t dram_dqs_t dram_vddq dram_termination",
             "Xdram_dqs_c dram_dqs_c dram_vddq dram_termination")
    aggressors(deck, plan, "near", "far", first_bit=stream_start(plan))
    deck.saved += ["v(dram_dq)", "v(dram_dqs_t)", "v(dram_dqs_c)", "v(dq_pad)", "v(dq_serialiser_out)", "v(write_strobe_t)"]
    return deck.tran(plan.stop, "write.txt")


def stream_start(plan):
    """Nominal time of the first data bit at its source, the serialiser's first data window or the DRAM's first bit."""
    return (WARMUP_CYCLES + 1) * CYCLE


def aggressors(deck, plan, driven, terminated, first_bit):
    for number, seed in ((1, SEEDS["aggressor1"]), (2, SEEDS["aggressor2"])):
        bits = prbs.prbs7(plan.bits + 8, seed)
        points = stimulus.nrz_pwl(bits, UI, first_bit - 4 * UI, 0.0, plan.vdd, EDGE, idle=1)
        deck.add(stimulus.pwl_source(f"Vaggressor{number}", f"aggressor{number}_src", points),
                 f"Xaggressor{number}_driver aggressor{number}_src aggressor{number}_{driven} aggressor_driver",
                 f"Xaggressor{number}_termination aggressor{number}_{terminated} dram_vddq aggressor_termination")


def read_deck(folder, header, netlist, plan, codes):
    vdd = plan.vdd
    deck = Deck("lane read: bench DRAM, channel, ODT, slicers, gated strobe, read slave, demux", header, netlist, vdd)
    deck.supplies()
    deck.add(f"Vdram_vddq dram_vddq 0 pwl(0 0 {POWER_UP:.6g} {{vdd}})")
    deck.clocks([0, 180])
    deck.zq(codes)
    deck.master(codes.master)

    deck.add("* bench DRAM: PRBS7 on DQ, edge-aligned DQS with preamble and postamble")
    first = stream_start(plan)
    data = prbs.prbs7(plan.bits, SEEDS["dq"])
    dq = stimulus.nrz_pwl(data, UI, first, 0.0, vdd, EDGE, jitter_rms=JITTER_RMS, seed=SEEDS["jitter_dq"], idle=1)
    strobe_t, strobe_c = stimulus.read_strobe_pwl(plan.bits, UI, first, 0.0, vdd, EDGE, jitter_rms=JITTER_RMS,
                                                  seed=SEEDS["jitter_dqs"])
    deck.add(stimulus.pwl_source("Vdram_dq", "dram_dq_src", dq),
             stimulus.pwl_source("Vdram_dqs_t", "dram_dqs_t_src", strobe_t),
             stimulus.pwl_source("Vdram_dqs_c", "dram_dqs_c_src", strobe_c),
             "Xdram_dq dram_dq_src dram_dq dram_driver",
             "Xdram_dqs_t dram_dqs_t_src dram_dqs_t dram_driver",
             "Xdram_dqs_c dram_dqs_c_src dram_dqs_c dram_driver",
             "Xchannel_dq dq_pad dram_dq aggressor1_near aggressor1_far aggressor2_near aggressor2_far channel_dq",
             "Xchannel_dqs_t dqs_t_pad dram_dqs_t channel_single",
             "Xchannel_dqs_c dqs_c_pad dram_dqs_c channel_single")
    aggressors(deck, plan, "far", "near", first_bit=first)

    deck.add("* pads with ODT")
    deck.static("quiet", 0)
    deck.driver("dq_odt", "quiet", 0, 1, 4, codes, "dq_pad")
    deck.driver("dqs_t_odt", "quiet", 0, 1, 2, codes, "dqs_t_pad")
    deck.driver("dqs_c_odt", "quiet", 0, 1, 2, codes, "dqs_c_pad")

    deck.add("* Vref and slicers")
    deck.static_bus("vref_code", codes.vref, 6)
    deck.add(f"Xvref_dac {' '.join(f'vref_code{bit}' for bit in range(6))} vref vdd vddq 0 vref_dac")
    # The DAC is static long before a read, but from a zero start its 0.5 pF takes up to
    # 13 ns to settle at ss, so vref starts at its code's level.
    deck.add(f".ic v(vref)={(0.5 + 0.45 * codes.vref / 63) * vdd:.5g}")
    deck.static("cal", 0)
    trim = receive_search.trim_bits(codes.trim)
    for bit, value in enumerate(trim):
        deck.static(f"trim{bit}", value)
    trims = " ".join(f"trim{bit}" for bit in range(5))
    deck.add(f"Xslicer_rise dq_odt_core vref strobe_t cal {trims} decision_rise decision_rise_b vdd vddq 0 slicer",
             f"Xslicer_fall dq_odt_core vref strobe_c cal {trims} decision_fall decision_fall_b vdd vddq 0 slicer")

    deck.add("* gated strobe, read slave, strobe split")
    gate = read_gate(plan, first)
    deck.buffered_pwl("read_gate", gate)
    deck.add("Xdqs_receiver dqs_t_odt_core dqs_c_odt_core read_gate strobe_raw vdd vddq 0 dqs_receiver",
             "Xstrobe_mux strobe_raw ck0 cal strobe_muxed vdd 0 strobe_mux")
    deck.delay_line("read_slave", "strobe_muxed", "strobe_delayed", codes.read_slave)
    deck.add("Xread_split strobe_delayed strobe_t strobe_c vdd 0 strobe_split")

    deck.add("* demux")
    deck.add("Xdemux_rise decision_rise strobe_t read_gate rise_q0 rise_q1 rise_clkdiv vdd 0 demux",
             "Xdemux_fall decision_fall strobe_c read_gate fall_q0 fall_q1 fall_clkdiv vdd 0 demux")
    deck.saved += [f"v({receive_search.SLICER_INPUT.format(instance='xslicer_rise')})",
                   "v(dq_pad)", "v(dq_odt_core)", "v(vref)", "v(strobe_t)", "v(strobe_c)", "v(decision_rise)", "v(decision_fall)",
                   "v(rise_q0)", "v(rise_q1)", "v(rise_clkdiv)", "v(fall_q0)", "v(fall_q1)", "v(fall_clkdiv)",
                   "v(read_gate)", "v(dqs_t_pad)", "v(dqs_c_pad)"]
    return deck.tran(plan.stop, "read.txt")


def read_gate(plan, first):
    """Opens in idle-low time two UI ahead of the 2 tCK preamble and closes two UI after the 1.5 tCK postamble.

    Times are at the controller's pads, a channel flight after the DRAM sends.
    """
    ramp = EDGE / 0.6
    opens = first + FLIGHT - 4 * UI - 2 * UI
    closes = first + FLIGHT + plan.bits * UI + 3 * UI + 2 * UI
    return [(0.0, 0.0), (opens, 0.0), (opens + ramp, plan.vdd), (closes, plan.vdd), (closes + ramp, 0.0)]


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
    centre = bit_centre_estimate(time, dq, sent, level, stream_start(plan), 2e-9)
    opening = eye.measure_eye(time, dq, sent, UI, centre - UI / 2)
    strobe = table["v(dram_dqs_t)"] - table["v(dram_dqs_c)"]
    crossings = np.sort(np.concatenate([prbs.edges(time, strobe, 0.0, rising=True), prbs.edges(time, strobe, 0.0, rising=False)]))
    decisions = prbs.sample(time, dq, crossings, level)
    result = prbs.compare(sent, decisions, max_shift=max(len(decisions) - plan.bits, 0) + 8)
    in_data = crossings[(crossings > opening.centre) & (crossings < opening.centre + (plan.bits - 1) * UI)]
    eye_plot.eye_png(time, dq, opening.centre, UI, 1, plan.bits - 1, folder / "eye_write.png",
                     f"write eye at the DRAM pad, {plan.bits} bits", level=opening.level)
    return {"write_bit_errors": result.errors, "write_bits_checked": result.checked,
            "write_eye_mv": opening.height_v * 1e3, "write_eye_ui": opening.width_ui,
            "write_dqs_offset_ui": abs(signed_phase(in_data, opening.centre))}


def demux_decisions(table, side, clock, vdd):
    """(decision instant, bit) pairs from one demux.

    Each clkdiv rise follows a rising edge of the slicer's clock; at that point q1 holds the
    decision of the clock edge before it and q0 the one before that.
    """
    time = table["time"]
    edges = prbs.edges(time, table[f"v({clock})"], vdd / 2, rising=True)
    ticks = prbs.edges(time, table[f"v({side}_clkdiv)"], vdd / 2, rising=True)
    ticks = ticks[ticks + 250e-12 < time[-1]]
    older = prbs.sample(time, table[f"v({side}_q0)"], ticks + 250e-12, vdd / 2)
    newer = prbs.sample(time, table[f"v({side}_q1)"], ticks + 250e-12, vdd / 2)
    found = []
    for tick, first, second in zip(ticks, older, newer):
        before = edges[edges < tick]
        if len(before) >= 3:
            found += [(before[-3], first), (before[-2], second)]
    return found


def measure_read(table, plan, slicer_node, folder):
    time, sent = table["time"], prbs.prbs7(plan.bits, SEEDS["dq"])
    slicer_in = table[f"v({slicer_node})"]
    level = float(np.median(table["v(vref)"]))
    centre = bit_centre_estimate(time, slicer_in, sent, level, stream_start(plan), 2e-9)
    opening = eye.measure_eye(time, slicer_in, sent, UI, centre - UI / 2)
    decisions = sorted(demux_decisions(table, "rise", "strobe_t", plan.vdd) + demux_decisions(table, "fall", "strobe_c", plan.vdd))
    stream = np.array([bit for _, bit in decisions], dtype=np.uint8)
    best = prbs.compare(sent, stream, max_shift=max(len(stream) - plan.bits, 0) + 8)
    in_data = lambda instants: instants[(instants > opening.centre) & (instants < opening.centre + (plan.bits - 1) * UI)]
    offsets = [signed_phase(in_data(prbs.edges(time, table[f"v({node})"], plan.vdd / 2, rising=True)), opening.centre)
               for node in ("strobe_t", "strobe_c")]
    eye_plot.eye_png(time, slicer_in, opening.centre, UI, 1, plan.bits - 1, folder / "eye_read.png",
                     f"read eye at the slicer input, {plan.bits} bits", level=level, samples=offsets)
    return {"read_bit_errors": best.errors, "read_bits_checked": best.checked,
            "read_eye_mv": opening.height_v * 1e3, "read_eye_ui": opening.width_ui,
            "sampling_offset_ui": max(abs(offset) for offset in offsets)}


def lane_energy(write, read, plan):
    start = stream_start(plan) - 4 * UI
    stop = start + (plan.bits + 8) * UI
    parts = {}
    for name, table, sources in (("write", write, ("vsupply_vdd", "vsupply_vddq", "vdram_vddq")),
                                 ("read", read, ("vsupply_vdd", "vsupply_vddq"))):
        for source in sources:
            volts = np.full_like(table["time"], plan.vdd)
            parts[f"{name}_{source}"] = energy.energy(table["time"], -table[f"i({source})"], volts, start, stop)
    return parts


def search_codes(header, files, folder, vdd):
    def front_end():
        pu, pd = zq_search.find_zq_codes(header, files, folder / "zq")
        vref = receive_search.find_vref_code(header, files, folder / "vref", DRAM_VREF * vdd)
        trim = receive_search.find_trim_code(header, files, folder / "trim", DRAM_VREF * vdd)
        return pu, pd, vref, trim

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        levels = pool.submit(front_end)
        lock = pool.submit(dll_search.find_master_code, header, files, folder / "master", period=TCK)
        (pu, pd, vref, trim), master = levels.result(), lock.result()
    k, kw, quarters = strobe_search.find_k(header, files, folder / "strobe", master, UI, vdd)
    return Codes(pu, pd, vref, trim, master, k, kw, quarters)


def simulate(name, deck, folder, stop):
    spice.run(deck, folder, name)
    return spice.read_table(folder / f"{name}.txt", stop=stop)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, default=128)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/lane"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0.7")))
    parser.add_argument("--codes", help="reuse the codes.json of an earlier run at the same corner in place of the searches")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it through signoff sim), or --header and --netlist")
    if args.bits % BURST_BITS:
        parser.error("bits must be whole BL16 bursts")

    folder = Path(args.folder).resolve()
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    files = [netlist] + [ROOT / path for path in PARENTS]
    plan = Plan(args.bits, args.bits // BURST_BITS, args.vdd)
    started = os.times()

    if args.codes:
        codes = Codes(**json.loads(Path(args.codes).read_text()))
        print(f"codes reused from {args.codes}")
    else:
        codes = search_codes(header, files, folder / "search", args.vdd)
        (folder / "codes.json").write_text(json.dumps(dataclasses.asdict(codes)))
        print("codes from this bench's own searches on transistors at this corner, not yet from the logic on the model")
    for name, value in vars(codes).items():
        print(f"code_{name} = {value}")
    print(f"code_read_slave = {codes.read_slave}")
    print(f"code_write_slave = {codes.write_slave}")

    decks = {"write": write_deck(folder, header, netlist, plan, codes),
             "read": read_deck(folder, header, netlist, plan, codes)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(simulate, name, deck, folder / name, plan.stop) for name, deck in decks.items()}
        tables = {name: run.result() for name, run in runs.items()}

    figures = measure_write(tables["write"], plan, folder)
    figures |= measure_read(tables["read"], plan, receive_search.SLICER_INPUT.format(instance="xslicer_rise"), folder)
    parts = lane_energy(tables["write"], tables["read"], plan)
    figures["energy_pj_per_bit"] = energy.energy_per_bit(parts, 2 * plan.bits)
    figures["bit_errors"] = figures["write_bit_errors"] + figures["read_bit_errors"]
    figures["bits_checked"] = figures["write_bits_checked"] + figures["read_bits_checked"]
    finished = os.times()
    figures["cpu_seconds"] = (finished.children_user + finished.children_system) - (started.children_user + started.children_system)
    figures["cpu_seconds_per_bit"] = figures["cpu_seconds"] / (2 * plan.bits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
