from dataclasses import dataclass

from locwell import tech
from locwell.magic import Box, Cell, LayoutError, check_count, check_nm
from locwell.primitives.rppd_array import RppdArray

CONT = tech.rule("cont_size")
ENCLOSE = tech.rule("active_enclose_cont")
CONT_GATE = tech.rule("diffcont_space_gate")
ENDCAP = tech.rule("poly_endcap")
POLY_ENC = tech.rule("poly_enclose_cont")
M1_ENDCAP = tech.rule("m1_endcap_cont")
VIA_ENDCAP = tech.rule("via1_endcap")
EXT_ENC = tech.rule("rppd_extblock_enclose")
CONT_FROM_BODY = tech.rule("rppd_salblock_cont")

# ROW
# From the bottom of a row: the poly gate bar under a Metal1 bar, the fingers over the active area, then the ptap
# strip that the source and drain columns run up to. Heights are from the bottom edge of the active area.
BAR = 300             # poly gate bar, and its Metal1 that holds a row of Via1 with its endcaps
BAR_BOTTOM = -ENDCAP - BAR
TAP_GAP = 400         # active area to its ptap strip
TAP = 300             # ptap strip, under Metal1 of the same height
WIDE_SPACE = tech.rule("m2_space_wide")
GATE_BUS_TOP = TAP_GAP - WIDE_SPACE       # the Metal2 gate bus reaches this far past the active area
EDGE = 300            # the rows to the left and right edges of the cell

# Every N+ area lies within the finger width plus TAP_GAP of its row's ptap strip. Holding the finger to 10 um keeps
# that at about half of LU.b's 20 um.
MAX_FINGER = 10000

# RESISTOR COLUMN
# Each row is split in two halves with a column of rppd bodies between them, stacked across the row. The bodies share
# their pads, which alternate between the row's gate and VDD from the gate pad at the bottom. Rppd.c puts a pad's
# single row of contacts exactly 0.2 um from the body on either side.
HEAD = CONT_FROM_BODY + CONT + POLY_ENC   # pad at the top or bottom of the column
PAD = 2 * CONT_FROM_BODY + CONT           # pad between two bodies
FIELD = 1000          # EXTBlock to the fingers' active areas and ptap strips
VIA_PAD = 50          # Metal(n) around a via area
VIA_ROW = 610         # via area that Magic cuts into two rows of cuts
ISLAND = VIA_ROW + 2 * VIA_PAD            # Metal2 over a VDD pad, with two rows of Via2 up to the spine
M2_WIDTH = 200        # M2.a

# SUPPLIES
BUS_GAP = 600         # a bus to the rows, clear of M2.f beside the gate buses, which can be wider than 10 um
STRAP = 6000          # Metal3 VSS strap from the ptap strips down to the VSS bus
STRAP_PITCH = 8000


