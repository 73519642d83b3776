import numpy as np
import pytest

from bench import standby
from bench.blocks import MeasurementError
from matched_strobe.spice import SimulationError

UI = standby.UI


def pad_waveform(starts, count=6, vdd=0.7):
    t_leg, c_leg = standby.dqs_points(vdd, starts, count)
    time = np.arange(0.0, max(starts) + (count + 8) * UI, 0.25e-12)
    pad = (np.interp(time, *zip(*t_leg)) - np.interp(time, *zip(*c_leg)))
    return time, pad


def strobe(time, instants, width=60e-12, vdd=0.7):
    volts = np.zeros_like(time)
    for instant in instants:
        up = np.clip((time - instant) / 10e-12 + 0.5, 0, 1)
        volts += vdd * (up - np.clip((time - instant - width) / 10e-12 + 0.5, 0, 1))
    return volts


# stimulus

def test_dqs_points_cross_at_the_burst_edges_and_end_idle():
    time, pad = pad_waveform([1e-9], count=4)
    from matched_strobe.measure.prbs import edges
    crossings = edges(time, pad, 0.0)
    assert crossings == pytest.approx([1e-9 + k * UI for k in range(4)], abs=0.1e-12)
    assert edges(time, pad, 0.0, rising=True) == pytest.approx([1e-9, 1e-9 + 2 * UI], abs=0.1e-12)
    assert pad[0] < 0 and pad[-1] < 0


def test_dqs_points_bad_bursts_fail():
    with pytest.raises(ValueError):
        standby.dqs_points(0.7, [1e-9], 5)
    with pytest.raises(ValueError):
        standby.dqs_points(0.7, [1e-9, 1.5e-9], 6)


def test_gate_points_windows():
    points = standby.gate_points(0.7, [(1e-9, 2e-9)], 3e-9)
    time, volts = zip(*points)
    assert np.interp(1.5e-9, time, volts) == pytest.approx(0.7)
    assert np.interp(0.5e-9, time, volts) == 0.0 and np.interp(2.5e-9, time, volts) == 0.0
    with pytest.raises(ValueError):
        standby.gate_points(0.7, [(2e-9, 1e-9)], 3e-9)


# burst delays

def test_burst_delays_follow_each_crossing_longer_than_a_period():
    start = 1e-9
    time, pad = pad_waveform([start])
    rising = [start + k * UI for k in (0, 2, 4)]
    falling = [start + k * UI for k in (1, 3, 5)]
    strobe_t = strobe(time, [instant + 300e-12 for instant in rising])
    strobe_c = strobe(time, [instant + 310e-12 for instant in falling])
    delays = standby.burst_delays(time, pad, strobe_t, strobe_c, 0.7, start, count=6)
    assert delays == pytest.approx([300e-12, 310e-12] * 3, abs=0.1e-12)


def test_burst_delays_missing_or_stray_edges_fail():
    start = 1e-9
    time, pad = pad_waveform([start])
    rising = [start + k * UI for k in (0, 2, 4)]
    falling = [start + k * UI for k in (1, 3, 5)]
    strobe_c = strobe(time, [instant + 310e-12 for instant in falling])
    with pytest.raises(MeasurementError):
        standby.burst_delays(time, pad, strobe(time, [rising[0] + 300e-12]), strobe_c, 0.7, start, count=6)
    stray = strobe(time, [start + 20e-12] + [instant + 300e-12 for instant in rising])
    with pytest.raises(MeasurementError):
        standby.burst_delays(time, pad, stray, strobe_c, 0.7, start, count=6)
    with pytest.raises(MeasurementError):
        standby.burst_delays(time, pad, stray, strobe_c, 0.7, start + 3e-9)


# exit error

def test_exit_errors_fourth_crossing_and_worst_after_in_both_orders():
    locked = np.array([300, 310, 300, 310, 300, 310]) * 1e-12
    late = locked + np.array([5, 3, 1, -0.5, 0, 1.5]) * 1e-12
    assert standby.exit_errors(late, locked) == (pytest.approx(0.5e-12), pytest.approx(1.5e-12))
    early = locked + np.array([5, 3, 1, -2.0, 0, 1.5]) * 1e-12
    assert standby.exit_errors(early, locked) == (pytest.approx(2.0e-12), pytest.approx(2.0e-12))


