# =============================================================================
# model.py
# Frequency of the Aldtick clock against code, supply and temperature
# =============================================================================

import argparse
import math
import sys
import tomllib
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

STAGES = 5
NOMINAL_VDD = 3.0
CODES = np.arange(32)
PARAMETER_FILE = Path(__file__).resolve().parent / "model_parameters.toml"


# -----------------------------------------------------------------------------
# Equations
# -----------------------------------------------------------------------------
@dataclass
class Parameters:
    """One process corner at one temperature.

    The stage current is the vbn current into the ring's diode, which the
    ring's sources copy. The fall charge is the node charge per fall referred
    to that current, so the fall delay is fall_charge / current."""

    chain_current_a: float          # vbn current at a trim ratio of 1, 3.0 V
    chain_supply_coefficient: float # 1/V, relative slope of the chain current
    dac_base_units: float           # DAC base leg, in bit-0 units
    bank_units: float               # mirror bank with every bit on, in units
    fall_charge_c: float            # at 3.0 V
    fall_charge_slope: float        # 1/V, relative
    fall_charge_curvature: float    # 1/V^2, relative
    rise_delay_s: float             # per stage, at 3.0 V
    rise_exponent: float            # t_rise goes as vdd^-rise_exponent


def trim_ratio(code, p):
    """DAC current over the mirror bank: (base + code) / (bank - code)."""
    return (p.dac_base_units + code) / (p.bank_units - code)


def stage_current(code, vdd, p):
    return p.chain_current_a * trim_ratio(code, p) * (1 + p.chain_supply_coefficient * (vdd - NOMINAL_VDD))


def fall_charge(vdd, p):
    step = vdd - NOMINAL_VDD
    return p.fall_charge_c * (1 + p.fall_charge_slope * step + p.fall_charge_curvature * step ** 2)


def fall_delay(code, vdd, p):
    return fall_charge(vdd, p) / stage_current(code, vdd, p)


def rise_delay(vdd, p):
    return p.rise_delay_s * (vdd / NOMINAL_VDD) ** -p.rise_exponent


def period_at_current(current, vdd, p):
    """Each of the five nodes falls and rises once per period."""
    return STAGES * (fall_charge(vdd, p) / current + rise_delay(vdd, p))


def period(code, vdd, p):
    return period_at_current(stage_current(code, vdd, p), vdd, p)


def frequency(code, vdd, p):
    return 1.0 / period(code, vdd, p)


