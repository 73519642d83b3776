"""Sources for the bench DRAM and the aggressors: PRBS7 data, NRZ streams with seeded jitter and the read strobe."""

import operator

import numpy as np

# 20-80% of a linear edge is 0.6 of its full ramp
EDGE_FRACTION = 0.6

PREAMBLE_UI = 4
POSTAMBLE_UI = 3
PAIRS_PER_LINE = 4
# flat ends of a B source's pwl
HOLD = 1e-6


def prbs7(count, seed=0x7F):
    """The first `count` bits of PRBS7 (x^7 + x^6 + 1) as a list of 0 and 1.

    The state holds the last seven bits, newest in bit 0, and each new bit is the
    XOR of the bits seven and six places back. From the all-ones seed the stream
    starts 0000001 0000011.
    """
    count = _whole(count, "count")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    state = _whole(seed, "seed")
    if not 0 < state < 128:
        raise ValueError(f"seed must be a nonzero 7-bit state, got {seed!r}")

    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def nrz_pwl(bits, ui, t0, low, high, edge_20_80, jitter_rms=0.0, seed=None, idle=None):
    """PWL points (seconds, volts) of an NRZ stream whose first bit starts at t0.

    Every edge is a linear ramp of edge_20_80 / 0.6, centred on its UI boundary
    and moved by that boundary's Gaussian jitter. The jitter takes one draw per
    boundary, transition or not, from numpy's default_rng(seed), so a seed gives
    the same jitter whatever the data. `idle` is the bit held before and after the
    stream; without it the first bit is held before and the last bit after.
    """
    levels = _bit_list(bits)
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    if not edge_20_80 > 0:
        raise ValueError(f"edge_20_80 must be positive, got {edge_20_80!r}")
    ramp = edge_20_80 / EDGE_FRACTION
    if ramp >= ui:
        raise ValueError(f"a {edge_20_80 * 1e12:.3g} ps edge ramps for longer than the {ui * 1e12:.3g} ps UI")
    if not jitter_rms >= 0:
        raise ValueError(f"jitter_rms must not be negative, got {jitter_rms!r}")
    if jitter_rms > 0 and seed is None:
        raise ValueError("jittered streams need a seed")
    before = levels[0] if idle is None else _bit(idle, "idle")
    after = levels[-1] if idle is None else _bit(idle, "idle")

    # one boundary ahead of every bit and one after the last
    sequence = [before] + levels + [after]
    boundaries = t0 + ui * np.arange(len(levels) + 1)
    if jitter_rms > 0:
        boundaries = boundaries + np.random.default_rng(seed).normal(0.0, jitter_rms, len(boundaries))

    volts = (float(low), float(high))
    points = [(0.0, volts[before])]
    for index, centre in enumerate(boundaries):
        old, new = sequence[index], sequence[index + 1]
        if old == new:
            continue
        start = float(centre) - ramp / 2
        if start <= points[-1][0]:
            if len(points) == 1:
                raise ValueError(f"the edge at {centre * 1e12:.3f} ps starts at or before time 0")
            raise ValueError(f"jitter moved the edge at {centre * 1e12:.3f} ps into the one before it")
        points.append((start, volts[old]))
        points.append((float(centre) + ramp / 2, volts[new]))

    end = float(t0 + ui * (len(levels) + 1))
    if end > points[-1][0]:
        points.append((end, volts[after]))
    return points


