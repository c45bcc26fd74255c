#!/usr/bin/env python3
# =============================================================================
# model.py
# Model fit from block runs, checked on the whole clock
# =============================================================================

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aldtick import model, noise
from aldtick.ringbench import STEP, STOP, Point, environment, reset_code, run, run_deck, simulate
from aldtick.search import successive_approximation
from aldtick.waveform import WaveformError, frequency, read_wrdata

# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------
# The chain is fitted away from the whole-clock checks at 8, 23 and the
# reset code, so that those three are held out of the fit
FIT_CODES = (0, 4, 12, 20, 27, 31)
SUPPLIES = (2.4, 2.7, 3.0, 3.3, 3.6)
RING_CODES = (0, 16, 31)


RESET_CODE = reset_code()
CARRIES = (0, 7, 15, 23, 30)
HELD_OUT = (8, 23, RESET_CODE)
CHECK_CODES = tuple(sorted({*HELD_OUT, *CARRIES, *(c + 1 for c in CARRIES)}))
if set(HELD_OUT) & set(FIT_CODES):
    raise SystemExit(f"model bench failed: codes {sorted(set(HELD_OUT) & set(FIT_CODES))} are in the fit")

SKIP = 2
CYCLES = 10


def code_sources(vdd_logic):
    lines = []
    for bit in range(5):
        lines += [f".param code{bit}=0",
                  f"vcode{bit} code{bit}_source 0 {{code{bit} * {vdd_logic:g}}}",
                  f"rcode{bit} code{bit}_source code{bit} 1k"]
    return lines


def set_code(code):
    return [f"alterparam code{bit}={(code >> bit) & 1}" for bit in range(5)]


# -----------------------------------------------------------------------------
# Chain current against code and supply
# -----------------------------------------------------------------------------
def chain_currents(conditions, vdd):
    """vbn current into the ring's diode, DC, at each fit code and supply, and
    at every code at the corner's supply.

    The ring's nodes are held low, because a free ring has only its metastable
    point at DC, on which the operating point took minutes to converge. The
    enables are tied to their enabled levels, as aldtick_enable drives them."""
    folder, vdd_logic = conditions["folder"], conditions["vdd_logic"]
    lines = [
        "* aldtick chain current against code and supply",
        f'.include "{conditions["header"]}"',
        f'.include "{conditions["netlist"]}"',
        "vsupply vdd_source 0 3.0",
        "rsupply vdd_source vdd 2",
        f"vlogic vdd_logic 0 {vdd_logic:g}",
        "rcore    vdd en_core 1k",
        "rhold    vdd enhv 1k",
        "rholdb   enb 0 1k",
        *code_sources(vdd_logic),
        "xbias    vdd 0 en_core nbias kick aldtick_bias",
        "xdac     0 en_core nbias code4 code3 code2 code1 code0 itrim aldtick_trim_dac",
        "xmirror  vdd vdd_logic 0 en_core enhv enb itrim code4 code3 code2 code1 code0 vbn_out aldtick_mirror",
        "vmeter   vbn_out vbn 0",
        "xring    vdd 0 enhv enb vbn n1 n2 n3 n4 n5 aldtick_ring",
        *[f"vhold{stage} n{stage} 0 0" for stage in range(1, 6)],
        # Each sweep starts with gmin stepping, where the direct solve used to
        # fail after all of its itl1 iterations; the currents agree to 1e-10
        ".option noopiter",
        ".control",
        "set num_threads=1",
    ]
    for code in FIT_CODES:
        lines += [*set_code(code), "reset",
                  f"dc vsupply {SUPPLIES[0]} {SUPPLIES[-1]} 0.3",
                  f"wrdata chain{code}.data i(vmeter)"]
    for code in model.CODES:
        lines += [*set_code(code), "reset",
                  f"dc vsupply {vdd:g} {vdd:g} 0.1",
                  f"wrdata every{code}.data i(vmeter)"]
    lines += [".endc", ".end"]
    run_deck(folder, "chain", "\n".join(lines) + "\n")

    codes, vdds, currents = [], [], []
    for code in FIT_CODES:
        table = np.loadtxt(folder / f"chain{code}.data", ndmin=2)
        if table.shape[0] != len(SUPPLIES):
            raise WaveformError(f"chain{code}.data holds {table.shape[0]} points, not {len(SUPPLIES)}")
        codes += [code] * len(SUPPLIES)
        vdds += list(table[:, 0])
        currents += list(table[:, 1])

    every = []
    for code in model.CODES:
        table = np.loadtxt(folder / f"every{code}.data", ndmin=2)
        if table.shape[0] != 1 or not table[0, 1] > 0:
            raise WaveformError(f"every{code}.data holds no positive current")
        every.append(table[0, 1])
    return np.array(codes), np.array(vdds), np.array(currents), np.array(every)


