"""Analog blocks and bench DRAM around ms_top, answered from one corner's block parameters."""

import math
import random
from collections import deque

import cocotb
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

UI = 125
T = 250
TOP_CODE = 752
BURST_BITS = 16
PREAMBLE_UI = 4
# four postamble edges after the last data edge, so the strobe ends low
STROBE_EDGES = PREAMBLE_UI + BURST_BITS + 4
# DRAM read latency from the command to the first preamble edge at the controller's pads
READ_LATENCY = 5000
ZQ_RESISTOR = 240.0
# clkdiv after its strobe edge at the demux, and q0, q1 after clkdiv (the flop's 29.9 ps at ss)
DIVIDER_DELAY = 20
CLOCK_TO_Q = 30
PRUNE_AFTER = 20000

SLAVE_TOP_CODE = 496
LISTS = {"line_delay_ps": TOP_CODE + 1, "slave_delay_ps": SLAVE_TOP_CODE + 1, "zq_pu_ohm": 64, "zq_pd_ohm": 64, "odt_ohm": 64, "vref_v": 64, "trim_mv": 31}
NUMBERS = ["vdd", "strobe_insertion_ps", "write_insertion_ps", "slicer_offset_mv"]
EYE = ["centre_ps", "width_ps", "low_v", "high_v", "best_vref_v"]


def check_blocks(blocks):
    """Raise on a missing, short or non-numeric entry of a block-parameter object."""
    if not isinstance(blocks, dict):
        raise TypeError("block parameters must be a dict")
    for key in ["corner", "source"]:
        if not isinstance(blocks.get(key), str):
            raise ValueError(f"block parameters need a string '{key}'")
    for key in NUMBERS:
        _number(blocks, key, blocks.get(key))
    if not isinstance(blocks.get("detector_flip_code"), int) or not 0 < blocks["detector_flip_code"] <= TOP_CODE:
        raise ValueError("detector_flip_code must be an integer code from 1 to 752")
    for key, length in LISTS.items():
        values = blocks.get(key)
        if not isinstance(values, list) or len(values) != length:
            raise ValueError(f"{key} must be a list of {length} numbers")
        for value in values:
            _number(blocks, key, value)
    eye = blocks.get("read_eye")
    if not isinstance(eye, dict):
        raise ValueError("read_eye must be an object")
    for key in EYE:
        _number(eye, f"read_eye.{key}", eye.get(key))
    if not eye["low_v"] < eye["best_vref_v"] < eye["high_v"]:
        raise ValueError("read_eye levels must satisfy low_v < best_vref_v < high_v")
    for key in ("line_delay_ps", "slave_delay_ps"):
        line = blocks[key]
        if any(b <= a for a, b in zip(line, line[1:])):
            raise ValueError(f"{key} must rise with the code")
    return blocks


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{key} must be a finite number, not {value!r}")


def trim_value(code):
    """Signed trim from the 5-bit sign and magnitude code."""
    return -(code & 15) if code & 16 else code & 15


def prbs_word(state, long_pattern):
    """The next 16 bits of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1), first bit in bit 0."""
    bits = 0
    for i in range(16):
        if long_pattern:
            bit = ((state >> 14) ^ (state >> 13)) & 1
            state = ((state << 1) | bit) & 0x7FFF
        else:
            bit = ((state >> 6) ^ (state >> 5)) & 1
            state = ((state << 1) | bit) & 0x7F
        bits |= bit << i
    return state, bits


def seed_word(seed, long_pattern):
    state = seed & (0x7FFF if long_pattern else 0x7F)
    return prbs_word(state or 1, long_pattern)[1]


