# GDS post-processing after Magic
import sys

import klayout.db as db

# Name the layers (layer, datatype)
GATPOLY = (5, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Grow EXTBlock 0.18 um past the resistor poly (Rppd.d), and close gaps
# under its 0.31 um space (EXTB.b), as the kit's Magic rules mean to
RPPD_EXTBLOCK_GROW = 0.18
EXTBLOCK_SPACE = 0.31


def region(layout, top, key):
    # Flatten and merge one layer; a missing layer gives an empty region
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def rppd_extblock(layout, top):
    # Find rppd bodies: PolyRes under SalBlock
    polyres = region(layout, top, POLYRES)
    if polyres.is_empty():
        return db.Region(), 0
    bodies = polyres & region(layout, top, SALBLOCK)

    # Refuse other poly resistors: Magic writes rhigh without nSD, so an
    # rhigh would pass for an rppd here
    if not (polyres - bodies).is_empty():
        raise ValueError("a poly resistor outside SalBlock (rsil) needs its own layers")
    if not (bodies & region(layout, top, NSD)).is_empty():
        raise ValueError("a poly resistor under nSD (rhigh) needs its own layers")
    index = layout.find_layer(*POLYRES)
    rhigh = sorted(cell.name for cell in layout.each_cell()
                   if cell.name.startswith("rhigh") and not cell.shapes(index).is_empty())
    if rhigh:
        raise ValueError(f"cell {rhigh[0]} holds an rhigh, which needs nSD as well")

    # Cover each body and its contact heads, then close narrow gaps
    poly = (region(layout, top, GATPOLY) + polyres).merged()
    devices = poly.interacting(bodies)
    grow = round(RPPD_EXTBLOCK_GROW / layout.dbu)
    half_space = round(EXTBLOCK_SPACE / 2 / layout.dbu)
    wanted = devices.sized(grow).sized(half_space).sized(-half_space)

    # Add only what is not drawn yet, so that a second pass adds nothing
    missing = wanted - region(layout, top, EXTBLOCK)
    return missing, bodies.count()


def main(arguments):
    # Check the arguments
    if len(arguments) != 1:
        print("usage: post_gds.py CELL.gds", file=sys.stderr)
        return 2
    path = arguments[0]

    # Read the layout back
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"post_gds: cannot read {path}: {error}", file=sys.stderr)
        return 2
    if len(layout.top_cells()) != 1:
        print(f"post_gds: {path} has {len(layout.top_cells())} top cells, expected one",
              file=sys.stderr)
        return 2
    top = layout.top_cell()

    # Add EXTBlock over rppd bodies, which Magic leaves out
    try:
        extblock, bodies = rppd_extblock(layout, top)
    except ValueError as error:
        print(f"post_gds: {path}: {error}", file=sys.stderr)
        return 1
    if extblock.is_empty():
        print(f"post_gds: {path} read, nothing to add")
        return 0
    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    print(f"post_gds: {path}: EXTBlock over {bodies} rppd bodies, "
          f"{extblock.count()} polygons added to {top.name}")

    # Write it back without a timestamp, so that two runs give the same file
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    try:
        layout.write(path, options)
    except RuntimeError as error:
        print(f"post_gds: cannot write {path}: {error}", file=sys.stderr)
        return 2
    print(f"post_gds: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
