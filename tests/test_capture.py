import numpy as np
import pytest

from matched_strobe.measure.capture import (MISSING, compare_fixed, demux_words, edges_between, read_bits,
                                            write_bits)
from matched_strobe.measure.prbs import prbs7

UI = 125e-12
STEP = 1e-12
BITS = prbs7(40, 0x5A)


def square(time, toggles, first, low=-0.3, high=0.3):
    """A strobe that starts low and changes at first + k UI for k in range(toggles)."""
    crossings = np.floor((time - first) / UI).astype(int) + 1
    crossings = np.clip(crossings, 0, toggles)
    return np.where(crossings % 2 == 1, high, low)


def nrz(time, bits, first):
    index = np.floor((time - first) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits))
    levels = np.ones_like(time)
    levels[inside] = np.asarray(bits)[index[inside]]
    return 0.3 + 0.4 * levels


def write_case(late_ui=0.0, toggles=None):
    time = np.arange(0, 10e-9, STEP)
    first_bit = 2e-9
    # preamble crossings in the middle of the four UI ahead of bit 0, then one a bit
    strobe = square(time, toggles if toggles is not None else 4 + len(BITS), first_bit - 3.5 * UI + late_ui * UI)
    return time, nrz(time, BITS, first_bit), strobe


def test_write_bits_known_answer():
    time, dq, strobe = write_case()
    decisions = write_bits(time, dq, strobe, 0.5, 1e-9, len(BITS))
    assert compare_fixed(BITS, decisions).errors == 0


def test_write_strobe_one_ui_late_is_caught():
    time, dq, strobe = write_case(late_ui=1.0)
    assert compare_fixed(BITS, write_bits(time, dq, strobe, 0.5, 1e-9, len(BITS))).errors > 5


def test_write_preamble_miscounted_is_caught():
    time, dq, strobe = write_case()
    assert compare_fixed(BITS, write_bits(time, dq, strobe, 0.5, 1e-9, len(BITS), preamble=2)).errors > 5


