import pytest

from bench import crossed


def test_only_keeps_the_list_order():
    picked = crossed.pick(crossed.CROSSINGS, ["ss_fast_passives", "ss_cold_high"])
    assert [crossing[0] for crossing in picked] == ["ss_cold_high", "ss_fast_passives"]


def test_no_name_is_every_crossing():
    assert crossed.pick(crossed.CROSSINGS, []) == crossed.CROSSINGS


def test_unknown_crossing_stops():
    with pytest.raises(SystemExit, match="nokit_cold"):
        crossed.pick(crossed.CROSSINGS, ["tt_hot_low", "nokit_cold"])
