# Shared drawing for the rings check test layouts
import os
import sys

# Layers (layer, datatype) of IHP SG13G2 that a ptap ring is drawn on
ACTIV, CONT, METAL1, PSD = (1, 0), (6, 0), (8, 0), (14, 0)


def ptap_sides(rect, sides):
    # Draw each side as ptap with Metal1 over a row of contacts at 0.5 um pitch
    for x1, y1, x2, y2 in sides:
        rect(ACTIV, x1, y1, x2, y2)
        rect(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        rect(METAL1, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
        along = x2 - x1 > y2 - y1
        length = (x2 - x1) if along else (y2 - y1)
        for step in range(1, int(length / 0.5)):
            if along:
                cx, cy = x1 + step * 0.5, (y1 + y2) / 2
            else:
                cx, cy = (x1 + x2) / 2, y1 + step * 0.5
            rect(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def write_variants(prefix, variants, draw, arguments):
    # Check the arguments
    if len(arguments) != 1:
        print(f"usage: {os.path.basename(sys.argv[0])} FOLDER", file=sys.stderr)
        return 2

    # Write one GDS for each variant
    for variant in variants:
        path = f"{arguments[0]}/{prefix}_{variant}.gds"
        draw(variant).write(path)
        print(f"{prefix}: wrote {path}")
    return 0