def test_exit_errors_bad_bursts_fail():
    with pytest.raises(MeasurementError):
        standby.exit_errors([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        standby.exit_errors([1.0] * 6, [1.0] * 4)
    with pytest.raises(MeasurementError):
        standby.exit_errors([1.0] * 5 + [float("nan")], [1.0] * 6)


# hold

def test_settling_time_and_last_quarter_drift():
    time = np.linspace(0.0, 1e-6, 101)
    quick = np.where(time < 0.2e-6, 0.1, 0.3)
    slow = 0.5 - 0.004 * np.exp(-time / 0.3e-6)
    settled, drift = standby.settling(time, {"quick": quick, "slow": slow})
    assert settled == pytest.approx(time[np.flatnonzero(np.abs(slow - slow[-1]) > 1e-3)[-1] + 1])
    assert settled > 0.2e-6
    assert drift == pytest.approx(abs(slow[75] - slow[-1]), rel=1e-6)
    with pytest.raises(MeasurementError):
        standby.settling(time, {})
    with pytest.raises(MeasurementError):
        standby.settling(time, {"short": quick[:-1]})


def test_settled_state_extrapolates_slowing_nodes_and_sends_steady_ones_to_the_rail():
    time = np.linspace(0.0, 100e-6, 1001)
    columns = {"slowing": 0.6 - 0.5 * np.exp(-time / 40e-6),
               "falling": 0.1 + 0.5 * np.exp(-time / 40e-6),
               "steady_rise": 0.1 + 3e3 * time,
               "quiet": np.full_like(time, 0.35)}
    state = {node: float(volts[-1]) for node, volts in columns.items()}
    settled, moved = standby.settled_state(time, columns, state, 0.0, 0.7)
    assert settled["slowing"] == pytest.approx(0.6, abs=1e-6)
    assert settled["falling"] == pytest.approx(0.1, abs=1e-6)
    assert settled["steady_rise"] == 0.7
    assert settled["quiet"] == state["quiet"] and "quiet" not in moved
    assert moved["slowing"] == (pytest.approx(state["slowing"]), pytest.approx(0.6, abs=1e-6))


def test_settled_state_clamps_to_the_rails_and_bad_input_fails():
    time = np.linspace(0.0, 100e-6, 1001)
    columns = {"overshoot": 0.9 - 0.8 * np.exp(-time / 40e-6)}
    settled, _ = standby.settled_state(time, columns, {"overshoot": 0.8}, 0.0, 0.7)
    assert settled["overshoot"] == 0.7
    with pytest.raises(MeasurementError):
        standby.settled_state(time, {}, {"missing": 0.3}, 0.0, 0.7)
    with pytest.raises(MeasurementError):
        standby.settled_state(time[:2], {"a": time[:2]}, {"a": 0.0}, 0.0, 0.7)
    with pytest.raises(MeasurementError):
        standby.settled_state(time, columns, {"overshoot": 0.8}, 0.7, 0.0)


def write_raw(path, names, rows, flags="real"):
    header = (f"Title: test\nPlotname: Transient Analysis\nFlags: {flags}\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n"
    path.write_bytes(header.encode() + np.asarray(rows, "<f8").tobytes())


def test_read_raw_round_trip_and_garbled_files_fail(tmp_path):
    names = ["time", "v(a)", "v(xline.b)", "i(l.xpackage_vdd.lpackage)"]
    rows = [[0.0, 0.1, 0.2, 1e-3], [1e-9, 0.3, 0.4, 2e-3]]
    write_raw(tmp_path / "good.raw", names, rows)
    read_names, table = standby.read_raw(tmp_path / "good.raw")
    assert read_names == names
    assert table[1, 2] == pytest.approx(0.4)
    with pytest.raises(SimulationError):
        standby.read_raw(tmp_path / "missing.raw")
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(SimulationError):
        standby.read_raw(tmp_path / "text.raw")
    write_raw(tmp_path / "short.raw", names, rows)
    (tmp_path / "short.raw").write_bytes((tmp_path / "short.raw").read_bytes()[:-8])
    with pytest.raises(SimulationError):
        standby.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "complex.raw", names, rows, flags="complex")
    with pytest.raises(SimulationError):
        standby.read_raw(tmp_path / "complex.raw")


def test_state_nodes_keep_only_free_circuit_nodes():
    names = ["time", "v(xline.mid)", "v(n.xline.ninv#di)", "v(vdd)", "v(xdecap_vdd0.inner)", "v(ck0_src)",
             "i(vsupply_vdd)", "v(q)"]
    row = [1e-6, 0.35, 0.36, 0.7, 0.7, 0.0, 1e-3, 0.0]
    assert standby.state_nodes(names, row, {"ck0_src"}) == {"xline.mid": 0.35, "q": 0.0}
    with pytest.raises(MeasurementError):
        standby.state_nodes(names, row[:-1], set())
    with pytest.raises(MeasurementError):
        standby.state_nodes(names, row[:-1] + [float("nan")], set())
    with pytest.raises(MeasurementError):
        standby.state_nodes(["time", "v(vdd)"], [0.0, 0.7], set())


def test_driven_nodes_are_source_outputs():
    lines = ["Vck0 ck0_src 0 0", "Rck0 ck0_src ck0_pin 50", "Bdqs_t dqs_t_src 0 V = pwl(time,", "+ 0e-12, 0.175",
             "* comment"]
    assert standby.driven_nodes(lines) == {"ck0_src", "dqs_t_src"}


# rough taps

CHANGE = 725e-12
SECOND = 925e-12


def rough_table(code0=80e-12, stage=10e-12, taps=48, stop=1.35e-9, drop_second=False):
    time = np.arange(0.0, stop, 0.5e-12)

    def pulse(start, width=125e-12):
        up = np.clip((time - start) / 10e-12 + 0.5, 0, 1)
        down = np.clip((time - start - width) / 10e-12 + 0.5, 0, 1)
        return 0.7 * (up - down)

    starts = [315e-12] + ([] if drop_second else [SECOND + 15e-12])
    table = {"time": time, "v(line_in)": sum(pulse(start) for start in starts),
             "v(line_out)": pulse(starts[0] + code0)}
    for tap in range(taps):
        table[f"v(xline.tap{tap})"] = sum(pulse(start + 20e-12 + tap * stage) for start in starts)
    return table


def test_rough_arrivals_and_master_code_known_answer():
    code0, arrivals = standby.rough_arrivals(rough_table(), 0.35, CHANGE, SECOND)
    assert code0 == pytest.approx(80e-12, abs=0.05e-12)
    assert arrivals[0] == pytest.approx(20e-12, abs=0.05e-12)
    assert arrivals[17] - arrivals[0] == pytest.approx(170e-12, abs=0.05e-12)
    # 252 ps less code 0 is 172 ps of lag, 17.2 stages or code 275.2
    assert standby.master_code(code0, arrivals) == 276
    # a slower code 0 moves the code down by the same delay
    assert standby.master_code(code0 + 10e-12, arrivals) == 260


def test_rough_arrivals_leave_out_taps_the_first_pulse_had_not_passed():
    # at 25 ps a stage the first pulse reaches tap 25 after the second one entered
    code0, arrivals = standby.rough_arrivals(rough_table(stage=25e-12), 0.35, CHANGE, SECOND)
    assert max(arrivals) < 25
    assert standby.master_code(code0, arrivals) == pytest.approx(110, abs=1)


def test_rough_taps_missing_pulse_or_short_taps_fail():
    with pytest.raises(MeasurementError):
        standby.rough_arrivals(rough_table(drop_second=True), 0.35, CHANGE, SECOND)
    with pytest.raises(MeasurementError):
        standby.rough_arrivals(rough_table(taps=0), 0.35, CHANGE, SECOND)
    code0, arrivals = standby.rough_arrivals(rough_table(), 0.35, CHANGE, SECOND)
    short = {tap: arrival for tap, arrival in arrivals.items() if tap < 10}
    with pytest.raises(MeasurementError):
        standby.master_code(code0, short)
    with pytest.raises(MeasurementError):
        standby.master_code(300e-12, arrivals)
