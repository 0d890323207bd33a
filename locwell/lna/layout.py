import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from locwell import tech
from locwell.lna import design
from locwell.magic import BUILD, Box, Cell, LayoutError, MagicError
from locwell.primitives.guard_ring import draw_ring

NAME = "lna"

# SUPPLY AND OUTPUT LINES
# Sized from the SG13G2 Process Specification, Section 2.15 Maximum Current Densities, for the block's supply
# current limit at 2 mA per um: the rails, the VDD bus and the trunk are 6 um on each of Metal2, Metal3 and Metal4.
# The OUT line is 3 um on Metal3 and on Metal4, and its Metal4 widens above it (see the OUT section).
SUPPLY_MA = 12
RAIL = tech.line_width("m2", SUPPLY_MA)
OUT_LINE = tech.line_width("m3", SUPPLY_MA / 2)     # on Metal3 and Metal4

# The bias cell draws under 0.5 mA. Its VSS feed is sized as the rails are, which keeps its drop under 0.5 mV.
BIAS_MA = SUPPLY_MA
BIAS_FEED = tech.line_width("m2", BIAS_MA)
SUPPLY_METALS = ["m2", "m3", "m4"]
TOP_SUPPLY = SUPPLY_METALS[-1]

# INPUT
# The IN bus is Metal3 and Metal4, and each gate feed takes FEED of Metal1 beside a strap for its via areas, so
# that the series resistance from IN to the gates stays near an ohm.
IN_BUS = 3000
SOURCE_STRAPS = 16      # Metal2 straps from each input device's sources to the VSS rail, 16 mA in all
SOURCE_STRAP = 1000
FEED = 1300
FEED_GAP = 1800         # M1 to M2, which the shared feed between them fills
FEED_CLEARANCE = 2000   # ring to a device side with a gate feed

# SPACING
RING = 300            # ptap ring width
RING_CLEARANCE = 600  # ring to the nearest shape of its group
GROUP_GAP = 1000      # device to device inside a group
WELL_GAP = 1600       # PMOS to PMOS, so that their 1 um ntap strips keep the nBuLay space (NBL.b)
BAND_GAP = 1500       # ring to ring, and ring to a rail
WIDE_SPACE = 600      # Metal(n) beside lines wider than 10 um (Mn.f)
SIGNAL = 1000         # width of IN, X and G3 risers and lines
TRACK = 600           # width of a bias net track
TRACK_PITCH = 1300
DROP = 500            # width of a bias net drop
BIAS_VSS = 3000       # the bias VSS bus, about 2 ohm along the bias group
BAR_GAP = 1400        # resistor row to NMOS row, for the NR and SR bars
HEAD_GROW = 200       # Metal1 beside a resistor head, still 0.18 um from the dummies' Metal1
HEAD_REACH = 800      # Metal1 beyond a resistor head, toward its bar
SENSE_REACH = 400     # the same at rs's VSS end, which keeps 0.24 um from the ring's Metal1
PMOS_OFFSET = 4500    # PMOS row to NMOS row, which keeps the drops of the two rows apart
PMOS_STEP = 250       # the PMOS row moves right by this much until its drops clear the NMOS row's
PMOS_STEPS = 40
KELVIN = 800          # rs's own return on Metal5
KELVIN_X = 1500       # its run along the left edge, clear of Cc's plate
KELVIN_LOW = 1000     # its run over the VSS rail
BRANCH_VDD_X = 3000        # the VDD line of the output branch along the left edge, on Metal4
VSS_PORT_IN = 740          # the VSS port's middle right of M2's left end, where rs's return lands

# SUPPLY DECOUPLING
# The array's VSS returns to the VSS port on TopMetal1, from a strip over its whole VSS bus, down the left edge and
# over the VSS rail, and lands on the rail in two stacks, one on each side of the port, so that little of the rail
# under the sources of M1 and M2 carries the array's current: stacks along the rail as well tied the return to the
# rail's far end and cost S21. Its VDD comes from the VDD port on a feed of Metal5 and TopMetal1 along the top rail,
# which meets the rail at the port, along the array's VDD spine, and at cg2's bottom plate, whose stack reaches the
# rail, and straps the spine up to the VSS strip. The block's right edge stays where the trunk sets it, because a
# longer OUT line costs S21.
DECAP_X = 1800
RETURN_X = 400
RETURN = 6000             # 1.7 um from the TopMetal1 of Cc and cg1 (TM1.b)
LANDING = 6000
VSS_RUN = (400, RAIL - 400)
STACK_LOW = KELVIN_LOW + KELVIN + WIDE_SPACE      # above rs's return along the rail
FEED_SPACE = 1700         # the feed's TopMetal1 below the VSS strip (TM1.b)

# VIAS
# Magic cuts a via area into 0.19 um squares 0.22 um apart inside a 5 nm border, and TopVia1 into 0.42 um squares
# 0.42 um apart inside a 0.1 um border.
M1_SPACE = tech.rule("m1_space")
VIA_PAD = 50          # Metal(n) endcap around a via area (V1.c1, Vn.c1)
TOPVIA_PAD = 320      # TopMetal1 around a TopVia1 area, so that it encloses each cut by 0.42 um (TV1.d)
TOPVIA2 = 1900        # a TopVia2 area of one cut with TopMetal1 and TopMetal2 0.5 um round it (TV2.a, TV2.c)
TM1_SPACE = tech.rule("topmetal1_space")
JUMPER_REACH = 200    # the jumper's TopVia2 area inside Cc's plate


def via_size(cuts, level=1):
    """Side of a via area that holds a row of cuts."""
    if level == 5:
        return 200 + 420 * cuts + 420 * (cuts - 1)
    return 10 + 190 * cuts + 220 * (cuts - 1)


ORIENTATIONS = {
    "R0": lambda x, y: (x, y),
    "MX": lambda x, y: (x, -y),
    "R90": lambda x, y: (-y, x),
}


def oriented_box(box, orientation):
    turn = ORIENTATIONS[orientation]
    (ax, ay), (bx, by) = turn(box.x1, box.y1), turn(box.x2, box.y2)
    return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


@dataclass
class Part:
    role: str
    cell_name: str
    boxes: list
    gds_boxes: list
    ports: dict
    bbox: tuple
    orientation: str = "R0"
    offset: tuple = (0, 0)

    def port(self, name):
        if name not in self.ports:
            raise LayoutError(f"{self.role}: {self.cell_name} has no port {name!r}")
        return self.ports[name]

    def placed(self, box):
        """A box of the cell, such as one that its primitive names, where the part put it."""
        x1, y1, x2, y2 = oriented_box(box, self.orientation)
        dx, dy = self.offset
        return Box(box.layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def make_part(role, cell, orientation="R0", x=0, y=0):
    """The cell turned by its orientation and moved so that the lower left corner of its extent lies at (x, y)."""
    boxes = [(b.layer, oriented_box(b, orientation)) for b in cell.boxes]
    gds = [(b.layer, oriented_box(b, orientation)) for b in cell.gds_boxes]
    x1 = min(b[1][0] for b in boxes)
    y1 = min(b[1][1] for b in boxes)
    dx, dy = x - x1, y - y1

    def moved(box):
        return box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy

    ports = {}
    for lab in cell.labels:
        area = oriented_box(Box(lab.layer, lab.x1, lab.y1, lab.x2, lab.y2), orientation)
        ports[lab.text] = Box(lab.layer, *moved(area))
    boxes = [Box(layer, *moved(area)) for layer, area in boxes]
    bbox = (min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))
    return Part(role, cell.name, boxes, [Box(layer, *moved(area)) for layer, area in gds], ports, bbox, orientation,
                (dx, dy))


