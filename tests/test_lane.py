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
