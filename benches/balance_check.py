"""Pair-balance check of a slice."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from density_check import CheckError, base_net, read_subcircuit, spice_number  # noqa: E402

PAIR_FILE = ROOT / "cells" / "pairs.json"

# a wire resistor of this many ohm or more stands for no path; Magic ties
# floating metal and the unjoined pieces of VEE with 1e8 ohm and more
OPEN_OHM = 1e6


def fail(message):
    sys.exit(f"balance_check: {message}")


# Pair list

def read_pairs(cell, path=PAIR_FILE):
    """The listed pairs of a cell, as (first, second) in the schematic's names."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CheckError(f"{path}: cannot read the pair list ({error!r})")
    listed = data.get(cell) if isinstance(data, dict) else None
    if not listed:
        raise CheckError(f"{path} lists no pair for {cell}")
    pairs = []
    for entry in listed:
        if (not isinstance(entry, list) or len(entry) != 2
                or not all(isinstance(name, str) and name for name in entry)):
            raise CheckError(f"{path}: {cell} has a garbled pair {entry!r}")
        if entry[0].lower() == entry[1].lower():
            raise CheckError(f"{path}: {cell} pairs {entry[0]} with itself")
        pairs.append((entry[0], entry[1]))

    # SPICE names are case-blind
    names = [name.lower() for pair in pairs for name in pair]
    if len(set(names)) != len(names):
        raise CheckError(f"{path}: {cell} lists a net in more than one pair")
    return pairs


def named_pairs(nets):
    """Pairs that the names of these nets make: X_P with X_N, or X with X_N."""
    found = set()
    for net in nets:
        stem, suffix = net[:-2], net[-2:].lower()
        if not stem:
            continue
        if suffix == "_p" and stem + "_n" in nets:
            found.add(frozenset((net, stem + "_n")))
        if suffix == "_n" and stem + "_p" not in nets and stem in nets:
            found.add(frozenset((stem, net)))
    return found


# Extracted netlist

@dataclass
class Netlist:
    ports: list
    terminals: set          # nodes on which a device or a port sits
    resistors: list         # (name, node, node, ohm)
    capacitors: list        # (name, node, node, farad)

    @property
    def nets(self):
        nodes = set(self.terminals)
        for _, first, second, _ in self.resistors + self.capacitors:
            nodes.update((first, second))
        return {base_net(node) for node in nodes}


def element_value(line):
    """Name, both nodes and value of an R or C line."""
    words = line.split()
    if len(words) != 4:
        raise CheckError(f"garbled line {line!r}")
    try:
        value = spice_number(words[3])
    except (CheckError, ValueError):
        raise CheckError(f"garbled value in {line!r}")
    if not math.isfinite(value) or value < 0:
        raise CheckError(f"garbled value in {line!r}")
    return words[0], words[1], words[2], value


def read_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the netlist {path} ({error.strerror})")
    ports, devices, others = read_subcircuit(text, cell)

    # device and port nodes
    terminals = set(ports)
    for device in devices:
        terminals.update(device.nodes)

    # wiring resistors and capacitors
    resistors, capacitors = [], []
    for line in others:
        element = element_value(line)
        if element[0][0].upper() == "R":
            resistors.append(element)
        else:
            capacitors.append(element)
    return Netlist(ports, terminals, resistors, capacitors)


# Figures of one half

def wiring_capacitance(netlist, net):
    """Every capacitor with one end on the net, in F."""
    total = 0.0
    for _, first, second, farad in netlist.capacitors:
        on_first, on_second = base_net(first) == net, base_net(second) == net
        if on_first != on_second:
            total += farad
    return total


