import numpy as np
import pytest

from bench import stimulus

UI = 125e-12
EDGE = 30e-12
HIGH = 0.7


def crossings(points, level):
    """Times where the PWL passes `level`, as (time, rising) in order."""
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - level) * (v2 - level) < 0:
            found.append((t1 + (level - v1) * (t2 - t1) / (v2 - v1), v2 > v1))
    return found


def value_at(points, time):
    times, volts = zip(*points)
    return np.interp(time, times, volts)


# PRBS7

def test_prbs7_known_start_from_all_ones():
    assert "".join(map(str, stimulus.prbs7(14, seed=0x7F))) == "00000010000011"


def test_prbs7_period_and_balance():
    bits = stimulus.prbs7(254, seed=0x5A)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 254))


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=seed)


# NRZ stream

def test_nrz_edges_land_on_boundaries():
    t0 = 200e-12
    points = stimulus.nrz_pwl([0, 1, 1, 0, 1], UI, t0, 0.0, HIGH, EDGE)
    edges = crossings(points, HIGH / 2)
    assert [rising for _, rising in edges] == [True, False, True]
    assert np.allclose([time for time, _ in edges], [t0 + UI, t0 + 3 * UI, t0 + 4 * UI], atol=1e-15)
    assert value_at(points, 0.0) == 0.0
    assert value_at(points, t0 + 2.5 * UI) == HIGH
    assert value_at(points, t0 + 10 * UI) == HIGH


def test_nrz_edge_is_20_80_as_asked():
    points = stimulus.nrz_pwl([0, 1, 0], UI, 100e-12, 0.0, HIGH, EDGE)
    low = crossings(points, 0.2 * HIGH)
    high = crossings(points, 0.8 * HIGH)
    assert high[0][0] - low[0][0] == pytest.approx(EDGE, abs=0.01e-12)
    assert low[1][0] - high[1][0] == pytest.approx(EDGE, abs=0.01e-12)


def test_nrz_idle_level_before_and_after():
    t0 = 300e-12
    points = stimulus.nrz_pwl([0, 1, 0], UI, t0, 0.0, HIGH, EDGE, idle=1)
    times = [time for time, _ in crossings(points, HIGH / 2)]
    assert np.allclose(times, t0 + UI * np.arange(4), atol=1e-15)
    assert value_at(points, 0.0) == HIGH
    assert points[-1][1] == HIGH


def test_nrz_jitter_is_one_draw_per_boundary():
    bits = [index % 2 for index in range(2000)]
    t0 = 100e-12
    points = stimulus.nrz_pwl(bits, UI, t0, 0.0, HIGH, EDGE, jitter_rms=1e-12, seed=7)
    times = np.array([time for time, _ in crossings(points, HIGH / 2)])
    draws = np.random.default_rng(7).normal(0.0, 1e-12, len(bits) + 1)
    # the first bit is held from time 0, so boundary 0 has no edge
    assert np.allclose(times - (t0 + UI * np.arange(1, len(bits))), draws[1:-1], atol=1e-16)
    assert np.std(times - (t0 + UI * np.arange(1, len(bits)))) == pytest.approx(1e-12, rel=0.1)


def test_nrz_jitter_repeats_with_its_seed():
    bits = stimulus.prbs7(64)
    first = stimulus.nrz_pwl(bits, UI, 100e-12, 0.0, HIGH, EDGE, jitter_rms=1e-12, seed=3)
    again = stimulus.nrz_pwl(bits, UI, 100e-12, 0.0, HIGH, EDGE, jitter_rms=1e-12, seed=3)
    other = stimulus.nrz_pwl(bits, UI, 100e-12, 0.0, HIGH, EDGE, jitter_rms=1e-12, seed=4)
    assert first == again
    assert first != other


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0, 0.5], "0101", [1, None]])
def test_nrz_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        stimulus.nrz_pwl(bits, UI, 100e-12, 0.0, HIGH, EDGE)


@pytest.mark.parametrize("change", [
    {"ui": -UI}, {"ui": 0.0}, {"edge_20_80": 0.0}, {"edge_20_80": 80e-12},
    {"jitter_rms": -1e-12}, {"jitter_rms": 1e-12}, {"t0": 0.0, "idle": 0}, {"idle": 2},
])
def test_nrz_rejects_bad_settings(change):
    settings = dict(ui=UI, t0=100e-12, low=0.0, high=HIGH, edge_20_80=EDGE) | change
    with pytest.raises(ValueError):
        stimulus.nrz_pwl([1, 0, 1], **settings)


# read strobe

