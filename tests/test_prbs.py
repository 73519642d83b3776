import numpy as np
import pytest

from matched_strobe.measure.prbs import compare, edges, prbs7, sample


def test_prbs7_sequence():
    bits = prbs7(300)
    assert bits.dtype == np.uint8 and bits.size == 300
    assert bits[:16].tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    period = bits[:127]
    assert np.array_equal(period, bits[127:])
    assert int(period.sum()) == 64
    assert not any(np.array_equal(period, np.roll(period, shift)) for shift in range(1, 127))


def test_prbs7_state():
    assert prbs7(3, state=0x40).tolist() == [1, 0, 0]
    assert prbs7(1, state=0x60).tolist() == [0]
    assert not np.array_equal(prbs7(20, state=0x01), prbs7(20))


@pytest.mark.parametrize("count, state", [(0, 0x7F), (-3, 0x7F), (10, 0), (10, 0x80),
                                          (10, -1), (2.0, 1), (10, 1.0), (True, 1)])
def test_prbs7_rejects(count, state):
    with pytest.raises((ValueError, TypeError)):
        prbs7(count, state)


SENT = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 0], dtype=np.uint8)


def test_compare_clean_and_delayed():
    sent = prbs7(64)
    result = compare(sent, sent, 4)
    assert (result.errors, result.checked, result.shift) == (0, 64, 0)
    assert result.passed

    received = np.concatenate(([1, 1, 0], sent))
    result = compare(sent, received, 5)
    assert (result.errors, result.checked, result.shift) == (0, 64, 3)
    assert compare(sent, received, 2).errors > 0


@pytest.mark.parametrize("received, counts, best", [
    ([0, 0, 0, 1, 1, 0, 0, 1, 0, 0, 0, 0, 0], (3, 1), (1, 1)),
    ([0, 0, 0, 1, 0, 0, 1, 1, 0, 0, 0, 0, 0], (1, 3), (0, 1)),
])
def test_compare_takes_fewest_errors(received, counts, best):
    received = np.array(received)
    assert (compare(SENT, received, 0).errors, compare(SENT, received[1:], 0).errors) == counts
    result = compare(SENT, received, 1)
    assert (result.shift, result.errors) == best
    assert result.checked == 12


def test_compare_tie_goes_to_smallest_shift():
    received = np.array([0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0, 0])
    assert compare(SENT, received, 0).errors == compare(SENT, received[1:], 0).errors == 2
    assert compare(SENT, received, 1).shift == 0


def test_compare_counts_missing_bits():
    result = compare(SENT, SENT[:8], 3)
    assert (result.errors, result.checked, result.shift) == (4, 12, 0)
    assert not result.passed
    result = compare(SENT, [], 2)
    assert (result.errors, result.checked) == (12, 12)
    result = compare(SENT, np.concatenate(([1, 1], SENT[:9])), 2)
    assert (result.errors, result.shift) == (3, 2)


@pytest.mark.parametrize("sent, received, max_shift", [
    ([], [0, 1], 0),
    ([0, 1, 2], [0, 1, 0], 0),
    ([0, 1, 1], [0, 0.5, 1], 0),
    ([0, 1, 1], [0, np.nan, 1], 0),
    ([0, 1, 1], ["0", "1", "1"], 0),
    ([[0, 1]], [0, 1], 0),
    ([0, 1, 1], [0, 1, 1], -1),
    ([0, 1, 1], [0, 1, 1], 1.5),
])
def test_compare_rejects(sent, received, max_shift):
    with pytest.raises((ValueError, TypeError)):
        compare(sent, received, max_shift)


def test_sample_interpolates():
    time = np.array([0.0, 1e-9, 2e-9])
    volts = np.array([0.0, 0.7, 0.0])
    decisions = sample(time, volts, [0.2e-9, 0.8e-9, 1.5e-9, 1.9e-9, 0.5e-9], 0.35)
    assert decisions.dtype == np.uint8
    assert decisions.tolist() == [0, 1, 1, 0, 0]
    assert sample(time, volts, [0.0, 2e-9], -0.1).tolist() == [1, 1]


@pytest.mark.parametrize("time, volts, instants", [
    ([0, 1, 2], [0, 1, 0], [2.5]),
    ([0, 1, 2], [0, 1, 0], [-0.1]),
    ([0, 1, 2], [0, 1, 0], [np.nan]),
    ([0, 1, 2], [0, 1], [0.5]),
    ([0, 1, 1], [0, 1, 0], [0.5]),
    ([0, 2, 1], [0, 1, 0], [0.5]),
    ([0, 1, 2], [0, np.nan, 0], [0.5]),
    ([0, np.nan, 2], [0, 1, 0], [0.5]),
    ([0], [0], [0]),
])
def test_sample_rejects(time, volts, instants):
    with pytest.raises(ValueError):
        sample(time, volts, instants, 0.5)


def square_wave(periods=3, period=1e-9, rise_at=0.2e-9, fall_at=0.5e-9, edge=20e-12):
    time, volts = [0.0], [0.0]
    for index in range(periods):
        start = index * period
        for centre, low_to_high in ((rise_at, True), (fall_at, False)):
            begin, end = start + centre - edge / 2, start + centre + edge / 2
            time += [begin, end]
            volts += [0.0, 0.7] if low_to_high else [0.7, 0.0]
    time.append(periods * period)
    volts.append(0.0)
    return np.array(time), np.array(volts)


def test_edges_of_square_wave():
    time, volts = square_wave()
    rises = np.array([0.2e-9, 1.2e-9, 2.2e-9])
    falls = np.array([0.5e-9, 1.5e-9, 2.5e-9])
    assert np.allclose(edges(time, volts, 0.35, rising=True), rises, rtol=0, atol=1e-16)
    assert np.allclose(edges(time, volts, 0.35, rising=False), falls, rtol=0, atol=1e-16)
    both = edges(time, volts, 0.35)
    assert np.allclose(both, np.sort(np.concatenate((rises, falls))), rtol=0, atol=1e-16)

    # a quarter-swing threshold moves rises earlier and falls later by 5 ps
    assert np.allclose(edges(time, volts, 0.175, rising=True), rises - 5e-12, rtol=0, atol=1e-16)
    assert np.allclose(edges(time, volts, 0.175, rising=False), falls + 5e-12, rtol=0, atol=1e-16)


def test_edges_touching_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert edges(time, np.array([0.0, 0.5, 0.0, 0.5, 0.0]), 0.5).size == 0
    assert edges(time, np.array([0.0, 0.5, 1.0, 1.0, 1.0]), 0.5).tolist() == [1.0]
    assert edges(time, np.array([1.0, 0.5, 0.0, 0.0, 0.0]), 0.5, rising=False).tolist() == [1.0]


@pytest.mark.parametrize("time, volts, threshold, rising", [
    ([0, 1, 2], [0, 1], 0.5, None),
    ([0, 1, 1], [0, 1, 0], 0.5, None),
    ([0, 1, 2], [0, np.inf, 0], 0.5, None),
    ([0, 1, 2], [0, 1, 0], np.nan, None),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
])
def test_edges_rejects(time, volts, threshold, rising):
    with pytest.raises(ValueError):
        edges(time, volts, threshold, rising)
