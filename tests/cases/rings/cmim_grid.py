# Small cap_cmim grids for the rings check tests
import sys

import klayout.db as db

from sketch import ACTIV, CONT, METAL1, PSD, ptap_sides, write_variants

# Layers (layer, datatype) of IHP SG13G2 besides the ring's
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, MIM = (66, 0), (67, 0), (36, 0)
TOPVIA1, TOPMETAL1, VMIM = (125, 0), (126, 0), (129, 0)

# Grid of 5 columns by 4 rows of 2 x 2 um units at 6 um pitch (um)
COLUMNS, ROWS = 5, 4
PITCH = 6.0
UNIT = 2.0
PLATE_SURROUND = 0.6
TOP_INSET = 0.2
STRAP_W = 1.0

# Dummy frames (TopMetal1 and Metal5) and the ptap ring, half sizes (um)
FRAME_X, FRAME_Y, FRAME_W = 15.0, 12.0, 1.0
RING_X, RING_Y, RING_W = 18.0, 15.0, 0.8

# Variants: what differs from the good grid, by (row, column) from 1
VARIANTS = {
    "good": {},
    "not_dummy": {"wired_inside": (1, 3)},
    "loose_top": {"no_top_tie": (4, 2)},
    "loose_bottom": {"no_bottom_tie": (3, 5)},
    "dummy_wide": {"size": ((1, 1), (2.4, 2.0))},
    "dummy_short": {"size": ((4, 5), (2.0, 1.6))},
    "inner_unequal": {"size": ((2, 3), (2.0, 2.4))},
    "no_unit": {"left_out": (2, 1)},
    "unit_outside": {"strays": [(RING_X + RING_W + 3.0, 0.0)]},
    "crowded": {"strays": [(-9.9, -9.0), (-11.3, -13.5), (-10.6, 13.5)]},
}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def centre(row, column):
    return (column - (COLUMNS + 1) / 2) * PITCH, (row - (ROWS + 1) / 2) * PITCH


def border(row, column):
    return row in (1, ROWS) or column in (1, COLUMNS)


def draw(variant):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cmim_grid")
    layer = {key: layout.layer(*key) for key in (ACTIV, CONT, METAL1, PSD, VIA1, METAL2, VIA2,
                                                  METAL3, VIA3, METAL4, VIA4, METAL5, MIM,
                                                  TOPVIA1, TOPMETAL1, VMIM)}
    rect = lambda key, *corners: box(cell, layer[key], *corners)
    changes = VARIANTS[variant]

    # Draw every unit: MIM, Vmim, TopMetal1 top plate, Metal5 bottom plate
    for row in range(1, ROWS + 1):
        for column in range(1, COLUMNS + 1):
            if changes.get("left_out") == (row, column):
                continue
            x, y = centre(row, column)
            w, l = UNIT, UNIT
            if "size" in changes and changes["size"][0] == (row, column):
                w, l = changes["size"][1]
            rect(MIM, x - w / 2, y - l / 2, x + w / 2, y + l / 2)
            rect(VMIM, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            rect(TOPMETAL1, x - w / 2 + TOP_INSET, y - l / 2 + TOP_INSET,
                 x + w / 2 - TOP_INSET, y + l / 2 - TOP_INSET)
            rect(METAL5, x - w / 2 - PLATE_SURROUND, y - l / 2 - PLATE_SURROUND,
                 x + w / 2 + PLATE_SURROUND, y + l / 2 + PLATE_SURROUND)

            # Tie a dummy's plates outward to the frames, or an inner unit's
            # plates to the inner unit above and to the right
            half = STRAP_W / 2
            inside = not border(row, column) or changes.get("wired_inside") == (row, column)
            if inside:
                for key in (TOPMETAL1, METAL5):
                    if row < ROWS - 1 or changes.get("wired_inside") == (row, column):
                        rect(key, x - half, y, x + half, y + PITCH)
                    if 1 < column < COLUMNS - 1 and 1 < row < ROWS:
                        rect(key, x, y - half, x + PITCH, y + half)
                continue
            if column in (1, COLUMNS):
                edge = -FRAME_X if column == 1 else FRAME_X
                ties = (x, y - half, edge, y + half)
            else:
                edge = -FRAME_Y if row == 1 else FRAME_Y
                ties = (x - half, y, x + half, edge)
            if changes.get("no_top_tie") != (row, column):
                rect(TOPMETAL1, *ties)
            if changes.get("no_bottom_tie") != (row, column):
                rect(METAL5, *ties)

    # Draw stray units off the grid. Centres 0.7 um apart in x chain into
    # one column, which puts two units in one place of the grid.
    for x, y in changes.get("strays", []):
        rect(MIM, x - UNIT / 2, y - UNIT / 2, x + UNIT / 2, y + UNIT / 2)

    # Draw the dummy frames, joined at a spur that drops to the ring
    for key in (TOPMETAL1, METAL5):
        rect(key, -FRAME_X - FRAME_W, -FRAME_Y - FRAME_W, FRAME_X + FRAME_W, -FRAME_Y)
        rect(key, -FRAME_X - FRAME_W, FRAME_Y, FRAME_X + FRAME_W, FRAME_Y + FRAME_W)
        rect(key, -FRAME_X - FRAME_W, -FRAME_Y, -FRAME_X, FRAME_Y)
        rect(key, FRAME_X, -FRAME_Y, FRAME_X + FRAME_W, FRAME_Y)
        rect(key, -0.5, -RING_Y - RING_W / 2 - 0.3, 0.5, -FRAME_Y)
    stack_y = -RING_Y - RING_W / 2
    for key, half in ((TOPVIA1, 0.21), (VIA4, 0.1), (METAL4, 0.3), (VIA3, 0.1), (METAL3, 0.3),
                      (VIA2, 0.1), (METAL2, 0.3), (VIA1, 0.1)):
        rect(key, -half, stack_y - half, half, stack_y + half)

    # Draw the ptap ring with a row of contacts along each side
    sides = [
        (-RING_X - RING_W, -RING_Y - RING_W, RING_X + RING_W, -RING_Y),
        (-RING_X - RING_W, RING_Y, RING_X + RING_W, RING_Y + RING_W),
        (-RING_X - RING_W, -RING_Y, -RING_X, RING_Y),
        (RING_X, -RING_Y, RING_X + RING_W, RING_Y),
    ]
    ptap_sides(rect, sides)
    return layout


if __name__ == "__main__":
    sys.exit(write_variants("cmim_grid", VARIANTS, draw, sys.argv[1:]))
