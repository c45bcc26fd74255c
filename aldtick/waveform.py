# =============================================================================
# waveform.py
# Edges, frequency and stage delays from ngspice data
# =============================================================================

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class NotSettled(WaveformError):
    """A well-formed signal that does not settle within the run."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time, then one (time, value) pair per vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable waveform ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns of data, found {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path}: time is not increasing or a value is not a number")
    return {"time": table[:, 0], **{name: table[:, 2 * index + 1] for index, name in enumerate(names)}}


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    above = value > level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[steps]) / (value[steps + 1] - value[steps])
    return time[steps] + fraction * (time[steps + 1] - time[steps])


def rising_edges(time, value, level, after=0.0, cycles=None):
    """Rising crossings after a time, at most cycles + 1 of them, and at least three."""
    edges = crossings(time, value, level)
    edges = edges[edges > after]
    if cycles is not None:
        edges = edges[:cycles + 1]
    if len(edges) < 3:
        raise WaveformError(f"only {len(edges)} rising edges through {level:g} after {after:g} s")
    return edges


def frequency(time, value, level, after=0.0, cycles=None):
    """Mean frequency over whole cycles between rising crossings after a time."""
    edges = rising_edges(time, value, level, after, cycles)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def high_share(time, value, level, after=0.0, cycles=None):
    """Share of the period that value spends above level, over whole cycles
    from the first rising crossing after a time."""
    rises = rising_edges(time, value, level, after, cycles)
    falls = crossings(time, value, level, rising=False)
    index = np.searchsorted(falls, rises[:-1])
    if np.any(index >= len(falls)) or np.any(falls[np.minimum(index, len(falls) - 1)] >= rises[1:]):
        raise WaveformError("a cycle has no falling crossing between its rising ones")
    high = falls[index] - rises[:-1]
    return float(high.sum() / (rises[-1] - rises[0]))


def transition_times(time, value, low, high, after=0.0):
    """Mean rise (low to high) and fall (high to low) times of a node.

    In a directly cascaded starved ring the next stage switches far from the
    mid level, so delays taken at the mid level can come out negative. The
    transition times of one node are used instead: the fall is the starved
    discharge and the rise is the PMOS charge."""
    times = {}
    for name, rising in (("rise", True), ("fall", False)):
        starts = crossings(time, value, low if rising else high, rising)
        ends = crossings(time, value, high if rising else low, rising)
        starts, ends = starts[starts > after], ends[ends > after]
        spans = []
        for start in starts:
            index = np.searchsorted(ends, start)
            if index < len(ends):
                spans.append(ends[index] - start)
        if len(spans) < 2:
            raise WaveformError(f"too few {name} transitions between {low:g} and {high:g} after {after:g} s")
        times[name] = float(np.median(spans))
    return times["rise"], times["fall"]


def largest_deviation(values, reference):
    """The largest relative move from the reference, in percent, and the key where it happens."""
    if not values or reference <= 0:
        raise WaveformError("no values, or a reference that is not positive")
    key = max(values, key=lambda name: abs(values[name] / reference - 1))
    return abs(values[key] / reference - 1) * 100, key


def settling_time(time, value, band, final_from):
    """First time after which value stays within a relative band of its final value.

    The final value is the mean after final_from. The band is two-sided, so an
    overshoot counts as much as a slow approach."""
    tail = value[time >= final_from]
    if len(tail) == 0:
        raise WaveformError(f"no samples after {final_from:g} s for the final value")
    final = tail.mean()
    if final == 0:
        raise WaveformError("final value is zero, so no relative band exists")
    outside = np.nonzero(np.abs(value / final - 1) > band)[0]
    if len(outside) == 0:
        return float(time[0]), float(final)
    if outside[-1] + 1 >= len(time):
        raise NotSettled("the signal is still outside its band at the end")
    return float(time[outside[-1] + 1]), float(final)


def period_settling_time(edges, band, tail=10):
    """Time of the edge after which every period lies within a relative band of the final period."""
    periods = np.diff(edges)
    if len(periods) < tail + 2:
        raise NotSettled(f"only {len(periods)} periods, too few to judge settling")
    final = periods[-tail:].mean()
    outside = np.nonzero(np.abs(periods / final - 1) > band)[0]
    first = outside[-1] + 1 if len(outside) else 0
    if first > len(periods) - tail:
        raise NotSettled("the period is still outside its band at the end")
    return float(edges[first]), float(final)
