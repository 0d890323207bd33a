import argparse
import math
import os
import re
import sys
from collections import Counter, namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from locwell.checks import layers
from locwell.checks.layers import CheckError

# signoff runs this as python3 -m locwell.checks.geometry from the project's root. That python3 is the machine's and
# not the venv: it has klayout but lacks some of the project's packages, so this module keeps to klayout and the
# standard library.

GDS = "build/gds"

# Closed tap rings that each cell must hold. The LNA has a ring round each of its device groups but cc and cg2
# (seven, see ROWS in locwell/lna/layout.py) and one round the block: eight closed ptap loops in build/gds/lna.gds.
RING_CELLS = {
    "ring_rf_nmos_w1_nf4": 1,
    "ring_rf_nmos_w5_nf50": 1,
    "ring_rf_pmos_w2_nf8": 1,
    "pair_nmos_w2_l0p5_abba": 1,
    "pair_pmos_w2_l0p5_abbaabba": 1,
    "pair_nmos_w2_l0p5_abba_baab": 1,
}
LNA_RINGS = {"lna": 8}

PAIRS = (
    "pair_nmos_w2_l0p5_abba",
    "pair_pmos_w2_l0p5_abbaabba",
    "pair_nmos_w2_l0p5_abba_baab",
)

TOLERANCE_NM = 5      # one grid step, 3.1 Grid Rules
CONTACT_GAP = 400     # widest run of a ring without a contact; Magic's ring corners leave about 340 nm

# Conductors from Metal1 up, each metal followed by its via to the next
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2")
METALS = STACK[::2]
SUPPLY = {"ptap": "VSS", "ntap": "VDD"}
TRANSISTOR = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


# LAYERS AND CONNECTIVITY

def layer_table(pdk_root=None):
    """The kit's layer table, with every layer that the check reads."""
    wanted = [f"{name}.drawing" for name in ("Activ", "GatPoly", "PolyRes", "Cont", "pSD", "NWell") + STACK]
    return layers.layer_table(wanted + [f"{name}.text" for name in METALS], pdk_root)


class Geometry:
    """The device layers of a cell read from its GDS, and its nets: diffusion, taps and poly through Cont to the
    metals and vias, with the labels on each metal's text purpose. The substrate and wells join nothing."""

    def __init__(self, path, cell, table):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path} does not open: {error}") from None
        top = layout.cell(cell)
        if top is None:
            names = ", ".join(c.name for c in layout.top_cells()) or "none"
            raise CheckError(f"{path} has no cell {cell} (top cells: {names})")
        self.layout = layout      # the regions below read its shapes as they are used
        self.nm = layout.dbu * 1000

        def drawn(name):
            return db.Region(top.begin_shapes_rec(layout.layer(*table[name + ".drawing"])))

        activ, implant, well = drawn("Activ"), drawn("pSD"), drawn("NWell")
        self.taps = {"ptap": (activ & implant) - well, "ntap": (activ & well) - implant}
        self.devices = (activ - self.taps["ptap"] - self.taps["ntap"]).merged()
        # A resistor's body under PolyRes is left out of the poly, so that no net runs through a resistor.
        self.poly = drawn("GatPoly") - drawn("PolyRes")
        self.gates = (self.devices & self.poly).merged()
        self.diffusion = self.devices - self.poly
        self.cont = drawn("Cont")
        stack = [drawn(name) for name in STACK]
        self.metal1 = stack[0]

        self.nets = db.LayoutToNetlist(top.name, layout.dbu)
        lower = [self.taps["ptap"], self.taps["ntap"], self.diffusion, self.poly]
        for index, region in enumerate(lower + [self.cont] + stack):
            self.nets.register(region, f"conductor{index}")
            self.nets.connect(region)
        for region in lower:
            self.nets.connect(region, self.cont)
        for below, above in zip([self.cont] + stack, stack):
            self.nets.connect(below, above)
        self.nets.extract_netlist()

        # LABELS
        # A label that lies on no metal keeps None as its net, so that it reads as an open port.
        self.labels = {}
        for name, metal in zip(METALS, stack[::2]):
            shapes = top.begin_shapes_rec(layout.layer(*table[name + ".text"]))
            while not shapes.at_end():
                if shapes.shape().is_text():
                    text = shapes.shape().text.transformed(shapes.trans())
                    self.labels.setdefault(text.string, []).append((name, self.net(metal, text.trans.disp)))
                shapes.next()

    def net(self, region, point):
        net = self.nets.probe_net(region, point)
        return None if net is None else net.cluster_id

    def port(self, name):
        """The nets of a port's labels; each label must lie on metal."""
        labels = self.labels.get(name)
        if not labels:
            raise CheckError(f"no {name} label on any metal")
        open_labels = [metal for metal, net in labels if net is None]
        if open_labels:
            raise CheckError(f"the {name} label on {open_labels[0]} lies on no {open_labels[0]} shape")
        return {net for _, net in labels}

    def microns(self, box):
        return " ".join(f"{value * self.nm / 1000:g}" for value in (box.left, box.bottom, box.right, box.top))


