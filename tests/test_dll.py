import numpy as np
import pytest

from bench import dll
from bench.blocks import MeasurementError
from bench.deck import TOP_CODE

F = dll.FIRST_EDGE


# slots

BOUND = [50e-12 + code * 1e-12 for code in range(TOP_CODE + 1)]


def test_slots_fine_steps_wait_for_the_taps_and_coarse_steps_for_the_decoded_taps():
    slots = dll.Slots([0, 1, 16, TOP_CODE], BOUND)
    assert slots.opens == pytest.approx([F, F + 1.5e-9, F + 3e-9, F + 5e-9])
    # fine: code 0's own delay; 1 to 16 mixes coarse 0 and 1, so tap 4; 16 to the top code: tap 47
    assert slots.changes == pytest.approx([F + 890e-12, F + 2.454e-9, F + 4.642e-9, F + 6.642e-9])
    assert slots.schedule() == [(0.0, 0), (pytest.approx(F + 890e-12), 1), (pytest.approx(F + 2.454e-9), 16),
                                (pytest.approx(F + 4.642e-9), TOP_CODE)]
    assert slots.stop == pytest.approx(F + 6.692e-9)


def test_slots_coarse_wait_follows_the_mixed_bits_not_the_distance():
    # coarse 7 to 8 mixes to 15, farther than 8 to 9 (9)
    far = dll.Slots([127, 128], BOUND)
    near = dll.Slots([143, 144], BOUND)
    assert far.changes[0] - far.opens[0] == pytest.approx(840e-12 + BOUND[16 * 18])
    assert near.changes[0] - near.opens[0] == pytest.approx(840e-12 + BOUND[16 * 12])


def test_slots_close_at_least_one_cycle_between_codes():
    slots = dll.Slots([0, 1, 2], [20e-12] * (TOP_CODE + 1))
    assert np.diff(slots.opens) == pytest.approx([1.5e-9, 1.5e-9])


def test_slots_enable_covers_the_low_phases_before_both_gated_edges():
    slots = dll.Slots([0, 1], BOUND)
    points = slots.enable(0.7)
    time = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    for edge in slots.opens:
        for instant in (edge - 50e-12, edge + 200e-12, edge + 700e-12):
            assert np.interp(instant, time, volts) == pytest.approx(0.7)
        assert np.interp(edge + 950e-12, time, volts) == pytest.approx(0.0)
    assert np.interp(slots.opens[0] - 200e-12, time, volts) == pytest.approx(0.0)


EXPECTED = [40e-12 + code * 1e-12 for code in range(TOP_CODE + 1)]


def test_slots_join_a_run_of_fine_codes_one_cycle_each():
    slots = dll.Slots([0, 1, 2, 40], BOUND, EXPECTED)
    # the first slot starts from its own operating point
    assert slots.cycles == [1, 1, 1, 2]
    assert slots.opens == pytest.approx([F, F + 0.5e-9, F + 1e-9, F + 2e-9])
    # loaded CLOCK_PATH after the expected fall of the slot's last cycle
    assert slots.changes[:2] == pytest.approx([F + 380e-12, F + 881e-12])
    points = slots.enable(0.7)
    time = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    assert np.all(np.diff(time) > 0)
    for instant in np.arange(F - 100e-12, F + 1.35e-9, 50e-12):
        assert np.interp(instant, time, volts) == pytest.approx(0.7)
    assert np.interp(F + 1.7e-9, time, volts) == pytest.approx(0.0)


def test_slots_settled_first_gives_the_first_code_two_cycles():
    slots = dll.Slots([0, 1, 2], BOUND, EXPECTED, settled_first=True)
    assert slots.cycles == [2, 1, 1]
    assert slots.opens == pytest.approx([F, F + 1e-9, F + 1.5e-9])
    assert dll.Slots([0, 1, 2], BOUND, EXPECTED).cycles == [1, 1, 1]


def test_slots_never_join_across_a_pair_or_downwards():
    slots = dll.Slots([14, 15, 16, 15], BOUND, EXPECTED)
    assert slots.cycles == [1, 1, 2, 2]
    assert np.diff(slots.opens) == pytest.approx([0.5e-9, 1e-9, 1.5e-9])


