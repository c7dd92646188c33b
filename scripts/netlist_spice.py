#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_spice.py  Yosys JSON netlist to SPICE subcircuits
# ----------------------------------------------------------------------------
"""Write a synthesised design as SPICE subcircuits over the kit's cells.

The SPICE ports of a module are its ports bit by bit (addr[2] becomes
addr2), followed by its supplies and VSS. A module of kit cells has the one
supply VDD. A module that holds other modules holds nothing else, and its
supplies are those of its children, each child's VDD renamed by --supply.
"""

import argparse
import json
import re
import sys


def read_cell_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def bit_names(name, bits):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if len(bits) == 1:
        return [base]
    return [f"{base}{index}" for index in range(len(bits))]


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for bit, label in zip(port["bits"], bit_names(name, port["bits"])):
            names[bit] = label
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for bit, label in zip(net["bits"], bit_names(name, net["bits"])):
            names.setdefault(bit, "w_" + label)
    return names


def net(names, bit):
    if isinstance(bit, str):
        raise SystemExit(f"netlist_spice: constant '{bit}' on a cell pin; map it to a tie cell")
    return names.get(bit, f"n{bit}")


def spice_ports(module):
    ports = []
    for name, port in module["ports"].items():
        ports.extend(bit_names(name, port["bits"]))
    return ports


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

class Design:
    def __init__(self, design, cell_pins, rails):
        self.modules = design["modules"]
        self.cell_pins = cell_pins
        self.rails = rails
        self.supplies = {}
        for name in rails:
            if name not in self.modules or name in cell_pins:
                raise SystemExit(f"netlist_spice: --supply names {name}, which is not a module of the design")

    def children(self, name):
        return [cell["type"] for cell in self.modules[name]["cells"].values()
                if cell["type"] not in self.cell_pins]

    def order(self, top):
        """Modules below top, children ahead of their parents."""
        found = []

        def visit(name, path):
            if name in path:
                raise SystemExit(f"netlist_spice: module {name} instantiates itself")
            if name not in self.modules:
                raise SystemExit(f"netlist_spice: module {name} is not in the design")
            if self.modules[name].get("attributes", {}).get("blackbox"):
                raise SystemExit(f"netlist_spice: cell type {name} has no subcircuit in the kit's SPICE")
            for child in self.children(name):
                visit(child, path + [name])
            if name not in found:
                found.append(name)

        visit(top, [])
        return found

    def child_rails(self, child):
        """The supply names of a child as its parent sees them."""
        return [self.rails.get(child, pin) if pin == "VDD" else pin for pin in self.supplies[child]]

    def module_supplies(self, name):
        cells = self.modules[name]["cells"].values()
        kit = [cell for cell in cells if cell["type"] in self.cell_pins]
        children = self.children(name)
        if not children:
            return ["VDD"]
        if kit:
            raise SystemExit(f"netlist_spice: module {name} holds kit cells beside modules, "
                             "so their supply is not defined")
        supplies = []
        for child in children:
            for pin in self.child_rails(child):
                if pin not in supplies:
                    supplies.append(pin)
        return sorted(supplies, key=lambda pin: (pin != "VDD", pin))


def cell_line(index, cell_name, cell, pins, names, supply_nets):
    nodes = []
    for pin in pins:
        if pin in supply_nets:
            nodes.append(supply_nets[pin])
        elif pin in cell["connections"]:
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise SystemExit(f"netlist_spice: pin {pin} of {cell_name} is {len(bits)} bits wide")
            nodes.append(net(names, bits[0]))
        else:
            raise SystemExit(f"netlist_spice: pin {pin} of {cell['type']} is not connected in {cell_name}")
    return f"X{index} " + " ".join(nodes) + f" {cell['type']}"


def module_lines(design, name):
    module = design.modules[name]
    names = net_names(module)
    supplies = design.supplies[name]
    lines = [f".subckt {name} " + " ".join(spice_ports(module) + supplies + ["VSS"])]
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind in design.cell_pins:
            lines.append(cell_line(index, cell_name, cell, design.cell_pins[kind], names,
                                   {"VDD": "VDD", "VSS": "VSS"}))
            continue
        child = design.modules[kind]
        nodes = []
        for port, entry in child["ports"].items():
            bits = cell["connections"].get(port)
            if bits is None or len(bits) != len(entry["bits"]):
                raise SystemExit(f"netlist_spice: port {port} of {kind} is not fully connected in {cell_name}")
            nodes.extend(net(names, bit) for bit in bits)
        nodes += design.child_rails(kind) + ["VSS"]
        lines.append(f"X{cell_name} " + " ".join(nodes) + f" {kind}")
    return lines + [".ends", ""]


def write_spice(design, top, path, source):
    lines = [
        "* " + "-" * 76,
        f"* {top}.sp  synthesised sequencer over sg13g2_stdcell",
        "* " + "-" * 76,
        f"* Generated by scripts/netlist_spice.py from {source}. Do not edit.",
        "",
    ]
    for name in design.order(top):
        design.supplies[name] = design.module_supplies(name)
        lines += module_lines(design, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--spice", required=True)
    parser.add_argument("--supply", action="append", default=[], metavar="MODULE=PIN",
                        help="supply pin that a module's VDD takes in its parent")
    args = parser.parse_args(argv)

    rails = {}
    for entry in args.supply:
        module, _, pin = entry.partition("=")
        if not module or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", pin) or pin.upper() == "VSS":
            raise SystemExit(f"netlist_spice: --supply {entry} is not MODULE=PIN")
        rails[module] = pin

    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        raise SystemExit(f"netlist_spice: module {args.top} is not in {args.json}")

    write_spice(Design(design, read_cell_pins(args.cells), rails), args.top, args.spice, args.json)


if __name__ == "__main__":
    main(sys.argv[1:])
