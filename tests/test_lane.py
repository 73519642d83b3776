import numpy as np
import pytest

from bench import lane
from matched_strobe import spice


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
