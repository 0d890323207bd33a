import argparse
import heapq
import math
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from locwell.checks import layers
from locwell.checks.layers import CheckError
from locwell.primitives import catalog

BUILD = "build"
LNA = "lna"

# RULES
# Lengths in nm. A spacing rule holds beside a line wider than width, where the two lines run side by side for more
# than run; TM2.bR is a recommended rule of the kit and is not applied within IND.
LATCHUP = 20000       # LU.b, N+Activ in PWell to a pSD-PWell tie

Spacing = namedtuple("Spacing", "name metals width run space")
METALN = ("Metal2", "Metal3", "Metal4", "Metal5")
SPACINGS = (
    Spacing("M1.e", ("Metal1",), 300, 1000, 220),
    Spacing("Mn.e", METALN, 390, 1000, 240),
    Spacing("M1.f", ("Metal1",), 10000, 10000, 600),
    Spacing("Mn.f", METALN, 10000, 10000, 600),
    Spacing("TM2.bR", ("TopMetal2",), 5000, 50000, 5000),
)

# Neighbours are looked for up to this many times the rule's spacing; a wide line with none closer has no case.
REACH = 3

# The search for the farthest N+ point gives up beyond this many boxes rather than run on.
BOX_LIMIT = 2_000_000

METALS = ("Metal1",) + METALN + ("TopMetal2",)
LAYERS = tuple(f"{name}.drawing" for name in ("Activ", "pSD", "NWell", "GatPoly", "IND") + METALS) + (
    "nSD.block", "PWell.block")


def layer_table(pdk_root=None):
    """The kit's layer table, with every layer that the checks read."""
    return layers.layer_table(LAYERS, pdk_root)


class Cell:
    """A cell's shapes from its GDS, flattened layer by layer as they are asked for."""

    def __init__(self, path, name, table):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path} does not open: {error}") from None
        self.top = self.layout.cell(name)
        if self.top is None:
            names = ", ".join(cell.name for cell in self.layout.top_cells()) or "none"
            raise CheckError(f"{path} has no cell {name} (top cells: {names})")
        self.name = name
        self.table = table
        self.nm = self.layout.dbu * 1000
        if all(db.Region(self.top.begin_shapes_rec(layer)).is_empty() for layer in self.layout.layer_indexes()):
            raise CheckError(f"{path}: cell {name} holds no shapes")
        if all(self.region(purpose).is_empty() for purpose in LAYERS):
            raise CheckError(f"{path}: cell {name} holds no shape on any layer that the rules read")

    def region(self, purpose):
        """Shapes on a layer purpose such as "Metal1.drawing"; a bare name means its drawing."""
        if "." not in purpose:
            purpose += ".drawing"
        layer = self.layout.layer(*self.table[purpose])
        return db.Region(self.top.begin_shapes_rec(layer)).merged()

    def units(self, nm):
        """A length in nm as a whole number of database units."""
        units = nm / self.nm
        if abs(units - round(units)) > 1e-6:
            raise CheckError(f"{self.name}: the database unit of {self.nm:g} nm does not resolve {nm} nm")
        return round(units)

    def um(self, *values):
        return " ".join(f"{value * self.nm / 1000:.3f}" for value in values)


@dataclass
class Finding:
    cell: str
    rule: str
    figure: float = None   # um: the largest distance for LU.b, the least spacing otherwise
    margin: float = None   # um; negative where the rule is broken
    where: str = ""
    error: str = None

    @property
    def ok(self):
        return self.error is None and (self.margin is None or self.margin >= -1e-9)

    @property
    def result(self):
        if self.error is not None or not self.ok:
            return "fail"
        return "no case" if self.figure is None else "pass"


# LU.B
# The largest distance from any point of the N+ area to the nearest tie, found by branch and bound over boxes on the
# database grid: a box is split until the least of its farthest-corner distances to each tie, which no point in it
# can exceed, is no more than the best distance found at a grid point.

def _boxes(region, what):
    boxes = []
    for piece in region.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise CheckError(f"{what} is not Manhattan near {piece.bbox()}, so its distances are not measured")
        box = piece.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def _gap(low, high, value):
    return max(low - value, 0, value - high)


