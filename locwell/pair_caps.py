import argparse
import math
import sys

from locwell.lna import netlist
from locwell.lna.netlist import NetlistError

# A command bench of signoff/primitives.toml. signoff runs it from the project's root as python3 -m locwell.pair_caps
# CELL, with the extracted netlist in SIGNOFF_NETLIST, so it keeps to the standard library.

PAIRS = (("da_db_ratio", "DA", "DB"), ("ga_gb_ratio", "GA", "GB"))


def net_farads(path, cell):
    """The extracted capacitance on each of DA, DB, GA and GB of cell in the netlist at path, in farads: every
    capacitor with an end on a piece of the net, to ground or coupling. Each net must be a port and carry one."""
    found = netlist.read(path, cell)
    ports = [port.upper() for port in found.ports]
    nets = [name for _, *pair in PAIRS for name in pair]
    missing = [name for name in nets if name not in ports]
    if missing:
        raise NetlistError(f"{cell} has no port {', '.join(missing)}")
    capacitors = netlist.capacitors(found)
    return {name: netlist.farads_on(capacitors, [name]) for name in nets}


def ratios(farads):
    """DA over DB and GA over GB. A net with no capacitance fails, and so does a ratio that is not finite."""
    found = {}
    for figure, top, bottom in PAIRS:
        if not farads[bottom] > 0:
            raise NetlistError(f"net {bottom} carries {farads[bottom]:g} F")
        found[figure] = farads[top] / farads[bottom]
        if not math.isfinite(found[figure]):
            raise NetlistError(f"{figure} is not finite")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints da_db_ratio and ga_gb_ratio, the extracted capacitance on "
                                                 "DA over that on DB and on GA over GB of a pair cell.")
    parser.add_argument("cell")
    args = netlist.signoff_netlist(parser, "pair_caps", argv)
    if args is None:
        return 2
    try:
        farads = net_farads(args.netlist, args.cell)
        found = ratios(farads)
    except NetlistError as error:
        print(f"pair_caps: {error}", file=sys.stderr)
        return 1
    for name in ("DA", "DB", "GA", "GB"):
        print(f"{name.lower()}_ff = {farads[name] * 1e15:.6g}")
    for figure, _, _ in PAIRS:
        print(f"{figure} = {found[figure]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
