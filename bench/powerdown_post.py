#!/usr/bin/env python3
# =============================================================================
# powerdown_post.py
# Edges after disable, idle current and restart time
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.waveform import WaveformError, crossings, period_settling_time, read_wrdata, settling_time

DISABLE = 4.5e-6
IDLE = (6.5e-6, 9.4e-6)
ENABLE = 9.5e-6
BIAS_BAND = 0.05
PERIOD_BAND = 0.02
LOGIC_LEVEL = 0.5


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_wrdata(folder / "powerdown.data", ("vres", "clk", "vdd", "isupply"))
    time = waves["time"]
    edges = crossings(time, waves["clk"], LOGIC_LEVEL)

    # Ring stop
    stray = edges[(edges > DISABLE) & (edges < ENABLE)]

    # Idle current, time-weighted over the idle window
    idle = (time >= IDLE[0]) & (time <= IDLE[1])
    if idle.sum() < 2:
        raise WaveformError("no samples in the idle window")
    current = -np.trapezoid(waves["isupply"][idle], time[idle]) / (time[idle][-1] - time[idle][0])

    # Restart after en rises again
    after = time >= ENABLE
    bias_time, _ = settling_time(time[after], waves["vres"][after], BIAS_BAND, time[-1] - 1e-6)
    restart = edges[edges > ENABLE]
    period_time, period = period_settling_time(restart, PERIOD_BAND)

    print(f"edges_after_disable = {len(stray)}")
    print(f"last_edge_us = {(stray[-1] - DISABLE) * 1e6 if len(stray) else 0:.6g}")
    print(f"idle_current_ua = {current * 1e6:.6g}")
    print(f"restart_us = {(max(bias_time, period_time) - ENABLE) * 1e6:.6g}")
    print(f"restart_ratio = {np.diff(restart).min() / period:.6g}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"powerdown figures failed: {error}")
