#!/usr/bin/env python3
# =============================================================================
# reach.py
# Frequency at both ends of the trim range
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.ringbench import Point, run, simulate

ENDS = (0, 1, 31)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    for code in ENDS:
        point = simulate(Point(code, vdd, temp), f"code{code}")
        print(f"f{code}_mhz = {point.frequency_mhz:.6g}")


if __name__ == "__main__":
    run(main, "reach")
