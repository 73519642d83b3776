import numpy as np
import pytest

from bench import zq

VDD = 0.7
CODES = np.arange(zq.CODES)


def pull_up_node(code):
    """ZQ pin of a pull-up whose conductance runs linearly from 0.55 to 2.1 of 1/240 S, against 240 ohm."""
    ohm = 240.0 / (0.55 + code * 1.55 / 63)
    return VDD * 240.0 / (240.0 + ohm)


PULL_UP = [pull_up_node(code) for code in CODES]


def pull_down_tables(pull_up_codes):
    tables = {}
    for up in pull_up_codes:
        up_ohm = 240.0 / (0.55 + up * 1.55 / 63)
        down_ohm = 240.0 / (0.6 + CODES * 1.6 / 63)
        tables[up] = list(VDD * down_ohm / (up_ohm + down_ohm))
    return tables


def working(levels):
    """Flips of a comparator whose swap works: rising with swap low, falling with it high."""
    return [(levels[0], True), (levels[1], False)]


def last_not_above(nodes, level):
    return max(code for code in CODES if nodes[code] <= level)


def last_not_below(nodes, level):
    return max(code for code in CODES if nodes[code] >= level)


@pytest.mark.parametrize("offset", [0.0, 0.006, -0.006])
def test_zq_search_averages_out_the_offset(offset):
    levels = (VDD / 2 + offset, VDD / 2 - offset)
    tables = pull_down_tables(range(zq.CODES))
    up, down, failed, trace = zq.zq_search(zq.node_compare(PULL_UP, tables, working(levels)))
    first, second = last_not_above(PULL_UP, levels[0]), last_not_above(PULL_UP, levels[1])
    assert up == (first + second + 1) >> 1
    assert up == last_not_above(PULL_UP, VDD / 2)
    replica = tables[up]
    assert down == (last_not_below(replica, levels[0]) + last_not_below(replica, levels[1]) + 1) >> 1
    assert not failed
    assert len(trace) == 24


def test_zq_search_runs_the_straight_polarity_first():
    levels = (VDD / 2 + 0.01, VDD / 2 - 0.01)
    up, _, _, trace = zq.zq_search(zq.node_compare(PULL_UP, pull_down_tables(range(zq.CODES)), working(levels)))
    straight = [step for step in trace if step[0] == 0 and step[1] == 0]
    crossed = [step for step in trace if step[0] == 0 and step[1] == 1]
    assert straight[0][2] == crossed[0][2] == 32
    # the straight search sees a higher flip level, so it keeps a stronger code
    assert last_not_above(PULL_UP, levels[0]) > up > last_not_above(PULL_UP, levels[1])


def test_a_swap_that_does_nothing_sends_the_crossed_search_to_a_limit():
    # here code 32 is stronger than 240 ohm, so the wrongly inverted search keeps every bit
    flips = [(VDD / 2, True), (VDD / 2, True)]
    up, _, _, trace = zq.zq_search(zq.node_compare(PULL_UP, pull_down_tables(range(zq.CODES)), flips))
    crossed = [step for step in trace if step[0] == 0 and step[1] == 1]
    assert [step[2] for step in crossed] == [32, 48, 56, 60, 62, 63]
    assert up == (last_not_above(PULL_UP, VDD / 2) + 63 + 1) >> 1 == 41


def test_open_pin_ends_in_the_error():
    open_pin = [VDD] * zq.CODES
    up, _, failed, _ = zq.zq_search(lambda mode, swap, pull_up, pull_down:
                                    0 if mode else zq.node_compare(open_pin, {}, working((VDD / 2, VDD / 2)))(mode, swap, pull_up, pull_down))
    assert up == 0 and failed


def test_zq_search_refuses_a_garbled_answer():
    with pytest.raises(zq.MeasurementError):
        zq.zq_search(lambda *codes: 2)
    with pytest.raises(zq.MeasurementError):
        zq.zq_search(lambda *codes: None)
    with pytest.raises(zq.MeasurementError):
        zq.zq_search(zq.node_compare(PULL_UP, {}, working((VDD / 2, VDD / 2))))


def test_check_direction():
    assert len(zq.check_direction(PULL_UP, True, "pin")) == zq.CODES
    with pytest.raises(zq.MeasurementError):
        zq.check_direction(PULL_UP, False, "pin")
    with pytest.raises(zq.MeasurementError):
        zq.check_direction(PULL_UP[:-1], True, "pin")
    with pytest.raises(zq.MeasurementError):
        zq.check_direction(PULL_UP[:-1] + [float("nan")], True, "pin")


