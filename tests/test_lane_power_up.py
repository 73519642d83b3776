import numpy as np
import pytest

from bench import lane
from matched_strobe import spice

VDD = 0.7
GATE_OPENS = 3e-9
STEP = 1e-12


def ramp_through(time, instants, start_level, ramp=20e-12):
    """A node that starts at start_level and swings rail to rail through each instant."""
    volts, level = np.full_like(time, start_level), start_level
    for at in instants:
        new = VDD - level
        span = np.clip((time - at + ramp / 2) / ramp, 0.0, 1.0)
        volts = np.where(time >= at - ramp / 2, level + (new - level) * span, volts)
        level = new
    return volts


def read_table(rise_edges=(), fall_edges=()):
    time = np.arange(0.0, 6e-9, STEP)
    return {"time": time, "v(read_gate)": ramp_through(time, [GATE_OPENS], 0.0, ramp=50e-12),
            "v(rise_clkdiv)": ramp_through(time, rise_edges, 0.0),
            "v(fall_clkdiv)": ramp_through(time, fall_edges, 0.0)}


def count(table):
    return lane.edges_before_gate(table, ("rise_clkdiv", "fall_clkdiv"), VDD)


def test_quiet_dividers_give_no_edges():
    edges, highest = count(read_table())
    assert edges == 0 and highest == pytest.approx(0.0)


def test_edges_before_the_gate_are_counted_on_both_demuxes():
    assert count(read_table(rise_edges=[1e-9, 1.5e-9]))[0] == 2
    assert count(read_table(rise_edges=[1e-9], fall_edges=[2e-9]))[0] == 2
    # the same edge once on each side in the other order
    assert count(read_table(rise_edges=[2e-9], fall_edges=[1e-9]))[0] == 2


def test_edges_after_the_gate_opens_are_not_counted():
    toggling = [GATE_OPENS + 100e-12 + k * 250e-12 for k in range(8)]
    edges, highest = count(read_table(rise_edges=toggling, fall_edges=toggling))
    assert edges == 0 and highest == pytest.approx(0.0)
    assert count(read_table(rise_edges=[0.5e-9] + toggling))[0] == 1


def test_an_edge_at_the_gate_instant_counts():
    table = read_table()
    table["v(rise_clkdiv)"] = ramp_through(table["time"], [GATE_OPENS], 0.0, ramp=50e-12)
    assert count(table)[0] == 1


def test_a_bump_under_half_supply_is_no_edge_but_sets_the_highest_level():
    table = read_table()
    table["v(fall_clkdiv)"] = np.where(np.abs(table["time"] - 1e-9) < 30e-12, 0.2, 0.0)
    edges, highest = count(table)
    assert edges == 0 and highest == pytest.approx(0.2)


def test_a_gate_that_never_opens_or_starts_open_fails():
    table = read_table()
    table["v(read_gate)"] = np.zeros_like(table["time"])
    with pytest.raises(spice.SimulationError, match="never opens"):
        count(table)
    table["v(read_gate)"] = np.full_like(table["time"], VDD)
    with pytest.raises(spice.SimulationError, match="closed"):
        count(table)


def test_a_missing_or_garbled_waveform_fails():
    table = read_table()
    del table["v(fall_clkdiv)"]
    with pytest.raises(spice.SimulationError, match="fall_clkdiv"):
        count(table)
    table = read_table()
    table["v(rise_clkdiv)"][500] = np.nan
    with pytest.raises(ValueError):
        count(table)
    table = read_table()
    table["v(read_gate)"][10] = np.nan
    with pytest.raises(spice.SimulationError):
        count(table)
