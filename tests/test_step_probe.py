import re

import pytest

from bench import lane, step_probe
from matched_strobe import spice

STALL = "probe.sp: doAnalyses: TRAN:  Timestep too small; time = {:g}, timestep = 3.75e-24: trouble with node \"pad\""


def corner_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n.param cscale=1.0\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt BUFx2_ASAP7_75t_R A Y VDD VSS\n.ends\n")
    return header, cells


def test_deck_puts_both_slicers_on_the_split_strobe(tmp_path):
    header, cells = corner_files(tmp_path)
    text = step_probe.probe_deck(tmp_path / "deck", header, cells, 250e-12)
    assert re.search(r"(?m)^Xslicer_rise core vref strobe_t ", text)
    assert re.search(r"(?m)^Xslicer_fall core vref strobe_c ", text)
    assert "Xsplit strobe_raw strobe_t strobe_c vdd 0 strobe_split" in text
    # first strobe edge a quarter period after the first bit, repeating every period
    assert "time < 1.0625e-09" in text
    assert "floor((time - 1.0625e-09) / 2.5e-10)" in text
    assert f"tran {lane.STEP:.3g} {step_probe.STOP:.6g} 0 {lane.STEP:.3g} uic" in text


def test_deck_needs_its_header(tmp_path):
    _, cells = corner_files(tmp_path)
    with pytest.raises(FileNotFoundError):
        step_probe.probe_deck(tmp_path / "deck", tmp_path / "missing.spice", cells, 250e-12)


def test_step_goes_on_the_tran_line():
    text = f"* deck\ntran {lane.STEP:.3g} {step_probe.STOP:.6g} 0 {lane.STEP:.3g} uic\n"
    changed = step_probe.at_step(text, 3e-12)
    assert "tran 3e-12 1e-08 0 3e-12 uic" in changed
    assert "tran 2e-12" not in changed
    with pytest.raises(ValueError):
        step_probe.at_step("* deck\ntran 1e-12 1e-08 0 1e-12 uic\n", 3e-12)


def test_stall_instant_read_from_the_message():
    assert step_probe.stall_time(spice.SimulationError(STALL.format(1.1466e-09))) == pytest.approx(1.1466e-09)
    assert step_probe.stall_time(spice.SimulationError(STALL.format(3.72989e-09))) == pytest.approx(3.72989e-09)


def test_other_errors_and_garbled_stalls_are_raised():
    with pytest.raises(spice.SimulationError):
        step_probe.stall_time(spice.SimulationError("probe.sp: Error: unknown subckt: xsplit"))
    with pytest.raises(ValueError):
        step_probe.stall_time(spice.SimulationError("probe.sp: Timestep too small"))


def test_largest_clean_step_in_either_order():
    stalls = {3.0: [1.1e-09, None], 2.5: [None, 2.0e-09], 2.0: [None, None], 1.5: [None, None]}
    assert step_probe.largest_clean_step(stalls) == 2.0
    assert step_probe.largest_clean_step(dict(reversed(list(stalls.items())))) == 2.0
    # a clean step above a stalled one does not count
    assert step_probe.largest_clean_step({3.0: [None], 2.0: [1e-9], 1.5: [None]}) == 1.5
    with pytest.raises(ValueError):
        step_probe.largest_clean_step({2.0: [1e-9], 1.5: [None, 2e-9]})


def test_probe_counts_stalls_by_step(tmp_path, monkeypatch):
    header, cells = corner_files(tmp_path)
    runs = []

    def run(text, folder, name):
        step = float(re.search(r"tran (\S+)", text)[1])
        runs.append((folder.name, step))
        if step > 2.2e-12:
            raise spice.SimulationError(STALL.format(1e-9 + step * 1e2))

    monkeypatch.setattr(spice, "run", run)
    results = step_probe.probe(header, cells, tmp_path / "probe", steps_ps=(3.0, 2.0), periods_ps=(250.0, 251.5))
    assert results[3.0] == [pytest.approx(1.3e-09), pytest.approx(1.3e-09)]
    assert results[2.0] == [None, None]
    assert len(runs) == 4 and {folder for folder, _ in runs} == {"period_250", "period_251p5"}


def test_probe_stops_on_an_error_that_is_no_stall(tmp_path, monkeypatch):
    header, cells = corner_files(tmp_path)

    def run(text, folder, name):
        raise spice.SimulationError("probe.sp: no simulations run")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        step_probe.probe(header, cells, tmp_path / "probe", steps_ps=(3.0,), periods_ps=(250.0,))
