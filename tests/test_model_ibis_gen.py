import json

import numpy as np
import pytest

from bench import ibis_gen
from matched_strobe import spice
from matched_strobe.model import driver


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


# corners, file round trip

def header(path, name="tt", models="7nm_TT.pm", vdd=0.7, temp=25, scale=1.0, wire=None):
    text = f"* {name}\n.include /opt/pdk/asap7/models/ngspice/{models}\n.option seed=1\n.temp {temp:g}\n"
    text += f".param vdd={vdd:g}\n.param rscale={scale:g}\n.param cscale={scale:g}\n"
    if wire is not None:
        text += f".param wire={wire:g}\n"
    path.write_text(text)
    return path


def test_corner_comes_from_the_signoff_header(tmp_path):
    corner = ibis_gen.corner_of(header(tmp_path / "ss.spice", "ss", "7nm_SS.pm", 0.665, 105, 1.15, wire=2))
    assert (corner.name, corner.process, corner.column) == ("ss", "ss", "min")
    assert (corner.vdd, corner.temp, corner.rscale, corner.cscale, corner.wire) == (0.665, 105, 1.15, 1.15, 2)
    assert ibis_gen.corner_of(header(tmp_path / "tt.spice")).wire == 1.0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("* tt\n.temp 25\n.param vdd=0.7 rscale=1 cscale=1\n")
    with pytest.raises(ValueError):
        ibis_gen.corner_of(garbled)
    with pytest.raises(FileNotFoundError):
        ibis_gen.corner_of(tmp_path / "missing.spice")


def test_corners_come_from_the_limits_file(tmp_path):
    assert ibis_gen.limits_corners() == ["tt", "ss", "ff"]
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\nkit = "nokit"\n[[corner]]\nname = "slow"\n[[corner]]\nname = "typical"\n')
    assert ibis_gen.limits_corners(limits) == ["slow", "typical"]
    limits.write_text('kind = "models"\nkit = "nokit"\n')
    with pytest.raises(ValueError):
        ibis_gen.limits_corners(limits)
    limits.write_text('[[corner]\nname = "tt"\n')
    with pytest.raises(ValueError):
        ibis_gen.limits_corners(limits)
    with pytest.raises(FileNotFoundError):
        ibis_gen.limits_corners(tmp_path / "missing.toml")


def known(corner, ohm=40.0, farads=0.25e-12, delay=100e-12):
    """A linear driver of `ohm` each way, with a 10 ps step into each fixture `delay` after t = 0."""
    vdd = corner.vdd
    grid = ibis_gen.GRID
    clamp = 1e-4 * grid
    tables = {"pulldown": grid / ohm + clamp, "pullup": -(vdd - grid) / ohm + clamp, "clamp_gnd": clamp,
              "clamp_power": clamp, "odt": -(vdd - grid) / 60.0 + clamp}
    offsets = np.linspace(0.0, ibis_gen.EDGE_WINDOW, ibis_gen.WAVEFORM_POINTS)
    waveforms = {}
    for fixture in ibis_gen.FIXTURES:
        low = vdd * ohm / (ohm + fixture)
        step = np.clip((offsets - delay) / 10e-12, 0, 1)
        waveforms[fixture] = ((offsets, low + (vdd - low) * step), (offsets, vdd - (vdd - low) * step))
    return ibis_gen.Characterisation(corner, 27, 28, 239.0, 241.0, tables, farads, waveforms)


def corner(name, process, vdd, temp, scale):
    return ibis_gen.Corner(name, process, f"7nm_{process.upper()}.pm", vdd, temp, scale, scale, 1.0)


TT = corner("tt", "tt", 0.70, 25, 1.0)
SS = corner("ss", "ss", 0.665, 105, 1.15)
FF = corner("ff", "ff", 0.735, 0, 0.85)


def test_one_corner_file_reads_back_the_known_driver(tmp_path):
    path = ibis_gen.write_file([known(SS, ohm=50.0, farads=0.3e-12, delay=200e-12)], tmp_path / "ss.ibs")
    model = driver.read_driver("ss", path)
    assert model.vdd == pytest.approx(0.665)
    # the clamp's 0.1 mS adds to the pull-down and takes from the pull-up, which sources against it
    assert model.pulldown_ohm == pytest.approx(1 / (1 / 50 + 1e-4), rel=1e-4)
    assert model.pullup_ohm == pytest.approx(1 / (1 / 50 - 1e-4), rel=1e-4)
    assert model.c_comp == pytest.approx(0.3e-12, rel=1e-3)
    # the 45 ohm table is the one taken, its step 200 ps in
    low = 0.665 * 50 / 95
    assert model.rising.fixture_ohm == 45.0 and model.rising.fixture_v == pytest.approx(0.665)
    assert model.rising.volts[0] == pytest.approx(low, abs=1e-4)
    assert model.falling.volts[-1] == pytest.approx(low, abs=1e-4)
    assert driver.half_crossing(model.rising.time, (model.rising.volts - low) / (0.665 - low)) == pytest.approx(205e-12, abs=0.5e-12)
    with pytest.raises(driver.IbisError):
        driver.read_driver("tt", path)


