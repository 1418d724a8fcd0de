# Ring and dummy check
import os
import sys
import tomllib

import klayout.db as db

# Name the layers (layer, datatype) of IHP SG13G2
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "mim": (36, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "polyres": (128, 0),
    "vmim": (129, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}

# Cut layers and the conductors each joins. The MIM layer is the top
# electrode, reached only through Vmim: Metal5 under it is the other plate.
CUTS = {
    "cont": (("ptap", "ntap", "sd", "poly"), ("metal1",)),
    "via1": (("metal1",), ("metal2",)),
    "via2": (("metal2",), ("metal3",)),
    "via3": (("metal3",), ("metal4",)),
    "via4": (("metal4",), ("metal5",)),
    "topvia1": (("metal5",), ("topmetal1",)),
    "topvia2": (("topmetal1",), ("topmetal2",)),
    "vmim": (("mim",), ("topmetal1",)),
}

# Ring kinds
RING_NAMES = {"sub": "substrate ring", "nwell": "n-well ring"}
RING_TAPS = {"sub": "ptap", "nwell": "ntap"}

# Keys of a rule file
TOP_KEYS = {"cell", "group"}
GROUP_KEYS = {"device", "ring", "dummies"}
DEVICES = ("nmos", "pmos", "rppd", "cmim")

# What a dummy is called, one and many, and what a device is counted in
DUMMY_NAMES = {"nmos": ("dummy", "dummies"), "pmos": ("dummy", "dummies"),
               "rppd": ("dummy bar", "dummy bars")}
COUNTED_IN = {"nmos": "gates", "pmos": "gates", "rppd": "rppd bars", "cmim": "cap_cmim units"}

SIDES = ("bottom", "top", "left", "right")

# Exit codes
OK, FAILED, BAD_INPUT = 0, 1, 2


class InputError(Exception):
    pass


def say(text):
    print(f"rings: {text}", flush=True)


def um(value, dbu):
    return f"{round(value * dbu, 4):g}"


# Input files

def read_gds(path):
    # Refuse a missing, empty or unreadable file
    if not os.path.isfile(path):
        raise InputError(f"{path}: GDS file does not exist")
    if os.path.getsize(path) == 0:
        raise InputError(f"{path}: GDS file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "no reason given"
        raise InputError(f"{path}: cannot read as GDS: {reason}")
    if layout.cells() == 0:
        raise InputError(f"{path}: GDS file holds no cell")
    return layout


def read_rules(path):
    # Parse the TOML
    if not os.path.isfile(path):
        raise InputError(f"{path}: rule file does not exist")
    try:
        with open(path, "rb") as stream:
            rules = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: rule file is not valid TOML: {error}")

    # Check the top keys
    unknown = set(rules) - TOP_KEYS
    if unknown:
        raise InputError(f"{path}: unknown key {', '.join(sorted(unknown))}")
    cell = rules.get("cell")
    if not isinstance(cell, str) or not cell:
        raise InputError(f"{path}: cell must name the cell to check")
    groups = rules.get("group")
    if not isinstance(groups, list) or not groups:
        raise InputError(f"{path}: needs at least one [[group]]")

    # Check each group
    seen = set()
    for number, group in enumerate(groups, 1):
        where = f"{path}: group {number}"
        if not isinstance(group, dict):
            raise InputError(f"{where}: must be a table, got {group!r}")
        unknown = set(group) - GROUP_KEYS
        if unknown:
            raise InputError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        device = group.get("device")
        if device not in DEVICES:
            raise InputError(f"{where}: device must be one of {', '.join(DEVICES)}, "
                             f"got {device!r}")
        if device in seen:
            raise InputError(f"{where}: device {device} has a group already")
        seen.add(device)
        ring = group.get("ring")
        if ring not in RING_NAMES:
            raise InputError(f"{where}: ring must be one of {', '.join(RING_NAMES)}, got {ring!r}")
        dummies = group.get("dummies")
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
            raise InputError(f"{where}: dummies must be a whole number, 0 or more, "
                             f"got {dummies!r}")
    return rules


# Layers and nets of the cell

def derive(get):
    # Derive taps, diffusion and conductors
    activ, psd, nwell = get("activ"), get("psd"), get("nwell")
    gatpoly = get("gatpoly")
    ptap = (activ & psd) - nwell - gatpoly
    ntap = ((activ & nwell) - psd) - gatpoly
    return {
        "ptap": ptap,
        "ntap": ntap,
        "sd": activ - gatpoly - ptap - ntap,
        "poly": gatpoly - get("polyres"),
    }


class Layers:
    def __init__(self, layout, cell):
        self.dbu = layout.dbu

        # Flatten the cell, so that every region below is flat
        cell.flatten(-1, True)
        indexes = {name: layout.layer(*key) for name, key in LAYERS.items()}

        # Merge each drawn layer
        self.drawn = {}
        for name, index in indexes.items():
            self.drawn[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        self.drawn.update(derive(lambda name: self.drawn[name]))
        self.gates = {
            "nmos": (self.drawn["poly"] & self.drawn["activ"]) - self.drawn["nwell"],
            "pmos": (self.drawn["poly"] & self.drawn["activ"]) & self.drawn["nwell"],
        }

        # Extract the nets of every conductor
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        deep = {name: self.extractor.make_layer(index, name) for name, index in indexes.items()}
        for name, region in derive(lambda name: deep[name]).items():
            self.extractor.register(region, name)
            deep[name] = region
        for cut, (below, above) in CUTS.items():
            self.extractor.connect(deep[cut])
            for conductor in below + above:
                self.extractor.connect(deep[conductor])
                self.extractor.connect(deep[cut], deep[conductor])
        self.extractor.extract_netlist()
        self.deep = deep

    def net(self, layer, region):
        # Net id of the conductor under a point of the region, or None
        point = next(region.each()).decompose_trapezoids()[0].bbox().center()
        found = self.extractor.probe_net(self.deep[layer], point)
        return None if found is None else found.cluster_id


# Rings

class Ring:
    def __init__(self, region, hole, tap):
        self.region = region
        self.hole = hole
        self.tap = tap


def hole_holding(polygon, devices):
    # Return the box of the polygon's hole that holds every device, if any
    for hole in db.Region(polygon).holes().each():
        if (devices - db.Region(hole)).is_empty():
            return hole.bbox()
    return None


def find_ring(layers, tap_name, devices, counted):
    # Return (ring, problems); the ring is None unless it is closed
    tap = layers.drawn[tap_name]
    for polygon in tap.each():
        hole = hole_holding(polygon, devices)
        if hole is not None:
            return Ring(db.Region(polygon), hole, tap_name), []

    # Report devices outside a closed ring
    for polygon in tap.each():
        holes = db.Region(polygon).holes()
        inside = devices.inside(holes).count()
        if inside:
            return None, [f"{{ring}} leaves {devices.count() - inside} of {devices.count()} "
                          f"{counted} outside"]

    # Look only beyond the devices from here on
    frame = devices.bbox()
    around = tap.not_interacting(db.Region(frame))
    if around.is_empty():
        return None, ["no {ring} around the group"]

    # Bridge ever wider gaps; when the ring closes, the bridges are the gaps
    step = round(0.05 / layers.dbu)
    while step <= min(frame.width(), frame.height()) / 4:
        bridged = around.sized(step).sized(-step)
        for polygon in bridged.each():
            hole = hole_holding(polygon, devices)
            if hole is None:
                continue
            gaps = db.Region(polygon) - around
            sides = sorted({side_of(piece.bbox().center(), hole) for piece in gaps.each()},
                           key=SIDES.index)
            return None, [f"{{ring}} is not closed: gap on the {side} side" for side in sides]
        step *= 2

    # Name the sides that leave part of their length bare
    outer = around.bbox()
    problems = []
    for side in SIDES:
        strip = band(frame, side, outer, outer)
        if not covered(around & db.Region(strip), strip, side):
            problems.append(f"{{ring}} is not closed: gap on the {side} side")
    if not problems:
        problems.append("{ring} is not closed, though every side looks whole from the devices")
    return None, problems


def side_of(point, box):
    # Name the side of the box that a point lies farthest beyond
    beyond = {
        "bottom": box.bottom - point.y, "top": point.y - box.top,
        "left": box.left - point.x, "right": point.x - box.right,
    }
    return max(SIDES, key=lambda side: beyond[side])


def band(box, side, outer, span=None):
    # Strip from one side of the box out to the outer box, as long as that
    # side of span (the box itself unless given)
    span = span or box
    if side == "bottom":
        return db.Box(span.left, outer.bottom, span.right, box.bottom)
    if side == "top":
        return db.Box(span.left, box.top, span.right, outer.top)
    if side == "left":
        return db.Box(outer.left, span.bottom, box.left, span.top)
    return db.Box(box.right, span.bottom, outer.right, span.top)


def covered(pieces, strip, side):
    # Whether the pieces cover the strip's whole length
    along = (lambda box: (box.left, box.right)) if side in ("bottom", "top") else \
        (lambda box: (box.bottom, box.top))
    low, high = along(strip)
    for start, end in sorted(along(piece.bbox()) for piece in pieces.each()):
        if start > low:
            return False
        low = max(low, end)
    return low >= high


def check_contacts(layers, ring):
    # Count contacts joining each side's diffusion to Metal1, corners aside
    contacts = layers.drawn["cont"].inside(ring.region).inside(layers.drawn["metal1"])
    counts = {}
    problems = []
    for side in SIDES:
        strip = db.Region(band(ring.hole, side, ring.region.bbox()))
        counts[side] = contacts.inside(strip).count()
        if counts[side] == 0:
            problems.append(f"{{ring}} has no contact on the {side} side")
    return problems, counts


def ring_of_group(layers, label, rule, devices):
    # Find the closed, contacted ring and its net; None when there is none
    ring_name = RING_NAMES[rule["ring"]]
    tap = RING_TAPS[rule["ring"]]
    ring, found = find_ring(layers, tap, devices, COUNTED_IN[rule["device"]])
    problems = [f"{label}: {text.format(ring=ring_name)}" for text in found]
    if ring is None:
        if rule["dummies"]:
            problems.append(f"{label}: dummies not checked: no closed {ring_name} to tie them to")
        return None, None, problems
    found, counts = check_contacts(layers, ring)
    problems += [f"{label}: {text.format(ring=ring_name)}" for text in found]
    box = ring.region.bbox()
    say(f"{label}: {ring_name} closed, {um(box.width(), layers.dbu)} x "
        f"{um(box.height(), layers.dbu)} um, contacts "
        + ", ".join(f"{side} {counts[side]}" for side in SIDES))
    return ring, layers.net(ring.tap, ring.region), problems


# Units in rows: transistors and resistor bars

class Unit:
    # A unit: its box, the conductor pieces of its terminals, and its size
    def __init__(self, box, direction, w, l, orientation, terminals):
        self.box = box
        self.direction = direction
        self.w = w
        self.l = l
        self.orientation = orientation
        self.terminals = terminals


def find_rows(units):
    # Join units whose boxes overlap across the row, bottom or left row first
    vertical = sum(unit.direction == "horizontal" for unit in units) <= len(units) / 2
    if vertical:
        span = lambda unit: (unit.box.bottom, unit.box.top)
        along = lambda unit: unit.box.left
        ends = ("left", "right")
    else:
        span = lambda unit: (unit.box.left, unit.box.right)
        along = lambda unit: unit.box.bottom
        ends = ("bottom", "top")
    rows = []
    for unit in sorted(units, key=span):
        low, high = span(unit)
        if rows and low < rows[-1]["high"]:
            rows[-1]["units"].append(unit)
            rows[-1]["high"] = max(rows[-1]["high"], high)
        else:
            rows.append({"high": high, "units": [unit]})
    return [sorted(row["units"], key=along) for row in rows], ends


def mos_units(layers, device):
    # One unit per separate diffusion; its fingers must share one size
    gates = layers.gates[device]
    units = []
    problems = []
    for activ in layers.drawn["activ"].interacting(gates).each():
        region = db.Region(activ)
        fingers = gates & region
        box = activ.bbox()
        poly = layers.drawn["poly"].interacting(fingers).bbox()
        sizes = set()
        directions = set()
        for finger in fingers.each():
            edge = finger.bbox()
            if edge.height() == box.height():
                directions.add("vertical")
                sizes.add((edge.height(), edge.width()))
            else:
                directions.add("horizontal")
                sizes.add((edge.width(), edge.height()))
        if len(sizes) > 1 or len(directions) > 1:
            problems.append(f"{device} unit at ({um(box.center().x, layers.dbu)}, "
                            f"{um(box.center().y, layers.dbu)}) um has fingers of unequal size")
            continue
        direction = directions.pop()
        w, l = sizes.pop()

        # Name the end where the poly runs on to its gate contacts
        if direction == "vertical":
            heads = {"bottom": box.bottom - poly.bottom, "top": poly.top - box.top}
        else:
            heads = {"left": box.left - poly.left, "right": poly.right - box.right}
        low, high = heads
        if heads[low] == heads[high]:
            orientation = f"{direction}, gate contacts at both ends"
        else:
            head = low if heads[low] > heads[high] else high
            orientation = f"{direction}, gate contacts at the {head}"
        terminals = {"gate": [db.Region(finger) for finger in fingers.each()]}
        units.append(Unit(box, direction, w, l, orientation, terminals))
    return units, problems


def rppd_units(layers):
    # One unit per PolyRes body, with its two poly heads
    units = []
    problems = []
    heads = layers.drawn["poly"]
    for body in layers.drawn["polyres"].each():
        box = body.bbox()
        pieces = [db.Region(head) for head in heads.interacting(db.Region(body)).each()]
        centre = box.center()
        where = f"rppd bar at ({um(centre.x, layers.dbu)}, {um(centre.y, layers.dbu)}) um"
        if len(pieces) != 2:
            problems.append(f"{where} has {len(pieces)} poly head(s), not two")
            continue
        first, second = (piece.bbox().center() for piece in pieces)
        if abs(first.y - second.y) >= abs(first.x - second.x):
            direction, w, l = "vertical", box.width(), box.height()
            names = ("bottom", "top")
            order = sorted(pieces, key=lambda piece: piece.bbox().center().y)
        else:
            direction, w, l = "horizontal", box.height(), box.width()
            names = ("left", "right")
            order = sorted(pieces, key=lambda piece: piece.bbox().center().x)
        terminals = {f"{name} end": [piece] for name, piece in zip(names, order)}
        units.append(Unit(box, direction, w, l, direction, terminals))
    return units, problems


def check_row_end(layers, row, end, rule, ring_net, shared, label):
    # Walk in from one row end over the dummies it needs
    ring_name = RING_NAMES[rule["ring"]]
    noun, nouns = DUMMY_NAMES[rule["device"]]
    dummies = rule["dummies"]
    order = row if end in ("left", "bottom") else list(reversed(row))
    neighbour = order[dummies]
    problems = []
    for position in range(dummies):
        unit = order[position]
        name = f"{noun} at the {end} end" if dummies == 1 else \
            f"{noun} {position + 1} from the {end} end"

        # Tell a device from a dummy by nets that it shares with others
        loose = []
        for terminal, pieces in unit.terminals.items():
            nets = {layers.net("poly", piece) for piece in pieces}
            if nets & shared:
                if position == 0:
                    problems.append(f"{label}: no {noun} at the {end} end")
                else:
                    problems.append(f"{label}: only {position} of {dummies} {nouns} "
                                    f"at the {end} end")
                return problems
            if nets != {ring_net}:
                loose.append(terminal)
        if loose:
            problems.append(f"{label}: {name} has its {' and '.join(loose)} "
                            f"not tied to the {ring_name}")

        # Match the first device in from the end
        if unit.w != neighbour.w:
            problems.append(f"{label}: {name} has W {um(unit.w, layers.dbu)} um, "
                            f"its neighbour {um(neighbour.w, layers.dbu)} um")
        if unit.l != neighbour.l:
            problems.append(f"{label}: {name} has L {um(unit.l, layers.dbu)} um, "
                            f"its neighbour {um(neighbour.l, layers.dbu)} um")
        if unit.orientation != neighbour.orientation:
            problems.append(f"{label}: {name} is {unit.orientation}, "
                            f"its neighbour {neighbour.orientation}")
    return problems


def check_rows(layers, cell, rule, units, problems, devices, size_text):
    # Report the rows
    device = rule["device"]
    label = f"{cell}: {device} group"
    rows, ends = find_rows(units)
    say(f"{label}: {len(units)} units in {len(rows)} row(s)")
    for number, row in enumerate(rows, 1):
        say(f"{cell}: {device} row {number}: " + " ".join(size_text(unit) for unit in row))

    # Check the ring around the whole group
    ring, ring_net, found = ring_of_group(layers, label, rule, devices)
    problems += found
    dummies = rule["dummies"]
    if ring is None or not dummies:
        return problems

    # Collect nets that more than one unit uses, the ring's aside
    users = {}
    for unit in units:
        for pieces in unit.terminals.values():
            for net in {layers.net("poly", piece) for piece in pieces} - {ring_net, None}:
                users.setdefault(net, set()).add(id(unit))
    shared = {net for net, who in users.items() if len(who) > 1}

    # Check the dummies at both ends of every row
    for number, row in enumerate(rows, 1):
        row_label = f"{cell}: {device} row {number}"
        if len(row) < 2 * dummies + 1:
            problems.append(f"{row_label}: {len(row)} unit(s), too few for {dummies} "
                            f"{DUMMY_NAMES[device][1]} at each end and a device between")
            continue
        for end in ends:
            problems += check_row_end(layers, row, end, rule, ring_net, shared, row_label)
    return problems


def check_mos(layers, cell, rule):
    device = rule["device"]
    gates = layers.gates[device]
    if gates.is_empty():
        return [f"{cell}: {device} group: no {device} gate in the cell"]
    units, problems = mos_units(layers, device)
    problems = [f"{cell}: {text}" for text in problems]
    dbu = layers.dbu
    size_text = lambda unit: f"{len(unit.terminals['gate'])}x{um(unit.w, dbu)}/{um(unit.l, dbu)}"
    return check_rows(layers, cell, rule, units, problems, gates, size_text)


def check_rppd(layers, cell, rule):
    bodies = layers.drawn["polyres"]
    if bodies.is_empty():
        return [f"{cell}: rppd group: no rppd bar in the cell"]
    units, problems = rppd_units(layers)
    problems = [f"{cell}: {text}" for text in problems]
    devices = bodies + layers.drawn["poly"].interacting(bodies)
    dbu = layers.dbu
    return check_rows(layers, cell, rule, units, problems, devices,
                      lambda unit: f"{um(unit.w, dbu)}/{um(unit.l, dbu)}")


# cap_cmim grids

def grid_lines(values, least_pitch):
    # Cluster unit centres into grid lines, lowest first
    lines = []
    for value in sorted(values):
        if lines and value - lines[-1][-1] < least_pitch:
            lines[-1].append(value)
        else:
            lines.append([value])
    return [(line[0], line[-1]) for line in lines]


def line_of(value, lines):
    return next(number for number, (low, high) in enumerate(lines, 1) if low <= value <= high)


def check_cmim(layers, cell, rule):
    label = f"{cell}: cmim group"
    mims = layers.drawn["mim"]
    if mims.is_empty():
        return [f"{label}: no cap_cmim in the cell"]
    dbu = layers.dbu
    problems = []

    # Place each unit in the grid
    boxes = [polygon.bbox() for polygon in mims.each()]
    columns = grid_lines([box.center().x for box in boxes], min(box.width() for box in boxes) / 2)
    rows = grid_lines([box.center().y for box in boxes], min(box.height() for box in boxes) / 2)
    grid = {}
    for box in boxes:
        place = (line_of(box.center().y, rows), line_of(box.center().x, columns))
        grid.setdefault(place, []).append(box)
    say(f"{label}: {len(boxes)} units in {len(rows)} rows by {len(columns)} columns")

    # Check the ring around the whole grid
    ring, ring_net, found = ring_of_group(layers, label, rule, mims)
    problems += found
    depth = rule["dummies"]
    if ring is None or not depth:
        return problems
    if len(rows) <= 2 * depth or len(columns) <= 2 * depth:
        return problems + [f"{label}: {len(rows)} rows by {len(columns)} columns leave no unit "
                           f"inside a border {depth} unit(s) deep"]

    # Read both plates of every unit
    plates = {}
    for place, found in grid.items():
        if len(found) > 1:
            problems.append(f"{label}: row {place[0]}, column {place[1]} holds {len(found)} units")
            continue
        unit = db.Region(found[0])
        plates[place] = {"top plate": layers.net("mim", unit),
                         "bottom plate": layers.net("metal5", unit)}

    # Take the size of the inner units
    border = lambda row, column: (row <= depth or row > len(rows) - depth
                                  or column <= depth or column > len(columns) - depth)
    inner = {(box.width(), box.height()) for place, found in grid.items()
             if not border(*place) for box in found}
    if len(inner) != 1:
        sizes = ", ".join(f"{um(w, dbu)} x {um(l, dbu)}" for w, l in sorted(inner))
        problems.append(f"{label}: inner units differ in size ({sizes} um), so the dummies "
                        f"have no one size to match")
    inner_nets = {net for place, nets in plates.items() if not border(*place)
                  for net in nets.values()} - {ring_net, None}

    # Check every unit of the border
    for row in range(1, len(rows) + 1):
        for column in range(1, len(columns) + 1):
            if not border(row, column):
                continue
            place = f"row {row}, column {column}"
            if (row, column) not in grid:
                problems.append(f"{label}: no dummy at {place}: no unit there")
                continue
            if (row, column) not in plates:
                continue
            nets = plates[(row, column)]
            if set(nets.values()) & inner_nets:
                problems.append(f"{label}: no dummy at {place}: the unit there shares a plate net "
                                f"with inner units")
                continue
            loose = [plate for plate, net in nets.items() if net != ring_net]
            if loose:
                problems.append(f"{label}: dummy at {place} has its {' and '.join(loose)} "
                                f"not tied to the {RING_NAMES[rule['ring']]}")
            box = grid[(row, column)][0]
            if len(inner) == 1 and (box.width(), box.height()) not in inner:
                w, l = next(iter(inner))
                problems.append(f"{label}: dummy at {place} is {um(box.width(), dbu)} x "
                                f"{um(box.height(), dbu)} um, its neighbours "
                                f"{um(w, dbu)} x {um(l, dbu)} um")
    return problems


CHECKS = {"nmos": check_mos, "pmos": check_mos, "rppd": check_rppd, "cmim": check_cmim}


def unnamed_devices(layers, named):
    # Devices of kinds that no group names
    found = {
        "nmos": layers.gates["nmos"].count(),
        "pmos": layers.gates["pmos"].count(),
        "rppd": layers.drawn["polyres"].count(),
        "cmim": layers.drawn["mim"].count(),
    }
    return {device: count for device, count in found.items() if count and device not in named}


def main(arguments):
    # Check the arguments
    if len(arguments) != 2:
        print("usage: rings.py CELL.gds RULES.toml", file=sys.stderr)
        return BAD_INPUT
    gds_path, rules_path = arguments

    # Read the rule file and the layout
    try:
        rules = read_rules(rules_path)
        cell_name = rules["cell"]
        layout = read_gds(gds_path)
        cell = layout.cell(cell_name)
        if cell is None:
            names = ", ".join(sorted(top.name for top in layout.top_cells()))
            raise InputError(f"{rules_path} names cell {cell_name}, but {gds_path} holds {names}")
    except InputError as error:
        say(error)
        return BAD_INPUT
    say(f"read {gds_path}: cell {cell_name}; {rules_path}: {len(rules['group'])} group(s)")

    # Check every group, and that no device kind is left out
    layers = Layers(layout, cell)
    problems = []
    for rule in rules["group"]:
        problems += CHECKS[rule["device"]](layers, cell_name, rule)
    named = {rule["device"] for rule in rules["group"]}
    for device, count in unnamed_devices(layers, named).items():
        problems.append(f"{cell_name}: holds {count} {COUNTED_IN[device]} that no group names")

    # Report
    for problem in problems:
        say(problem)
    if problems:
        say(f"{cell_name} failed: {len(problems)} problem(s)")
        return FAILED
    say(f"{cell_name} ok: " + "; ".join(
        f"{rule['device']}: {RING_NAMES[rule['ring']]}, dummies {rule['dummies']} deep"
        for rule in rules["group"]))
    return OK


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
