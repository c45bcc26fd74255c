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
DAC_BASE_UNITS   = 85        # A: ratio (A + code) / (B - code)
BANK_BASE_UNITS  = 85        # B - 31
NBIAS_UNITS      = 48        # diode of the DAC units, fed by the bias
OUTPUT_UNITS     = 34        # bank units copied to the ring's diode
WEIGHTS          = (1, 2, 4, 8, 16)

UNIT             = ("0.3u", "10u")    # DAC and bank unit finger
UNIT_STACK       = 3                  # fingers in series: 0.3u/30u, 100 nA at gm/Id 4
SWITCH_WIDTH     = 1.0                # um of switch per unit
SWITCH_LENGTH    = "0.45u"
MIRROR_PMOS      = ("24u", "9u", 6)   # w, l, fingers
OUTPUT_PMOS      = ("24u", "10u", 6)

RING_PMOS        = ("4u", "0.4u")
RING_SWITCH      = ("2u", "0.45u")
RING_SOURCE      = ("12u", "4u", 3)
VBN_DIODE        = ("36u", "6.5u", 9)  # three in series
RING_LOAD        = ("2.65u", "2.6u")   # thick-oxide NMOS gate
HOLD             = ("0.5u", "0.45u")  # power-down devices
HOLD_PMOS        = ("0.5u", "0.4u")


def width(unit, count):
    return f"{float(unit.rstrip('u')) * count:g}u"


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

    def write(self, name):
        (HERE / f"{name}.sch").write_text(HEADER + "\n".join(self.lines) + "\n")


def code_pins():
    return [("ipin", f"code{bit}") for bit in reversed(range(len(WEIGHTS)))]


def stack(sheet, name, x, y, drain, gate, source, size, fingers, count, note=None):
    """Devices in series with one gate: a long channel within the model's 10 um."""
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, count)] + [source]
    for index in range(count):
        sheet.mos("nmos", f"{name}{'ABCD'[index]}" if count > 1 else name, x, y + 100 * index,
                  nodes[index], gate, nodes[index + 1], "vss", size, fingers, note if index == 0 else None)


def leg(sheet, name, x, drain, gate, units, switch_gate, note=None):
    """A leg of repeated unit fingers over one switch of the same finger count."""
    source = f"s{name.lower()}"
    stack(sheet, f"M{name}", x, 0, drain, gate, source, (width(UNIT[0], units), UNIT[1]), units, UNIT_STACK, note)
    sheet.mos("nmos", f"S{name}", x, 100 * UNIT_STACK, source, switch_gate, "vss", "vss",
              (f"{SWITCH_WIDTH * units:g}u", SWITCH_LENGTH), units)


def code_legs(sheet, drain, gate, switch_gate, note):
    for bit, weight in enumerate(WEIGHTS):
        leg(sheet, f"BIT{bit}", 300 * (bit + 2), drain, gate, weight, switch_gate.format(bit=bit),
            note.format(bit=bit, weight=weight))


# -----------------------------------------------------------------------------
# Trim DAC: numerator legs, A + code units
# -----------------------------------------------------------------------------
def trim_dac():
    sheet = Sheet("aldtick_trim_dac", "Binary-weighted NMOS legs, numerator of the trim ratio")
    sheet.ports([("iopin", "vss"), ("ipin", "en"), ("iopin", "nbias"), *code_pins(), ("iopin", "itrim")])

    leg(sheet, "DIODE", -300, "nbias", "nbias", NBIAS_UNITS, "en",
        f"diode, {NBIAS_UNITS} units among the legs it feeds")
    leg(sheet, "BASE", 0, "itrim", "nbias", DAC_BASE_UNITS, "en",
        f"base, {DAC_BASE_UNITS} units: largest step near 1.8 %")
    code_legs(sheet, "itrim", "nbias", "code{bit}", "bit {bit}: {weight} units")
    sheet.text("units 0.3u/30u: 0.9 % current sigma each, sets the carry steps", 300, 460)

    sheet.write("aldtick_trim_dac")


