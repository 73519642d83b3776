import json
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import plant  # noqa: E402
from bench import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def blocks(corner="tt"):
    return json.loads((CASES / f"blocks_{corner}.json").read_text())


# results of the cocotb runs

def write_results(path, cases):
    lines = ["<testsuites><testsuite>"]
    for name, child in cases:
        lines.append(f'<testcase name="{name}" classname="test_ms_top">{child}</testcase>')
    lines.append("</testsuite></testsuites>")
    path.write_text("\n".join(lines))


def test_results_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    write_results(path, [("a", ""), ("b", '<failure message="x"/>'), ("c", "<skipped/>"), ("d", "<error/>")])
    assert logic.parse_results(path, ["a", "b", "c", "d"]) == {"a": True, "b": False, "c": False, "d": False}


def test_results_missing_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    write_results(path, [("a", "")])
    with pytest.raises(logic.BenchError, match="did not run: b"):
        logic.parse_results(path, ["a", "b"])


def test_results_unexpected_or_repeated_case_fails(tmp_path):
    path = tmp_path / "results.xml"
    write_results(path, [("a", ""), ("z", "")])
    with pytest.raises(logic.BenchError, match="unexpected"):
        logic.parse_results(path, ["a"])
    write_results(path, [("a", ""), ("a", "")])
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_results(path, ["a"])


def test_results_garbled_or_missing_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError, match="cannot be read"):
        logic.parse_results(path, ["a"])
    with pytest.raises(logic.BenchError, match="missing"):
        logic.parse_results(tmp_path / "none.xml", ["a"])


def test_figures(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"case": "reset_unknown", "reset_x_outputs": 2}\n{"case": "bring_up_ss", "train_us": 5.8}\n')
    figures = logic.parse_figures(path)
    assert figures == {"reset_unknown": {"reset_x_outputs": 2}, "bring_up_ss": {"train_us": 5.8}}
    assert logic.reset_unknown_outputs(figures) == 2
    assert logic.parse_figures(tmp_path / "none.jsonl") == {}


def test_figures_garbled_or_without_reset_fails(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"case": "a"}\nnot json\n')
    with pytest.raises(logic.BenchError, match="line 2"):
        logic.parse_figures(path)
    path.write_text('{"train_us": 1}\n')
    with pytest.raises(logic.BenchError, match="names no case"):
        logic.parse_figures(path)
    with pytest.raises(logic.BenchError, match="reset"):
        logic.reset_unknown_outputs({"bring_up_tt": {"train_us": 6.1}})
    with pytest.raises(logic.BenchError, match="reset"):
        logic.reset_unknown_outputs({"reset_unknown": {"reset_x_outputs": "none"}})


