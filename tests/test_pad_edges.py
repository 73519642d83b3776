import numpy as np
import pytest

from bench import ibis_gen, pad_edges


def ramp(start, length, first, last, step=1e-12, stop=1e-9):
    time = np.arange(0, stop, step)
    volts = np.interp(time, [start, start + length], [first, last])
    return time, volts


def test_fall_of_a_linear_ramp():
    time, volts = ramp(100e-12, 50e-12, 0.7, 0.28)
    assert pad_edges.edge_20_80(time, volts, 80e-12, rising=False) == pytest.approx(30e-12, abs=0.05e-12)


def test_rise_twice_as_long():
    time, volts = ramp(100e-12, 100e-12, 0.28, 0.7)
    assert pad_edges.edge_20_80(time, volts, 80e-12, rising=True) == pytest.approx(60e-12, abs=0.05e-12)


def test_swapped_edge_raises():
    time, volts = ramp(100e-12, 50e-12, 0.7, 0.28)
    with pytest.raises(pad_edges.MeasurementError, match="no rise"):
        pad_edges.edge_20_80(time, volts, 80e-12, rising=True)


def test_flat_window_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(pad_edges.MeasurementError, match="no fall"):
        pad_edges.edge_20_80(time, np.full_like(time, 0.5), 80e-12, rising=False)


def test_missing_or_garbled_input_raises():
    with pytest.raises(pad_edges.MeasurementError):
        pad_edges.edge_20_80([], [], 0.0, rising=True)
    with pytest.raises(pad_edges.MeasurementError):
        pad_edges.edge_20_80([0.0, 1e-12, 2e-12], [0.0, 0.1], 0.0, rising=True)
    time, volts = ramp(100e-12, 50e-12, 0.28, 0.7)
    with pytest.raises(pad_edges.MeasurementError, match="fewer than three"):
        pad_edges.edge_20_80(time, volts, 2e-9, rising=True)


def test_deck_drives_the_line_at_the_codes(tmp_path):
    corner = tmp_path / "corner.sp"
    corner.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    text = pad_edges.deck(corner, 27, 40, "edges.txt")
    assert "Tline pin 0 far 0 z0=40" in text
    assert "Rtermination far vddq 60" in text
    driver = next(line for line in text.splitlines() if line.startswith("Xdriver "))
    pull_up = [word == "high" for word in driver.split()[10:16]]
    pull_down = [word == "high" for word in driver.split()[16:22]]
    assert sum(bit << k for k, bit in enumerate(pull_up)) == 27
    assert sum(bit << k for k, bit in enumerate(pull_down)) == 40
    assert str(ibis_gen.KIT_BUFFER) in text
