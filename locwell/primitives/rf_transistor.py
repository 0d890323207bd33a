import math
from dataclasses import dataclass

from locwell import tech
from locwell.magic import Cell, LayoutError

CONT = tech.rule("cont_size")
ENCLOSE = tech.rule("active_enclose_cont")
CONT_GATE = tech.rule("diffcont_space_gate")
ENDCAP = tech.rule("poly_endcap")
POLY_ENC = tech.rule("poly_enclose_cont")
M1_ENDCAP = tech.rule("m1_endcap_cont")
VIA_ENDCAP = tech.rule("via1_endcap")
VIA = tech.rule("via1_drawn")
VIA_SPACE = 210       # Magic's Via1 cut pitch less the drawn cut
M1_SPACE = tech.rule("m1_space")

COLUMN = 240          # Metal1 and Metal2 width over each source or drain column
BAR = CONT + 2 * POLY_ENC
STRAP = 240           # Metal1 gate strap at each side
STRAP_GAP = 240
BUS_GAP = 300         # Metal2 bus clear of the gate bar below it
TAP_GAP = 400
SIDE = 20             # Metal1 past a row of contacts across its width
MIN_BUS = 300         # a dummy's via sits inside the source bus with its endcap
DUMMY_PAD = 300
END_CUTS = 2          # Via1 cuts at the bus end of each source and drain column

# The dummy's poly contact sits so that its Metal1 pad keeps M1.b to the bottom gate bar.
DUMMY_PC = -ENDCAP - BAR + POLY_ENC - SIDE - M1_SPACE - M1_ENDCAP - CONT

# A finger must hold its via column, and its Metal1 column must meet the Metal1 area rule.
_column = math.ceil(tech.rule("m1_area") / COLUMN) - 2 * M1_ENDCAP + 2 * ENCLOSE
MIN_FINGER = max(VIA + 2 * ENCLOSE, math.ceil(_column / 10) * 10)

PORT_NAMES = {"D": "D", "G": "G", "S": "S", "B": "B"}


