import numpy as np
import pytest

from matched_strobe.model import channel

DELAY = 500e-12
UI = 125e-12


def matched_line(frequency, delay=DELAY):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = np.exp(-2j * np.pi * frequency * delay)
    return s


def test_terminated_line_divides_as_its_ends():
    frequency = np.array([0.0, 1e9])
    s = matched_line(frequency)
    matched = channel.terminated_transfer(s, [np.full(2, 40.0), np.full(2, 40.0)], 0, 1)
    assert matched[0] == pytest.approx(0.5)
    # a lossless line is transparent at DC, so 40 ohm into 60 ohm gives 0.6
    loaded = channel.terminated_transfer(s, [np.full(2, 40.0), np.full(2, 60.0)], 0, 1)
    assert loaded[0] == pytest.approx(0.6)
    assert channel.terminated_transfer(s, [np.full(2, 40.0), np.full(2, 40.0)], 0, 0)[0] == pytest.approx(0.5)


def test_response_of_a_delay_is_the_delayed_edge():
    grid = channel.Grid(dt=1e-12, n=8000)
    edge = channel.ramp(grid.time, 1e-9, 50e-12)
    delayed = channel.response(grid, np.exp(-2j * np.pi * grid.frequency * DELAY), edge)
    assert np.max(np.abs(delayed - channel.ramp(grid.time, 1e-9 + DELAY, 50e-12))) < 0.02
    assert np.max(np.abs(channel.response(grid, np.ones(grid.frequency.size), edge) - edge)) < 1e-9


def test_pulse_from_step_is_one_ui_wide():
    time = np.arange(0, 1e-9, 1e-12)
    step = (time >= 200e-12).astype(float)
    pulse = channel.pulse_from_step(time, step, UI)
    assert pulse.sum() * 1e-12 == pytest.approx(UI, rel=0.01)


def test_fit_of_a_lossy_line_matches_its_samples():
    frequency = np.arange(1, 1001) * 20e6
    s = matched_line(frequency)
    loss = 1.0 / (1.0 + 1j * frequency / 8e9)
    s[:, 0, 1] *= loss
    s[:, 1, 0] *= loss
    fitted = channel.fit_network(frequency, s, [False, True], poles=6)
    assert fitted.rms_error < 1e-3
    # the pole adds its own phase delay at the top of the band
    top = frequency[-1]
    assert fitted.delay[1, 0] == pytest.approx(0.98 * (DELAY + np.arctan(top / 8e9) / (2 * np.pi * top)), rel=1e-3)
    assert fitted.delay[0, 0] == 0.0


def test_garbled_s_parameters_raise():
    frequency = np.arange(1, 101) * 20e6
    s = matched_line(frequency)
    s[5, 1, 0] = np.nan
    with pytest.raises(ValueError):
        channel.fit_network(frequency, s, [False, True])
    with pytest.raises(ValueError):
        channel.fit_network(frequency[:-1], matched_line(frequency), [False, True])
    with pytest.raises(ValueError):
        channel.terminated_transfer(matched_line(frequency), [np.full(100, 40.0)], 0, 1)


def test_pulse_responses_from_the_fit_match_the_inverse_fft_of_the_ac_run():
    """The .ac run of the project's ladders, fitted, against the inverse FFT of the same samples."""
    from matched_strobe import model

    fitted = model.network()
    index = np.argmin(np.abs(fitted.frequency - 4e9))
    assert -20 * np.log10(abs(fitted.measured[index, 1, 0])) == pytest.approx(5.0, abs=0.3)
    fit, measured = model.channel_pulses(fitted), model.channel_pulses(fitted, measured=True)
    through = np.max(measured["through"])
    assert 0.5 < through < 1.0
    for name in model.PORT_PAIRS:
        peak = np.max(np.abs(measured[name]))
        difference = np.max(np.abs(fit[name] - measured[name]))
        assert difference < 1e-4 * through, name
        assert difference < 2e-3 * peak, name
    # the neighbours are placed alike, so their crosstalk is the same
    assert np.allclose(fit["fext_a1"], fit["fext_a2"], atol=1e-6)
    assert 0.005 < np.max(np.abs(measured["fext_a1"])) < 0.1
