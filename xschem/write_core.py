#!/usr/bin/env python3
# =============================================================================
# write_core.py
# Writes the core schematics
# =============================================================================
"""The trim DAC, mirror and ring sheets are regular arrays of unit devices, and
the clock path sheets (aldtick_edges, aldtick_enable) are small gate lists, so
all five are typed out here rather than drawn. Edit the sizes below and run
`make schematics`."""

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

REPLICA_PULLUP   = ("0.5u", "0.4u")
REPLICA_SOURCE   = ("8u", "4u", 2)    # two ring source fingers
REPLICA_SWITCH   = ("0.3u", "0.45u")
REPLICA_LOAD     = ("1u", "0.5u")     # sets the clock's duty
SECOND_PULLUP    = ("1u", "0.4u")
SECOND_SOURCE    = ("8u", "4u", 2)    # two ring source fingers
SECOND_SWITCH    = ("0.5u", "0.45u")
READER_PMOS      = ("0.5u", "0.4u")
READER_NMOS      = ("0.3u", "0.45u")
READER_LIMIT     = ("0.3u", "10u")
GATE_PMOS        = ("2u", "0.4u")
GATE_NMOS        = ("0.5u", "0.45u")

LOGIC_PMOS       = ("1u", "0.4u")
LOGIC_NMOS       = ("0.5u", "0.45u")
LATCH_NMOS       = ("1u", "0.45u")
SHIFT_NMOS       = ("2u", "0.45u")
SHIFT_PMOS       = ("0.5u", "1u")
HOLD_DRIVE       = (("2u", "0.4u"), ("1u", "0.45u"))   # enhv and enb, about 100 fF of hold gates
CORE_DRIVE       = (("2u", "0.4u"), ("1u", "0.45u"))   # en_core, about 0.5 pF of switch gates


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

    def capacitor(self, name, x, y, net, value, note="wire estimate"):
        self.lines.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 '
                          f'device="wire estimate"}}')
        self.label(x, y - 30, net, 1)
        self.label(x, y + 30, "vss", 1)
        if note:
            self.text(note, x + 40, y - 10)

    def inverter(self, name, x, y, output, input, pmos, nmos, supply="vdd", note=None):
        self.mos("pmos", f"MP{name}", x, y, output, input, supply, supply, pmos, note=note)
        self.mos("nmos", f"MN{name}", x, y + 100, output, input, "vss", "vss", nmos)

    def nand(self, name, x, y, output, a, b, pmos, nmos, note=None):
        middle = f"s{name.lower()}"
        self.mos("pmos", f"MP{name}a", x, y, output, a, "vdd", "vdd", pmos, note=note)
        self.mos("pmos", f"MP{name}b", x + 200, y, output, b, "vdd", "vdd", pmos)
        self.mos("nmos", f"MN{name}a", x, y + 100, output, a, middle, "vss", nmos)
        self.mos("nmos", f"MN{name}b", x, y + 200, middle, b, "vss", "vss", nmos)

    def nor(self, name, x, y, output, a, b, pmos, nmos, note=None):
        middle = f"s{name.lower()}"
        self.mos("pmos", f"MP{name}a", x, y, middle, a, "vdd", "vdd", pmos, note=note)
        self.mos("pmos", f"MP{name}b", x, y + 100, output, b, middle, "vdd", pmos)
        self.mos("nmos", f"MN{name}a", x, y + 200, output, a, "vss", "vss", nmos)
        self.mos("nmos", f"MN{name}b", x + 200, y + 200, output, b, "vss", "vss", nmos)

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


