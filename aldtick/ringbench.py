# =============================================================================
# ringbench.py
# One operating point of the clock, run through ngspice
# =============================================================================

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .search import successive_approximation
from .waveform import WaveformError, crossings, frequency, high_share, read_wrdata, transition_times

ROOT = Path(__file__).resolve().parent.parent
# A coarser step reads the ring fast (0.28 % at 0.5 ns)
STEP = 0.25e-9
STOP = 1.6e-6
SKIP = 2
CYCLES = 10
# A point whose frequency can be guessed runs for SKIP + CYCLES + 2 periods
# of a clock 15 % slower than the guess; one that can't runs to STOP.
MARGIN = 0.85
# Frequency against the trim ratio (85 + code) / (116 - code), for guesses only
GUESS_EXPONENT = 0.77
PROBES = ("n1", "clk_out")


@dataclass
class Point:
    code: int
    vdd: float
    temp: float = None
    frequency_mhz: float = 0.0
    rise_ns: float = 0.0
    fall_ns: float = 0.0
    clk_high_pct: float = 0.0
    clk_beyond_rails_v: float = 0.0

    @property
    def fall_share(self):
        return self.fall_ns / (self.rise_ns + self.fall_ns)


def environment():
    """The paths and conditions that signoff hands to a command bench."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd_logic": float(os.environ["SIGNOFF_VDD_LOGIC"]),
        }
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def reset_code():
    """The code that the logic holds in reset, read from its parameter."""
    rtl = ROOT / "rtl" / "aldtick_cal.sv"
    found = re.findall(r"parameter\s+logic\s*\[4:0\]\s*RESET_CODE\s*=\s*5'd(\d+)", rtl.read_text())
    if len(found) != 1:
        raise WaveformError(f"{len(found)} RESET_CODE parameters in {rtl}")
    return int(found[0])


def clock_lines(title, header, netlist, code, vdd, temp, vdd_logic, options=()):
    """The whole clock at a fixed code, enabled, with its sources and load."""
    lines = [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "aldtick.spice"}"',
        *([f".temp {temp:g}"] if temp is not None else []),
        *options,
        f"vsupply vdd_source 0 {vdd:g}",
        "rsupply vdd_source vdd 2",
        f"vlogic logic_source 0 {vdd_logic:g}",
        "rlogic logic_source vdd_logic 1",
        "xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick",
        "xload clk clk_out vdd_logic 0 sg13g2_buf_1",
        f"venable en_source 0 {vdd_logic:g}",
        "renable en_source en 1k",
    ]
    for bit in range(5):
        level = (code >> bit) & 1
        lines += [f"vcode{bit} code{bit}_source 0 {level * vdd_logic:g}",
                  f"rcode{bit} code{bit}_source code{bit} 1k"]
    return lines


def path_levels(vdd):
    """Levels of the clock path and the enable latch that go with a running
    ring whose n1, n3 and n5 are high and n2 and n4 low."""
    high = f"{vdd:g}"
    return {"xedges.r1": "0", "xedges.r2": high, "xedges.n1_n": "0", "n2_n": high, "xedges.n3_n": "0",
            "xedges.r2_n": "0", "mask": high, "clk": "0", "xenable.window_n": "0", "xenable.hold_n": high,
            "xenable.core": high, "en_core": high, "enhv": high, "enb": "0"}


def running_levels(vdd):
    """Initial levels of a running clock: the ring's nodes alternate, and the
    clock path and enable latch sit in the state that goes with them.

    Without the clock path's levels the operating point diverged at ff, -40 C
    (design notes, section 27)."""
    high = f"{vdd:g}"
    levels = {"n1": high, "n2": "0", "n3": high, "n4": "0", "n5": high, **path_levels(vdd)}
    return [".ic " + " ".join(f"v(xdut.{node})={level}" for node, level in levels.items())]


def run_length(guess_mhz=None):
    """Transient length of a fixed-code point.

    The run is one transient without a pause. A pause to time the first
    periods ('stop when time > ...' and resume) made some resumed runs stop
    with 'timestep too small' a fraction of a picosecond later, at tt and at
    ss_cold (design notes, section 30)."""
    if guess_mhz is None:
        return STOP
    return min(STOP, (SKIP + CYCLES + 2) / (MARGIN * guess_mhz * 1e6))


def trim_ratio(code):
    return (85 + code) / (116 - code)


def guess_from(points, code):
    """A frequency guess for a code from the nearest code already run, or None."""
    if not points:
        return None
    near = min(points, key=lambda known: (abs(known - code), known))
    return points[near].frequency_mhz * (trim_ratio(code) / trim_ratio(near)) ** GUESS_EXPONENT


def deck(point, header, netlist, vdd_logic, data, length=STOP):
    """A fixed-code point that starts from its operating point.

    The ring nodes are set by .ic, without uic, so the bias chain starts at its
    DC solution and the ring leaves the metastable point at once."""
    lines = clock_lines(f"aldtick ring point, code {point.code}, {point.vdd:g} V", header, netlist,
                        point.code, point.vdd, point.temp, vdd_logic)
    lines += [
        *running_levels(point.vdd),
        ".control",
        "save xdut.n1 clk_out",
        f"tran {STEP:g} {length:.6g}",
        f"wrdata {data} xdut.n1 clk_out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text, timeout=1800):
    """Write NAME.sp in folder, run it in ngspice and keep its log as NAME.log;
    a non-zero exit, an error line or a step that collapsed raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise WaveformError(f"ngspice failed on {path.name}: {failed[:1] or done.returncode}")


