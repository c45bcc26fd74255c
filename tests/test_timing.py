# =============================================================================
# test_timing.py
# Periods, pulse widths and supply-step references on known signals
# =============================================================================

import numpy as np
import pytest

from aldtick.timing import highest_before_swing, mean_over, periods, pulses, settled_period, worst_relative
from aldtick.waveform import NotSettled, WaveformError

STEP = 0.01e-9


def clock(high_times, low_times, level=1.2, start=5e-9):
    """A clock of given high and low times in turn, with 0.2 ns edges, starting low."""
    corners = [(0.0, 0.0), (start, 0.0)]
    now = start
    for high, low in zip(high_times, low_times):
        corners += [(now + 0.2e-9, level), (now + high, level), (now + high + 0.2e-9, 0.0), (now + high + low, 0.0)]
        now += high + low
    time = np.arange(0, now, STEP)
    at, value = zip(*corners)
    return time, np.interp(time, at, value)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_pulse_widths_and_levels_in_order():
    time, value = clock([30e-9, 20e-9, 31e-9], [32e-9, 12e-9, 30e-9])
    starts, widths, kinds = pulses(time, value, 0.6)
    assert list(kinds) == [1, 0, 1, 0, 1]
    assert widths == pytest.approx([30e-9, 32e-9, 20e-9, 12e-9, 31e-9], abs=0.02e-9)


def test_a_cut_low_pulse_is_found_after_a_time():
    time, value = clock([30e-9, 30e-9, 30e-9], [32e-9, 11e-9, 32e-9])
    starts, widths, kinds = pulses(time, value, 0.6, after=50e-9)
    shortest = np.argmin(widths)
    assert kinds[shortest] == 0
    assert widths[shortest] == pytest.approx(11e-9, abs=0.02e-9)
    assert starts[0] >= 50e-9


def test_pulses_running_at_the_window_ends_are_left_out():
    time, value = clock([30e-9] * 3, [30e-9] * 3)
    _, widths, _ = pulses(time, value, 0.6, after=20e-9, before=150e-9)
    assert len(widths) == 3
    assert widths == pytest.approx([30e-9] * 3, abs=0.02e-9)


def test_periods_of_a_slowing_clock():
    time, value = clock([30e-9, 35e-9, 40e-9, 40e-9], [30e-9, 35e-9, 40e-9, 40e-9])
    starts, lengths = periods(time, value, 0.6)
    assert lengths == pytest.approx([60e-9, 70e-9, 80e-9], abs=0.02e-9)
    assert starts[0] == pytest.approx(5.1e-9, abs=0.02e-9)


def test_mean_over_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    vdd = 3.3 - 0.9 * time / 1e-6
    means = mean_over(time, vdd, np.array([0.0, 0.5e-6]), np.array([0.5e-6, 0.5e-6]))
    assert means == pytest.approx([3.3 - 0.225, 3.3 - 0.675], abs=1e-9)


def test_settled_period_interpolates_between_supplies():
    reference = settled_period((2.4, 3.0, 3.3), (63e-9, 62e-9, 64e-9), [2.4, 2.7, 3.15, 3.3])
    assert reference == pytest.approx([63e-9, 62.5e-9, 63e-9, 64e-9])


def test_highest_level_before_the_first_full_swing():
    time = np.linspace(0, 4e-6, 4001)
    node = np.interp(time, [0, 0.2e-6, 0.3e-6, 0.4e-6, 1e-6, 2e-6, 2.5e-6, 4e-6],
                     [3.0, 3.0, 0.1, 3.0, 3.0, 0.1, 3.0, 3.0])
    clock = np.where((time > 0.5e-6) & (time < 0.6e-6), 0.7, 0.0) + np.where(time > 2.4e-6, 1.2, 0.0)
    level, swing = highest_before_swing(time, clock, node, 0.3, 0.9, after=1e-6)
    assert level == pytest.approx(0.7)
    assert swing == pytest.approx(2e-6 + 0.5e-6 * 0.8 / 2.9, rel=1e-3)
    # without the time, the early dip is the swing and the pulse after it is not seen
    early = highest_before_swing(time, clock, node, 0.3, 0.9)
    assert early[0] == pytest.approx(0.0)
    assert early[1] < 0.4e-6


# -----------------------------------------------------------------------------
# Worst pick, both orders and both signs
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("values, worst, index", [
    ([60e-9, 62e-9, 57e-9], -0.05, 2),
    ([57e-9, 62e-9, 60e-9], -0.05, 0),
    ([63e-9, 69e-9, 58e-9], 0.15, 1),
])
def test_worst_relative_keeps_its_sign(values, worst, index):
    error, where = worst_relative(values, [60e-9] * 3)
    assert error == pytest.approx(worst)
    assert where == index


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------
def test_a_stopped_clock_has_no_periods():
    time = np.arange(0, 1e-6, STEP)
    with pytest.raises(WaveformError):
        periods(time, np.zeros_like(time), 0.6)


def test_a_stopped_clock_has_no_pulses():
    time = np.arange(0, 1e-6, STEP)
    _, widths, _ = pulses(time, np.full_like(time, 1.2), 0.6)
    assert len(widths) == 0


def test_a_node_that_never_swings_is_not_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(NotSettled):
        highest_before_swing(time, np.zeros_like(time), np.full_like(time, 3.0), 0.3, 0.9)


def test_a_supply_outside_the_table_is_an_error():
    with pytest.raises(WaveformError):
        settled_period((2.4, 3.3), (63e-9, 62e-9), [2.0])


def test_a_table_that_does_not_rise_is_an_error():
    with pytest.raises(WaveformError):
        settled_period((3.3, 2.4), (62e-9, 63e-9), [3.0])


def test_nothing_to_compare_is_an_error():
    with pytest.raises(WaveformError):
        worst_relative([], [])
