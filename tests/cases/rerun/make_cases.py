# GDS cases for the rerun check
# Writes the GDS cases into the folder given as its argument.

import os
import sys

import klayout.db as db

# Name the IHP SG13G2 layers in use
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
METAL4 = (50, 0)

# Name the top cell
TOP = "pair_case"


def draw(top_name=TOP, split_strap=False, extra_shape=False, extra_label=False,
         pad_layer=METAL3, spare_top=False, empty=False):
    layout = db.Layout()
    layout.dbu = 0.001
    if empty:
        return layout

    # Draw the unit cell: Metal1 strip, via stack and a drain label
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 2000, 400))
    unit.shapes(layout.layer(*VIA1)).insert(db.Box(800, 100, 990, 290))
    unit.shapes(layout.layer(*METAL2)).insert(db.Box(700, 0, 1100, 1600))
    unit.shapes(layout.layer(*VIA2)).insert(db.Box(800, 1200, 990, 1390))
    unit.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text("D", 1000, 200))

    # Place the unit twice, the second one mirrored
    top = layout.create_cell(top_name)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Trans.M90, 6000, 0)))

    # Draw the Metal3 strap, whole or as two abutting pieces
    metal3 = top.shapes(layout.layer(*METAL3))
    if split_strap:
        metal3.insert(db.Box(0, 1100, 2500, 1500))
        metal3.insert(db.Box(2500, 1100, 6000, 1500))
    else:
        metal3.insert(db.Box(0, 1100, 6000, 1500))

    # Draw a pad that lies inside the strap on Metal3
    top.shapes(layout.layer(*pad_layer)).insert(db.Box(3000, 1150, 3400, 1450))

    # Label the strap
    top.shapes(layout.layer(*METAL3_TEXT)).insert(db.Text("VDD", 500, 1300))

    # Add the optional differences
    if extra_shape:
        metal3.insert(db.Box(7000, 0, 7200, 200))
    if extra_label:
        top.shapes(layout.layer(*METAL3_TEXT)).insert(db.Text("VSS", 5500, 1300))
    if spare_top:
        spare = layout.create_cell("spare")
        spare.shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 500, 500))
    return layout


def main(arguments):
    # Take the output folder
    if len(arguments) != 1:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    folder = arguments[0]
    os.makedirs(folder, exist_ok=True)

    # Leave out timestamps so that equal drawings give equal files
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False

    # Write each case
    cases = {
        "base": draw(),
        "same": draw(),
        "split_shape": draw(split_strap=True),
        "extra_shape": draw(extra_shape=True),
        "extra_label": draw(extra_label=True),
        "layer_only_in_one": draw(pad_layer=METAL4),
        "renamed_top": draw(top_name=TOP + "_renamed"),
        "two_top_cells": draw(spare_top=True),
        "no_top_cell": draw(empty=True),
    }
    for name, layout in cases.items():
        path = os.path.join(folder, name + ".gds")
        layout.write(path, options)
        print(f"cases: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
