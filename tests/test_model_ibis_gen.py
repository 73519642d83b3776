import numpy as np
import pytest

from bench import ibis_gen
from matched_strobe import spice


def test_ramp_rate_of_a_linear_edge():
    time = np.arange(0, 200e-12, 0.5e-12)
    rising = 0.28 + 0.42 * np.clip((time - 50e-12) / 50e-12, 0, 1)
    volts, seconds = ibis_gen.ramp_rate(time, rising)
    assert volts == pytest.approx(0.6 * 0.42)
    assert seconds == pytest.approx(30e-12, abs=0.5e-12)
    volts, seconds = ibis_gen.ramp_rate(time, 0.98 - rising)
    assert seconds == pytest.approx(30e-12, abs=0.5e-12)


def test_nearest_code_and_its_range_ends():
    ohms = 433.5 / (1 + 0.0303 * np.arange(64))
    assert ibis_gen.nearest_code(ohms) == int(np.argmin(np.abs(ohms - 240)))
    assert ibis_gen.nearest_code(ohms[::-1]) == 63 - ibis_gen.nearest_code(ohms)
    with pytest.raises(ValueError):
        ibis_gen.nearest_code(ohms + 300)
    with pytest.raises(ValueError):
        ibis_gen.nearest_code(ohms - 300)


def test_settled_reads_the_end_of_each_dwell_and_rejects_a_drift():
    time = np.arange(0, 1e-9, 1e-12)
    steps = np.floor(time / 100e-12)
    ends = np.arange(1, 10) * 100e-12 - 5e-12
    assert np.allclose(ibis_gen.settled(time, steps, ends, check=40e-12), np.arange(9))
    with pytest.raises(spice.SimulationError):
        ibis_gen.settled(time, steps + time / 1e-9, ends, check=40e-12)


def test_instances_connect_ports_by_name(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a b vdd vss w=1\n.ends\n")
    line = ibis_gen.instance("X1", "cell", {"b": "n2", "a": "n1", "vdd": "vdd", "vss": "0"}, cell)
    assert line == "X1 n1 n2 vdd 0 cell"
    with pytest.raises(ValueError):
        ibis_gen.instance("X1", "cell", {"a": "n1"}, cell)
    with pytest.raises(ValueError):
        ibis_gen.subckt_ports(cell, "other")


def test_staircase_holds_every_level_for_its_dwell():
    source, times = ibis_gen.staircase("Vpin", "pin", [0.0, 0.1, 0.2], 600e-12, 40e-12)
    assert times == pytest.approx([600e-12, 640e-12, 680e-12])
    assert source.startswith("Vpin pin 0 pwl(")
