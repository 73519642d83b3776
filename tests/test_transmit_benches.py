import numpy as np
import pytest

from bench import segment_sweep
from matched_strobe import spice


def linear_segment(base, unit):
    """Resistance by code of a segment whose conductance is base + code * unit (in 1/240 S)."""
    return [240.0 / (base + code * unit) for code in range(64)]


def test_nearest_code():
    ohms = linear_segment(0.55, 0.0167)
    assert segment_sweep.nearest_code(ohms) == 27
    assert segment_sweep.nearest_code(list(reversed(ohms))) == 63 - 27
    assert segment_sweep.nearest_code([250.0, 241.0, 239.5, 230.0]) == 2
    assert segment_sweep.nearest_code([230.0, 239.5, 241.0, 250.0]) == 1


def test_worst_step_known_answer():
    # conductance step 2% of 1/240 S: the step at 252 ohm is 240 * 0.02 * (252/240)^2 / 240 ~ 2.2%
    ohms = linear_segment(0.5, 0.02)
    expected = max(abs(ohms[code + 1] - ohms[code]) for code in range(63)
                   if 228 <= ohms[code] <= 252 or 228 <= ohms[code + 1] <= 252) / 2.4
    assert segment_sweep.worst_step_pct(ohms) == pytest.approx(expected, rel=1e-12)
    assert 2.0 < expected < 2.3
    # a step twice as large is reported twice as large
    assert segment_sweep.worst_step_pct(linear_segment(0.5, 0.04)) > 1.8 * expected


def test_worst_step_order_does_not_matter():
    ohms = linear_segment(0.5, 0.02)
    ohms[20] += 3.0
    assert segment_sweep.worst_step_pct(ohms) == pytest.approx(segment_sweep.worst_step_pct(list(reversed(ohms))), rel=1e-12)


def test_worst_step_needs_a_code_near_target():
    with pytest.raises(ValueError):
        segment_sweep.worst_step_pct([400.0 - code for code in range(64)])


def test_figures_take_the_worse_side():
    pu, pd = linear_segment(0.55, 0.0167), linear_segment(0.5, 0.02)
    both = segment_sweep.figures({"pu": pu, "pd": pd})
    assert both["worst_step_pct"] == pytest.approx(segment_sweep.worst_step_pct(pd))
    swapped = segment_sweep.figures({"pu": pd, "pd": pu})
    assert swapped["worst_step_pct"] == both["worst_step_pct"]
    assert both["pu_ohm_code0"] == pu[0] and both["pd_ohm_code63"] == pd[-1]


def test_settled_values():
    time = np.linspace(0, 1e-9, 1001)
    steady = np.full(time.size, 240.0)
    assert segment_sweep.settled_values(time, steady, [0.9e-9]) == [240.0]
    moving = 240.0 + 10.0 * time / 1e-9
    with pytest.raises(spice.SimulationError):
        segment_sweep.settled_values(time, moving, [0.9e-9])
    with pytest.raises(spice.SimulationError):
        segment_sweep.settled_values(time, np.full(time.size, np.nan), [0.9e-9])


def test_parse_sweep_missing_or_short(tmp_path):
    with pytest.raises(spice.SimulationError):
        segment_sweep.parse_sweep(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text(" time pu_ohm pd_ohm\n 0 400 400\n 1e-9 300 300\n")
    with pytest.raises(spice.SimulationError):
        segment_sweep.parse_sweep(short)