# -----------------------------------------------------------------------------
# Ring from a fixed current against supply
# -----------------------------------------------------------------------------
def ring_periods(conditions, bias_currents):
    """Ring and clock path fed by a fixed current into the vbn diode."""
    folder, vdd_logic = conditions["folder"], conditions["vdd_logic"]
    lines = [
        "* aldtick ring from a fixed current against supply",
        f'.include "{conditions["header"]}"',
        f'.include "{conditions["netlist"]}"',
        ".param supply=3.0 bias=3u",
        "vsupply vdd_source 0 {supply}",
        "rsupply vdd_source vdd 2",
        f"vlogic vdd_logic 0 {vdd_logic:g}",
        "ibias    vdd vbn {bias}",
        "cvbn     vbn 0 10f",
        "xring    vdd 0 vdd 0 vbn n1 n2 n3 n4 n5 aldtick_ring",
        "xedges   vdd 0 vdd vbn n1 n2 n3 n4 n5 clk mask n2_n aldtick_edges",
        *[f"cn{node}      n{node} 0 2f" for node in range(1, 6)],
        "xshifter vdd_logic 0 clk shift aldtick_level_shifter",
        "cclk     clk 0 2f",
        "xbuffer  clk_out shift vdd_logic 0 sg13g2_buf_1",
        "xload    load clk_out vdd_logic 0 sg13g2_buf_1",
        ".ic v(n1)={supply} v(n2)=0 v(n3)={supply} v(n4)=0 v(n5)={supply}",
        "+   v(xedges.r1)=0 v(xedges.r2)={supply} v(xedges.n1_n)=0 v(n2_n)={supply} v(xedges.n3_n)=0",
        "+   v(xedges.r2_n)=0 v(mask)={supply} v(clk)=0",
        ".control",
        "set num_threads=1",
        "save n1",
    ]
    runs = []
    for vdd in SUPPLIES:
        for current in bias_currents:
            index = len(runs)
            runs.append((vdd, current))
            lines += [f"alterparam supply={vdd:g}", f"alterparam bias={current:.6g}", "reset",
                      f"tran {STEP:g} {STOP:g}", f"wrdata ring{index}.data n1"]
    lines += [".endc", ".end"]
    run_deck(folder, "ring", "\n".join(lines) + "\n")

    currents, vdds, periods = [], [], []
    for index, (vdd, current) in enumerate(runs):
        waves = read_wrdata(folder / f"ring{index}.data", ("n1",))
        time, node = waves["time"], waves["n1"]
        first = frequency(time, node, vdd / 2, cycles=SKIP)
        after = time[0] + SKIP / first
        periods.append(1.0 / frequency(time, node, vdd / 2, after=after, cycles=CYCLES))
        currents.append(current)
        vdds.append(vdd)
    return np.array(currents), np.array(vdds), np.array(periods)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def fitted(conditions, vdd):
    """Parameters fitted to the block runs, and the DC chain current of every code."""
    codes, vdds, currents, every = chain_currents(conditions, vdd)
    chain = model.fit_chain(codes, vdds, currents)
    span = [(chain["dac_base_units"] + code) / (chain["bank_units"] - code) for code in RING_CODES]
    bias_currents = [chain["chain_current_a"] * ratio for ratio in span]
    ring = model.fit_ring(*ring_periods(conditions, bias_currents))
    return model.Parameters(**chain, **ring), every


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--fit-only", action="store_true", help="block runs and fit, no whole-clock points")
    arguments = parser.parse_args()

    conditions = environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    p, every = fitted(conditions, vdd)
    for name, value in vars(p).items():
        print(f"{name} = {value:.6g}")
    table = model.frequency(model.CODES, vdd, p)
    print(f"model_f0_mhz = {table[0] / 1e6:.6g}")
    print(f"model_f31_mhz = {table[31] / 1e6:.6g}")
    if arguments.fit_only:
        return

    measured, high = {}, {}
    for code in CHECK_CODES:
        point = simulate(Point(code, vdd, temp), f"clock{code}", table[code] / 1e6)
        measured[code] = point.frequency_mhz * 1e6
        high[code] = point.clk_high_pct
        print(f"code {code:2d}: transistors {measured[code] / 1e6:.4f} MHz, "
              f"model {table[code] / 1e6:.4f} MHz, clk_out high {high[code]:.1f} %")

    codes = sorted(measured)
    agreement = model.largest_error_pct([table[c] for c in codes], [measured[c] for c in codes])
    pairs = {low: (measured[low], measured[low + 1]) for low in CARRIES}
    for low, (f_low, f_high) in pairs.items():
        print(f"carry {low:2d}/{low + 1:2d}: step {(f_high / f_low - 1) * 100:.3f} %")
    print(f"agreement_pct = {agreement:.4g}")
    # Steps off the carries from the DC chain current of each code, so that a
    # leg drawn a unit too large shows at its own code, not only at a carry
    stepped = 1.0 / model.period_at_current(every, vdd, p)
    print(f"largest step of the fitted table: {np.max(model.steps_pct(table)):.3f} %")
    print(f"step_max_pct = {model.largest_step_pct(stepped, pairs):.4g}")
    print(f"f0_mhz = {measured[0] / 1e6:.6g}")
    # The trim reach rows: code 1 at or below 16.0 MHz, code 31 at or above 16.25 MHz
    print(f"f1_mhz = {measured[1] / 1e6:.6g}")
    print(f"f31_mhz = {measured[31] / 1e6:.6g}")
    print(f"freset_mhz = {measured[RESET_CODE] / 1e6:.6g}")
    print(f"clk_out high {min(high.values()):.1f} % to {max(high.values()):.1f} % over the checked codes")
    print(f"clk_high_pct = {high[RESET_CODE]:.4g}")

    # Jitter at the code that the search picks on the model's table
    code, _ = successive_approximation(lambda trial: table[trial] / 1e6)
    jitter = noise.estimate(conditions, code, vdd, temp, model.period(code, vdd, p), model.fall_delay(code, vdd, p))
    print(f"jitter estimate from .noise at code {code}: stage {jitter['stage_ps']:.1f} ps, "
          f"shared {jitter['shared_ps']:.1f} ps, switching point {jitter['trip_ps']:.1f} ps")
    print(f"jitter_ps = {jitter['jitter_ps']:.4g}")


if __name__ == "__main__":
    run(main, "model")
