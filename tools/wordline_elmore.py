#!/usr/bin/env python3
"""Elmore delay of a drawn wordline, from its driver to every pass gate.

The network comes from layout/array7t.py: the poly line with a tap at each pass gate, and
the Metal3 strap tied to the poly at the strap contacts. The driver sits on the left port's
Metal1 pad, which reaches the poly through one contact and the strap through Via1 and Via2.
Sheet and cut resistances are the kit's typical ones (libs.tech/parasitics/itf/sg13g2_typ.itf).
The capacitance-only extraction gives the line's wire capacitance, which is spread over the
poly by length, and each pass gate takes half of one cell's load from the wordline_load bench.
The first moment of a resistive network with grounded capacitors is G^-1 C, which is the
Elmore delay for a tree and stays the first moment for the strap's loops.
"""

import argparse
import os
import sys

import numpy as np

from reduce_couplings import ReduceError, farads

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import array7t  # noqa: E402

POLY_OHM_SQ = 7.0
METAL3_OHM_SQ = 0.088
CONT_OHM = 15.0
VIA_OHM = 9.0


class ElmoreError(Exception):
    pass


class Network:
    """Resistors between named nodes, grounded capacitors, and one driven node."""

    def __init__(self, driver):
        self.driver = driver
        self.nodes = [driver]
        self.index = {driver: 0}
        self.resistors = []
        self.caps = {}

    def node(self, name):
        if name not in self.index:
            self.index[name] = len(self.nodes)
            self.nodes.append(name)
        return name

    def resistor(self, a, b, ohm):
        if ohm <= 0:
            raise ElmoreError(f"resistor {a}-{b} of {ohm} ohm")
        self.resistors.append((self.node(a), self.node(b), ohm))

    def cap(self, name, farad):
        self.caps[self.node(name)] = self.caps.get(name, 0.0) + farad

    def moments(self):
        """First moment (s) of every node but the driver."""
        count = len(self.nodes)
        conductance = np.zeros((count, count))
        for a, b, ohm in self.resistors:
            i, j = self.index[a], self.index[b]
            conductance[i, i] += 1 / ohm
            conductance[j, j] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm
        inner = conductance[1:, 1:]
        load = np.array([self.caps.get(name, 0.0) for name in self.nodes[1:]])
        try:
            first = np.linalg.solve(inner, load)
        except np.linalg.LinAlgError as error:
            raise ElmoreError(f"a node has no path to the driver ({error})") from error
        return dict(zip(self.nodes[1:], first))


def wire_capacitance(path, net):
    """Sum of every capacitor on a net of an extracted netlist, in farad."""
    total = 0.0
    found = False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line[:1] in ("C", "c"):
                continue
            fields = line.split()
            if len(fields) < 4:
                raise ElmoreError(f"{path}:{number}: capacitor line with {len(fields)} fields")
            try:
                value = farads(fields[3])
            except ReduceError as error:
                raise ElmoreError(f"{path}:{number}: {error}") from error
            if net in fields[1:3]:
                found = True
                total += value
    if not found:
        raise ElmoreError(f"{path}: no capacitor on net {net}")
    return total


def gate_positions():
    """x of every pass gate on a wordline, left to right."""
    return sorted(x + offset for x in array7t.column_origins() for offset in (array7t.LEFT, array7t.RIGHT))


def wordline(cell_load, wire, strapped=True):
    """The network of one wordline, with its pass-gate nodes named gate0 to gate31."""
    width = array7t.WL[1] - array7t.WL[0]
    contacts = array7t.strap_contacts()
    left, right = array7t.strap_ends()
    gates = gate_positions()
    points = sorted({(x, f"gate{i}") for i, x in enumerate(gates)}
                    | {(x, f"poly{j}") for j, x in enumerate(contacts)})
    network = Network("driver")
    network.resistor("driver", "poly0", CONT_OHM)

    span = (right if strapped else gates[-1]) - left
    for (x0, a), (x1, b) in zip(points, points[1:]):
        if not strapped and x0 >= gates[-1]:
            break
        network.resistor(a, b, POLY_OHM_SQ * (x1 - x0) / width)
        for name, share in ((a, (x1 - x0) / 2), (b, (x1 - x0) / 2)):
            network.cap(name, wire * share / span)
    for i in range(len(gates)):
        network.cap(f"gate{i}", cell_load / 2)

    if strapped:
        strap_width = 2 * array7t.STRAP_HALF
        network.resistor("driver", "strap0", 2 * VIA_OHM)
        for j, (x0, x1) in enumerate(zip(contacts, contacts[1:])):
            network.resistor(f"strap{j}", f"strap{j + 1}", METAL3_OHM_SQ * (x1 - x0) / strap_width)
        for j in range(1, len(contacts)):
            network.resistor(f"strap{j}", f"poly{j}", 2 * VIA_OHM + CONT_OHM)
    return network


def worst_gate(network):
    moments = network.moments()
    gates = {name: value for name, value in moments.items() if name.startswith("gate")}
    if not gates:
        raise ElmoreError("no pass gate in the network")
    name = max(gates, key=gates.get)
    return name, gates[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell-load-ff", type=float, required=True,
                        help="one cell's load on its wordline, both pass gates (wordline_load bench)")
    wire = parser.add_mutually_exclusive_group(required=True)
    wire.add_argument("--extracted", help="extracted array netlist to read the wire capacitance from")
    wire.add_argument("--wire-ff", type=float, help="wire capacitance of the wordline")
    parser.add_argument("--net", default="WLA0")
    parser.add_argument("--unstrapped", action="store_true", help="the poly alone, driven from the left")
    args = parser.parse_args(argv)
    try:
        if args.cell_load_ff <= 0:
            raise ElmoreError("the cell load must be positive")
        wire_f = wire_capacitance(args.extracted, args.net) if args.extracted else args.wire_ff * 1e-15
        if wire_f <= 0:
            raise ElmoreError("the wire capacitance must be positive")
        network = wordline(args.cell_load_ff * 1e-15, wire_f, strapped=not args.unstrapped)
        name, delay = worst_gate(network)
    except (ElmoreError, OSError) as error:
        print(f"wordline_elmore: {error}", file=sys.stderr)
        return 1
    index = int(name[4:])
    x = gate_positions()[index]
    print(f"wire_ff = {wire_f * 1e15:.3f}")
    print(f"strapped = {0 if args.unstrapped else 1}")
    print(f"worst_gate_x_um = {x:.2f}")
    print(f"elmore_ps = {delay * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
