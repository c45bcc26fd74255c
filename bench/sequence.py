#!/usr/bin/env python3
# =============================================================================
# sequence.py
# clk_out when en falls at five phases of a period
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick.ringbench import STEP, clock_lines, environment, reset_code, run, run_deck, running_levels
from aldtick.timing import pulses
from aldtick.waveform import WaveformError, crossings, read_wrdata

SETTLE = 0.6e-6
OBSERVE = 0.5e-6
PHASES = 5
EDGE = 0.3e-9


def deck(title, code, temp, vdd, conditions, disable, stop):
    """The whole clock at a fixed code, running from its operating point, with en falling at one time."""
    logic = conditions["vdd_logic"]
    lines = clock_lines(title, conditions["header"], conditions["netlist"], code, vdd, temp, logic)
    enable = f"pwl(0 {logic:g} {disable:.12g} {logic:g} {disable + EDGE:.12g} 0)"
    lines = [f"venable en_source 0 {enable}" if line.startswith("venable ") else line for line in lines]
    lines += [*running_levels(vdd), ".control", "save clk_out", f"tran {STEP:g} {stop:.12g}",
              "wrdata DATA clk_out", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_run(name, text):
    """Run one deck and return time and clk_out; any ngspice error raises."""
    folder = environment()["folder"]
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    run_deck(folder, name, text.replace("DATA", str(data)), timeout=3600)
    waves = read_wrdata(data, ("clk_out",))
    return waves["time"], waves["clk_out"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    conditions = environment()
    level = conditions["vdd_logic"] / 2
    code = reset_code()

    # Normal high and low times and period, and a rising edge to time the phases from
    time, clk = simulate_run("running", deck("aldtick running", code, temp, vdd, conditions, 1.0, 2 * SETTLE))
    _, widths, kinds = pulses(time, clk, level, after=SETTLE / 2)
    normal = {kind: widths[kinds == kind].mean() for kind in (0, 1)}
    period = normal[0] + normal[1]
    edges = crossings(time, clk, level)
    edge = edges[edges <= SETTLE][-1]
    print(f"normal high {normal[1] * 1e9:.3f} ns, low {normal[0] * 1e9:.3f} ns")

    # Disable at five phases of clk_out
    stop_ratio, rest_levels = np.inf, []
    for phase in range(PHASES):
        disable = edge + phase * period / PHASES
        end = disable + OBSERVE
        time, clk = simulate_run(f"phase{phase}", deck(f"aldtick disable at phase {phase}/{PHASES}", code, temp, vdd,
                                                       conditions, disable, end))
        rises = crossings(time, clk, level)
        falls = crossings(time, clk, level, rising=False)
        last = max(rises[rises <= disable].max(), falls[falls <= disable].max())
        _, widths, kinds = pulses(time, clk, level, after=last, before=end)
        ratios = widths / np.where(kinds == 1, normal[1], normal[0])
        shortest = ratios.min() if len(ratios) else np.inf
        rest = clk[(time > end - 0.1e-6) & (time <= end)]
        rest_levels.append(rest.max())
        stop_ratio = min(stop_ratio, shortest)
        print(f"phase {phase}/{PHASES}: disable at {disable * 1e6:.4f} us, {len(widths)} pulses after it, "
              f"shortest {shortest:.3f} of normal, rests at {rest.min():.3f} V to {rest.max():.3f} V")

    if not np.isfinite(stop_ratio):
        raise WaveformError("no whole clk_out pulse after en fell in any phase")
    print(f"stop_ratio = {stop_ratio:.6g}")
    print(f"rest_v = {max(rest_levels):.6g}")


if __name__ == "__main__":
    run(main, "sequence")