def test_slots_bad_input_fails():
    with pytest.raises(ValueError):
        dll.Slots([0, 1], BOUND, EXPECTED[:-1])
    with pytest.raises(ValueError):
        dll.Slots([0, 1], BOUND, [0.0] + EXPECTED[1:])
    with pytest.raises(ValueError):
        dll.Slots([0, 1], BOUND[:-1])
    with pytest.raises(ValueError):
        dll.Slots([0], [0.0] + BOUND[1:])
    with pytest.raises(ValueError):
        dll.Slots([], BOUND)


# codes

@pytest.mark.parametrize("lock, top", [(169, 211), (276, 345), (396, 495), (700, TOP_CODE)])
def test_usable_top_is_five_quarters_of_the_lock(lock, top):
    assert dll.usable_top(lock) == top


@pytest.mark.parametrize("lock", [0, TOP_CODE + 1, True, 12.5, "169"])
def test_usable_top_rejects_bad_codes(lock):
    with pytest.raises((TypeError, ValueError)):
        dll.usable_top(lock)


def test_fine_step_codes_are_the_whole_last_pair():
    assert dll.fine_step_codes(169) == list(range(192, 209))
    assert dll.fine_step_codes(396) == list(range(464, 481))
    assert dll.fine_step_codes(64) == list(range(64, 81))
    with pytest.raises(ValueError):
        dll.fine_step_codes(12)
    with pytest.raises((TypeError, ValueError)):
        dll.fine_step_codes("169")


def test_range_allowance_covers_doubled_wire_loads_at_ss():
    allowance = dll.range_allowance()
    assert len(allowance) == TOP_CODE + 1
    assert allowance[0] == pytest.approx(100.0)
    # the ss line is 858 ps at the top code
    assert allowance[TOP_CODE] == pytest.approx(1453.6)
    slots = dll.Slots([TOP_CODE, 0], [dll.DELAY_MARGIN * delay * 1e-12 + dll.DELAY_GUARD for delay in allowance],
                      [delay * 1e-12 for delay in allowance])
    assert slots.cycles == [1, 2]
    assert slots.stop == pytest.approx(3.84e-9)


def test_default_figures_by_process():
    assert dll.default_figures("ss") == "fine_step"
    assert dll.default_figures("ff") == "range"
    assert dll.default_figures("tt") == "both"
    assert dll.default_figures(None) == "both"


def test_step_and_range_figures_known_answer():
    table = {code: (50.0 + code, 52.0 + code) for code in range(16, 33)}
    table[20] = (71.0, 73.5)
    table |= {0: (40.0, 42.0), TOP_CODE: (792.0, 794.0)}
    steps = dll.step_figures(table, 20, 40)
    assert steps["fine_step_ps"] == pytest.approx(2.5)
    assert steps["fine_step_code"] == 19
    assert steps["smallest_step_ps"] == pytest.approx(-0.5)
    assert steps["mixer_dnl_ps"] == pytest.approx(1.5)
    ranged = dll.range_figures(table)
    assert ranged["range_ps"] == pytest.approx(752.0)
    assert ranged["lsb_ps"] == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        dll.range_figures({0: (40.0, 42.0)})


@pytest.mark.parametrize("lock", [0, TOP_CODE + 1, True, 12.5, "169"])
def test_fine_step_codes_reject_bad_lock_codes(lock):
    with pytest.raises((TypeError, ValueError)):
        dll.fine_step_codes(lock)


def test_chunks_overlap_by_one_code():
    assert dll.chunks(range(10), 4) == [[0, 1, 2, 3], [3, 4, 5, 6], [6, 7, 8, 9]]
    assert dll.chunks([0, 1], 64) == [[0, 1]]
    with pytest.raises(ValueError):
        dll.chunks(range(10), 1)


# gated delays

