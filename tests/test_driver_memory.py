import numpy as np
import pytest

from bench import blocks
from matched_strobe.model import driver, superpose
from matched_strobe.model.link import UI, Link

HIGH, LOW = 0.70, 0.28
START = 1e-9


def smooth_step(time, middle, width=40e-12):
    return 0.5 * (1 + np.tanh((time - middle) / (width / 2.2)))


def pin_waveform(pattern, rise_delay, fall_delay, rise_after_one, fall_after_one):
    """A pin that superposes edges whose delay depends on the run before them."""
    time = np.arange(0.0, START + (len(pattern) + 6) * UI, 1e-12)
    volts = np.full(time.size, HIGH)
    sequence = [1] + list(pattern)
    changes = [k for k in range(1, len(sequence)) if sequence[k] != sequence[k - 1]]
    for number, k in enumerate(changes):
        short = number > 0 and k - changes[number - 1] == 1
        boundary = START + (k - 1) * UI
        if sequence[k]:
            volts += (HIGH - LOW) * smooth_step(time, boundary + (rise_after_one if short else rise_delay))
        else:
            volts -= (HIGH - LOW) * smooth_step(time, boundary + (fall_after_one if short else fall_delay))
    return time, volts


def test_boundaries_of_the_block_pattern():
    assert blocks.memory_boundaries(blocks.MEMORY_PATTERN) == {
        "rise_after_one": 6, "fall_settled": 11, "fall_after_one": 17, "rise_settled": 22}


def test_ibis_edges_of_the_block_pattern_are_its_settled_ones():
    assert blocks.long_edges(blocks.MEMORY_PATTERN, 125e-12, 500e-12) == {"fall": 11, "rise": 22}
    # a rise followed by one UI high is no IBIS edge, nor is one with a short run ahead of it
    assert blocks.long_edges([1] * 5 + [0] * 5 + [1] + [0] * 4 + [1] * 4, 125e-12, 500e-12) == {"fall": 5, "rise": 15}
    with pytest.raises(blocks.MeasurementError, match="rise"):
        blocks.long_edges([1] * 5 + [0] * 5 + [1] * 3, 125e-12, 500e-12)
    with pytest.raises(blocks.MeasurementError, match="fall"):
        blocks.long_edges([0] + [1] * 6, 125e-12, 500e-12)


def test_boundaries_need_every_kind_of_edge():
    with pytest.raises(blocks.MeasurementError, match="fall_after_one"):
        blocks.memory_boundaries([1] * 4 + [0] + [1] * 6 + [0] * 6 + [1] * 6)


def test_memory_edges_known_shifts():
    time, volts = pin_waveform(blocks.MEMORY_PATTERN, 140e-12, 145e-12, 120e-12, 136e-12)
    edges = blocks.memory_edges(time, volts, blocks.MEMORY_PATTERN, START, UI)
    grid = np.array(edges["time_ps"]) * 1e-12
    crossing = {name: driver.half_crossing(grid, edges[name]) for name in
                ("rise_settled", "rise_after_one", "fall_settled", "fall_after_one")}
    assert crossing["rise_settled"] == pytest.approx(140e-12, abs=0.5e-12)
    assert crossing["fall_settled"] == pytest.approx(145e-12, abs=0.5e-12)
    # 20 ps early on the rise and 9 ps on the fall, neither swapped nor doubled
    assert crossing["rise_after_one"] - crossing["rise_settled"] == pytest.approx(-20e-12, abs=0.5e-12)
    assert crossing["fall_after_one"] - crossing["fall_settled"] == pytest.approx(-9e-12, abs=0.5e-12)
    assert edges["high_v"] == pytest.approx(HIGH, abs=1e-3)
    assert edges["low_v"] == pytest.approx(LOW, abs=1e-3)


def test_memory_edges_short_waveform_fails():
    time, volts = pin_waveform(blocks.MEMORY_PATTERN, 140e-12, 145e-12, 120e-12, 136e-12)
    keep = time < START + 20 * UI
    with pytest.raises(blocks.MeasurementError, match="does not cover"):
        blocks.memory_edges(time[keep], volts[keep], blocks.MEMORY_PATTERN, START, UI)


