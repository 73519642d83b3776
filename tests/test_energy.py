import numpy as np
import pytest

from matched_strobe.measure.energy import breakdown, energy, energy_per_bit

# Energies in joules are compared with abs=0, because approx's default absolute
# tolerance of 1e-12 would pass any picojoule figure.


def test_constant_current():
    time = np.linspace(0, 20e-9, 41)
    current = np.full(time.size, 1e-3)
    assert energy(time, current, 0.7, 5e-9, 15e-9) == pytest.approx(7e-12, rel=1e-12, abs=0)
    assert energy(time, current, np.full(time.size, 0.7), 0.0, 10e-9) == pytest.approx(7e-12, rel=1e-12, abs=0)
    assert energy(time, -current, 0.7, 0.0, 10e-9) == pytest.approx(-7e-12, rel=1e-12, abs=0)


def test_window_reaches_rounded_end():
    # wrdata's nine digits leave the last sample just short of the stop time
    time = np.array([0.0, 1e-9, 1.64999999e-08])
    current = np.full(3, 1e-3)
    assert energy(time, current, 0.7, 0.0, 1.65e-8 * (1 + 1e-9)) == pytest.approx(
        0.7e-3 * 1.64999999e-08, rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        energy(time, current, 0.7, 0.0, 1.651e-8)


def test_window_between_samples():
    # 0 to 2 mA ramp over 10 ns at 0.7 V, window 2.5 to 7.25 ns
    time = np.linspace(0, 10e-9, 5)
    current = time * 2e-3 / 10e-9
    expected = 0.7 * 2e-3 / 10e-9 * (7.25e-9 ** 2 - 2.5e-9 ** 2) / 2
    assert energy(time, current, 0.7, 2.5e-9, 7.25e-9) == pytest.approx(expected, rel=1e-12, abs=0)


def test_windows_add_up():
    time = np.sort(np.random.default_rng(7).uniform(0, 10e-9, 200))
    time[0], time[-1] = 0.0, 10e-9
    current = 1e-3 * (1 + np.sin(time / 1e-9))
    volts = 0.7 + 0.01 * np.cos(time / 0.3e-9)
    whole = energy(time, current, volts, 1.1e-9, 8.9e-9)
    parts = energy(time, current, volts, 1.1e-9, 4.37e-9) + energy(time, current, volts, 4.37e-9, 8.9e-9)
    assert parts == pytest.approx(whole, rel=1e-12, abs=0)


def test_voltage_waveform_counts():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([1e-3, 1e-3, 1e-3])
    volts = np.array([0.0, 0.7, 0.7])
    assert energy(time, current, volts, 0.0, 2e-9) == pytest.approx(1.05e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("time, current, volts, start, stop", [
    ([0, 1, 2], [1, 1], 0.7, 0, 1),
    ([0, 1, 2], [1, 1, 1], [0.7, 0.7], 0, 1),
    ([0, 1, 2], [1, np.nan, 1], 0.7, 0, 1),
    ([0, 1, 2], [1, 1, 1], [0.7, np.nan, 0.7], 0, 1),
    ([0, 1, 2], [1, 1, 1], np.nan, 0, 1),
    ([0, 2, 1], [1, 1, 1], 0.7, 0, 1),
    ([0, 1, 2], [1, 1, 1], 0.7, -0.5, 1),
    ([0, 1, 2], [1, 1, 1], 0.7, 1, 2.5),
    ([0, 1, 2], [1, 1, 1], 0.7, 1.5, 0.5),
    ([0, 1, 2], [1, 1, 1], 0.7, 1, 1),
    ([0, 1, 2], [1, 1, 1], 0.7, np.nan, 1),
    ([], [], 0.7, 0, 1),
])
def test_energy_rejects(time, current, volts, start, stop):
    with pytest.raises((ValueError, TypeError)):
        energy(np.array(time, dtype=float), np.array(current, dtype=float), volts, start, stop)


def test_energy_per_bit():
    assert energy_per_bit({"vdd": 3e-12, "vddq": 4e-12}, 10) == pytest.approx(0.7, rel=1e-12)
    assert energy_per_bit({"vdd": 3e-12, "vddq": 4e-12, "dram": -0.5e-12}, 13) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("parts, bits", [
    ({"vdd": 1e-12}, 0),
    ({"vdd": 1e-12}, -4),
    ({"vdd": 1e-12}, 2.5),
    ({"vdd": 1e-12}, True),
    ({}, 10),
    ({"vdd": 1e-12, "vddq": None}, 10),
    ({"vdd": 1e-12, "vddq": float("nan")}, 10),
    ({"vdd": 1e-12, "vddq": float("inf")}, 10),
    ({"vdd": -1e-12, "vddq": 0.5e-12}, 10),
])
def test_energy_per_bit_rejects(parts, bits):
    with pytest.raises((ValueError, TypeError)):
        energy_per_bit(parts, bits)


def test_breakdown_parts_add_up_in_order():
    shares = breakdown({"write_vddq": 6e-12, "read_vdd": 2e-12, "dll": 1e-12}, 4)
    assert list(shares) == ["write_vddq", "read_vdd", "dll"]
    assert shares["write_vddq"] == pytest.approx(1.5)
    assert shares["read_vdd"] == pytest.approx(0.5)
    assert sum(shares.values()) == pytest.approx(energy_per_bit({"a": 6e-12, "b": 2e-12, "c": 1e-12}, 4))


@pytest.mark.parametrize("parts", [{"vdd": None}, {"vdd": float("nan")}, {}, {"vdd": -1e-12}])
def test_breakdown_rejects_what_the_total_rejects(parts):
    with pytest.raises(ValueError):
        breakdown(parts, 4)