def test_ohms_known_answers_and_signs():
    assert zq.ohms(0.7, 0.35, 0.35 / 40, True) == pytest.approx(40.0)
    assert zq.ohms(0.7, 0.35, -0.35 / 40, False) == pytest.approx(40.0)
    assert zq.ohms(0.7, 0.525, 0.175 / 60, True) == pytest.approx(60.0)
    with pytest.raises(zq.MeasurementError):
        zq.ohms(0.7, 0.35, -0.35 / 40, True)
    with pytest.raises(zq.MeasurementError):
        zq.ohms(0.7, 0.35, 0.35 / 40, False)
    with pytest.raises(zq.MeasurementError):
        zq.ohms(0.7, float("nan"), 0.01, True)


def test_farthest_in_either_order():
    assert zq.farthest([38.0, 43.0, 40.0], 40.0) == 43.0
    assert zq.farthest([40.0, 43.0, 38.0], 40.0) == 43.0
    assert zq.farthest([36.5, 43.0], 40.0) == 36.5
    assert zq.farthest([43.0, 36.5], 40.0) == 36.5
    with pytest.raises(zq.MeasurementError):
        zq.farthest([], 40.0)


def test_path_steps_wait_longer_where_bit_5_or_4_is_tried():
    trace = [(0, 0, 0, 0, 0)] * 24
    reads, applied = zq.path_schedule(trace)
    assert reads[:7] == [7, 10, 12, 14, 16, 18, 21]
    assert applied[:7] == [4, 7, 10, 12, 14, 16, 18]
    assert reads[-1] == 4 + 4 * (2 * 3 + 4 * 2)


def test_path_codes_change_just_after_the_read_before_their_step():
    trace = [(0, 0, 32, 0, 1), (0, 0, 16, 0, 0), (0, 1, 32, 0, 1)]
    reads, applied = zq.path_schedule(trace)
    swap = zq.path_levels(trace, applied, lambda step: step[1])
    at = zq.loop.decision_time(reads[1]) + 5e-12
    assert swap == [(0.0, 0), (at, 0), (at + 10e-12, 1)]
    bit5 = zq.path_levels(trace, applied, lambda step: step[2] >> 5 & 1)
    first = zq.loop.decision_time(reads[0]) + 5e-12
    assert bit5 == [(0.0, 1), (first, 1), (first + 10e-12, 0), (at, 0), (at + 10e-12, 1)]


def test_path_parts_split_the_trace_by_mode_in_order():
    trace = [(0, 0, 32, 0, 1), (0, 1, 32, 0, 0), (1, 0, 27, 32, 1), (1, 1, 27, 16, 0)]
    assert zq.path_parts(trace) == [trace[:2], trace[2:]]
    with pytest.raises(zq.MeasurementError):
        zq.path_parts([trace[2], trace[0], trace[1], trace[3]])
    with pytest.raises(zq.MeasurementError):
        zq.path_parts(trace[:2])
    with pytest.raises(zq.MeasurementError):
        zq.path_parts([])


def test_path_needs_a_trace():
    with pytest.raises(zq.MeasurementError):
        zq.path_schedule([])
    with pytest.raises(zq.MeasurementError):
        zq.path_levels([(0, 0, 1, 0, 1)], [], lambda step: step[1])


def seed(number, offsets):
    level = zq.BALANCE * VDD
    return {"seed": number, "brackets": [[(level + o - 5e-4, True), (level + o + 5e-4, True)] for o in offsets]}


def test_path_takes_the_seed_farthest_from_balance_in_either_order():
    near, far = seed(0, [0.002, -0.001]), seed(1, [0.001, -0.006])
    assert zq.worst_seed([near, far], VDD)["seed"] == 1
    assert zq.worst_seed([far, near], VDD)["seed"] == 1
    with pytest.raises(zq.MeasurementError):
        zq.worst_seed([], VDD)


def test_a_path_answer_differs_only_outside_both_bracket_ends():
    tables = pull_down_tables(range(zq.CODES))
    level = VDD / 2
    low = zq.node_compare(PULL_UP, tables, [(level - 0.002, True), (level - 0.002, False)])
    high = zq.node_compare(PULL_UP, tables, [(level + 0.002, True), (level + 0.002, False)])
    inside = min(CODES, key=lambda code: abs(PULL_UP[code] - level))
    outside = 63
    trace = [(0, 0, inside, 0, 1), (0, 0, outside, 0, 1)]
    assert zq.path_differences(trace, [0, 1], [low, high]) == []
    assert zq.path_differences(trace, [1, 0], [low, high]) == [1]
    assert zq.path_differences(trace, [1, 0], [high, low]) == [1]
    with pytest.raises(zq.MeasurementError):
        zq.path_differences(trace, [1], [low, high])


