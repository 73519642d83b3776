import numpy as np
import pytest

from bench import lane, stimulus
from matched_strobe import spice
from matched_strobe.measure import prbs


def codes(**changes):
    values = dict(zq_pu=27, zq_pd=27, vref=31, trim_rise=0, trim_fall=0, master=276, k=111, kw=58)
    values.update(changes)
    return lane.Codes(**values)


def test_slave_rules_round_as_the_logic():
    # 5/4 and 3/4 of the master code, rounded half up as ms_dllctl does
    assert codes(master=276).read_slave == 345 - 111
    assert codes(master=278).read_slave == 348 - 111
    assert codes(master=278).write_slave == 209 - 58
    assert codes(master=170, k=0).read_slave == 213


@pytest.mark.parametrize("change", [dict(k=400), dict(kw=300), dict(master=600, k=0)])
def test_clamped_slave_code_stops_the_lane(change):
    with pytest.raises(ValueError):
        codes(**change).check()


def test_write_strobe_leaves_one_ui_early():
    plan = lane.Plan(16, 1, 0.7)
    stream = lane.strobe_stream(plan)
    first_data = lane.WARMUP_CYCLES * 4
    rising = [index for index in range(1, len(stream)) if stream[index] and not stream[index - 1]]
    # a 2 tCK preamble of two rising edges, then one at every second bit, all one UI ahead
    assert rising[:3] == [first_data - 5, first_data - 3, first_data - 1]
    assert len(stream) == (lane.WARMUP_CYCLES + plan.data_cycles + lane.TAIL_CYCLES) * 4


def stalling_runs(monkeypatch, stalls):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) <= stalls:
            raise spice.SimulationError("read.sp: doAnalyses: TRAN:  Timestep too small; time = 5.6e-09")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_table", lambda path, stop: {"time": [0.0, stop]})
    return decks


DECK = f"* deck\n.control\ntran {lane.STEP:.3g} {2e-8:.6g} 0 {lane.STEP:.3g} uic\n.endc\n"


def test_stalled_deck_runs_again_at_each_finer_step(monkeypatch, tmp_path):
    decks = stalling_runs(monkeypatch, 2)
    table, step = lane.simulate("read", DECK, tmp_path, 2e-8)
    assert step == 1e-12
    assert ["tran 2e-12 2e-08" in decks[0], "tran 1.5e-12 2e-08 0 1.5e-12 uic" in decks[1],
            "tran 1e-12 2e-08 0 1e-12 uic" in decks[2]] == [True, True, True]


def test_deck_that_starts_finer_skips_the_coarser_steps(monkeypatch, tmp_path):
    decks = stalling_runs(monkeypatch, 0)
    table, step = lane.simulate("read", DECK, tmp_path, 2e-8, first=1.5e-12)
    assert step == 1.5e-12
    assert len(decks) == 1 and "tran 1.5e-12 2e-08 0 1.5e-12 uic" in decks[0]


def test_deck_stalling_at_every_step_fails(monkeypatch, tmp_path):
    decks = stalling_runs(monkeypatch, 10)
    with pytest.raises(spice.SimulationError, match="every step"):
        lane.simulate("read", DECK, tmp_path, 2e-8)
    assert len(decks) == len(lane.STEPS)


def test_other_failures_are_not_retried(monkeypatch, tmp_path):
    def run(text, folder, name):
        raise spice.SimulationError("read.sp: unable to open cells.spice")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        lane.simulate("read", "tran 2e-12 2e-08 0 2e-12 uic\n", tmp_path, 2e-8)


