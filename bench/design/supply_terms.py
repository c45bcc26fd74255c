#!/usr/bin/env python3
# =============================================================================
# supply_terms.py
# Ring, stage current and clock against supply per corner
# =============================================================================
"""Design runs outside CI: the ring from an ideal current, the stage current
from the real chain, and the whole clock, each at 2.4, 3.0 and 3.6 V, at every
process corner and both temperature ends. Run with `make supply-terms`."""

import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
MODELS = KIT / "models"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
POINTS = [(process, passives, temp) for process, passives in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"))
          for temp in (-40, 85)]
SUPPLIES = (2.4, 3.0, 3.6)
CODE = 16
STAGE_CURRENT = "4.8u"

# -----------------------------------------------------------------------------
# Deck parts
# -----------------------------------------------------------------------------
def header(process, passives, temp):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".temp {temp}",
        ".option method=gear",
        f".include {ROOT / 'build/design/cells.spice'}",
        f".include {ROOT / 'spice/aldtick.spice'}",
    ])


def netlist():
    """The xschem cells with their subcircuit lines, the drawn ones as extracted by
    `signoff extract`, and the one standard cell the decks load with."""
    lines = []
    for path in sorted((ROOT / "build/xschem").glob("*.spice")):
        extracted = ROOT / "build/extracted" / path.name
        if extracted.exists():
            path = extracted
        for line in path.read_text().splitlines():
            line = re.sub(r"^\*\*\.(subckt|ends)", r".\1", line)
            if line.strip() != ".end":
                lines.append(line)
    text = STDCELLS.read_text()
    lines += re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends", text, re.S | re.M).group(0).splitlines()
    target = ROOT / "build/design/cells.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")


def codes(level):
    return "\n".join(f"vcode{bit} code{bit} 0 {level if (CODE >> bit) & 1 else 0}" for bit in range(5))


def ring_deck(vdd):
    """The ring cell alone, its diode fed from an ideal current."""
    return f"""
vsupply vdd 0 {vdd}
vhigh enhv 0 {vdd}
iref vdd vbn {STAGE_CURRENT}
xring vdd 0 enhv 0 vbn n1 n2 n3 n4 n5 aldtick_ring
xedges vdd 0 enhv vbn n1 n2 n3 n4 n5 clk mask n2_n aldtick_edges
.ic v(n1)={vdd} v(n2)=0 v(n3)={vdd} v(n4)=0 v(n5)={vdd}
.control
tran 0.5n 1.6u
meas tran first when v(n1)={vdd / 2} rise=3
meas tran last when v(n1)={vdd / 2} rise=13
let result = 10 / (last - first) / 1e6
echo "RESULT $&result"
.endc
"""


def stage_deck(vdd):
    """The current that the chain delivers into the ring's diode, read at the mirror's
    output PMOS because the extracted ring's devices have no schematic names."""
    holds = "\n".join(f"vhold{node} xdut.n{node} 0 {vdd - 0.3}" for node in range(1, 6))
    return f"""
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 1.2
ven en 0 1.2
{codes(1.2)}
xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick
{holds}
.control
op
let result = abs(@n.xdut.xmirror.xmpo2.nsg13_hv_pmos[ids]) * 1e6
echo "RESULT $&result"
.endc
"""


def clock_deck(vdd):
    """The whole clock at a fixed code."""
    return f"""
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 2
vlogic vdd_logic 0 1.2
ven en 0 1.2
{codes(1.2)}
xdut vdd vdd_logic 0 en code4 code3 code2 code1 code0 clk_out aldtick
xload clk clk_out vdd_logic 0 sg13g2_buf_1
.ic v(xdut.n1)={vdd} v(xdut.n2)=0 v(xdut.n3)={vdd} v(xdut.n4)=0 v(xdut.n5)={vdd}
.control
tran 0.5n 1.6u
meas tran first when v(xdut.n1)={vdd / 2} rise=3
meas tran last when v(xdut.n1)={vdd / 2} rise=13
let result = 10 / (last - first) / 1e6
echo "RESULT $&result"
.endc
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def run(job):
    (process, passives, temp), kind, vdd = job
    body = {"ring": ring_deck, "stage": stage_deck, "clock": clock_deck}[kind](vdd)
    with tempfile.TemporaryDirectory() as folder:
        osdi = "\n".join(f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi")))
        (Path(folder) / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
        deck = Path(folder) / "run.sp"
        deck.write_text(f"* {kind} {process} {temp} {vdd}\n{header(process, passives, temp)}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"), timeout=1200)
    found = re.search(r"^RESULT (\S+)", done.stdout, re.M)
    if not found:
        raise SystemExit(f"{kind} at {process} {temp} C {vdd} V failed:\n{done.stdout[-1500:]}{done.stderr[-500:]}")
    return float(found.group(1))


def main():
    netlist()
    jobs = [(point, kind, vdd) for point in POINTS for kind in ("ring", "stage", "clock") for vdd in SUPPLIES]
    with ThreadPoolExecutor(int(os.environ.get("JOBS", "4"))) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))

    print(f"Relative to 3.0 V: ring cell from an ideal {STAGE_CURRENT}A, chain current into its diode, clock at code {CODE}")
    print(f"{'point':14s} {'ring 2.4/3.6 V':>18s} {'chain 2.4/3.6 V':>18s} {'clock 2.4/3.6 V':>18s}   clock at 3.0 V")
    for point in POINTS:
        cells = []
        for kind in ("ring", "stage", "clock"):
            low, mid, high = (results[(point, kind, vdd)] for vdd in SUPPLIES)
            cells.append(f"{(low / mid - 1) * 100:+6.2f} / {(high / mid - 1) * 100:+6.2f} %")
        name = f"{point[0]} {point[2]} C"
        print(f"{name:14s} {cells[0]:>18s} {cells[1]:>18s} {cells[2]:>18s}   {results[(point, 'clock', 3.0)]:.3f} MHz")


if __name__ == "__main__":
    sys.exit(main())