def test_case_names(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@cocotb.test\nasync def second(dut):\n    pass\n")
    assert logic.case_names(module) == ["first", "second"]
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(logic.BenchError):
        logic.case_names(module)


def test_split_keeps_every_case_and_balances():
    names = ["flight_sweep", "a", "b", "c", "noisy_detector", "d", "e", "f", "g"]
    shares = logic.split(names, 2)
    assert sorted(sum(shares, [])) == sorted(names)
    loads = [sum(logic.HEAVY.get(n, 1) for n in share) for share in shares]
    assert abs(loads[0] - loads[1]) <= 1


# plant

def test_block_cases_are_valid_and_name_their_run():
    for corner in ("tt", "ss", "ff"):
        data = blocks(corner)
        assert plant.check_blocks(data) is data
        assert data["corner"] == corner
        assert "bench/blocks.py" in data["source"] and "tb/make_cases.py" in data["source"]


@pytest.mark.parametrize("change", [
    lambda d: d.pop("vref_v"),
    lambda d: d.update(trim_mv=d["trim_mv"][:30]),
    lambda d: d.update(vdd="0.7"),
    lambda d: d.update(detector_flip_code=300.5),
    lambda d: d["read_eye"].pop("width_ps"),
    lambda d: d["read_eye"].update(best_vref_v=0.2),
    lambda d: d["line_delay_ps"].reverse(),
    lambda d: d["zq_pu_ohm"].__setitem__(3, float("nan")),
])
def test_garbled_blocks_fail(change):
    data = blocks()
    change(data)
    with pytest.raises(ValueError):
        plant.check_blocks(data)


def test_prbs7_period_and_balance():
    state, bits = 0x5A, []
    for _ in range(127):
        state, word = plant.prbs_word(state, False)
        bits += [(word >> i) & 1 for i in range(16)]
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert "1" * 7 in "".join(map(str, bits[:140])) and "1" * 8 not in "".join(map(str, bits[:140]))


def test_prbs15_balance_and_first_bits():
    state, bits = 1, []
    for _ in range(2048):
        state, word = plant.prbs_word(state, True)
        bits += [(word >> i) & 1 for i in range(16)]
    assert sum(bits[:32767]) == 16384
    # from state 1 the single 1 reaches both taps after 13 zeros
    assert bits[:16] == [0] * 13 + [1, 1, 0]


def test_seed_word_all_zero_seed_starts_from_one():
    assert plant.seed_word(0, False) == plant.prbs_word(1, False)[1]
    assert plant.seed_word(0x80, False) == plant.seed_word(0, False)


def alternating_burst():
    return plant.Burst(10000, [i % 2 for i in range(16)])


def test_slice_bit_inside_and_outside_the_eye():
    eye = blocks()["read_eye"]
    burst = alternating_burst()
    best = eye["best_vref_v"]
    centre = burst.t0 + eye["centre_ps"] + 5 * plant.UI
    assert plant.slice_bit(eye, [burst], centre, best, 1) == 1
    assert plant.slice_bit(eye, [burst], centre + 45, best, 1) == 1
    assert plant.slice_bit(eye, [burst], centre - 45, best, 1) == 1
    # past half the width each side, on a transition, a sample meant for bit 5 reads wrong
    assert plant.slice_bit(eye, [burst], centre + 55, best, 1) == 0
    assert plant.slice_bit(eye, [burst], centre - 55, best, 1) == 0
    assert plant.slice_bit(eye, [burst], centre + plant.UI, best, 0) == 0


def test_slice_bit_between_eyes_reads_wrong_for_either_bit():
    eye = dict(blocks("ss")["read_eye"], width_ps=105.5)
    bits = [0] * 16
    bits[5] = 1
    burst = plant.Burst(10000, bits)
    centre = burst.t0 + eye["centre_ps"] + 5 * plant.UI
    best = eye["best_vref_v"]
    # 63 to 70 ps early of bit 5 lies beyond half a UI and outside bit 4's eye (52.75 ps)
    for early in (63, 66, 70):
        assert plant.slice_bit(eye, [burst], centre - early, best, 1) == 0
        assert plant.slice_bit(eye, [burst], centre - early, best, 0) == 1
    for late in (55, 63, 70):
        assert plant.slice_bit(eye, [burst], centre + late, best, 1) == 0
        assert plant.slice_bit(eye, [burst], centre + late, best, 0) == 1
    # inside bit 4's eye the sample is bit 4, whatever it was meant for
    assert plant.slice_bit(eye, [burst], centre - 80, best, 1) == 0


def test_slice_bit_between_equal_bits_reads_their_level():
    eye = blocks()["read_eye"]
    burst = plant.Burst(10000, [0] * 16)
    centre = burst.t0 + eye["centre_ps"] + 5 * plant.UI
    assert plant.slice_bit(eye, [burst], centre + 60, eye["best_vref_v"], 1) == 0
    assert plant.slice_bit(eye, [burst], centre - 60, eye["best_vref_v"], 1) == 0


def test_slice_bit_needs_an_intended_level_on_a_transition():
    eye = blocks()["read_eye"]
    burst = alternating_burst()
    centre = burst.t0 + eye["centre_ps"] + 5 * plant.UI
    with pytest.raises(ValueError):
        plant.slice_bit(eye, [burst], centre + 60, eye["best_vref_v"], None)


def test_slice_bit_threshold_narrows_the_eye():
    eye = blocks()["read_eye"]
    burst = alternating_burst()
    centre = burst.t0 + eye["centre_ps"] + 5 * plant.UI
    half = (eye["high_v"] - eye["low_v"]) / 2
    higher = eye["best_vref_v"] + half / 2
    assert plant.slice_bit(eye, [burst], centre + 20, higher, 1) == 1
    assert plant.slice_bit(eye, [burst], centre + 30, higher, 1) == 0
    assert plant.slice_bit(eye, [burst], centre, eye["high_v"] + 2 * half, 1) == 0
    assert plant.slice_bit(eye, [burst], centre, eye["low_v"] - 2 * half, 1) == 1


def test_slice_bit_shifted_data_and_idle_line():
    eye = blocks()["read_eye"]
    burst = alternating_burst()
    centre = burst.t0 + eye["centre_ps"] + 5 * plant.UI
    assert plant.slice_bit(eye, [burst], centre, eye["best_vref_v"], 1, dq_shift_ui=1) == 0
    assert plant.slice_bit(eye, [burst], centre + plant.UI, eye["best_vref_v"], 0, dq_shift_ui=1) == 1
    assert plant.slice_bit(eye, [burst], burst.t0 - 10 * plant.UI, eye["best_vref_v"], 1) == 1
    assert plant.slice_bit(eye, [], centre, eye["best_vref_v"], 1) == 1


def test_intended_level_is_two_bits_after_the_last_edge():
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1, 0]
    burst = plant.Burst(10000, bits)
    holder = SimpleNamespace(bursts=[burst])
    # the first data edge (edge 4) samples bit 2, and edge 5 samples bit 3
    assert plant.Plant.intended_level(holder, burst.edges[4]) == bits[2]
    assert plant.Plant.intended_level(holder, burst.edges[5] - 1) == bits[2]
    assert plant.Plant.intended_level(holder, burst.edges[5]) == bits[3]
    assert [plant.Plant.intended_level(holder, burst.edges[i]) for i in range(2, 18)] == bits
    # preamble edges 0 and 1, the postamble and the idle line read high
    assert plant.Plant.intended_level(holder, burst.edges[0]) == 1
    assert plant.Plant.intended_level(holder, burst.edges[-1]) == 1
    assert plant.Plant.intended_level(holder, burst.edges[0] - 1) == 1
    assert plant.Plant.intended_level(SimpleNamespace(bursts=[]), burst.edges[4]) == 1


