import numpy as np
import pytest

import matched_strobe.model as model
from matched_strobe.measure import prbs
from matched_strobe.model import driver, link

BITS = prbs.prbs7(128, model.DQ_SEED)


def blocks(corner="tt", vdd=0.70):
    """Block figures made up for these tests: segment conductance linear in code as the tt sweep
    of bench/ibis_gen.py found it, a 1 ps delay-line step and a linear Vref ladder."""
    codes = np.arange(64)
    segment = 433.5 / (1 + 0.0303 * codes)
    return {"corner": corner, "vdd": vdd, "source": "test figures written by hand, not a block run",
            "line_delay_ps": list(30.0 + np.arange(753) * 1.0), "detector_flip_code": 252,
            "strobe_insertion_ps": 80.0, "write_insertion_ps": 75.0, "write_dq_lag_ps": 150.0,
            "zq_pu_ohm": list(segment), "zq_pd_ohm": list(segment), "odt_ohm": list(1.02 * segment),
            "vref_v": list((0.5 + 0.45 * codes / 63) * vdd),
            "trim_mv": list(4.0 * np.arange(-15, 16) + 6.0), "slicer_offset_mv": 6.0}


def test_read_eye_opens_at_its_centre_and_closes_far_from_vref():
    figures = blocks()
    height, width = model.read_eye(figures, BITS, 0.7 * 0.7)
    assert 0.15 < height < 0.42
    assert 0.6 < width <= 1.0
    assert model.read_eye(figures, BITS, 0.45 * 0.7)[1] < width
    assert model.read_eye(figures, BITS, 0.95)[1] == 0.0


def test_write_eye_at_the_dram_pad():
    height, width = model.write_eye(blocks(), BITS)
    assert 0.15 < height < 0.42
    assert 0.5 < width <= 1.0


def test_read_pass_at_the_centre_and_not_a_ui_away():
    figures = blocks()
    assert model.read_pass(figures, 0.49, 0.0)
    assert not model.read_pass(figures, 0.49, 62.5)
    assert not model.read_pass(figures, 0.69, 0.0)
    # code +15 adds 60 mV of offset on top of the 6 mV the slicer has untrimmed
    assert model.read_pass(figures, 0.49, 0.0, trim_code=-1)
    assert model.slicer_offset_v(figures) == pytest.approx(6e-3)
    assert model.slicer_offset_v(figures, 15) == pytest.approx(66e-3)


def test_margin_comes_with_its_assumptions():
    result = model.margin_ui(blocks())
    assert 0.0 < result["margin_ui"] < 1.0
    assert result["random_jitter_ps"] == pytest.approx(np.sqrt(2))
    assert result["deterministic_jitter_ps"] == pytest.approx(1.0 + 2.0)
    assert result["ber"] == 1e-12
    assert result["dcd_source"] == "the DQS receiver's 2 ps limit"
    assert result["assumptions"]


def test_odt_is_four_segments_at_the_code_nearest_240_ohm():
    figures = blocks()
    code = int(np.argmin(np.abs(np.asarray(figures["zq_pu_ohm"]) - 240)))
    assert model.odt_ohm(figures) == pytest.approx(1.02 * figures["zq_pu_ohm"][code] / 4)


def test_missing_or_garbled_figures_raise():
    figures = blocks()
    del figures["odt_ohm"]
    with pytest.raises(KeyError):
        model.read_eye(figures, BITS, 0.49)
    figures = blocks()
    figures["line_delay_ps"] = figures["line_delay_ps"][:-1]
    with pytest.raises(ValueError):
        model.margin_ui(figures)
    figures = blocks()
    figures["zq_pu_ohm"][3] = float("nan")
    with pytest.raises(ValueError):
        model.write_eye(figures, BITS)
    with pytest.raises(ValueError):
        model.read_pass(blocks(), float("nan"), 0.0)
    with pytest.raises(ValueError):
        model.read_pass(blocks(), 0.49, 0.0, trim_code=16)


def test_dll_step_prefers_the_measured_fine_step():
    line = [0.7 * code for code in range(753)]
    line[300:] = [value + 1.5 for value in line[300:]]
    assert model.dll_step_ps({"line_delay_ps": line}) == pytest.approx(2.2)
    assert model.dll_step_ps({"line_delay_ps": line, "fine_step_ps": 0.76}) == pytest.approx(0.76)
    with pytest.raises(ValueError):
        model.dll_step_ps({"line_delay_ps": line, "fine_step_ps": float("nan")})


def test_pin_lag_is_the_mean_half_swing_crossing_of_both_tables():
    time = np.arange(0.0, 400e-12, 1e-12)
    rising = driver.Waveform(time, 0.3 + 0.4 * np.clip((time - 80e-12) / 40e-12, 0, 1), 45.0, 0.7)
    falling = driver.Waveform(time, 0.7 - 0.4 * np.clip((time - 100e-12) / 40e-12, 0, 1), 45.0, 0.7)

    class Tables:
        pass

    tables = Tables()
    tables.rising, tables.falling = rising, falling
    assert link.pin_lag(tables) == pytest.approx(110e-12, abs=1e-15)
    tables.rising, tables.falling = falling, rising
    assert link.pin_lag(tables) == pytest.approx(110e-12, abs=1e-15)


def test_write_neighbours_move_with_the_dq_path_lag():
    # A victim held high leaves only the neighbours' crosstalk at the DRAM pad, which must come
    # exactly as much earlier as the DQ path is longer.
    quiet = [1] * 48
    figures = blocks()
    pin_lag = model.write_link(figures).pin_lag
    figures["write_dq_lag_ps"] = pin_lag * 1e12
    _, time, aligned = model.write_waveform(figures, quiet)
    figures["write_dq_lag_ps"] = pin_lag * 1e12 + 48.0
    _, _, later = model.write_waveform(figures, quiet)
    assert np.ptp(aligned) > 5e-3
    inside = (time > 0) & (time < 40 * model.UI)
    assert np.max(np.abs(later[inside] - np.interp(time[inside] + 48e-12, time, aligned))) < 1e-4
    assert np.max(np.abs(later[inside] - aligned[inside])) > 1e-3


@pytest.mark.parametrize("lag", [None, float("nan"), -20.0, "150"])
def test_write_eye_needs_a_measured_dq_path_lag(lag):
    figures = blocks()
    if lag is None:
        del figures["write_dq_lag_ps"]
    else:
        figures["write_dq_lag_ps"] = lag
    with pytest.raises((KeyError, ValueError, TypeError)):
        model.write_eye(figures, BITS)
