import numpy as np
import pytest

from matched_strobe.measure.eye import measure_eye, offset_ui
from matched_strobe.measure.prbs import prbs7

UI = 125e-12
START = 1e-9
LOW, HIGH = 0.3, 0.7


def nrz(bits, levels=None, shifts=None, edge_ui=0.2, start=START):
    """Piecewise-linear NRZ: bit k flat at levels[k], each change a linear ramp of edge_ui
    centred on the bit boundary moved by shifts[k] (UI)."""
    bits = np.asarray(bits)
    if levels is None:
        levels = np.where(bits == 1, HIGH, LOW)
    if shifts is None:
        shifts = np.zeros(bits.size)
    time, volts = [start - 2 * UI], [levels[0]]
    for index in range(1, bits.size):
        if levels[index] == levels[index - 1]:
            continue
        centre = start + (index + shifts[index]) * UI
        time += [centre - edge_ui * UI / 2, centre + edge_ui * UI / 2]
        volts += [levels[index - 1], levels[index]]
    time.append(start + (bits.size + 2) * UI)
    volts.append(levels[-1])
    return np.array(time), np.array(volts)


BITS = prbs7(80)


def edge_shifts(bits, rising, falling):
    step = np.diff(bits.astype(int), prepend=bits[0])
    return np.where(step > 0, rising, np.where(step < 0, falling, 0.0))


def test_clean_eye():
    time, volts = nrz(BITS)
    eye = measure_eye(time, volts, BITS, UI, START)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)
    assert eye.level == pytest.approx(0.5, abs=1e-9)
    assert eye.width_ui == pytest.approx(1.0, abs=1e-6)
    assert eye.centre == pytest.approx(START + 0.5 * UI, abs=1e-15)


@pytest.mark.parametrize("guess_ui", [-0.3, -0.1, 0.0, 0.2, 0.3])
def test_jittered_eye(guess_ui):
    # rising crossings 0.1 UI late and falling 0.05 UI early, so 0.85 UI wide and 0.025 UI late
    shifts = edge_shifts(BITS, 0.1, -0.05)
    time, volts = nrz(BITS, shifts=shifts)
    eye = measure_eye(time, volts, BITS, UI, START + guess_ui * UI)
    assert eye.width_ui == pytest.approx(0.85, abs=1e-6)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)
    assert eye.level == pytest.approx(0.5, abs=1e-9)
    assert eye.centre == pytest.approx(START + 0.525 * UI, abs=1e-16)


@pytest.mark.parametrize("early_half", [0, 1])
def test_late_edges_anywhere(early_half):
    halves = np.where(np.arange(BITS.size) < BITS.size // 2, 0, 1)
    shifts = np.where(halves == early_half, -0.06, 0.08)
    time, volts = nrz(BITS, shifts=shifts)
    eye = measure_eye(time, volts, BITS, UI, START)
    assert eye.width_ui == pytest.approx(0.86, abs=1e-6)
    assert eye.centre == pytest.approx(START + 0.51 * UI, abs=1e-16)


def test_width_is_not_quantised():
    shifts = edge_shifts(BITS, -0.0371, 0.0813)
    time, volts = nrz(BITS, shifts=shifts)
    for phases in (16, 64):
        eye = measure_eye(time, volts, BITS, UI, START, phases=phases)
        assert eye.width_ui == pytest.approx(1 - 0.0813 - 0.0371, abs=1e-6)


def inner_index(value, last):
    """First or last bit of the given value, leaving out the stream's own first and last bits."""
    found = np.flatnonzero(BITS[1:-1] == value) + 1
    return found[-1] if last else found[0]


@pytest.mark.parametrize("last", [False, True])
def test_worst_one_anywhere(last):
    index = inner_index(1, last)
    levels = np.where(BITS == 1, HIGH, LOW)
    levels[index] = 0.62
    time, volts = nrz(BITS, levels=levels)
    eye = measure_eye(time, volts, BITS, UI, START)
    assert eye.height_v == pytest.approx(0.32, abs=1e-9)
    assert eye.level == pytest.approx(0.46, abs=1e-9)


@pytest.mark.parametrize("last", [False, True])
def test_worst_zero_anywhere(last):
    index = inner_index(0, last)
    levels = np.where(BITS == 1, HIGH, LOW)
    levels[index] = 0.37
    time, volts = nrz(BITS, levels=levels)
    eye = measure_eye(time, volts, BITS, UI, START)
    assert eye.height_v == pytest.approx(0.33, abs=1e-9)
    assert eye.level == pytest.approx(0.535, abs=1e-9)


def test_first_and_last_bits_do_not_count():
    bits = np.concatenate(([1], BITS[1:-1], [0]))
    levels = np.where(bits == 1, HIGH, LOW)
    levels[0], levels[-1] = 0.45, 0.55
    time, volts = nrz(bits, levels=levels)
    eye = measure_eye(time, volts, bits, UI, START)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)


