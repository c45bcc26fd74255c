#!/usr/bin/env python3
# =============================================================================
# supply_step.py
# Clock periods through a supply step at the trimmed code
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.ringbench import STEP, at_code, clock_lines, environment, run, run_deck, running_levels, trim
from aldtick.timing import mean_over, periods, settled_period, worst_relative
from aldtick.waveform import read_wrdata

HIGH = 3.3
LOW = 2.4
SETTLE = 1e-6
RAMP = 1e-6
HOLD = 10e-6
AFTER = 5e-6
TABLE = (2.4, 3.0, 3.3)


def schedule():
    """Start of the fall, end of the fall, start of the rise, end of the rise and the stop time."""
    fall = SETTLE
    low = fall + RAMP
    rise = low + HOLD
    high = rise + RAMP
    return fall, low, rise, high, high + AFTER


def deck(code, temp, conditions, data):
    fall, low, rise, high, stop = schedule()
    supply = f"vsupply vdd_source 0 pwl(0 {HIGH:g} {fall:g} {HIGH:g} {low:g} {LOW:g} {rise:g} {LOW:g} {high:g} {HIGH:g})"
    lines = [supply if line.startswith("vsupply ") else line
             for line in clock_lines(f"aldtick supply step, code {code}", conditions["header"],
                                     conditions["netlist"], code, HIGH, temp, conditions["vdd_logic"])]
    lines += [
        *running_levels(HIGH),
        ".control",
        "save clk_out vdd",
        f"tran {STEP:g} {stop:g}",
        f"wrdata {data} clk_out vdd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_step(code, temp):
    conditions = environment()
    folder = conditions["folder"]
    data = folder / "step.data"
    data.unlink(missing_ok=True)
    run_deck(folder, "step", deck(code, temp, conditions, data), timeout=3600)
    return read_wrdata(data, ("clk_out", "vdd")), conditions["vdd_logic"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    code, points = trim(vdd, temp)

    # Settled periods at fixed supplies, the reference at each period's own supply
    settled = []
    for supply in TABLE:
        point = at_code(points, code, supply, temp, f"settled{supply:g}")
        settled.append(1e-6 / point.frequency_mhz)
        print(f"settled at {supply:.1f} V: {point.frequency_mhz:.4f} MHz")

    waves, vdd_logic = simulate_step(code, temp)
    time = waves["time"]
    fall, low, rise, high, stop = schedule()
    starts, lengths = periods(time, waves["clk_out"], vdd_logic / 2, after=fall - max(settled), before=high + AFTER)
    supplies = mean_over(time, waves["vdd"], starts, lengths)
    reference = settled_period(TABLE, settled, supplies)

    # Worst period in each part of the step
    parts = {"fall": (fall, low), "hold": (low, rise), "rise": (rise, high), "after": (high, stop)}
    for name, (begin, end) in parts.items():
        inside = (starts + lengths > begin) & (starts < end)
        error, index = worst_relative(lengths[inside], reference[inside])
        print(f"{name}: worst period {error * 100:+.3f} % at {starts[inside][index] * 1e6:.3f} us")

    error, index = worst_relative(lengths, reference)
    print(f"code = {code}")
    print(f"periods = {len(lengths)}")
    print(f"worst_us = {starts[index] * 1e6:.6g}")
    print(f"step_error_pct = {abs(error) * 100:.6g}")


if __name__ == "__main__":
    run(main, "supply step")
