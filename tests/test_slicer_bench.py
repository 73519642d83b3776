import numpy as np
import pytest

from bench import slicer_bench as bench

STEP_MV = 3.5


def search(offset_mv):
    """Drive the replay as ms_trim would see a comparator whose threshold is offset + STEP_MV * code."""
    decisions = []
    for step in range(bench.TRIM_STEPS):
        applied, _, _ = bench.trim_search(decisions + [0] * (bench.TRIM_STEPS - len(decisions)))
        decisions.append(int(offset_mv + STEP_MV * applied[step] < 0))
    return bench.trim_search(decisions)


def test_trim_search_known_answers():
    codes, final, at_limit = search(-10.0)
    assert codes == [0, 8, 4, 2, 3] and final == 2 and not at_limit
    assert search(-20.0)[1] == 5


def test_trim_search_sign_follows_the_offset():
    assert search(10.0)[1] == -2
    assert search(10.0)[0] == [0, -8, -4, -2, -3]


def test_trim_search_ends_below_the_flip():
    for offset in np.linspace(-50, 50, 41):
        final = search(offset)[1]
        residual = offset + STEP_MV * final
        assert -STEP_MV <= residual <= STEP_MV


def test_trim_search_flags_the_end_of_the_range():
    assert search(-100.0)[1:] == (15, True)
    assert search(100.0)[1:] == (-15, True)
    assert not search(-50.0)[2]


@pytest.mark.parametrize("decisions", [[1, 0, 0, 0], [1, 0, 0, 0, 0, 0], [1, 0, 2, 0, 0], [1, 0, None, 0, 0], [True, 0, 0, 0, 0]])
def test_trim_search_refuses_garbled_decisions(decisions):
    with pytest.raises(bench.MeasurementError):
        bench.trim_search(decisions)


def bisection(threshold, count=5, low=-16.0, high=16.0):
    decisions = []
    for k in range(count):
        tried, _, _ = bench.bisect(decisions + [0] * (count - len(decisions)), low, high)
        decisions.append(int(tried[k] > threshold))
    return bench.bisect(decisions, low, high)


@pytest.mark.parametrize("threshold", [3.3, -3.3, 0.2, -11.7])
def test_bisect_brackets_the_threshold(threshold):
    tried, low, high = bisection(threshold)
    assert low <= threshold <= high
    assert high - low == pytest.approx(1.0)
    assert tried[0] == 0.0


def test_bisect_refuses_bad_input():
    with pytest.raises(bench.MeasurementError):
        bench.bisect([1, 0], 1.0, -1.0)
    with pytest.raises(bench.MeasurementError):
        bench.bisect([1, 0.5], -1.0, 1.0)
    with pytest.raises(bench.MeasurementError):
        bench.bisect([], -1.0, 1.0)


def test_worst_magnitude_keeps_the_sign_in_either_order():
    assert bench.worst_magnitude([1.0, -3.0, 2.0]) == -3.0
    assert bench.worst_magnitude([2.0, -3.0, 1.0]) == -3.0
    assert bench.worst_magnitude([-1.0, 3.0]) == 3.0
    assert bench.worst_magnitude([3.0, -1.0]) == 3.0
    with pytest.raises(bench.MeasurementError):
        bench.worst_magnitude([])
    with pytest.raises(bench.MeasurementError):
        bench.worst_magnitude([1.0, float("nan")])


def test_trip_level_interpolates_the_rising_crossing():
    time = np.arange(11.0)
    output = np.clip((time - 3.0) / 4.0, 0.0, 1.0)
    level = 2.0 * time
    assert bench.trip_level(time, output, level, 0.5, 1.0) == pytest.approx(10.0)
    assert bench.trip_level(time, output, level, 2.0, 1.0) is None
    with pytest.raises(bench.MeasurementError):
        bench.trip_level(time, output[:-1], level, 0.5, 1.0)


def station():
    return bench.Station("s", "q", "qb", [f"vt{k}_src" for k in range(5)], "vpad_src",
                         [bench.Phase("trim", bench.TRIM_STEPS), bench.Phase("bisect", 2, 0.5, 0.016)])


def table_of(decisions, vdd=0.7):
    time = np.array([bench.decision_time(k) for k in range(len(decisions))])
    q = np.array([vdd if d else 0.0 for d in decisions])
    return {"time": time, "v(q)": q, "v(qb)": vdd - q}


def test_read_decision_compares_q_with_qb():
    table = table_of([1, 0])
    assert bench.read_decision(table, station(), 0, 0.7) == (1, True)
    assert bench.read_decision(table, station(), 1, 0.7) == (0, True)


def test_check_control_needs_the_run_to_agree_with_the_replay():
    decisions = [1, 0, 1, 1, 0, 1, 0]
    table = table_of(decisions)
    expected, results = bench.replay(station(), decisions)
    assert results[0]["final"] == 6
    log = "\n".join(f"decision s {k} {d}" for k, d in enumerate(decisions))
    values = [(source, bit * 0.7) for _, source, bit in expected] + [("vpad_src", v) for v in results[1]["tried"]]
    good = log + "\n" + "\n".join(f"applied s {source} {value:.6g}" for source, value in values)
    assert bench.check_control(station(), table, good, 0.7)[0][0]["final"] == 6
    bad = good.replace("decision s 2 1", "decision s 2 0")
    with pytest.raises(bench.MeasurementError):
        bench.check_control(station(), table, bad, 0.7)
    with pytest.raises(bench.MeasurementError):
        bench.check_control(station(), table, "", 0.7)
