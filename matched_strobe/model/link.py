"""Write and read links: the channel fit ended in the lane's own drivers and terminations, as step responses."""

from dataclasses import dataclass

import numpy as np

from matched_strobe.model import channel
from matched_strobe.model.driver import half_crossing

UI = 125e-12
# 20-80% of a linear edge is 0.6 of its full ramp
BENCH_RAMP = 30e-12 / 0.6
DRAM_OHM = 40.0
DRAM_ODT_OHM = 60.0
DRAM_PAD_F = 250e-15
AGGRESSOR_OHM = 40.0
AGGRESSOR_TERMINATION_OHM = 60.0
ODT_SEGMENTS = 4
SEGMENT_OHM = 240.0
# The slicer's series switch (about 420 ohm) and its sense node settle in about 2 ps.
SLICER_INPUT_S = 2e-12

NEAR, FAR, NEAR_A1, FAR_A1, NEAR_A2, FAR_A2 = range(6)

# time grid of every response: 1 ps steps over 50 ns, so 20 MHz apart in frequency like the .ac sweep
GRID = channel.Grid(dt=1e-12, n=50000)
EDGE_AT = 2e-9
BAND_HZ = 20e9


@dataclass
class Link:
    name: str
    time: np.ndarray
    vdd: float
    low: float
    high: float
    rise: np.ndarray
    fall: np.ndarray
    crosstalk: list
    aggressor_swing: float
    threshold: float
    rise_after_one: np.ndarray = None
    fall_after_one: np.ndarray = None
    pin_lag: float = 0.0

    def pulse(self):
        """Single-bit response of the victim from its low level, the mean of its rising and falling steps."""
        step = 0.5 * (self.rise + self.fall) * (self.high - self.low)
        return channel.pulse_from_step(self.time, step, UI)

    def crosstalk_pulses(self):
        return [channel.pulse_from_step(self.time, self.aggressor_swing * step, UI) for step in self.crosstalk]


def thevenin(frequency, ohm, farads):
    """A source behind ohm with farads across its output, as (source factor, impedance)."""
    factor = 1.0 / (1.0 + 2j * np.pi * frequency * ohm * farads)
    return factor, ohm * factor


def termination(frequency, ohm, farads):
    return channel.parallel(ohm, channel.capacitor(frequency, farads)) if farads else np.full(frequency.size, ohm + 0j)


def band_s(network, frequency):
    """S of the fit on the response grid, zero above the band of the .ac data."""
    s = np.zeros((frequency.size, 6, 6), dtype=complex)
    inside = frequency < BAND_HZ
    s[inside] = network.s(frequency[inside])
    return s


def transfers(s, frequency, impedances, driven_ports, observed, band):
    return [channel.terminated_transfer(s, impedances, driven, observed) * band for driven in driven_ports]


def zq_code(ohms, override=None, target=SEGMENT_OHM):
    """The ZQ code that calibration settles on, the one nearest 240 ohm, unless one is given."""
    ohms = np.asarray(ohms, dtype=float)
    if ohms.shape != (64,) or not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise ValueError(f"a ZQ table needs 64 positive resistances, not {ohms.shape}")
    if override is not None:
        return int(override)
    return int(np.argmin(np.abs(ohms - target)))


def normalised_step(transfer, excitation):
    step = channel.response(GRID, transfer, excitation)
    final = step[-1000:].mean()
    if abs(final) < 1e-6:
        raise ValueError("the step response settles at zero")
    return step / final, final


def pin_lag(driver):
    """Seconds from a bit boundary to the driver pin's half-swing crossing in the IBIS V-t tables,
    the mean of the rising and the falling edge."""
    lags = []
    for wave in (driver.rising, driver.falling):
        swing = wave.volts[-1] - wave.volts[0]
        if not abs(swing) > 0:
            raise ValueError("an IBIS V-t table does not swing")
        lags.append(half_crossing(wave.time, (wave.volts - wave.volts[0]) / swing))
    return float(np.mean(lags))


