# =============================================================================
# layout_rules.py
# Latch-up tie distance and wide-metal spacing on a GDS
# =============================================================================

import argparse
import math
import os
import sys

import klayout.db as db

# =============================================================================
# Layers
# =============================================================================

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

# =============================================================================
# Rule values
# =============================================================================

LU_B_DISTANCE = 20.0

# TopMetal2 under IND never counts as a wide line, as in the kit's TM2.bR.
WIDE_SPACE_RULES = [
    # name        layer      no wide   (width above, run above, space) in um
    ("metal1",    (8, 0),    None,     [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("metal2",    (10, 0),   None,     [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal3",    (30, 0),   None,     [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal4",    (50, 0),   None,     [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("metal5",    (67, 0),   None,     [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("topmetal2", (134, 0),  IND,      [(5.00, 50.0, 5.00)]),
]


class InputError(Exception):
    pass


# =============================================================================
# Input
# =============================================================================

def load_top_cell(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"no such file: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}")

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"no cell named {top_name} in {path}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise InputError(f"no top cell in {path}")
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        raise InputError(f"several top cells in {path} ({names}); pick one with --top")
    return layout, tops[0]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# =============================================================================
# LU.b substrate tie distance
# =============================================================================

def round_kernel(radius):
    # Put the vertices on the circle, enough of them that the chord sag stays
    # under one database unit; the reach then matches the limit to a unit.
    if radius <= 1:
        steps = 8
    else:
        steps = math.ceil(math.pi / math.acos(1.0 - 1.0 / radius))
        steps = max(8, 8 * math.ceil(steps / 8))
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                 round(radius * math.sin(2 * math.pi * k / steps)))
        for k in range(steps)
    ]
    return db.Polygon(points)


def check_lu_b(layout, cell):
    activ       = flat_region(layout, cell, ACTIV)
    cont        = flat_region(layout, cell, CONT)
    nsd_block   = flat_region(layout, cell, NSD_BLOCK)
    psd         = flat_region(layout, cell, PSD)
    nwell       = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)
    digisub     = flat_region(layout, cell, DIGISUB)

    # The kit's pwell drops only a 1 nm rim of DigiSub, not its inside; kept
    # that way so both flag the same N+.
    digisub_rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    not_pwell = (nwell + pwell_block + digisub_rim).merged()

    # N+ and contacted P+ in the substrate
    nplus = activ - (psd + nsd_block) - not_pwell
    ptap = (activ & psd) - not_pwell
    ties = ptap.overlapping(cont)

    # grown ties
    kernel = round_kernel(to_dbu(layout, LU_B_DISTANCE))
    reach = ties.minkowski_sum(kernel).merged() if not ties.is_empty() else db.Region()

    uncovered = (nplus - reach).merged()
    area = uncovered.area() * layout.dbu * layout.dbu
    return area, uncovered.count()


# =============================================================================
# Wide-line spacing
# =============================================================================

def check_wide_space(layout, cell, layer, exclusion, rules):
    metal = flat_region(layout, cell, layer)
    core = metal
    if exclusion is not None:
        core = metal - flat_region(layout, cell, exclusion)

    markers = db.Region()
    for width, run, space in rules:
        # Opening by half the width keeps only lines wider than the limit; the
        # run bound is one unit above the limit, so the run must exceed it.
        half = to_dbu(layout, width / 2)
        wide = core.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, to_dbu(layout, space),
                                       min_projection=to_dbu(layout, run) + 1)
        markers += pairs.polygons()
    return markers.merged().count()


# =============================================================================
# Main
# =============================================================================

def format_number(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing")
    parser.add_argument("gds")
    parser.add_argument("--top", default=None)
    parser.add_argument("--strict", action="store_true",
                        help="exit 2 when any violation is found")
    args = parser.parse_args(argv)

    try:
        layout, cell = load_top_cell(args.gds, args.top)

        figures = []
        uncovered_area, uncovered_count = check_lu_b(layout, cell)
        figures.append(("lu_b_uncovered_um2", uncovered_area))
        figures.append(("lu_b_violations", uncovered_count))

        per_layer = []
        for name, layer, exclusion, rules in WIDE_SPACE_RULES:
            per_layer.append((f"wide_space_violations_{name}",
                              check_wide_space(layout, cell, layer, exclusion, rules)))
        figures.append(("wide_space_violations", sum(count for _, count in per_layer)))
        figures.extend(per_layer)
    except InputError as error:
        print(f"layout_rules: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"layout_rules: {type(error).__name__}: {' '.join(str(error).split())}",
              file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {format_number(value)}")
    print("rules_checked = 1")

    totals = dict(figures)
    if args.strict and (totals["lu_b_violations"] or totals["wide_space_violations"]):
        print(f"layout_rules: {args.gds} breaks the layout rules", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
