#!/usr/bin/env python3
# =============================================================================
# reach.py
# Frequency at both ends of the trim range, for the design runs of crossed
# corners and mismatch (bench/design/crossings.toml). The signed-off reach
# rows take the same fixed-code points from the model bench.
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
