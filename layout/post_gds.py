# GDS post-processing after Magic
import sys

import klayout.db as db

# Check the arguments
if len(sys.argv) != 2:
    print("usage: post_gds.py CELL.gds", file=sys.stderr)
    sys.exit(2)
path = sys.argv[1]

# Read the layout back
layout = db.Layout()
try:
    layout.read(path)
except RuntimeError as error:
    print(f"post_gds: cannot read {path}: {error}", file=sys.stderr)
    sys.exit(2)
if len(layout.top_cells()) != 1:
    print(f"post_gds: {path} has {len(layout.top_cells())} top cells, expected one", file=sys.stderr)
    sys.exit(2)
print(f"post_gds: {path} read, nothing to add")