# -----------------------------------------------------------------------------
# Mirror: PMOS copy of itrim into the complementary bank, then to the ring
# -----------------------------------------------------------------------------
def mirror():
    sheet = Sheet("aldtick_mirror", "Trim current to the ring through the complementary bank")
    sheet.ports([("iopin", "vdd"), ("iopin", "vdd_logic"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "enhv"),
                 ("ipin", "enb"), ("iopin", "itrim"), *code_pins(), ("iopin", "vbn")])

    sheet.text(f"{RULE}\nPMOS copy of itrim\n{RULE}", 0, -600, 0.25)
    mirror_w, mirror_l, mirror_fingers = MIRROR_PMOS
    sheet.mos("pmos", "MPD", 0, -400, "itrim", "itrim", "vdd", "vdd", (mirror_w, mirror_l), mirror_fingers,
              note="gm/Id 2.6: matching with little gate charge on itrim")
    sheet.mos("pmos", "MPO", 300, -400, "vx", "itrim", "vdd", "vdd", (mirror_w, mirror_l), mirror_fingers)
    sheet.mos("pmos", "MPH", 600, -400, "itrim", "enhv", "vdd", "vdd", HOLD_PMOS, note="holds itrim at vdd when off")

    sheet.text(f"{RULE}\nComplementary bank, B - code units\n{RULE}", 0, -250, 0.25)
    leg(sheet, "BASE", 0, "vx", "vx", BANK_BASE_UNITS, "en", f"{BANK_BASE_UNITS} fixed units")
    code_legs(sheet, "vx", "vx", "code{bit}_n", "bit {bit}: {weight} units, on while the bit is low")
    sheet.mos("nmos", "MXH", 2400, 0, "vx", "enb", "vss", "vss", HOLD, note="holds vx at vss when off")

    sheet.text(f"{RULE}\nCode inverters on vdd_logic\n{RULE}", 0, 250, 0.25)
    for bit in range(len(WEIGHTS)):
        x = 300 * bit
        sheet.mos("pmos", f"MIP{bit}", x, 400, f"code{bit}_n", f"code{bit}", "vdd_logic", "vdd_logic", ("1u", "0.4u"),
                  note="thick oxide on 1.2 V: static, speed is no concern" if bit == 0 else None)
        sheet.mos("nmos", f"MIN{bit}", x, 500, f"code{bit}_n", f"code{bit}", "vss", "vss", ("0.5u", "0.45u"))

    sheet.text(f"{RULE}\nOutput to the ring\n{RULE}", 0, 650, 0.25)
    stack(sheet, "MOUT", 0, 800, "pout", "vx", "sout", (width(UNIT[0], OUTPUT_UNITS), UNIT[1]), OUTPUT_UNITS,
          UNIT_STACK, f"{OUTPUT_UNITS} bank units: 3 uA at mid code")
    sheet.mos("nmos", "SOUT", 0, 800 + 100 * UNIT_STACK, "sout", "en", "vss", "vss",
              (f"{SWITCH_WIDTH * OUTPUT_UNITS:g}u", SWITCH_LENGTH), OUTPUT_UNITS)
    output_w, output_l, output_fingers = OUTPUT_PMOS
    sheet.mos("pmos", "MPD2", 300, 800, "pout", "pout", "vdd", "vdd", (output_w, output_l), output_fingers)
    sheet.mos("pmos", "MPO2", 600, 800, "vbn", "pout", "vdd", "vdd", (output_w, output_l), output_fingers,
              note="feeds the diode in the ring cell")
    sheet.mos("pmos", "MPH2", 900, 800, "pout", "enhv", "vdd", "vdd", HOLD_PMOS, note="holds pout at vdd when off")

    sheet.write("aldtick_mirror")


# -----------------------------------------------------------------------------
# Ring: five starved stages, cascaded directly
# -----------------------------------------------------------------------------
def ring():
    sheet = Sheet("aldtick_ring", "Five starved inverter stages with MOS gate loads")
    sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "enhv"), ("ipin", "enb"), ("iopin", "vbn"),
                 *[("opin", f"n{stage}") for stage in range(1, 6)]])

    diode_w, diode_l, diode_fingers = VBN_DIODE
    stack(sheet, "MVBN", -400, 0, "vbn", "vbn", "vss", (diode_w, diode_l), diode_fingers, 3,
          "long diode: matching at 3 uA without loading vbn")
    sheet.mos("nmos", "MVH", -400, 400, "vbn", "enb", "vss", "vss", HOLD, note="holds vbn at vss when off")

    source_w, source_l, source_fingers = RING_SOURCE
    for stage in range(1, 6):
        x = 400 * (stage - 1)
        node, previous = f"n{stage}", f"n{stage - 1 if stage > 1 else 5}"
        first = stage == 1
        sheet.mos("pmos", f"MP{stage}", x, -200, node, previous, "vdd", "vdd", RING_PMOS,
                  note="strong pull-up: short rise, little supply slope" if first else None)
        sheet.mos("nmos", f"MN{stage}", x, -100, node, "vbn", f"m{stage}", "vss", (source_w, source_l), source_fingers,
                  note="L = 4u: longer sources slow the ring at 2.4 V" if first else None)
        sheet.mos("nmos", f"MS{stage}", x, 0, f"m{stage}", previous, "vss", "vss", RING_SWITCH,
                  note="switch below the source: its channel charge goes to vss" if first else None)
        sheet.mos("nmos", f"MC{stage}", x + 200, -100, "vss", node, "vss", "vss", RING_LOAD,
                  note="gate load, stays in inversion over the fall" if first else None)

    sheet.mos("pmos", "MH1", 0, 300, "n1", "enhv", "vdd", "vdd", HOLD_PMOS,
              note="off state: n1 high, n2 and n4 low, n3 and n5 follow")
    sheet.mos("nmos", "MH2", 400, 300, "n2", "enb", "vss", "vss", HOLD)
    sheet.mos("nmos", "MH4", 1200, 300, "n4", "enb", "vss", "vss", HOLD)
    sheet.write("aldtick_ring")


if __name__ == "__main__":
    trim_dac()
    mirror()
    ring()