def extent(parts):
    boxes = [part.bbox for part in parts]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def grow(box, amount):
    return box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount


@dataclass
class Block:
    cell: Cell
    parts: dict = field(default_factory=dict)
    rings: list = field(default_factory=list)
    extent: tuple = None

    # DRAWING

    def paint(self, layer, x1, y1, x2, y2):
        return self.cell.paint(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def add(self, part):
        if part.role in self.parts:
            raise LayoutError(f"{part.role} placed twice")
        self.parts[part.role] = part
        for box in part.boxes:
            self.cell.paint(box.layer, box.x1, box.y1, box.x2, box.y2)
        for box in part.gds_boxes:
            self.cell.gds_paint(box.layer, box.x1, box.y1, box.x2, box.y2)
        return part

    def ring(self, parts, clearance=RING_CLEARANCE):
        """A ptap ring on VSS around a device group; returns the ring's outer box. clearance is one distance or
        four, left, bottom, right and top."""
        left, bottom, right, top = (clearance,) * 4 if isinstance(clearance, int) else clearance
        x1, y1, x2, y2 = extent(parts)
        inner = (x1 - left, y1 - bottom, x2 + right, y2 + top)
        metal = draw_ring(self.cell, inner, "ptap", RING)
        self.rings.append(metal)
        return grow(inner, RING)

    def via(self, level, x1, y1, x2, y2, pad=VIA_PAD):
        """A via area with its metal on both sides. Below TopVia1 each metal takes pad beyond the area; TopVia1
        takes the border of its own area on Metal5 and TOPVIA_PAD on TopMetal1."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        if level == 5:
            self.paint("m5", x1, y1, x2, y2)
            self.paint("m6", x1 - TOPVIA_PAD, y1 - TOPVIA_PAD, x2 + TOPVIA_PAD, y2 + TOPVIA_PAD)
        else:
            self.paint(f"m{level}", x1 - pad, y1 - pad, x2 + pad, y2 + pad)
            self.paint(f"m{level + 1}", x1 - pad, y1 - pad, x2 + pad, y2 + pad)
        self.paint(f"via{level}", x1, y1, x2, y2)

    def stack(self, lower, upper, x1, y1, x2, y2, pad=VIA_PAD):
        """Vias from metal lower up to metal upper over one area."""
        for level in range(lower, upper):
            self.via(level, x1, y1, x2, y2, pad)

    def label(self, text, layer, box, port=True):
        self.cell.label(text, layer, *box, port=port)


# GEOMETRY OF THE PRIMITIVES

def gate_straps(part):
    """The two Metal1 gate straps of an RF transistor, left and right, from the one that its G port names."""
    left = part.port("G") if "G" in part.ports else part.port("REF")
    straps = [b for b in part.boxes if b.layer == "m1" and b.y1 == left.y1 and b.y2 == left.y2
              and b.x2 - b.x1 == left.x2 - left.x1]
    if len(straps) != 2:
        raise LayoutError(f"{part.role}: found {len(straps)} gate straps, not 2")
    return sorted(straps, key=lambda b: b.x1)


def strap_stack(block, strap, upper, y=None):
    """Vias from a 0.24 um Metal1 gate strap up to metal upper, two cuts along the strap. The pads keep the
    strap's width, so they stay clear of the nearest source column on Metal2."""
    height = via_size(2)
    middle = (strap.x1 + strap.x2) // 2
    centre = (strap.y1 + strap.y2) // 2 if y is None else y
    y1 = centre - height // 2
    y1 -= y1 % tech.GRID
    area = (middle - 100, y1, middle + 100, y1 + height)
    for level in range(1, upper):
        block.paint(f"m{level}", middle - 120, area[1] - VIA_PAD, middle + 120, area[3] + VIA_PAD)
        block.paint(f"m{level + 1}", middle - 120, area[1] - VIA_PAD, middle + 120, area[3] + VIA_PAD)
        block.paint(f"via{level}", *area)
    return middle - 120, area[1] - VIA_PAD, middle + 120, area[3] + VIA_PAD


def bar_stack(block, bar, upper, cuts=2):
    """Vias from a Metal1 or Metal2 bar up to metal upper, at the middle of the bar. The cut row runs along the
    bar's longer side, and the pads keep the bar's width across it."""
    lower = int(bar.layer[1])
    length = via_size(cuts)
    if bar.x2 - bar.x1 >= bar.y2 - bar.y1:
        middle = (bar.x1 + bar.x2) // 2
        area = (middle - length // 2, bar.y1 + 30, middle - length // 2 + length, bar.y2 - 30)
    else:
        middle = (bar.y1 + bar.y2) // 2
        area = (bar.x1 + 30, middle - length // 2, bar.x2 - 30, middle - length // 2 + length)
    area = tuple(v - v % tech.GRID for v in area)
    if bar.x2 - bar.x1 >= bar.y2 - bar.y1:
        pad = (area[0] - VIA_PAD, bar.y1, area[2] + VIA_PAD, bar.y2)
    else:
        pad = (bar.x1, area[1] - VIA_PAD, bar.x2, area[3] + VIA_PAD)
    for level in range(lower, upper):
        block.paint(f"m{level}", *pad)
        block.paint(f"m{level + 1}", *pad)
        block.paint(f"via{level}", *area)
    return pad


def bar_cuts(bar):
    """The most cuts that fit in a row along a bar's longer side."""
    length = max(bar.x2 - bar.x1, bar.y2 - bar.y1)
    return max(2, (length - 2 * VIA_PAD + 220 - 10) // 410)


def head_vias(block, head, up, reach=HEAD_REACH):
    """Via1 over a Metal1 pad around one head of a resistor, grown by reach toward the side given by up and across
    the unit's width; returns the Metal2 pad."""
    x1, x2 = head.x1 - HEAD_GROW, head.x2 + HEAD_GROW
    if up:
        y1, y2 = head.y1, head.y2 + reach
    else:
        y1, y2 = head.y1 - reach, head.y2
    block.paint("m1", x1, y1, x2, y2)
    area = (x1 + VIA_PAD, y1 + VIA_PAD, x2 - VIA_PAD, y2 - VIA_PAD)
    block.paint("via1", *area)
    block.paint("m2", x1, y1, x2, y2)
    return x1, y1, x2, y2


def bus_vias(block, bus, level, pitch=2000, cuts=2):
    """A row of via areas along a horizontal bus, from its metal to the one above, each cuts wide."""
    width = via_size(cuts)
    height = bus.y2 - bus.y1 - 2 * VIA_PAD
    count = max(1, (bus.x2 - bus.x1 - 2 * VIA_PAD) // pitch)
    span = bus.x2 - bus.x1
    areas = []
    for index in range(count):
        centre = bus.x1 + span * (2 * index + 1) // (2 * count)
        x1 = centre - width // 2
        x1 -= x1 % tech.GRID
        area = (x1, bus.y1 + VIA_PAD, x1 + width, bus.y1 + VIA_PAD + height)
        block.paint(f"m{level + 1}", area[0] - VIA_PAD, bus.y1, area[2] + VIA_PAD, bus.y2)
        block.paint(f"via{level}", *area)
        areas.append(area)
    return areas


def stacked(block, layers, x1, y1, x2, y2, gaps=None):
    """A wide line on several metals, joined by via rows along it. gaps maps a metal to x spans that it leaves
    open for a riser of another net."""
    gaps = gaps or {}
    for layer in layers:
        spans = [(x1, x2)]
        for g1, g2 in sorted(gaps.get(layer, [])):
            last = spans.pop()
            spans += [(last[0], g1), (g2, last[1])]
        for a, b in spans:
            if b > a:
                block.paint(layer, a, y1, b, y2)
    for lower, upper in zip(layers, layers[1:]):
        level = int(lower[1])
        open_spans = sorted(gaps.get(lower, []) + gaps.get(upper, []))
        edges = [x1 + 200] + [v for g in open_spans for v in (g[0] - 200, g[1] + 200)] + [x2 - 200]
        for a, b in zip(edges[::2], edges[1::2]):
            if b - a < via_size(2):
                continue
            for y in range(y1 + 300, y2 - via_size(2) - 200, 1500):
                block.paint(f"via{level}", a, y, b, y + via_size(2))


# CONNECTIONS

def fill(block, layer, bus, y):
    """A box of metal from a horizontal bus to height y, over the bus's length."""
    block.paint(layer, bus.x1, min(bus.y1, y), bus.x2, max(bus.y2, y))


def tie_strip(block, strip, x1=None, x2=None):
    """Via1 along a 0.2 um Metal1 tap strip, whose Metal1 takes 50 nm more on each side there."""
    x1 = strip.x1 + 100 if x1 is None else max(x1, strip.x1 + 100)
    x2 = strip.x2 - 100 if x2 is None else min(x2, strip.x2 - 100)
    block.paint("m1", x1 - VIA_PAD, strip.y1 - VIA_PAD, x2 + VIA_PAD, strip.y2 + VIA_PAD)
    block.paint("via1", x1, strip.y1, x2, strip.y2)


def tie_ring(block, side, x1, x2):
    """Via1 along the Metal1 of a ring's horizontal side, under Metal2 that the caller draws."""
    block.paint("via1", max(x1, side[0]) + 100, side[1] + 30, min(x2, side[2]) - 100, side[3] - 30)


def overlay(block, bus, pitch=1500, cuts=3):
    """Metal3 over the length of a Metal2 bus, joined to it by a row of via2 areas."""
    bus_vias(block, bus, 2, pitch, cuts)
    block.paint("m3", bus.x1, bus.y1, bus.x2, bus.y2)


def straps(block, x1, x2, y1, y2, count, width=SIGNAL):
    """count vertical Metal3 straps spread over x1 to x2, from y1 to y2."""
    for index in range(count):
        centre = x1 + (x2 - x1) * (2 * index + 1) // (2 * count)
        left = centre - width // 2
        left -= left % tech.GRID
        block.paint("m3", left, y1, left + width, y2)


@dataclass
class Drop:
    net: str
    x: int
    y_pin: int
    y_track: int


def drop(block, net, pin, tracks, drops, kind="bus"):
    """Joins a pin to its net's Metal3 track: vias from the pin up to Metal4 and a Metal4 line to the track.
    kind is bus (a horizontal Metal2 bus or a resistor head on Metal1) or strap (a Metal1 gate strap)."""
    y_track = (tracks[net][0] + tracks[net][1]) // 2
    area = strap_stack(block, pin, 4) if kind == "strap" else bar_stack(block, pin, 4)
    middle = (area[0] + area[2]) // 2
    half = DROP // 2
    block.paint("m4", middle - half, min(area[1], y_track - half), middle + half, max(area[3], y_track + half))
    track = tracks[net]
    block.paint("via3", middle - 200, track[0] + 100, middle + 200, track[1] - 100)
    block.paint("m3", middle - half, track[0], middle + half, track[1])
    drops.append(Drop(net, middle, (area[1] + area[3]) // 2, y_track))


def check_drops(drops):
    """Two Metal4 drops of different nets whose runs overlap must keep the Metal4 spacing."""
    for index, a in enumerate(drops):
        for b in drops[index + 1:]:
            if a.net == b.net:
                continue
            low_a, high_a = sorted((a.y_pin, a.y_track))
            low_b, high_b = sorted((b.y_pin, b.y_track))
            if high_a + DROP < low_b or high_b + DROP < low_a:
                continue
            if abs(a.x - b.x) < DROP + 300:
                raise LayoutError(f"Metal4 drops of {a.net} and {b.net} at x = {a.x} and {b.x} nm collide")


def track_boxes(names, y0):
    """Heights of horizontal Metal3 tracks, one per net, TRACK_PITCH apart from y0 upward."""
    return {name: (y0 + index * TRACK_PITCH, y0 + index * TRACK_PITCH + TRACK) for index, name in enumerate(names)}


# FLOORPLAN
# Rows of device groups from the bottom up. A group's devices sit side by side, gap apart, inside a ptap ring of
# their own with clearance inside it (one value, or left, bottom, right and top); a group with ring None has none.
# Groups follow each other BAND_GAP apart, ring to ring, from the left band or from under the first device that
# start names. A row lies space above the top of the groups that it is over, or above the bottom edge.

@dataclass(frozen=True)
class Group:
    name: str
    devices: tuple                  # (role, orientation) from the left
    ring: object = RING_CLEARANCE
    gap: int = GROUP_GAP
    lift: int = 0                   # device above the group's base


@dataclass(frozen=True)
class Row:
    name: str
    groups: tuple
    over: tuple = ()
    space: int = 0
    start: str = None


RING_SPAN = RING_CLEARANCE + RING
ISLAND = via_size(2, 5)             # TopVia1 island of two cuts
LEFT_BAND = BIAS_FEED + BAND_GAP    # right of the left VSS feed
IN_BUS_Y = (RAIL + WIDE_SPACE, RAIL + WIDE_SPACE + IN_BUS)
PG_LINE = 1000                      # the PG1 and PG2 lines above the bottom of the bias VSS bus
PG1_X = 1000                        # PG1's riser on Metal3, over the left VSS feed
PG1_RISER = 3000
PG1_WIDTH = 2000                    # its run to P1's near strap
# Cc takes the VDD bus and G3's island below it.
CC_SPACE = BAND_GAP + RAIL + 800 + ISLAND + WIDE_SPACE + 200
# The gate filter capacitors lie over the bias group, above the PG lines and their islands.
FILTER_LIFT = PG_LINE + SIGNAL + ISLAND + 2 * TOPVIA_PAD + WIDE_SPACE - BIAS_VSS - WIDE_SPACE

ROWS = (
    Row("input", space=IN_BUS_Y[1] + WIDE_SPACE, groups=(
        Group("rf", (("rf", "R90"), ("rsil", "R0")), lift=300),
        Group("input", (("m1", "R0"), ("m2", "R0")), (FEED_CLEARANCE, RING_CLEARANCE) * 2, FEED_GAP),
    )),
    Row("loads", over=("input",), space=BAND_GAP, start="m1", groups=(
        Group("load", (("p1", "MX"),)),
        Group("output", (("m3", "R0"), ("p2", "MX")), (FEED_CLEARANCE, RING_CLEARANCE, RING_CLEARANCE,
                                                       RING_CLEARANCE)),
    )),
    Row("coupling", over=("load", "output"), space=CC_SPACE, groups=(
        Group("cc", (("cc", "R0"),), None),
        Group("rb3", (("rb3", "R0"),)),
    )),
    Row("bias", over=("cc",), space=BAND_GAP + BIAS_VSS + WIDE_SPACE, groups=(
        Group("bias", ()),
        Group("filters", (("rg1", "R0"), ("rg2", "R0"))),
        Group("cg2", (("cg2", "R0"),), None, lift=FILTER_LIFT),
    )),
)

# The bias group, from the left: the NMOS row above the resistor row, each resistor under the devices whose sources
# it joins, the NG, PC, PG and SU tracks, and the PMOS row, PMOS_OFFSET in from the NMOS row's left end or the
# first PMOS_STEP further on where no drop of one row comes within a drop and its spacing of the other's. Each
# device's drain and gate nets, which its drops carry to the tracks:
BIAS_NMOS = ("core_n", "core_k", "bias_n", "su", "sense")
BIAS_RESISTORS = (("rb", ("core_k",)), ("rs", ("su", "sense")))
BIAS_TRACKS = ("NG", "PC", "PG", "SU")
BIAS_PMOS = ("core_p", "bias_p", "pullup")
DROP_NETS = {"core_n": ("NG", "NG"), "core_k": ("PC", "NG"), "bias_n": ("PG", "NG"), "su": ("PC", "SU"),
             "sense": ("SU", "NG"), "core_p": ("NG", "PC"), "bias_p": ("PG", "PG"), "pullup": ("SU", "NG")}


@dataclass
class Plan:
    """Where the floorplan put each group and the lines that more than one net family needs."""
    count: dict
    rings: dict = field(default_factory=dict)       # outer box of each group's ring, or of a ringless group
    ring_metal: dict = field(default_factory=dict)  # Metal1 sides of each ring, bottom, top, left and right
    bases: dict = field(default_factory=dict)
    bias: dict = field(default_factory=dict)
    width: int = 0
    height: int = 0
    trunk_x: int = 0
    vdd_bus: tuple = None
    top: int = 0
    spine: object = None                            # the decoupling array's VDD spine on the block


def place_group(block, plan, cells, group, x, base):
    left, bottom, right, top = (group.ring,) * 4 if isinstance(group.ring, int) else group.ring or (0,) * 4
    span = 0 if group.ring is None else RING
    x += span + left
    parts = []
    for role, orientation in group.devices:
        part = block.add(make_part(role, cells[role], orientation, x, base + span + bottom + group.lift))
        parts.append(part)
        x = part.bbox[2] + group.gap
    if group.ring is None:
        plan.rings[group.name] = extent(parts)
    else:
        plan.rings[group.name] = block.ring(parts, group.ring)
        plan.ring_metal[group.name] = block.rings[-1]


def place_bias(block, plan, cells, x, base):
    """The bias group at the ring's outer corner (x, base)."""
    x_bias = x + RING_SPAN
    y_resistors = base + RING_SPAN
    rb_size = make_part("rb", cells["rb"], "MX")
    y_bias_n = y_resistors + (rb_size.bbox[3] - rb_size.bbox[1]) + BAR_GAP
    nmos_row = []
    for role in BIAS_NMOS:
        for index in range(plan.count[role]):
            name = role if plan.count[role] == 1 else f"{role}_{index + 1}"
            part = block.add(make_part(name, cells[role], "R0", x_bias, y_bias_n))
            nmos_row.append(part)
            x_bias = part.bbox[2] + GROUP_GAP
    resistors = []
    for role, over in BIAS_RESISTORS:
        sources = [part for part in nmos_row if any(part.role == r or part.role.startswith(r + "_") for r in over)]
        middle = (sources[0].bbox[0] + sources[-1].bbox[2]) // 2
        span = rb_size.bbox[2] - rb_size.bbox[0]
        resistors.append(block.add(make_part(role, cells[role], "MX", middle - span // 2, y_resistors)))
        plan.bias[role] = sources
    y_tracks = max(p.bbox[3] for p in nmos_row) + 700
    pmos_row = []
    x_bias = x + RING_SPAN + pmos_offset(nmos_row, cells, y_tracks)
    for role in BIAS_PMOS:
        part = block.add(make_part(role, cells[role], "MX", x_bias, y_tracks + 4 * TRACK_PITCH + 400))
        pmos_row.append(part)
        x_bias = part.bbox[2] + WELL_GAP
    plan.rings["bias"] = block.ring(nmos_row + pmos_row + resistors)
    plan.ring_metal["bias"] = block.rings[-1]
    plan.bias.update(nmos=nmos_row, pmos=pmos_row, tracks=track_boxes(BIAS_TRACKS, y_tracks), y_nmos=y_bias_n,
                     x=x + RING_SPAN)


def drop_points(part):
    """(net, x) of the drain and gate drops that route_bias gives a device of the bias group."""
    role = "core_k" if part.role.startswith("core_k") else part.role
    drain, gate = DROP_NETS[role]
    pin = part.port("OUT" if role == "core_p" else "D")
    strap = gate_straps(part)[0]
    return [(drain, (pin.x1 + pin.x2) // 2), (gate, (strap.x1 + strap.x2) // 2)]


def pmos_offset(nmos_row, cells, y_tracks):
    """PMOS_OFFSET, or the first step past it at which every drop of the PMOS row keeps a drop's width and the
    Metal4 spacing from every drop of another net in the NMOS row. A row that no step clears fails."""
    fixed = [point for part in nmos_row for point in drop_points(part)]
    left = nmos_row[0].bbox[0]
    for step in range(PMOS_STEPS):
        offset = PMOS_OFFSET + step * PMOS_STEP
        x_bias, points = left + offset, []
        for role in BIAS_PMOS:
            part = make_part(role, cells[role], "MX", x_bias, y_tracks + 4 * TRACK_PITCH + 400)
            points += drop_points(part)
            x_bias = part.bbox[2] + WELL_GAP
        if all(net == other or abs(x - other_x) >= DROP + 300 for net, x in points for other, other_x in fixed):
            return offset
    raise LayoutError(f"no PMOS row offset up to {PMOS_OFFSET + PMOS_STEPS * PMOS_STEP} nm clears the NMOS drops")


def place(block, cells, plan):
    for row in ROWS:
        base = max((plan.rings[name][3] for name in row.over), default=0) + row.space
        plan.bases[row.name] = base
        x = LEFT_BAND if row.start is None else block.parts[row.start].bbox[0] - RING_SPAN
        for group in row.groups:
            if group.devices:
                place_group(block, plan, cells, group, x, base)
            else:
                place_bias(block, plan, cells, x, base)
            x = plan.rings[group.name][2] + BAND_GAP
    # The gate filter cg1 lies over the bias group.
    bias_vss = plan.bases["bias"] - WIDE_SPACE - BIAS_VSS
    block.add(make_part("cg1", cells["cg1"], "R0", plan.bias["x"], block.parts["cg2"].bbox[1]))
    plan.bias["vss"] = (bias_vss, bias_vss + BIAS_VSS)
    plan.bias["pg_line"] = (bias_vss + PG_LINE, bias_vss + PG_LINE + SIGNAL)


def frame(block, cells, plan):
    """The block's width and height, and the VDD trunk and bus. Right of the rows and of the band of Cc and Rb3: the
    OUT line, then the VDD trunk and the outer ring. Above the top rail: the decoupling array, turned so that its
    VDD bus lies on the rail, and its VSS bus along the top edge."""
    rings = plan.rings
    decap = make_part("decap", cells["decap"], "MX", DECAP_X, 0)
    # The trunk stands right of the array too, where a narrow Cc would leave the array wider than the rows.
    plan.trunk_x = max(rings["input"][2], rings["output"][2], rings["rb3"][2], decap.bbox[2]) + BAND_GAP
    vdd_low = max(rings["load"][3], rings["output"][3]) + BAND_GAP
    plan.vdd_bus = (vdd_low, vdd_low + RAIL)
    plan.top = max(rings["bias"][3], rings["filters"][3]) + BAND_GAP
    plan.rail = plan.top + RAIL
    bus = decap.port("VDD").y2 - decap.bbox[1]
    decap = block.add(make_part("decap", cells["decap"], "MX", DECAP_X, plan.rail - bus))
    plan.width = plan.trunk_x + RAIL + BAND_GAP
    plan.height = decap.bbox[3] + BAND_GAP


# ROUTING, ONE NET FAMILY A FUNCTION

def channel(plan):
    """Bottom of the channel between the input row and the load row, where X and OUT run."""
    return plan.rings["input"][3] + 250


def g3_x(block):
    """G3 falls to M3's left gate strap."""
    left, _ = gate_straps(block.parts["m3"])
    return (left.x1 + left.x2) // 2


def x_riser(block):
    """X rises to Cc from the MINUS end of Rf's silicided share."""
    minus = block.parts["rsil"].port("MINUS")
    return (minus.x1 + minus.x2) // 2


def route_supply(block, plan):
    parts = block.parts
    width, height = plan.width, plan.height

    # VSS rail and the sources of M1 and M2
    # The sources come down in Metal2 straps, not a solid fill, so that little VSS metal lies under the IN bus.
    stacked(block, SUPPLY_METALS, 0, 0, width, RAIL)
    for device in (parts["m1"], parts["m2"]):
        source = device.port("S")
        for index in range(SOURCE_STRAPS):
            centre = source.x1 + (source.x2 - source.x1) * (2 * index + 1) // (2 * SOURCE_STRAPS)
            x1 = centre - SOURCE_STRAP // 2
            x1 -= x1 % tech.GRID
            strap = Box("m2", x1, source.y1, x1 + SOURCE_STRAP, source.y2)
            fill(block, "m2", strap, RAIL)
            tie_strip(block, device.port("B"), strap.x1, strap.x2)
            tie_ring(block, plan.ring_metal["input"][0], strap.x1, strap.x2)

    # Sources of P1, P2 and M3 to the VDD bus
    for device in (parts["p1"], parts["p2"]):
        source = device.port("S")
        fill(block, "m2", source, plan.vdd_bus[0])
        tie_strip(block, device.port("B"), source.x1, source.x2)
    fill(block, "m2", parts["m3"].port("D"), plan.vdd_bus[0])

    # Top rail, trunk and bus
    # The bus leaves Metal4 open where X and G3 cross it, and Metal3 where PG2 does.
    pg2_x = plan.trunk_x - BAND_GAP
    rail = plan.rail
    stacked(block, SUPPLY_METALS, 0, rail - RAIL, width, rail)
    stacked(block, SUPPLY_METALS, plan.trunk_x, plan.vdd_bus[0], plan.trunk_x + RAIL, rail - RAIL)
    riser, g3 = x_riser(block), g3_x(block)
    crossings = {"m4": [(riser - SIGNAL, riser + SIGNAL), (g3 - SIGNAL, g3 + SIGNAL)],
                 "m3": [(pg2_x - 500, pg2_x + SIGNAL + 500)]}
    stacked(block, SUPPLY_METALS, LEFT_BAND, plan.vdd_bus[0], plan.trunk_x, plan.vdd_bus[1], crossings)

    # Left VSS feed and the outer ring
    block.paint("m2", 0, RAIL - 100, BIAS_FEED, plan.bias["vss"][1])
    ring_metal = draw_ring(block.cell, (RING, RING, width - RING, height - RING), "ptap", RING)
    plan.ring_metal["outer"] = ring_metal
    block.paint("via1", 100, ring_metal[0][1] + 30, width - 100, ring_metal[0][3] - 30)
    block.paint("via1", ring_metal[2][0] + 30, RAIL + 300, ring_metal[2][2] - 30, plan.bias["vss"][1] - 300)

    # Substrate ties of the NMOS strips and resistors to their rings
    strip = parts["m3"].port("B")
    for x in (strip.x1, strip.x2 - 300):
        block.paint("m1", x, plan.rings["output"][1] + 20, x + 300, strip.y2)
    for role, ring in (("rb3", "rb3"), ("rg1", "filters"), ("rg2", "filters")):
        strip = parts[role].port("VSS")
        for x in (strip.x1, strip.x2 - 300):
            block.paint("m1", x, plan.rings[ring][1] + 20, x + 300, strip.y2)
    # Rf's strip stands upright between its MINUS end and the silicided share, so it meets the ring at its ends.
    strip = parts["rf"].port("VSS")
    block.paint("m1", strip.x1, plan.rings["rf"][1] + 20, strip.x2, strip.y2)
    block.paint("m1", strip.x1, strip.y1, strip.x2, plan.rings["rf"][3] - 20)
    strip = parts["rsil"].port("VSS")
    for x in (strip.x1, strip.x2 - 300):
        block.paint("m1", x, plan.rings["rf"][1] + 20, x + 300, strip.y2)

    # Ports
    # Each supply port is labelled where its current enters: VSS on the bottom edge under M2's left end, where rs's
    # return lands, VDD on the top rail above the trunk, under the decoupling array's band. Magic ties the port to the
    # net at its label, so a label along a whole rail would put the rail's length between the port and the devices,
    # and one on a line to the top edge, or on TopMetal1 above the rail, that line's or the vias' resistance. Each
    # cost S21 (design notes, Floorplan).
    vss_x = vss_port_x(block)
    block.label("VSS", TOP_SUPPLY, (vss_x - RAIL // 2, 0, vss_x + RAIL // 2, RAIL))
    block.label("VDD", TOP_SUPPLY, vdd_port(plan))


def vss_port_x(block):
    return block.parts["m2"].bbox[0] + VSS_PORT_IN


def vdd_port(plan):
    """The VDD port's box on the top rail, above the trunk."""
    return plan.trunk_x, plan.rail - RAIL, plan.trunk_x + RAIL, plan.rail


def route_input(block, plan):
    """Each gate feed is a Metal1 pad on the strap, wide via areas up to Metal3 and a Metal3 drop to the IN bus. The
    IN bus runs under the input row, over the source metal, so that it meets no drain, and feeds both gate straps of
    M1 and of M2 and Rf's PLUS end."""
    m1_left, m1_right = gate_straps(block.parts["m1"])
    m2_left, m2_right = gate_straps(block.parts["m2"])
    in_bus = IN_BUS_Y
    middle = (max(m1_right.y1, m2_left.y1), min(m1_right.y2, m2_left.y2))
    feeds = [
        (m1_left.x1 - FEED, m1_left.x2 - 90, m1_left.y1, m1_left.y2),
        (m1_right.x1 + 90, m2_left.x2 - 90, *middle),
        (m2_right.x1 + 90, m2_right.x2 + FEED, m2_right.y1, m2_right.y2),
    ]
    for x1, x2, y1, y2 in feeds:
        for level in (1, 2):
            block.via(level, x1, y1 + 50, x2, y2 - 50)
        block.paint("m3", x1 - VIA_PAD, in_bus[0], x2 + VIA_PAD, y2)
    block.paint("m1", m1_right.x2, middle[0], m2_left.x1, middle[1])
    stacked(block, ["m3", "m4"], 0, in_bus[0], feeds[1][1] + VIA_PAD, in_bus[1])
    block.paint("m3", 0, in_bus[0], feeds[2][1] + VIA_PAD, in_bus[1])
    plus = block.parts["rf"].port("PLUS")
    plus_pad = bar_stack(block, plus, 3, cuts=bar_cuts(plus))
    block.paint("m3", plus.x1, in_bus[0], plus.x2, plus_pad[3])
    block.label("IN", "m4", (0, in_bus[0], SIGNAL, in_bus[1]))


def route_x_g3(block, plan):
    parts = block.parts

    # NF: Rf's MINUS bar to the PLUS head of its silicided share, on Metal2 over the share's dummy and Rf's strip
    minus = parts["rf"].port("MINUS")
    bar = bar_stack(block, minus, 2, cuts=bar_cuts(minus))
    plus_pad = head_vias(block, parts["rsil"].port("PLUS"), True)
    block.paint("m2", bar[0], bar[1], plus_pad[2], bar[1] + SIGNAL)
    block.paint("m2", plus_pad[0], plus_pad[1], plus_pad[2], bar[1] + SIGNAL)
    block.label("NF", "m2", (bar[0], bar[1], bar[2], bar[1] + SIGNAL), port=False)

    # X: the drains of M1 and P1, the MINUS head of Rf's silicided share, and the riser to Cc
    m1_drain, p1_drain = parts["m1"].port("D"), parts["p1"].port("D")
    overlay(block, m1_drain)
    overlay(block, p1_drain)
    spine = (channel(plan), channel(plan) + SIGNAL)
    minus = parts["rsil"].port("MINUS")
    head = head_vias(block, minus, True)
    riser = x_riser(block)
    column = (riser - SIGNAL // 2, head[1], riser + SIGNAL // 2, spine[1])
    block.via(2, head[0] + VIA_PAD, head[1] + VIA_PAD, head[2] - VIA_PAD, head[3] - VIA_PAD)
    block.paint("m3", *column)
    block.paint("m3", column[0], spine[0], m1_drain.x2, spine[1])
    straps(block, m1_drain.x1, min(m1_drain.x2, p1_drain.x2), m1_drain.y1, p1_drain.y2, 8)
    x_foot = (riser - 500, spine[0], riser + 500, spine[1])
    block.via(3, x_foot[0] + 50, x_foot[1] + 50, x_foot[2] - 50, x_foot[3] - 50)
    tab = parts["cc"].port("MINUS")
    block.paint("m4", x_foot[0], x_foot[1], x_foot[2], tab.y2 - 200)
    block.via(4, x_foot[0] + 50, tab.y1 + 100, x_foot[2] - 50, tab.y2 - 300)
    block.label("X", "m3", (column[2], spine[0], column[2] + SIGNAL, spine[1]), port=False)

    # G3: Cc's top plate, M3's gate and Rb3
    # G3 leaves Cc's TopMetal1 plate downward to a Metal5 island below the plate's Metal5, and falls on Metal4 to
    # M3's left gate strap. The plate joins the island's TopMetal1 pad only through a TopMetal2 jumper, so that M3's
    # gates are not joined to the plate while its TopMetal1 is etched (Ant.b).
    x = g3_x(block)
    island = (x - ISLAND // 2, plan.vdd_bus[1] + 800, x - ISLAND // 2 + ISLAND, plan.vdd_bus[1] + 800 + ISLAND)
    block.via(5, *island)
    top_plate = parts["cc"].port("PLUS")
    pad = (island[0] - TOPVIA_PAD, island[1] - TOPVIA_PAD, island[2] + TOPVIA_PAD, island[3] + TOPVIA_PAD)
    if top_plate.y1 - pad[3] < TM1_SPACE:
        raise LayoutError(f"G3's TopMetal1 pad lies {top_plate.y1 - pad[3]} nm below Cc's plate, under the "
                          f"{TM1_SPACE} nm that its jumper needs")
    middle = (pad[0] + pad[2]) // 2
    for y1 in (pad[1] + (pad[3] - pad[1] - TOPVIA2) // 2, top_plate.y1 + JUMPER_REACH):
        block.paint("via6", middle - TOPVIA2 // 2, y1, middle + TOPVIA2 // 2, y1 + TOPVIA2)
    block.paint("m7", pad[0], pad[1], pad[2], top_plate.y1 + JUMPER_REACH + TOPVIA2)
    block.via(4, island[0] + 15, island[1] + 15, island[2] - 15, island[3] - 15)
    m3_left, _ = gate_straps(parts["m3"])
    foot = strap_stack(block, m3_left, 4)
    block.paint("m4", x - SIGNAL // 2, foot[1], x + SIGNAL // 2, island[3])
    head = parts["rb3"].port("MINUS")
    head_stack = bar_stack(block, head, 4)
    line = (island[1], island[1] + SIGNAL)
    block.paint("m4", head_stack[0], line[0], head_stack[2], head_stack[3])
    block.paint("m4", x, line[0], head_stack[2], line[1])
    vdd_stack = bar_stack(block, parts["rb3"].port("PLUS"), 2)
    block.paint("m2", vdd_stack[0], plan.vdd_bus[1] - 500, vdd_stack[2], vdd_stack[3])
    block.label("G3", "m4", (x - SIGNAL // 2, foot[3], x + SIGNAL // 2, foot[3] + SIGNAL), port=False)


def route_output(block, plan):
    """The drain of M2, the source of M3 and the drain of P2, and the line to the right edge."""
    m2_drain, m3_source, p2_drain = block.parts["m2"].port("D"), block.parts["m3"].port("S"), block.parts["p2"].port("D")
    for bus in (m2_drain, m3_source, p2_drain):
        overlay(block, bus)
    straps(block, m3_source.x1, m3_source.x2, m2_drain.y1, m3_source.y2, 5)
    straps(block, p2_drain.x1, p2_drain.x2, m2_drain.y1, p2_drain.y2, 2)
    # The line runs between the input and output rings from M3 to the right edge, over the OUT straps, clear of M2's
    # gate feed below it. Its Metal4 widens over M3 and P2 up to the VDD bus, clear of G3's drop at M3's left strap,
    # because the series resistance into the 50 ohm load costs gain while capacitance on OUT costs little.
    line = (m3_source.x1, channel(plan), plan.width, channel(plan) + OUT_LINE)
    stacked(block, ["m3", "m4"], *line)
    block.paint("m4", g3_x(block) + SIGNAL // 2 + WIDE_SPACE, line[1], plan.width, plan.vdd_bus[0] - WIDE_SPACE)
    block.label("OUT", "m4", (plan.width - SIGNAL, line[1], plan.width, line[3]))


def route_bias(block, plan):
    parts, bias = block.parts, plan.bias
    rb, rs = parts["rb"], parts["rs"]
    tracks = dict(bias["tracks"])
    bias_vss, pg_line = bias["vss"], bias["pg_line"]

    # NR and SR on Metal2, and the resistors' ends
    bars = {}
    for net, resistor in (("NR", rb), ("SR", rs)):
        sources = bias[resistor.role]
        bar = Box("m2", sources[0].port("S").x1, resistor.bbox[3] + 200, sources[-1].port("S").x2,
                  sources[0].port("S").y2)
        block.paint("m2", bar.x1, bar.y1, bar.x2, bar.y2)
        bars[net] = bar
        area = head_vias(block, resistor.port("PLUS"), up=True)
        block.paint("m2", area[0], area[1], area[2], bar.y1 + 100)
        # rb's VSS end may touch the ring's Metal1 below it, and rs's must not, because its return is its own.
        area = head_vias(block, resistor.port("MINUS"), up=False, reach=HEAD_REACH if resistor is rb else SENSE_REACH)
        if resistor is rb:
            block.paint("m2", area[0], bias_vss[1] - 100, area[2], area[3])
        else:
            sense_pad = area
        strip = resistor.port("VSS")
        for x in (strip.x1, strip.x2 - 300):
            block.paint("m1", x, strip.y1, x + 300, bias["y_nmos"] + 250)

    # NMOS tap strips
    # They are joined on Metal1 and tied to VSS where core_n and bias_n bring their sources down.
    nmos_row, pmos_row = bias["nmos"], bias["pmos"]
    strips = [part.port("B") for part in nmos_row]
    block.paint("m1", strips[0].x1, strips[0].y1, strips[-1].x2, strips[0].y2)
    for part in (parts["core_n"], parts["bias_n"]):
        source = part.port("S")
        fill(block, "m2", source, bias_vss[0])
        tie_strip(block, part.port("B"), source.x1, source.x2)

    # Bias nets on the tracks
    tracks["PG1"] = tracks["PG2"] = pg_line
    drops = []
    for part in nmos_row:
        role = "core_k" if part.role.startswith("core_k") else part.role
        drain, gate_net = DROP_NETS[role]
        drop(block, drain, part.port("D"), tracks, drops)
        drop(block, gate_net, gate_straps(part)[0], tracks, drops, kind="strap")
    for part in pmos_row:
        drain, gate_net = DROP_NETS[part.role]
        drop(block, drain, part.port("OUT" if part.role == "core_p" else "D"), tracks, drops)
        drop(block, gate_net, gate_straps(part)[0], tracks, drops, kind="strap")
        source, strip = part.port("S"), part.port("B")
        if part.role == "bias_p":
            block.paint("m2", source.x1, strip.y1 - VIA_PAD, source.x2, plan.top)
            branch_pad = bar_stack(block, source, 4)
        else:
            fill(block, "m2", source, plan.top)
        tie_strip(block, strip, source.x1, source.x2)
    for part, net in ((parts["rg1"], "PG1"), (parts["rg2"], "PG2")):
        drop(block, "PG", part.port("PLUS"), tracks, drops)
        drop(block, net, part.port("MINUS"), tracks, drops)
    check_drops(drops)
    pg1_drops = [d.x for d in drops if d.net == "PG1"]
    pg2_drops = [d.x for d in drops if d.net == "PG2"]
    for net in BIAS_TRACKS:
        xs = [d.x for d in drops if d.net == net]
        block.paint("m3", min(xs) - DROP // 2, tracks[net][0], max(xs) + DROP // 2, tracks[net][1])
    block.paint("m2", 0, bias_vss[0], plan.rings["bias"][2], bias_vss[1])

    # Gate filter capacitors, plates to VDD
    # cg1 meets PG1 at its left end, nearest P1, and cg2 right of PG2's drops.
    for cap, net_x in ((parts["cg1"], PG1_X), (parts["cg2"], max(pg2_drops) + 2500)):
        plate = cap.port("PLUS")
        left = min(max(net_x, plate.x1 + 400), plate.x2 - 400 - ISLAND)
        pad = (left, pg_line[0] - 200, left + ISLAND, pg_line[0] - 200 + ISLAND)
        block.via(5, *pad)
        block.paint("m6", pad[0] - TOPVIA_PAD, pad[1] - TOPVIA_PAD, pad[2] + TOPVIA_PAD, plate.y1 + 1000)
        block.via(4, pad[0] + 15, pad[1] + 15, pad[2] - 15, pad[3] - 15)
        block.via(3, pad[0] + 15, pg_line[0] + 50, pad[2] - 15, pg_line[1] - 50)
        # The bottom plate meets the top rail, where Via4 joins it to the rail's Metal4.
        bottom = cap.bbox
        block.stack(4, 5, bottom[0] + 600, plan.top + 300, bottom[2] - 600, bottom[3] - 300)
    pg2_x = plan.trunk_x - BAND_GAP
    block.paint("m3", PG1_X, pg_line[0], max(pg1_drops) + DROP // 2, pg_line[1])
    block.paint("m3", min(pg2_drops) - DROP // 2, pg_line[0], pg2_x + SIGNAL, pg_line[1])

    # PG1 down the left edge to both gate straps of P1, PG2 down the right side to P2
    # Only cg1 holds P1's gate against the X swing that P1's gate-drain capacitance couples onto it, so the line from
    # cg1's left end to P1 is wide, and a second line over P1's sources, where it couples to VDD alone, feeds the
    # far strap.
    p1_left, p1_right = gate_straps(parts["p1"])
    pg1_foot = strap_stack(block, p1_left, 3)
    block.paint("m3", PG1_X, pg1_foot[1], p1_left.x2, pg1_foot[1] + PG1_WIDTH)
    block.paint("m3", PG1_X, pg1_foot[1], PG1_X + PG1_RISER, pg_line[1])
    far_foot = strap_stack(block, p1_right, 3)
    over_sources = (parts["p1"].bbox[3] + 100, parts["p1"].bbox[3] + 100 + SIGNAL)
    block.paint("m3", PG1_X, over_sources[0], far_foot[2] + RING_CLEARANCE, over_sources[1])
    block.paint("m3", far_foot[0], far_foot[1], far_foot[2] + RING_CLEARANCE, over_sources[1])
    _, p2_right = gate_straps(parts["p2"])
    pg2_foot = strap_stack(block, p2_right, 3, y=p2_right.y2 - 500)
    block.paint("m3", p2_right.x1, pg2_foot[1], pg2_x + SIGNAL, pg2_foot[3])
    block.paint("m3", pg2_x, pg2_foot[1], pg2_x + SIGNAL, pg_line[1])

    # Return of rs
    # rs exists so that a bench reads the start-up branch current as V(SR). Its VSS end has a Metal5 line of its own
    # to the VSS port, round Cc by the left edge and along the bottom rail, so that the bias cell's return current,
    # which lifts the rest of its VSS by 1 to 2 mV, does not reach V(SR). It falls on Metal4 and meets Metal5 below
    # the gate filter cg1, whose Metal5 plate on VDD may reach over rs.
    vss_x = vss_port_x(block)
    pad_x = (sense_pad[0] + sense_pad[2]) // 2
    sense_foot = (pad_x - SIGNAL // 2, sense_pad[1], pad_x + SIGNAL // 2, sense_pad[3])
    block.stack(2, 4, sense_foot[0] + 50, sense_foot[1] + 50, sense_foot[2] - 50, sense_foot[3] - 50)
    kelvin_y = parts["cc"].bbox[3] + WIDE_SPACE
    block.paint("m4", sense_foot[0], kelvin_y, sense_foot[2], sense_foot[3])
    block.via(4, sense_foot[0] + 50, kelvin_y + 50, sense_foot[2] - 50, kelvin_y + KELVIN - 50)
    block.paint("m5", KELVIN_X, kelvin_y, sense_foot[2], kelvin_y + KELVIN)
    block.paint("m5", KELVIN_X, KELVIN_LOW, KELVIN_X + KELVIN, kelvin_y + KELVIN)
    landing = (vss_x - SIGNAL // 2, KELVIN_LOW, vss_x + SIGNAL // 2, KELVIN_LOW + 4 * KELVIN)
    block.paint("m5", KELVIN_X, KELVIN_LOW, landing[2], KELVIN_LOW + KELVIN)
    block.paint("m5", *landing)
    block.via(4, landing[0] + 50, landing[1] + 50, landing[2] - 50, landing[3] - 50)

    # VDD of the output branch
    # bias_p sets the gate voltage of P1 and P2, so its source takes VDD from the left end of the load bus, beside
    # P1, on a Metal4 line of its own down the left edge. Its well stays on the top rail.
    branch_y = (plan.vdd_bus[0] + plan.vdd_bus[1]) // 2
    block.paint("m4", BRANCH_VDD_X, branch_pad[1], branch_pad[2], branch_pad[3])
    block.paint("m4", BRANCH_VDD_X, branch_y - DROP // 2, BRANCH_VDD_X + DROP, branch_pad[3])
    block.paint("m4", BRANCH_VDD_X, branch_y - DROP // 2, LEFT_BAND + RAIL, branch_y + DROP // 2)

    # Net names
    for net in BIAS_TRACKS:
        xs = [d.x for d in drops if d.net == net]
        block.label(net, "m3", (min(xs) - DROP // 2, tracks[net][0], min(xs) + DROP // 2, tracks[net][1]), port=False)
    for net, bar in bars.items():
        block.label(net, "m2", (bar.x1, bar.y1, bar.x2, bar.y1 + 300), port=False)
    block.label("PG1", "m3", (PG1_X, pg1_foot[1], PG1_X + SIGNAL, pg1_foot[3]), port=False)
    block.label("PG2", "m3", (pg2_x, pg2_foot[1], pg2_x + SIGNAL, pg2_foot[3]), port=False)


def decouple(block, plan):
    """The decoupling array's VSS bus along the top edge returns to the VSS rail on TopMetal1, down the left edge
    and over the rail to the VSS port. A TopMetal1 strip over the whole bus joins it through one long stack of Via4
    and TopVia1 areas, and the landings on either side of the port stand on two more, whose Metal5 keeps above rs's
    return. The array's VDD spine takes its feed from the VDD port."""
    vss = block.parts["decap"].port("VSS")
    port_x = vss_port_x(block)
    x1, x2 = RETURN_X, RETURN_X + RETURN
    left = port_x - SIGNAL // 2 - WIDE_SPACE - LANDING
    left -= left % tech.GRID
    right = port_x + SIGNAL // 2 + WIDE_SPACE
    right += -right % tech.GRID
    block.paint("m6", x1, VSS_RUN[0], x2, vss.y2 - 100)
    block.paint("m6", x1, VSS_RUN[0], right + LANDING, VSS_RUN[1])
    block.paint("m6", vss.x1, vss.y2 - 100 - RETURN, vss.x2, vss.y2 - 100)
    stacks = [(vss.x1, vss.y1 + 100, vss.x2, vss.y2 - 100), (left, STACK_LOW, left + LANDING, VSS_RUN[1]),
              (right, STACK_LOW, right + LANDING, VSS_RUN[1])]
    for box in stacks:
        top_stack(block, box)
    feed_decap(block, plan, vss.y2 - 100 - RETURN - FEED_SPACE)


def feed_decap(block, plan, top):
    """Metal5 and TopMetal1 from the VDD port along the top rail to the array's VDD spine, and over the spine up to
    top, joined by Via4 and TopVia1 at the port and along the spine."""
    spine, rail, port = plan.spine, plan.rail, vdd_port(plan)
    over_spine = (spine.x1, rail - RAIL, spine.x2, top)
    for layer in ("m5", "m6"):
        block.paint(layer, spine.x1, rail - RAIL, port[2], rail)
        block.paint(layer, *over_spine)
    for box in (port, over_spine):
        top_stack(block, box)


def top_stack(block, box):
    """Via4 and TopVia1 over a box, inside its edges."""
    block.via(4, box[0] + 100, box[1] + 100, box[2] - 100, box[3] - 100)
    block.via(5, box[0] + 400, box[1] + 400, box[2] - 400, box[3] - 400)


# Rings that reach VSS through a neighbour's ring: each is joined to the first of its neighbours that faces it by a
# Metal1 bridge across the gap between their facing sides, where no other Metal1 comes within its spacing. rb3 lies
# over the output group, or over the load with a narrower Cc, or beyond both with a wider one, where the outer ring
# is its neighbour.
RING_TIES = (
    ("rf", ("input",)),
    ("load", ("input",)),
    ("output", ("input",)),
    ("rb3", ("output", "load", "outer")),
    ("filters", ("bias",)),
)
TIE = 500
TIE_STEP = 250


def tie_rings(block, plan):
    for ring, neighbours in RING_TIES:
        for other in neighbours:
            bridge = ring_bridge(block, plan.ring_metal[ring], plan.ring_metal[other])
            if bridge is not None:
                block.paint("m1", *bridge)
                break
        else:
            raise LayoutError(f"no clear place for a Metal1 bridge from the {ring} ring to the "
                              f"{' or '.join(neighbours)} ring")


def ring_bridge(block, sides, others):
    """A Metal1 box from one ring's Metal1 to another's across the nearest gap between a side of the first and a
    side of the second that faces it (from outside or, for a ring that holds the first, from inside), as near the
    middle of their common span as other Metal1 allows, or None."""
    bottom, top, left, right = sides
    gaps = []
    for other in others[:2]:
        if other[1] >= top[3]:
            gaps.append((other[1] - top[3], True, (top[3], other[1]), (max(top[0], other[0]), min(top[2], other[2]))))
        if other[3] <= bottom[1]:
            gaps.append((bottom[1] - other[3], True, (other[3], bottom[1]),
                         (max(bottom[0], other[0]), min(bottom[2], other[2]))))
    for other in others[2:]:
        if other[0] >= right[2]:
            gaps.append((other[0] - right[2], False, (right[2], other[0]),
                         (max(right[1], other[1]), min(right[3], other[3]))))
        if other[2] <= left[0]:
            gaps.append((left[0] - other[2], False, (other[2], left[0]), (max(left[1], other[1]), min(left[3], other[3]))))
    allowed = {tuple(side) for side in sides + others}
    metal1 = [b for b in block.cell.boxes if b.layer == "m1" and (b.x1, b.y1, b.x2, b.y2) not in allowed]
    for _, vertical, across, span in sorted(gaps):
        middle = (span[0] + span[1]) // 2 - TIE // 2
        middle -= middle % tech.GRID
        steps = (span[1] - span[0] - TIE) // (2 * TIE_STEP)
        for step in sorted(range(-steps, steps + 1), key=abs):
            start = middle + step * TIE_STEP
            box = (start, across[0], start + TIE, across[1]) if vertical else (across[0], start, across[1], start + TIE)
            clear = (box[0] - M1_SPACE, box[1] - M1_SPACE, box[2] + M1_SPACE, box[3] + M1_SPACE)
            if not any(b.x1 < clear[2] and b.x2 > clear[0] and b.y1 < clear[3] and b.y2 > clear[1] for b in metal1):
                return box
    return None


# THE BLOCK

def draw(placements):
    missing = [role for role in design.ROLES if role not in placements]
    if missing:
        raise LayoutError(f"the design point has no device {missing}")
    count = {role: placement.count for role, placement in placements.items()}
    for role in ("m1", "rf", "rsil", "p1", "m2", "cc", "rb3", "m3", "p2", "decap"):
        if count[role] != 1:
            raise LayoutError(f"the floorplan draws {role} once, not {count[role]} times")
    block = Block(Cell(NAME))
    cells = {role: placement.cell.draw() for role, placement in placements.items()}
    plan = Plan(count)
    place(block, cells, plan)
    frame(block, cells, plan)
    plan.spine = block.parts["decap"].placed(placements["decap"].cell.spine())
    route_supply(block, plan)
    route_input(block, plan)
    route_x_g3(block, plan)
    route_output(block, plan)
    route_bias(block, plan)
    decouple(block, plan)
    tie_rings(block, plan)
    block.extent = (0, 0, plan.width, plan.height)
    return block


def build(placements=None, build_dir=BUILD):
    placements = design.load() if placements is None else placements
    block = draw(placements)
    return block.cell.build(build_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the layout of the LNA from its design point.")
    parser.add_argument("--design", default=str(design.DESIGN))
    parser.add_argument("--build", default=str(BUILD))
    args = parser.parse_args(argv)
    try:
        gds = build(design.load(args.design), Path(args.build))
    except (design.DesignError, LayoutError, MagicError) as error:
        parser.exit(1, f"lna layout: {error}\n")
    print(f"lna layout: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
