"""Self-checking cases of ms_top on the plant, one cocotb test a case."""

import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from plant import SLAVE_TOP_CODE, UI, Plant, prbs_word

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# register addresses
CONTROL, STATUS, ERROR, MASTER, READ_SLAVE, WRITE_SLAVE, K, KW = range(8)
ZQ, VREF, TRIM, GATE, WINDOW, PRBS_ERRORS, TRAIN_TIME, SEED = range(8, 16)
PRBS15, TRANSMIT_PRBS, CHECK_READS, PROBE = 1 << 1, 1 << 2, 1 << 3, 1 << 4

# error codes, step in the high nibble and cause in the low one
TRIM_STEP, ZQ_STEP, DLL_STEP, GATE_STEP, COARSE_STEP, VREF_STEP, FINE_STEP, RETRIM_STEP = range(1, 9)
TIME_OUT, AT_LIMIT, NO_CLOCK, NO_EDGE, NO_WINDOW = range(1, 6)

TRAINING_LIMIT_US = 8.0
DLL_BUDGET = 768


def blocks(corner, **changes):
    data = json.loads((CASES / f"blocks_{corner}.json").read_text())
    data.update(changes)
    return data


def record(case, **figures):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise RuntimeError("LOGIC_RESULTS is not set, so the case's figures have nowhere to go")
    with open(path, "a") as stream:
        stream.write(json.dumps({"case": case, **figures}) + "\n")


def error_code(step, cause):
    return step << 4 | cause


def output_ports():
    text = (ROOT / "rtl" / "ms_top.sv").read_text()
    return re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]+\])?\s*(\w+)", text, flags=re.MULTILINE)


def start_clocks(dut):
    # Both clocks run in the simulator (cocotb's GPI clock) rather than as Python tasks, which
    # takes about 40% off the bench's CPU; every case logged the same codes and figures either way.
    Clock(dut.clk_tx, 500, "ps", impl="gpi").start()
    Clock(dut.clk, 2000, "ps", impl="gpi").start()


