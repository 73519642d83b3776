import json
import math
import sys

import pytest

from bench import drift


def blocks(insertion=88.5, centre=60.0, slope=1.0):
    # read slave 234 at master 276 and K 111: 88.5 + 234 - 250 - 60 = +12.5 ps, 0.1 UI late
    return {"strobe_insertion_ps": insertion, "slave_delay_ps": [50.0 + slope * code for code in range(497)],
            "read_eye": {"centre_ps": centre}}


def test_known_offset_at_the_trained_codes():
    assert drift.read_slave(276, 111) == 234
    assert drift.sampling_offset_ui(blocks(), 276, 111) == pytest.approx(0.1)


def test_larger_k_samples_earlier():
    assert drift.sampling_offset_ui(blocks(), 276, 121) == pytest.approx(0.1 - 10 / 125)
    assert drift.sampling_offset_ui(blocks(insertion=58.5), 276, 111) == pytest.approx(-0.14)


def test_slave_steps_count_above_its_code_zero():
    # a slower slave line moves the instant by its own step, not by its code-0 delay
    assert drift.sampling_offset_ui(blocks(slope=2.0), 276, 111) == pytest.approx((88.5 + 468 - 250 - 60) / 125)


def test_relocked_master_moves_the_slave():
    # four master LSB more is five slave LSB at 5/4
    assert drift.sampling_offset_ui(blocks(), 280, 111) == pytest.approx(0.1 + 5 / 125)


@pytest.mark.parametrize("change", [
    lambda b: b.pop("read_eye"),
    lambda b: b.pop("strobe_insertion_ps"),
    lambda b: b.update(strobe_insertion_ps=math.nan),
    lambda b: b.update(strobe_insertion_ps="88.5"),
    lambda b: b["slave_delay_ps"].pop(),
    lambda b: b["slave_delay_ps"].__setitem__(10, None),
    lambda b: b["read_eye"].pop("centre_ps"),
])
def test_missing_or_garbled_figures_raise(change):
    figures = blocks()
    change(figures)
    with pytest.raises((KeyError, ValueError)):
        drift.sampling_offset_ui(figures, 276, 111)


@pytest.mark.parametrize("master, k", [(276, 400), (500, 0), (276.0, 111), (276, None)])
def test_clamped_or_non_integer_codes_raise(master, k):
    with pytest.raises((ValueError, TypeError)):
        drift.sampling_offset_ui(blocks(), master, k)


def model_folder(root, name, log, figures=None):
    run = root / name / "model" / "spec" / "model" / "tt_temp_0.0_vdd_0.735"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    if figures is not None:
        (run / "blocks.json").write_text(json.dumps(figures))
    return run.parents[2]


def test_prints_held_and_own_k_offsets(tmp_path, monkeypatch, capsys):
    folder = model_folder(tmp_path, "tt_cold_high", "code_master = 280\ncode_k = 115\n", blocks())
    monkeypatch.setattr(sys, "argv", ["drift.py", "--k", "111", str(folder)])
    assert drift.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["tt_cold_high_offset_ui"]) == pytest.approx(0.14)
    assert float(lines["tt_cold_high_own_k_offset_ui"]) == pytest.approx(0.14 - 4 / 125)


def test_a_run_without_codes_or_blocks_fails(tmp_path):
    no_codes = model_folder(tmp_path, "a", "training ended in error 0x21\ncode_master = 280\n", blocks())
    with pytest.raises(KeyError):
        drift.model_run(no_codes)
    no_blocks = model_folder(tmp_path, "b", "code_master = 280\ncode_k = 115\n")
    with pytest.raises(FileNotFoundError):
        drift.model_run(no_blocks)