def _distance(x, y, ties):
    return min(math.hypot(_gap(tie[0], tie[2], x), _gap(tie[1], tie[3], y)) for tie in ties)


def _bound(box, ties):
    """No grid point of box lies farther than this from the nearest of ties."""
    left, bottom, right, top = box
    return min(math.hypot(max(_gap(tie[0], tie[2], left), _gap(tie[0], tie[2], right)),
                          max(_gap(tie[1], tie[3], bottom), _gap(tie[1], tie[3], top))) for tie in ties)


def _near(box, ties, reach):
    """The ties that could be nearest to some point of box, where no point lies farther than reach from a tie."""
    left, bottom, right, top = box
    return [tie for tie in ties
            if math.hypot(max(tie[0] - right, 0, left - tie[2]), max(tie[1] - top, 0, bottom - tie[3])) <= reach]


def _halves(box):
    left, bottom, right, top = box
    pairs = []
    if right > left:
        middle = (left + right) // 2
        pairs.append(((left, bottom, middle, top), (middle + 1, bottom, right, top)))
    if top > bottom:
        middle = (bottom + top) // 2
        pairs.append(((left, bottom, right, middle), (left, middle + 1, right, top)))
    return pairs


def farthest(areas, ties, tolerance=1e-6):
    """The largest distance from a grid point of areas to the nearest of ties (boxes, database units), and that
    point: (distance, x, y). None for no areas, and an infinite distance for no ties."""
    if not areas:
        return None
    if not ties:
        left, bottom, *_ = areas[0]
        return math.inf, left, bottom
    best = (-1.0, 0, 0)
    queue = []
    for box in areas:
        bound = _bound(box, ties)
        queue.append((-bound, box, _near(box, ties, bound)))
    heapq.heapify(queue)
    searched = 0
    while queue:
        bound, box, near = heapq.heappop(queue)
        if -bound <= best[0] + tolerance:
            break
        searched += 1
        if searched > BOX_LIMIT:
            raise CheckError(f"the search for the farthest N+ point passed {BOX_LIMIT} boxes")
        left, bottom, right, top = box
        for x, y in ((left, bottom), (right, bottom), (left, top), (right, top),
                     ((left + right) // 2, (bottom + top) // 2)):
            distance = _distance(x, y, near)
            if distance > best[0]:
                best = (distance, x, y)
        if -bound <= best[0] + tolerance:
            continue

        # SPLIT
        # Across the axis whose halves bound lower, so that a ridge of equal distance between two parallel ties
        # is cut into long strips along it rather than into squares.
        choices = []
        for pair in _halves(box):
            bounds = [_bound(half, near) for half in pair]
            choices.append((max(bounds), pair, bounds))
        _, pair, bounds = min(choices, key=lambda choice: choice[0])
        for half, half_bound in zip(pair, bounds):
            if half_bound > best[0] + tolerance:
                heapq.heappush(queue, (-half_bound, half, _near(half, near, half_bound)))
    return best


def n_plus(cell):
    """N+ Activ in PWell and the pSD-PWell ties, as the kit's deck derives them, but with the gates taken out of
    the N+ area. The kit's deck keeps them in, though the diffusion under a gate is not N+."""
    activ, well = cell.region("Activ"), cell.region("NWell") + cell.region("PWell.block")
    implant = cell.region("pSD")
    areas = (activ - implant - cell.region("nSD.block") - well - cell.region("GatPoly")).merged()
    ties = ((activ & implant) - well).merged()
    return areas, ties


def check_latchup(cell):
    areas, ties = n_plus(cell)
    found = farthest(_boxes(areas, "the N+ area"), _boxes(ties, "the tie"))
    if found is None:
        return Finding(cell.name, "LU.b", where="no N+ area outside an n-well")
    distance, x, y = found
    if math.isinf(distance):
        return Finding(cell.name, "LU.b", math.inf, -math.inf, f"N+ at {cell.um(x, y)} and no substrate tie")
    figure = distance * cell.nm / 1000
    return Finding(cell.name, "LU.b", figure, LATCHUP / 1000 - figure, f"N+ {cell.um(x, y)}")


# WIDE-LINE SPACING
# The wide part of a metal is what is left after shrinking it by half the width and growing it back, so a line
# exactly at the width drops out. The metal's spacings, the same polygon's notches included, are measured square to
# the edges over a common run of at least one database unit more than run, and a spacing counts where one of its two
# edges runs along a side of a wide part for more than run. Measuring the metal against its own wide part instead
# lets the wide part's sides shield the metal's edges that lie on them, which hides two wide lines facing each other.

def _along(edge, sides):
    """The longest stretch of edge that lies on sides."""
    return max((piece.length() for piece in (db.Edges([edge]) & sides).each()), default=0)


def least_spacing(metal, rule, cell, exclude=None):
    """The least spacing (database units) beside a wide part of metal, and where; None without a case."""
    width = cell.units(rule.width)
    if width % 2:
        raise CheckError(f"a width of {rule.width} nm is not an even number of database units")
    wide = metal if exclude is None else metal - exclude
    wide = wide.sized(-width // 2).sized(width // 2) & metal
    if wide.is_empty():
        return None
    run = cell.units(rule.run)
    sides = wide.edges() & metal.edges()
    pairs = metal.space_check(cell.units(rule.space) * REACH, False, db.Metrics.Projection, None, run + 1, None)
    cases = [pair for pair in pairs.each() if max(_along(pair.first, sides), _along(pair.second, sides)) > run]
    least = min(cases, key=lambda pair: (pair.distance(), pair.bbox().left, pair.bbox().bottom), default=None)
    if least is None:
        return None
    return least.distance(), least.bbox()


def check_spacing(cell, rule):
    worst = None
    for name in rule.metals:
        exclude = cell.region("IND") if rule.name == "TM2.bR" else None
        found = least_spacing(cell.region(name), rule, cell, exclude)
        if found is not None and (worst is None or found[0] < worst[0]):
            worst = (found[0], found[1], name)
    if worst is None:
        reach = rule.space * REACH / 1000
        return Finding(cell.name, rule.name,
                       where=f"no run over {rule.run / 1000:g} um within {reach:g} um of a line wider than "
                             f"{rule.width / 1000:g} um")
    distance, box, name = worst
    figure = distance * cell.nm / 1000
    return Finding(cell.name, rule.name, figure, figure - rule.space / 1000,
                   f"{name} {cell.um(box.left, box.bottom, box.right, box.top)}")


def check_cell(path, name, table):
    """A finding for each rule, or a single failing one when the cell cannot be read."""
    try:
        cell = Cell(path, name, table)
    except CheckError as error:
        return [Finding(name, "all", error=str(error))]
    checks = [("LU.b", lambda: check_latchup(cell))]
    checks += [(rule.name, lambda rule=rule: check_spacing(cell, rule)) for rule in SPACINGS]
    findings = []
    for rule, check in checks:
        try:
            findings.append(check())
        except CheckError as error:
            findings.append(Finding(name, rule, error=str(error)))
    return findings


# TABLE

def line(finding):
    figure = "-" if finding.figure is None else f"{finding.figure:.3f}"
    margin = "-" if finding.margin is None else f"{finding.margin:.3f}"
    where = finding.error if finding.error is not None else finding.where
    return f"{finding.cell:40} {finding.rule:7} {figure:>10} {margin:>10}  {finding.result:8} {where}"


def catalog_cells():
    return [cell.name for cell in catalog.cells()] + [LNA]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measures LU.b and the wide-line spacing rules of the kit on the "
                                                 "cells' GDS.")
    parser.add_argument("--build", default=BUILD, help=f"the build folder, whose gds folder holds the cells "
                                                       f"(default {BUILD})")
    parser.add_argument("--pdk-root", help="the kits' folder (default $PDK_ROOT)")
    parser.add_argument("cells", nargs="*", help="cell names (default: every catalog cell and the LNA)")
    args = parser.parse_args(argv)
    try:
        table = layer_table(args.pdk_root)
    except CheckError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    folder = Path(args.build) / "gds"
    names = args.cells or catalog_cells()

    print(f"{'cell':40} {'rule':7} {'worst um':>10} {'margin um':>10}  {'result':8} where")
    findings = [finding for name in names for finding in check_cell(folder / f"{name}.gds", name, table)]
    for finding in findings:
        print(line(finding))
    failed = sum(not finding.ok for finding in findings)
    print(f"rules: {len(names)} cells, {failed} of {len(findings)} rows failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