def test_memory_edges_flat_pin_fails():
    time = np.arange(0.0, START + 40 * UI, 1e-12)
    with pytest.raises(blocks.MeasurementError, match="swings only"):
        blocks.memory_edges(time, np.full(time.size, HIGH), blocks.MEMORY_PATTERN, START, UI)


def test_after_one_moves_only_the_difference():
    time = np.arange(0.0, 1e-9, 2.5e-12)
    ibis = driver.Waveform(time, LOW + (HIGH - LOW) * smooth_step(time, 100e-12), 60.0, HIGH)
    grid = np.arange(0.0, 500e-12, 2.5e-12)
    # the block run's own edges sit 30 ps later than the IBIS one, and one UI after a fall 15 ps earlier
    memory = {"time_ps": list(grid * 1e12), "rise_settled": list(smooth_step(grid, 130e-12)),
              "rise_after_one": list(smooth_step(grid, 115e-12)),
              "fall_settled": list(smooth_step(grid, 130e-12)), "fall_after_one": list(smooth_step(grid, 130e-12))}
    later = driver.after_one(ibis, "rising", memory)
    normalised = (later.volts - LOW) / (HIGH - LOW)
    assert driver.half_crossing(time, normalised) == pytest.approx(85e-12, abs=1e-12)
    same = driver.after_one(ibis, "falling", memory)
    assert np.allclose(same.volts, ibis.volts)


def test_after_one_garbled_memory_fails():
    time = np.arange(0.0, 1e-9, 2.5e-12)
    ibis = driver.Waveform(time, LOW + (HIGH - LOW) * smooth_step(time, 100e-12), 60.0, HIGH)
    memory = {"time_ps": [0.0, 1.0], "rise_settled": [0.0, 1.0, 1.0], "rise_after_one": [0.0, 1.0, 1.0]}
    with pytest.raises(driver.IbisError):
        driver.after_one(ibis, "rising", memory)


def ramp(time, width=50e-12):
    return np.clip((time + width / 2) / width, 0, 1)


def test_stream_takes_the_short_run_steps_only_after_one_ui():
    time = np.arange(-1e-9, 2e-9, 1e-12)
    rise, fall = ramp(time), ramp(time)
    early = (ramp(time + 20e-12), ramp(time + 20e-12))
    bits = [1, 0, 1, 1, 0, 0, 1]
    volts = superpose.stream(time, time, rise, fall, bits, 0.0, HIGH - LOW, HIGH, after_one=early)
    plain = superpose.stream(time, time, rise, fall, bits, 0.0, HIGH - LOW, HIGH)
    middle = 0.5 * (HIGH + LOW)
    # boundary 2 (0 to 1 after one 0) comes 20 ps early; boundary 4 (after two 1s) and 6 (after two 0s) do not
    for boundary, shift in ((2, -20e-12), (4, 0.0), (6, 0.0)):
        window = (time > (boundary - 0.5) * UI) & (time < (boundary + 0.5) * UI)
        late = time[window][np.argmin(np.abs(plain[window] - middle))]
        moved = time[window][np.argmin(np.abs(volts[window] - middle))]
        assert moved - late == pytest.approx(shift, abs=1.5e-12)


def test_link_with_memory_moves_only_its_short_runs():
    time = np.arange(-1e-9, 2e-9, 1e-12)
    plain = Link("test", time, 0.7, LOW, HIGH, ramp(time), ramp(time), [], 0.7, 0.49)
    early = Link("test", time, 0.7, LOW, HIGH, ramp(time), ramp(time), [], 0.7, 0.49,
                 rise_after_one=ramp(time + 20e-12), fall_after_one=ramp(time + 20e-12))
    long_runs = [1, 1, 0, 0, 0, 1, 1, 1]
    t_plain, v_plain = superpose.link_waveform(plain, long_runs, [])
    t_early, v_early = superpose.link_waveform(early, long_runs, [])
    assert np.array_equal(v_plain, v_early)
    _, v_short = superpose.link_waveform(early, [1, 0, 1, 1], [])
    _, v_long = superpose.link_waveform(plain, [1, 0, 1, 1], [])
    assert not np.allclose(v_short, v_long)
