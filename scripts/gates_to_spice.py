#!/usr/bin/env python3
"""Writes the synthesised controller as a SPICE subcircuit of kit standard cells.

Yosys's JSON netlist names cell pins but not their order, so the order is taken from
the kit's own .subckt lines. Every bus bit becomes a port NAME<index> -> NAMEindex.
"""

import json
import re
import sys


def subckt_ports(path):
    ports = {}
    with open(path) as stream:
        for line in stream:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def port_names(module):
    names = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        if width == 1:
            names.append((name, port["bits"][0], port["direction"]))
        else:
            for index, bit in enumerate(port["bits"]):
                names.append((f"{name}{index}", bit, port["direction"]))
    return names


def main(netlist_path, cells_path, output_path):
    with open(netlist_path) as stream:
        design = json.load(stream)
    module = design["modules"]["bdc_ctrl"]
    kit = subckt_ports(cells_path)

    nets = {}
    ports = port_names(module)
    for name, bit, _ in ports:
        nets.setdefault(bit, name)
    for name, net in module["netnames"].items():
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in nets:
                nets[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit not in nets:
            raise SystemExit(f"gates_to_spice: net {bit} has no name")
        return nets[bit]

    # Supplies lead the port list: with vdd on a continuation line next to the subcircuit's
    # name, ngspice read the node as the parameter vdd and left every cell unpowered.
    names = ["vdd", "vss"] + [name for name, _, _ in ports]
    lines = ["* Controller gate netlist, written by scripts/gates_to_spice.py from the Yosys netlist",
             "", ".subckt bdc_ctrl_gates"]
    lines += ["+ " + " ".join(names[start:start + 16]) for start in range(0, len(names), 16)]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"gates_to_spice: {kind} is not a kit cell")
        pins = []
        for pin in kit[kind]:
            if pin in ("VDD", "VSS"):
                pins.append(pin.lower())
                continue
            if pin not in cell["connections"]:
                raise SystemExit(f"gates_to_spice: {kind} pin {pin} unconnected")
            bits = cell["connections"][pin]
            if len(bits) != 1:
                raise SystemExit(f"gates_to_spice: {kind} pin {pin} is {len(bits)} bits wide")
            pins.append(node(bits[0]))
        lines.append(f"xg{index} " + " ".join(pins) + f" {kind}")

    # ports driven straight from another port or a constant
    for name, bit, direction in ports:
        if direction == "output" and node(bit) != name:
            lines.append(f"r_{name} {node(bit)} {name} 1")
    lines += [".ends bdc_ctrl_gates", ""]
    with open(output_path, "w") as stream:
        stream.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: gates_to_spice.py NETLIST.json CELLS.spice OUTPUT.spice")
    main(*sys.argv[1:])