def test_intended_level_takes_the_later_burst():
    first = plant.Burst(10000, [0] * 16)
    second = plant.Burst(first.edges[-1] + 2 * plant.UI, [1] + [0] * 15)
    for bursts in ([first, second], [second, first]):
        holder = SimpleNamespace(bursts=bursts)
        assert plant.Plant.intended_level(holder, second.edges[2]) == 1
        assert plant.Plant.intended_level(holder, first.edges[6]) == 0


def test_burst_strobe_levels():
    burst = plant.Burst(1000, [0] * 16)
    assert burst.level(999) == 0
    assert burst.level(1000) == 1
    assert burst.level(1000 + plant.UI) == 0
    assert len(burst.edges) == plant.STROBE_EDGES and plant.STROBE_EDGES % 4 == 0
    assert burst.level(burst.edges[-1] + 1000) == 0
    assert burst.t0 == 1000 + 4 * plant.UI


def test_trim_value_sign_and_magnitude():
    assert [plant.trim_value(c) for c in (0, 5, 15, 16, 21, 31)] == [0, 5, 15, 0, -5, -15]


# demux timing at clk_rx

def demux_outputs(decisions, demux=None):
    """clk_rx and rx_nibble changes of one burst of gated edges one UI apart, in time order."""
    demux = demux or plant.Demux()
    changes = []
    for index, decision in enumerate(decisions):
        for delay, name, value in demux.edge(1 - index % 2, decision):
            changes.append((index * plant.UI + delay, name, value))
    return sorted(changes, key=lambda change: change[0])


def nibbles_at(changes, clock_level):
    """rx_nibble as a flop sees it at every clk_rx edge to clock_level."""
    nibble, seen = 0, []
    for _, name, value in changes:
        if name == "clk_rx" and value == clock_level:
            seen.append(nibble)
        elif name == "rx_nibble":
            nibble = value
    return seen


def test_demux_falling_edges_carry_every_nibble_in_order():
    decisions = [(index * 7 + index // 5) % 3 % 2 for index in range(plant.STROBE_EDGES)]
    expected = [sum(decisions[4 * k + i] << i for i in range(4)) for k in range(5)]
    falling = nibbles_at(demux_outputs(decisions), 0)
    assert len(falling) == 6
    assert falling[1:] == expected


def test_demux_rising_edges_see_the_pair_before():
    decisions = [1, 0, 0, 0] + [0, 1, 0, 0] + [0, 0, 1, 0] + [0] * 12
    changes = demux_outputs(decisions)
    rising = nibbles_at(changes, 1)
    assert rising[:4] == [0, 0b1111, 0b0001, 0b0010]
    first_change = next(time for time, name, value in changes if name == "rx_nibble" and value == 0b0001)
    assert first_change == 4 * plant.UI + plant.DIVIDER_DELAY + plant.CLOCK_TO_Q + plant.UI


def test_demux_pairs_carry_over_and_reset_clears_outputs():
    demux = plant.Demux()
    demux_outputs([0] * 22 + [1, 0], demux)
    demux.reset()
    assert demux.nibble() == 0 and demux.divider == {1: 0, 0: 0}
    falling = nibbles_at(demux_outputs([0] * 8, demux), 0)
    assert falling[0] == 0b0100


@pytest.mark.parametrize("level, decision", [(2, 0), (1, None), ("1", 1)])
def test_demux_garbled_edge_fails(level, decision):
    with pytest.raises(ValueError):
        plant.Demux().edge(level, decision)
