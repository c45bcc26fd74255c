# =============================================================================
# noise.py
# Cycle jitter of the clock, estimated from .noise
# =============================================================================

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .ringbench import clock_lines, path_levels
from .waveform import WaveformError

STAGES            = 5
POINTS_PER_DECADE = 10
GRID_PER_DECADE   = 400
ENVELOPE_FROM     = 4.0
SWEEP_STEP        = 2e-3
PROBE             = 1e6
CURRENT_AGREEMENT = 1e-3
FLICKER_NAMES     = ("_flicker", "_1overf", "1/f")
FIGURES           = ("trip_level", "stage_current", "node_capacitance", "vbn_level", "held_current", "trip_output")
FATAL             = ("failed!", "aborted", "not available", "timestep too small", "singular matrix", "no such vector")

# The band starts at 10 Hz because flicker noise diverges towards zero. It
# ends at 1 GHz because above it the current into a held node is mostly
# capacitive, which a free node would not integrate.
LOWEST            = 10.0
HIGHEST           = 1e9


class NoiseError(WaveformError):
    pass


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------
def window_weight(frequency, window):
    """sinc^2(pi f t) of a mean over a window t, one-sided.

    Above f t = 4 the weight is replaced by its mean over an oscillation,
    1 / (2 (pi f t)^2), so that a log grid need not follow the nulls."""
    frequency = np.asarray(frequency, dtype=float)
    product = frequency * window
    envelope = 1.0 / (2.0 * (math.pi * np.maximum(product, ENVELOPE_FROM)) ** 2)
    return np.where(product < ENVELOPE_FROM, np.sinc(product) ** 2, envelope)


def windowed_variance(frequency, density, window, lowest=LOWEST, highest=HIGHEST):
    """Variance of the mean of a noise over a window, from its one-sided density.

    The density is interpolated log-log onto a fine grid between the band
    limits, which the simulated frequencies must span."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a noise density needs at least two frequencies and one value at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("a noise density holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise NoiseError("noise frequencies must rise and densities must not be negative")
    if window <= 0 or not lowest < highest:
        raise NoiseError(f"window {window:g} s or band {lowest:g} Hz to {highest:g} Hz is not valid")
    if frequency[0] > lowest * (1 + 1e-9) or frequency[-1] < highest * (1 - 1e-9):
        raise NoiseError(f"the densities cover {frequency[0]:g} Hz to {frequency[-1]:g} Hz, "
                         f"not the band {lowest:g} Hz to {highest:g} Hz")

    decades = math.log10(highest / lowest)
    grid = np.logspace(math.log10(lowest), math.log10(highest), int(decades * GRID_PER_DECADE) + 1)
    # A tiny floor keeps zero densities finite in the log interpolation
    floor = np.maximum(density, 1e-300)
    fine = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.trapezoid(fine * window_weight(grid, window), grid))


def fall_variance(frequency, density, current, fall):
    """Timing variance of one current-limited fall, from the stage current's own noise.

    The charge that the noise adds over the fall is the mean current error
    times the fall, so sigma_t = fall * sigma_I / I. For white noise S this
    is S * fall / (2 I^2)."""
    return (fall / current) ** 2 * windowed_variance(frequency, density, fall)


def shared_variance(frequency, density, current, fall_total, period):
    """Period variance from a current error common to all five falls.

    The error is averaged over the period and stretches the fall share of
    the period, sigma_T = (T_fall / I) sigma_I."""
    return (fall_total / current) ** 2 * windowed_variance(frequency, density, period)


def edge_variance(frequency, density, slew, rise):
    """Timing variance of one switching edge from the reader's input noise.

    The reader's output integrates the excess current of its pull-up until
    it reaches the next trip point, so the input-referred voltage noise is
    averaged over that rise and divided by the slew of the falling input."""
    return windowed_variance(frequency, density, rise) / slew ** 2


def shared_part(total, own):
    """The part of the total density that is not a stage's own, never below zero.

    Above the vbn pole the two runs differ by a few percent either way, so a
    small negative difference is set to zero."""
    total, own = np.asarray(total, dtype=float), np.asarray(own, dtype=float)
    if total.shape != own.shape:
        raise NoiseError("the total and own densities are not on the same frequencies")
    return np.maximum(total - own, 0.0)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def read_raw(path):
    """Names and values of a real binary ngspice raw file, one row per point."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such raw file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path}: not a binary raw file")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    try:
        flags = next(line for line in header if line.startswith("Flags:")).split(":", 1)[1].split()
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
    except (StopIteration, ValueError):
        raise NoiseError(f"{path}: raw header is incomplete") from None
    if "complex" in flags:
        raise NoiseError(f"{path}: complex data where real densities were expected")
    names = [line.split("\t")[2] for line in header[first:first + count] if line.count("\t") >= 2]
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variable names for {count} variables")

    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points or points < 2:
        raise NoiseError(f"{path}: {len(data)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: a value is not a number")
    return names, values


