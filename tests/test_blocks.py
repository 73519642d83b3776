import numpy as np
import pytest

from bench import blocks
from bench.deck import TOP_CODE


# edge following

def test_follow_edges_known_delays():
    inputs = np.array([0.0, 250e-12, 500e-12])
    outputs = inputs + np.array([300e-12, 301e-12, 299e-12])
    delays = blocks.follow_edges(inputs, outputs, 300e-12, 40e-12)
    assert delays == pytest.approx([300e-12, 301e-12, 299e-12], abs=1e-18)


def test_follow_edges_skips_the_edge_of_the_cycle_before():
    # delay longer than the period: the first output after each input belongs to the input before
    inputs = np.arange(4) * 250e-12
    outputs = inputs + 400e-12
    assert blocks.follow_edges(inputs, outputs, 400e-12, 40e-12) == pytest.approx([400e-12] * 4, abs=1e-18)


def test_follow_edges_missing_output_fails():
    with pytest.raises(blocks.MeasurementError):
        blocks.follow_edges([0.0, 250e-12], [100e-12], 100e-12, 40e-12)
    with pytest.raises(ValueError):
        blocks.follow_edges([0.0], [100e-12], -1.0, 40e-12)


# line table

def test_line_table_interpolates_between_measured_codes():
    table = blocks.line_table({0: 50e-12, 16: 62e-12, TOP_CODE: 600e-12})
    assert len(table) == TOP_CODE + 1
    assert table[0] == pytest.approx(50.0)
    assert table[8] == pytest.approx(56.0)
    assert table[16] == pytest.approx(62.0)
    assert table[-1] == pytest.approx(600.0)


@pytest.mark.parametrize("points", [{0: 50e-12}, {16: 1e-12, TOP_CODE: 2e-12}, {0: 50e-12, TOP_CODE: float("nan")},
                                    {0: 600e-12, TOP_CODE: 50e-12}, {0: 50e-12, TOP_CODE + 1: 1e-12, TOP_CODE: 2e-10}])
def test_line_table_rejects_bad_points(points):
    with pytest.raises((blocks.MeasurementError, ValueError)):
        blocks.line_table(points)


def test_tap_estimates_follow_tap_lag():
    taps = {"code0": 54e-12, "top": 594e-12, "taps": [10e-12 + 11.5e-12 * tap for tap in range(48)]}
    estimates = blocks.tap_estimates(taps)
    assert estimates[16] == pytest.approx(65.5e-12)
    assert estimates[16 * 45] == pytest.approx(54e-12 + 45 * 11.5e-12)
    assert 16 * 46 not in estimates and 0 not in estimates


# detector flip search

def flip_at(code):
    reads = []

    def read(trial):
        reads.append(trial)
        return int(trial < code)

    return read, reads


@pytest.mark.parametrize("flip, start", [(263, 260), (263, 270), (263, 263), (1, 40), (TOP_CODE, 700)])
def test_lowest_zero_finds_the_flip_from_either_side(flip, start):
    read, reads = flip_at(flip)
    assert blocks.lowest_zero(read, start) == flip
    assert len(set(reads)) <= 2 * int(np.log2(abs(flip - start) + 2)) + 3


def test_lowest_zero_short_from_a_good_start():
    read, reads = flip_at(300)
    assert blocks.lowest_zero(read, 300) == 300
    assert len(set(reads)) == 2


def test_lowest_zero_out_of_range_fails():
    with pytest.raises(blocks.MeasurementError):
        blocks.lowest_zero(lambda code: 0, 100)
    with pytest.raises(blocks.MeasurementError):
        blocks.lowest_zero(lambda code: 1, 100)
    with pytest.raises(blocks.MeasurementError):
        blocks.lowest_zero(lambda code: 0.5, 100)


# step point of a decision row

def test_step_point_known_answer():
    assert blocks.step_point([1, 2, 3, 4], [0, 0, 1, 1]) == pytest.approx(2.5)
    assert blocks.step_point([1, 2, 3, 4], [0, 0.5, 1, 1]) == pytest.approx(2.0)
    assert blocks.step_point([-4e-3, 0, 4e-3, 8e-3], [0, 0, 0, 1]) == pytest.approx(6e-3)


