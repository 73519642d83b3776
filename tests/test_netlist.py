import re
from pathlib import Path

import pytest

from matched_strobe import netlist

ROOT = Path(__file__).resolve().parents[1]

INVERTER = """.subckt inverter in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2
Np out in vdd vdd pmos_rvt l=20n nfin=3
Cw out vss 0.15f
.ends
"""


def merged(body, cells=INVERTER, tmp=None):
    return netlist.merge("* title\n" + cells + body + "\n.end\n", tmp or ".")


def devices(text):
    return [line for line in text.splitlines() if line[:2].lower() in ("n.", "r.", "c.")]


def multiplier(line):
    found = re.search(r"\bm=(\S+)", line)
    return float(found[1]) if found else 1.0


@pytest.mark.parametrize("copies", [2, 3])
def test_copies_on_the_same_nets_become_one_device(copies):
    body = "\n".join(f"Xinv{index} a y vdd 0 inverter" for index in range(copies))
    result = merged(body)
    lines = devices(result.text)
    assert result.devices == 3 * copies
    assert result.simulated == 3
    assert sorted(multiplier(line) for line in lines) == [copies] * 3
    assert not any(line.lower().startswith("xinv") for line in result.text.splitlines())


def test_copies_with_their_own_outputs_merge_with_the_output_nets():
    body = "Xinv0 a y0 vdd 0 inverter\nXinv1 a y1 vdd 0 inverter\nXinv2 a y2 vdd 0 inverter\n"
    cells = INVERTER + """.subckt fanout in out vdd vss
Xinv0 in y0 vdd vss inverter
Xinv1 in y1 vdd vss inverter
Xinv2 in y2 vdd vss inverter
Xload0 y0 out vdd vss inverter
Xload1 y1 out vdd vss inverter
Xload2 y2 out vdd vss inverter
.ends
"""
    result = merged(body.replace("Xinv0 a y0 vdd 0 inverter\nXinv1 a y1 vdd 0 inverter\nXinv2 a y2 vdd 0 inverter\n",
                                 "Xfan a z vdd 0 fanout\n"), cells)
    # the first rank's outputs are one net, and the wire capacitors on it are summed
    assert result.devices == 18
    assert result.simulated == 6
    assert all(multiplier(line) == 3 for line in devices(result.text))


def test_an_existing_multiplier_is_multiplied():
    cells = ".subckt leg g d s\nNl d g s s nmos_rvt l=20n nfin=6 m=11\nRl d s 100\n.ends\n"
    result = merged("Xleg0 a b 0 leg\nXleg1 a b 0 leg", cells)
    assert sorted(multiplier(line) for line in devices(result.text)) == [2, 22]


def test_a_copy_on_another_net_is_not_merged():
    result = merged("Xinv0 a y vdd 0 inverter\nXinv1 a z vdd 0 inverter")
    assert result.simulated == 6
    assert all(multiplier(line) == 1 for line in devices(result.text))


def test_a_copy_with_another_parameter_keeps_that_device():
    cells = INVERTER + INVERTER.replace("inverter", "inverter_wide").replace("nfin=3", "nfin=4")
    result = merged("Xinv0 a y vdd 0 inverter\nXinv1 a y vdd 0 inverter_wide", cells)
    pull_ups = [line for line in devices(result.text) if "pmos" in line]
    assert sorted(re.search(r"nfin=(\d)", line)[1] for line in pull_ups) == ["3", "4"]
    assert all(multiplier(line) == 1 for line in pull_ups)
    assert result.simulated == 4


def test_devices_with_their_own_mismatch_never_merge():
    cells = INVERTER.replace("nfin=2", "nfin=2 delvtrand=0.01")
    cells += cells.replace("inverter", "inverter_same")
    result = merged("Xinv0 a y vdd 0 inverter\nXinv1 a y vdd 0 inverter_same", cells)
    mismatched = [line for line in devices(result.text) if "delvtrand" in line]
    assert len(mismatched) == 2 and all(multiplier(line) == 1 for line in mismatched)
    assert result.simulated == 4


