# =============================================================================
# test_waveform.py
# Edge, frequency and delay measurements on known signals
# =============================================================================

import numpy as np
import pytest

from aldtick.waveform import (WaveformError, crossings, frequency, high_share, largest_deviation,
                              period_settling_time, read_wrdata, settling_time, transition_times)


def square(frequency_hz, duty=0.5, length=2e-6, step=0.1e-9, delay=0.0, high=3.0, edge=1e-9):
    """A trapezoid clock with finite edges."""
    time = np.arange(0, length, step)
    phase = ((time - delay) * frequency_hz) % 1.0
    period = 1 / frequency_hz
    ramp = edge / period
    value = np.clip(np.minimum(phase / ramp, (duty - phase) / ramp + 1), 0, 1)
    value[phase > duty + ramp] = 0
    return time, high * value


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_frequency_of_a_16_mhz_clock():
    time, value = square(16e6)
    assert frequency(time, value, 1.5) == pytest.approx(16e6, rel=1e-3)


def test_frequency_ignores_duty_cycle_and_level():
    time, value = square(15.3e6, duty=0.2)
    assert frequency(time, value, 0.5, after=0.3e-6) == pytest.approx(15.3e6, rel=1e-3)


def test_frequency_counts_only_the_requested_cycles():
    time, value = square(10e6)
    assert frequency(time, value, 1.5, cycles=4) == pytest.approx(10e6, rel=1e-3)


def test_rising_and_falling_crossings_differ():
    time, value = square(10e6, duty=0.25, edge=2e-9)
    rising = crossings(time, value, 1.5, rising=True)
    falling = crossings(time, value, 1.5, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=0.05e-9)
    assert falling[0] == pytest.approx(25e-9 + 1e-9, abs=0.05e-9)


def test_transition_times_are_not_swapped():
    # slow 8 ns fall and quick 2 ns rise between 0 and 3 V
    period, step = 50e-9, 0.01e-9
    time = np.arange(0, 1e-6, step)
    phase = time % period
    value = np.interp(phase, [0, 2e-9, 25e-9, 33e-9, period], [0, 3, 3, 0, 0])
    rise, fall = transition_times(time, value, 0.3, 2.7)
    assert rise == pytest.approx(0.8 * 2e-9, rel=0.01)
    assert fall == pytest.approx(0.8 * 8e-9, rel=0.01)


# -----------------------------------------------------------------------------
# Worst pick, both orders
# -----------------------------------------------------------------------------
def test_largest_deviation_picks_the_worst_either_way():
    assert largest_deviation({"low": 15.0, "high": 16.4}, 16.0) == pytest.approx((6.25, "low"))
    assert largest_deviation({"low": 15.6, "high": 17.2}, 16.0) == pytest.approx((7.5, "high"))


# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------
def test_a_node_that_never_reaches_the_top_has_no_transition_times():
    time = np.linspace(0, 1e-6, 10000)
    value = 1.5 + np.sin(2 * np.pi * 16e6 * time)
    with pytest.raises(WaveformError):
        transition_times(time, value, 0.3, 2.7)


def test_flat_signal_has_no_frequency():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(WaveformError):
        frequency(time, np.full_like(time, 3.0), 1.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.data", ["n5"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.data"
    path.write_text("0 0 1.5\n1e-9 1e-9 oops\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["n5"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.data"
    path.write_text("0 0 1.5\n1e-9 1e-9 1.6\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["n5", "n1"])


def test_wrdata_columns_are_read_in_order(tmp_path):
    path = tmp_path / "two.data"
    path.write_text("0 0.1 0 2.0\n1e-9 0.2 1e-9 2.5\n2e-9 0.3 2e-9 2.9\n")
    data = read_wrdata(path, ["a", "b"])
    assert list(data["a"]) == [0.1, 0.2, 0.3]
    assert list(data["b"]) == [2.0, 2.5, 2.9]


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def overshoot(peak, final=1.0, start=1e-6, tau=0.3e-6):
    time = np.linspace(0, 8e-6, 8001)
    value = np.where(time < start, 0.0, final + (peak - final) * np.exp(-(time - start) / tau))
    return time, value


def test_settling_time_of_an_overshoot():
    time, value = overshoot(peak=2.0)
    settled, final = settling_time(time, value, 0.05, final_from=7e-6)
    # 1 + exp(-t/tau) falls to 1.05 at t = tau ln 20
    assert settled == pytest.approx(1e-6 + 0.3e-6 * np.log(20), abs=5e-9)
    assert final == pytest.approx(1.0, rel=1e-3)


def test_settling_band_is_two_sided():
    rising, _ = settling_time(*overshoot(peak=0.5), 0.05, final_from=7e-6)
    falling, _ = settling_time(*overshoot(peak=1.5), 0.05, final_from=7e-6)
    assert rising == pytest.approx(1e-6 + 0.3e-6 * np.log(10), abs=5e-9)
    assert falling == pytest.approx(rising, abs=5e-9)


def test_a_signal_still_moving_at_the_end_has_no_settling_time():
    time = np.linspace(0, 8e-6, 801)
    with pytest.raises(WaveformError):
        settling_time(time, time * 1e6, 0.05, final_from=4e-6)


def test_period_settling_after_a_fast_start():
    periods = [40e-9] * 5 + [58e-9] * 3 + [62.5e-9] * 20
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    settled, final = period_settling_time(edges, 0.02)
    assert final == pytest.approx(62.5e-9)
    assert settled == pytest.approx(edges[8])


def test_period_settling_needs_enough_periods():
    with pytest.raises(WaveformError):
        period_settling_time(np.arange(5) * 62.5e-9, 0.02)


# -----------------------------------------------------------------------------
# Duty cycle
# -----------------------------------------------------------------------------
def test_high_share_of_a_63_percent_clock():
    time, value = square(16e6, duty=0.63)
    assert high_share(time, value, 1.5, after=0.2e-6) == pytest.approx(0.63, abs=2e-3)


def test_high_share_tells_high_from_low():
    time, value = square(16e6, duty=0.3)
    assert high_share(time, value, 1.5) == pytest.approx(0.3, abs=2e-3)
    assert high_share(time, 3.0 - value, 1.5) == pytest.approx(0.7, abs=2e-3)


def test_high_share_counts_only_the_requested_cycles():
    time, value = square(16e6, duty=0.4)
    assert high_share(time, value, 1.5, cycles=3) == pytest.approx(0.4, abs=2e-3)


def test_high_share_of_a_flat_line_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(WaveformError):
        high_share(time, np.full_like(time, 3.0), 1.5)


def test_high_share_after_the_last_edge_fails():
    time, value = square(16e6, duty=0.5, length=1e-6)
    with pytest.raises(WaveformError):
        high_share(time, value, 1.5, after=0.9e-6)
