import argparse
import math
import sys
from pathlib import Path

import numpy as np

from locwell.lna import design, netlist, sizing
from locwell.lna.netlist import NetlistError, net, terminals
from locwell.magic import ROOT

PARASITICS = ROOT / "design" / "parasitics.toml"
COMMAND = "python -m locwell.lna.parasitics"
NODES = ("IN", "X", "G3", "OUT")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# SERIES RESISTANCE
# Each port's resistance to the devices that it feeds, with their terminals shorted together: the gates of M1 and
# M2 from IN, every transistor terminal on OUT, the sources of M1 and M2 from VSS (the transistors whose gate is
# on IN) and the sources of P1, P2 and M3 from VDD (those whose gate is on PG1, PG2 or G3).
FED = {
    "IN": lambda role, gate: role == "g" and gate == "IN",
    "OUT": lambda role, gate: role != "g",
    "VSS": lambda role, gate: role != "g" and gate == "IN",
    "VDD": lambda role, gate: role != "g" and gate in ("PG1", "PG2", "G3"),
}


class ParasiticsError(RuntimeError):
    pass


# READING THE EXTRACTION

def lumped_capacitance(source):
    """Capacitance of each signal node to every other net, as to ground, and the coupling between each pair of
    signal nodes, in farads. A capacitor between two pieces of one node is left out, because the pieces are one
    node in the lumped model."""
    ground = {node: 0.0 for node in NODES}
    coupling = {}
    for a, b, farads in netlist.capacitors(source):
        first, second = net(a), net(b)
        if first == second:
            continue
        signals = [name for name in (first, second) if name in NODES]
        if len(signals) == 2:
            pair = tuple(sorted(signals, key=NODES.index))
            coupling[pair] = coupling.get(pair, 0.0) + farads
        elif signals:
            ground[signals[0]] += farads
    for node, farads in ground.items():
        if farads <= 0:
            raise ParasiticsError(f"no capacitance on {node} in {source.path}")
    return ground, coupling


def fed_terminals(source, port):
    """The transistor terminals on the port's net that it feeds, by FED."""
    found = []
    for _, words in source.elements:
        if words[0][0].lower() != "x":
            continue
        nodes, rest = terminals(words)
        if rest[0] not in MOS or len(nodes) != 4:
            continue
        gate = net(nodes[1])
        for role, node in zip("dgs", nodes[:3]):
            if net(node) == port and FED[port](role, gate):
                found.append(node)
    return found


def series_resistance(source, port):
    """Resistance from the port's own node to the terminals that it feeds, shorted together, through the wiring
    resistors of its net."""
    edges = []
    for number, words in source.elements:
        if words[0][0].lower() != "r":
            continue
        nodes, rest = terminals(words)
        if net(nodes[0]) != port or net(nodes[1]) != port:
            continue
        ohms = netlist.value(rest[0])
        if ohms is None or not math.isfinite(ohms) or ohms <= 0:
            raise ParasiticsError(f"{source.path}:{number}: cannot read the resistor '{' '.join(words)[:80]}'")
        edges.append((nodes[0], nodes[1], ohms))
    fed = set(fed_terminals(source, port))
    if not fed:
        raise ParasiticsError(f"no transistor terminal that {port} feeds in {source.path}")
    if port in fed:
        return 0.0
    if not edges:
        raise ParasiticsError(f"no wiring resistor on {port} in {source.path}")

    def merged(node):
        return "fed" if node in fed else node

    # Only the piece that holds the port takes part, so that a loose piece cannot leave the matrix singular.
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(merged(a), set()).add(merged(b))
        neighbours.setdefault(merged(b), set()).add(merged(a))
    reached, frontier = {port}, [port]
    while frontier:
        for name in neighbours.get(frontier.pop(), ()):
            if name not in reached:
                reached.add(name)
                frontier.append(name)
    if "fed" not in reached:
        raise ParasiticsError(f"the wiring of {port} is not one piece in {source.path}")
    edges = [edge for edge in edges if merged(edge[0]) in reached]
    names = sorted(reached)
    index = {name: position for position, name in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for a, b, ohms in edges:
        i, j = index[merged(a)], index[merged(b)]
        if i == j:
            continue
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    keep = [position for position in range(len(names)) if position != index[port]]
    reduced = matrix[np.ix_(keep, keep)]
    position = keep.index(index["fed"])
    current = np.zeros(len(keep))
    current[position] = 1.0
    try:
        voltage = np.linalg.solve(reduced, current)
    except np.linalg.LinAlgError:
        raise ParasiticsError(f"the wiring of {port} is not one piece in {source.path}") from None
    ohms = float(voltage[position])
    if not math.isfinite(ohms) or ohms < 0:
        raise ParasiticsError(f"the series resistance of {port} comes out as {ohms}")
    return ohms


def lumped(path):
    """The lumped parasitics of an extracted netlist: capacitance and coupling in fF, series resistance in ohm."""
    source = netlist.read(path)
    ground, coupling = lumped_capacitance(source)
    return {
        "capacitance": {node: farads * 1e15 for node, farads in ground.items()},
        "coupling": {f"{a} {b}": farads * 1e15 for (a, b), farads in coupling.items()},
        "series": {port: series_resistance(source, port) for port in FED},
    }


# FILE

def text(found, netlist_path, sizes):
    lines = [f"# Generated by `{COMMAND} {netlist_path}` (make parasitics) from locwell/lna/parasitics.py. Do not edit;",
             "# rerun the command on the extraction, which rewrites this file.", "",
             "# The searched sizes of the design point that was drawn and extracted, where the search starts",
             "[design]"]
    lines += [f"{name} = {value}" for name, value in sizes.items()]
    lines += ["",
             "# Capacitance of each node to every net but the other three, in fF",
             "[capacitance]"]
    lines += [f"{node} = {found['capacitance'][node]:.2f}" for node in NODES]
    lines += ["", "# Coupling between two of the nodes, in fF", "[coupling]"]
    lines += [f'"{pair}" = {farads:.2f}' for pair, farads in sorted(found["coupling"].items())]
    lines += ["", "# Resistance from each port to the transistor terminals that it feeds, shorted together, in ohm",
              "[series]"]
    lines += [f"{port} = {ohms:.3f}" for port, ohms in found["series"].items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the lumped parasitics of the extracted LNA that the sizing "
                                                 "search simulates in place of its layout allowances.")
    parser.add_argument("netlist", help="the extracted netlist of the cell lna")
    parser.add_argument("--design", default=str(design.DESIGN), help="the design point that was drawn")
    parser.add_argument("--out", default=str(PARASITICS))
    args = parser.parse_args(argv)
    try:
        found = lumped(args.netlist)
        sizes = sizing.sizes_of(design.load(args.design))
    except (NetlistError, ParasiticsError, design.DesignError, sizing.SizingError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text(found, args.netlist, sizes))
    print(f"parasitics: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