@pytest.mark.parametrize("decisions", [[1, 1, 0, 0], [0, 0, 0, 0], [1, 1, 1, 1], [0, 1, 0, 1], [0, 0.7, 1, 1]])
def test_step_point_rejects_rows_without_one_step(decisions):
    with pytest.raises(blocks.MeasurementError):
        blocks.step_point([1, 2, 3, 4], decisions)


def test_step_point_rejects_unordered_positions():
    with pytest.raises(blocks.MeasurementError):
        blocks.step_point([1, 3, 2, 4], [0, 0, 1, 1])
    with pytest.raises(blocks.MeasurementError):
        blocks.step_point([1, 2, 3], [0, 1])


def test_decision_reads_q_against_qb():
    assert blocks.decision(0.7, 0.0, 0.7) == 1.0
    assert blocks.decision(0.0, 0.7, 0.7) == 0.0
    assert blocks.decision(0.4, 0.3, 0.7) == 0.5


# strobe path crossings

def strobe_table(delay_t, delay_c, vdd=0.7):
    time = np.arange(0, 2e-9, 0.5e-12)
    period = 250e-12

    def square(start):
        phase = ((time - start) % period) / period
        return np.where((time >= start) & (phase < 0.5), vdd, 0.0)

    dqs_t = square(200e-12)
    dqs_c = np.where(time >= 200e-12, vdd - dqs_t, vdd)
    return {"time": time, "v(dqs_t)": dqs_t, "v(dqs_c)": dqs_c,
            "v(strobe_t)": square(200e-12 + delay_t), "v(strobe_c)": square(325e-12 + delay_c)}


def test_crossing_delays_known_answer():
    found = blocks.crossing_delays(strobe_table(130e-12, 120e-12), 0.7)
    assert found["strobe_t"] == pytest.approx(130e-12, abs=1e-12)
    assert found["strobe_c"] == pytest.approx(120e-12, abs=1e-12)
    swapped = blocks.crossing_delays(strobe_table(120e-12, 130e-12), 0.7)
    assert swapped["strobe_t"] == pytest.approx(120e-12, abs=1e-12)


def test_crossing_delays_longer_than_a_period():
    found = blocks.crossing_delays(strobe_table(310e-12, 300e-12), 0.7)
    assert found["strobe_t"] == pytest.approx(310e-12, abs=1e-12)


def test_crossing_delays_skip_the_early_edges():
    table = strobe_table(130e-12, 120e-12)
    late = strobe_table(140e-12, 110e-12)
    # from the fifth edge of each direction on, strobe_t comes 10 ps later and strobe_c 10 ps earlier;
    # each splice falls where both versions are low
    cut_t, cut_c = 200e-12 + 4 * 250e-12 + 70e-12, 325e-12 + 4 * 250e-12 + 55e-12
    table["v(strobe_t)"] = np.where(table["time"] < cut_t, table["v(strobe_t)"], late["v(strobe_t)"])
    table["v(strobe_c)"] = np.where(table["time"] < cut_c, table["v(strobe_c)"], late["v(strobe_c)"])
    found = blocks.crossing_delays(table, 0.7, measured=2, skip=4)
    assert found["strobe_t"] == pytest.approx(140e-12, abs=1e-12)
    assert found["strobe_c"] == pytest.approx(110e-12, abs=1e-12)
    early = blocks.crossing_delays(table, 0.7, measured=2, skip=1)
    assert early["strobe_t"] == pytest.approx(130e-12, abs=1e-12)
    with pytest.raises(blocks.MeasurementError):
        blocks.crossing_delays(table, 0.7, measured=4, skip=4)


def test_channel_strobe_drives_through_the_channel():
    lines = blocks.channel_strobe(0.7, 200e-12, 8)
    text = "\n".join(lines)
    for side in "tc":
        assert f"Xchannel_dqs_{side} dqs_{side} dram_dqs_{side} channel_single" in text
        assert f"Xpad_dqs_{side} dqs_{side} dqs_{side}_core vdd vddq 0 pad" in text
        assert f"Rodt_dqs_{side} dqs_{side}_core vddq 120" in text
    # DQS_t idles low and DQS_c high, before the first edge and after the last cycle
    source_t = next(line for line in lines if line.startswith("Bdqs_t_src"))
    source_c = next(line for line in lines if line.startswith("Bdqs_c_src"))
    assert source_t.endswith(": 0") and source_c.endswith(": {vdd}")
    assert "time < 2.2e-09" in source_t


