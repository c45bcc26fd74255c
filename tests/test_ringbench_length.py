"""Run length and frequency guesses of the fixed-code points."""

import pytest

from aldtick import ringbench
from aldtick.ringbench import Point, guess_from, run_length


def test_a_point_without_a_guess_runs_to_the_full_length():
    assert run_length(None) == ringbench.STOP


def test_a_guess_gives_fourteen_periods_of_a_clock_fifteen_percent_slower():
    # 14 periods of 16 MHz / 0.85 = 13.6 MHz
    assert run_length(16.0) == pytest.approx(14 / (0.85 * 16e6))


def test_a_low_guess_is_capped_at_the_full_length():
    assert run_length(5.0) == ringbench.STOP


def point(code, mhz):
    p = Point(code, 3.0, 27.0)
    p.frequency_mhz = mhz
    return p


def test_a_guess_scales_the_nearest_code_by_the_trim_ratio():
    points = {16: point(16, 16.0), 24: point(24, 18.0)}
    ratio = ((85 + 17) / (116 - 17)) / ((85 + 16) / (116 - 16))
    assert guess_from(points, 17) == pytest.approx(16.0 * ratio ** 0.77)
    # a higher code reads a higher frequency, a lower code a lower one
    assert guess_from(points, 23) > 16.0
    assert guess_from(points, 23) < 18.0


def test_nearest_code_ties_go_to_the_lower_code_in_either_order():
    assert guess_from({16: point(16, 16.0), 18: point(18, 20.0)}, 17) == guess_from(
        {18: point(18, 20.0), 16: point(16, 16.0)}, 17)
    assert guess_from({16: point(16, 16.0), 18: point(18, 20.0)}, 17) < 16.5


def test_no_points_give_no_guess():
    assert guess_from({}, 17) is None
