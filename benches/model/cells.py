"""The model's capacitors, found in the cells by their connections to the cells' ports."""

from . import netlist
from .netlist import NetlistError

UNARY = 31
BITS = 11
LOWER_BITS = 5


def gated_by(cell, gate):
    """Transistors and instances whose second node is the gate line."""
    return [element for element in cell.elements
            if element.name.startswith(("x", "m")) and element.model != "cap_cmim"
            and len(element.nodes) >= 3 and element.nodes[1] == gate]


def one_node(found, what):
    nodes = set(found)
    if len(nodes) != 1:
        raise NetlistError(f"{what}: expected one node, found {sorted(nodes) or 'none'}")
    return nodes.pop()


class Dac:
    """One side of bdc_cdac: the unary cells, the binary bits, the bridge and the lower node."""

    def __init__(self, cell, kit):
        self.caps = netlist.capacitors(cell, kit)
        missing = {"x", "vss"} - set(cell.ports)
        if missing:
            raise NetlistError(f"{cell.name} has no port {', '.join(sorted(missing))}")

        # unary cells: the switch on sel<i> joins x to the cell's top plate
        self.tops = []
        for index in range(UNARY):
            switches = gated_by(cell, f"sel{index}")
            tops = [node for switch in switches for node in (switch.nodes[0], switch.nodes[2]) if node != "x"]
            self.tops.append(one_node(tops, f"{cell.name} unary cell {index}"))
        self.unary = [self.plate(top) for top in self.tops]

        # binary bits: the driver on bb<k> sets the bottom plate
        self.bottoms = [one_node([driver.nodes[0] for driver in gated_by(cell, f"bb{bit}")],
                                 f"{cell.name} bit {bit} driver") for bit in range(BITS)]
        self.lower = one_node([b if a == self.bottoms[0] else a for a, b, _ in self.caps
                               if self.bottoms[0] in (a, b)
                               and (b if a == self.bottoms[0] else a) not in ("vss", self.bottoms[0])],
                              f"{cell.name} lower node")
        self.bits = [netlist.between(self.caps, bottom, self.lower if bit < LOWER_BITS else "x")
                     for bit, bottom in enumerate(self.bottoms)]
        self.bridge = netlist.between(self.caps, "x", self.lower)
        if min(self.unary + self.bits) <= 0 or self.bridge <= 0:
            raise NetlistError(f"{cell.name}: a DAC capacitor reads zero")

        # wire loads on x other than the array itself
        array = set(self.tops) | set(self.bottoms) | {self.lower}
        self.x_wire = netlist.attached(self.caps, "x", array)

    def plate(self, top):
        """C_M of a unary cell: the capacitor from its top plate to the largest other node."""
        values = {}
        for a, b, value in self.caps:
            if top in (a, b) and a != b:
                other = b if a == top else a
                values[other] = values.get(other, 0.0) + value
        if not values:
            raise NetlistError(f"no capacitor on the unary top plate {top}")
        return max(values.values())

    def upper(self):
        return sum(self.bits[LOWER_BITS:])

    def lower_array(self):
        return sum(self.bits[:LOWER_BITS])

    def x_mim(self, selected):
        """C_X from the drawn capacitors alone, with the lower node behind the bridge."""
        lower = self.lower_array() + self.bridge
        return sum(self.unary[:selected]) + self.upper() + self.x_wire + self.bridge * (1 - self.bridge / lower)


class Sampler:
    """bdc_sampler: the hold capacitor C_S between Z and Y on the P side."""

    def __init__(self, cell, kit, z="zp"):
        self.caps = netlist.capacitors(cell, kit)
        if z not in cell.ports:
            raise NetlistError(f"{cell.name} has no port {z}")
        others = {}
        for a, b, value in self.caps:
            if z in (a, b) and a != b and "vss" not in (a, b):
                other = b if a == z else a
                others[other] = others.get(other, 0.0) + value
        if not others:
            raise NetlistError(f"{cell.name}: no hold capacitor on {z}")
        self.y = max(others, key=others.get)
        self.hold = others[self.y]


class Generator:
    """bdc_vdacgen: C_EXS and the divider unit, each with every capacitor on its node except the
    coupling between the two."""

    def __init__(self, cell, kit):
        self.caps = netlist.capacitors(cell, kit)
        nodes = cell.nodes()
        for name in ("exs", "div"):
            if name not in nodes:
                raise NetlistError(f"{cell.name} has no node {name}")
        self.exs = netlist.attached(self.caps, "exs", {"div"})
        self.divider = netlist.attached(self.caps, "div", {"exs"})
        if self.exs <= 0 or self.divider <= 0:
            raise NetlistError(f"{cell.name}: C_EXS or the divider unit reads zero")

    def ratio(self):
        return self.exs / (self.exs + self.divider)


def read(netlist_path, header_path):
    kit = netlist.mim(header_path)
    found = netlist.read(netlist_path)
    missing = {"bdc_cdac", "bdc_sampler", "bdc_vdacgen", "bdc_comparator"} - set(found)
    if missing:
        raise NetlistError(f"{netlist_path} lacks {', '.join(sorted(missing))}")
    return {"kit": kit, "cells": found, "dac": Dac(found["bdc_cdac"], kit),
            "sampler": Sampler(found["bdc_sampler"], kit), "generator": Generator(found["bdc_vdacgen"], kit)}
