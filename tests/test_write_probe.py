import numpy as np
import pytest

from bench import lane, stimulus, write_probe
from matched_strobe.measure import prbs

LOG = """block_decks = 14
train_us = 5.42
code_zq_pu = 26
code_zq_pd = 25
code_vref = 30
code_trim_rise = -2
code_trim_fall = 1
code_master = 276
code_k = 96
code_kw = 58
cpu_seconds = 361.54
"""


def test_codes_come_from_the_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    codes = write_probe.logged_codes(path)
    assert (codes.zq_pu, codes.zq_pd, codes.trim_rise, codes.trim_fall) == (26, 25, -2, 1)
    assert codes.write_slave == (3 * 276 + 2) // 4 - 58


def test_a_log_without_every_code_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG.replace("code_kw = 58\n", ""))
    with pytest.raises(ValueError, match="code_kw"):
        write_probe.logged_codes(path)


def test_patterns_hold_only_bits():
    assert write_probe.pattern_bits("0110") == [0, 1, 1, 0]
    for garbled in ("01a0", "", "0 1"):
        with pytest.raises(ValueError):
            write_probe.pattern_bits(garbled)


def test_ideal_supplies_short_both_package_branches():
    text = "\n".join(["* deck", *write_probe.PACKAGE_LINES, "Xdecap_vdd0 vdd 0 decap", ".end"])
    ideal = write_probe.ideal_supplies(text)
    assert "package_supply" not in ideal
    assert "Vpackage_vdd vdd_board vdd 0" in ideal and "Vpackage_vddq vddq_board vddq 0" in ideal
    assert "Xdecap_vdd0 vdd 0 decap" in ideal
    with pytest.raises(ValueError, match="Xpackage_vddq"):
        write_probe.ideal_supplies(text.replace(write_probe.PACKAGE_LINES[1], ""))


def test_write_deck_needs_as_many_bits_as_planned(tmp_path):
    plan = lane.Plan(16, 1, 0.7)
    codes = lane.Codes(zq_pu=26, zq_pd=26, vref=30, trim_rise=0, trim_fall=0, master=276, k=96, kw=58)
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.param vdd=0.7 wire=1\n")
    cells.write_text(".subckt BUFx2_ASAP7_75t_R vss vdd a y\n.ends\n")
    with pytest.raises(ValueError, match="15 data bits"):
        lane.write_deck(tmp_path, header, cells, plan, codes, data=[1] * 15)
    assert "Xdq_driver" in lane.write_deck(tmp_path, header, cells, plan, codes, data=[0, 1] * 8)


@pytest.mark.parametrize("low, high", [(0.30, 0.70), (0.35, 0.62)])
def test_transistor_eye_of_a_clean_stream_is_its_swing(low, high):
    plan = lane.Plan(32, 2, 0.7)
    bits = prbs.prbs7(plan.bits, lane.SEEDS["dq"])
    first_bit = lane.stream_start(plan) + 700e-12
    points = stimulus.nrz_pwl(bits, lane.UI, first_bit, low, high, 30e-12, idle=1)
    time = np.arange(0.0, plan.stop, 1e-12)
    opening = write_probe.transistor_eye({"time": time, "v(dram_dq)": np.interp(time, *zip(*points))}, bits, plan)
    assert opening.height_v == pytest.approx(high - low, abs=1e-3)
    assert opening.centre == pytest.approx(first_bit + lane.UI / 2, abs=3e-12)