def gated_waveforms(opens, rise_delay, fall_delay, first_extra=0.0, extra_input=False, drop_output=False):
    """Two gated cycles a slot; the first cycle's delays are longer by first_extra."""
    time = np.arange(0.0, opens[-1] + 1.7e-9, 0.25e-12)
    ramp = 20e-12

    def pulses(starts, widths):
        volts = np.zeros_like(time)
        for start, width in zip(starts, widths):
            up = np.clip((time - start) / ramp + 0.5, 0, 1)
            down = np.clip((time - start - width) / ramp + 0.5, 0, 1)
            volts += 0.7 * (up - down)
        return volts

    firsts = list(opens)
    starts = sorted([edge + cycle * 500e-12 for edge in opens for cycle in (0, 1)]
                    + ([opens[0] + 1000e-12] if extra_input else []))
    line_in = pulses(starts, [250e-12] * len(starts))
    outs = [start + rise_delay + (first_extra if start in firsts else 0.0) for start in starts]
    widths = [250e-12 + fall_delay - rise_delay] * len(starts)
    if drop_output:
        outs, widths = outs[1:], widths[1:]
    return time, line_in, pulses(outs, widths)


def test_gated_delays_take_the_second_cycle_known_rise_and_fall():
    opens = [300e-12, 1.8e-9, 3.3e-9]
    time, line_in, line_out = gated_waveforms(opens, 280e-12, 300e-12, first_extra=10e-12)
    rise, fall = dll.gated_delays(time, line_in, line_out, 0.35, opens)
    assert rise == pytest.approx([280e-12] * 3, abs=0.1e-12)
    assert fall == pytest.approx([300e-12] * 3, abs=0.1e-12)


def test_gated_delays_pair_edges_in_order_on_a_long_line():
    # a delay longer than the CK0 period puts the first cycle's output after the second input
    opens = [300e-12, 2.3e-9]
    time, line_in, line_out = gated_waveforms(opens, 700e-12, 720e-12, first_extra=10e-12)
    rise, fall = dll.gated_delays(time, line_in, line_out, 0.35, opens)
    assert rise == pytest.approx([700e-12] * 2, abs=0.1e-12)
    assert fall == pytest.approx([720e-12] * 2, abs=0.1e-12)


def test_gated_delays_missing_or_extra_edges_fail():
    opens = [300e-12, 1.8e-9]
    with pytest.raises(MeasurementError):
        dll.gated_delays(*gated_waveforms(opens, 280e-12, 300e-12, drop_output=True), 0.35, opens)
    with pytest.raises(MeasurementError):
        dll.gated_delays(*gated_waveforms(opens, 280e-12, 300e-12, extra_input=True), 0.35, opens)
    with pytest.raises(MeasurementError):
        dll.gated_delays(*gated_waveforms(opens, 280e-12, 300e-12), 0.35, [1.8e-9, 300e-12])


def joined_waveforms(starts, rise_delay, fall_delay):
    """Line input cycles at starts and the line's output, one fixed delay for each edge."""
    time = np.arange(0.0, starts[-1] + 1.5e-9, 0.25e-12)

    def pulses(rises, width):
        volts = np.zeros_like(time)
        for rise in rises:
            volts += 0.7 * (np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 20e-12 + 0.5, 0, 1))
        return volts

    return time, pulses(starts, 250e-12), pulses([start + rise_delay for start in starts], 250e-12 + fall_delay - rise_delay)


def test_gated_delays_joined_slots_known_delays_and_quiet_loads():
    waves = joined_waveforms([300e-12, 800e-12, 1.3e-9, 1.8e-9], 280e-12, 300e-12)
    opens, cycles = [300e-12, 1.3e-9, 1.8e-9], [2, 1, 1]
    # quiet from the fall at 1350 ps to 1465 ps, and from 1850 to 1965 ps
    rise, fall = dll.gated_delays(*waves, 0.35, opens, cycles, [1.4e-9, 1.9e-9])
    assert rise == pytest.approx([280e-12] * 3, abs=0.1e-12)
    assert fall == pytest.approx([300e-12] * 3, abs=0.1e-12)
    for loads in ([1.34e-9, 1.9e-9], [1.4e-9, 1.97e-9]):
        with pytest.raises(MeasurementError):
            dll.gated_delays(*waves, 0.35, opens, cycles, loads)


