#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Pin order of every subcircuit in a SPICE library, as written there."""
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path}: no subcircuit found")
    return pins


def spice_name(name):
    name = name.lstrip("\\$")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """One SPICE net name for every bit, from the ports first and then the public wires."""
    names = {}
    taken = set(SUPPLY_PINS.values())

    def bit_name(base, bits, index):
        return base if len(bits) == 1 else f"{base}_{index}"

    for port_name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port_name} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {port_name} share one net")
            name = bit_name(spice_name(port_name), port["bits"], index)
            if name in taken:
                raise NetlistError(f"port name {name} clashes with a supply")
            names[bit] = name
            taken.add(name)

    wires = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire_name, wire in wires:
        for index, bit in enumerate(wire["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            name = bit_name(spice_name(wire_name), wire["bits"], index)
            while name in taken:
                name = f"{name}_{bit}"
            names[bit] = name
            taken.add(name)
    return names


def instance_line(cell_name, cell, kit_pins, names, blackboxes):
    cell_type = cell["type"]
    if cell_type not in kit_pins:
        raise NetlistError(f"cell {cell_name}: {cell_type} is not in the kit's SPICE")
    order = kit_pins[cell_type]
    connections = cell["connections"]

    # Outputs that Yosys leaves unconnected (LO of a tie cell) stay open, by their blackbox.
    definition = blackboxes.get(cell_type, {}).get("ports", {})
    signal_pins = [pin for pin in order if pin not in SUPPLY_PINS]
    missing = [pin for pin in signal_pins if pin not in connections]
    unknown = [pin for pin in connections if pin not in order]
    open_outputs = [pin for pin in missing if definition.get(pin, {}).get("direction") == "output"]
    if unknown or len(open_outputs) != len(missing):
        raise NetlistError(
            f"cell {cell_name} ({cell_type}): pins {sorted(connections)} do not match the kit's {order}"
        )
    for pin in connections:
        if pin in SUPPLY_PINS:
            raise NetlistError(f"cell {cell_name} ({cell_type}): supply pin {pin} is connected in the netlist")

    nodes = []
    for pin in order:
        if pin in SUPPLY_PINS:
            nodes.append(SUPPLY_PINS[pin])
            continue
        if pin in open_outputs:
            nodes.append(f"{spice_name(cell_name)}_{pin}_open")
            continue
        bits = connections[pin]
        if len(bits) != 1:
            raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} has {len(bits)} bits")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is tied to the constant {bit}, map it to a tie cell")
        nodes.append(names[bit])
    return f"X{spice_name(cell_name)} {' '.join(nodes)} {cell_type}"


def convert(netlist_path, kit_path, top=None):
    try:
        design = json.loads(Path(netlist_path).read_text())
        modules = design["modules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{netlist_path}: not a Yosys JSON netlist ({error})")

    if top is None:
        tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise NetlistError(f"{netlist_path}: {len(tops)} top modules, name one with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{netlist_path}: no module {top}")
    module = modules[top]

    kit_pins = read_kit_pins(kit_path)
    try:
        names = net_names(module)
        cells = sorted(module["cells"].items())
        blackboxes = {
            name: definition
            for name, definition in modules.items()
            if definition.get("attributes", {}).get("blackbox")
        }
        instances = [instance_line(name, cell, kit_pins, names, blackboxes) for name, cell in cells]
    except KeyError as error:
        raise NetlistError(f"{netlist_path}: module {top} lacks {error}")

    ports = ["VPWR", "VGND"] + [
        names[bit] for port in module["ports"].values() for bit in port["bits"]
    ]
    lines = [
        f"* Generated by scripts/netlist_spice.py from {Path(netlist_path).name}; do not edit.",
        f"* Kit cells as in {Path(kit_path).name}, which the simulator supplies.",
        f".subckt {top} {' '.join(ports)}",
        *instances,
        f".ends {top}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--top", help="module to write, by default the one marked top")
    parser.add_argument("--output", "-o", required=True, help="SPICE file to write")
    arguments = parser.parse_args()

    try:
        text = convert(arguments.netlist, arguments.kit, arguments.top)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
