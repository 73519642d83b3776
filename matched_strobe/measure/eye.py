"""Eye height, width and centre of an NRZ waveform that carries known bits."""

from dataclasses import dataclass

import numpy as np

from matched_strobe.measure.prbs import (bit_array, count_value, edges, finite_value, span_slack,
                                         waveform)

# How far from the first_edge estimate the search for the eye reaches, in UI. An estimate
# good to 0.3 UI keeps an eye up to 1 UI wide inside this reach.
SEARCH_UI = 0.8


@dataclass(frozen=True)
class Eye:
    height_v: float
    width_ui: float
    centre: float
    level: float


@dataclass(frozen=True)
class Scan:
    offsets: np.ndarray
    lowest_one: np.ndarray
    highest_zero: np.ndarray


class EyeScanner:
    def __init__(self, time, volts, bits, ui, first_edge):
        self.time, self.volts = waveform(time, volts)
        bits = bit_array(bits, "bits")
        self.ui = finite_value(ui, "ui")
        if self.ui <= 0:
            raise ValueError(f"ui must be positive, not {ui!r}")
        first_edge = finite_value(first_edge, "first_edge")
        if bits.size < 3:
            raise ValueError(f"an eye needs at least three bits, not {bits.size}")

        # first and last bits left out
        inner = np.arange(1, bits.size - 1)
        self.ones = inner[bits[inner] == 1]
        self.zeros = inner[bits[inner] == 0]
        if self.ones.size == 0 or self.zeros.size == 0:
            raise ValueError("the bits between the first and the last must hold both 0s and 1s")
        self.bit_centre = first_edge + 0.5 * self.ui

    def values(self, centre, offsets, bits):
        instants = self.bit_centre + (centre + bits[:, None] + offsets[None, :]) * self.ui
        early, late = instants.min(), instants.max()
        slack = span_slack(self.time)
        if early < self.time[0] - slack or late > self.time[-1] + slack:
            raise ValueError(f"the waveform ({self.time[0]:.6g} to {self.time[-1]:.6g} s) does not "
                             f"cover the bits ({early:.6g} to {late:.6g} s are needed)")
        return np.interp(instants, self.time, self.volts)

    def scan(self, centre, offsets):
        offsets = np.asarray(offsets, dtype=float)
        return Scan(offsets=offsets,
                    lowest_one=self.values(centre, offsets, self.ones).min(axis=0),
                    highest_zero=self.values(centre, offsets, self.zeros).max(axis=0))


def best_phase(scan):
    """Index of the widest opening. Equal openings go to the phase nearest the window centre."""
    opening = scan.lowest_one - scan.highest_zero
    candidates = np.flatnonzero(opening == opening.max())
    return candidates[np.argmin(np.abs(scan.offsets[candidates]))]


def boundary(scan, level, inside, outside):
    """Phase between an open sample and a closed one where the first margin closes."""
    crossings = []
    for margin in (scan.lowest_one - level, level - scan.highest_zero):
        if margin[outside] <= 0:
            fraction = margin[inside] / (margin[inside] - margin[outside])
            crossings.append(scan.offsets[inside]
                             + fraction * (scan.offsets[outside] - scan.offsets[inside]))
    return min(crossings, key=lambda phase: abs(phase - scan.offsets[inside]))


def open_span(scan, best, level):
    """Ends of the run of open phases around best, or None at an end where the run reaches
    the last phase sample."""
    is_open = (scan.lowest_one > level) & (level > scan.highest_zero)
    if not is_open[best]:
        return None, None

    first = best
    while first > 0 and is_open[first - 1]:
        first -= 1
    last = best
    while last < is_open.size - 1 and is_open[last + 1]:
        last += 1

    left = boundary(scan, level, first, first - 1) if first > 0 else None
    right = boundary(scan, level, last, last + 1) if last < is_open.size - 1 else None
    return left, right