# RINGS

@dataclass
class Ring:
    tap: str
    where: str            # outer box, um
    contacts: bool        # contacts all the way round the hole
    metal1: bool          # Metal1 all the way round the hole
    held: int             # devices inside the hole
    strays: int           # devices that touch the ring, or lie outside every ring where it is outermost
    tied: bool
    devices: int          # devices of the cell

    @property
    def supply(self):
        return SUPPLY[self.tap]

    @property
    def ok(self):
        return self.contacts and self.metal1 and self.tied and self.devices > 0 and self.strays == 0

    def line(self):
        def word(flag):
            return "yes" if flag else "no"

        return (f"{self.tap} ring at {self.where} um: loop closed, contacts round {word(self.contacts)}, "
                f"metal1 round {word(self.metal1)}, holds {self.held} of {self.devices} devices with "
                f"{self.strays} astray, tied to {self.supply} {word(self.tied)}")


def _hull(polygon):
    return db.Region(db.SimplePolygon(list(polygon.each_point_hull())))


def _holes(region):
    """The holes of the merged region's polygons, as one region."""
    holes = db.Region()
    for polygon in region.merged().each():
        holes += _hull(polygon) - db.Region(polygon)
    return holes


def _round(region, hole):
    """region goes all the way round hole."""
    return (hole - _holes(region)).is_empty()


Loop = namedtuple("Loop", "tap box region hole")