def test_crossing_delays_without_edges_fails():
    table = strobe_table(130e-12, 120e-12)
    table["v(strobe_c)"] = np.zeros_like(table["time"])
    with pytest.raises(blocks.MeasurementError):
        blocks.crossing_delays(table, 0.7)


# Vref log and code bits

def test_parse_vref_reads_every_code():
    log = "\n".join(f"vref_code {code} {0.35 + 0.005 * code:.6g}" for code in reversed(range(64)))
    volts = blocks.parse_vref("Circuit: vref\n" + log + "\nNote: done\n")
    assert volts[0] == pytest.approx(0.35) and volts[63] == pytest.approx(0.665)
    assert len(volts) == 64


@pytest.mark.parametrize("log", ["", "vref_code 0 0.35\n", "\n".join(f"vref_code {c % 63} 0.4" for c in range(64)),
                                 "\n".join(f"vref_code {c} nan?" for c in range(64))])
def test_parse_vref_garbled_fails(log):
    with pytest.raises((blocks.MeasurementError, ValueError)):
        blocks.parse_vref(log)


def test_code_bits():
    assert blocks.vref_bits(37) == [1, 0, 1, 0, 0, 1]
    assert blocks.trim_bits(5) == [1, 0, 1, 0, 0]
    assert blocks.trim_bits(-5) == [1, 0, 1, 0, 1]
    for bad in (64, -1):
        with pytest.raises(ValueError):
            blocks.vref_bits(bad)
    with pytest.raises(ValueError):
        blocks.trim_bits(16)
    with pytest.raises(TypeError):
        blocks.trim_bits(1.0)


# shared dict

def results(**changes):
    found = {"line_delay_ps": [50.0] * (TOP_CODE + 1), "slave_delay_ps": [49.0] * 497, "detector_flip_code": 263, "strobe_insertion_ps": 150.0,
             "write_insertion_ps": 140.0, "write_dq_lag_ps": 150.0, "zq_pu_ohm": [240.0] * 64, "zq_pd_ohm": [240.0] * 64,
             "odt_ohm": [240.0] * 64, "vref_v": [0.5] * 64, "trim_mv": [0.0] * 31, "slicer_offset_mv": 0.0, "dcd_ps": 1.5}
    return found | changes


def test_interface_keys():
    blocks_dict = blocks.interface(results(), "tt", 0.7, "test")
    assert list(blocks_dict) == blocks.INTERFACE + ["fine_step_ps"]
    assert isinstance(blocks_dict["detector_flip_code"], int)


@pytest.mark.parametrize("name, value", [("trim_mv", [0.0] * 30), ("vref_v", [0.5] * 63 + [float("nan")]),
                                         ("line_delay_ps", [50.0] * TOP_CODE), ("dcd_ps", -1.0),
                                         ("dcd_ps", float("nan"))])
def test_interface_rejects_wrong_lengths(name, value):
    with pytest.raises(blocks.MeasurementError):
        blocks.interface(results(**{name: value}), "tt", 0.7, "test")


def test_interface_missing_figure_fails():
    found = results()
    del found["write_insertion_ps"]
    with pytest.raises(KeyError):
        blocks.interface(found, "tt", 0.7, "test")


def test_interface_carries_the_duty_cycle_distortion():
    assert blocks.interface(results(dcd_ps=6.5), "tt", 0.7, "test")["dcd_ps"] == 6.5
    found = results()
    del found["dcd_ps"]
    with pytest.raises(KeyError):
        blocks.interface(found, "tt", 0.7, "test")


# duty-cycle distortion

def test_rise_less_fall_known_answer_and_sign():
    late_rise = {"strobe_insertion_rise_ps": 169.4, "strobe_insertion_fall_ps": 159.1}
    assert blocks.rise_less_fall(late_rise) == pytest.approx(10.3)
    swapped = {"strobe_insertion_rise_ps": 159.1, "strobe_insertion_fall_ps": 169.4}
    assert blocks.rise_less_fall(swapped) == pytest.approx(-10.3)