def measure_eye(time, volts, bits, ui, first_edge, phases=64, threshold=None):
    """Eye of an NRZ waveform whose bit k lies near [first_edge + k*ui, first_edge + (k+1)*ui).

    first_edge may be off by about 0.3 UI and is refined here. For each of `phases` phases
    across one UI centred on the bit centres, the lowest 1 and the highest 0 are taken over
    every bit but the first and the last. The height is the widest opening over phases
    (negative when closed). The width is the interpolated span of phases where both stay
    clear of level, which is the receiver's threshold where one is given and otherwise the
    mid-point between the lowest 1 and the highest 0 at the widest opening. centre is the
    absolute time of the middle of that span for bit 0.
    """
    if threshold is not None:
        threshold = finite_value(threshold, "threshold")
    scanner = EyeScanner(time, volts, bits, ui, first_edge)
    phases = count_value(phases, "phases", 4)
    step = 1.0 / phases

    # coarse search around the estimate
    count = int(np.ceil(SEARCH_UI / step))
    coarse = scanner.scan(0.0, np.arange(-count, count + 1) * step)
    best = best_phase(coarse)
    level = 0.5 * (coarse.lowest_one[best] + coarse.highest_zero[best]) if threshold is None else threshold
    left, right = open_span(coarse, best, level)
    if is_clear(coarse, level, best):
        if left is None or right is None:
            raise ValueError(f"the eye reaches beyond {SEARCH_UI} UI of first_edge, "
                             f"so first_edge is too far off")
        centre = 0.5 * (left + right)
    else:
        centre = coarse.offsets[best]

    # one UI centred on the eye
    fine = scanner.scan(centre, (np.arange(phases) + 0.5) * step - 0.5)
    best = best_phase(fine)
    height = fine.lowest_one[best] - fine.highest_zero[best]
    level = 0.5 * (fine.lowest_one[best] + fine.highest_zero[best]) if threshold is None else threshold
    if height <= 0 or not is_clear(fine, level, best):
        return Eye(height_v=float(height), width_ui=0.0,
                   centre=float(scanner.bit_centre + (centre + fine.offsets[best]) * scanner.ui),
                   level=float(level))

    # Where the run of open phases reaches a window end, the window edge itself is sampled
    # to bound the interpolation, because an eye can never be wider than one UI.
    left, right = open_span(fine, best, level)
    if left is None:
        edge = scanner.scan(centre, [-0.5, fine.offsets[0]])
        left = boundary(edge, level, 1, 0) if not is_clear(edge, level, 0) else -0.5
    if right is None:
        edge = scanner.scan(centre, [fine.offsets[-1], 0.5])
        right = boundary(edge, level, 0, 1) if not is_clear(edge, level, 1) else 0.5

    return Eye(height_v=float(height), width_ui=float(right - left),
               centre=float(scanner.bit_centre + (centre + 0.5 * (left + right)) * scanner.ui),
               level=float(level))


def is_clear(scan, level, index):
    return scan.lowest_one[index] > level > scan.highest_zero[index]


def offset_ui(instant, centre, ui):
    """Distance of an instant from the nearest eye centre (centre + k*ui), in UI (0 to 0.5)."""
    instant = finite_value(instant, "instant")
    centre = finite_value(centre, "centre")
    ui = finite_value(ui, "ui")
    if ui <= 0:
        raise ValueError(f"ui must be positive, not {ui!r}")
    position = (instant - centre) / ui
    return float(abs(position - np.round(position)))


def strobe_offsets(time, strobe, centre, ui, first, last):
    """Signed mean offset in UI (positive late) of the rising and of the falling 0 V crossings of
    a differential strobe from the nearest eye centre (centre + k*ui), over crossings between
    first and last, as {"rising": ..., "falling": ...}.

    The two directions are kept apart because a strobe whose rising crossings come late and
    falling ones early would average out near the centre.
    """
    time, strobe = waveform(time, strobe, "strobe")
    centre, ui, first, last = (finite_value(value, name) for value, name in
                               ((centre, "centre"), (ui, "ui"), (first, "first"), (last, "last")))
    if ui <= 0 or last <= first:
        raise ValueError("the offsets need a positive ui and last after first")
    offsets = {}
    for name, rising in (("rising", True), ("falling", False)):
        instants = edges(time, strobe, 0.0, rising=rising)
        instants = instants[(instants > first) & (instants < last)]
        if not instants.size:
            raise ValueError(f"the strobe has no {name} crossing between {first:.4g} and {last:.4g} s")
        phase = (instants - centre) / ui
        offsets[name] = float(np.mean((phase + 0.5) % 1.0 - 0.5))
    return offsets