def piecewise(time, crossings, low, high, ramp=20e-12):
    """A square wave that starts at low and changes level at each crossing with a linear ramp."""
    points_t, points_v, level = [time[0]], [low], low
    for crossing in crossings:
        new = high if level == low else low
        points_t += [crossing - ramp / 2, crossing + ramp / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def write_table(plan, rise_ui, fall_ui, falling=True):
    """DRAM pad waveforms of a write: the lane's PRBS from first_bit and a strobe whose rising
    crossings sit rise_ui and falling ones fall_ui from the middle of their bits."""
    time = np.arange(0.0, plan.stop, 1e-12)
    first_bit = lane.stream_start(plan) + 700e-12
    sent = prbs.prbs7(plan.bits, lane.SEEDS["dq"])
    points = stimulus.nrz_pwl(sent, lane.UI, first_bit, 0.3, 0.7, 30e-12, idle=1)
    dq = np.interp(time, *zip(*points))
    crossings = []
    for index in range(4 + plan.bits):
        rising = index % 2 == 0
        if not rising and not falling and index > 4:
            continue
        crossings.append(first_bit + (index - 3.5 + (rise_ui if rising else fall_ui)) * lane.UI)
    if not falling:
        crossings = crossings[:5]
    strobe = piecewise(time, crossings, -0.3, 0.3)
    return {"time": time, "v(dram_dq)": dq, "v(dram_dqs_t)": 0.35 + strobe / 2, "v(dram_dqs_c)": 0.35 - strobe / 2}


@pytest.mark.parametrize("rise, fall", [(-0.040, -0.003), (-0.003, -0.040), (0.045, -0.045)])
def test_write_strobe_offset_is_taken_a_direction_at_a_time(tmp_path, rise, fall):
    plan = lane.Plan(16, 1, 0.7)
    figures = lane.measure_write(write_table(plan, rise, fall), plan, tmp_path)
    assert figures["write_bit_errors"] == 0
    assert figures["write_dqs_offset_rise_ui"] == pytest.approx(rise, abs=0.004)
    assert figures["write_dqs_offset_fall_ui"] == pytest.approx(fall, abs=0.004)
    # the worse direction, whichever it is; the mean of both would read 0.02 or 0
    assert figures["write_dqs_offset_ui"] == pytest.approx(max(abs(rise), abs(fall)), abs=0.004)


def test_write_strobe_without_falling_crossings_fails(tmp_path):
    plan = lane.Plan(16, 1, 0.7)
    with pytest.raises(ValueError, match="falling"):
        lane.measure_write(write_table(plan, 0.0, 0.0, falling=False), plan, tmp_path)


def trained(**changes):
    result = dict(error=0, train_us=5.4, zq_pu=44, zq_pd=39, vref=31, trim_rise=2, trim_fall=-3, master=169, k=92,
                  kw=58, read_slave=119, write_slave=69)
    return result | changes


def test_model_figures_take_the_margin_at_the_trained_codes(monkeypatch):
    calls = []

    def margin(parameters, read_slave, vref_code, trims):
        calls.append((read_slave, vref_code, trims))
        return dict(margin_ui=0.24, setup_ui=0.37, hold_ui=0.24, window_ui=0.61, sampling_offset_ui=0.002,
                    height_mv=177.0, slicer="rise", crosstalk="aligned", ber=1e-12, noise_mv=1.5,
                    random_jitter_ps=1.41, deterministic_jitter_ps=4.15, dll_step_ps=2.15, dcd_ps=2.0,
                    dcd_source="test")

    monkeypatch.setattr(lane.model, "margin_ui", margin)
    figures = lane.model_figures({}, trained())
    assert calls == [(119, 31, (2, -3))]
    assert (figures["margin_ui"], figures["margin_setup_ui"], figures["margin_hold_ui"],
            figures["margin_window_ui"]) == (0.24, 0.37, 0.24, 0.61)


def test_model_figures_without_a_trained_point_print_no_margin(monkeypatch):
    monkeypatch.setattr(lane.model, "margin_ui", lambda *arguments: pytest.fail("no margin without codes"))
    figures = lane.model_figures({}, dict(error=0x21, train_us=9.0))
    assert "margin_ui" not in figures and figures["train_us"] == lane.TRAINING_WAIT_US
    with pytest.raises(ValueError):
        lane.model_figures({}, trained(read_slave=120))


# sampling offsets

def test_sampling_offsets_keep_each_slicer_and_the_worse_in_either_order():
    late_fall = lane.sampling_offsets(0.02, -0.07)
    assert late_fall == {"sampling_offset_rise_ui": 0.02, "sampling_offset_fall_ui": -0.07, "sampling_offset_ui": 0.07}
    late_rise = lane.sampling_offsets(-0.07, 0.02)
    assert late_rise == {"sampling_offset_rise_ui": -0.07, "sampling_offset_fall_ui": 0.02, "sampling_offset_ui": 0.07}
    assert lane.sampling_offsets(0.03, 0.01)["sampling_offset_ui"] == 0.03


@pytest.mark.parametrize("rise, fall", [(float("nan"), 0.01), (0.01, None), (0.01, "0.02"), (True, 0.01)])
def test_sampling_offsets_without_a_slicer_fail(rise, fall):
    with pytest.raises(spice.SimulationError):
        lane.sampling_offsets(rise, fall)


def test_strobe_phases_into_the_slicer_offsets():
    # strobe_t edges 10 ps after the eye centres and strobe_c edges 5 ps before them
    ui = lane.UI
    time = np.arange(0.0, 40 * ui, ui / 1000)
    centre = 4.5 * ui
    table = {"time": time}
    for node, lag in (("strobe_t", 10e-12), ("strobe_c", -5e-12)):
        table[f"v({node})"] = 0.7 * (np.sin(2 * np.pi * (time - centre - lag) / (2 * ui)) > 0)
    phases = {node: lane.signed_phase(lane.prbs.edges(time, table[f"v({node})"], 0.35, rising=True), centre)
              for node in ("strobe_t", "strobe_c")}
    found = lane.sampling_offsets(phases["strobe_t"], phases["strobe_c"])
    assert found["sampling_offset_rise_ui"] == pytest.approx(0.08, abs=0.004)
    assert found["sampling_offset_fall_ui"] == pytest.approx(-0.04, abs=0.004)
    assert found["sampling_offset_ui"] == pytest.approx(0.08, abs=0.004)