@dataclass(frozen=True)
class RfTransistor:
    polarity: str     # "n" or "p"
    width: int        # per finger, nm
    fingers: int
    length: int = tech.rule("gate_length")
    dummies: bool = False
    tap: bool = True
    bus: int = 500    # source and drain bus width, nm

    template = "rf_transistor.spice.j2"

    @property
    def name(self):
        length = "" if self.length == tech.rule("gate_length") else f"_l{tech.size_text(self.length)}"
        return f"rf_{self.polarity}mos_w{tech.size_text(self.width)}{length}_nf{self.fingers}"

    @property
    def device(self):
        return f"sg13_lv_{self.polarity}mos"

    @property
    def ports(self):
        return ["D", "G", "S", "B"]

    def schematic_values(self):
        return dict(
            name=self.name,
            ports=self.ports,
            bulk=self.ports[3],
            device=self.device,
            fingers=self.fingers,
            finger_um=f"{self.width / 1000:g}",
            width_um=f"{self.width * self.fingers / 1000:g}",
            length_um=f"{self.length / 1000:g}",
        )

    def extracted_values(self):
        """Each finger as Magic's extraction writes it: a device of one finger's width that takes half of each
        diffusion it shares, with the kit's post-layout switch."""
        return finger_diffusion(self.width, self.pitch - self.length)

    @property
    def pitch(self):
        return self.length + 2 * CONT_GATE + CONT

    def check(self):
        if self.polarity not in ("n", "p"):
            raise LayoutError(f"polarity must be 'n' or 'p', not {self.polarity!r}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise LayoutError(f"finger count must be a positive integer, not {self.fingers!r}")
        check_finger(self.width)
        if self.width < MIN_FINGER:
            raise LayoutError(f"finger width {self.width} nm is under {MIN_FINGER} nm, too narrow for its via column and Metal1 area")
        if self.length < tech.rule("gate_length") or self.length % 10:
            raise LayoutError(f"gate length {self.length} nm must be at least 130 nm and a multiple of 10 nm (Gat.a1)")
        if self.bus < MIN_BUS or self.bus % (2 * tech.GRID):
            raise LayoutError(f"bus width {self.bus} nm must be at least {MIN_BUS} nm and a multiple of 10 nm")

    def draw(self):
        return self.draw_grid(self.name, ["S" if j % 2 == 0 else "D" for j in range(self.fingers + 1)])

    def draw_grid(self, name, roles, names=PORT_NAMES):
        """Draws the finger row. roles gives each source or drain column its net: S runs down to the source bus,
        D up to the drain bus and G up onto the upper gate bar."""
        self.check()
        if len(roles) != self.fingers + 1 or set(roles) - {"S", "D", "G"}:
            raise LayoutError(f"{name}: {self.fingers} fingers need {self.fingers + 1} column roles of S, D or G, not {roles!r}")
        cell = Cell(name)
        n = self.fingers
        w = self.width
        length = self.length
        end = CONT_GATE + CONT + ENCLOSE
        diff = "ndiff" if self.polarity == "n" else "pdiff"
        diffc = "ndc" if self.polarity == "n" else "pdc"
        gates = [end + i * self.pitch for i in range(n)]
        columns = [end - CONT_GATE - CONT // 2 + j * self.pitch for j in range(n + 1)]
        active_right = gates[-1] + length + end

        # ACTIVE AND FINGERS
        cell.paint(diff, 0, 0, active_right, w)

        # GATE BARS
        # The fingers are contacted from the source side alone, unless a column ties its drain to the gate. A bar
        # beside the drain bus couples gate to drain, which the LNA's input stage and load multiply. One-sided
        # fingers have four times the poly resistance of two-sided ones, which the kit's extraction leaves out.
        upper = "G" in roles
        for x in gates:
            cell.paint("poly", x, -ENDCAP - BAR, x + length, w + ENDCAP + (BAR if upper else 0))
        pc_left = gates[0] + length // 2 - CONT // 2
        pc_right = gates[-1] + length // 2 + CONT // 2
        strap_left = columns[0] - COLUMN // 2 - STRAP_GAP - STRAP
        strap_right = columns[-1] + COLUMN // 2 + STRAP_GAP + STRAP
        bars = []
        for y0, drawn in ((w + ENDCAP, upper), (-ENDCAP - BAR, True)):
            bar = (y0 + POLY_ENC - SIDE, y0 + POLY_ENC + CONT + SIDE)
            bars.append(bar)
            if not drawn:
                continue
            cell.paint("poly", pc_left - POLY_ENC, y0, pc_right + POLY_ENC, y0 + BAR)
            cell.paint("pc", pc_left, y0 + POLY_ENC, pc_right, y0 + POLY_ENC + CONT)
            cell.paint("m1", strap_left, bar[0], strap_right, bar[1])
        top_bar, bottom_bar = bars
        for x in (strap_left, strap_right - STRAP):
            cell.paint("m1", x, bottom_bar[0], x + STRAP, top_bar[1])

        # SOURCE AND DRAIN COLUMNS
        drain_bus = (w + ENDCAP + BAR + BUS_GAP, w + ENDCAP + BAR + BUS_GAP + self.bus)
        source_bus = (-ENDCAP - BAR - BUS_GAP - self.bus, -ENDCAP - BAR - BUS_GAP)
        half = COLUMN // 2
        # Metal2 covers a column only over its vias, at the end that faces its bus, so that a source and a drain
        # column face each other on Metal1 alone along the finger.
        reach = min(END_CUTS * VIA + (END_CUTS - 1) * VIA_SPACE, w - 2 * ENCLOSE)
        for j, x in enumerate(columns):
            cell.paint(diffc, x - CONT // 2, ENCLOSE, x + CONT // 2, w - ENCLOSE)
            # Beyond its vias a column narrows to the contact's width, which Metal1 may enclose flush (M1.c).
            cell.paint("m1", x - CONT // 2, ENCLOSE - M1_ENDCAP, x + CONT // 2, w - ENCLOSE + M1_ENDCAP)
            if roles[j] == "S":
                cell.paint("m1", x - half, ENCLOSE - M1_ENDCAP, x + half, ENCLOSE + reach + VIA_ENDCAP)
                cell.paint("via1", x - VIA // 2, ENCLOSE, x + VIA // 2, ENCLOSE + reach)
                cell.paint("m2", x - half, source_bus[0], x + half, ENCLOSE + reach + VIA_ENDCAP)
            elif roles[j] == "D":
                cell.paint("m1", x - half, w - ENCLOSE - reach - VIA_ENDCAP, x + half, w - ENCLOSE + M1_ENDCAP)
                cell.paint("via1", x - VIA // 2, w - ENCLOSE - reach, x + VIA // 2, w - ENCLOSE)
                cell.paint("m2", x - half, w - ENCLOSE - reach - VIA_ENDCAP, x + half, drain_bus[1])
            else:
                cell.paint("m1", x - half, ENCLOSE - M1_ENDCAP, x + half, w - ENCLOSE + M1_ENDCAP)
                cell.paint("via1", x - VIA // 2, ENCLOSE, x + VIA // 2, w - ENCLOSE)
                # The bar is exactly one via high, so a pad gives the cut its endcap. The pad is wider than the
                # via too, because a notch at a cut corner breaks V1.c.
                cell.paint("m1", x - VIA // 2 - VIA_ENDCAP, top_bar[0] - VIA_ENDCAP,
                           x + VIA // 2 + VIA_ENDCAP, top_bar[1] + VIA_ENDCAP)
                cell.paint("via1", x - VIA // 2, top_bar[0], x + VIA // 2, top_bar[1])
                cell.paint("m2", x - half, ENCLOSE - VIA_ENDCAP, x + half, top_bar[1] + VIA_ENDCAP)

        bus_left = columns[0] - half
        bus_right = columns[-1] + half

        # DUMMY POLY, TIED TO THE SOURCE BUS
        if self.dummies:
            gap = tech.rule("poly_space_active")
            middle = (source_bus[0] + source_bus[1]) // 2
            for x in (-gap - length, active_right + gap):
                centre = x + length // 2
                cell.paint("poly", x, DUMMY_PC - POLY_ENC, x + length, w + ENDCAP)
                cell.paint("poly", centre - DUMMY_PAD // 2, DUMMY_PC - POLY_ENC,
                           centre + DUMMY_PAD // 2, DUMMY_PC + CONT + POLY_ENC)
                cell.paint("pc", centre - CONT // 2, DUMMY_PC, centre + CONT // 2, DUMMY_PC + CONT)
                cell.paint("m1", centre - DUMMY_PAD // 2, middle - VIA // 2 - VIA_ENDCAP,
                           centre + DUMMY_PAD // 2, DUMMY_PC + CONT + M1_ENDCAP)
                cell.paint("via1", centre - VIA // 2, middle - VIA // 2, centre + VIA // 2, middle + VIA // 2)
                bus_left = min(bus_left, centre - DUMMY_PAD // 2)
                bus_right = max(bus_right, centre + DUMMY_PAD // 2)

        cell.paint("m2", bus_left, source_bus[0], bus_right, source_bus[1])
        cell.paint("m2", columns[0] - half, drain_bus[0], columns[-1] + half, drain_bus[1])

        # BULK TIE
        tie = None
        if self.tap:
            tie = self._draw_tap(cell, min(bus_left, strap_left), max(bus_right, strap_right), source_bus[0])
        elif self.polarity == "p":
            self._draw_well(cell)

        # PORTS
        if "D" in roles:
            cell.label(names["D"], "m2", columns[0] - half, drain_bus[0], columns[-1] + half, drain_bus[1])
        cell.label(names["G"], "m1", strap_left, bottom_bar[0], strap_left + STRAP, top_bar[1])
        cell.label(names["S"], "m2", bus_left, source_bus[0], bus_right, source_bus[1])
        if tie:
            cell.label(names["B"], "m1", *tie)
        return cell

    def _draw_tap(self, cell, left, right, bus_bottom):
        height = 300 if self.polarity == "n" else tech.rule("ntap_width")
        top = bus_bottom - TAP_GAP
        metal = draw_tap_strip(cell, "ptap" if self.polarity == "n" else "ntap", left, right, top, height)
        if self.polarity == "p":
            self._draw_well(cell)
        return metal

    def _draw_well(self, cell):
        x1, y1, x2, y2 = cell.bbox(["pdiff", "poly", "ntap"])
        margin = tech.rule("nwell_enclose_pdiff")
        cell.paint("nwell", x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def draw_tap_strip(cell, tap, left, right, top, height):
    """A ptap or ntap strip with one row of contacts under Metal1; returns the Metal1 box."""
    cell.paint(tap, left, top - height, right, top)
    middle = top - height // 2
    cell.paint(tap + "c", left + ENCLOSE, middle - CONT // 2, right - ENCLOSE, middle + CONT // 2)
    metal = (left + ENCLOSE - M1_ENDCAP, middle - CONT // 2 - SIDE, right - ENCLOSE + M1_ENDCAP, middle + CONT // 2 + SIDE)
    cell.paint("m1", *metal)
    return metal


def finger_diffusion(width, spacing):
    """Area in um2 and perimeter in um of the diffusion on one side of a finger, which shares the spacing between
    two gates with its neighbour. The perimeter leaves out the edge along the gate, as Magic counts it."""
    side = spacing / 2 / 1000
    finger = width / 1000
    return dict(area=f"{finger * side:.6g}", perimeter=f"{finger + 2 * side:.6g}")


def check_finger(width):
    if not isinstance(width, int) or width <= 0:
        raise LayoutError(f"finger width must be a positive whole number of nm, not {width!r}")
    if not tech.finger_width_ok(width):
        raise LayoutError(f"finger width {width} nm is under 300 nm and not a multiple of 10 nm")
