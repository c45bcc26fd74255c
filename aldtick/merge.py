# =============================================================================
# merge.py
# Parallel fingers of an extracted netlist merged per device
# =============================================================================
"""Magic's flat extraction keeps every drawn finger as its own device, and the
simulation time goes with the device count. Fingers with the same gate, bulk,
model and length between the same two nets become one device of the summed
width and finger count, with each net's junction area and perimeter summed.
Dummies, whose four terminals are one net, carry no current and are left out.
Capacitors and every other line pass through unchanged."""

import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale letter."""
    if text and text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def merge(lines):
    """The netlist with its parallel fingers merged; lines that are not MOS devices are kept in place."""
    merged, groups, order = [], {}, []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 7 or "=" not in fields[6]:
            merged.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        parameters = dict(field.split("=", 1) for field in fields[6:])
        if drain == gate == source == bulk:
            continue
        key = (model, parameters.get("l"), frozenset((drain, source)), gate, bulk)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "rest": parameters, "fingers": 0,
                           "w": 0.0, "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            order.append(key)
            merged.append(key)
        group = groups[key]
        group["fingers"] += int(parameters.get("ng", "1"))
        group["w"] += value(parameters["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters.get(perimeter, "0"))

    out = []
    for item in merged:
        if not isinstance(item, tuple):
            out.append(item)
            continue
        group = groups[item]
        model, length, _, gate, bulk = item
        drain, source = group["drain"], group["source"]
        extra = " ".join(f"{key}={text}" for key, text in group["rest"].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        out.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} l={length} "
                   f"ng={group['fingers']} ad={group['area'][drain]:.6g} as={group['area'][source]:.6g} "
                   f"pd={group['perimeter'][drain]:.6g} ps={group['perimeter'][source]:.6g} {extra}".rstrip())
    return out


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m aldtick.merge EXTRACTED.spice MERGED.spice")
    source, target = map(Path, arguments)
    lines = source.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    result = merge(lines)
    target.write_text("\n".join(result) + "\n")
    devices = sum(1 for line in lines if line[:1].upper() == "X")
    kept = sum(1 for line in result if line[:1].upper() == "X")
    print(f"{source.name}: {devices} devices merged into {kept}")


if __name__ == "__main__":
    main(sys.argv[1:])
