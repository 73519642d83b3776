import numpy as np
import pytest

from matched_strobe.measure import eye, prbs
from matched_strobe.model import superpose
from matched_strobe.model.link import UI, Link

RAMP = 50e-12


def ramp_link(rise=RAMP, fall=RAMP, crosstalk=()):
    """A link with linear edges centred on the boundaries and no channel."""
    time = np.arange(-2e-9, 4e-9, 1e-12)
    up = np.clip((time + rise / 2) / rise, 0, 1)
    down = np.clip((time + fall / 2) / fall, 0, 1)
    return Link("test", time, 0.7, 0.28, 0.7, up, down, list(crosstalk), 0.7, 0.49)


@pytest.fixture
def linear():
    return ramp_link()


def test_transitions_of_a_stream_idling_high():
    where, sign = superpose.transitions([0, 0, 1, 0])
    assert list(where) == [0, 2, 3, 4]
    assert list(sign) == [-1, 1, -1, 1]


def test_waveform_carries_the_bits(linear):
    bits = prbs.prbs7(64, 0x5A)
    time, volts = superpose.link_waveform(linear, bits, [])
    decisions = prbs.sample(time, volts, (np.arange(64) + 0.5) * UI, 0.49)
    assert np.array_equal(decisions, bits)
    assert volts[0] == pytest.approx(0.7)
    assert volts.min() == pytest.approx(0.28, abs=1e-6)


def test_slow_rise_and_fast_fall_are_not_swapped():
    lane = ramp_link(rise=100e-12, fall=20e-12)
    time, volts = superpose.link_waveform(lane, [0, 1, 1], [])
    # bit 1 starts at 125 ps: 25 ps into a 100 ps rise is a quarter of the swing
    assert np.interp(125e-12 - 25e-12, time, volts) == pytest.approx(0.28 + 0.25 * 0.42, abs=2e-3)
    # bit 0 starts at 0: 5 ps after the middle of a 20 ps fall is three quarters down
    assert np.interp(5e-12, time, volts) == pytest.approx(0.7 - 0.75 * 0.42, abs=2e-3)


def test_threshold_width_differs_from_mid_level_width(linear):
    bits = prbs.prbs7(64, 0x5A)
    time, volts = superpose.link_waveform(linear, bits, [])
    opening, width = superpose.threshold_eye(time, volts, bits, UI, 0.0, 0.28 + 0.7 * 0.42)
    assert eye.measure_eye(time, volts, bits, UI, 0.0).width_ui == pytest.approx(1.0, abs=0.02)
    assert width == pytest.approx((UI - 0.4 * RAMP) / UI, abs=0.02)
    assert opening.height_v == pytest.approx(0.42, abs=1e-3)


def test_threshold_outside_the_eye_gives_no_width(linear):
    bits = prbs.prbs7(64, 0x5A)
    time, volts = superpose.link_waveform(linear, bits, [])
    assert superpose.threshold_eye(time, volts, bits, UI, 0.0, 0.75)[1] == 0.0


def test_seeds_match_the_lane():
    from bench import lane
    from matched_strobe import model

    assert lane.SEEDS["dq"] == model.DQ_SEED
    assert (lane.SEEDS["aggressor1"], lane.SEEDS["aggressor2"]) == model.AGGRESSOR_SEEDS
    assert lane.SEEDS["jitter_dq"] == model.DQ_JITTER_SEED
    assert lane.JITTER_RMS == model.JITTER_RMS


def test_garbled_streams_raise(linear):
    with pytest.raises(ValueError):
        superpose.transitions([0, 2, 1])
    with pytest.raises(ValueError):
        superpose.transitions([])
    with pytest.raises(ValueError):
        superpose.link_waveform(linear, [0, 1], [[0, 1]])
    with pytest.raises(ValueError):
        superpose.stream(np.zeros(3), linear.time, linear.rise, linear.fall, [0, 1], 0.0, 1.0, 0.0, jitter=[0.0])
