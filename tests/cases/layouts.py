# =============================================================================
# layouts.py
# Small layouts that meet or break the measured rules
# =============================================================================

import klayout.db as db

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOP2   = (134, 0)

LAYER_NAMES = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


# =============================================================================
# Helpers
# =============================================================================

def write_gds(path, shapes, cells=("TOP",)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for name in cells[1:]:
        layout.create_cell(name)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, contact=True):
    shapes = {ACTIV: [(x, y, x + 2, y + 2)], PSD: [(x, y, x + 2, y + 2)]}
    if contact:
        shapes[CONT] = [(x + 0.92, y + 0.92, x + 1.08, y + 1.08)]
    return shapes


# =============================================================================
# LU.b cases
# =============================================================================

# Tie sits at (0,0)-(2,2), so N+ in the band 0 < y < 2 is x - 2 away from it.
LU_CASES = [
    # id                  N+ Activ            NWell                contact  area   count
    ("near_15um",         (17, 0, 20, 2),     None,                True,    0.0,   0),
    ("strip_far_end",     (5, 0, 40, 2),      None,                True,    36.0,  1),
    ("diagonal_corner",   (17, 17, 19, 19),   None,                True,    4.0,   1),
    ("inside_nwell",      (60, 0, 70, 2),     (59, -1, 71, 3),     True,    0.0,   0),
    ("tie_without_cont",  (17, 0, 20, 2),     None,                False,   6.0,   1),
]



# =============================================================================
# Wide-line spacing cases
# =============================================================================

SPACE_CASES = [
    # id                 layer    name         width  other  run   space  count
    ("m1_at_limit",      METAL1,  "metal1",    0.50,  0.20,  2.0,  0.22,  0),
    ("m1_below",         METAL1,  "metal1",    0.50,  0.20,  2.0,  0.21,  1),
    ("m1_narrow",        METAL1,  "metal1",    0.30,  0.20,  2.0,  0.21,  0),
    ("m1_short_run",     METAL1,  "metal1",    0.50,  0.20,  1.0,  0.21,  0),
    ("m2_at_limit",      METAL2,  "metal2",    0.50,  0.20,  2.0,  0.24,  0),
    ("m2_below",         METAL2,  "metal2",    0.50,  0.20,  2.0,  0.23,  1),
    ("m2_narrow",        METAL2,  "metal2",    0.39,  0.20,  2.0,  0.23,  0),
    ("m3_below",         METAL3,  "metal3",    0.50,  0.20,  2.0,  0.23,  1),
    ("m4_below",         METAL4,  "metal4",    0.50,  0.20,  2.0,  0.23,  1),
    ("m5_below",         METAL5,  "metal5",    0.50,  0.20,  2.0,  0.23,  1),
    ("m2_10um_at_limit", METAL2,  "metal2",    12.0,  0.20,  20.0, 0.60,  0),
    ("m2_10um_below",    METAL2,  "metal2",    12.0,  0.20,  20.0, 0.59,  1),
    ("m2_10um_short",    METAL2,  "metal2",    12.0,  0.20,  10.0, 0.59,  0),
    ("tm2_at_limit",     TOP2,    "topmetal2", 6.00,  2.00,  60.0, 5.00,  0),
    ("tm2_below",        TOP2,    "topmetal2", 6.00,  2.00,  60.0, 4.99,  1),
    ("tm2_narrow",       TOP2,    "topmetal2", 5.00,  2.00,  60.0, 4.99,  0),
    ("tm2_short_run",    TOP2,    "topmetal2", 6.00,  2.00,  50.0, 4.99,  0),
]
