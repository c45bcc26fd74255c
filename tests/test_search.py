# =============================================================================
# test_search.py
# Successive-approximation search on known frequency curves
# =============================================================================

import math

import pytest

from aldtick.search import successive_approximation


def linear(start, step):
    return lambda code: start + step * code


@pytest.mark.parametrize("start, step", [(12.0, 0.25), (14.1, 0.13), (9.0, 0.4)])
def test_finds_the_highest_code_not_above_target(start, step):
    curve = linear(start, step)
    code, trials = successive_approximation(curve)
    assert len(trials) == 5
    assert curve(code) <= 16.0
    assert code == 31 or curve(code + 1) > 16.0


def test_known_code():
    code, trials = successive_approximation(linear(12.0, 0.25))
    assert code == 16
    assert [trial for trial, _ in trials] == [16, 24, 20, 18, 17]


def test_rails_at_both_ends():
    assert successive_approximation(linear(17.0, 0.1))[0] == 0
    assert successive_approximation(linear(10.0, 0.1))[0] == 31


def test_falling_curve_is_not_mistaken_for_a_rising_one():
    # a curve with the wrong slope ends at the bottom, not near its crossing
    code, _ = successive_approximation(linear(20.0, -0.25))
    assert code != 16


@pytest.mark.parametrize("bad", [math.nan, 0.0, -1.0])
def test_a_missing_frequency_fails(bad):
    with pytest.raises(ValueError):
        successive_approximation(lambda code: bad if code == 16 else 15.0)
