# =============================================================================
# timing.py
# Periods and pulse widths of clk_out in time
# =============================================================================

import numpy as np

from .waveform import NotSettled, WaveformError, crossings


def pulses(time, value, level, after=0.0, before=np.inf):
    """Start, width and level (1 high, 0 low) of every whole pulse between two times.

    A pulse is whole when both of its edges lie inside the window, so a pulse
    that is still running at either end is left out."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    inside = (edges >= after) & (edges <= before)
    edges, kinds = edges[inside], kinds[inside]
    return edges[:-1], np.diff(edges), kinds[:-1]


def periods(time, value, level, after=0.0, before=np.inf):
    """Start and length of every whole period between rising crossings inside a window."""
    edges = crossings(time, value, level)
    edges = edges[(edges >= after) & (edges <= before)]
    if len(edges) < 2:
        raise WaveformError(f"fewer than two rising edges through {level:g} between {after:g} s and {before:g} s")
    return edges[:-1], np.diff(edges)


def mean_over(time, value, starts, lengths):
    """Mean of a waveform over each interval, from its running integral."""
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    ends = starts + lengths
    return (np.interp(ends, time, integral) - np.interp(starts, time, integral)) / lengths


def settled_period(supplies, settled, vdd):
    """Settled period at a supply, interpolated from periods measured at fixed supplies."""
    supplies, settled = np.asarray(supplies, float), np.asarray(settled, float)
    if len(supplies) < 2 or np.any(np.diff(supplies) <= 0) or np.any(settled <= 0):
        raise WaveformError("the settled table needs rising supplies and positive periods")
    vdd = np.asarray(vdd, float)
    if np.any(vdd < supplies[0] - 1e-3) or np.any(vdd > supplies[-1] + 1e-3):
        raise WaveformError(f"supply outside the settled table ({supplies[0]:g} V to {supplies[-1]:g} V)")
    return np.interp(vdd, supplies, settled)


def worst_relative(values, references):
    """Largest relative departure from the references, signed, and its index."""
    relative = np.asarray(values, float) / np.asarray(references, float) - 1
    if len(relative) == 0:
        raise WaveformError("nothing to compare")
    index = int(np.argmax(np.abs(relative)))
    return float(relative[index]), index


def highest_before_swing(time, value, node, low, high, after=0.0):
    """Highest level of value before node, after a time, first falls below low and then rises through high."""
    below = np.nonzero((node < low) & (time > after))[0]
    if len(below) == 0:
        raise NotSettled(f"the node never falls below {low:g} after {after:g} s")
    swing = crossings(time[below[0]:], node[below[0]:], high)
    if len(swing) == 0:
        raise NotSettled(f"the node never rises through {high:g} after falling")
    return float(value[time < swing[0]].max()), float(swing[0])