# -----------------------------------------------------------------------------
# Edges: clk = n1 AND NOT (r2 AND n3) in the vdd domain
# -----------------------------------------------------------------------------
def edges():
    sheet = Sheet("aldtick_edges", "Clock from two sharp ring edges, vdd levels")
    sheet.ports([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "enhv"), ("iopin", "vbn"),
                 *[("ipin", f"n{stage}") for stage in range(1, 6)],
                 ("opin", "clk"), ("opin", "mask"), ("opin", "n2_n")])

    sheet.text(f"{RULE}\nReplica half stage\n{RULE}", 0, -600, 0.25)
    source_w, source_l, source_fingers = REPLICA_SOURCE
    sheet.mos("pmos", "MR1P", 0, -400, "r1", "n5", "vdd", "vdd", REPLICA_PULLUP,
              note="small: n5 sees one reader's load")
    sheet.mos("nmos", "MR1S", 0, -300, "r1", "vbn", "m1", "vss", (source_w, source_l), source_fingers,
              note="2/3 of the stage current: r1 falls at twice the ring's slope")
    sheet.mos("nmos", "MR1W", 0, -200, "m1", "n5", "vss", "vss", REPLICA_SWITCH)
    sheet.mos("pmos", "MR1H", 300, -400, "r1", "enhv", "vdd", "vdd", HOLD_PMOS, note="holds r1 high when off")
    sheet.mos("nmos", "MR1C", 300, -300, "vss", "r1", "vss", "vss", REPLICA_LOAD,
              note="gate load, its length trims the duty")

    source_w, source_l, source_fingers = SECOND_SOURCE
    sheet.mos("pmos", "MR2P", 700, -400, "r2", "r1", "vdd", "vdd", SECOND_PULLUP)
    sheet.mos("nmos", "MR2S", 700, -300, "r2", "vbn", "m2", "vss", (source_w, source_l), source_fingers,
              note="2/3 of the stage current and no gate load, so r2 reads low well before n3 rises")
    sheet.mos("nmos", "MR2W", 700, -200, "m2", "r1", "vss", "vss", SECOND_SWITCH)
    sheet.mos("pmos", "MR2H", 1000, -400, "r2", "enhv", "vdd", "vdd", HOLD_PMOS,
              note="holds r2 high when off, so clk rests low")

    sheet.text(f"{RULE}\nReaders\n{RULE}", 0, 0, 0.25)
    for index, (node, output) in enumerate((("n1", "n1_n"), ("n2", "n2_n"), ("n3", "n3_n"), ("r2", "r2_n"))):
        x, tag = 400 * index, str(index + 1)
        sheet.mos("pmos", f"MQ{tag}P", x, 200, output, node, "vdd", "vdd", READER_PMOS,
                  note="trip a fixed step below vdd" if index == 0 else None)
        sheet.mos("nmos", f"MQ{tag}N", x, 300, output, node, f"l{tag}", "vss", READER_NMOS)
        sheet.mos("nmos", f"MQ{tag}L", x, 400, f"l{tag}", "vdd", "vss", "vss", READER_LIMIT,
                  note="long pull-down sets the trip" if index == 0 else None)
    sheet.mos("pmos", "MD4P", 1600, 200, "vdd", "n4", "vdd", "vdd", READER_PMOS,
              note="dummy reader: n4 loaded as n1 to n3")
    sheet.mos("nmos", "MD4N", 1600, 300, "vss", "n4", "vss", "vss", READER_NMOS)

    sheet.text(f"{RULE}\nMask and clock\n{RULE}", 0, 600, 0.25)
    sheet.nor("M", 0, 800, "mask", "r2_n", "n3_n", GATE_PMOS, GATE_NMOS, note="mask = r2 AND n3")
    sheet.nor("C", 600, 800, "clk", "n1_n", "mask", GATE_PMOS, GATE_NMOS, note="clk = n1 AND NOT mask")

    sheet.write("aldtick_edges")


# -----------------------------------------------------------------------------
# Enable: en up to vdd, stop latch and power-down drivers
# -----------------------------------------------------------------------------
def enable():
    sheet = Sheet("aldtick_enable", "Enable latch and power-down drivers at vdd levels")
    sheet.ports([("iopin", "vdd"), ("iopin", "vdd_logic"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "kick"),
                 ("ipin", "mask"), ("ipin", "n2_n"), ("opin", "en_core"), ("opin", "enhv"), ("opin", "enb")])

    sheet.text(f"{RULE}\nUp shift\n{RULE}", 0, -600, 0.25)
    sheet.inverter("I", 0, -400, "en_n", "en", LOGIC_PMOS, LOGIC_NMOS, supply="vdd_logic")
    sheet.mos("nmos", "MUN1", 400, -300, "up_n", "en", "vss", "vss", SHIFT_NMOS,
              note="wide: 1.08 V of gate drive at ss, -40 C")
    sheet.mos("nmos", "MUN2", 700, -300, "up", "en_n", "vss", "vss", SHIFT_NMOS)
    sheet.mos("pmos", "MUP1", 400, -400, "up_n", "up", "vdd", "vdd", SHIFT_PMOS, note="weak, so the inputs win")
    sheet.mos("pmos", "MUP2", 700, -400, "up", "up_n", "vdd", "vdd", SHIFT_PMOS)

    sheet.text(f"{RULE}\nStop window and latch\n{RULE}", 0, -100, 0.25)
    sheet.nand("W", 0, 100, "window_n", "mask", "n2_n", LOGIC_PMOS, LATCH_NMOS,
               note="W = r2 AND n3 AND NOT n2, 0.5 T to 0.6 T")
    sheet.nand("A", 500, 100, "hold_n", "core", "window_n", LOGIC_PMOS, LATCH_NMOS,
               note="resets only inside W")
    sheet.nand("B", 1000, 100, "core", "up_n", "hold_n", LOGIC_PMOS, LATCH_NMOS,
               note="set while en is high")

    sheet.text(f"{RULE}\nDrivers\n{RULE}", 0, 450, 0.25)
    sheet.inverter("D1", 0, 650, "core_n", "core", LOGIC_PMOS, LOGIC_NMOS, note="keeps the latch node light")
    core_p, core_n = CORE_DRIVE
    sheet.inverter("D2", 400, 650, "en_core", "core_n", core_p, core_n,
                   note="slow edges into the switch gates are harmless")
    hold_p, hold_n = HOLD_DRIVE
    sheet.nor("H", 800, 650, "enhv", "core_n", "kick", hold_p, hold_n,
              note="holds stay on until the bias's injector stops")
    sheet.inverter("D3", 1300, 650, "enb", "enhv", hold_p, hold_n)

    sheet.text(f"{RULE}\nWire estimates\n{RULE}", 0, 1000, 0.25)
    for index, net in enumerate(("up", "up_n", "window_n", "hold_n", "core", "core_n")):
        sheet.capacitor(f"C{index + 1}", 200 * index, 1150, net, "2f", note=None)

    sheet.write("aldtick_enable")


if __name__ == "__main__":
    trim_dac()
    mirror()
    ring()
    edges()
    enable()
