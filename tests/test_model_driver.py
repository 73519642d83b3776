import numpy as np
import pytest

from matched_strobe.model import driver


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_ibis_file_reads_back_at_every_corner(corner):
    model = driver.read_driver(corner)
    assert model.vdd == {"tt": 0.70, "ss": 0.665, "ff": 0.735}[corner]
    # ZQ puts each of six segments near 240 ohm, so the driver is near 40 ohm
    assert 36 < model.pullup_ohm < 44
    assert 36 < model.pulldown_ohm < 44
    assert 50e-15 < model.c_comp < 1e-12
    assert model.odt_c_comp == pytest.approx(model.c_comp)
    assert model.rising.volts[-1] > model.rising.volts[0] + 0.2
    assert model.falling.volts[-1] < model.falling.volts[0] - 0.2
    assert model.rising.fixture_v == model.vdd
    # 40 ohm down against 60 ohm to VDDQ
    assert model.low_level(60.0) == pytest.approx(0.4 * model.vdd, abs=0.05 * model.vdd)


def test_slow_corner_is_the_min_column():
    slow, fast = driver.read_driver("ss"), driver.read_driver("ff")
    assert slow.vdd < fast.vdd
    assert slow.pulldown(0.3) < fast.pulldown(0.3)


def synthetic(rise_tau=10e-12):
    """A driver whose V-t is exactly a 40 ohm step source with C_comp into 60 ohm to VDDQ."""
    vdd, ohm, farads = 0.7, 40.0, 0.5e-12
    tau = farads * ohm * 60.0 / (ohm + 60.0)
    time = np.arange(0, 400e-12, 1e-12)
    low = vdd * ohm / (ohm + 60.0)
    settle = 1 - np.exp(-np.clip(time - 100e-12, 0, None) / tau)
    rising = driver.Waveform(time, low + (vdd - low) * settle, 60.0, vdd)
    falling = driver.Waveform(time, vdd - (vdd - low) * settle, 60.0, vdd)
    volts = np.linspace(-0.7, 1.4, 43)
    # currents into the pin: the pull-down sinks, the pull-up sources
    return driver.Driver("tt", vdd, volts, volts / ohm, volts, -(vdd - volts) / ohm, farads, farads, rising, falling)


def test_source_edge_undoes_c_comp_and_the_fixture():
    model = synthetic()
    time, edge = model.source_edge("rising")
    assert np.all(np.abs(edge[time < 99e-12]) < 1e-6)
    assert np.all(np.abs(edge[time > 102e-12] - 1.0) < 0.05)
    time, edge = model.source_edge("falling")
    assert edge[-1] == pytest.approx(1.0)
    assert model.ohm == pytest.approx(40.0)


def test_low_level_solves_the_divider():
    assert synthetic().low_level(60.0) == pytest.approx(0.28, abs=1e-6)
    assert synthetic().low_level(40.0) == pytest.approx(0.35, abs=1e-6)


def test_garbled_ibis_files_raise(tmp_path):
    text = driver.IBIS_FILE.read_text()
    with pytest.raises(driver.IbisError):
        driver.read_driver("nokit")
    broken = tmp_path / "broken.ibs"
    broken.write_text(text.replace("[Model] dq_odt", "[Model] dq_other"))
    with pytest.raises(driver.IbisError):
        driver.read_driver("tt", broken)
    rows = text.split("[Rising Waveform]")
    lines = rows[1].splitlines()
    row = next(k for k, line in enumerate(lines) if line.strip() and line.split()[0].endswith("ps"))
    lines[row] = " ".join(lines[row].split()[:3])
    broken.write_text(rows[0] + "[Rising Waveform]" + "\n".join(lines))
    with pytest.raises(driver.IbisError):
        driver.read_driver("tt", broken)
    broken.write_text(text.replace("[Pulldown]", "[Pulldown]\n0.1 oops", 1))
    with pytest.raises(driver.IbisError):
        driver.read_driver("tt", broken)
    with pytest.raises(FileNotFoundError):
        driver.read_driver("tt", tmp_path / "missing.ibs")