def slice_bit(eye, bursts, sample_time, threshold, intended, dq_shift_ui=0):
    """Slicer decision at a sampling instant, from the read eye around the bit it falls in.

    The eye is a diamond, its width at the threshold falling linearly from width_ps at
    best_vref_v to nothing at the inner levels. Inside a bit's eye the decision is that bit.
    Between two eyes it is their common level where they agree, and on a transition it is the
    complement of `intended`, the level the strobe edge is meant to sample: a sample outside
    the eye never passes. Far beyond the levels every bit reads the same.
    """
    half = (eye["high_v"] - eye["low_v"]) / 2
    if threshold > eye["high_v"] + half:
        return 0
    if threshold < eye["low_v"] - half:
        return 1
    width = eye["width_ps"] * max(0.0, 1.0 - abs(threshold - eye["best_vref_v"]) / half)

    # DQ idles high under the ODT outside a burst
    burst = None
    position = 0.0
    for b in bursts:
        x = (sample_time - b.t0 - dq_shift_ui * UI - eye["centre_ps"]) / UI
        if -2 <= x <= BURST_BITS + 1:
            burst, position = b, x
    if burst is None:
        return 1
    bit = round(position)
    offset = (position - bit) * UI

    def level(j):
        return burst.bits[j] if 0 <= j < BURST_BITS else 1

    if abs(offset) <= width / 2:
        return level(bit)
    neighbour = bit + 1 if offset > 0 else bit - 1
    if level(neighbour) == level(bit):
        return level(bit)
    if intended not in (0, 1):
        raise ValueError(f"the intended level must be 0 or 1, not {intended!r}")
    return 1 - intended


class Burst:
    def __init__(self, preamble, bits):
        self.preamble = preamble
        self.bits = bits
        self.edges = [preamble + k * UI for k in range(STROBE_EDGES)]

    @property
    def t0(self):
        return self.preamble + PREAMBLE_UI * UI

    def level(self, t):
        """DQS_t after every edge up to t: high after even edges, idle low before and after."""
        count = sum(1 for e in self.edges if e <= t)
        return count % 2


class Demux:
    """The rising and falling demuxes of spice/demux.sp, stepped by the gated DQS_t edges at the slicers.

    Each slicer decides on the rising edge of its own strobe leg, f1 and f2 take that decision on
    the falling edge, and the divided strobe clkdiv loads q0 from f2 and q1 from f1. The rising
    demux's clkdiv is clk_rx, and a nibble is rise q0, fall q0, rise q1, fall q1. f1 and f2 run
    free, so they carry their last decisions into the next burst, while the dividers and q0, q1
    are held in reset with the gate closed. Side 1 is the rising demux, side 0 the falling one.
    """

    def __init__(self):
        self.decision = {1: 1, 0: 1}
        self.pair = {1: (1, 1), 0: (1, 1)}
        self.reset()

    def reset(self):
        self.divider = {1: 0, 0: 0}
        self.q = {1: (0, 0), 0: (0, 0)}

    def nibble(self):
        (rise0, rise1), (fall0, fall1) = self.q[1], self.q[0]
        return rise0 | fall0 << 1 | rise1 << 2 | fall1 << 3

    def edge(self, level, decision):
        """One gated edge, rising when DQS_t goes to level 1, and its slicer's decision.

        Returns the changes it causes as (delay after the edge, signal name, value).
        """
        if level not in (0, 1) or decision not in (0, 1):
            raise ValueError(f"level and decision must be 0 or 1, not {level!r} and {decision!r}")
        other = 1 - level
        self.pair[other] = (self.pair[other][1], self.decision[other])
        self.decision[level] = decision
        self.divider[level] ^= 1
        changes = []
        if level == 1:
            changes.append((DIVIDER_DELAY, "clk_rx", self.divider[1]))
        if self.divider[level]:
            self.q[level] = self.pair[level]
            changes.append((DIVIDER_DELAY + CLOCK_TO_Q, "rx_nibble", self.nibble()))
        return changes