def spectra(path):
    """Frequency, total and flicker output densities, and the input-referred density.

    Every noise source is listed per device with a suffix; the flicker part is
    the sum of the sources that the models name as flicker or 1/f noise."""
    names, values = read_raw(path)
    columns = {name: index for index, name in reversed(list(enumerate(names)))}
    for needed in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if needed not in columns:
            raise NoiseError(f"{path}: no {needed}")
    flicker = [index for index, name in enumerate(names)
               if name.startswith("onoise_") and any(mark in name for mark in FLICKER_NAMES)]
    if not flicker:
        raise NoiseError(f"{path}: no flicker sources listed, so the device contributions are missing")
    result = {
        "frequency": values[:, columns["frequency"]],
        "total": values[:, columns["onoise_spectrum"]],
        "flicker": values[:, flicker].sum(axis=1),
        "input": values[:, columns["inoise_spectrum"]],
    }
    if np.any(result["total"] <= 0) or np.any(result["flicker"] > result["total"] * (1 + 1e-6)):
        raise NoiseError(f"{path}: output densities are not positive or the flicker part exceeds the total")
    return result


def figures(log, names=FIGURES):
    """Scalars printed as name = value; every name must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"{match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise NoiseError(f"ngspice printed {', '.join(bad)} as not a number")
    return found


def check_log(log, name):
    """Any error, failed measure or missing vector raises, and so does a solver other than sparse."""
    failed = [line.strip() for line in log.splitlines()
              if line.strip().lower().startswith(("error", "fatal"))
              or any(mark in line.lower() for mark in FATAL)]
    if failed:
        raise NoiseError(f"ngspice failed on {name}: {failed[0]}")
    if "Using KLU" in log or "Using SPARSE" not in log:
        raise NoiseError(f"{name} did not run on the sparse solver, which .noise needs")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def deck(conditions, code, vdd, temp, name):
    """Whole clock with the ring held where n1 falls, three .noise runs.

    n5 is held at vdd, so stage 1's switch is on and its pull-up is off. The
    deck first sweeps n1 with n2 free to find stage 2's trip point. It then
    holds n1 halfway down its fall and n2 low, for the stage current, the
    node's capacitance (from its current at 1 MHz) and the current's noise.
    Next vbn is held at its own level for the stage's own part. Last, n1 is
    set to the trip point with n2 free for stage 2's input noise."""
    band = f"dec {POINTS_PER_DECADE} {LOWEST:g} {HIGHEST:g} 1"
    lines = clock_lines(f"aldtick noise, code {code}, {vdd:g} V", conditions["header"], conditions["netlist"],
                        code, vdd, temp, conditions["vdd_logic"],
                        # noopiter: each operating point starts with gmin stepping, where the
                        # direct solve failed after all of its itl1 iterations (same figures)
                        options=[".option sparse noopiter"])
    lines += [
        f"vhold1 xdut.n1 0 dc {vdd:g} ac 1",
        "hsense sense 0 vhold1 1",
        "vhold2 hold2 0 0",
        "rhold2 hold2 xdut.n2 1e12 noisy=0",
        f"vhold3 xdut.n3 0 {vdd:g}",
        "vhold4 xdut.n4 0 0",
        f"vhold5 xdut.n5 0 {vdd:g}",
        "vvbn vbn_hold 0 0",
        "rvbn vbn_hold xdut.vbn 1e15 noisy=0",
        # Without the clock path's levels the second operating point diverged
        # at ss_cold (design notes, section 30)
        ".nodeset " + " ".join(f"v(xdut.{node})={level}" for node, level in path_levels(vdd).items())
        + " v(xdut.kick)=0",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "",
        f"dc vhold1 {vdd:g} {0.2 * vdd:g} {-SWEEP_STEP:g}",
        f"meas dc trip when v(xdut.n2)={0.5 * vdd:g} cross=1",
        "let trip_level = trip",
        "print trip_level",
        f"let middle = ({vdd:g} + trip) / 2",
        'set middle = "$&middle"',
        'set trip = "$&trip"',
        "",
        "alter vhold1 dc = $middle",
        "alter rhold2 = 1e-3",
        "op",
        "let stage_current = -i(vhold1)",
        "let vbn_level = v(xdut.vbn)",
        "print stage_current vbn_level",
        'set vbn_level = "$&vbn_level"',
        f"ac lin 1 {PROBE:g} {PROBE:g}",
        f"let node_capacitance = -imag(i(vhold1)) / (2 * pi * {PROBE:g})",
        "print node_capacitance",
        f"noise v(sense) vhold1 {band}",
        "setplot noise1",
        f"write {name}_total.raw all",
        "",
        "alter vvbn dc = $vbn_level",
        "alter rvbn = 1e-3",
        "op",
        "let held_current = -i(vhold1)",
        "print held_current",
        f"noise v(sense) vhold1 {band}",
        "setplot noise3",
        f"write {name}_own.raw all",
        "",
        "alter vhold1 dc = $trip",
        "alter rhold2 = 1e12",
        "op",
        "let trip_output = v(xdut.n2)",
        "print trip_output",
        f"noise v(xdut.n2) vhold1 {band}",
        "setplot noise5",
        f"write {name}_trip.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(conditions, code, vdd, temp, name="noise"):
    """Run the noise deck; any ngspice error, missing output or value that is not a number raises."""
    folder = Path(conditions["folder"])
    outputs = [folder / f"{name}_{part}.raw" for part in ("total", "own", "trip")]
    for output in outputs:
        output.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(conditions, code, vdd, temp, name))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise NoiseError(f"ngspice failed on {path.name}: exit code {done.returncode}")
    check_log(log, path.name)
    result = figures(log)
    for part, output in zip(("total", "own", "trip"), outputs):
        result[part] = spectra(output)
    for output in outputs:
        output.unlink()
    return result


