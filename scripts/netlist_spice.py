#!/usr/bin/env python3
# ==============================================================================
# netlist_spice.py   Yosys JSON netlist to kit-cell SPICE subcircuit
# ==============================================================================

import argparse
import json
import re
import sys


class NetlistError(Exception):
    pass


# kit cell pin orders

def read_cell_pins(path):
    """Return {cell name: [pins]} from the .subckt lines of a SPICE library."""
    with open(path) as handle:
        text = handle.read()
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"{path}: no .subckt found")
    return pins


# net names

def clean_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def bit_names(name, record):
    """Yield (bit, name of that bit) for a port or netname record."""
    bits = record["bits"]
    offset = record.get("offset", 0)
    width = len(bits)
    for position, bit in enumerate(bits):
        if width == 1 and offset == 0:
            yield bit, clean_name(name)
        else:
            index = offset + (width - 1 - position if record.get("upto") else position)
            yield bit, f"{clean_name(name)}{index}"


def name_nets(module, supplies):
    """Name every bit: ports first, then public nets, then the rest by number."""
    taken = {supply.lower() for supply in supplies}
    names = {}
    port_nets = []

    for port, record in module["ports"].items():
        for bit, name in bit_names(port, record):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net")
            if name.lower() in taken:
                raise NetlistError(f"port net {name} clashes with another name")
            names[bit] = name
            taken.add(name.lower())
            port_nets.append((name, record["direction"], bit))

    public = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net, record in public:
        for bit, name in bit_names(net, record):
            if isinstance(bit, str) or bit in names:
                continue
            if record.get("hide_name", 0):
                name = f"n{bit}"
            while name.lower() in taken:
                name += "_"
            names[bit] = name
            taken.add(name.lower())

    return names, port_nets, taken


# conversion

def convert(design, top, cell_pins, power, ground):
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    names, port_nets, taken = name_nets(module, (power, ground))
    supplies = {"VDD": power, "VSS": ground}

    instances = []
    driven = set()
    unconnected = 0
    instance_names = set()

    for number, (cell, record) in enumerate(module["cells"].items(), start=1):
        kind = record["type"]
        if kind.startswith("$"):
            raise NetlistError(f"cell {cell} is unmapped ({kind})")
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell}: {kind} has no SPICE subcircuit in the kit")
        connections = record["connections"]
        directions = record.get("port_directions", {})
        extra = set(connections) - set(cell_pins[kind])
        if extra:
            raise NetlistError(f"cell {cell}: pins {sorted(extra)} not on {kind}")

        nets = []
        for pin in cell_pins[kind]:
            if pin in supplies and pin not in connections:
                nets.append(supplies[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"cell {cell}: pin {pin} has {len(bits)} bits")
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {cell}: input {pin} of {kind} is unconnected")
                unconnected += 1
                name = f"open{unconnected}"
                while name.lower() in taken:
                    name += "_"
                taken.add(name.lower())
                nets.append(name)
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"cell {cell}: pin {pin} tied to constant {bit}, map it to a tie cell")
            if directions.get(pin) == "output":
                driven.add(bit)
            if bit not in names:
                name = f"n{bit}"
                while name.lower() in taken:
                    name += "_"
                names[bit] = name
                taken.add(name.lower())
            nets.append(names[bit])

        name = f"X{clean_name(cell)}" if not cell.startswith("$") else f"Xu{number}"
        while name.lower() in instance_names:
            name += "_"
        instance_names.add(name.lower())
        instances.append(f"{name} {' '.join(nets)} {kind}")

    for name, direction, bit in port_nets:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output {name} has no driver")

    pins = [power, ground] + [name for name, _, _ in port_nets]
    return pins, instances


def write_subckt(path, top, source, pins, instances):
    lines = [f"* generated by scripts/netlist_spice.py from {source}, do not edit",
             f".subckt {top} {' '.join(pins)}"]
    lines += instances
    lines += [f".ends {top}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="netlist from write_json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="kit SPICE file that defines the cells")
    parser.add_argument("--source", required=True, help="RTL file named in the header")
    parser.add_argument("--power", default="vddl")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        cell_pins = read_cell_pins(args.cells)
        pins, instances = convert(design, args.top, cell_pins, args.power, args.ground)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    write_subckt(args.output, args.top, args.source, pins, instances)
    print(f"netlist_spice: {args.output}: {len(instances)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