class Plant:
    """Answers every comparator, the phase detector, the read strobe and data, and stores writes.

    Faults and bench conditions are keyword options beside the block parameters, which stay the
    shared dict unchanged.
    """

    def __init__(self, dut, blocks, *, seed=1, master_clock=True, detector_stuck=None, detector_noise_ps=0.0,
                 zq_open=False, dqs=True, flight_ps=0, dq_shift_ui=0):
        self.dut = dut
        self.blocks = check_blocks(blocks)
        self.eye = blocks["read_eye"]
        self.line = blocks["line_delay_ps"]
        self.slave = blocks["slave_delay_ps"]
        self.rng = random.Random(seed)
        self.master_clock = master_clock
        self.detector_stuck = detector_stuck
        self.detector_noise_ps = detector_noise_ps
        self.detector_drift_ps = 0.0
        self.zq_open = zq_open
        self.dqs = dqs
        self.flight_ps = flight_ps
        self.dq_shift_ui = dq_shift_ui
        self.bursts = []
        self.memory = deque()
        self.writes = []
        self.gate_openings = []
        self.reads = 0
        self.master_history = []
        self.demux = Demux()
        self.gate_count = 0
        self._tasks = []

        flip = blocks["detector_flip_code"]
        self.threshold_ps = (self.line[flip - 1] + self.line[flip]) / 2

        for name, value in [("slicer_rise", 0), ("slicer_fall", 0), ("zq_compare", 0), ("detector", 0),
                            ("clk_rx", 0), ("rx_nibble", 0)]:
            getattr(dut, name).value = value

    def start(self):
        for coroutine in [self._comparators(), self._detector(), self._commands(), self._writes(), self._strobe(),
                          self._master_watch()]:
            self._tasks.append(cocotb.start_soon(coroutine))

    def stop(self):
        for task in self._tasks:
            task.cancel()
        self._tasks = []

    # codes read back from the RTL's outputs
    def code(self, prefix):
        return int(getattr(self.dut, f"{prefix}_coarse").value) * 16 + int(getattr(self.dut, f"{prefix}_fine").value)

    def threshold_mv(self, trim_code):
        """Input difference at which a slicer or the ZQ comparator flips; a positive code raises it."""
        return self.blocks["trim_mv"][trim_value(trim_code) + 15]

    # comparators, once a word cycle
    async def _comparators(self):
        dut = self.dut
        vdd = self.blocks["vdd"]
        while True:
            await FallingEdge(dut.clk)
            cal = int(dut.cal.value)
            # in cal mode each input pair is shorted
            rise = self.threshold_mv(int(dut.trim_rise.value)) < 0 if cal else False
            fall = self.threshold_mv(int(dut.trim_fall.value)) < 0 if cal else False
            zq_threshold = self.threshold_mv(int(dut.trim_zq.value)) / 1000
            if cal:
                zq = zq_threshold < 0
            else:
                pull_up = self.blocks["zq_pu_ohm"][int(dut.zq_pull_up.value)]
                pull_down = self.blocks["zq_pd_ohm"][int(dut.zq_pull_down.value)]
                if int(dut.zq_pull_down_mode.value):
                    node = vdd * pull_down / (pull_up + pull_down)
                elif self.zq_open:
                    node = vdd
                else:
                    node = vdd * ZQ_RESISTOR / (ZQ_RESISTOR + pull_up)
                positive, negative = (vdd / 2, node) if int(dut.zq_swap.value) else (node, vdd / 2)
                zq = positive - negative > zq_threshold
            dut.slicer_rise.value = int(rise)
            dut.slicer_fall.value = int(fall)
            dut.zq_compare.value = int(zq)

    # The detector reads 1 while the master line is shorter than T, and holds while CK180 is gated.
    async def _detector(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            if not int(dut.ck180_enable.value):
                continue
            if self.detector_stuck is not None:
                value = self.detector_stuck
            elif not self.master_clock or not int(dut.ck0_enable.value):
                value = 0
            else:
                delay = self.line[min(self.code("master"), TOP_CODE)]
                margin = self.threshold_ps + self.detector_drift_ps - delay
                if self.detector_noise_ps:
                    margin += self.rng.gauss(0.0, self.detector_noise_ps)
                value = int(margin > 0)
            dut.detector.value = value

    async def _master_watch(self):
        while True:
            await ValueChange(self.dut.u_dllctl.probe_code)
            await ReadOnly()
            self.master_history.append(self.code("master"))
            if len(self.master_history) > 4096:
                del self.master_history[:2048]

    def locked_code(self):
        """Lowest master code that reads 0 without noise, at the present drift."""
        for code in range(1, TOP_CODE + 1):
            if self.line[code] >= self.threshold_ps + self.detector_drift_ps:
                return code
        return TOP_CODE

    # DRAM commands
    async def _commands(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.dram_read)
            await ReadOnly()
            now = get_sim_time("ps")
            self.reads += 1
            if int(dut.dram_train.value):
                long_pattern = bool(int(dut.u_regs.prbs15.value))
                word = seed_word(int(dut.u_regs.seed.value), long_pattern)
            else:
                word = self.memory.popleft() if self.memory else 0xFFFF
            if self.dqs:
                preamble = round(now + READ_LATENCY + self.flight_ps)
                self.bursts.append(Burst(preamble, [(word >> i) & 1 for i in range(BURST_BITS)]))
            self.bursts = [b for b in self.bursts if b.edges[-1] + PRUNE_AFTER > now]

    async def _writes(self):
        while True:
            await RisingEdge(self.dut.dqs_enable)
            cocotb.start_soon(self._capture_write())

    async def _capture_write(self):
        """One burst from the serialiser inputs: DQS nibbles while enabled, data while driven."""
        dut = self.dut
        data, strobe = [], []
        for _ in range(16):
            await RisingEdge(dut.clk_tx)
            if int(dut.dqs_enable.value):
                strobe.append(int(dut.dqs_data.value))
            if int(dut.tx_enable.value):
                data.append(int(dut.tx_data.value))
            elif data:
                break
        if len(data) != 6:
            raise RuntimeError(f"write burst with {len(data)} driven nibbles, not 6")
        word = sum(nibble << (4 * i) for i, nibble in enumerate(data[1:5]))
        self.memory.append(word)
        self.writes.append({"word": word, "strobe": strobe, "data": data})

    # read path at the pads and slicers
    def _dqs_level(self, t):
        return int(any(b.edges[0] <= t and b.level(t) for b in self.bursts))

    def _next_dqs_edge(self, now):
        upcoming = [e for b in self.bursts for e in b.edges if e > now]
        return min(upcoming) if upcoming else None

    def decide(self, sample_time, trim_code, intended):
        threshold = self.blocks["vref_v"][int(self.dut.vref_code.value)] + self.threshold_mv(trim_code) / 1000
        return slice_bit(self.eye, self.bursts, sample_time, threshold, intended, self.dq_shift_ui)

    def intended_level(self, now):
        """The bit the last DQS edge at the pads is meant to sample, two after its own (idle high outside)."""
        latest = None
        for burst in self.bursts:
            for index, edge in enumerate(burst.edges):
                if edge <= now + 0.5 and (latest is None or edge > latest[0]):
                    latest = (edge, burst, index)
        if latest is None:
            return 1
        _, burst, index = latest
        bit = index - PREAMBLE_UI + 2
        return burst.bits[bit] if 0 <= bit < BURST_BITS else 1

    def sampling_delay(self):
        code = min(self.code("read"), SLAVE_TOP_CODE)
        return self.blocks["strobe_insertion_ps"] + self.slave[code] - self.slave[0]

    async def _demux_change(self, delay, gate_count, name, value):
        """A demux output after its strobe edge, dropped if the gate has closed and reset the demux since."""
        await Timer(delay, "ps")
        if gate_count == self.gate_count:
            getattr(self.dut, name).value = value

    async def _strobe(self):
        """Gated strobe edges: a decision on each, and the demuxes' clk_rx and nibbles the strobe path later."""
        dut = self.dut
        gate = 0
        gated = 0
        while True:
            now = get_sim_time("ps")
            upcoming = self._next_dqs_edge(now)
            if upcoming is None:
                await ValueChange(dut.rd_gate)
            else:
                await First(ValueChange(dut.rd_gate), Timer(upcoming - now, "ps"))
            now = get_sim_time("ps")
            new_gate = int(dut.rd_gate.value)
            if new_gate != gate:
                gate = new_gate
                gated = 0
                self.gate_count += 1
                self.demux.reset()
                if gate:
                    self.gate_openings.append(now)
                else:
                    dut.clk_rx.value = 0
                    dut.rx_nibble.value = 0
            level = gate & self._dqs_level(now)
            if level == gated:
                continue
            gated = level
            trim = int(dut.trim_rise.value) if level else int(dut.trim_fall.value)
            delay = self.sampling_delay()
            decision = self.decide(now + delay, trim, self.intended_level(now))
            for after, name, value in self.demux.edge(level, decision):
                cocotb.start_soon(self._demux_change(round(delay + after), self.gate_count, name, value))

    # figures of a finished bring-up
    def sampling_offset_ps(self):
        """Read sampling instant from the eye centre of the bit it samples, at the present codes."""
        return self.sampling_delay() - 2 * UI - self.eye["centre_ps"]

    def gate_lead_ps(self, burst_index=-1):
        """How long before the first preamble edge the last gate opened."""
        if not self.gate_openings or not self.bursts:
            raise RuntimeError("no read burst with a gate opening to measure")
        preamble = self.bursts[burst_index].preamble
        opening = max(t for t in self.gate_openings if t <= preamble + 4 * UI)
        return preamble - opening

    def best_vref_code(self):
        vref = self.blocks["vref_v"]
        return min(range(64), key=lambda c: abs(vref[c] - self.eye["best_vref_v"]))