@dataclass(frozen=True)
class Decap:
    width: int            # per finger, nm
    length: int           # gate length, nm
    fingers: int          # per row, half of them on each side of the resistor column
    rows: int
    resistor_width: int   # each rppd, along the row, nm
    resistor_length: int  # each rppd, across the row, nm
    resistors: int        # rppd in parallel from VDD to each row's gate
    bus: int = 3000       # VDD and VSS bus height, nm

    template = "decap.spice.j2"

    @property
    def name(self):
        resistor = (f"rppd_w{tech.size_text(self.resistor_width)}_l{tech.size_text(self.resistor_length)}"
                    f"_p{self.resistors}")
        return (f"decap_w{tech.size_text(self.width)}_l{tech.size_text(self.length)}_nf{self.fingers}_r{self.rows}"
                f"_{resistor}")

    @property
    def ports(self):
        return ["VDD", "VSS"]

    @property
    def pitch(self):
        return self.length + 2 * CONT_GATE + CONT

    @property
    def row_pitch(self):
        return self.width + TAP_GAP + TAP + WIDE_SPACE - BAR_BOTTOM

    @property
    def gate_bus_height(self):
        return GATE_BUS_TOP + self.width - BAR_BOTTOM

    @property
    def gate_area_um2(self):
        return self.width * self.length * self.fingers * self.rows / 1e6

    @property
    def resistor(self):
        """One rppd as a unit of the rppd array, for its hand value."""
        return RppdArray(self.resistor_width, self.resistor_length, 1)

    def column_height(self):
        """Height of a row's resistor column, from the bottom of its poly to the top of its poly, or with a VDD pad at
        the top, to the top of the gate's Metal2 above that pad's island."""
        poly = self.resistors * self.resistor_length + (self.resistors - 1) * PAD + 2 * HEAD
        if self.resistors % 2 == 0:
            return poly
        return poly - POLY_ENC - CONT // 2 + ISLAND // 2 + WIDE_SPACE + M2_WIDTH

    def check(self):
        for what, value in (("finger count", self.fingers), ("row count", self.rows),
                            ("resistor count", self.resistors)):
            check_count(what, value)
        for what, value in (("finger width", self.width), ("gate length", self.length),
                            ("resistor width", self.resistor_width), ("resistor length", self.resistor_length),
                            ("bus height", self.bus)):
            check_nm(what, value)
        if self.fingers % 2:
            raise LayoutError(f"finger count {self.fingers} must be even, half on each side of the resistor column")
        if self.length < tech.rule("gate_length") or self.length % 10:
            raise LayoutError(f"gate length {self.length} nm must be at least 130 nm and a multiple of 10 nm (Gat.a1)")
        if self.width < CONT + 2 * ENCLOSE:
            raise LayoutError(f"finger width {self.width} nm is under {CONT + 2 * ENCLOSE} nm, too narrow for its contacts")
        if self.width > MAX_FINGER:
            raise LayoutError(f"finger width {self.width} nm is over {MAX_FINGER} nm, too far from the ptap strip (LU.b)")
        if self.bus < VIA_ROW + 2 * VIA_PAD:
            raise LayoutError(f"bus height {self.bus} nm is under {VIA_ROW + 2 * VIA_PAD} nm, too low for its vias")
        self.resistor.check()
        if self.column_height() > self.gate_bus_height:
            raise LayoutError(f"{self.resistors} resistors of {self.resistor_length} nm need {self.column_height()} nm, "
                              f"over the row's gate bus of {self.gate_bus_height} nm")

    # VALUES

    def gates(self):
        return [f"g{row + 1}" for row in range(self.rows)]

    def nominal_ohms(self):
        """The rppd of every row in parallel, which is most of the series resistance."""
        return self.resistor.nominal_ohms() / (self.rows * self.resistors)

    def schematic_values(self):
        return dict(
            name=self.name,
            ports=self.ports,
            gates=self.gates(),
            rows=self.rows,
            fingers=self.fingers,
            resistors=self.resistors,
            finger_um=f"{self.width / 1000:g}",
            width_um=f"{self.width * self.fingers / 1000:g}",
            length_um=f"{self.length / 1000:g}",
            resistor_width_um=f"{self.resistor_width / 1000:g}",
            resistor_length_um=f"{self.resistor_length / 1000:g}",
        )

    # PLACES

    def row_length(self):
        """Length of the active area of one half of a row."""
        return self.fingers // 2 * self.pitch + 2 * (CONT + ENCLOSE) - CONT

    def body(self):
        """The x span of the rppd bodies, in the middle of the cell."""
        left = EDGE + self.row_length() + FIELD + EXT_ENC
        return left, left + self.resistor_width

    def halves(self):
        """The left edges of the active areas of the two halves of every row."""
        return EDGE, self.body()[1] + EXT_ENC + FIELD

    def row_base(self, row):
        """The bottom edge of the active area of a row."""
        return self.bus + BUS_GAP - BAR_BOTTOM + row * self.row_pitch

    def extent(self):
        """Width and height of the cell, whose lower left corner is at the origin."""
        top_tap = self.row_base(self.rows - 1) + self.width + TAP_GAP + TAP
        return self.halves()[1] + self.row_length() + EDGE, top_tap + BUS_GAP + self.bus

    def column(self, row):
        """The resistor column of a row: the y spans of its bodies, and of each pad its net, its y span and the bottom
        edge of its row of contacts. The column sits in the middle of the row's gate bus."""
        y = self.row_base(row) + BAR_BOTTOM + (self.gate_bus_height - self.column_height()) // 2
        y -= y % tech.GRID
        bodies = []
        pads = [("gate", y, y + HEAD, y + HEAD - CONT_FROM_BODY - CONT)]
        y += HEAD
        for index in range(self.resistors):
            bodies.append((y, y + self.resistor_length))
            y += self.resistor_length
            height = PAD if index < self.resistors - 1 else HEAD
            pads.append(("VDD" if index % 2 == 0 else "gate", y, y + height, y + CONT_FROM_BODY))
            y += height
        return bodies, pads

    def spine(self):
        """The VDD spine on Metal3 and Metal4, over the resistor column's EXTBlock from the first row's gate bar to the
        top of the VDD bus, in the cell's coordinates. A block may strap it from above."""
        body = self.body()
        top = self.extent()[1]
        return Box("m4", body[0] - EXT_ENC, self.row_base(0) + BAR_BOTTOM, body[1] + EXT_ENC, top)

    # DRAWING

    def draw(self):
        self.check()
        cell = Cell(self.name)
        right, top = self.extent()
        body = self.body()
        taps = []

        for row in range(self.rows):
            y = self.row_base(row)
            for left in self.halves():
                self._half(cell, left, y)
            taps.append((y + self.width + TAP_GAP, y + self.width + TAP_GAP + TAP))
            self._column(cell, row, right)

        # IMPLANT BLOCK OVER THE RESISTORS, WHICH MAGIC DOES NOT WRITE
        block = (body[0] - EXT_ENC, body[1] + EXT_ENC)
        low = self.column(0)[1][0][1] - EXT_ENC
        high = self.column(self.rows - 1)[1][-1][2] + EXT_ENC
        cell.gds_paint("EXTBlock", block[0], low, block[1], high)

        # VSS STRAPS FROM EVERY PTAP STRIP DOWN TO THE VSS BUS
        span = self.row_length()
        count = max(1, span // STRAP_PITCH)
        strap = min(STRAP, span)
        for left in self.halves():
            for index in range(count):
                x = left + span * (2 * index + 1) // (2 * count) - strap // 2
                x -= x % tech.GRID
                cell.paint("m3", x, 0, x + strap, taps[-1][1])
                for tap in taps:
                    cell.paint("m2", x, tap[0], x + strap, tap[1])
                    for via in ("via1", "via2"):
                        cell.paint(via, x + VIA_PAD, tap[0] + VIA_PAD, x + strap - VIA_PAD, tap[1] - VIA_PAD)

        # BUSES AND VDD SPINE
        # The spine runs down the resistor column on Metal3 and Metal4, as wide as its EXTBlock, under the middle of
        # the VDD bus where Magic puts the port. It takes the VDD islands through their Via2.
        vdd = (top - self.bus, top)
        spine = self.spine()
        self._stack(cell, 0, 0, right, self.bus)
        self._stack(cell, 0, vdd[0], right, vdd[1])
        for layer in ("m3", "m4"):
            cell.paint(layer, spine.x1, spine.y1, spine.x2, spine.y2)
        middle = (spine.x1 + spine.x2) // 2
        middle -= middle % tech.GRID
        cell.paint("via3", middle - VIA_ROW // 2, spine.y1 + VIA_PAD, middle + VIA_ROW // 2, vdd[0])

        cell.label("VDD", "m2", 0, vdd[0], right, vdd[1])
        cell.label("VSS", "m2", 0, 0, right, self.bus)
        return cell

    def _half(self, cell, left, y):
        """One half of a row, with its gate bar under the gate bus."""
        w = self.width
        active_right = left + self.row_length()
        end = CONT_GATE + CONT + ENCLOSE
        gates = [left + end + i * self.pitch for i in range(self.fingers // 2)]
        columns = [left + end - CONT_GATE - CONT // 2 + j * self.pitch for j in range(self.fingers // 2 + 1)]
        bar = (gates[0], gates[-1] + self.length)

        # ACTIVE AND FINGERS
        cell.paint("ndiff", left, y, active_right, y + w)
        for x in gates:
            cell.paint("poly", x, y + BAR_BOTTOM, x + self.length, y + w + ENDCAP)

        # GATE BAR
        cell.paint("poly", bar[0], y + BAR_BOTTOM, bar[1], y - ENDCAP)
        cell.paint("pc", bar[0] + POLY_ENC, y + BAR_BOTTOM + POLY_ENC, bar[1] - POLY_ENC, y - ENDCAP - POLY_ENC)
        cell.paint("m1", bar[0], y + BAR_BOTTOM, bar[1], y - ENDCAP)
        cell.paint("via1", bar[0] + VIA_ENDCAP, y + BAR_BOTTOM + VIA_ENDCAP, bar[1] - VIA_ENDCAP,
                   y - ENDCAP - VIA_ENDCAP)

        # SOURCE AND DRAIN COLUMNS, UP TO THE PTAP STRIP
        tap = (y + w + TAP_GAP, y + w + TAP_GAP + TAP)
        for x in columns:
            cell.paint("ndc", x - CONT // 2, y + ENCLOSE, x + CONT // 2, y + w - ENCLOSE)
            cell.paint("m1", x - CONT // 2, y + ENCLOSE - M1_ENDCAP, x + CONT // 2, tap[0])
        cell.paint("ptap", left, tap[0], active_right, tap[1])
        cell.paint("ptapc", left + ENCLOSE, tap[0] + ENCLOSE, active_right - ENCLOSE, tap[1] - ENCLOSE)
        cell.paint("m1", left, tap[0], active_right, tap[1])

    def _column(self, cell, row, right):
        """The row's resistor column and its gate bus, which covers the row but for an island around each VDD pad."""
        x1, x2 = self.body()
        bodies, pads = self.column(row)
        bus = (self.row_base(row) + BAR_BOTTOM, self.row_base(row) + self.width + GATE_BUS_TOP)

        # BODIES AND PADS
        for low, high in bodies:
            cell.paint("rppd", x1, low, x2, high)
        holes = []
        for net, low, high, y in pads:
            cell.paint("poly", x1, low, x2, high)
            cell.paint("pc", x1 + POLY_ENC, y, x2 - POLY_ENC, y + CONT)
            metal = (x1 + POLY_ENC - M1_ENDCAP, y - M1_ENDCAP, x2 - POLY_ENC + M1_ENDCAP, y + CONT + M1_ENDCAP)
            cell.paint("m1", *metal)
            # the cut sits 30 nm inside the Metal1 along the pad and takes its 50 nm endcaps at the ends
            cell.paint("via1", metal[0] + M1_ENDCAP, metal[1] + 30, metal[2] - M1_ENDCAP, metal[3] - 30)

            # VDD ISLAND, UP TO THE SPINE
            if net == "VDD":
                middle = y + CONT // 2
                island = (middle - ISLAND // 2, middle + ISLAND // 2)
                cell.paint("m2", x1, island[0], x2, island[1])
                cell.paint("via2", x1 + VIA_PAD, island[0] + VIA_PAD, x2 - VIA_PAD, island[1] - VIA_PAD)
                holes.append((island[0] - WIDE_SPACE, island[1] + WIDE_SPACE))

        # GATE BUS
        cell.paint("m2", EDGE, bus[0], x1 - WIDE_SPACE, bus[1])
        cell.paint("m2", x2 + WIDE_SPACE, bus[0], right - EDGE, bus[1])
        edges = [bus[0]] + [y for hole in holes for y in hole] + [bus[1]]
        for low, high in zip(edges[::2], edges[1::2]):
            cell.paint("m2", x1 - WIDE_SPACE, low, x2 + WIDE_SPACE, high)

    def _stack(self, cell, x1, y1, x2, y2):
        """A line on Metal2, Metal3 and Metal4, joined by a row of via areas along it."""
        for layer in ("m2", "m3", "m4"):
            cell.paint(layer, x1, y1, x2, y2)
        middle = (y1 + y2) // 2
        for via in ("via2", "via3"):
            cell.paint(via, x1 + VIA_PAD, middle - VIA_ROW // 2, x2 - VIA_PAD, middle + VIA_ROW // 2)
