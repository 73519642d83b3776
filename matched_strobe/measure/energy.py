"""Supply energy over a window and energy per bit."""

import math
from numbers import Integral

import numpy as np

from matched_strobe.measure.prbs import finite_value, span_slack, waveform


def energy(time, current, volts, start, stop):
    """Energy in joules delivered by a supply over [start, stop].

    current is positive when the supply delivers it. Note that ngspice reports i(vsource)
    flowing into the source's positive node, so its sign must be flipped first. volts is the
    supply voltage, a waveform on the same time points or one number. The power volts*current
    is integrated by the trapezoid rule, and is interpolated linearly at start and stop, so
    adjacent windows add up exactly.
    """
    time, current = waveform(time, current, "current")
    if np.ndim(volts) == 0:
        power = finite_value(volts, "volts") * current
    else:
        _, power = waveform(time, volts)
        power = power * current
    start = finite_value(start, "start")
    stop = finite_value(stop, "stop")
    if stop <= start:
        raise ValueError(f"stop ({stop!r} s) must come after start ({start!r} s)")
    slack = span_slack(time)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s lies outside the data "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    if stop <= start:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s holds no data")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(stop, time, power)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def energy_per_bit(parts, bits):
    """Sum of the parts' energies ({name: joules}) over the bit count, in pJ per bit.

    A part given as None or NaN raises, and so does a total that is not positive, because
    that comes from a supply current taken with the wrong sign.
    """
    if isinstance(bits, bool) or not isinstance(bits, Integral):
        raise TypeError(f"bits must be an integer count, not {bits!r}")
    if bits <= 0:
        raise ValueError(f"bits must be positive, not {bits}")
    if not parts:
        raise ValueError("no energy parts given")

    total = 0.0
    for name, value in parts.items():
        if value is None:
            raise ValueError(f"energy part {name!r} is missing")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"energy part {name!r} is {value}")
        total += value
    if total <= 0:
        raise ValueError(f"the parts add up to {total:.4g} J, which is not a positive energy")
    return total / bits * 1e12


def breakdown(parts, bits):
    """Each part's share in pJ per bit, {name: pJ/bit}, checked as energy_per_bit checks the whole."""
    energy_per_bit(parts, bits)
    return {name: float(value) / bits * 1e12 for name, value in parts.items()}