def write_link(network, driver, vdd, memory=None):
    """IBIS driver at the controller pad, 60 ohm ODT and 250 fF at the DRAM pad, aggressors from the controller end.

    With the block run's driver `memory`, the link also holds the steps of edges that follow the
    previous edge by one UI."""
    frequency = GRID.frequency
    band = channel.band_limit(frequency, BAND_HZ)
    s = band_s(network, frequency)

    factor, source_z = thevenin(frequency, driver.ohm, driver.c_comp)
    impedances = [source_z, termination(frequency, DRAM_ODT_OHM, DRAM_PAD_F),
                  np.full(frequency.size, AGGRESSOR_OHM + 0j), np.full(frequency.size, AGGRESSOR_TERMINATION_OHM + 0j),
                  np.full(frequency.size, AGGRESSOR_OHM + 0j), np.full(frequency.size, AGGRESSOR_TERMINATION_OHM + 0j)]
    victim = channel.terminated_transfer(s, impedances, NEAR, FAR) * factor * band
    def shape(which, after=None):
        edge_time, edge = driver.source_edge(which, after)
        excitation = np.interp(GRID.time - EDGE_AT, edge_time, edge, left=0.0, right=1.0)
        return normalised_step(victim, excitation)[0]

    shapes = [shape("rising"), shape("falling")]
    shapes += [shape("rising", memory), shape("falling", memory)] if memory is not None else [None, None]

    aggressor = channel.ramp(GRID.time, EDGE_AT - BENCH_RAMP / 2, BENCH_RAMP)
    crosstalk = [channel.response(GRID, transfer, aggressor)
                 for transfer in transfers(s, frequency, impedances, [NEAR_A1, NEAR_A2], FAR, band)]

    # DC levels: the pull-up against an ODT to VDDQ sits at VDDQ. The pull-down meets the ODT
    # and the channel's own series resistance, which the DC through gain gives.
    near_short = [np.full(1, 1e-3 + 0j)] + [z[:1] for z in impedances[1:]]
    near_short[1] = np.full(1, DRAM_ODT_OHM + 0j)
    gain = abs(channel.terminated_transfer(s[:1], near_short, NEAR, FAR)[0])
    series = max(DRAM_ODT_OHM * (1.0 / gain - 1.0), 0.0)
    pin_low = driver.low_level(DRAM_ODT_OHM + series)
    low = vdd - (vdd - pin_low) * DRAM_ODT_OHM / (DRAM_ODT_OHM + series)
    return Link("write", GRID.time - EDGE_AT, vdd, low, vdd, shapes[0], shapes[1], crosstalk, vdd, 0.7 * vdd,
                rise_after_one=shapes[2], fall_after_one=shapes[3], pin_lag=pin_lag(driver))


def read_link(network, vdd, odt_ohm, c_receiver):
    """Bench DRAM (40 ohm, 250 fF, 30 ps edges) into the controller's ODT, pad capacitance and slicer input."""
    frequency = GRID.frequency
    band = channel.band_limit(frequency, BAND_HZ)
    s = band_s(network, frequency)

    factor, source_z = thevenin(frequency, DRAM_OHM, DRAM_PAD_F)
    impedances = [termination(frequency, odt_ohm, c_receiver), source_z,
                  np.full(frequency.size, AGGRESSOR_TERMINATION_OHM + 0j), np.full(frequency.size, AGGRESSOR_OHM + 0j),
                  np.full(frequency.size, AGGRESSOR_TERMINATION_OHM + 0j), np.full(frequency.size, AGGRESSOR_OHM + 0j)]
    slicer = 1.0 / (1.0 + 2j * np.pi * frequency * SLICER_INPUT_S)
    victim = channel.terminated_transfer(s, impedances, FAR, NEAR) * factor * slicer * band
    edge = channel.ramp(GRID.time, EDGE_AT - BENCH_RAMP / 2, BENCH_RAMP)
    shape, gain = normalised_step(victim, edge)
    crosstalk = [channel.response(GRID, transfer * slicer, edge)
                 for transfer in transfers(s, frequency, impedances, [FAR_A1, FAR_A2], NEAR, band)]

    # With the DRAM pulling down, the pad sits below VDDQ by VDDQ times the DC gain.
    return Link("read", GRID.time - EDGE_AT, vdd, vdd * (1.0 - gain), vdd, shape, shape, crosstalk, vdd, 0.7 * vdd)
