# =============================================================================
# ringbench.py
# One operating point of the clock, run through ngspice
# =============================================================================

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .search import successive_approximation
from .waveform import WaveformError, crossings, frequency, high_share, read_wrdata, transition_times

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.5e-9
STOP = 1.6e-6
SKIP = 2
CYCLES = 10
PROBES = ("n1", "clk")


@dataclass
class Point:
    code: int
    vdd: float
    temp: float = None
    frequency_mhz: float = 0.0
    rise_ns: float = 0.0
    fall_ns: float = 0.0
    clk_high_pct: float = 0.0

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


def deck(point, header, netlist, vdd_logic, data):
    """A fixed-code point that starts from its operating point.

    The ring nodes are set by .ic, without uic, so the bias chain starts at its
    DC solution and the ring leaves the metastable point at once."""
    high = f"{point.vdd:g}"
    lines = clock_lines(f"aldtick ring point, code {point.code}, {point.vdd:g} V", header, netlist,
                        point.code, point.vdd, point.temp, vdd_logic)
    lines += [
        f".ic v(xdut.n1)={high} v(xdut.n2)=0 v(xdut.n3)={high} v(xdut.n4)=0 v(xdut.n5)={high}",
        ".control",
        "save xdut.n1 clk",
        f"tran {STEP:g} {STOP:g}",
        f"wrdata {data} xdut.n1 clk",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(point, name):
    """Run one point; any ngspice error or missing waveform raises."""
    conditions = environment()
    folder = conditions["folder"]
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck(point, conditions["header"], conditions["netlist"], conditions["vdd_logic"], data))
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise WaveformError(f"ngspice failed on {path.name}: {failed[:1] or done.returncode}")

    waves = read_wrdata(data, PROBES)
    time, node = waves["time"], waves["n1"]
    settled = crossings(time, node, point.vdd / 2)
    if len(settled) < SKIP + CYCLES + 1:
        raise WaveformError(f"{path.name}: only {len(settled)} periods in {STOP:g} s")
    after = settled[SKIP - 1]
    point.frequency_mhz = frequency(time, node, point.vdd / 2, after=after, cycles=CYCLES) / 1e6
    # The nodes swing less than rail to rail at the fast corners, so the
    # transition levels are taken from the node's own swing.
    settled_part = node[time > after]
    low, high = settled_part.min(), settled_part.max()
    rise, fall = transition_times(time, node, low + 0.2 * (high - low), low + 0.8 * (high - low), after=after)
    point.rise_ns, point.fall_ns = rise * 1e9, fall * 1e9

    # clk_out must toggle too, or the point fails
    point.clk_high_pct = high_share(time, waves["clk"], conditions["vdd_logic"] / 2, after=after,
                                    cycles=CYCLES) * 100
    data.unlink()
    return point


def trim(vdd, temp):
    """Search the code at one supply and temperature, as the logic would. Returns the code and every point run."""
    points = {}

    def measure(code):
        points[code] = simulate(Point(code, vdd, temp), f"trim{code}")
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
    return simulate(Point(code, vdd, temp), name)


def run(main, name):
    """Run a bench; a failed simulation or measurement ends it with a non-zero exit."""
    try:
        main()
    except (WaveformError, ValueError, KeyError) as error:
        sys.exit(f"{name} bench failed: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the ngspice runs: {used.ru_utime + used.ru_stime:.0f} s")