def effective_resistances(netlist, net):
    """Terminals of the net, and the effective resistance in ohm between
    every two of them, sorted."""
    terminals = sorted(node for node in netlist.terminals if base_net(node) == net)
    if not terminals:
        return terminals, []

    # wire resistors of the net that form a path
    wires = []
    for name, first, second, ohm in netlist.resistors:
        if net not in (base_net(first), base_net(second)) or ohm >= OPEN_OHM:
            continue
        if base_net(first) != base_net(second):
            raise CheckError(f"{name} joins {base_net(first)} and {base_net(second)} with {ohm:g} ohm")
        wires.append((first, second, ohm))

    # join the ends of zero-ohm resistors
    parent = {node: node for node in terminals}
    for first, second, _ in wires:
        parent.setdefault(first, first)
        parent.setdefault(second, second)

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, ohm in wires:
        if ohm == 0.0:
            parent[root(first)] = root(second)

    # Laplacian of the joined nodes
    nodes = sorted({root(node) for node in parent})
    index = {node: i for i, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for first, second, ohm in wires:
        i, j = index[root(first)], index[root(second)]
        if i != j:
            laplacian[[i, j], [i, j]] += 1.0 / ohm
            laplacian[[i, j], [j, i]] -= 1.0 / ohm

    # every terminal must reach the first one
    reached = sorted(connected(laplacian, index[root(terminals[0])]))
    apart = [node for node in terminals if index[root(node)] not in reached]
    if apart:
        raise CheckError(f"terminal {apart[0]} of {net} has no path below {OPEN_OHM / 1e6:g} Mohm to {terminals[0]}")

    # Laplacian pseudo-inverse of the reached part; numpy.linalg.pinv's
    # cutoff can keep the zero eigenvalue when conductances span many
    # decades, so the inverse takes the all-ones direction out exactly
    part = laplacian[numpy.ix_(reached, reached)]
    size = len(reached)
    try:
        pseudo = numpy.linalg.inv(part + 1.0 / size) - 1.0 / size
    except numpy.linalg.LinAlgError as error:
        raise CheckError(f"cannot solve the wiring of {net} ({error})")

    # effective resistance of each two terminals
    at = [reached.index(index[root(node)]) for node in terminals]
    values = []
    for i, a in enumerate(at):
        for b in at[i + 1:]:
            values.append(max(float(pseudo[a, a] + pseudo[b, b] - 2.0 * pseudo[a, b]), 0.0))
    return terminals, sorted(values)


def connected(conductance, start):
    """Indices joined to start by a conductance."""
    seen = {start}
    stack = [start]
    while stack:
        node = stack.pop()
        for other in numpy.nonzero(conductance[node])[0]:
            if int(other) not in seen:
                seen.add(int(other))
                stack.append(int(other))
    return seen


# Pairs

@dataclass
class Balance:
    first: str
    second: str
    capacitance: tuple      # fF of each half
    terminals: tuple        # terminal counts of each half
    resistances: tuple      # sorted effective resistances of each half, ohm
    problem: str = ""

    @property
    def capacitance_difference(self):
        return self.capacitance[0] - self.capacitance[1]

    @property
    def resistance_difference(self):
        if self.problem:
            return math.nan
        return max((abs(a - b) for a, b in zip(*self.resistances)), default=0.0)


def judge(netlist, pairs):
    """Balance of every listed pair."""
    nets = netlist.nets

    # the pair list against the netlist
    missing = [name for pair in pairs for name in pair if name.lower() not in nets]
    if missing:
        raise CheckError(f"listed net {missing[0]} is not in the netlist")
    unlisted = named_pairs(nets) - {frozenset((first.lower(), second.lower())) for first, second in pairs}
    if unlisted:
        first, second = sorted(sorted(pair, key=lambda net: (net.endswith("_n"), net)) for pair in unlisted)[0]
        raise CheckError(f"nets {first} and {second} form a pair that the pair list does not hold")

    results = []
    for first, second in pairs:
        capacitance = tuple(1e15 * wiring_capacitance(netlist, net.lower()) for net in (first, second))
        halves, problem = [], ""
        for net in (first, second):
            try:
                halves.append(effective_resistances(netlist, net.lower()))
            except CheckError as error:
                problem = str(error)
                halves.append(([], []))
        counts = tuple(len(terminals) for terminals, _ in halves)
        if not problem and counts[0] != counts[1]:
            problem = f"{first} has {counts[0]} terminals and {second} has {counts[1]}"
        results.append(Balance(first, second, capacitance, counts, tuple(values for _, values in halves), problem))
    return results


def report(cell, corner, results):
    """The per-pair table of balance.txt."""
    lines = [f"# pair balance of {cell} at {corner}; wiring capacitance in fF, resistance in ohm",
             f"# wire resistors of {OPEN_OHM / 1e6:g} Mohm and more left out as no path",
             f"{'first':12s} {'second':12s} {'C first':>9s} {'C second':>9s} {'C diff':>9s} {'terminals':>9s} {'R diff':>9s}"]
    for result in results:
        lines.append(f"{result.first:12s} {result.second:12s} {result.capacitance[0]:9.3f} {result.capacitance[1]:9.3f} "
                     f"{result.capacitance_difference:+9.3f} {result.terminals[0]:4d}/{result.terminals[1]:<4d} "
                     f"{result.resistance_difference:9.3f}")
    lines.append("")
    lines.append("# effective resistance between every two terminals, sorted")
    for result in results:
        for net, values in zip((result.first, result.second), result.resistances):
            lines.append(f"{net:12s} " + " ".join(f"{value:.3f}" for value in values))
        if result.problem:
            lines.append(f"{'':12s} fails: {result.problem}")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="balance_check.py")
    parser.add_argument("cell")
    parser.add_argument("--pairs", default=str(PAIR_FILE), help="pair list, cells/pairs.json by default")
    options = parser.parse_args(arguments)
    cell = options.cell
    try:
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"{missing} is not set; signoff runs this check")
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # pairs and their halves
    try:
        pairs = read_pairs(cell, options.pairs)
        print(f"balance_check: {cell} at {corner}: {len(pairs)} pairs, reading {netlist_path}", flush=True)
        netlist = read_netlist(netlist_path, cell)
        results = judge(netlist, pairs)
    except CheckError as error:
        fail(f"{cell}: {error}")
    open_count = sum(1 for *_, ohm in netlist.resistors if ohm >= OPEN_OHM)
    print(f"note: wire resistors of {OPEN_OHM / 1e6:g} Mohm and more are left out as no path, {open_count} of them")

    # table and one line per pair
    (folder / "balance.txt").write_text(report(cell, corner, results))
    for result in results:
        line = (f"balance_check: {result.first} {result.capacitance[0]:.3f} fF, {result.second} "
                f"{result.capacitance[1]:.3f} fF, difference {result.capacitance_difference:+.3f} fF")
        if result.problem:
            print(f"{line}; fails: {result.problem}")
        elif result.terminals[0] < 2:
            print(f"{line}; {result.terminals[0]} terminal a half, no resistance to compare")
        else:
            print(f"{line}; {result.terminals[0]} terminals a half, "
                  f"largest resistance difference {result.resistance_difference:.3f} ohm")
    failed = [result for result in results if result.problem]
    if failed:
        fail(f"{cell}: {len(failed)} pairs cannot be compared, the first: {failed[0].problem}")

    # figures
    print(f"capacitance_ff = {max(abs(result.capacitance_difference) for result in results):.4f}")
    print(f"resistance_ohm = {max(result.resistance_difference for result in results):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