def test_a_symmetric_latch_keeps_both_sides():
    cells = INVERTER + ".subckt latch vdd vss\nXa p q vdd vss inverter\nXb q p vdd vss inverter\n.ends\n"
    result = merged("Xlatch vdd 0 latch", cells)
    assert result.simulated == 6


def test_a_net_the_deck_reads_stays_whole():
    cells = INVERTER + """.subckt pair in out vdd vss
Xa in mid_a vdd vss inverter
Xb in mid_b vdd vss inverter
Xc mid_a out vdd vss inverter
Xd mid_b out vdd vss inverter
.ends
"""
    free = merged("Xpair a y vdd 0 pair", cells)
    read = merged("Xpair a y vdd 0 pair\n.control\nsave v(xpair.mid_b)\n.endc", cells)
    assert free.simulated == 6
    # only the last rank's wire capacitors, both on the output, stay merged
    assert read.simulated == 11
    assert "xpair.mid_b" in read.text


def test_six_enabled_segments_of_a_driver_become_one(tmp_path):
    files = "\n".join(f".include {ROOT / 'spice' / name}.sp" for name in ("pod_driver", "predriver", "pod_segment",
                                                                           "zq_code"))
    controls = " ".join(["oe", "odt"] + ["enable"] * 6)
    codes = " ".join(f"pu{bit}" for bit in range(6)) + " " + " ".join(f"pd{bit}" for bit in range(6))
    body = f"Xdriver data {controls} {codes} pad vdd vddq 0 pod_driver"
    result = netlist.merge(f"* driver\n{files}\n{body}\n.end\n", tmp_path)
    segment = [line for line in devices(result.text) if ".xsegment" in line]
    assert segment and all(".xsegment0." in line for line in segment)
    assert all(multiplier(line) % 6 == 0 for line in segment)
    # 732 transistors of which the six segments and predriver slices leave one sixth, with 146 distinct
    # where the code bits share their level nets, as in the lane
    assert result.transistors == 732 and result.transistors_simulated < 732 / 4
    lane = f"Xdriver data high low {'high ' * 6}{'low high low high high low ' * 2}pad vdd vddq 0 pod_driver"
    shared = netlist.merge(f"* driver\n{files}\n{lane}\n.end\n", tmp_path)
    assert (shared.transistors, shared.transistors_simulated) == (732, 146)

    # two segments disabled: two groups
    odt = body.replace(" ".join(["enable"] * 6), " ".join(["enable"] * 4 + ["off"] * 2))
    split = netlist.merge(f"* driver\n{files}\n{odt}\n.end\n", tmp_path)
    groups = {re.search(r"\.xsegment(\d)\.", line)[1] for line in devices(split.text) if ".xsegment" in line}
    assert groups == {"0", "4"}


def test_a_garbled_instance_fails():
    with pytest.raises(netlist.NetlistError):
        merged("Xinv0 a y vdd inverter")
    with pytest.raises(netlist.NetlistError):
        merged("Xinv0 a y vdd 0 inverter", INVERTER.replace("nfin=3", "nfin={3"))
    with pytest.raises(netlist.NetlistError):
        merged("Xinv0 a y vdd 0 inverter", INVERTER.replace(".ends\n", ""))


def test_a_deck_without_instances_is_unchanged():
    deck = "* plain\nR1 a 0 100\nV1 a 0 1\n.end\n"
    result = netlist.merge(deck, ".")
    assert result.text == deck and result.simulated == 0


def test_nets_between_instances_kept_whole_stay_apart():
    cells = """.subckt line a b
.param z0=45
Rline a b {z0}
.ends
.subckt chain in out
Xfirst in mid line
Xsecond mid mid2 line
Xthird mid2 out line
.ends
"""
    result = merged("Xchain a y chain", cells)
    kept = [line for line in result.text.splitlines() if line.startswith("xchain.")]
    assert kept == ["xchain.xfirst a xchain.mid line", "xchain.xsecond xchain.mid xchain.mid2 line",
                    "xchain.xthird xchain.mid2 y line"]
