#!/usr/bin/env python3
# Supply drop at the source terminals of extracted cells
#
# Run after a bench whose deck wrote every node voltage of an operating
# point with "print all > nodes.txt". It reads run.sp, cells.spice and
# nodes.txt in $SIGNOFF_DIR, or in --dir=FOLDER with --deck=FILE and
# --cells=FILE[,FILE...] for other names. Each argument names an
# instance of the deck and the supply pin of its cell, as INSTANCE:PIN. For
# every transistor of the cell whose drain or source is a piece of that pin's
# net (tied-off dummies, whose gates sit on it too, left out), the script
# takes the terminal's voltage less the voltage where the pin meets the
# bench, and prints the largest magnitude in mV as source_drop_mv, once per
# instance. Anything it cannot read or find fails.
import os
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


def fail(message):
    print(f"source_drop: {message}", file=sys.stderr)
    sys.exit(1)


def read_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in read_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"pins": [w.lower() for w in words[2:]], "devices": []}
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if len(nodes) >= 5 and MOS.match(nodes[-1]):
                current["devices"].append((words[0].lower(), nodes[:4]))
    return subcircuits


def read_instances(path):
    instances = {}
    depth = 0
    for line in read_lines(path):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            instances[keyword] = nodes
    return instances


def read_voltages(path):
    voltages = {}
    for line in read_lines(path):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            fail(f"unreadable line in {path}: {line!r}")
        name, value = match.groups()
        try:
            voltages[name.lower()] = float(value)
        except ValueError:
            fail(f"{name} in {path} is not a number: {value}")
    if not voltages:
        fail(f"no node voltage in {path}")
    return voltages


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def drop_mv(instance, pin, subcircuits, instances, voltages):
    if instance not in instances:
        fail(f"no instance {instance} in the deck")
    nodes = instances[instance]
    model = nodes[-1]
    if model not in subcircuits:
        fail(f"no extracted subcircuit {model} for {instance}")
    cell = subcircuits[model]
    if pin not in cell["pins"]:
        fail(f"{model} has no pin {pin}")
    outer = nodes[cell["pins"].index(pin)]
    if outer in ("0", "gnd"):
        reference = 0.0
    elif outer in voltages:
        reference = voltages[outer]
    else:
        fail(f"no voltage of node {outer} in the dump")

    worst = None
    for name, (drain, gate, source, bulk) in cell["devices"]:
        if on_net(gate, pin):
            continue
        for node in (drain, source):
            if not on_net(node, pin):
                continue
            if node == pin:
                voltage = reference
            else:
                key = f"{instance}.{node}"
                if key not in voltages:
                    fail(f"no voltage of {key} ({name} of {model}) in the dump")
                voltage = voltages[key]
            drop = abs(voltage - reference) * 1000.0
            worst = drop if worst is None else max(worst, drop)
    if worst is None:
        fail(f"no transistor of {model} has a terminal on {pin}")
    return worst


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    deck = "run.sp"
    cells = ["cells.spice"]
    pairs = []
    for argument in arguments:
        if argument.startswith("--dir="):
            folder = argument[len("--dir="):]
        elif argument.startswith("--deck="):
            deck = argument[len("--deck="):]
        elif argument.startswith("--cells="):
            cells = argument[len("--cells="):].split(",")
        elif argument.startswith("-"):
            fail(f"unknown option {argument}")
        else:
            pairs.append(argument)
    if not pairs:
        fail("usage: source_drop.py [--dir=FOLDER] [--deck=FILE] [--cells=FILE,...] INSTANCE:PIN ...")

    # Read the cells, the deck and the operating point
    subcircuits = {}
    for path in cells:
        subcircuits.update(read_subcircuits(os.path.join(folder, path)))
    instances = read_instances(os.path.join(folder, deck))
    voltages = read_voltages(os.path.join(folder, "nodes.txt"))

    # Print the worst drop of each instance
    for argument in pairs:
        if argument.count(":") != 1:
            fail(f"argument {argument!r} is not INSTANCE:PIN")
        instance, pin = (part.lower() for part in argument.split(":"))
        worst = drop_mv(instance, pin, subcircuits, instances, voltages)
        print(f"{instance}_source_drop_mv = {worst:.4f}")
        print(f"source_drop_mv = {worst:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
