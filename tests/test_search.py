import math

import pytest

from hatch.measure import MeasureError
from hatch.search import (fit_law, frequency_for_current, level_step, moved_toward, nearest_level,
                          running_to, settled_after)


def test_law_from_three_codes():
    f0, step = fit_law([0, 32, 63], [0.2e6 * 1.07 ** code for code in (0, 32, 63)])
    assert f0 == pytest.approx(0.2e6, rel=1e-6)
    assert step == pytest.approx(1.07, rel=1e-6)


def test_law_refuses_one_code_a_fall_and_a_missing_figure():
    with pytest.raises(MeasureError, match="two distinct"):
        fit_law([32, 32], [2e6, 2e6])
    with pytest.raises(MeasureError, match="does not rise"):
        fit_law([0, 63], [10e6, 0.3e6])
    with pytest.raises(MeasureError, match="positive"):
        fit_law([0, 63], [float("nan"), 10e6])


def test_frequency_for_current_inside_and_beyond_the_points():
    # current proportional to f: 10 uA at 1 MHz
    points = [(1e6, 10e-6), (2e6, 20e-6)]
    assert frequency_for_current(points, 15e-6) == pytest.approx(1.5e6, rel=1e-6)
    assert frequency_for_current(points, 40e-6) == pytest.approx(4e6, rel=1e-6)
    assert frequency_for_current(list(reversed(points)), 5e-6) == pytest.approx(0.5e6, rel=1e-6)


def test_frequency_for_current_follows_a_windowed_stage():
    # current as f ** 0.5: the packet shrinks as the period does
    points = [(1e6, 10e-6), (4e6, 20e-6)]
    assert frequency_for_current(points, 14.142e-6) == pytest.approx(2e6, rel=1e-3)


def test_frequency_for_current_refuses_a_reversed_sign_or_a_fall():
    with pytest.raises(MeasureError, match="positive"):
        frequency_for_current([(1e6, -10e-6), (2e6, 20e-6)], 15e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        frequency_for_current([(1e6, 20e-6), (2e6, 10e-6)], 15e-6)


def test_nearest_level_in_both_orders():
    law = lambda level: 0.2e6 * 1.07 ** (level + 4)
    wanted = law(27) * 1.02
    assert nearest_level(range(0, 60), law, wanted) == 27
    assert nearest_level(range(59, -1, -1), law, wanted) == 27
    assert nearest_level(range(0, 40), law, law(50)) == 39


def test_level_step_sign_and_size():
    assert level_step(+9.1e-3, 3e-3) == 3
    assert level_step(-6.2e-3, 3e-3) == -2
    with pytest.raises(MeasureError):
        level_step(5e-3, 0.0)


def test_settling_of_a_clock_that_speeds_up_and_one_that_slows_down():
    edges = [0.0]
    for period in (4.0, 2.0, 1.1, 1.0, 1.0, 1.0, 1.0):
        edges.append(edges[-1] + period)
    assert settled_after(edges) == pytest.approx(edges[3])
    edges = [0.0]
    for period in (0.5, 0.8, 1.0, 1.0, 1.0, 1.0):
        edges.append(edges[-1] + period)
    assert settled_after(edges) == pytest.approx(edges[2])


def test_settling_refuses_a_short_or_unsettled_or_garbled_record():
    with pytest.raises(MeasureError, match="needed"):
        settled_after([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="not settled"):
        settled_after([0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 9.0])
    with pytest.raises(MeasureError, match="rising order"):
        settled_after([0.0, 1.0, 3.0, 2.0, 4.0, 5.0])


def test_a_clock_running_to_the_end_and_one_that_stopped():
    edges = [1e-6 * k for k in range(1, 11)]
    assert running_to(edges, 10.5e-6) == edges[-1]
    with pytest.raises(MeasureError, match="stopped"):
        running_to(edges, 14e-6)
    with pytest.raises(MeasureError):
        running_to(edges[:2], 3e-6)
    with pytest.raises(MeasureError):
        running_to(edges, 9e-6)


def test_a_step_up_must_lower_the_input_and_a_step_down_raise_it():
    # VIN 10 mV above its pair: three levels up brought it to 2 mV above
    assert moved_toward(3, 0.610, 0.602, 0.600, 1e-3)
    # VIN 10 mV below: two levels down brought it to 3 mV below
    assert moved_toward(-2, 0.540, 0.547, 0.550, 1e-3)
    # the wrong way: a step up that raised VIN, a step down that lowered it
    assert not moved_toward(3, 0.560, 0.576, 0.550, 1e-3)
    assert not moved_toward(-2, 0.590, 0.585, 0.600, 1e-3)
    # the right way but past the pair, further than it started
    assert not moved_toward(3, 0.605, 0.590, 0.600, 1e-3)
    # no move
    assert not moved_toward(1, 0.610, 0.6105, 0.600, 1e-3)


def test_moved_toward_refuses_a_zero_step_or_a_missing_voltage():
    with pytest.raises(MeasureError, match="zero levels"):
        moved_toward(0, 0.61, 0.60, 0.60, 1e-3)
    with pytest.raises(MeasureError, match="finite"):
        moved_toward(1, float("nan"), 0.60, 0.60, 1e-3)