def find_rings(geometry):
    """Every closed loop of tap in the cell, outermost first."""
    loops = []
    for tap, region in geometry.taps.items():
        for polygon in region.merged().each():
            if polygon.holes():
                loop = db.Region(polygon)
                loops.append(Loop(tap, polygon.bbox(), loop, _hull(polygon) - loop))
    loops.sort(key=lambda loop: -loop.box.area())

    # OUTERMOST RINGS
    # Every device of the cell must lie in the hole of a ring that no other ring holds.
    outermost = [loop for loop in loops
                 if not any(other is not loop and (db.Region(loop.box) - other.hole).is_empty() for other in loops)]
    held = db.Region()
    for loop in outermost:
        held += loop.hole
    outside = geometry.devices.not_inside(held).count()

    rings = []
    for loop in loops:
        contacts = geometry.cont & loop.region
        bridged = contacts.sized(CONTACT_GAP // 2) & loop.region
        supply = {net for _, net in geometry.labels.get(SUPPLY[loop.tap], []) if net is not None}
        tied = False
        if not contacts.is_empty():
            tied = geometry.net(geometry.taps[loop.tap], next(contacts.each()).bbox().center()) in supply
        strays = geometry.devices.interacting(loop.region).count() + (outside if loop in outermost else 0)
        rings.append(Ring(loop.tap, geometry.microns(loop.box), _round(bridged, loop.hole),
                          _round(geometry.metal1 & loop.region, loop.hole), geometry.devices.inside(loop.hole).count(),
                          strays, tied, geometry.devices.count()))
    return rings


def check_rings(path, cell, expected, table, extracted=None):
    """Lines for each ring of the cell, and the number of expected rings that fail or are missing. extracted, the
    cell's transistors from its extraction, must each have its bulk on a ring's supply; a disagreement fails one
    more."""
    try:
        rings = find_rings(Geometry(path, cell, table))
    except CheckError as error:
        return [f"{cell}: {error}: fail"], expected
    lines = []
    for index, ring in enumerate(rings, 1):
        lines.append(f"{cell} ring {index}: {ring.line()}: {'pass' if ring.ok else 'fail'}")
    failed = sum(not ring.ok for ring in rings) + abs(len(rings) - expected)
    if len(rings) != expected:
        lines.append(f"{cell}: {len(rings)} closed tap loops where {expected} are expected: fail")
    if extracted is not None:
        bulks = {bulk for *_, bulk in extracted}
        agrees = bool(bulks) and bulks <= {ring.supply for ring in rings}
        lines.append(f"{cell} extraction: {len(extracted)} transistors, bulks on {', '.join(sorted(bulks)) or 'nothing'}: "
                     f"{'pass' if agrees else 'fail'}")
        failed += not agrees
    return lines, failed


# PAIRS

@dataclass
class Finger:
    x: float              # centre, nm
    y: float
    role: str             # "A", "B" or "dummy"
    ports: tuple          # of the gate, then of both diffusions in order


@dataclass
class Pair:
    name: str
    errors: list = field(default_factory=list)
    rows: list = field(default_factory=list)      # fingers of each row from the left, top row first
    centroids: dict = field(default_factory=dict)  # x and y of A and of B, nm
    offset: float = None                          # between the two centroids, nm
    dx: float = None
    dy: float = None
    compared: bool = False                        # with the extraction

    @property
    def patterns(self):
        """Each row as a string of A and B, dummies left out."""
        return ["".join(finger.role for finger in row if finger.role != "dummy") for row in self.rows]

    @property
    def symmetric(self):
        patterns = self.patterns
        swapped = [pattern.translate(str.maketrans("AB", "BA")) for pattern in patterns]
        return (all(pattern == pattern[::-1] for pattern in patterns)
                and all(following == flipped for following, flipped in zip(patterns[1:], swapped)))

    @property
    def ok(self):
        return not self.errors and round(self.offset, 3) <= TOLERANCE_NM and self.symmetric

    def line(self):
        if self.errors:
            shown = "; ".join(self.errors[:3]) + (f"; {len(self.errors) - 3} more" if len(self.errors) > 3 else "")
            return f"{self.name}: {shown}: fail"
        counts = {role: sum(f.role == role for row in self.rows for f in row) for role in ("A", "B", "dummy")}
        return (f"{self.name}: A {counts['A']} fingers, B {counts['B']}, {counts['dummy']} dummies, rows "
                f"{' over '.join(self.patterns)}, centroid offset {self.offset:g} nm (dx {self.dx:g}, dy {self.dy:g}), "
                f"mirror symmetric {'yes' if self.symmetric else 'no'}, "
                f"{'extraction agrees' if self.compared else 'extraction not compared'}: {'pass' if self.ok else 'fail'}")


def check_pair(path, cell, table, supply=None, extracted=None):
    """Assigns each gate finger to A, B or the dummies by the port its gate is wired to, confirms it by its
    diffusions, and measures the centroids and the symmetry of the rows. Fingers run along y and rows along x.
    supply is VDD for a pair_pmos cell and VSS for others unless given. extracted, the cell's transistors from its
    extraction, must be the fingers with their bulks on the supply."""
    pair = Pair(cell)
    supply = supply or ("VDD" if cell.startswith("pair_pmos") else "VSS")
    try:
        geometry = Geometry(path, cell, table)
        ports = {name: geometry.port(name) for name in ("GA", "GB", "DA", "DB", "S", supply)}
    except CheckError as error:
        pair.errors.append(str(error))
        return pair

    def names(net):
        return [name for name, nets in ports.items() if net in nets]

    roles = {"GA": "A", "GB": "B", supply: "dummy"}
    sides = {"A": ["DA", "S"], "B": ["DB", "S"], "dummy": ["S", "S"]}
    fingers = []
    for polygon in geometry.gates.each():
        box = polygon.bbox()
        where = f"finger at {box.center().x * geometry.nm / 1000:g} {box.center().y * geometry.nm / 1000:g} um"
        middle = (box.bottom + box.top) // 2
        gate = names(geometry.net(geometry.poly, box.center()))
        left = names(geometry.net(geometry.diffusion, db.Point(box.left - 1, middle)))
        right = names(geometry.net(geometry.diffusion, db.Point(box.right + 1, middle)))
        if len(gate) != 1 or gate[0] not in roles:
            pair.errors.append(f"{where}: gate on {' and '.join(gate) or 'no port'}")
            continue
        role = roles[gate[0]]
        if len(left) != 1 or len(right) != 1 or sorted(left + right) != sides[role]:
            found = " and ".join("/".join(side) or "no port" for side in (left, right))
            pair.errors.append(f"{where}: gate on {gate[0]} but diffusions on {found}")
            continue
        fingers.append(Finger((box.left + box.right) / 2 * geometry.nm, (box.bottom + box.top) / 2 * geometry.nm, role,
                              (gate[0], *sorted(left + right))))

    for role in ("A", "B"):
        if not any(finger.role == role for finger in fingers):
            pair.errors.append(f"device {role} has no fingers")
    for y in sorted({finger.y for finger in fingers}, reverse=True):
        row = sorted((finger for finger in fingers if finger.y == y), key=lambda finger: finger.x)
        if row[0].role != "dummy" or row[-1].role != "dummy":
            pair.errors.append(f"the row at y {y / 1000:g} um does not end in a dummy at each end")
        pair.rows.append(row)
    if extracted is not None:
        drawn = Counter((*finger.ports, supply) for finger in fingers)
        found = Counter((gate, *sorted((drain, source)), bulk) for drain, gate, source, bulk in extracted)
        for what, extra in (("extracted", found - drawn), ("drawn", drawn - found)):
            for (gate, first, second, bulk), count in sorted(extra.items()):
                pair.errors.append(f"{count} transistors {what} alone with the gate on {gate}, diffusions on {first} "
                                   f"and {second} and the bulk on {bulk}")
        pair.compared = True
    if pair.errors:
        return pair

    for role in ("A", "B"):
        own = [finger for row in pair.rows for finger in row if finger.role == role]
        pair.centroids[role] = (sum(f.x for f in own) / len(own), sum(f.y for f in own) / len(own))
    pair.dx = pair.centroids["A"][0] - pair.centroids["B"][0]
    pair.dy = pair.centroids["A"][1] - pair.centroids["B"][1]
    pair.offset = math.hypot(pair.dx, pair.dy)
    return pair


# EXTRACTION
# Under signoff, $SIGNOFF_NETLIST holds Magic's extraction of the ring cells and the pairs. Their transistors are
# held to the GDS: each bulk on a ring's supply, and each pair's fingers by the ports of their gates and diffusions.

def read_extraction(path):
    """The transistors of each subcircuit of a netlist, as drain, gate, source and bulk. Magic names the pieces of
    a net NET__label..., which are read as NET."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"the extracted netlist can't be read: {error}") from None
    cells, transistors = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            transistors = cells.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            transistors = None
        elif transistors is not None and words[0][0] in "XxMm" and len(words) > 5 and TRANSISTOR.fullmatch(words[5]):
            transistors.append(tuple(word.split("__")[0] for word in words[1:5]))
    return cells


# FIGURES

def pair_figures(pairs):
    """The figures of the pairs; those of the centroids and symmetry only when every pair was measured, because a
    pair that could not be read must not leave a figure that passes."""
    figures = {"pairs_failed": sum(bool(pair.errors) for pair in pairs)}
    if pairs and not figures["pairs_failed"]:
        figures["pair_centroid_nm"] = round(max(pair.offset for pair in pairs), 3)
        figures["pairs_asymmetric"] = sum(not pair.symmetric for pair in pairs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the tap rings of the ring cells and the LNA, and the "
                                                 "centroids and symmetry of the differential pairs, in their GDS.")
    parser.add_argument("--gds", default=GDS, help=f"folder of the cells' GDS files (default {GDS})")
    parser.add_argument("--pdk-root", help="the kits' folder (default $PDK_ROOT)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the extraction of the ring cells and the pairs (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    try:
        table = layer_table(args.pdk_root)
        extraction = read_extraction(args.netlist) if args.netlist else None
    except CheckError as error:
        print(f"geometry: {error}", file=sys.stderr)
        return 2
    folder = Path(args.gds)

    def extracted(cell):
        return None if extraction is None else extraction.get(cell, [])

    def rings(cell, expected, transistors):
        lines, failed = check_rings(folder / f"{cell}.gds", cell, expected, table, transistors)
        print("\n".join(lines))
        return failed

    if extraction is None:
        print("no extracted netlist given, so the cells are judged on their GDS alone")
    figures = {"rings_failed": sum(rings(cell, expected, extracted(cell)) for cell, expected in RING_CELLS.items())}
    # The LNA is extracted by signoff/lna.toml, so its rings are judged on the GDS alone.
    figures["lna_rings_failed"] = sum(rings(cell, expected, None) for cell, expected in LNA_RINGS.items())

    pairs = [check_pair(folder / f"{cell}.gds", cell, table, extracted=extracted(cell)) for cell in PAIRS]
    for pair in pairs:
        print(pair.line())
    figures |= pair_figures(pairs)
    if "pair_centroid_nm" not in figures:
        print("pair_centroid_nm and pairs_asymmetric are left out: not every pair could be measured")

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