def steps_pct(frequencies):
    """Relative step from each code to the next, in %."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (frequencies[1:] / frequencies[:-1] - 1) * 100


# -----------------------------------------------------------------------------
# Fits to block simulations
# -----------------------------------------------------------------------------
def fit_chain(codes, vdds, currents):
    """Chain current against code and supply, from the DC bench of bias, DAC and mirror."""
    codes, vdds, currents = (np.asarray(x, dtype=float) for x in (codes, vdds, currents))
    if not (codes.size == vdds.size == currents.size) or codes.size < 4 or np.any(currents <= 0):
        raise ValueError("the chain fit needs at least four positive currents")

    def residual(x):
        current, coefficient, base, bank = x
        model = current * (base + codes) / (bank - codes) * (1 + coefficient * (vdds - NOMINAL_VDD))
        return np.log(model / currents)

    start = [float(np.median(currents)), 0.05, 85.0, 116.0]
    result = least_squares(residual, start, bounds=([0, -1, 1, 32], [np.inf, 1, 1000, 1000]))
    if not result.success:
        raise ValueError(f"chain fit failed: {result.message}")
    return dict(zip(("chain_current_a", "chain_supply_coefficient", "dac_base_units", "bank_units"), result.x))


def fit_ring(currents, vdds, periods):
    """Fall charge and rise delay from the ring fed by fixed currents.

    The period is linear in 1/I at each supply, 5 (Q(V) / I + t_rise(V))."""
    currents, vdds, periods = (np.asarray(x, dtype=float) for x in (currents, vdds, periods))
    if not (currents.size == vdds.size == periods.size) or currents.size < 5 or np.any(periods <= 0):
        raise ValueError("the ring fit needs at least five positive periods")

    def residual(x):
        charge, slope, curvature, rise, exponent = x
        step = vdds - NOMINAL_VDD
        model = STAGES * (charge * 1e-15 * (1 + slope * step + curvature * step ** 2) / currents
                          + rise * 1e-9 * (vdds / NOMINAL_VDD) ** -exponent)
        return np.log(model / periods)

    start = [float(np.median(periods * currents)) / STAGES * 1e15 * 0.7, 0.2, 0.0, 2.0, 1.0]
    result = least_squares(residual, start)
    if not result.success:
        raise ValueError(f"ring fit failed: {result.message}")
    charge, slope, curvature, rise, exponent = result.x
    return {"fall_charge_c": charge * 1e-15, "fall_charge_slope": slope, "fall_charge_curvature": curvature,
            "rise_delay_s": rise * 1e-9, "rise_exponent": exponent}


def largest_error_pct(model, reference):
    """Largest |model / reference - 1| in %, over matched points."""
    model, reference = np.asarray(model, dtype=float), np.asarray(reference, dtype=float)
    if model.shape != reference.shape or model.size == 0 or np.any(reference <= 0):
        raise ValueError("model and reference points do not match")
    return float(np.max(np.abs(model / reference - 1)) * 100)


def largest_step_pct(model_frequencies, measured_pairs):
    """Largest step over all 31, measured pairs replacing the model's steps.

    measured_pairs maps the lower code of a pair to its two frequencies."""
    steps = steps_pct(model_frequencies)
    if steps.size != 31:
        raise ValueError("the model table must hold 32 codes")
    for low, (f_low, f_high) in measured_pairs.items():
        if not 0 <= low < 31 or not (f_low > 0 and f_high > 0):
            raise ValueError(f"bad measured pair at code {low}")
        steps[low] = (f_high / f_low - 1) * 100
    return float(np.max(np.abs(steps)))


# -----------------------------------------------------------------------------
# Recorded parameter sets
# -----------------------------------------------------------------------------
def load(path=PARAMETER_FILE):
    """Parameter sets by process and temperature, from the generated record."""
    with open(path, "rb") as file:
        table = tomllib.load(file)
    names = {field.name for field in fields(Parameters)}
    sets = {}
    for key, values in table.get("point", {}).items():
        process, temp = key.split("_")
        sets[(process, float(temp))] = Parameters(**{name: float(values[name]) for name in names})
    if not sets:
        raise ValueError(f"{path} holds no parameter set")
    return sets


def at_temperature(sets, process, temp):
    """Parameters at any temperature, linear between the recorded ones."""
    temps = sorted(t for (p, t) in sets if p == process)
    if not temps:
        raise KeyError(f"no parameters for process {process}")
    if temp <= temps[0] or temp >= temps[-1]:
        nearest = temps[0] if temp <= temps[0] else temps[-1]
        if not math.isclose(temp, nearest):
            raise ValueError(f"{temp} C lies outside the recorded {temps[0]} C to {temps[-1]} C")
        return sets[(process, nearest)]
    upper = next(t for t in temps if t >= temp)
    lower = max(t for t in temps if t <= temp)
    if upper == lower:
        return sets[(process, lower)]
    weight = (temp - lower) / (upper - lower)
    low, high = asdict(sets[(process, lower)]), asdict(sets[(process, upper)])
    return Parameters(**{name: low[name] + weight * (high[name] - low[name]) for name in low})


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aldtick.model")
    commands = parser.add_subparsers(dest="command", required=True)
    table = commands.add_parser("table", help="frequency of every code, one line each")
    table.add_argument("--process", default="tt")
    table.add_argument("--temp", type=float, default=27.0)
    table.add_argument("--vdd", type=float, default=NOMINAL_VDD)
    table.add_argument("--parameters", type=Path, default=PARAMETER_FILE)
    arguments = parser.parse_args(argv)

    p = at_temperature(load(arguments.parameters), arguments.process, arguments.temp)
    for code in CODES:
        print(f"{code} {frequency(code, arguments.vdd, p):.1f}")


if __name__ == "__main__":
    sys.exit(main())
