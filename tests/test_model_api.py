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
            "slave_delay_ps": list(40.0 + np.arange(497) * 1.0),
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


# With 80 ps of strobe insertion and 1 ps a slave code, code 235 samples 65 ps after the DQS pad
# crossing, 0.5 ps after the nominal eye centre (half a UI and the 2 ps series switch).
CENTRED = 235
# 0.49 V, 0.7 VDDQ
VREF = 28


def test_margin_comes_with_its_assumptions():
    result = model.margin_ui(blocks(), CENTRED, VREF, (0, 0))
    assert 0.0 < result["margin_ui"] < 1.0
    assert result["sampling_offset_ui"] == pytest.approx(0.004, abs=1e-9)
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
        model.margin_ui(figures, CENTRED, VREF, (0, 0))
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


def test_margin_is_taken_about_the_trained_instant():
    figures = blocks()
    vref = VREF
    centred = model.margin_ui(figures, CENTRED, vref, (0, 0))
    later = model.margin_ui(figures, CENTRED + 10, vref, (0, 0))
    # 10 ps later gives 10 ps more setup and 10 ps less hold; the eye's own width stays
    assert later["setup_ui"] - centred["setup_ui"] == pytest.approx(0.08, abs=0.005)
    assert centred["hold_ui"] - later["hold_ui"] == pytest.approx(0.08, abs=0.005)
    assert later["window_ui"] == pytest.approx(centred["window_ui"], abs=1e-9)
    assert later["margin_ui"] == pytest.approx(min(later["setup_ui"], later["hold_ui"]))
    assert later["margin_ui"] < 0.5 * later["window_ui"] - 0.03
    assert later["setup_ui"] + later["hold_ui"] <= later["window_ui"] + 1e-9
    assert later["sampling_offset_ui"] == pytest.approx(0.084, abs=1e-9)


def test_margin_takes_the_worse_slicer_in_either_order():
    figures = blocks()
    vref = VREF
    # trim code 12 puts the threshold 54 mV above Vref, code -12 42 mV below
    first = model.margin_ui(figures, CENTRED, vref, (12, -12))
    second = model.margin_ui(figures, CENTRED, vref, (-12, 12))
    assert first["margin_ui"] == pytest.approx(second["margin_ui"], abs=1e-12)
    assert first["window_ui"] == pytest.approx(second["window_ui"], abs=1e-12)
    assert (first["slicer"], second["slicer"]) == ("rise", "fall")
    assert first["threshold_v"] == pytest.approx(figures["vref_v"][vref] + 0.054)
    centred = model.margin_ui(figures, CENTRED, vref, (0, 0))
    assert first["window_ui"] < centred["window_ui"] - 0.02


@pytest.mark.parametrize("change", [dict(read_slave=497), dict(read_slave=-1), dict(read_slave=3.0),
                                    dict(vref_code=64), dict(trims=(0,)), dict(trims=(0, 16))])
def test_margin_rejects_codes_it_cannot_place(change):
    arguments = dict(read_slave=CENTRED, vref_code=VREF, trims=(0, 0)) | change
    with pytest.raises(ValueError):
        model.margin_ui(blocks(), **arguments)
    figures = blocks()
    del figures["slave_delay_ps"]
    with pytest.raises(KeyError):
        model.margin_ui(figures, CENTRED, VREF, (0, 0))


def test_write_alignment_reports_the_shift_it_applies():
    figures = blocks()
    alignment = model.write_alignment(figures)
    assert alignment["dq_lag_ps"] == pytest.approx(150.0)
    assert alignment["neighbour_shift_ps"] == pytest.approx(alignment["pin_lag_ps"] - 150.0)
    assert 20.0 < alignment["pin_lag_ps"] < 150.0
