import numpy as np
import pytest

from matched_strobe.model import stateye
from matched_strobe.model.link import UI

RAMP = 50e-12


def trapezoid(amplitude=0.4):
    """A one-UI pulse whose linear edges of RAMP are centred on its boundaries, with no ISI."""
    time = np.arange(-1e-9, 2e-9, 0.25e-12)
    rising = np.clip((time + RAMP / 2) / RAMP, 0, 1)
    falling = np.clip((time - UI + RAMP / 2) / RAMP, 0, 1)
    return time, amplitude * (rising - falling)


def quiet(**changes):
    settings = dict(noise_mv=0.0, random_jitter_ps=0.0, deterministic_jitter_ps=0.0)
    settings.update(changes)
    return stateye.Impairments(**settings)


def test_bit_distribution_splits_every_cursor_evenly():
    levels = np.arange(-0.1, 0.5, 0.001)
    density = stateye.bit_distribution([0.1, 0.2], levels)
    for value in (0.0, 0.1, 0.2, 0.3):
        assert density[np.argmin(np.abs(levels - value))] == pytest.approx(0.25, abs=1e-9)
    assert density.sum() == pytest.approx(1.0)


def test_width_at_threshold_differs_from_width_at_mid_level():
    time, pulse = trapezoid()
    eye = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet())
    # a 0.7 threshold is crossed 0.2 ramp after each boundary on a rise and before it on a fall
    assert eye.width_ui(0.7 * 0.4) == pytest.approx((UI - 0.4 * RAMP) / UI, abs=0.01)
    assert eye.width_ui(0.5 * 0.4) == pytest.approx(1.0, abs=0.01)


def test_dual_dirac_jitter_takes_its_whole_peak_to_peak_from_the_width():
    time, pulse = trapezoid()
    clean = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet()).width_ui(0.28)
    jittered = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet(deterministic_jitter_ps=10.0)).width_ui(0.28)
    assert clean - jittered == pytest.approx(10e-12 / UI, abs=0.01)


def test_random_jitter_closes_about_fourteen_sigma():
    time, pulse = trapezoid()
    clean = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet()).width_ui(0.28)
    jittered = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet(random_jitter_ps=1.0)).width_ui(0.28)
    assert 12.5e-12 / UI < clean - jittered < 15e-12 / UI


def test_noise_closes_the_height_by_about_fourteen_sigma():
    time, pulse = trapezoid()
    eye = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet(noise_mv=1.5))
    assert eye.height_v(0.2) == pytest.approx(0.4 - 2 * 7.0 * 1.5e-3, abs=1.5e-3)


def test_isi_cursor_closes_the_eye_by_its_own_size():
    time, pulse = trapezoid()
    tail = 0.05 / 0.4 * np.interp(time - UI, time, pulse)
    eye = stateye.statistical_eye(time, pulse + tail, 0.0, impairments=quiet())
    assert eye.height_v(0.22) == pytest.approx(0.4 - 0.05, abs=1e-3)


def test_worst_picks_the_smaller_in_either_order():
    assert stateye.worst([("a", 0.6), ("b", 0.4)], key=lambda item: item[1])[0] == "b"
    assert stateye.worst([("b", 0.4), ("a", 0.6)], key=lambda item: item[1])[0] == "b"
    with pytest.raises(ValueError):
        stateye.worst([], key=abs)


def test_garbled_inputs_raise():
    time, pulse = trapezoid()
    broken = pulse.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        stateye.statistical_eye(time, broken, 0.0, impairments=quiet())
    with pytest.raises(ValueError):
        stateye.statistical_eye(time, -pulse, 0.0, impairments=quiet())
    with pytest.raises(ValueError):
        stateye.Impairments(noise_mv=-1.0)
    with pytest.raises(ValueError):
        stateye.Impairments(ber=0.0)


@pytest.mark.parametrize("instant, setup, hold", [(40e-12, 30e-12, 75e-12), (40e-12 + 3 * UI, 30e-12, 75e-12),
                                                  (100e-12, 90e-12, 15e-12), (120e-12, 110e-12, -5e-12)])
def test_margins_about_an_instant(instant, setup, hold):
    # at 0.7 of the pulse the eye is open from 10 ps after the boundary to 10 ps before the next
    time, pulse = trapezoid()
    eye = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet())
    found = eye.margins(0.28, instant)
    assert found == pytest.approx((setup, hold), abs=1e-12)


def test_margins_of_a_closed_eye_and_a_garbled_instant():
    time, pulse = trapezoid()
    eye = stateye.statistical_eye(time, pulse, 0.0, impairments=quiet())
    assert eye.margins(0.43, 40e-12) is None
    with pytest.raises(ValueError):
        eye.margins(0.28, float("nan"))
    with pytest.raises(ValueError):
        eye.margins(0.9, 40e-12)
