# Small odd rows for the rings check tests
import sys

import klayout.db as db

from sketch import ACTIV, CONT, METAL1, PSD, ptap_sides, write_variants

# Layers (layer, datatype) of IHP SG13G2 besides the ring's
GATPOLY, POLYRES = (5, 0), (128, 0)

# Unit pitch, ring room and ring width (um)
PITCH = 2.0
RING_GAP = 1.5
RING_W = 0.6

# Variants: device, row (D a dummy, A a device), what differs, turned a
# quarter turn counterclockwise
VARIANTS = {
    "mos_turned": ("mos", "DAAD", {}, True),
    "mos_turned_missing": ("mos", "DAA", {}, True),
    "mos_mixed_fingers": ("mos", "DAAD", {"second_l": (0, 0.15)}, False),
    "rppd_turned": ("rppd", "DAAD", {}, True),
    "rppd_one_head": ("rppd", "DAAD", {"no_bottom_head": 1}, False),
    "ring_open_top": ("mos", "DAAD", {"ring": "open_top"}, False),
    "ring_wide_gap": ("mos", "DAAD", {"ring": "wide_gap"}, False),
    "ring_overlap": ("mos", "DAAD", {"ring": "overlap"}, False),
}


def draw(variant):
    device, row, changes, turned = VARIANTS[variant]
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("odd_row")
    layer = {key: layout.layer(*key) for key in (ACTIV, GATPOLY, CONT, METAL1, PSD, POLYRES)}

    def rect(key, x1, y1, x2, y2):
        cell.shapes(layer[key]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # Draw the units and note where their ties run
    ties = []
    shared = []
    for index, letter in enumerate(row):
        x = index * PITCH
        if device == "mos":
            # two fingers across the diffusion, a poly head with one contact
            second_l = 0.13
            if changes.get("second_l", (None,))[0] == index:
                second_l = changes["second_l"][1]
            rect(ACTIV, x, 0, x + 1.46, 1.0)
            rect(GATPOLY, x + 0.4, -0.18, x + 0.53, 1.2)
            rect(GATPOLY, x + 0.93, -0.18, x + 0.93 + second_l, 1.2)
            rect(GATPOLY, x + 0.4, 1.2, x + 1.1, 1.5)
            rect(CONT, x + 0.65, 1.27, x + 0.81, 1.43)
            rect(METAL1, x + 0.3, 1.15, x + 1.2, 1.55)
            pads = [(x + 0.3, x + 1.2, 1.15, 1.55)]
        else:
            # a PolyRes body with a poly head, contact and pad at each end
            rect(POLYRES, x, 0, x + 1, 4)
            pads = []
            for low, high in ((-0.43, 0), (4, 4.43)):
                if low < 0 and changes.get("no_bottom_head") == index:
                    continue
                rect(GATPOLY, x, low, x + 1, high)
                rect(CONT, x + 0.42, low + 0.13, x + 0.58, low + 0.29)
                rect(METAL1, x + 0.3, low + 0.06, x + 0.7, low + 0.36)
                pads.append((x + 0.3, x + 0.7, low + 0.06, low + 0.36))
        if letter == "D":
            ties += [(pad, index == 0) for pad in pads]
        else:
            shared.append(pads[-1])

    # Join the devices' last pads, so that they share a net
    rect(METAL1, shared[0][0], shared[0][2], shared[-1][1], shared[-1][3])

    # Draw the ptap ring around the units
    content = db.DBox()
    for key in (ACTIV, GATPOLY, POLYRES, METAL1):
        for shape in cell.shapes(layer[key]).each():
            content += shape.dbbox()
    inner = content.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_W, RING_W)
    middle = (outer.left + outer.right) / 2
    rise = 0.0
    if changes.get("ring") == "open_top":
        tops = []
    elif changes.get("ring") == "wide_gap":
        tops = [(outer.left, inner.top, middle - 1.5, outer.top),
                (middle + 1.5, inner.top, outer.right, outer.top)]
    elif changes.get("ring") == "overlap":
        # the top side's right half rides 1 um above its left half, so
        # every side looks whole when seen from the devices
        rise = RING_W + 1.0
        tops = [(outer.left, inner.top, middle + 0.5, outer.top),
                (middle - 0.5, inner.top + rise, outer.right, outer.top + rise)]
    else:
        tops = [(outer.left, inner.top, outer.right, outer.top)]
    sides = tops + [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.bottom, inner.left, outer.top + rise),
        (inner.right, inner.bottom, outer.right, outer.top + rise),
    ]
    ptap_sides(rect, sides)

    # Tie the dummies' pads out to the ring's middle on their side
    for (x1, x2, y1, y2), left in ties:
        edge = inner.left - RING_W / 2 if left else inner.right + RING_W / 2
        rect(METAL1, edge, y1, x2 if left else x1, y2)

    if turned:
        cell.transform(db.Trans(db.Trans.R90))
    return layout


if __name__ == "__main__":
    sys.exit(write_variants("odd_row", VARIANTS, draw, sys.argv[1:]))
