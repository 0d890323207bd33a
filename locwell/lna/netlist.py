import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "lna"
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
SCALES = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


class NetlistError(RuntimeError):
    pass


# READING

def value(word):
    """A SPICE number with its scale and an optional trailing f, as Magic writes capacitors, or None."""
    match = VALUE.fullmatch(word)
    if not match:
        return None
    return float(match.group(1)) * SCALES[match.group(2) and match.group(2).lower()]


def statements(text, path):
    """(line number, words) of each statement, with its continuation lines joined and comments left out."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: a continuation line with no line before it")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((number, line.split()))
    return joined


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    elements: list        # (line number, words) inside the cell's subcircuit
    before: list          # statements ahead of the subcircuit, as words
    after: list           # statements behind it


def netlist_text(path):
    """The path and text of a netlist file. A missing or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"{path} is empty")
    return path, text


def read(path, cell=CELL):
    """The subcircuit cell of an extracted netlist with the statements around it. A missing or empty file, a
    missing subcircuit or one without .ends fails."""
    path, text = netlist_text(path)
    before, elements, after, ports = [], [], [], None
    state = "before"
    for number, words in statements(text, path):
        card = words[0].lower()
        if state == "before" and card == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, state = words[2:], "inside"
        elif state == "inside" and card == ".ends":
            state = "after"
        elif state == "inside":
            elements.append((number, words))
        else:
            (before if state == "before" else after).append(words)
    if ports is None:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    if state != "after":
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return Netlist(path, cell, ports, elements, before, after)


def subcircuits(path):
    """{name: (ports, elements)} of every subcircuit in a netlist, names in lower case. A missing or empty file, a
    subcircuit inside another or one without .ends fails."""
    path, text = netlist_text(path)
    found, inside = {}, None
    for number, words in statements(text, path):
        card = words[0].lower()
        if card == ".subckt":
            if inside is not None or len(words) < 2:
                raise NetlistError(f"{path}:{number}: a .subckt inside {inside} or without a name")
            inside = words[1].lower()
            found[inside] = (words[2:], [])
        elif card == ".ends":
            inside = None
        elif inside is not None:
            found[inside][1].append((number, words))
    if inside is not None:
        raise NetlistError(f"{path}: subcircuit {inside} has no .ends")
    return found


def net(node):
    """The net that a node belongs to. Magic names the pieces of a net NET__..., and case does not count."""
    return node.split("__")[0].upper()


def terminals(words):
    """The nodes of an element and the words after them. An X element ends its nodes at the subcircuit name, the
    word before its first parameter; R and C elements have two."""
    kind = words[0][0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise NetlistError(f"'{' '.join(words)[:80]}' has no value")
        return words[1:3], words[3:]
    if kind == "x":
        named = [index for index, word in enumerate(words) if "=" in word]
        end = (named[0] if named else len(words)) - 1
        if end < 2:
            raise NetlistError(f"'{' '.join(words)[:80]}' has no nodes")
        return words[1:end], words[end:]
    raise NetlistError(f"cannot read the element '{' '.join(words)[:80]}'")


def capacitors(netlist):
    """(node, node, farads) of every C element of the subcircuit. A value that does not read, is not finite or is
    negative fails."""
    found = []
    for number, words in netlist.elements:
        if words[0][0].lower() != "c":
            continue
        farads = value(words[3]) if len(words) == 4 else None
        if farads is None:
            raise NetlistError(f"{netlist.path}:{number}: cannot read the capacitor '{' '.join(words)[:80]}'")
        if not math.isfinite(farads) or farads < 0:
            raise NetlistError(f"{netlist.path}:{number}: capacitor {words[0]} has the value {words[3]}")
        found.append((words[1], words[2], farads))
    return found


def farads_on(capacitors, nets):
    """The sum of every capacitor with an end on a piece of one of nets. A capacitor between two of them, or between
    two pieces of one, is counted once and not as zero, because the wire resistance between the pieces keeps it from
    being shorted. A net without a capacitor fails."""
    named = {name.upper() for name in nets}
    for name in sorted(named):
        if not any(net(a) == name or net(b) == name for a, b, _ in capacitors):
            raise NetlistError(f"no capacitor on net {name}")
    return sum(farads for a, b, farads in capacitors if net(a) in named or net(b) in named)


def signoff_netlist(parser, program, argv):
    """Parses a command bench's arguments with a --netlist option that defaults to SIGNOFF_NETLIST. Returns the
    arguments, or None after saying why when no netlist is given."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the extracted netlist; SIGNOFF_NETLIST when not given")
    args = parser.parse_args(argv)
    if not args.netlist:
        print(f"{program}: give --netlist or set SIGNOFF_NETLIST", file=sys.stderr)
        return None
    return args