@pytest.mark.parametrize("found", [{"strobe_insertion_rise_ps": 160.0}, {"strobe_insertion_fall_ps": 160.0},
                                   {"strobe_insertion_rise_ps": 160.0, "strobe_insertion_fall_ps": float("nan")},
                                   {"strobe_insertion_rise_ps": None, "strobe_insertion_fall_ps": 160.0},
                                   {"strobe_insertion_rise_ps": "160", "strobe_insertion_fall_ps": 160.0}])
def test_rise_less_fall_missing_or_garbled_input_fails(found):
    with pytest.raises(blocks.MeasurementError):
        blocks.rise_less_fall(found)


# ODT sweep deck

SWEEP = """* pod_segment code sweep
Vpad_pu pad_pu 0 pwl(0 0 1e-10 {0.5*vdd})
Vpad_pd pad_pd 0 pwl(0 0 1e-10 {0.5*vdd})
Xpull_up low low pu_bit0 pad_pu vdd vddq 0 pod_segment
Xpull_down high high pd_bit0 pad_pd vdd vddq 0 pod_segment
.control
let pu_ohm = (v(vddq) - v(pad_pu)) / i(vpad_pu)
let pd_ohm = v(pad_pd) / -i(vpad_pd)
wrdata sweep.txt pu_ohm pd_ohm
.endc
.end
"""


def test_odt_sweep_deck_adds_a_segment_at_three_quarters():
    deck = blocks.odt_sweep_deck(SWEEP)
    assert "Vpad_odt pad_odt 0 pwl(0 0 1e-10 {0.75*vdd})" in deck
    assert "Xodt low low pu_bit0 pad_odt vdd vddq 0 pod_segment" in deck
    assert "let odt_ohm = (v(vddq) - v(pad_odt)) / i(vpad_odt)" in deck
    assert "wrdata sweep.txt pu_ohm pd_ohm odt_ohm" in deck
    assert deck.count("Xpull_up") == 1 and "Xpull_down high high pd_bit0 pad_pd" in deck


@pytest.mark.parametrize("change", [("Xpull_up low", "Xup low"), ("{0.5*vdd})\nVpad_pd", "{0.6*vdd})\nVpad_pd"),
                                    ("wrdata", "print")])
def test_odt_sweep_deck_garbled_fails(change):
    with pytest.raises(blocks.MeasurementError):
        blocks.odt_sweep_deck(SWEEP.replace(*change))


# slave table

def test_slave_table_moves_the_master_table():
    master = 50.0 + 0.7 * np.arange(TOP_CODE + 1)
    slave = blocks.slave_table(master, 49.0, 50.0)
    assert len(slave) == blocks.SLAVE_TOP_CODE + 1
    assert slave[0] == pytest.approx(49.0)
    assert slave[-1] == pytest.approx(49.0 + 0.7 * blocks.SLAVE_TOP_CODE)
    assert blocks.slave_table(master, 52.0, 50.0)[0] == pytest.approx(52.0)


@pytest.mark.parametrize("master, slave, code0", [(np.ones(TOP_CODE), 49.0, 50.0), (np.ones(TOP_CODE + 1), -1.0, 50.0),
                                                  (np.ones(TOP_CODE + 1), 49.0, float("nan")),
                                                  (np.full(TOP_CODE + 1, np.nan), 49.0, 50.0)])
def test_slave_table_rejects_bad_input(master, slave, code0):
    with pytest.raises(blocks.MeasurementError):
        blocks.slave_table(master, slave, code0)


# line delay between two nodes

def square(time, start, period=250e-12, vdd=0.7):
    phase = ((time - start) % period) / period
    return np.where((time >= start) & (phase < 0.5), vdd, 0.0)


def test_line_delay_known_answer_and_skips_the_first_edge():
    time = np.arange(0, 2e-9, 0.5e-12)
    line_in = square(time, 200e-12)
    line_out = square(time, 254e-12)
    # a first output edge from idle that comes late must not count
    line_out[(time >= 254e-12) & (time < 270e-12)] = 0.0
    assert blocks.line_delay(time, line_in, line_out, 0.35) == pytest.approx(54e-12, abs=0.5e-12)
    early = square(time, 230e-12)
    assert blocks.line_delay(time, line_in, early, 0.35) == pytest.approx(30e-12, abs=0.5e-12)