def read_strobe_pwl(bit_count, ui, t0, low, high, edge_20_80, jitter_rms=0.0, seed=None):
    """PWL points of DQS_t and DQS_c for a read burst of bit_count bits starting at t0.

    Both legs idle high. DQS_t toggles H L H L through the 2 tCK preamble, rises at
    the start of every even data bit and falls at every odd one, toggles on through
    the 1.5 tCK postamble and returns to idle high, with DQS_c its complement. The
    two legs share one jitter draw per boundary, so the differential edge moves as
    one. Give the strobe its own seed, apart from the DQ stream's.
    """
    count = _whole(bit_count, "bit_count")
    if count < 1:
        raise ValueError(f"bit_count must be positive, got {bit_count!r}")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui!r}")

    pattern = [1 - index % 2 for index in range(PREAMBLE_UI + count + POSTAMBLE_UI)]
    start = t0 - PREAMBLE_UI * ui
    true = nrz_pwl(pattern, ui, start, low, high, edge_20_80, jitter_rms, seed, idle=1)
    complement = nrz_pwl([1 - bit for bit in pattern], ui, start, low, high, edge_20_80, jitter_rms, seed, idle=1)
    return true, complement


def pwl_source(name, node, points):
    """The ngspice line of behavioural source `name` that holds `node` at PWL `points` against ground.

    An independent PWL source sets a breakpoint at every corner, and ngspice restarts at a
    tenth of the step after each one, so the lane's write deck took 73% more time points than
    its fixed step. A B source's pwl(time) sets none. It extrapolates past its ends, so both
    ends are held flat for a microsecond.
    """
    if not str(name)[:1].lower() == "b":
        raise ValueError(f"a behavioural source name starts with B, got {name!r}")
    if not str(node).strip() or str(node) == "0":
        raise ValueError(f"the source needs a node other than ground, got {node!r}")
    if not points:
        raise ValueError("a PWL source needs at least one point")
    times = [float(time) for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("PWL times must increase")

    held = [(times[0] - HOLD, points[0][1])] + list(points) + [(times[-1] + HOLD, points[-1][1])]
    pairs = [f"{float(time) * 1e12:.4f}e-12, {float(volts):.6g}" for time, volts in held]
    lines = [f"{name} {node} 0 V = pwl(time,"]
    for first in range(0, len(pairs), PAIRS_PER_LINE):
        tail = "," if first + PAIRS_PER_LINE < len(pairs) else ""
        lines.append("+ " + ", ".join(pairs[first:first + PAIRS_PER_LINE]) + tail)
    lines.append("+ )")
    return "\n".join(lines)


def clock_source(name, node, low, high, delay, ramp, width, period):
    """A periodic trapezoid like ngspice's pulse(), as a B source that sets no breakpoints.

    `low` and `high` may be numbers or a parameter in braces. The source sits at `low` until
    `delay`, then rises over `ramp`, stays high for `width`, falls over `ramp` and repeats.
    """
    if not str(name)[:1].lower() == "b":
        raise ValueError(f"a behavioural source name starts with B, got {name!r}")
    if not str(node).strip() or str(node) == "0":
        raise ValueError(f"the source needs a node other than ground, got {node!r}")
    if not (ramp > 0 and width >= 0 and period >= 2 * ramp + width and delay >= 0):
        raise ValueError(f"no pulse fits: ramp {ramp!r}, width {width!r}, period {period!r}, delay {delay!r}")

    low, high = (value if isinstance(value, str) else f"{value:.6g}" for value in (low, high))
    phase = f"time - {delay:.6g} - {period:.6g} * floor((time - {delay:.6g}) / {period:.6g})"
    shape = (f"0, {low}, {ramp:.6g}, {high}, {ramp + width:.6g}, {high}, {2 * ramp + width:.6g}, {low}, "
             f"{period:.6g}, {low}")
    return f"{name} {node} 0 V = (time < {delay:.6g}) ? {low} : pwl({phase}, {shape})"


def _whole(value, what):
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{what} must be a whole number, got {value!r}") from None


def _bit(value, what):
    bit = _whole(value, what)
    if bit not in (0, 1):
        raise ValueError(f"{what} must be 0 or 1, got {value!r}")
    return bit


def _bit_list(bits):
    if isinstance(bits, (str, bytes)):
        raise ValueError("bits must be a sequence of 0 and 1, not text")
    levels = [_bit(bit, "every bit") for bit in bits]
    if not levels:
        raise ValueError("the stream has no bits")
    return levels
