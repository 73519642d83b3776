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


def timed_log(times):
    return "\n".join(f"stopped {index} {time:.10e}" for index, time in enumerate(times))


def test_check_stops_takes_a_stop_up_to_one_step_late():
    on_time = [bench.decision_time(k) for k in range(3)]
    assert bench.check_stops(timed_log(on_time), 3) == dict(enumerate(on_time))
    late = [on_time[0], on_time[1] + 0.2e-12, on_time[2]]
    assert bench.check_stops(timed_log(late), 3)[1] == pytest.approx(late[1])


@pytest.mark.parametrize("times, count", [
    ([bench.decision_time(0), bench.decision_time(1) + 2e-12], 2),
    ([bench.decision_time(0), bench.decision_time(1) - 0.1e-12], 2),
    ([bench.decision_time(1), bench.decision_time(0)], 2),
    ([bench.decision_time(0)], 2),
    ([], 1),
])
def test_check_stops_refuses_a_missed_early_late_or_missing_stop(times, count):
    with pytest.raises(bench.MeasurementError):
        bench.check_stops(timed_log(times), count)


def test_check_stops_refuses_a_repeated_or_garbled_stop():
    once = timed_log([bench.decision_time(0)])
    with pytest.raises(bench.MeasurementError):
        bench.check_stops(once + "\n" + once, 1)
    with pytest.raises(bench.MeasurementError):
        bench.check_stops("stopped 0 3.25e-10x", 1)


def test_timed_stops_delete_each_stop_after_the_saved_vectors():
    vectors = ["v(vdd)", "v(q)", "v(qb)"]
    lines = bench.control_script([station()], 0.7, 3e-9, vectors, "t.txt", timed_stops=True)
    stops = [line for line in lines if line.startswith("stop when")]
    assert stops[0] == f"stop when time ge {bench.decision_time(0):.6g}" and len(stops) == 7
    assert [line for line in lines if line.startswith("delete")] == [f"delete {4 + k}" for k in range(7)]
    assert [line for line in lines if line.startswith("echo \"stopped")] == [f'echo "stopped {k} $&now"' for k in range(7)]
    plain = bench.control_script([station()], 0.7, 3e-9, vectors, "t.txt")
    assert f"stop when time = {bench.decision_time(0):.6g}" in plain
    assert not any(line.startswith(("delete", "echo \"stopped")) for line in plain)
    assert [line for line in lines if not line.startswith(("stop", "delete", "let now", "echo \"stopped"))] == \
        [line for line in plain if not line.startswith("stop")]


def receiver_table(seed, trip_at, vdd=0.7):
    time = np.linspace(0.0, bench.RECEIVER_STOP, 7711)
    fall = np.clip((time - bench.RECEIVER_HOLD) / (bench.RECEIVER_RAMP_END - bench.RECEIVER_HOLD), 0.0, 1.0)
    dqs_c = np.where(time <= bench.RECEIVER_RAMP_END, vdd - bench.RECEIVER_SWING * fall, vdd)
    out = np.where(vdd - dqs_c >= trip_at, vdd, 0.01)
    return {"time": time, f"v(dqs_t{seed})": np.full_like(time, vdd), f"v(dqs_c{seed})": dqs_c, f"v(strobe_raw{seed})": out}


def test_receiver_figures_read_the_seed_own_columns():
    idle, trip = bench.receiver_figures(receiver_table(3, 0.05), 0.7, 3)
    assert idle == pytest.approx(0.01)
    assert trip == pytest.approx(0.05, abs=0.1e-3)
    assert bench.receiver_figures(receiver_table(3, 0.2), 0.7, 3)[1] is None
    high = receiver_table(3, 0.05)
    high["v(strobe_raw3)"] = np.full_like(high["time"], 0.7)
    assert bench.receiver_figures(high, 0.7, 3)[0] == pytest.approx(0.7)
    with pytest.raises(KeyError):
        bench.receiver_figures(receiver_table(3, 0.05), 0.7, 4)