def test_read_strobe_preamble_burst_postamble():
    t0, count = 1e-9, 16
    true, complement = stimulus.read_strobe_pwl(count, UI, t0, 0.0, HIGH, EDGE)
    true_edges = crossings(true, HIGH / 2)
    complement_edges = crossings(complement, HIGH / 2)

    rises = [round((time - t0) / UI, 6) for time, rising in true_edges if rising]
    falls = [round((time - t0) / UI, 6) for time, rising in true_edges if not rising]
    assert rises == list(range(-2, count + 3, 2))
    assert falls == list(range(-3, count + 2, 2))

    rises = [round((time - t0) / UI, 6) for time, rising in complement_edges if rising]
    falls = [round((time - t0) / UI, 6) for time, rising in complement_edges if not rising]
    assert falls == list(range(-4, count + 3, 2))
    assert rises == list(range(-3, count + 4, 2))

    for points in (true, complement):
        assert value_at(points, 0.0) == HIGH
        assert points[-1][1] == HIGH


def test_read_strobe_legs_share_jitter_apart_from_data():
    t0 = 1e-9
    true, complement = stimulus.read_strobe_pwl(16, UI, t0, 0.0, HIGH, EDGE, jitter_rms=1e-12, seed=12)
    true_times = {round(time / UI): time for time, _ in crossings(true, HIGH / 2)}
    complement_times = {round(time / UI): time for time, _ in crossings(complement, HIGH / 2)}
    shared = sorted(set(true_times) & set(complement_times))
    assert len(shared) == 22
    assert all(true_times[key] == pytest.approx(complement_times[key], abs=1e-18) for key in shared)

    data = stimulus.nrz_pwl([1, 0] * 8, UI, t0, 0.0, HIGH, EDGE, jitter_rms=1e-12, seed=11)
    data_times = [time for time, _ in crossings(data, HIGH / 2)]
    strobe_times = [true_times[round(time / UI)] for time in data_times]
    assert not np.allclose(data_times, strobe_times, atol=1e-16, rtol=0)


@pytest.mark.parametrize("count", [0, -16, 16.0])
def test_read_strobe_rejects_bad_count(count):
    with pytest.raises(ValueError):
        stimulus.read_strobe_pwl(count, UI, 1e-9, 0.0, HIGH, EDGE)


# source line

def pwl_values(text):
    lines = text.splitlines()
    assert lines[0] == "Bdq dq_src 0 V = pwl(time,"
    assert lines[-1] == "+ )"
    assert all(line.startswith("+ ") for line in lines[1:])
    numbers = [float(word) for word in " ".join(line[2:] for line in lines[1:-1]).replace(",", " ").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def test_pwl_source_reads_back_with_flat_ends():
    points = stimulus.nrz_pwl([0, 1, 1, 0, 1, 0], UI, 100e-12, 0.0, HIGH, EDGE)
    back = pwl_values(stimulus.pwl_source("Bdq", "dq_src", points))
    assert np.allclose(back[1:-1], points, atol=1e-16)
    assert back[0] == (pytest.approx(points[0][0] - stimulus.HOLD), points[0][1])
    assert back[-1] == (pytest.approx(points[-1][0] + stimulus.HOLD), points[-1][1])


def test_pwl_source_keeps_unequal_levels_in_order():
    back = pwl_values(stimulus.pwl_source("Bdq", "dq_src", [(0.0, 0.1), (50e-12, 0.6)]))
    assert [volts for _, volts in back] == [0.1, 0.1, 0.6, 0.6]


def test_clock_source_matches_a_pulse():
    line = stimulus.clock_source("Bck", "ck_src", 0, 0.7, 125e-12, 33e-12, 217e-12, 500e-12)
    assert line.startswith("Bck ck_src 0 V = (time < 1.25e-10) ? 0 : pwl(")
    shape = [float(word) for word in line.split("floor(")[1].split(")", 2)[2].strip(", )").split(",")]
    assert shape == pytest.approx([0, 0, 33e-12, 0.7, 250e-12, 0.7, 283e-12, 0, 500e-12, 0])


def test_clock_source_complement_swaps_levels():
    line = stimulus.clock_source("Bdqs_c", "dqs_c_src", "{vdd}", 0.175, 0.0, 50e-12, 75e-12, 250e-12)
    assert "? {vdd} : pwl(" in line
    assert line.endswith("0, {vdd}, 5e-11, 0.175, 1.25e-10, 0.175, 1.75e-10, {vdd}, 2.5e-10, {vdd})")


@pytest.mark.parametrize("name, node, ramp, width, period", [
    ("Vck", "ck", 33e-12, 217e-12, 500e-12),
    ("Bck", "0", 33e-12, 217e-12, 500e-12),
    ("Bck", "ck", 0.0, 217e-12, 500e-12),
    ("Bck", "ck", 33e-12, 217e-12, 250e-12),
])
def test_clock_source_rejects_bad_input(name, node, ramp, width, period):
    with pytest.raises(ValueError):
        stimulus.clock_source(name, node, 0, 0.7, 0.0, ramp, width, period)


@pytest.mark.parametrize("name, node, points", [
    ("Vdq", "dq", [(0.0, 0.0)]),
    ("Bdq", "0", [(0.0, 0.0)]),
    ("Bdq", "dq", []),
    ("Bdq", "dq", [(1e-12, 0.0), (1e-12, 0.7)]),
])
def test_pwl_source_rejects_bad_input(name, node, points):
    with pytest.raises(ValueError):
        stimulus.pwl_source(name, node, points)