def test_three_corner_file_puts_each_corner_in_its_column(tmp_path):
    runs = [known(FF, ohm=35.0), known(TT, ohm=40.0), known(SS, ohm=45.0)]
    path = ibis_gen.write_file(runs, tmp_path / "three.ibs")
    assert "Corners by column: typ tt, min ss, max ff" in path.read_text()
    for name, ohm, vdd in (("tt", 40.0, 0.70), ("ss", 45.0, 0.665), ("ff", 35.0, 0.735)):
        model = driver.read_driver(name, path)
        assert model.vdd == pytest.approx(vdd)
        assert model.pulldown_ohm == pytest.approx(1 / (1 / ohm + 1e-4), rel=1e-4)
    with pytest.raises(ValueError):
        ibis_gen.write_file([known(TT), known(TT), known(SS)], tmp_path / "twice.ibs")
    with pytest.raises(ValueError):
        ibis_gen.write_file([known(TT), known(SS)], tmp_path / "two.ibs")


def test_corner_tables_survive_json(tmp_path):
    original = known(FF)
    again = ibis_gen.Characterisation.from_json(json.loads(json.dumps(original.to_json())))
    assert again.corner == FF and again.pu_code == 27
    assert np.array_equal(again.tables["pullup"], original.tables["pullup"])
    assert np.array_equal(again.rising[1], original.rising[1])
    garbled = original.to_json()
    del garbled["tables"]["odt"]
    with pytest.raises(ValueError):
        ibis_gen.Characterisation.from_json(garbled)
    with pytest.raises(ValueError):
        ibis_gen.Characterisation.from_json({"corner": {}})


def test_missing_or_garbled_corner_file_fails(tmp_path):
    path = ibis_gen.write_file([known(TT)], tmp_path / "tt.ibs")
    text = path.read_text()
    with pytest.raises(FileNotFoundError):
        driver.read_driver("tt", tmp_path / "missing.ibs")
    broken = tmp_path / "broken.ibs"
    for damaged in (text.replace("Corners by column: typ tt", ""),
                    text.replace("Corners by column: typ tt", "Corners by column: mid tt"),
                    text.replace("[Model] dq_odt", "[Model] dq_other"),
                    text.replace("[Pulldown]", "[Pulldown]\n0.1 oops", 1),
                    text[:len(text) // 2]):
        broken.write_text(damaged)
        with pytest.raises(driver.IbisError):
            driver.read_driver("tt", broken)


def test_corner_decks_take_the_signoff_header_and_cells(tmp_path):
    corner_header = header(tmp_path / "tt.spice")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt BUFx2_ASAP7_75t_R A Y VDD VSS\n.ends\n")
    text, _ = ibis_gen.edge_deck(corner_header, [cells, ibis_gen.PARENT], 27, 28, "edge.txt", 45.0)
    assert f".include {corner_header}" in text and f".include {cells}" in text and ".param wire=1" in text
    assert "Rfixture pin fixture 45" in text
    with pytest.raises(ValueError):
        ibis_gen.edge_deck(corner_header, [ibis_gen.PARENT], 27, 28, "edge.txt")
    text = ibis_gen.deck_head("t", header(tmp_path / "wire2.spice", wire=2), [cells])
    assert ".param wire=1" not in "\n".join(text)


def test_model_takes_the_file_that_the_block_figures_name(tmp_path):
    import matched_strobe.model as model

    path = ibis_gen.write_file([known(TT, ohm=50.0)], tmp_path / "tt.ibs")
    assert model.ibis_driver({"corner": "tt", "ibis_file": str(path)}).pulldown_ohm == pytest.approx(
        1 / (1 / 50 + 1e-4), rel=1e-4)
    assert model.ibis_driver({"corner": "tt"}).pulldown_ohm < 45
    with pytest.raises(FileNotFoundError):
        model.ibis_driver({"corner": "tt", "ibis_file": str(tmp_path / "missing.ibs")})
