#!/usr/bin/env python3
# =============================================================================
# supply.py
# Trim at 3.0 V, then sweep the supply at that code
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.ringbench import at_code, run, trim
from aldtick.waveform import largest_deviation

TRIM_VDD = 3.0
SWEEP = (2.4, 2.7, 3.0, 3.3, 3.45, 3.6)


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    code, points = trim(TRIM_VDD, temp)

    sweep = {}
    for vdd in SWEEP:
        point = at_code(points, code, vdd, temp, f"vdd{vdd:g}")
        sweep[vdd] = point
        print(f"vdd {vdd:.2f} V: {point.frequency_mhz:.4f} MHz, rise {point.rise_ns:.3f} ns, fall {point.fall_ns:.3f} ns, "
              f"clk_out high {point.clk_high_pct:.2f} %")

    # Both ends of the range at the trim supply
    for end in (1, 31):
        point = at_code(points, end, TRIM_VDD, temp, f"end{end}")
        print(f"f{end}_mhz = {point.frequency_mhz:.6g}")

    reference = sweep[TRIM_VDD]
    deviation, worst = largest_deviation({vdd: point.frequency_mhz for vdd, point in sweep.items()}, reference.frequency_mhz)
    print(f"code = {code}")
    print(f"railed_flag = {int(code in (0, 31))}")
    print(f"freq_mhz = {reference.frequency_mhz:.6g}")
    print(f"deviation_pct = {deviation:.6g}")
    print(f"worst_vdd = {worst:g}")
    print(f"rise_ns = {reference.rise_ns:.6g}")
    print(f"fall_ns = {reference.fall_ns:.6g}")
    print(f"fall_share = {reference.fall_share:.6g}")
    print(f"duty_pct = {reference.clk_high_pct:.6g}")
    print(f"beyond_rails_v = {max(point.clk_beyond_rails_v for point in sweep.values()):.6g}")


if __name__ == "__main__":
    run(main, "supply")
