"""Bits as the receivers frame them: the DRAM from the write preamble, the controller from its demux words."""

import numpy as np

from matched_strobe.measure.prbs import (Comparison, bit_array, count_value, edges, finite_value,
                                         sample, span_slack, waveform)

# the DRAM's write preamble: 2 tCK of toggling, four strobe crossings ahead of bit 0
PREAMBLE_CROSSINGS = 4
# the read strobe edge that samples bit 0 (2.5 UI after it): the third after the gate opens
FIRST_DATA_EDGE = 2
MISSING = 255


def write_bits(time, dq, strobe, threshold, after, count, preamble=PREAMBLE_CROSSINGS):
    """Decisions of a DRAM that frames the burst from its preamble.

    strobe is DQS_t - DQS_c at the DRAM pad. The first rising crossing after `after` opens
    the preamble, and bit k is DQ against threshold at crossing preamble + k, rising or
    falling. A bit with no crossing left for it is MISSING.
    """
    time, dq = waveform(time, dq, "dq")
    _, strobe = waveform(time, strobe, "strobe")
    count = count_value(count, "count", 1)
    preamble = count_value(preamble, "preamble", 0)
    after = finite_value(after, "after")

    crossings = edges(time, strobe, 0.0)
    crossings = crossings[crossings > after]
    rising = np.interp(crossings + 1e-15, time, strobe) > 0
    if not np.any(rising):
        return np.full(count, MISSING, dtype=np.uint8)
    crossings = crossings[np.argmax(rising):]

    used = crossings[preamble:preamble + count]
    decisions = np.full(count, MISSING, dtype=np.uint8)
    decisions[:used.size] = sample(time, dq, used, threshold)
    return decisions


def edges_between(time, volts, threshold, start, stop):
    """Instants of the rising and of the falling crossings of threshold from start to stop, both included.

    The window must lie inside the waveform, so a table that ends early fails rather than
    showing no edges.
    """
    time, volts = waveform(time, volts)
    threshold = finite_value(threshold, "threshold")
    start = finite_value(start, "start")
    stop = finite_value(stop, "stop")
    if not start < stop:
        raise ValueError(f"the window must start before it stops, not {start:.6g} to {stop:.6g} s")
    slack = span_slack(time)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s reaches outside the waveform's "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")

    def inside(instants):
        return instants[(instants >= start) & (instants <= stop)]

    return inside(edges(time, volts, threshold, rising=True)), inside(edges(time, volts, threshold, rising=False))


def demux_words(time, gate, clkdiv, q0, q1, vdd, settle):
    """(q0, q1) of one demux at each clkdiv rise after the read gate opens, read `settle` later.

    The first rise after the gate opens comes with the first strobe edge and carries no
    decision of this burst, so it is left out.
    """
    time, gate = waveform(time, gate, "gate")
    for name, values in (("clkdiv", clkdiv), ("q0", q0), ("q1", q1)):
        waveform(time, values, name)
    vdd = finite_value(vdd, "vdd")
    settle = finite_value(settle, "settle")

    opened = edges(time, gate, vdd / 2, rising=True)
    if not opened.size:
        return np.zeros((0, 2), dtype=np.uint8)
    ticks = edges(time, clkdiv, vdd / 2, rising=True)
    ticks = ticks[(ticks > opened[0]) & (ticks + settle <= time[-1])][1:]
    return np.stack([sample(time, q0, ticks + settle, vdd / 2), sample(time, q1, ticks + settle, vdd / 2)], axis=1)


def read_bits(rise_words, fall_words, count, first_edge=FIRST_DATA_EDGE):
    """The controller's bit stream from the two demuxes in the designed nibble order.

    Strobe edge e (0 at the gate's first, even on DQS_t, odd on DQS_c) samples bit
    e - first_edge. Word k of the rising demux holds edges 4k and 4k + 2, and of the
    falling one 4k + 1 and 4k + 3, so a nibble is rise q0, fall q0, rise q1, fall q1.
    """
    count = count_value(count, "count", 1)
    first_edge = count_value(first_edge, "first_edge", 0)
    rise_words = np.asarray(rise_words, dtype=np.uint8).reshape(-1, 2)
    fall_words = np.asarray(fall_words, dtype=np.uint8).reshape(-1, 2)

    words = min(len(rise_words), len(fall_words))
    stream = np.stack([rise_words[:words, 0], fall_words[:words, 0], rise_words[:words, 1], fall_words[:words, 1]],
                      axis=1).reshape(-1)[first_edge:]
    bits = np.full(count, MISSING, dtype=np.uint8)
    bits[:min(count, stream.size)] = stream[:count]
    return bits


def compare_fixed(sent, received):
    """Errors of received against sent bit for bit, with no shift. A MISSING bit is an error."""
    sent = bit_array(sent, "sent")
    received = np.asarray(received)
    if received.ndim != 1 or received.size != sent.size:
        raise ValueError(f"received must hold {sent.size} decisions, not shape {received.shape}")
    if not np.all((received == 0) | (received == 1) | (received == MISSING)):
        raise ValueError("received holds values other than 0, 1 and MISSING")
    return Comparison(errors=int(np.count_nonzero(received != sent)), checked=int(sent.size), shift=0)