# -----------------------------------------------------------------------------
# Estimate
# -----------------------------------------------------------------------------
def combine(run, vdd, period, fall):
    """Cycle jitter and its parts from one noise run, all rms in ps.

    This is an estimate from .noise at held operating points, not a periodic
    noise analysis. Each stage's delay is its fall, which the stage current
    sets, and the rise of the stage it drives. The falling node's slew at
    the trip point is I / C, with C from the held node."""
    rise = period / STAGES - fall
    if period <= 0 or fall <= 0 or rise <= 0:
        raise NoiseError(f"period {period:g} s and fall {fall:g} s per stage do not fit five falls in a period")
    current = run["stage_current"]
    if current <= 0:
        raise NoiseError(f"stage current {current:g} A is not positive")
    if abs(run["held_current"] / current - 1) > CURRENT_AGREEMENT:
        raise NoiseError(f"holding vbn moved the stage current from {current:g} A to {run['held_current']:g} A")
    capacitance = run["node_capacitance"]
    if capacitance <= 0:
        raise NoiseError(f"node capacitance {capacitance:g} F is not positive")
    drop = vdd - run["trip_level"]
    if not 0 < drop < vdd:
        raise NoiseError(f"trip drop {drop:g} V is not within the supply")
    if not 0.1 * vdd < run["trip_output"] < 0.9 * vdd:
        raise NoiseError(f"n2 sits at {run['trip_output']:g} V at the trip point, outside its edge")

    slew = current / capacitance
    total, own, trip = run["total"], run["own"], run["trip"]
    frequency = total["frequency"]
    if not (np.array_equal(frequency, own["frequency"]) and np.array_equal(frequency, trip["frequency"])):
        raise NoiseError("the three noise runs are not on the same frequencies")
    shared = shared_part(total["total"], own["total"])
    shared_flicker = np.minimum(shared_part(total["flicker"], own["flicker"]), shared)
    trip_flicker = trip["input"] * trip["flicker"] / trip["total"]

    parts = {
        "stage": STAGES * fall_variance(frequency, own["total"], current, fall),
        "stage_flicker": STAGES * fall_variance(frequency, own["flicker"], current, fall),
        "shared": shared_variance(frequency, shared, current, STAGES * fall, period),
        "shared_flicker": shared_variance(frequency, shared_flicker, current, STAGES * fall, period),
        "trip": STAGES * edge_variance(frequency, trip["input"], slew, rise),
        "trip_flicker": STAGES * edge_variance(frequency, trip_flicker, slew, rise),
    }
    total_variance = parts["stage"] + parts["shared"] + parts["trip"]
    result = {"jitter_ps": math.sqrt(total_variance) * 1e12}
    result.update({f"{part}_ps": math.sqrt(value) * 1e12 for part, value in parts.items()})
    result.update({
        "stage_current_ua": current * 1e6,
        "node_capacitance_ff": capacitance * 1e15,
        "trip_drop_v": drop,
        "slew_v_per_ns": slew * 1e-9,
        "ramp_ns": drop / slew * 1e9,
        "fall_ns": fall * 1e9,
        "rise_ns": rise * 1e9,
        "edge_bandwidth_mhz": 1 / (2 * rise) / 1e6,
    })
    return result


def estimate(conditions, code, vdd, temp, period_s, fall_s, name="noise"):
    """Cycle jitter, rms in ps, estimated from .noise, with its parts.

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the jitter is an estimate from .noise at held operating
    points. conditions is ringbench.environment(). period_s is the clock
    period and fall_s the current-limited fall of one stage (the model's
    fall_delay), so that the five falls take 5 fall_s of the period."""
    run = simulate(conditions, code, vdd, temp, name)
    return combine(run, vdd, period_s, fall_s)