def test_line_delay_missing_edges_fails():
    time = np.arange(0, 2e-9, 0.5e-12)
    with pytest.raises(blocks.MeasurementError):
        blocks.line_delay(time, square(time, 200e-12), np.zeros_like(time), 0.35)
    with pytest.raises(blocks.MeasurementError):
        blocks.line_delay(time, np.zeros_like(time), square(time, 200e-12), 0.35)


# write path crossings

def test_write_delays_known_answer():
    launches = np.array([1000e-12, 1125e-12, 1250e-12])
    crossings = launches + np.array([201e-12, 199e-12, 200e-12])
    delays = blocks.write_delays(launches, crossings, [True, False, True])
    assert delays == pytest.approx([201e-12, 199e-12, 200e-12], abs=1e-18)


def test_write_delays_rejects_a_falling_start_and_missing_crossings():
    launches = np.array([1000e-12, 1125e-12, 1250e-12])
    with pytest.raises(blocks.MeasurementError):
        blocks.write_delays(launches, launches + 200e-12, [False, True, False])
    with pytest.raises(blocks.MeasurementError):
        blocks.write_delays(launches, launches[:2] + 200e-12, [True, False])
    # a crossing that belongs to another edge spreads the delays by a UI
    with pytest.raises(blocks.MeasurementError):
        blocks.write_delays(launches, np.array([1200e-12, 1325e-12, 1575e-12]), [True, False, True])


def test_write_delays_accept_rising_crossings_behind_falling_ones():
    # the ss pad crossings with doubled wire loads: rises 369.2 and 364.2 ps, the fall 349.6 ps
    launches = np.array([1000e-12, 1125e-12, 1250e-12])
    crossings = launches + np.array([369.2e-12, 349.6e-12, 364.2e-12])
    delays = blocks.write_delays(launches, crossings, [True, False, True])
    assert np.mean(delays[1:]) == pytest.approx(356.9e-12, abs=1e-15)
    # the same offset the other way round
    crossings = launches + np.array([349.6e-12, 369.2e-12, 354.6e-12])
    assert blocks.write_delays(launches, crossings, [True, False, True])[1] == pytest.approx(369.2e-12, abs=1e-15)


def test_write_delays_reject_spread_rising_crossings_in_both_orders():
    launches = np.array([1000e-12, 1125e-12, 1250e-12])
    for rises in ([300e-12, 312e-12], [312e-12, 300e-12]):
        with pytest.raises(blocks.MeasurementError, match="rising crossings spread"):
            blocks.write_delays(launches, launches + np.array([rises[0], 300e-12, rises[1]]), [True, False, True])
    # 8 ps apart is inside the 10 ps, 16 ps is not
    blocks.write_delays(launches, launches + np.array([300e-12, 300e-12, 308e-12]), [True, False, True])
    with pytest.raises(blocks.MeasurementError):
        blocks.write_delays(launches, launches + np.array([300e-12, 300e-12, 316e-12]), [True, False, True])


def test_write_delays_reject_falling_crossings_a_quarter_ui_off_either_way():
    launches = np.array([1000e-12, 1125e-12, 1250e-12, 1375e-12])
    blocks.write_delays(launches, launches + np.array([300e-12, 270e-12, 300e-12, 270e-12]), [True, False, True, False])
    for fall in (265e-12, 335e-12):
        with pytest.raises(blocks.MeasurementError, match="behind the falling"):
            blocks.write_delays(launches, launches + np.array([300e-12, fall, 300e-12, fall]), [True, False, True, False])
    # falling crossings that disagree among themselves
    with pytest.raises(blocks.MeasurementError, match="falling crossings spread"):
        blocks.write_delays(launches, launches + np.array([300e-12, 290e-12, 300e-12, 302e-12]), [True, False, True, False])


def test_write_delays_reject_a_crossing_before_its_launch():
    launches = np.array([1000e-12, 1125e-12, 1250e-12])
    with pytest.raises(blocks.MeasurementError):
        blocks.write_delays(launches, launches + np.array([5e-12, -5e-12, 5e-12]), [True, False, True])