def test_pyibisami_reads_the_file_without_warnings():
    from pyibisami.ibis.parser import parse_ibis_file

    status, parsed = parse_ibis_file(driver.IBIS_FILE.read_text())
    assert status == "Success!"
    assert parsed["warnings"] == []
    assert set(parsed["model_selectors"]["dq"][k][0] for k in range(2)) == {"dq_driver", "dq_odt"}
    assert 54 < parsed["models"]["dq_odt"].zin < 66
    assert parsed["models"]["dq_driver"].ccomp[1] > parsed["models"]["dq_driver"].ccomp[2]


def waveform_block(fixtures):
    lines = []
    for fixture, rise_at in fixtures:
        lines += ["[Rising Waveform]", f"R_fixture = {fixture:g}", "V_fixture = 0.7", "V_fixture_min = 0.665",
                  "V_fixture_max = 0.735"]
        lines += [f"{time}ps 0.28 0.27 0.29" for time in range(0, rise_at, 10)]
        lines += [f"{time}ps 0.7 0.665 0.735" for time in range(rise_at, 400, 10)]
    return "\n".join(lines) + "\n[Falling Waveform]\n"


def test_waveform_table_takes_the_fixture_nearest_the_channel():
    block = waveform_block([(60.0, 100), (45.0, 150)])
    assert driver.waveform_table(block, "Rising Waveform", 0, 45.0).fixture_ohm == 45.0
    assert driver.waveform_table(block, "Rising Waveform", 0, 58.0).fixture_ohm == 60.0
    # the same in the other order, and with no fixture asked for, the first table
    swapped = waveform_block([(45.0, 150), (60.0, 100)])
    assert driver.waveform_table(swapped, "Rising Waveform", 1, 45.0).fixture_ohm == 45.0
    assert driver.waveform_table(swapped, "Rising Waveform", 1, 58.0).fixture_ohm == 60.0
    table = driver.waveform_table(block, "Rising Waveform", 1)
    assert table.fixture_ohm == 60.0 and table.fixture_v == 0.665
    assert table.volts[np.searchsorted(table.time, 120e-12)] == pytest.approx(0.665)


def test_ibis_file_holds_both_fixtures():
    text = driver.IBIS_FILE.read_text()
    block = driver.model_block(text, driver.DRIVER_MODEL)
    for keyword in ("Rising Waveform", "Falling Waveform"):
        assert {driver.waveform_table(block, keyword, 0, ohm).fixture_ohm for ohm in (45.0, 60.0)} == {45.0, 60.0}



def fixture_response(time, edge, ohm, farads, fixture_ohm):
    """Pin voltage of a source edge behind ohm with farads at the pin into fixture_ohm, from the
    steady state of its first sample."""
    fine = np.arange(time[0], time[-1], 0.05e-12)
    source = np.interp(fine, time, edge)
    pin = np.full(fine.size, source[0] * fixture_ohm / (ohm + fixture_ohm))
    factor = 0.05e-12 / farads
    for index in range(1, fine.size):
        pin[index] = (pin[index - 1] + factor * source[index] / ohm) / (1 + factor * (1 / ohm + 1 / fixture_ohm))
    return np.interp(time, fine, pin)


def test_edge_after_one_keeps_what_the_previous_edge_left():
    # The isolated 0 has not yet reached its settled low at the rise's boundary: the block run's
    # rise after one UI starts 3% of the swing up, which is gone before the rise itself.
    model = synthetic()
    grid = model.rising.time
    settled = (model.rising.volts - model.rising.volts[0]) / (model.rising.volts[-1] - model.rising.volts[0])
    left = 0.03 * np.clip((90e-12 - grid) / 40e-12, 0, 1)
    memory = {"time_ps": list(grid * 1e12), "rise_settled": list(settled), "rise_after_one": list(settled + left),
              "fall_settled": list(settled), "fall_after_one": list(settled)}
    time, edge = model.source_edge("rising", memory)
    assert edge[0] == pytest.approx(0.03, rel=1e-3)
    assert edge[-1] == pytest.approx(1.0, abs=1e-3)

    # through the fixture the edge gives back the block run's own step, offset and all, except at
    # the synthetic edge's corner, where the source is a step
    pin = fixture_response(time, edge, model.ohm, model.c_comp, model.rising.fixture_ohm)
    away = np.abs(time - 100e-12) > 2e-12
    assert pin[away] / (60.0 / (40.0 + 60.0)) == pytest.approx((settled + left)[away], abs=2e-3)

    # with no difference the edge is the settled one
    assert np.allclose(model.source_edge("falling", memory)[1], model.source_edge("falling")[1], atol=1e-9)