def test_gated_delays_slot_counts_must_fit():
    waves = joined_waveforms([300e-12, 800e-12, 1.3e-9, 1.8e-9], 280e-12, 300e-12)
    opens = [300e-12, 1.3e-9, 1.8e-9]
    for cycles, loads in (([2, 1], None), ([1, 1, 1], None), ([2, 0, 2], None), ([2, 1, 1], [1.4e-9])):
        with pytest.raises(MeasurementError):
            dll.gated_delays(*waves, 0.35, opens, cycles, loads)


def test_detector_reads_one_cycle_slots_early():
    time = np.array([0.0, 0.99e-9, 1.0e-9, 4e-9])
    detector = np.array([0.7, 0.7, 0.0, 0.0])
    # read 400 ps after a one-cycle slot opens, 900 ps after a two-cycle one
    assert dll.detector_reads(time, detector, 0.7, [300e-12, 650e-12], [1, 1]) == [1, 0]
    assert dll.detector_reads(time, detector, 0.7, [300e-12, 650e-12], [2, 1]) == [0, 0]


def test_detector_reads_after_the_ck180_edge_of_the_last_cycle():
    time = np.array([0.0, 1.5e-9, 1.501e-9, 4e-9])
    detector = np.array([0.7, 0.7, 0.0, 0.0])
    assert dll.detector_reads(time, detector, 0.7, [300e-12, 1.8e-9]) == [1, 0]
    # a slot opening at 600 ps is read at 1.5 ns after its second cycle, before the detector falls
    assert dll.detector_reads(time, detector, 0.7, [300e-12, 590e-12]) == [1, 1]
    assert dll.detector_reads(time, detector, 0.7, [300e-12, 610e-12]) == [1, 0]


# figures

def test_code_table_in_picoseconds_and_garbled_input_fails():
    assert dll.code_table([0, 1], [50e-12, 51e-12], [52e-12, 53e-12]) == {0: pytest.approx((50.0, 52.0)),
                                                                           1: pytest.approx((51.0, 53.0))}
    with pytest.raises(MeasurementError):
        dll.code_table([0, 0], [50e-12, 51e-12], [52e-12, 53e-12])
    with pytest.raises(MeasurementError):
        dll.code_table([0, 1], [50e-12, float("nan")], [52e-12, 53e-12])
    with pytest.raises(MeasurementError):
        dll.code_table([0, 1], [50e-12], [52e-12, 53e-12])


def test_fine_steps_worst_of_either_edge_in_both_orders():
    later = {0: (10.0, 10.0), 1: (11.0, 12.5), 2: (14.0, 13.0)}
    assert dll.fine_steps(later) == (pytest.approx(3.0), 1, pytest.approx(0.5))
    earlier = {0: (10.0, 10.0), 1: (13.0, 10.5), 2: (14.0, 13.0)}
    assert dll.fine_steps(earlier) == (pytest.approx(3.0), 0, pytest.approx(0.5))


def test_fine_steps_only_adjacent_codes_below_top():
    table = {0: (10.0, 10.0), 1: (11.0, 11.0), 5: (20.0, 20.0), 6: (30.0, 30.0), 7: (29.0, 29.0)}
    assert dll.fine_steps(table, top=5) == (pytest.approx(1.0), 0, pytest.approx(1.0))
    assert dll.fine_steps(table)[0] == pytest.approx(10.0)
    # a delay that falls with the code shows as a negative smallest step
    assert dll.fine_steps(table)[2] == pytest.approx(-1.0)
    with pytest.raises(MeasurementError):
        dll.fine_steps({0: (1.0, 1.0), 2: (3.0, 3.0)})


def test_mixer_dnl_against_the_pair_mean_in_both_orders():
    last_big = {0: (0.0, 0.0), 1: (0.8, 0.8), 15: (14.0, 14.0), 16: (16.0, 16.0)}
    assert dll.mixer_dnl(last_big) == pytest.approx(1.0)
    first_big = {0: (0.0, 0.0), 1: (2.5, 2.5), 15: (15.0, 15.0), 16: (16.0, 16.0)}
    assert dll.mixer_dnl(first_big) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        dll.mixer_dnl({0: (0.0, 0.0), 1: (1.0, 1.0), 15: (15.0, 15.0)})


def test_line_range_known_answer_and_missing_code_fails():
    assert dll.line_range({0: (50.0, 52.0), TOP_CODE: (450.0, 452.0)}) == pytest.approx(400.0)
    with pytest.raises(MeasurementError):
        dll.line_range({0: (50.0, 52.0)})


