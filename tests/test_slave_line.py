import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "testbenches"))

import slave_line_check as check  # noqa: E402

PS = 1e-12


def straight_line(d0=40.0, lsb=0.75):
    """{code: seconds} of an ideal line over the swept codes."""
    return {code: (d0 + lsb * code) * PS for code in check.sweep_codes()}


# codes and bits

def test_sweep_codes_cover_taps_and_pairs():
    codes = check.sweep_codes((16, 25))
    assert len(codes) == 32 + 2 * 15
    assert codes[0] == 0 and codes[-1] == 496
    assert all(code in codes for code in range(256, 273))
    assert all(code in codes for code in range(400, 417))
    assert 257 in codes and 241 not in codes


def test_pair_without_upper_tap_fails():
    with pytest.raises(ValueError):
        check.sweep_codes((31,))


def test_weights_follow_coarse_parity():
    # fine 3: three odd-input units at an even coarse code, thirteen at an odd one
    even = check.line_bits(16, 3)
    odd = check.line_bits(17, 3)
    assert even[:6] == [0, 0, 0, 0, 1, 0] and sum(even[6:]) == 3
    assert odd[:6] == [1, 0, 0, 0, 1, 0] and sum(odd[6:]) == 13


def test_clamped_code_bits():
    bits = check.line_bits(63, 0)
    assert bits[:6] == [1] * 6 and sum(bits[6:]) == 16
    assert sum(check.line_bits(32, 0)[6:]) == 0


@pytest.mark.parametrize("coarse, fine", [(64, 0), (-1, 0), (3, 16)])
def test_code_out_of_range_fails(coarse, fine):
    with pytest.raises(ValueError):
        check.line_bits(coarse, fine)


# line figures

def test_straight_line_figures():
    figures, failures = check.line_figures(straight_line(d0=40.0, lsb=0.75))
    assert failures == []
    assert figures["d0_ps"] == pytest.approx(40.0)
    assert figures["stage_ps"] == pytest.approx(12.0)
    assert figures["lsb_ps"] == pytest.approx(0.75)
    assert figures["fine_step_max_ps"] == pytest.approx(0.75)
    assert figures["top_ps"] == pytest.approx(40.0 + 0.75 * 496)


def test_stage_doubles_with_lsb():
    figures, _ = check.line_figures(straight_line(lsb=1.5))
    assert figures["stage_ps"] == pytest.approx(24.0)


def test_swapped_fine_codes_are_not_monotonic():
    delay = straight_line()
    delay[260], delay[261] = delay[261], delay[260]
    _, failures = check.line_figures(delay)
    assert any("260 -> 261" in text and "not monotonic" in text for text in failures)


def test_falling_line_fails():
    delay = {code: -value for code, value in straight_line().items()}
    _, failures = check.line_figures(delay)
    assert failures


def test_repeated_tap_fails():
    # coarse 10 selects the tap of coarse 9
    delay = straight_line()
    delay[160] = delay[144]
    _, failures = check.line_figures(delay)
    assert any("coarse step 144 -> 160" in text for text in failures)


def test_skipped_tap_fails():
    # from coarse 11 on the line is one stage long
    delay = {code: value + (12.0 * PS if code >= 176 else 0) for code, value in straight_line().items()}
    _, failures = check.line_figures(delay)
    assert any("coarse step 160 -> 176" in text for text in failures)


def test_fine_step_above_a_stage_fails():
    # a tap changes under weight at 405 -> 406 in the odd-to-even pair
    delay = {code: value + (20.0 * PS if code >= 406 else 0) for code, value in straight_line().items()}
    _, failures = check.line_figures(delay)
    assert any("fine step 405 -> 406" in text and "above one stage" in text for text in failures)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_worst_fine_step_in_either_pair(first, second):
    delay = straight_line()
    for code, extra in ((262, first), (410, second)):
        for later in [c for c in delay if c > code]:
            delay[later] += extra * PS
    figures, _ = check.line_figures(delay)
    assert figures["fine_step_max_ps"] == pytest.approx(0.75 + max(first, second))


@pytest.mark.parametrize("first, second", [(0.5, 1.0), (1.0, 0.5)])
def test_least_coarse_step_in_either_order(first, second):
    delay = straight_line()
    for code, less in ((32, first), (320, second)):
        for later in [c for c in delay if c >= code]:
            delay[later] -= less * PS
    figures, _ = check.line_figures(delay)
    assert figures["coarse_step_min_ps"] == pytest.approx(12.0 - max(first, second))


def test_missing_code_fails():
    delay = straight_line()
    del delay[400]
    with pytest.raises(ValueError, match="400"):
        check.line_figures(delay)


def test_non_finite_delay_fails():
    delay = straight_line()
    delay[48] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        check.line_figures(delay)


def test_empty_delays_fail():
    with pytest.raises(ValueError):
        check.line_figures({})


def test_garbled_delay_fails():
    delay = straight_line()
    delay[0] = "forty"
    with pytest.raises(ValueError):
        check.line_figures(delay)


# clamp

def test_clamp_on_top_taps_passes():
    delay = straight_line()
    clamped = {33: delay[496], 63: delay[496], 32: delay[480]}
    assert check.clamp_failures(clamped, delay, 12.0) == []


def test_clamp_on_wrong_tap_fails():
    # coarse 47 left unclamped would select a tap 16 stages on; here it lands one tap low
    delay = straight_line()
    clamped = {47: delay[480], 32: delay[480]}
    failures = check.clamp_failures(clamped, delay, 12.0)
    assert len(failures) == 1 and "coarse 47" in failures[0]


def test_clamp_even_code_on_odd_tap_fails():
    delay = straight_line()
    failures = check.clamp_failures({32: delay[496]}, delay, 12.0)
    assert len(failures) == 1 and "coarse 30" in failures[0]


def test_clamp_case_below_top_is_refused():
    delay = straight_line()
    with pytest.raises(ValueError):
        check.clamp_failures({31: delay[496]}, delay, 12.0)


def test_no_clamp_cases_fail():
    with pytest.raises(ValueError):
        check.clamp_failures({}, straight_line(), 12.0)


# comparison

def test_difference_sign():
    slave = straight_line(d0=37.0)
    master = straight_line(d0=40.0)
    difference = check.differences(slave, master, [0, 496])
    assert difference[0] == pytest.approx(-3.0)
    assert difference[496] == pytest.approx(-3.0)
    assert check.differences(master, slave, [0])[0] == pytest.approx(3.0)


def test_difference_with_missing_master_code_fails():
    master = straight_line()
    del master[16]
    with pytest.raises(ValueError):
        check.differences(straight_line(), master, [0, 16])
