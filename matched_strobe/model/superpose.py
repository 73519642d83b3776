"""Waveforms of known bit streams from superposed step responses, and their eyes at a threshold."""

import numpy as np

from matched_strobe.measure import eye, prbs
from matched_strobe.model.link import UI

SAMPLE = 1e-12
LEAD_UI = 8
TAIL_UI = 24


def transitions(bits, idle=1):
    """(boundary index, +1 rising or -1 falling) of an NRZ stream held at `idle` before and after."""
    bits = prbs.bit_array(bits, "bits")
    if bits.size == 0:
        raise ValueError("the stream has no bits")
    sequence = np.concatenate(([idle], bits, [idle])).astype(int)
    change = np.diff(sequence)
    where = np.flatnonzero(change)
    return where, change[where]


def stream(time, link_time, rise, fall, bits, start, swing, level, jitter=None, idle=1, after_one=None):
    """An NRZ stream whose boundary k sits at start + k UI (+ jitter[k]), built as `level` plus a
    rising step for every 0 to 1 and a falling one for every 1 to 0, each `swing` volts.

    With after_one = (rise, fall), a transition one UI after the previous one takes those steps."""
    where, sign = transitions(bits, idle)
    follows = np.isin(where - 1, where)
    boundaries = start + UI * np.arange(len(bits) + 1)
    if jitter is not None:
        jitter = np.asarray(jitter, dtype=float)
        if jitter.shape != boundaries.shape:
            raise ValueError(f"{jitter.size} jitter draws for {boundaries.size} boundaries")
        boundaries = boundaries + jitter
    volts = np.full(time.shape, float(level))
    for index, direction, short in zip(where, sign, follows):
        steps = after_one if short and after_one is not None else (rise, fall)
        step = steps[0] if direction > 0 else steps[1]
        volts += direction * swing * np.interp(time - boundaries[index], link_time, step, left=0.0, right=step[-1])
    return volts


def link_waveform(link, bits, aggressors, jitter=None, aggressor_shift=0.0):
    """(time, volts) at the link's receiver for the victim `bits` and the aggressor bit streams.

    Every stream idles high. The victim's first bit starts at 0, and aggressor stream j starts
    4 UI earlier with its steps shifted by aggressor_shift, as the lane's bench sources do.
    """
    bits = prbs.bit_array(bits, "bits")
    if len(aggressors) != len(link.crosstalk):
        raise ValueError(f"{len(aggressors)} aggressor streams for {len(link.crosstalk)} aggressors")
    time = np.arange(-LEAD_UI * UI, (bits.size + TAIL_UI) * UI, SAMPLE)
    after_one = None if link.rise_after_one is None else (link.rise_after_one, link.fall_after_one)
    volts = stream(time, link.time, link.rise, link.fall, bits, 0.0, link.high - link.low, link.high, jitter,
                   after_one=after_one)
    for victim_step, aggressor in zip(link.crosstalk, aggressors):
        # The crosstalk steps are per volt of aggressor source and start from a quiet line.
        quiet = victim_step - victim_step[0]
        volts += stream(time, link.time, quiet, quiet, aggressor, -4 * UI + aggressor_shift,
                        link.aggressor_swing, 0.0)
    return time, volts


def first_edge_estimate(link):
    """Where bit 0 starts at the receiver: the victim's rising step crosses its middle."""
    crossing = np.flatnonzero(link.rise >= 0.5)
    if crossing.size == 0:
        raise ValueError("the rising step never reaches half its swing")
    return float(link.time[crossing[0]])


def threshold_eye(time, volts, bits, ui, first_edge, threshold, phases=64):
    """(eye, width in UI) by the lane's own measurement, with the width taken at `threshold`, where
    the receiver decides, rather than at the eye's own mid level."""
    opening = eye.measure_eye(time, volts, bits, ui, first_edge, phases, threshold=threshold)
    return opening, opening.width_ui