# dither step from the static detector decks

def static_table(rise_delay, fall_delay, cycles=2, stop=1.26e-9):
    time = np.arange(0.0, stop, 0.5e-12)

    def wave(shift_rise, shift_fall):
        volts = np.zeros_like(time)
        for cycle in range(cycles):
            start = F + 40e-12 + cycle * 500e-12
            up = np.clip((time - start - shift_rise) / 15e-12 + 0.5, 0, 1)
            down = np.clip((time - start - 250e-12 - shift_fall) / 15e-12 + 0.5, 0, 1)
            volts += 0.7 * (up - down)
        return volts

    return {"time": time, "v(master_in)": wave(0.0, 0.0), "v(master_out)": wave(rise_delay, fall_delay)}


def test_first_cycle_known_rise_and_fall_not_swapped():
    rise, fall = dll.first_cycle(static_table(250e-12, 253e-12), 0.35)
    assert rise == pytest.approx(250e-12, abs=0.05e-12)
    assert fall == pytest.approx(253e-12, abs=0.05e-12)


def test_first_cycle_missing_vectors_or_edges_fail():
    table = static_table(250e-12, 253e-12)
    with pytest.raises(MeasurementError):
        dll.first_cycle({"time": table["time"], "v(master_in)": table["v(master_in)"]}, 0.35)
    flat = dict(table, **{"v(master_out)": np.zeros_like(table["time"])})
    with pytest.raises(MeasurementError):
        dll.first_cycle(flat, 0.35)


class Tables:
    vdd = 0.7

    def __init__(self, tables):
        self.tables = tables


def test_dither_step_takes_the_codes_below_and_at_the_lock():
    run = Tables({"detector168": static_table(250e-12, 253e-12), "detector169": static_table(251e-12, 254.5e-12)})
    table = dll.dither_step(run, 169)
    assert sorted(table) == [168, 169]
    assert table[169][0] - table[168][0] == pytest.approx(1.0, abs=0.05)
    assert table[169][1] - table[168][1] == pytest.approx(1.5, abs=0.05)
    with pytest.raises(MeasurementError):
        dll.dither_step(Tables({"detector169": static_table(251e-12, 254e-12)}), 169)


def test_rough_table_follows_the_taps_and_goes_on_at_the_mean_stage():
    arrivals = {tap: 20e-12 + 10e-12 * tap for tap in range(18)}
    rough = dll.rough_table(80e-12, arrivals)
    assert len(rough) == TOP_CODE + 1
    assert rough[0] == pytest.approx(80.0)
    assert rough[16 * 17] == pytest.approx(250.0)
    assert rough[16 * 17 + 8] == pytest.approx(255.0)
    assert rough[TOP_CODE] == pytest.approx(80.0 + 470.0)
    # a gap ends the taps in use
    gapped = {tap: value for tap, value in arrivals.items() if tap != 5}
    assert dll.rough_table(80e-12, gapped)[16 * 17] == pytest.approx(250.0)
    with pytest.raises(MeasurementError):
        dll.rough_table(80e-12, {0: 20e-12})


def test_recording_saves_the_line_in_detector_decks_and_keeps_every_table(monkeypatch, tmp_path):
    calls = []

    def simulate(self, deck, name, stop, *rest, **options):
        calls.append((name, stop, rest, options))
        return {"time": np.array([0.0, 1.0])}

    monkeypatch.setattr(dll.blocks.Run, "simulate", simulate)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    run = dll.Recording(header, tmp_path / "cells.spice", tmp_path, 1)

    class Deck:
        def __init__(self):
            self.saved = []

        def save(self, *vectors):
            self.saved += vectors

    detector, other = Deck(), Deck()
    run.simulate(detector, "detector169", 1e-9, 2e-12)
    run.simulate(other, "sweep0", 2e-9)
    assert detector.saved == ["v(master_in)", "v(master_out)"] and other.saved == []
    assert calls == [("detector169", 1e-9, (2e-12,), {}), ("sweep0", 2e-9, (), {})]
    assert set(run.tables) == {"detector169", "sweep0"}