def dq_pin(rise_lag, fall_lag, low=0.333, high=0.7, first=1050e-12):
    """A DQ pin into 45 ohm: low, a settled rise rise_lag after the boundary at first, high for a
    cycle, then a fall fall_lag after the next boundary; 40 ps edges."""
    time = np.arange(0.0, first + 2 * blocks.CLOCK_PERIOD, 1e-12)
    up = np.clip((time - first - rise_lag) / 40e-12 + 0.5, 0, 1)
    down = np.clip((time - first - blocks.CLOCK_PERIOD - fall_lag) / 40e-12 + 0.5, 0, 1)
    return time, low + (high - low) * (up - down), first, first + blocks.CLOCK_PERIOD


def test_dq_pin_lag_is_the_mean_of_the_rise_and_the_fall():
    assert blocks.dq_pin_lag(*dq_pin(150e-12, 160e-12)) == pytest.approx(155e-12, abs=0.1e-12)
    assert blocks.dq_pin_lag(*dq_pin(160e-12, 150e-12)) == pytest.approx(155e-12, abs=0.1e-12)
    # the half swing follows the pin's own levels
    assert blocks.dq_pin_lag(*dq_pin(150e-12, 160e-12, low=0.25, high=0.6)) == pytest.approx(155e-12, abs=0.1e-12)
    # a path longer than a UI still pairs each edge with its own boundary
    assert blocks.dq_pin_lag(*dq_pin(300e-12, 320e-12)) == pytest.approx(310e-12, abs=0.1e-12)


def test_dq_pin_lag_rejects_a_missing_or_swapped_edge():
    time, pin, rise, fall = dq_pin(150e-12, 160e-12)
    with pytest.raises(blocks.MeasurementError, match="rise must come first"):
        blocks.dq_pin_lag(time, pin, fall, rise)
    with pytest.raises(blocks.MeasurementError, match="falling crossings"):
        blocks.dq_pin_lag(time, np.where(time > fall, pin.max(), pin), rise, fall)
    with pytest.raises(blocks.MeasurementError, match="swings only"):
        blocks.dq_pin_lag(time, np.full(time.size, 0.7), rise, fall)
    # the fall one cycle late belongs to no boundary given
    with pytest.raises(blocks.MeasurementError, match="falling crossings"):
        blocks.dq_pin_lag(*dq_pin(150e-12, 160e-12 + blocks.CLOCK_PERIOD, first=800e-12))


# aperture window and trim prediction

def test_aperture_offsets_follow_pin_and_stage():
    offsets = blocks.aperture_offsets(55e-12, 10e-12, 5e-12, (1.0, 2.0), 11)
    assert offsets[0] == pytest.approx(60e-12) and offsets[-1] == pytest.approx(70e-12)
    assert np.diff(offsets) == pytest.approx([1e-12] * 10)
    slower = blocks.aperture_offsets(55e-12, 20e-12, 5e-12, (1.0, 2.0), 11)
    assert slower[-1] == pytest.approx(90e-12)
    with pytest.raises(ValueError):
        blocks.aperture_offsets(55e-12, -1e-12, 5e-12)
    with pytest.raises(ValueError):
        blocks.aperture_offsets(55e-12, 10e-12, 5e-12, (2.0, 1.0))


def test_trim_centres_between_measured_codes():
    centres = blocks.trim_centres({-15: -45e-3, 0: 1e-3, 15: 49e-3}, (-15, -8, 0, 7, 15))
    assert centres[-8] == pytest.approx(-45e-3 + 7 * 46e-3 / 15)
    assert centres[7] == pytest.approx(1e-3 + 7 * 48e-3 / 15)
    assert centres[15] == pytest.approx(49e-3)
    with pytest.raises(blocks.MeasurementError):
        blocks.trim_centres({0: 1e-3}, (0,))
    with pytest.raises(blocks.MeasurementError):
        blocks.trim_centres({-7: -20e-3, 7: 20e-3}, (-8, 0))


# transient step of a borrowed deck