def reference_table(tau=0.67e-9, offset=0.0, off_current=0.2e-6, on_current=117e-6):
    """A tap that rises from ground with one time constant after the enable, and its VDDQ current."""
    time = np.arange(0.0, zq.REFERENCE_OFF + zq.REFERENCE_ON + 0.5e-12, 1e-12)
    level = zq.BALANCE * VDD + offset
    rising = np.clip(time - zq.REFERENCE_OFF, 0.0, None)
    tap = np.where(time < zq.REFERENCE_OFF, 0.0, level * (1 - np.exp(-rising / tau)))
    current = np.where(time <= zq.REFERENCE_OFF, off_current, on_current)
    return {"time": time, "v(xcomparator.reference)": tap, "v(vddq)": np.full_like(time, VDD),
            "i(vsupply_vddq)": -current}


def exponential_settle(tau):
    """Settling time of reference_table's tap into the band about its value at the end."""
    return -tau * np.log(zq.REFERENCE_BAND / (zq.BALANCE * VDD) + np.exp(-zq.REFERENCE_ON / tau))


def test_settle_time_of_an_exponential():
    table = reference_table()
    expected = exponential_settle(0.67e-9)
    settle = zq.settle_time(table["time"], table["v(xcomparator.reference)"], zq.REFERENCE_OFF, zq.REFERENCE_BAND)
    assert settle == pytest.approx(expected, rel=0.01)
    slow = reference_table(tau=1.0e-9)
    assert zq.settle_time(slow["time"], slow["v(xcomparator.reference)"], zq.REFERENCE_OFF,
                          zq.REFERENCE_BAND) == pytest.approx(exponential_settle(1.0e-9), rel=0.01)


def test_settle_time_ignores_what_comes_before_the_start_and_refuses_garbage():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert zq.settle_time(time, [5.0, 0.0, 1.0, 0.0, 0.0], 2.0, 0.1) == pytest.approx(1.0)
    assert zq.settle_time(time, [5.0, 0.0, 0.0, 0.0, 0.0], 2.0, 0.1) == 0.0
    with pytest.raises(zq.MeasurementError):
        zq.settle_time(time, [0.0, 0.0, float("nan"), 0.0, 0.0], 2.0, 0.1)
    with pytest.raises(zq.MeasurementError):
        zq.settle_time(time, [0.0, 0.0, 0.0, 0.0], 2.0, 0.1)
    with pytest.raises(zq.MeasurementError):
        zq.settle_time(time, [0.0] * 5, 4.0, 0.1)


def test_mean_between():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert zq.mean_between(time, [1.0, 2.0, 4.0, 6.0], 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(zq.MeasurementError):
        zq.mean_between(time, [1.0, 2.0, 4.0, 6.0], 3.5, 4.0)
    with pytest.raises(zq.MeasurementError):
        zq.mean_between(time, [1.0, float("nan"), 4.0, 6.0], 0.0, 3.0)


def test_reference_figures_known_answers_and_signs():
    figures = zq.reference_figures(reference_table(offset=0.5e-3), zq.REFERENCE_OFF,
                                   zq.REFERENCE_OFF + zq.REFERENCE_ON, VDD)
    assert figures["reference_settle_ns"] == pytest.approx(exponential_settle(0.67e-9) * 1e9, rel=0.01)
    assert figures["reference_offset_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["comparator_vddq_off_ua"] == pytest.approx(0.2)
    assert figures["comparator_vddq_on_ua"] == pytest.approx(117.0)
    # supply current the other way round reads as negative, not as the same figure
    table = reference_table()
    table["i(vsupply_vddq)"] = -table["i(vsupply_vddq)"]
    assert zq.reference_figures(table, zq.REFERENCE_OFF, zq.REFERENCE_OFF + zq.REFERENCE_ON, VDD)["comparator_vddq_on_ua"] < 0


def test_a_reference_still_moving_at_the_end_fails():
    table = reference_table(tau=3e-9)
    with pytest.raises(zq.MeasurementError):
        zq.reference_figures(table, zq.REFERENCE_OFF, zq.REFERENCE_OFF + zq.REFERENCE_ON, VDD)
    table = reference_table()
    del table["i(vsupply_vddq)"]
    with pytest.raises(KeyError):
        zq.reference_figures(table, zq.REFERENCE_OFF, zq.REFERENCE_OFF + zq.REFERENCE_ON, VDD)


def test_a_path_deck_refuses_steps_of_both_modes():
    with pytest.raises(zq.MeasurementError):
        zq.run_path(None, None, None, "unused", 0, VDD, 0, [(0, 0, 32, 0, 1), (1, 0, 27, 32, 1)])