def simulate(point, name, guess_mhz=None):
    """Run one point; any ngspice error or missing waveform raises.

    With a guess the run is cut to the periods that it needs; a guess that
    proves too high leaves too few periods, and the point runs again to STOP."""
    conditions = environment()
    folder = conditions["folder"]
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    run_deck(folder, name, deck(point, conditions["header"], conditions["netlist"], conditions["vdd_logic"], data,
                                run_length(guess_mhz)))
    path = folder / f"{name}.sp"
    waves = read_wrdata(data, PROBES)
    time, node = waves["time"], waves["n1"]
    settled = crossings(time, node, point.vdd / 2)
    if len(settled) < SKIP + CYCLES + 1:
        if guess_mhz is not None:
            return simulate(point, name, None)
        raise WaveformError(f"{path.name}: only {len(settled)} rising crossings in {time[-1]:g} s")
    after = settled[SKIP - 1]
    point.frequency_mhz = frequency(time, node, point.vdd / 2, after=after, cycles=CYCLES) / 1e6
    # The nodes swing less than rail to rail at the fast corners, so the
    # transition levels are taken from the node's own swing.
    settled_part = node[time > after]
    low, high = settled_part.min(), settled_part.max()
    rise, fall = transition_times(time, node, low + 0.2 * (high - low), low + 0.8 * (high - low), after=after)
    point.rise_ns, point.fall_ns = rise * 1e9, fall * 1e9

    # clk_out must toggle too, or the point fails
    logic = conditions["vdd_logic"]
    clk = waves["clk_out"]
    point.clk_high_pct = high_share(time, clk, logic / 2, after=after, cycles=CYCLES) * 100
    point.clk_beyond_rails_v = max(clk.max() - logic, -clk.min(), 0.0)
    data.unlink()
    return point


def trim(vdd, temp):
    """Search the code at one supply and temperature, as the logic would. Returns the code and every point run."""
    points = {}

    def measure(code):
        points[code] = simulate(Point(code, vdd, temp), f"trim{code}", guess_from(points, code))
        return points[code].frequency_mhz

    code, trials = successive_approximation(measure)
    for trial, mhz in trials:
        print(f"trial code {trial:2d}: {mhz:.4f} MHz")
    return code, points


def at_code(points, code, vdd, temp, name):
    """The trim search's own point where it ran at these conditions, else a new one."""
    point = points.get(code)
    if point is not None and point.vdd == vdd and point.temp == temp:
        return point
    return simulate(Point(code, vdd, temp), name, guess_from(points, code))


def run(main, name):
    """Run a bench; a failed simulation or measurement ends it with a non-zero exit."""
    try:
        main()
    except (WaveformError, ValueError, KeyError) as error:
        sys.exit(f"{name} bench failed: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the ngspice runs: {used.ru_utime + used.ru_stime:.0f} s")
