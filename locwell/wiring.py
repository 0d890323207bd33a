import argparse
import sys

from locwell.lna import netlist
from locwell.lna.netlist import NetlistError

# A command bench of signoff/primitives.toml. signoff runs it from the project's root once for each corner, as
# python3 -m locwell.wiring CELL, with the extracted netlist in SIGNOFF_NETLIST, so it keeps to the standard library.

NETS = ("G", "D", "S")


def cell_wiring(path, cell, nets=NETS):
    """The wiring capacitance on nets of cell in the netlist at path, in farads. Each net must be a port."""
    found = netlist.read(path, cell)
    ports = [port.upper() for port in found.ports]
    missing = [name for name in nets if name.upper() not in ports]
    if missing:
        raise NetlistError(f"{cell} has no port {', '.join(missing)}")
    return netlist.farads_on(netlist.capacitors(found), nets)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints wiring_ff, the extracted capacitance on a cell's nets "
                                                 "beyond its devices' own.")
    parser.add_argument("cell")
    parser.add_argument("nets", nargs="*", default=list(NETS))
    args = netlist.signoff_netlist(parser, "wiring", argv)
    if args is None:
        return 2
    try:
        farads = cell_wiring(args.netlist, args.cell, args.nets)
    except NetlistError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print(f"wiring_ff = {farads * 1e15:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
