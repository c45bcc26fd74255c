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
from .waveform import WaveformError, frequency, read_wrdata, transition_times

ROOT = Path(__file__).resolve().parent.parent
SETTLE = 2.0e-6
STOP = 4.0e-6
PROBES = ("n1", "clk")


@dataclass
class Point:
    code: int
    vdd: float
    temp: float = None
    frequency_mhz: float = 0.0
    rise_ns: float = 0.0
    fall_ns: float = 0.0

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


def deck(point, header, netlist, vdd_logic, data):
    bits = [(point.code >> bit) & 1 for bit in range(5)]
    lines = [
        f"* aldtick ring point, code {point.code}, {point.vdd:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "aldtick.spice"}"',
        *([f".temp {point.temp:g}"] if point.temp is not None else []),
        f"vsupply vdd_source 0 {point.vdd:g}",
        "rsupply vdd_source vdd 2",
        f"vlogic logic_source 0 {vdd_logic:g}",
        "rlogic logic_source vdd_logic 1",
        "xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick",
        "xload clk clk_out vdd_logic 0 sg13g2_buf_1",
        f"venable en_source 0 {vdd_logic:g}",
        "renable en_source en_in 50",
        "xenable en en_in vdd_logic 0 sg13g2_buf_1",
    ]
    for bit, level in enumerate(bits):
        lines += [f"vcode{bit} code{bit}_source 0 {level * vdd_logic:g}",
                  f"rcode{bit} code{bit}_source code{bit}_in 50",
                  f"xcode{bit} code{bit} code{bit}_in vdd_logic 0 sg13g2_buf_1"]
    lines += [
        ".control",
        "save xdut.n1 clk",
        f"tran 0.2n {STOP:g}",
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
    point.frequency_mhz = frequency(waves["time"], waves["n1"], point.vdd / 2, after=SETTLE) / 1e6
    rise, fall = transition_times(waves["time"], waves["n1"], 0.2 * point.vdd, 0.8 * point.vdd, after=SETTLE)
    point.rise_ns, point.fall_ns = rise * 1e9, fall * 1e9

    # clk_out must toggle too, or the point fails
    frequency(waves["time"], waves["clk"], conditions["vdd_logic"] / 2, after=SETTLE)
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


def run(main, name):
    """Run a bench; a failed simulation or measurement ends it with a non-zero exit."""
    try:
        main()
    except (WaveformError, ValueError, KeyError) as error:
        sys.exit(f"{name} bench failed: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the ngspice runs: {used.ru_utime + used.ru_stime:.0f} s")