def test_coarse_step_changes_only_the_step():
    deck = SWEEP.replace("wrdata", "tran 1e-12 2.2e-08 0 1e-12 uic\nwrdata")
    changed = blocks.coarse_step(deck, 5e-12)
    assert "tran 5e-12 2.2e-08 0 5e-12 uic" in changed
    assert changed.replace("tran 5e-12 2.2e-08 0 5e-12 uic", "tran 1e-12 2.2e-08 0 1e-12 uic") == deck


@pytest.mark.parametrize("tran", ["", "tran 1e-12 2.2e-08 0 1e-12 uic\ntran 1e-12 1e-9 0 1e-12 uic",
                                  "tran 1e-12 2.2e-08", "tran 1e-12 2.2e-08 0 2e-12 uic"])
def test_coarse_step_garbled_fails(tran):
    with pytest.raises(blocks.MeasurementError):
        blocks.coarse_step(SWEEP.replace("wrdata", tran + "\nwrdata"), 5e-12)


def test_bracket_shift_moves_toward_the_threshold():
    assert blocks.bracket_shift([0, 0, 0, 0]) == 1
    assert blocks.bracket_shift([1, 1, 1, 1]) == -1
    assert blocks.bracket_shift([0, 0.5, 1, 1]) == 0
    assert blocks.bracket_shift([0, 0, 0, 1]) == 0
    assert blocks.bracket_shift([0.5, 1, 1, 1]) == -1
    assert blocks.bracket_shift([0, 0, 0, 0.5]) == 1


@pytest.mark.parametrize("row", [[], [0, 1, 0, 1], [1, 0, 0, 0], [0, 2, 1, 1]])
def test_bracket_shift_garbled_fails(row):
    with pytest.raises(blocks.MeasurementError):
        blocks.bracket_shift(row)


def test_fine_step_inside_the_measured_pair_only():
    # a 0.5 ps fine step inside pair 1 and a 2 ps seam just past it
    delays = [0.5 * code for code in range(33)] + [16.0 + 2.0 + 0.5 * code for code in range(1, 20)]
    assert blocks.fine_step(delays, pairs=(1,)) == pytest.approx(0.5)
    assert blocks.fine_step(delays, pairs=(2,)) == pytest.approx(2.5)
    doubled = list(delays)
    doubled[20] += 0.6
    assert blocks.fine_step(doubled, pairs=(1,)) == pytest.approx(1.1)


# per-deck steps and the pair's fine codes

def test_run_simulate_puts_the_step_on_the_tran_line(tmp_path, monkeypatch):
    decks = {}

    def fake_run(text, folder, name):
        decks[name] = text
        (folder / f"{name}.txt").write_text("time v(a)\n0 0\n1e-09 1\n")

    monkeypatch.setattr(blocks.spice, "run", fake_run)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(".subckt BUFx2_ASAP7_75t_R A Y VDD VSS\n.ends\n")
    run = blocks.Run(header, tmp_path / "cells.spice", tmp_path, 1)
    for name, step in (("fine", 1e-12), ("coarse", 2e-12)):
        deck = blocks.Deck("test", header, [tmp_path / "cells.spice"], tmp_path / name)
        deck.save("v(a)")
        (tmp_path / name).mkdir(exist_ok=True)
        run.simulate(deck, name, 1e-9, step)
    assert "tran 1e-12 1e-09 0 1e-12 uic" in decks["fine"]
    assert "tran 2e-12 1e-09 0 2e-12 uic" in decks["coarse"]
    assert "tran 2e-12" not in decks["fine"]


def test_line_aperture_and_trim_decks_keep_one_picosecond():
    for name in ("taps", "pair", "aperture", "trim"):
        assert blocks.DECK_STEPS[name] == 1e-12
    assert set(blocks.DECK_STEPS.values()) <= {1e-12, 2e-12}


@pytest.mark.parametrize("fines", [(), (3, 0), (0, 3, 3), (0, 16), (-1, 3)])
def test_pair_run_rejects_bad_fine_codes(fines):
    with pytest.raises(ValueError):
        blocks.pair_run(None, 15, 230e-12, fines)


def test_pair_fine_codes_span_the_pair():
    assert blocks.PAIR_FINE_CODES[0] == 0 and blocks.PAIR_FINE_CODES[-1] == blocks.FINE_UNITS - 1
    assert list(blocks.PAIR_FINE_CODES) == sorted(set(blocks.PAIR_FINE_CODES))
