#!/usr/bin/env python3
# =============================================================================
# startup_post.py
# Settling of the bias branch and the ring period
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.waveform import NotSettled, WaveformError, crossings, period_settling_time, read_wrdata, settling_time

BIAS_BAND = 0.05
PERIOD_BAND = 0.02
FINAL_FROM = 7e-6
LOGIC_LEVEL = 0.5


def ring_ready(time, waves):
    """Settled period and the time from which the ring is ready; NotSettled if never."""
    edges = crossings(time, waves["clk"], LOGIC_LEVEL)
    period_time, period = period_settling_time(edges, PERIOD_BAND)

    # Full swing at the squarer, which reads n5. The ring nodes themselves fall
    # for only three stage delays and stay above 1 V at ff_hot.
    supply = waves["vdd"][-1]
    late = time > period_time
    low, high = waves["square"][late].min(), waves["square"][late].max()
    if low > 0.1 * supply or high < 0.9 * supply:
        raise NotSettled(f"the squarer swings only from {low:.3f} V to {high:.3f} V")
    return period_time, period


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_wrdata(folder / "startup.data", ("vres", "square", "clk", "vdd"))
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
    if period is not None:
        print(f"freq_mhz = {1e-6 / period:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"startup figures failed: {error}")
