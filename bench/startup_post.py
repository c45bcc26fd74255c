#!/usr/bin/env python3
# =============================================================================
# startup_post.py
# Settling of the bias branch and the ring period
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.timing import highest_before_swing
from aldtick.waveform import NotSettled, WaveformError, crossings, period_settling_time, read_wrdata, settling_time

BIAS_BAND = 0.05
PERIOD_BAND = 0.02
FINAL_FROM = 5e-6
RAMP = 1e-6
LOGIC_LEVEL = 0.5


def ring_ready(time, waves):
    """Time from which the ring is ready and its settled period; NotSettled if never."""
    edges = crossings(time, waves["clk"], LOGIC_LEVEL)
    period_time, period = period_settling_time(edges, PERIOD_BAND)

    # Full swing of the vdd-domain clock that the ring's nodes time. The ring
    # nodes themselves fall for only three stage delays and stay above 1 V at
    # ff_hot.
    supply = waves["vdd"][-1]
    late = time > period_time
    low, high = waves["clock"][late].min(), waves["clock"][late].max()
    if low > 0.1 * supply or high < 0.9 * supply:
        raise NotSettled(f"the vdd-domain clock swings only from {low:.3f} V to {high:.3f} V")
    return period_time, period


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_wrdata(folder / "startup.data", ("vres", "clock", "clk", "vdd", "clk_out", "n1"))
    time = waves["time"]
    end = time[-1]

    # A bias or ring that is not ready by the end of the run is a measured
    # failure, not a broken bench: its time is the run's length, a lower bound
    late = []
    try:
        bias_time, vres = settling_time(time, waves["vres"], BIAS_BAND, FINAL_FROM)
    except NotSettled as reason:
        bias_time, vres = end, waves["vres"][time >= FINAL_FROM].mean()
        late.append(f"bias ({reason})")
    try:
        period_time, period = ring_ready(time, waves)
    except NotSettled as reason:
        period_time, period = end, None
        late.append(f"ring ({reason})")

    for part in late:
        print(f"not ready within the {end * 1e6:g} us run, time given as the run's length: {part}")
    print(f"bias_us = {bias_time * 1e6:.6g}")
    print(f"ring_us = {period_time * 1e6:.6g}")
    print(f"ready_us = {max(bias_time, period_time) * 1e6:.6g}")
    print(f"vres_mv = {vres * 1e3:.6g}")
    print(f"vres_peak_mv = {waves['vres'].max() * 1e3:.6g}")

    # clk_out from power-up: low until n1's first swing after the ramp (down
    # through half of vdd and up again), and no period shorter than the
    # settled one allows
    supply = waves["vdd"]
    try:
        quiet, swing = highest_before_swing(time, waves["clk_out"], waves["n1"] / np.maximum(supply, 0.1), 0.5, 0.5,
                                            after=RAMP)
        print(f"first swing of n1 at {swing * 1e6:.4f} us")
    except NotSettled as reason:
        quiet = waves["clk_out"].max()
        print(f"no swing of n1 within the run ({reason}), clk_out taken over the whole run")
    print(f"quiet_v = {quiet:.6g}")
    if period is not None:
        shortest = np.diff(crossings(time, waves["clk"], LOGIC_LEVEL)).min()
        print(f"start_ratio = {shortest / period:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"startup figures failed: {error}")
