import json
import subprocess
import sys
from pathlib import Path

import pytest

from bench import logic, train

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UI = 125


def blocks(corner="tt"):
    return json.loads((CASES / f"blocks_{corner}.json").read_text())


def short_line():
    """The tt case with its line shrunk so that the top code stays under T."""
    data = blocks()
    data["line_delay_ps"] = [round(0.3 * delay, 3) for delay in data["line_delay_ps"]]
    assert data["line_delay_ps"][-1] < 250
    return data


# healthy bring-up

def test_tt_codes(tmp_path):
    data = blocks()
    result = train.train(data, tmp_path)
    assert result["error"] == 0
    assert 4.0 < result["train_us"] < 8.0

    best_up = min(range(64), key=lambda c: abs(data["zq_pu_ohm"][c] - 240.0))
    best_down = min(range(64), key=lambda c: abs(data["zq_pd_ohm"][c] - data["zq_pu_ohm"][result["zq_pu"]]))
    assert 0 < result["zq_pu"] < 63 and abs(result["zq_pu"] - best_up) <= 1
    assert 0 < result["zq_pd"] < 63 and abs(result["zq_pd"] - best_down) <= 1

    best_vref = min(range(64), key=lambda c: abs(data["vref_v"][c] - data["read_eye"]["best_vref_v"]))
    assert abs(result["vref"] - best_vref) <= 4

    # one trim for both slicers, leaving less than one step of offset
    assert "trim_rise" not in result and -15 <= result["trim"] <= 15
    assert abs(data["trim_mv"][result["trim"] + 15]) <= 4.5

    assert abs(result["master"] - data["detector_flip_code"]) <= 1
    assert result["read_slave"] == round(5 * result["master"] / 4) - result["k"]
    assert result["write_slave"] == round(3 * result["master"] / 4) - result["kw"]
    line = data["line_delay_ps"]
    sampling = data["strobe_insertion_ps"] + line[result["read_slave"]] - line[0] - 2 * UI
    assert abs(sampling - data["read_eye"]["centre_ps"]) <= 0.1 * UI

    assert 4 <= result["gate"] <= 19
    assert UI <= result["gate_ahead_ps"] <= 8 * UI
    assert result["probe_errors"] == 0
    assert result["read_clamped"] == result["write_clamped"] == 0
    assert result["wall_seconds"] > 0 and result["cpu_seconds"] > 0


# a DLL that cannot lock

def test_short_line_raises(tmp_path):
    with pytest.raises(train.TrainingError, match="0x34") as caught:
        train.train(short_line(), tmp_path)
    assert caught.value.result["error"] == 0x34


def test_short_line_with_allow_error_returns_the_error(tmp_path):
    result = train.train(short_line(), tmp_path, allow_error=True)
    assert result["error"] == 0x34
    assert 1.0 < result["train_us"] < 4.0
    assert "master" not in result and "trim" not in result


# what the training case recorded

def recorded(**changes):
    figures = {"error": 0, "train_us": 5.6, "zq_pu": 27, "zq_pd": 25, "vref": 27, "trim_rise": -1,
               "trim_fall": -1, "master": 255, "k": 58, "kw": 32, "gate": 6, "read_slave": 261,
               "write_slave": 159, "read_clamped": 0, "write_clamped": 0, "probe_errors": 0,
               "gate_ahead_ps": 500.0, "wall_seconds": 2.0, "cpu_seconds": 2.0}
    figures.update(changes)
    return figures


def test_collect_one_trim_or_both():
    assert train.collect(recorded(), "tt")["trim"] == -1
    for rise, fall in [(2, -1), (-1, 2)]:
        result = train.collect(recorded(trim_rise=rise, trim_fall=fall), "tt")
        assert (result["trim_rise"], result["trim_fall"]) == (rise, fall)
        assert "trim" not in result


def test_collect_incomplete_record_fails():
    figures = recorded()
    del figures["k"]
    with pytest.raises(logic.BenchError, match="no k"):
        train.collect(figures, "tt")
    with pytest.raises(logic.BenchError, match="train_us"):
        train.collect(recorded(train_us=None), "tt")
    with pytest.raises(logic.BenchError, match="gate_ahead_ps"):
        train.collect(recorded(gate_ahead_ps="500"), "tt")


# missing or garbled input

def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        train.load_blocks(tmp_path / "none.json")
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ValueError, match="not JSON"):
        train.load_blocks(path)
    data = blocks()
    data["vref_v"] = data["vref_v"][:40]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="vref_v"):
        train.load_blocks(path)


def test_garbled_dict_fails_before_the_run(tmp_path):
    data = blocks()
    del data["read_eye"]
    with pytest.raises(ValueError, match="read_eye"):
        train.train(data, tmp_path)
    assert not (tmp_path / "run").exists()


def test_command_on_a_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "bench" / "train.py"), str(tmp_path / "none.json"),
                          "--folder", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode == 2
    assert "none.json" in run.stderr and "error = " not in run.stdout


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError, match="iverilog"):
        train.train(blocks(), tmp_path)
