import argparse
import sys

from locwell.lna import netlist
from locwell.lna import evaluation
from locwell.lna.netlist import CELL, NetlistError

NODES = ("IN", "X", "G3", "OUT")


def read_capacitors(path, cell=CELL):
    """(node, node, farads) of every C element in the cell's subcircuit."""
    return netlist.capacitors(netlist.read(path, cell))


# SUMS

def node_farads(capacitors, node):
    return netlist.farads_on(capacitors, (node,))


def report(capacitors, model):
    """Each node's sum against what the sizing's model of the layout puts on it."""
    lines = []
    for node in NODES:
        total, modelled = node_farads(capacitors, node) * 1e15, model.node_farads(node) * 1e15
        # Rounded so that a sum equal to the model's is not read as over by the last bit of a float.
        verdict = "within" if round(total, 6) <= round(modelled, 6) else f"OVER by {total - modelled:.2f} fF"
        lines.append(f"{node:<4} {total:8.2f} fF  sizing model {modelled:6.1f} fF  {verdict}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sums the extracted capacitance on the LNA's nodes IN, X, G3 and "
                                                 "OUT and compares each with what the sizing's model of the layout "
                                                 "puts there.")
    parser.add_argument("netlist", help="the extracted netlist of the cell lna, such as build/extracted/lna.spice")
    parser.add_argument("--model", default=str(evaluation.PARASITICS),
                        help="the lumped parasitics that the sizing simulates")
    args = parser.parse_args(argv)
    try:
        capacitors = read_capacitors(args.netlist)
        lines = report(capacitors, evaluation.parasitics(args.model))
    except (NetlistError, evaluation.EvaluationError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
