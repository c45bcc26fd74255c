#!/usr/bin/env python3
# =============================================================================
# write_core.py
# Writes the trim DAC, mirror and ring schematics
# =============================================================================
"""The three core sheets are regular arrays of unit devices, so they are typed
out here rather than drawn. Edit the sizes below and run `make schematics`."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
RULE = "-" * 48

# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
DAC_BASE_UNITS   = 65        # A: ratio (A + code) / (B - code)
BANK_BASE_UNITS  = 65        # B - 31
WEIGHTS          = (1, 2, 4, 8, 16)

DAC_UNIT         = ("0.5u", "4u")     # copies the bias output unit
SWITCH           = ("1u", "0.45u")
BANK_UNIT        = ("1u", "2u")
MIRROR_PMOS      = ("8u", "8u")
OUTPUT_FINGERS   = 16
VBN_DIODE        = ("2u", "2u")

RING_PMOS        = ("1u", "0.4u")
RING_SWITCH      = ("1u", "0.45u")
RING_SOURCE      = ("12u", "2u", 6)   # w, l, fingers: six times the vbn diode
RING_LOAD        = ("5.2u", "5.2u")   # cap_cmim, 40.6 fF


class Sheet:
    def __init__(self, name, description):
        self.lines = []
        self.labels = 0
        self.text(f"{RULE}\n{name}.sch\n{description}\n{RULE}", -400, -900, 0.3)
        self.text("Typed out by write_core.py. Edit the script, not this sheet.", -400, -760, 0.2)

    def text(self, body, x, y, size=0.18):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def ports(self, pins):
        for index, (kind, net) in enumerate(pins):
            self.lines.append(f"C {{{kind}.sym}} -380 {-700 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def mos(self, kind, name, x, y, drain, gate, source, bulk, size, fingers=1, note=None):
        width, length = size
        model = f"sg13_hv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} l={length} w={width} ng={fingers} m=1 model={model} spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "nmos" else (source, drain)
        self.label(x + 20, y - 30, top, 1)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, bulk, 1)
        self.label(x - 20, y, gate)
        if note:
            self.text(note, x + 60, y - 45)

    def cmim(self, name, x, y, top, bottom, size, note):
        width, length = size
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_cmim w={width} l={length} m=1 spiceprefix=X}}")
        self.label(x, y - 30, top, 1)
        self.label(x, y + 30, bottom, 1)
        self.text(note, x + 60, y - 45)

    def wire(self, name, x, y, net, value):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire estimate\"}}")
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)
        self.text("wire estimate", x + 30, y - 10)

    def write(self, name):
        (HERE / f"{name}.sch").write_text(HEADER + "\n".join(self.lines) + "\n")


def code_pins():
    return [("ipin", f"code{bit}") for bit in reversed(range(len(WEIGHTS)))]


def unit_legs(sheet, drain, gate, unit, switch_gate, note):
    """Binary-weighted legs of repeated unit pairs, each unit over its own switch."""
    column = 1
    for bit, weight in enumerate(WEIGHTS):
        for index in range(weight):
            x = 300 * column
            node = f"s{bit}_{index}"
            sheet.mos("nmos", f"M{bit}_{index}", x, 0, drain, gate or drain, node, "vss", unit,
                      note=note.format(bit=bit, weight=weight) if index == 0 else None)
            sheet.mos("nmos", f"S{bit}_{index}", x, 100, node, switch_gate.format(bit=bit), "vss", "vss", SWITCH)
            column += 1


# -----------------------------------------------------------------------------
# Trim DAC: numerator legs, A + code units of the bias unit
# -----------------------------------------------------------------------------
def trim_dac():
    sheet = Sheet("aldtick_trim_dac", "Binary-weighted NMOS legs, numerator of the trim ratio")
    sheet.ports([("iopin", "vss"), ("ipin", "en"), ("ipin", "nbias"), *code_pins(), ("iopin", "itrim")])

    fingers = DAC_BASE_UNITS
    base = (f"{0.5 * fingers:g}u", DAC_UNIT[1])
    sheet.mos("nmos", "MBASE", 0, 0, "itrim", "nbias", "sbase", "vss", base, fingers,
              f"base leg, {fingers} unit fingers: sets the largest step near 1.9 %")
    sheet.mos("nmos", "SBASE", 0, 100, "sbase", "en", "vss", "vss", (f"{fingers}u", SWITCH[1]), fingers,
              "switch fingers match the unit switches")

    unit_legs(sheet, "itrim", "nbias", DAC_UNIT, "code{bit}", "bit {bit}: {weight} repeated units")
    sheet.text("unit switches: 1.2 V gate, about 20 mV at 50 nA", 300, 160)

    sheet.wire("CW1", -300, 300, "itrim", "20f")
    sheet.wire("CW2", -150, 300, "nbias", "30f")
    sheet.write("aldtick_trim_dac")


# -----------------------------------------------------------------------------
# Mirror: PMOS copy of itrim into the complementary bank, then to vbn
# -----------------------------------------------------------------------------
def mirror():
    sheet = Sheet("aldtick_mirror", "Trim current to vbn through the complementary bank")
    sheet.ports([("iopin", "vdd"), ("iopin", "vdd_logic"), ("iopin", "vss"), ("ipin", "en"),
                 ("iopin", "itrim"), *code_pins(), ("opin", "vbn")])

    sheet.text(f"{RULE}\nPMOS copy of itrim\n{RULE}", 0, -600, 0.25)
    sheet.mos("pmos", "MPD", 0, -400, "itrim", "itrim", "vdd", "vdd", MIRROR_PMOS,
              note="long L: drain swing over the supply range moves the copy little")
    sheet.mos("pmos", "MPO", 300, -400, "vx", "itrim", "vdd", "vdd", MIRROR_PMOS)

    sheet.text(f"{RULE}\nComplementary bank, B - code units\n{RULE}", 0, -250, 0.25)
    fingers = BANK_BASE_UNITS
    sheet.mos("nmos", "MBASE", 0, 0, "vx", "vx", "sbase", "vss", (f"{fingers}u", BANK_UNIT[1]), fingers,
              f"{fingers} fixed unit fingers")
    sheet.mos("nmos", "SBASE", 0, 100, "sbase", "en", "vss", "vss", (f"{fingers}u", SWITCH[1]), fingers)
    unit_legs(sheet, "vx", None, BANK_UNIT, "code{bit}_n", "bit {bit}: {weight} units, on while the code bit is low")

    sheet.text(f"{RULE}\nCode inverters on vdd_logic\n{RULE}", 0, 250, 0.25)
    for bit in range(len(WEIGHTS)):
        x = 300 * bit
        sheet.mos("pmos", f"MIP{bit}", x, 400, f"code{bit}_n", f"code{bit}", "vdd_logic", "vdd_logic", ("1u", "0.4u"),
                  note="thick oxide on 1.2 V: static, speed is no concern" if bit == 0 else None)
        sheet.mos("nmos", f"MIN{bit}", x, 500, f"code{bit}_n", f"code{bit}", "vss", "vss", ("0.5u", "0.45u"))

    sheet.text(f"{RULE}\nOutput to vbn\n{RULE}", 0, 650, 0.25)
    sheet.mos("nmos", "MOUT", 0, 800, "pout", "vx", "sout", "vss", (f"{OUTPUT_FINGERS}u", BANK_UNIT[1]), OUTPUT_FINGERS,
              note=f"{OUTPUT_FINGERS} bank units: about 1 uA at mid code")
    sheet.mos("nmos", "SOUT", 0, 900, "sout", "en", "vss", "vss", (f"{OUTPUT_FINGERS}u", SWITCH[1]), OUTPUT_FINGERS)
    sheet.mos("pmos", "MPD2", 300, 800, "pout", "pout", "vdd", "vdd", MIRROR_PMOS)
    sheet.mos("pmos", "MPO2", 600, 800, "vbn", "pout", "vdd", "vdd", MIRROR_PMOS)
    sheet.mos("nmos", "MVBN", 900, 800, "vbn", "vbn", "vss", "vss", VBN_DIODE,
              note="one sixth of a ring source")

    sheet.wire("CW1", -300, 1100, "itrim", "20f")
    sheet.wire("CW2", -150, 1100, "vx", "40f")
    sheet.wire("CW3", 0, 1100, "pout", "5f")
    sheet.wire("CW4", 150, 1100, "vbn", "20f")
    sheet.write("aldtick_mirror")


# -----------------------------------------------------------------------------
# Ring: five starved stages, cascaded directly
# -----------------------------------------------------------------------------
def ring():
    sheet = Sheet("aldtick_ring", "Five starved inverter stages with cmim loads")
    sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbn"),
                 *[("opin", f"n{stage}") for stage in range(1, 6)]])
    source_w, source_l, source_fingers = RING_SOURCE
    for stage in range(1, 6):
        x = 400 * (stage - 1)
        node, previous = f"n{stage}", f"n{stage - 1 if stage > 1 else 5}"
        first = stage == 1
        sheet.mos("pmos", f"MP{stage}", x, -200, node, previous, "vdd", "vdd", RING_PMOS,
                  note="weak pull-up balances the rise and fall supply slopes" if first else None)
        sheet.mos("nmos", f"MS{stage}", x, -100, node, previous, f"m{stage}", "vss", RING_SWITCH,
                  note="switch, never the limit" if first else None)
        sheet.mos("nmos", f"MN{stage}", x, 0, f"m{stage}", "vbn", "vss", "vss", (source_w, source_l), source_fingers,
                  note="L = 2u keeps the stage current flat in vdd" if first else None)
        sheet.cmim(f"C{stage}", x + 200, -100, node, "vss", RING_LOAD,
                   "sets the fall time with the stage current" if first else "")
        sheet.wire(f"CW{stage}", x + 200, 100, node, "3f")
    sheet.write("aldtick_ring")


if __name__ == "__main__":
    trim_dac()
    mirror()
    ring()