def test_write_missing_strobe_edges_count_as_errors():
    time, dq, strobe = write_case(toggles=4 + len(BITS) // 2)
    decisions = write_bits(time, dq, strobe, 0.5, 1e-9, len(BITS))
    assert np.all(decisions[len(BITS) // 2:] == MISSING)
    assert compare_fixed(BITS, decisions).errors >= len(BITS) // 2


def test_write_no_strobe_at_all():
    time, dq, _ = write_case()
    decisions = write_bits(time, dq, np.full_like(time, -0.3), 0.5, 1e-9, len(BITS))
    assert compare_fixed(BITS, decisions).errors == len(BITS)


def test_write_rejects_garbled_waveform():
    time, dq, strobe = write_case()
    dq[100] = np.nan
    with pytest.raises(ValueError):
        write_bits(time, dq, strobe, 0.5, 1e-9, len(BITS))


def words_of(stream):
    """Rise and fall demux words that carry stream in the designed nibble order."""
    nibbles = np.asarray(stream).reshape(-1, 4)
    return nibbles[:, [0, 2]], nibbles[:, [1, 3]]


def test_read_bits_designed_order():
    stream = np.concatenate([[1, 1], BITS, [0, 0]])
    rise, fall = words_of(stream)
    assert compare_fixed(BITS, read_bits(rise, fall, len(BITS))).errors == 0


def test_read_bits_swapped_demuxes_are_caught():
    stream = np.concatenate([[1, 1], BITS, [0, 0]])
    rise, fall = words_of(stream)
    assert compare_fixed(BITS, read_bits(fall, rise, len(BITS))).errors > 5


def test_read_bits_two_bits_off_is_caught():
    # a divider one strobe cycle late shifts every nibble by two bits
    stream = np.concatenate([[1, 1, 1, 1], BITS[:-2], [0, 0, 0, 0]])
    rise, fall = words_of(stream[:len(BITS) + 4])
    assert compare_fixed(BITS, read_bits(rise, fall, len(BITS))).errors > 5


def test_read_bits_short_burst_counts_missing():
    stream = np.concatenate([[1, 1], BITS[:18]])
    rise, fall = words_of(stream)
    bits = read_bits(rise, fall, len(BITS))
    assert np.all(bits[18:] == MISSING)
    assert compare_fixed(BITS, bits).errors >= len(BITS) - 18


def test_demux_words_after_the_gate():
    time = np.arange(0, 6e-9, STEP)
    gate = np.where(time > 1e-9, 0.7, 0.0)
    # clkdiv rises every 500 ps from 1.1 ns, q0 and q1 change 100 ps after each rise
    phase = (time - 1.1e-9) % 500e-12
    clkdiv = np.where((time >= 1.1e-9) & (phase < 250e-12), 0.7, 0.0)
    clkdiv[time < 0.5e-9] = 0.7
    tick = np.floor((time - 1.2e-9) / 500e-12).astype(int)
    q0 = np.where((tick >= 0) & (tick % 2 == 0), 0.7, 0.0)
    q1 = np.where((tick >= 0) & (tick % 3 == 0), 0.7, 0.0)
    words = demux_words(time, gate, clkdiv, q0, q1, 0.7, 250e-12)
    # the rise at 1.1 ns is the gate's first and is dropped, so words start at tick 1
    assert words[:4].tolist() == [[0, 0], [1, 0], [0, 1], [1, 0]]


def test_demux_words_gate_never_opens():
    time = np.arange(0, 2e-9, STEP)
    zero = np.zeros_like(time)
    assert demux_words(time, zero, zero, zero, zero, 0.7, 250e-12).shape == (0, 2)


def test_compare_fixed_counts_both_ways():
    sent = np.array([0, 1, 1, 0, 1])
    assert compare_fixed(sent, np.array([0, 1, 1, 0, 1])).errors == 0
    assert compare_fixed(sent, np.array([1, 0, 1, 0, 1])).errors == 2
    assert compare_fixed(sent, np.array([0, 1, MISSING, 0, 1])).errors == 1


@pytest.mark.parametrize("received", [np.array([0, 1, 1]), np.array([0, 1, 2, 0, 1]), np.zeros((5, 1))])
def test_compare_fixed_rejects_garbled(received):
    with pytest.raises(ValueError):
        compare_fixed(np.array([0, 1, 1, 0, 1]), received)


def test_edges_between_known_answer():
    # low, up at 2 ns, down at 5 ns, up at 7 ns
    time = np.array([0.0, 1.99e-9, 2.01e-9, 4.99e-9, 5.01e-9, 6.99e-9, 7.01e-9, 9e-9])
    volts = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0, 0.7, 0.7])
    rises, falls = edges_between(time, volts, 0.35, 0.0, 9e-9)
    assert rises == pytest.approx([2e-9, 7e-9])
    assert falls == pytest.approx([5e-9])
    rises, falls = edges_between(time, volts, 0.35, 3e-9, 6e-9)
    assert rises.size == 0 and falls == pytest.approx([5e-9])


def test_edges_between_includes_both_ends_of_the_window():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    volts = np.array([0.0, 0.35, 0.7, 0.35, 0.0])
    rises, falls = edges_between(time, volts, 0.35, 1e-9, 3e-9)
    assert rises.size == 1 and falls.size == 1
    assert edges_between(time, volts, 0.35, 1.5e-9, 2.5e-9)[0].size == 0


@pytest.mark.parametrize("start, stop", [(-1e-9, 3e-9), (1e-9, 5e-9), (3e-9, 1e-9), (float("nan"), 3e-9)])
def test_edges_between_refuses_a_window_outside_the_waveform(start, stop):
    time = np.linspace(0.0, 4e-9, 5)
    with pytest.raises(ValueError):
        edges_between(time, np.zeros(5), 0.35, start, stop)


def test_edges_between_refuses_a_garbled_waveform():
    time = np.linspace(0.0, 4e-9, 5)
    with pytest.raises(ValueError):
        edges_between(time, np.array([0.0, np.nan, 0.7, 0.7, 0.0]), 0.35, 0.0, 4e-9)
    with pytest.raises(ValueError):
        edges_between(time, np.zeros(4), 0.35, 0.0, 4e-9)