class Bench:
    def __init__(self, dut, data, **options):
        self.dut = dut
        self.plant = Plant(dut, data, **options)
        self.released = 0
        self.failures = []

    def expect(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error(message)

    def finish(self):
        self.plant.stop()
        assert not self.failures, "; ".join(self.failures)

    async def start(self, clocks=True):
        """Reset and start the plant. A case that brings the slice up again passes clocks=False,
        because the clocks of its first bring-up still run and a second pair would drive them too."""
        dut = self.dut
        dut.rst_n.value = 0
        for name in ["reg_address", "reg_write_data", "reg_write", "standby", "host_write", "host_write_data",
                     "host_read"]:
            getattr(dut, name).value = 0
        if clocks:
            start_clocks(dut)
        self.plant.start()
        await ClockCycles(dut.clk, 8)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.released = get_sim_time("ps")

    async def bring_up(self, limit_us=2 * TRAINING_LIMIT_US):
        """Waits for ready or error; returns the time from reset release in us."""
        dut = self.dut
        if not (int(dut.ready.value) or int(dut.error.value)):
            await First(RisingEdge(dut.ready), RisingEdge(dut.error), Timer(limit_us, "us"))
        return (get_sim_time("ps") - self.released) / 1e6

    async def restart(self):
        await self.write_register(CONTROL, 1)
        self.released = get_sim_time("ps")
        await ClockCycles(self.dut.clk, 2)

    async def write_register(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = value & 0xFFFF
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read_register(self, address, signed=False):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_address.value = address
        await ReadOnly()
        value = int(dut.reg_read_data.value)
        await FallingEdge(dut.clk)
        return value - 0x10000 if signed and value & 0x8000 else value

    async def probe(self):
        """One training read through the checker; returns its errors."""
        await self.write_register(PRBS_ERRORS, 0)
        await self.write_register(CONTROL, PROBE)
        await ClockCycles(self.dut.clk, 32)
        return await self.read_register(PRBS_ERRORS)

    async def host_write(self, word):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.host_write_data.value = word
        dut.host_write.value = 1
        await FallingEdge(dut.clk)
        dut.host_write.value = 0

    async def host_reads(self, count, spacing=3, limit=64):
        """Issues reads `spacing` word cycles apart and returns the words in arrival order."""
        dut = self.dut
        words = []

        async def collect():
            while True:
                await RisingEdge(dut.clk)
                await ReadOnly()
                if int(dut.read_valid.value):
                    words.append(int(dut.read_data.value))

        collector = cocotb.start_soon(collect())
        for _ in range(count):
            await FallingEdge(dut.clk)
            dut.host_read.value = 1
            await FallingEdge(dut.clk)
            dut.host_read.value = 0
            await ClockCycles(dut.clk, spacing - 1)
        await ClockCycles(dut.clk, limit)
        collector.cancel()
        return words

    async def codes(self):
        names = [MASTER, READ_SLAVE, WRITE_SLAVE, K, KW, ZQ, VREF, TRIM, GATE]
        return {name: await self.read_register(name) for name in names}

    async def check_trained(self, case):
        """Every code against the plant's own answer, and a clean training read."""
        dut, plant, data = self.dut, self.plant, self.plant.blocks
        train_us = await self.bring_up()
        self.expect(int(dut.ready.value) == 1, f"{case}: bring-up did not finish (error code "
                    f"{int(dut.u_seq.error_code.value):#04x})")
        if not int(dut.ready.value):
            return train_us
        self.expect(train_us < TRAINING_LIMIT_US, f"{case}: training took {train_us:.2f} us")
        status = await self.read_register(STATUS)
        self.expect(status & 0x30 == 0, f"{case}: a slave code is clamped (status {status:#06x})")

        master = await self.read_register(MASTER)
        self.expect(abs(master - plant.locked_code()) <= 1,
                    f"{case}: master code {master}, detector flips at {plant.locked_code()}")

        # ZQ within one code of the best code
        zq = await self.read_register(ZQ)
        pull_up, pull_down = zq & 63, zq >> 8 & 63
        best_up = min(range(64), key=lambda c: abs(data["zq_pu_ohm"][c] - 240.0))
        best_down = min(range(64), key=lambda c: abs(data["zq_pd_ohm"][c] - data["zq_pu_ohm"][pull_up]))
        self.expect(abs(pull_up - best_up) <= 1, f"{case}: pull-up code {pull_up}, best {best_up}")
        self.expect(abs(pull_down - best_down) <= 1, f"{case}: pull-down code {pull_down}, best {best_down}")

        # each trim leaves less than one step of offset
        trims = await self.read_register(TRIM)
        for name, shift in [("rise", 0), ("fall", 5), ("zq", 10)]:
            residual = plant.threshold_mv(trims >> shift & 31)
            self.expect(abs(residual) <= 4.5, f"{case}: {name} trim leaves {residual:.1f} mV")

        vref = await self.read_register(VREF)
        self.expect(abs(vref - plant.best_vref_code()) <= 4,
                    f"{case}: vref code {vref}, eye centre at code {plant.best_vref_code()}")

        offset = plant.sampling_offset_ps()
        self.expect(abs(offset) <= 0.1 * UI, f"{case}: read sampling {offset:.1f} ps from the eye centre")

        errors = await self.probe()
        self.expect(errors == 0, f"{case}: {errors} errors on a training read after bring-up")
        lead = plant.gate_lead_ps()
        self.expect(UI <= lead <= 8 * UI, f"{case}: gate opens {lead} ps ahead of the preamble")
        dut._log.info(f"{case}: trained in {train_us:.3f} us, master {master}, read slave "
                      f"{await self.read_register(READ_SLAVE)}, K {await self.read_register(K, True)}, "
                      f"vref {vref}, zq {pull_up}/{pull_down}, sampling {offset:+.1f} ps, gate lead {lead} ps")
        return train_us

    async def expect_error(self, case, code):
        train_us = await self.bring_up()
        found = int(self.dut.u_seq.error_code.value)
        self.expect(int(self.dut.error.value) == 1 and found == code,
                    f"{case}: expected error code {code:#04x}, got {found:#04x} (ready {int(self.dut.ready.value)})")
        self.dut._log.info(f"{case}: error code {found:#04x} after {train_us:.3f} us")
        return train_us


# reset with no strobe edges

@cocotb.test()
async def reset_unknown(dut):
    """Every output is known during reset and for 64 word cycles after, with clk_rx still."""
    bench = Bench(dut, blocks("tt"))
    dut.rst_n.value = 0
    for name in ["reg_address", "reg_write_data", "reg_write", "standby", "host_write", "host_write_data",
                 "host_read", "slicer_rise", "slicer_fall", "zq_compare", "detector", "clk_rx", "rx_nibble"]:
        getattr(dut, name).value = 0
    start_clocks(dut)
    ports = output_ports()
    if len(ports) < 30:
        raise RuntimeError(f"found only {len(ports)} outputs in ms_top")
    unknown = set()

    async def scan():
        await ReadOnly()
        for name in ports:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    await ClockCycles(dut.clk, 4)
    await scan()
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(64):
        await RisingEdge(dut.clk_tx)
        await scan()
    record("reset_unknown", reset_x_outputs=len(unknown), outputs=len(ports))
    bench.expect(not unknown, f"unknown outputs after reset: {sorted(unknown)}")
    bench.finish()


# healthy bring-up at each corner

async def healthy(dut, corner):
    bench = Bench(dut, blocks(corner))
    await bench.start()
    train_us = await bench.check_trained(f"bring_up_{corner}")
    record(f"bring_up_{corner}", train_us=round(train_us, 3))
    bench.finish()


@cocotb.test()
async def bring_up_tt(dut):
    await healthy(dut, "tt")


@cocotb.test()
async def bring_up_ss(dut):
    await healthy(dut, "ss")


@cocotb.test()
async def bring_up_ff(dut):
    await healthy(dut, "ff")


# DLL failures

@cocotb.test()
async def no_master_clock(dut):
    """With CK0 missing the detector rests at 0, and the DLL step times out as no master clock."""
    bench = Bench(dut, blocks("tt"), master_clock=False)
    await bench.start()
    await bench.expect_error("no_master_clock", error_code(DLL_STEP, NO_CLOCK))
    # the step counter takes one more count on the cycle that records the error
    waited = int(dut.u_seq.step_cycles.value) - 1
    bench.expect(waited == 2 * DLL_BUDGET, f"no_master_clock: DLL step ended after {waited} cycles")
    bench.finish()


@cocotb.test()
async def stuck_detector(dut):
    """A detector stuck at 1 never shows an edge; one stuck at 0 looks like no master clock."""
    bench = Bench(dut, blocks("tt"), detector_stuck=1)
    await bench.start()
    await bench.expect_error("stuck_detector_1", error_code(DLL_STEP, NO_EDGE))
    bench.plant.detector_stuck = 0
    await bench.restart()
    await bench.expect_error("stuck_detector_0", error_code(DLL_STEP, NO_CLOCK))
    bench.finish()


@cocotb.test()
async def noisy_detector(dut):
    """A coarse tap 0.1 ps below T with 0.5 ps rms detector noise still locks within two codes.

    The tap can read 1 on the way up and 0 after the step back. We run fixed seeds until one of
    them has taken that path, so the rule that keeps stepping back is exercised.
    """
    tap = 16 * 16
    data = blocks("tt", detector_flip_code=tap + 1)
    stepped_back_twice = 0
    runs = 0
    for seed in range(1, 13):
        bench = Bench(dut, data, seed=seed, detector_noise_ps=0.5)
        plant = bench.plant
        plant.detector_drift_ps = plant.line[tap] + 0.1 - plant.threshold_ps
        await bench.start(clocks=runs == 0)
        await First(RisingEdge(dut.u_dllctl.locked), RisingEdge(dut.error), Timer(6, "us"))
        await ReadOnly()
        runs += 1
        history = plant.master_history
        if any(history[i:i + 3] == [tap + 16, tap, tap - 16] for i in range(len(history))):
            stepped_back_twice += 1
        master = int(dut.u_dllctl.master_code.value)
        bench.expect(int(dut.u_dllctl.locked.value) == 1, f"noisy_detector seed {seed}: no lock")
        bench.expect(abs(master - tap) <= 2, f"noisy_detector seed {seed}: locked at {master}, tap {tap}")
        plant.stop()
        await FallingEdge(dut.clk)
        if bench.failures:
            bench.finish()
        if stepped_back_twice and runs >= 4:
            break
    record("noisy_detector", runs=runs, stepped_back_twice=stepped_back_twice)
    assert stepped_back_twice, f"no seed of {runs} stepped back twice, so the rule was not exercised"


# ZQ and strobe failures

@cocotb.test()
async def zq_open(dut):
    """With nothing on the ZQ pin the pull-up search ends at code 0, a limit."""
    bench = Bench(dut, blocks("tt"), zq_open=True)
    await bench.start()
    await bench.expect_error("zq_open", error_code(ZQ_STEP, AT_LIMIT))
    bench.finish()


@cocotb.test()
async def no_dqs(dut):
    """With no strobe every training read is missing, and the gate search finds no window."""
    bench = Bench(dut, blocks("tt"), dqs=False)
    await bench.start()
    await bench.expect_error("no_dqs", error_code(GATE_STEP, NO_WINDOW))
    bench.finish()


@cocotb.test()
async def data_one_ui_late(dut):
    """DQ one UI behind its strobe reads a shifted pattern, which the seeded checker refuses."""
    bench = Bench(dut, blocks("tt"), dq_shift_ui=1)
    await bench.start()
    await bench.bring_up()
    bench.expect(int(dut.error.value) == 1, "data_one_ui_late: bring-up passed on a read shifted by one bit")
    dut._log.info(f"data_one_ui_late: error code {int(dut.u_seq.error_code.value):#04x}")
    bench.finish()


@cocotb.test()
async def strobe_one_ui_off(dut):
    """K one UI either way, and the gate one period late, each give errors on a training read."""
    bench = Bench(dut, blocks("tt"))
    await bench.start()
    await bench.check_trained("strobe_one_ui_off")
    k = await bench.read_register(K, signed=True)
    gate = await bench.read_register(GATE)
    master = await bench.read_register(MASTER)
    lsb = (bench.plant.line[master] - bench.plant.line[0]) / master
    shift = round(UI / lsb)
    for label, address, value in [("K + 1 UI", K, k + shift), ("K - 1 UI", K, k - shift), ("gate + 1", GATE, gate + 2)]:
        await bench.write_register(address, value)
        await ClockCycles(dut.clk, 16)
        errors = await bench.probe()
        bench.expect(errors > 0, f"strobe_one_ui_off: {label} read without errors")
        dut._log.info(f"strobe_one_ui_off: {label}: {errors} errors")
        await bench.write_register(K, k)
        await bench.write_register(GATE, gate)
        await ClockCycles(dut.clk, 16)
    errors = await bench.probe()
    bench.expect(errors == 0, f"strobe_one_ui_off: {errors} errors after restoring K and the gate")
    bench.finish()


@cocotb.test()
async def read_between_eyes_ss(dut):
    """At ss every K that puts the sample 63 to 70 ps early or late of the eye centre gives errors
    on a training read, and the trained K reads cleanly again after. The 105.5 ps eye leaves a
    stripe from 62.5 to 72.25 ps each side that lies in neither its own bit's eye nor the
    neighbour's, and a plant that read the intended bit there let the K search settle in it."""
    bench = Bench(dut, blocks("ss"))
    plant = bench.plant
    await bench.start()
    await bench.check_trained("read_between_eyes_ss")
    if not int(dut.ready.value):
        bench.finish()
    k = await bench.read_register(K, signed=True)
    master = await bench.read_register(MASTER)

    def offset(trial):
        code = (5 * master + 2) // 4 - trial
        if not 0 <= code <= SLAVE_TOP_CODE:
            return None
        delay = plant.blocks["strobe_insertion_ps"] + plant.slave[code] - plant.slave[0]
        return delay - 2 * UI - plant.eye["centre_ps"]

    placed = {}
    for side, sign in [("early", -1), ("late", 1)]:
        trials = [t for t in range(k - 100, k + 101) if offset(t) is not None and 63 <= sign * offset(t) <= 70]
        if not trials:
            raise RuntimeError(f"read_between_eyes_ss: no K puts the sample 63 to 70 ps {side}")
        for trial in trials:
            await bench.write_register(K, trial)
            await ClockCycles(dut.clk, 16)
            sampled = plant.sampling_offset_ps()
            errors = await bench.probe()
            bench.expect(errors > 0, f"read_between_eyes_ss: K {trial} samples {sampled:+.1f} ps from the eye centre "
                         f"and reads without errors")
            placed.setdefault(side, []).append((trial, round(sampled, 1), errors))
    await bench.write_register(K, k)
    await ClockCycles(dut.clk, 16)
    errors = await bench.probe()
    bench.expect(errors == 0, f"read_between_eyes_ss: {errors} errors after restoring K {k}")
    dut._log.info(f"read_between_eyes_ss: K {k}, (K, sampling ps, errors) {placed}")
    record("read_between_eyes_ss", k=k, placed=placed)
    bench.finish()


@cocotb.test()
async def clamped_slave_ss_wire2(dut):
    """With doubled wire loads at ss the passing run of K reaches past 5/4 of the master code,
    where the read slave clamps at 0 and training reads still pass. K must end where the slave
    is not clamped."""
    bench = Bench(dut, blocks("ss_wire2"))
    await bench.start()
    train_us = await bench.bring_up()
    bench.expect(int(dut.ready.value) == 1, f"clamped_slave_ss_wire2: bring-up did not finish (error code "
                 f"{int(dut.u_seq.error_code.value):#04x})")
    status = await bench.read_register(STATUS)
    master = await bench.read_register(MASTER)
    k = await bench.read_register(K, signed=True)
    slave = await bench.read_register(READ_SLAVE)
    bench.expect(status & 0x10 == 0, f"clamped_slave_ss_wire2: the read slave is clamped (K {k}, master {master})")
    bench.expect(k <= (5 * master + 2) // 4, f"clamped_slave_ss_wire2: K {k} is past 5/4 of master {master}")
    errors = await bench.probe()
    bench.expect(errors == 0, f"clamped_slave_ss_wire2: {errors} errors on a training read")
    offset = bench.plant.sampling_offset_ps()
    dut._log.info(f"clamped_slave_ss_wire2: K {k}, master {master}, read slave {slave}, sampling {offset:+.1f} ps")
    record("clamped_slave_ss_wire2", train_us=round(train_us, 3), k=k, master=master, read_slave=slave,
           sampling_offset_ps=round(offset, 1))
    bench.finish()


@cocotb.test()
async def flight_sweep(dut):
    """Read flight over 500 ps in eight steps: each trains and reads a written word in order."""
    gates = []
    for step in range(8):
        flight = round(500 * step / 7)
        bench = Bench(dut, blocks("tt"), flight_ps=flight)
        await bench.start(clocks=step == 0)
        await bench.check_trained(f"flight_sweep {flight} ps")
        gates.append(await bench.read_register(GATE))
        if int(dut.ready.value):
            word = 0x1E5A ^ (step * 0x1111)
            await bench.host_write(word)
            await ClockCycles(dut.clk, 4)
            words = await bench.host_reads(1)
            bench.expect(words == [word], f"flight_sweep {flight} ps: wrote {word:#06x}, read {words}")
        bench.plant.stop()
        if bench.failures:
            bench.finish()
    dut._log.info(f"flight_sweep: gate positions {gates}")
    record("flight_sweep", gates=gates)
    assert gates[-1] > gates[0], f"the gate did not follow the flight time: {gates}"


@cocotb.test()
async def prbs_loopback(dut):
    """Generator words written and read back through the mission checker, PRBS7 then PRBS15."""
    bench = Bench(dut, blocks("tt"))
    await bench.start()
    await bench.check_trained("prbs_loopback")
    for pattern, control in [("PRBS7", 0), ("PRBS15", PRBS15)]:
        await bench.write_register(CONTROL, control | TRANSMIT_PRBS)
        for _ in range(12):
            await bench.host_write(0)
            await ClockCycles(dut.clk, 1)
        await bench.write_register(PRBS_ERRORS, 0)
        await bench.write_register(CONTROL, control | CHECK_READS)
        words = await bench.host_reads(12)
        errors = await bench.read_register(PRBS_ERRORS)
        written = [entry["word"] for entry in bench.plant.writes[-12:]]
        state, expected = 0x5A, []
        for _ in range(12):
            state, word = prbs_word(state, control == PRBS15)
            expected.append(word)
        bench.expect(written == expected, f"prbs_loopback {pattern}: generator wrote {written}, expected {expected}")
        bench.expect(words == written and errors == 0,
                     f"prbs_loopback {pattern}: {errors} checker errors, read {len(words)} words")

        # one flipped bit on the way back must be counted
        await bench.write_register(CONTROL, control)
        for word in written[:4]:
            await bench.host_write(word ^ (1 if word == written[2] else 0))
            await ClockCycles(dut.clk, 1)
        await bench.write_register(PRBS_ERRORS, 0)
        await bench.write_register(CONTROL, control | CHECK_READS)
        await bench.host_reads(4)
        errors = await bench.read_register(PRBS_ERRORS)
        bench.expect(errors == 1, f"prbs_loopback {pattern}: one flipped bit counted as {errors}")
    await bench.write_register(CONTROL, 0)
    bench.finish()


# codes held through bursts and standby

@cocotb.test()
async def tracking_in_burst(dut):
    """A detector step during a run of reads moves the master code, and the read slave code
    changes only while the gate is closed and no burst is at the pads."""
    bench = Bench(dut, blocks("tt"))
    await bench.start()
    await bench.check_trained("tracking_in_burst")
    plant = bench.plant
    changes = []

    async def watch():
        while True:
            await ValueChange(dut.u_dllctl.read_code)
            now = get_sim_time("ps")
            busy = int(dut.rd_gate.value) or any(b.edges[0] - UI <= now <= b.edges[-1] + 4 * UI
                                                  for b in plant.bursts)
            changes.append((now, plant.code("read"), busy))

    watcher = cocotb.start_soon(watch())
    before_master = int(dut.u_dllctl.master_code.value)
    before_read = plant.code("read")
    for word in range(24):
        await bench.host_write(0x5A00 + word)
        await ClockCycles(dut.clk, 1)
    reader = cocotb.start_soon(bench.host_reads(24, spacing=3, limit=32))
    await ClockCycles(dut.clk, 7)
    plant.detector_drift_ps = 2.6
    await ClockCycles(dut.clk, 48)
    moved = int(dut.u_dllctl.master_code.value)
    held = plant.code("read")
    bench.expect(moved > before_master and held == before_read,
                 f"tracking_in_burst: during the reads master {before_master} -> {moved}, read slave {before_read} -> {held}")
    words = await reader
    await ClockCycles(dut.clk, 200)
    watcher.cancel()
    after_master = int(dut.u_dllctl.master_code.value)
    bench.expect(after_master == plant.locked_code() and after_master > before_master,
                 f"tracking_in_burst: master code {before_master} -> {after_master}, detector at {plant.locked_code()}")
    bench.expect(plant.code("read") != before_read, "tracking_in_burst: read slave code never moved")
    bench.expect(changes and not any(busy for _, _, busy in changes),
                 f"tracking_in_burst: read slave changed inside a burst: {[c for c in changes if c[2]]}")
    bench.expect(words == [0x5A00 + w for w in range(24)], f"tracking_in_burst: read back {[hex(w) for w in words]}")
    dut._log.info(f"tracking_in_burst: master {before_master} -> {after_master}, "
                  f"read slave {before_read} -> {plant.code('read')} in {len(changes)} changes")
    bench.finish()


@cocotb.test()
async def retrim_hold(dut):
    """A detector step at the start of the second trim moves the master code by two while the
    strobe mux runs CK0 through the read slave. The read slave code must not change in cal mode,
    and it takes the new master code once cal falls."""
    bench = Bench(dut, blocks("tt"))
    plant = bench.plant
    await bench.start()
    deadline = get_sim_time("ps") + TRAINING_LIMIT_US * 1e6
    while int(dut.u_seq.step.value) != RETRIM_STEP:
        if int(dut.error.value) or get_sim_time("ps") > deadline:
            step = int(dut.u_seq.step.value)
            raise RuntimeError(f"retrim_hold: bring-up never reached the second trim (step {step})")
        await First(ValueChange(dut.u_seq.step), Timer(1, "us"))
    locked = plant.locked_code()
    plant.detector_drift_ps = (plant.line[locked + 1] + plant.line[locked + 2]) / 2 - plant.threshold_ps
    before_master = int(dut.u_dllctl.master_code.value)
    before_read = plant.code("read")
    changes = []

    async def watch():
        while True:
            await ValueChange(dut.u_dllctl.read_code)
            await ReadOnly()
            changes.append((get_sim_time("ps"), plant.code("read"), int(dut.cal.value)))

    watcher = cocotb.start_soon(watch())
    await First(RisingEdge(dut.cal), Timer(1, "us"))
    cal_master = [int(dut.u_dllctl.master_code.value)]
    while int(dut.cal.value):
        await First(ValueChange(dut.u_dllctl.master_code), FallingEdge(dut.cal))
        await ReadOnly()
        cal_master.append(int(dut.u_dllctl.master_code.value))
        await FallingEdge(dut.clk)
    await bench.check_trained("retrim_hold")
    await ClockCycles(dut.clk, 4)
    watcher.cancel()
    master = int(dut.u_dllctl.master_code.value)
    if len(set(cal_master)) < 2:
        raise RuntimeError(f"retrim_hold: the master code did not move in cal mode ({cal_master}), "
                           f"so nothing was tested")
    bench.expect(not any(cal for _, _, cal in changes),
                 f"retrim_hold: read slave code changed in cal mode: {[c for c in changes if c[2]]}")
    expected = (5 * master + 2) // 4 - await bench.read_register(K, signed=True)
    bench.expect(master == locked + 2 and plant.code("read") == expected,
                 f"retrim_hold: master {before_master} -> {master} (detector at {locked + 2}), read slave "
                 f"{before_read} -> {plant.code('read')} against {expected}")
    dut._log.info(f"retrim_hold: master in cal mode {cal_master}, read slave changes {changes}")
    record("retrim_hold", cal_master=cal_master, read_changes=len(changes))
    bench.finish()


@cocotb.test()
async def read_write_traffic(dut):
    """A single BL16 read, back-to-back reads, a write between reads, and the write strobe."""
    bench = Bench(dut, blocks("tt"))
    await bench.start()
    await bench.check_trained("read_write_traffic")

    await bench.host_write(0xC3A5)
    await ClockCycles(dut.clk, 4)
    single = await bench.host_reads(1)
    bench.expect(single == [0xC3A5], f"single read: {single}")

    for word in [0x0001, 0x8000, 0xFFFF, 0x0000]:
        await bench.host_write(word)
        await ClockCycles(dut.clk, 1)
    back_to_back = await bench.host_reads(4, spacing=3)
    bench.expect(back_to_back == [0x0001, 0x8000, 0xFFFF, 0x0000], f"back-to-back reads: {back_to_back}")

    await bench.host_write(0x1234)
    await ClockCycles(dut.clk, 2)
    first = await bench.host_reads(1, limit=16)
    await bench.host_write(0xBEEF)
    await ClockCycles(dut.clk, 2)
    second = await bench.host_reads(1)
    bench.expect(first + second == [0x1234, 0xBEEF], f"write between reads: {first + second}")

    # DQS one UI ahead of the data
    strobe = bench.plant.writes[-1]["strobe"]
    slots = [nibble >> i & 1 for nibble in strobe for i in range(4)]
    data_start = 8
    expected = [1 if -4 <= s + 1 - data_start <= 19 and (s + 1 - data_start) % 2 == 0 else 0 for s in range(len(slots))]
    bench.expect(slots == expected, f"write strobe slots {slots}, expected {expected}")
    bench.finish()


@cocotb.test()
async def standby_hold(dut):
    """Two microseconds of standby leave every code as it was, and the first read after is clean."""
    bench = Bench(dut, blocks("tt"))
    await bench.start()
    await bench.check_trained("standby_hold")
    before = await bench.codes()
    await FallingEdge(dut.clk)
    dut.standby.value = 1
    await ClockCycles(dut.clk, 2)
    bench.expect(int(dut.ck0_enable.value) == 0 and int(dut.ck180_enable.value) == 0,
                 "standby: clock gates still open")
    await Timer(2, "us")
    await FallingEdge(dut.clk)
    dut.standby.value = 0
    await ClockCycles(dut.clk, 2)
    after = await bench.codes()
    bench.expect(after == before, f"standby: codes {before} became {after}")
    errors = await bench.probe()
    bench.expect(errors == 0, f"standby: {errors} errors on the first training read after exit")
    bench.finish()


# training on one corner's block parameters, run alone by bench/train.py

WORD_CYCLE_US = 0.002


@cocotb.test()
async def train_on_blocks(dut):
    """One bring-up on the block parameters in the file named by TRAIN_BLOCKS, read back as the host would."""
    from plant import T, trim_value

    path = os.environ.get("TRAIN_BLOCKS")
    if not path:
        raise RuntimeError("TRAIN_BLOCKS is not set, so there are no block parameters to train on")
    bench = Bench(dut, json.loads(Path(path).read_text()))
    plant = bench.plant

    # We hold the detector at 1 on a line that never reaches T, as it would read at every code.
    # The plant alone would still flip it at detector_flip_code, whatever the line.
    if plant.line[-1] < T:
        plant.detector_stuck = 1

    await bench.start()
    await bench.bring_up()
    ready, failed = int(dut.ready.value), int(dut.error.value)
    if ready == failed:
        plant.stop()
        raise RuntimeError(f"bring-up ended with ready {ready} and error {failed}")

    figures = {"error": await bench.read_register(ERROR),
               "train_us": round(await bench.read_register(TRAIN_TIME) * WORD_CYCLE_US, 3)}
    if ready:
        zq = await bench.read_register(ZQ)
        trims = await bench.read_register(TRIM)
        status = await bench.read_register(STATUS)
        figures.update(zq_pu=zq & 63, zq_pd=zq >> 8 & 63, vref=await bench.read_register(VREF),
                       trim_rise=trim_value(trims & 31), trim_fall=trim_value(trims >> 5 & 31),
                       master=await bench.read_register(MASTER), k=await bench.read_register(K, signed=True),
                       kw=await bench.read_register(KW, signed=True), gate=await bench.read_register(GATE),
                       read_slave=await bench.read_register(READ_SLAVE),
                       write_slave=await bench.read_register(WRITE_SLAVE),
                       read_clamped=status >> 4 & 1, write_clamped=status >> 5 & 1)

        # one training read at the trained gate, timed by the plant
        figures["probe_errors"] = await bench.probe()
        figures["gate_ahead_ps"] = plant.gate_lead_ps()
    record("train_on_blocks", **figures)
    dut._log.info(f"train_on_blocks: {figures}")
    plant.stop()