def test_closed_eye_is_negative():
    time, volts = nrz(BITS)
    eye = measure_eye(time, volts, 1 - BITS, UI, START)
    assert eye.height_v < -0.3
    assert eye.width_ui == 0.0

    levels = np.where(BITS == 1, HIGH, LOW)
    levels[30 if BITS[30] else 31] = 0.25
    time, volts = nrz(BITS, levels=levels)
    eye = measure_eye(time, volts, BITS, UI, START)
    assert eye.height_v == pytest.approx(-0.05, abs=1e-9)
    assert eye.width_ui == 0.0


def test_guess_too_far_off():
    time, volts = nrz(BITS, edge_ui=0.05)
    with pytest.raises(ValueError):
        measure_eye(time, volts, BITS, UI, START + 0.5 * UI)


def garbled(case):
    time, volts = nrz(BITS)
    arguments = dict(time=time, volts=volts, bits=BITS, ui=UI, first_edge=START)
    if case == "no time":
        arguments.update(time=np.array([]), volts=np.array([]))
    elif case == "no volts":
        arguments.update(volts=np.array([]))
    elif case == "unequal":
        arguments.update(time=time[:-1])
    elif case == "nan volts":
        arguments["volts"] = np.where(np.arange(volts.size) == 5, np.nan, volts)
    elif case == "backwards":
        arguments["time"] = time[[0, 1, 2, 3, 5, 4] + list(range(6, time.size))]
    elif case == "too short":
        keep = time < START + 40 * UI
        arguments.update(time=time[keep], volts=volts[keep])
    elif case == "no bits":
        arguments.update(bits=np.array([]))
    elif case == "two bits":
        arguments.update(bits=np.array([1, 0]))
    elif case == "only ones":
        arguments.update(bits=np.ones(BITS.size, dtype=int))
    elif case == "not bits":
        arguments.update(bits=2 * BITS)
    elif case == "zero ui":
        arguments.update(ui=0.0)
    elif case == "negative ui":
        arguments.update(ui=-UI)
    elif case == "nan ui":
        arguments.update(ui=np.nan)
    elif case == "nan edge":
        arguments.update(first_edge=np.nan)
    elif case == "one phase":
        arguments.update(phases=1)
    return arguments


@pytest.mark.parametrize("case", [
    "no time", "no volts", "unequal", "nan volts", "backwards", "too short", "no bits",
    "two bits", "only ones", "not bits", "zero ui", "negative ui", "nan ui", "nan edge",
    "one phase",
])
def test_rejects_garbled_input(case):
    with pytest.raises((ValueError, TypeError)):
        measure_eye(**garbled(case))


def test_offset_ui():
    centre = 1e-9
    assert offset_ui(centre + 3.3 * UI, centre, UI) == pytest.approx(0.3, abs=1e-9)
    assert offset_ui(centre - 2.7 * UI, centre, UI) == pytest.approx(0.3, abs=1e-9)
    assert offset_ui(centre + 0.1 * UI, centre, UI) == pytest.approx(0.1, abs=1e-9)
    assert offset_ui(centre - 0.1 * UI, centre, UI) == pytest.approx(0.1, abs=1e-9)
    assert offset_ui(centre + 5.5 * UI, centre, UI) == pytest.approx(0.5, abs=1e-9)
    assert offset_ui(centre + 7 * UI, centre, UI) == pytest.approx(0.0, abs=1e-9)
    for bad in ((centre, centre, 0.0), (centre, centre, -UI), (np.nan, centre, UI)):
        with pytest.raises(ValueError):
            offset_ui(*bad)


@pytest.mark.parametrize("threshold", [0.4, 0.6])
def test_width_at_the_receiver_threshold(threshold):
    # half-UI ramps cross the mid level on the boundary but 0.6 and 0.4 an eighth of a UI
    # inside it, so the eye is a whole UI wide at 0.5 and three quarters at either threshold
    time, volts = nrz(BITS, edge_ui=0.5)
    assert measure_eye(time, volts, BITS, UI, START).width_ui == pytest.approx(1.0, abs=1e-6)
    eye = measure_eye(time, volts, BITS, UI, START, threshold=threshold)
    assert eye.width_ui == pytest.approx(0.75, abs=1e-6)
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)
    assert eye.level == threshold
    assert eye.centre == pytest.approx(START + 0.5 * UI, abs=1e-15)


def test_threshold_outside_the_eye_has_no_width():
    time, volts = nrz(BITS)
    eye = measure_eye(time, volts, BITS, UI, START, threshold=0.75)
    assert eye.width_ui == 0.0
    assert eye.height_v == pytest.approx(0.4, abs=1e-9)


def test_threshold_must_be_a_number():
    time, volts = nrz(BITS)
    with pytest.raises(ValueError):
        measure_eye(time, volts, BITS, UI, START, threshold=float("nan"))
