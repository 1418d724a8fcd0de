# GDS XOR of two generator runs

import collections
import os
import sys

# Load KLayout
try:
    import klayout.db as db
except ImportError as error:
    print(f"xor: cannot load the klayout module ({error}); run with $PYTHON_EXE",
          file=sys.stderr)
    sys.exit(2)

# Name the exit codes
SAME = 0
DIFFERENT = 1
UNUSABLE = 2

# Limit the examples shown per difference
SHOWN = 5


# Mark a file that cannot be compared
class Unusable(Exception):
    pass


def read_layout(path):
    # Check the file before handing it to KLayout
    if not os.path.exists(path):
        raise Unusable(f"{path}: file does not exist")
    if not os.path.isfile(path):
        raise Unusable(f"{path}: not a regular file")
    if os.path.getsize(path) == 0:
        raise Unusable(f"{path}: file is empty")
    if not os.access(path, os.R_OK):
        raise Unusable(f"{path}: file is not readable")

    # Read the layout
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unusable(f"{path}: cannot read as a layout: {error}")

    # Require exactly one top cell
    tops = layout.top_cells()
    if not tops:
        raise Unusable(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise Unusable(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def layer_map(layout):
    # Key each layer index by layer and datatype
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layers[(info.layer, info.datatype)] = index
    return layers


def layer_name(key):
    # Write a layer as layer/datatype
    return f"{key[0]}/{key[1]}"


def microns(box, dbu):
    # Write a box in microns
    if box.empty():
        return "(empty)"
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def shape_region(layout, top, layers, key):
    # Flatten and merge one layer; a missing layer gives an empty region
    if key not in layers:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(layers[key]))
    region.merge()
    return region


def has_shapes(top, layers, key):
    # Count texts and slivers too, since the merged region drops them
    if key not in layers:
        return False
    return not top.begin_shapes_rec(layers[key]).at_end()


def labels(top, layers):
    # Collect every text as string, layer and position in the top cell
    found = collections.Counter()
    for key, index in layers.items():
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                found[(text.string, key, text.x, text.y)] += 1
            shapes.next()
    return found


def describe_labels(extra, path, dbu):
    # Summarize labels found only in one file
    count = sum(extra.values())
    box = db.Box()
    for (_, _, x, y) in extra:
        box += db.Point(x, y)
    examples = []
    for (string, key, x, y) in sorted(extra)[:SHOWN]:
        examples.append(f"'{string}' on {layer_name(key)} at "
                        f"({x * dbu:.3f}, {y * dbu:.3f})")
    return (f"{count} label(s) only in {path} within {microns(box, dbu)}: "
            + ", ".join(examples))


def compare(first_path, second_path):
    # Read both layouts
    layouts = []
    for path in (first_path, second_path):
        layout, top = read_layout(path)
        layers = layer_map(layout)
        print(f"xor: read {path}: top cell {top.name}, {len(layers)} layers, "
              f"dbu {layout.dbu:g} um")
        layouts.append((layout, top, layers))
    (first, first_top, first_layers), (second, second_top, second_layers) = layouts
    differences = []

    # Compare the top cell names
    if first_top.name != second_top.name:
        differences.append(f"top cells differ: {first_top.name} in {first_path}, "
                           f"{second_top.name} in {second_path}")

    # Stop early on different database units, since shapes would not line up
    if abs(first.dbu - second.dbu) > 1e-12:
        differences.append(f"database units differ: {first.dbu:g} um in {first_path}, "
                           f"{second.dbu:g} um in {second_path}")
        return first_top.name, 0, differences
    dbu = first.dbu

    # XOR every layer of either file
    keys = sorted(set(first_layers) | set(second_layers))
    print(f"xor: comparing {len(keys)} layers")
    for key in keys:
        name = layer_name(key)
        for path, layers, top, other in ((first_path, first_layers, first_top, second_layers),
                                         (second_path, second_layers, second_top, first_layers)):
            if key not in other and has_shapes(top, layers, key):
                differences.append(f"layer {name} has shapes only in {path}")
        xor = (shape_region(first, first_top, first_layers, key)
               ^ shape_region(second, second_top, second_layers, key))
        if not xor.is_empty():
            differences.append(f"layer {name}: {xor.count()} XOR polygon(s) "
                               f"within {microns(xor.bbox(), dbu)}")

    # Compare the text labels
    first_labels = labels(first_top, first_layers)
    second_labels = labels(second_top, second_layers)
    print(f"xor: comparing {sum(first_labels.values())} and "
          f"{sum(second_labels.values())} labels")
    for path, extra in ((first_path, first_labels - second_labels),
                        (second_path, second_labels - first_labels)):
        if extra:
            differences.append(describe_labels(extra, path, dbu))
    return first_top.name, len(keys), differences


def main(arguments):
    # Take exactly two files
    if len(arguments) != 2:
        print("usage: gds_xor.py A.gds B.gds", file=sys.stderr)
        return UNUSABLE

    # Compare and report
    try:
        cell, layer_count, differences = compare(*arguments)
    except Unusable as error:
        print(f"xor: {error}", file=sys.stderr)
        return UNUSABLE
    if differences:
        for difference in differences:
            print(f"xor: {difference}", file=sys.stderr)
        print(f"xor: {cell} differs between {arguments[0]} and {arguments[1]} "
              f"({len(differences)} difference(s))", file=sys.stderr)
        return DIFFERENT
    print(f"xor: {cell} identical ({layer_count} layers)")
    return SAME


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