def test_receiver_trip_ignores_the_burst_after_the_ramp():
    table = receiver_table(3, 0.2)
    table["v(strobe_raw3)"][table["time"] > bench.BURST_PREAMBLE] = 0.7
    assert bench.receiver_figures(table, 0.7, 3)[1] is None


def test_receiver_deck_gives_each_seed_its_own_pins_and_mismatch(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dqs_receiver dqs_t dqs_c en out vdd vddq vss\n"
                       "Ninput dqs_t dqs_c out vss nmos_rvt l=20n nfin=8\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    text = bench.receiver_deck(header, netlist, tmp_path, [0, 1], 0.7)
    assert "Xreceiver0 dqs_t0 dqs_c0 receiver_en strobe_raw0 vdd vddq 0 dqs_receiver_s0" in text
    assert "Xreceiver1 dqs_t1 dqs_c1 receiver_en strobe_raw1 vdd vddq 0 dqs_receiver_s1" in text
    offsets = [line.split("delvtrand=")[1] for line in text.splitlines() if line.startswith("Ninput")]
    assert len(offsets) == 2 and offsets[0] != offsets[1]
    assert f"tran {bench.RECEIVER_STEP:.3g} {bench.RECEIVER_STOP:.6g} 0 {bench.RECEIVER_STEP:.3g} uic" in text
    with pytest.raises(bench.MeasurementError):
        bench.receiver_deck(header, netlist, tmp_path, [], 0.7)


def pwl_points(text, name):
    """(time, volts) pairs of one PWL source in a deck."""
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(name + " "))
    body = [lines[first].split("pwl(", 1)[1]]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    values = [float(value) for value in " ".join(body).split(")")[0].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_receiver_deck_ends_with_a_read_burst_and_idle(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dqs_receiver dqs_t dqs_c en out vdd vddq vss\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n")
    text = bench.receiver_deck(header, netlist, tmp_path, [0], 0.7)
    true, complement = pwl_points(text, "Vdqs_t"), pwl_points(text, "Vdqs_c")

    def level(points, at):
        return float(np.interp(at, *points))

    # the slow ramp of DQS_c is unchanged
    assert level(complement, bench.RECEIVER_HOLD) == pytest.approx(0.7)
    assert level(complement, bench.RECEIVER_RAMP_END) == pytest.approx(0.7 - bench.RECEIVER_SWING)
    # differential sign in the middle of every UI of the burst: preamble, 16 bits, postamble
    ui = bench.BURST_UI
    middles = bench.BURST_PREAMBLE + ui * (np.arange(4 + 16 + 3) + 0.5)
    signs = [np.sign(level(true, at) - level(complement, at)) for at in middles]
    assert signs == [1, -1] * 11 + [1]
    assert level(true, bench.BURST_PREAMBLE - ui) == level(complement, bench.BURST_PREAMBLE - ui) == pytest.approx(0.7)
    assert min(complement[1][complement[0] > bench.RECEIVER_RAMP_END + 100e-12]) == pytest.approx(0.175)
    # both legs back at VDDQ one edge after the postamble and for the rest of the deck
    for at in np.linspace(bench.POSTAMBLE_END + 30e-12, bench.RECEIVER_STOP, 7):
        assert level(true, at) == level(complement, at) == pytest.approx(0.7)
    assert bench.RECEIVER_STOP - bench.POSTAMBLE_END >= 500e-12


def receiver_output(falls_at, rises_at=(), vdd=0.7, step=1e-12, ramp=10e-12, low=0.0):
    """An output that is high halfway through the last postamble UI and ramps through each listed edge."""
    time = np.arange(bench.POSTAMBLE_END - 2 * bench.BURST_UI, bench.RECEIVER_STOP + step / 2, step)
    edges = sorted([(at, low) for at in falls_at] + [(at, vdd) for at in rises_at])
    out = np.full_like(time, vdd)
    level = vdd
    for at, new in edges:
        span = np.clip((time - at + ramp / 2) / ramp, 0.0, 1.0)
        out = np.where(time >= at - ramp / 2, level + (new - level) * span, out)
        level = new
    return time, out


def test_postamble_edges_one_fall_known_answer():
    end = bench.POSTAMBLE_END
    time, out = receiver_output([end + 60e-12])
    rises, falls, settled = bench.postamble_edges(time, out, 0.7)
    assert (rises, falls) == (0, 1)
    assert settled == pytest.approx(60e-12, abs=0.5e-12)
    assert bench.postamble_edges(*receiver_output([end + 150e-12]), 0.7)[2] == pytest.approx(150e-12, abs=0.5e-12)


def test_postamble_edges_count_a_glitch_above_half_supply_and_not_one_below():
    end = bench.POSTAMBLE_END
    time, out = receiver_output([end + 30e-12, end + 200e-12], rises_at=[end + 120e-12])
    assert bench.postamble_edges(time, out, 0.7) == pytest.approx((1, 2, 200e-12), abs=0.5e-12)
    low_bump = np.where((time > end + 120e-12) & (time < end + 160e-12), 0.3, out)
    low_bump = np.where(time >= end + 160e-12, 0.0, low_bump)
    assert bench.postamble_edges(time, low_bump, 0.7)[:2] == (0, 1)


def test_postamble_edges_tell_rises_from_falls():
    end = bench.POSTAMBLE_END
    time, out = receiver_output([end - 90e-12], rises_at=[end + 80e-12])
    # falls before the count starts, then rises once and ends high
    assert bench.postamble_edges(time, out, 0.7) == (1, 0, None)


def test_postamble_edges_include_an_edge_at_the_window_start_and_not_one_before():
    start = bench.POSTAMBLE_END - bench.BURST_UI / 2
    time = np.array([start - 2e-12, start, bench.RECEIVER_STOP])
    assert bench.postamble_edges(time, np.array([0.7, 0.35, 0.0]), 0.7)[:2] == (0, 1)
    early = np.array([start - 3e-12, start - 1e-12, bench.RECEIVER_STOP])
    assert bench.postamble_edges(early, np.array([0.7, 0.0, 0.0]), 0.7)[:2] == (0, 0)


def test_postamble_edges_refuse_a_short_or_garbled_output():
    time, out = receiver_output([bench.POSTAMBLE_END + 60e-12])
    short = time < bench.RECEIVER_STOP - 100e-12
    with pytest.raises(bench.MeasurementError, match="outside"):
        bench.postamble_edges(time[short], out[short], 0.7)
    garbled = out.copy()
    garbled[100] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.postamble_edges(time, garbled, 0.7)
    with pytest.raises(bench.MeasurementError):
        bench.postamble_edges(time, out[:-1], 0.7)
    with pytest.raises(bench.MeasurementError):
        bench.postamble_edges(time, out, float("nan"))


def test_postamble_figures_pick_the_worst_seed_in_either_order():
    clean, glitch = (0, 1, 60e-12), (1, 2, 210e-12)
    for counts in ([clean, glitch], [glitch, clean]):
        found = bench.postamble_figures(counts)
        assert found["receiver_postamble_edges_max"] == 3
        assert found["receiver_single_fall_seeds"] == 1
        assert found["receiver_idle_fall_ps_max"] == pytest.approx(210)
    stuck = bench.postamble_figures([clean, (1, 0, None)])
    assert stuck["receiver_single_fall_seeds"] == 1
    assert stuck["receiver_idle_fall_ps_max"] == pytest.approx(bench.POSTAMBLE_IDLE * 1e12)
    assert bench.postamble_figures([(0, 0, None)])["receiver_postamble_edges_max"] == 0
    with pytest.raises(bench.MeasurementError):
        bench.postamble_figures([])
