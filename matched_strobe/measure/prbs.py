"""PRBS7 patterns, bit decisions from waveforms and the bit comparison."""

from dataclasses import dataclass
from numbers import Integral

import numpy as np

PRBS7_PERIOD = 127


@dataclass(frozen=True)
class Comparison:
    errors: int
    checked: int
    shift: int

    @property
    def passed(self):
        return self.errors == 0


def count_value(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise TypeError(f"{name} must be an integer, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, not {value}")
    return int(value)


def finite_value(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TypeError(f"{name} must be a number, not {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def bit_array(bits, name):
    """Bits as a uint8 array. Anything other than a flat run of 0s and 1s raises."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.dtype == bool:
        return array.astype(np.uint8)
    if array.size and array.dtype.kind not in "iuf":
        raise TypeError(f"{name} must hold numbers, not {array.dtype}")
    if not np.all((array == 0) | (array == 1)):
        bad = np.flatnonzero(~((array == 0) | (array == 1)))[0]
        raise ValueError(f"{name}[{bad}] = {array[bad].item()!r} is not a bit")
    return array.astype(np.uint8)


def waveform(time, values, name="volts"):
    """Checked float copies of a sampled waveform (time strictly increasing, all finite)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples but {name} has {values.size}")
    if time.size < 2:
        raise ValueError(f"a waveform needs at least two samples, not {time.size}")
    if not np.all(np.isfinite(time)):
        raise ValueError("time holds NaN or infinite samples")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite samples")
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = np.flatnonzero(steps <= 0)[0]
        raise ValueError(f"time does not increase at sample {bad + 1} ({time[bad + 1]:.6g} s)")
    return time, values


def span_slack(time):
    """How far past the ends of a waveform an instant may lie and still count as inside.
    wrdata prints time to nine digits, so the last sample can fall just short of the stop time."""
    return 1e-8 * max(abs(time[0]), abs(time[-1]))


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits. Each bit is the one shifted into the register, so the
    default all-ones state starts with 0000001."""
    count = count_value(count, "count", 1)
    if isinstance(state, bool) or not isinstance(state, Integral):
        raise TypeError(f"state must be an integer, not {state!r}")
    if not 0 < state <= 0x7F:
        raise ValueError(f"state must be a nonzero 7-bit value, not {state:#x}")

    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    register = int(state)
    for index in range(PRBS7_PERIOD):
        bit = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | bit) & 0x7F
        period[index] = bit
    return np.resize(period, count)


def compare(sent, received, max_shift):
    """Align received against sent by the shift (0..max_shift) with the fewest errors.

    Every sent bit is checked at every shift. A sent bit with no received decision at a
    shift counts as an error, so a short or empty received stream can never pass. Ties go
    to the smallest shift.
    """
    sent = bit_array(sent, "sent")
    received = bit_array(received, "received")
    max_shift = count_value(max_shift, "max_shift", 0)
    if sent.size == 0:
        raise ValueError("sent holds no bits")

    best = None
    for shift in range(max_shift + 1):
        window = received[shift:shift + sent.size]
        missing = sent.size - window.size
        errors = int(np.count_nonzero(window != sent[:window.size])) + missing
        if best is None or errors < best.errors:
            best = Comparison(errors=errors, checked=int(sent.size), shift=shift)
    return best


def sample(time, volts, instants, threshold):
    """Decisions (1 above threshold) of a waveform at the given instants, linearly interpolated."""
    time, volts = waveform(time, volts)
    threshold = finite_value(threshold, "threshold")
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.ndim != 1:
        raise ValueError(f"instants must be one-dimensional, not of shape {instants.shape}")
    slack = span_slack(time)
    outside = ~((instants >= time[0] - slack) & (instants <= time[-1] + slack))
    if np.any(outside):
        bad = np.flatnonzero(outside)[0]
        raise ValueError(f"instant {instants[bad]!r} s lies outside the waveform "
                         f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return (np.interp(instants, time, volts) > threshold).astype(np.uint8)


def edges(time, volts, threshold, rising=None):
    """Interpolated instants where the waveform crosses threshold.

    rising=True keeps rising crossings, False falling ones, None both. A sample exactly at
    the threshold counts as below it, so touching the threshold is no crossing.
    """
    time, volts = waveform(time, volts)
    threshold = finite_value(threshold, "threshold")
    if rising not in (True, False, None):
        raise ValueError(f"rising must be True, False or None, not {rising!r}")

    above = volts > threshold
    change = np.flatnonzero(above[1:] != above[:-1])
    if rising is True:
        change = change[~above[change]]
    elif rising is False:
        change = change[above[change]]

    fraction = (threshold - volts[change]) / (volts[change + 1] - volts[change])
    return time[change] + fraction * (time[change + 1] - time[change])
