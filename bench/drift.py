#!/usr/bin/env python3
# =============================================================================
# drift.py
# Trim at 27 C and 3.0 V, then move the temperature
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.ringbench import Point, at_code, run, simulate, trim
from aldtick.waveform import largest_deviation

TRIM_VDD = 3.0
TRIM_TEMP = 27
TEMPERATURES = (-40, 85)


def main():
    code, points = trim(TRIM_VDD, TRIM_TEMP)
    results = {TRIM_TEMP: at_code(points, code, TRIM_VDD, TRIM_TEMP, "temp27")}
    for temp in TEMPERATURES:
        results[temp] = simulate(Point(code, TRIM_VDD, temp), f"temp{temp}", results[TRIM_TEMP].frequency_mhz)

    reference = results[TRIM_TEMP].frequency_mhz
    deviation, worst = largest_deviation({temp: point.frequency_mhz for temp, point in results.items()}, reference)
    print(f"code = {code}")
    print(f"deviation_pct = {deviation:.6g}")
    print(f"worst_temp = {worst:g}")
    for temp, point in sorted(results.items()):
        tag = f"m{-temp}" if temp < 0 else f"{temp}"
        print(f"freq_mhz_{tag} = {point.frequency_mhz:.6g}")
        print(f"rise_ns_{tag} = {point.rise_ns:.6g}")
        print(f"fall_ns_{tag} = {point.fall_ns:.6g}")


if __name__ == "__main__":
    run(main, "drift")
