from dataclasses import dataclass

from locwell import tech
from locwell.magic import Cell, LayoutError
from locwell.primitives.guard_ring import CLEARANCE, draw_ring
from locwell.primitives.rf_transistor import check_finger, finger_diffusion

CONT = tech.rule("cont_size")
ENCLOSE = tech.rule("active_enclose_cont")
CONT_GATE = tech.rule("diffcont_space_gate")
POLY_ENC = tech.rule("poly_enclose_cont")
ENDCAP = tech.rule("poly_endcap")
M1_ENDCAP = tech.rule("m1_endcap_cont")
VIA = tech.rule("via1_drawn")
VIA_ENDCAP = tech.rule("via1_endcap")

COLUMN = 240          # Metal1 and Metal2 over a source or drain column at its vias
BAR = CONT + 2 * POLY_ENC
BAR_GAP = 140         # poly bar to active, so that its contact's Metal1 keeps M1.b to the drain column
RISER = CONT + 2 * M1_ENDCAP
DUMMY_PAD = 300
BUS = 400             # Metal2 drain and gate buses
NEAR = 600            # active to the drain bus on each side
BUS_SPACE = tech.rule("m2_space_wide")   # between buses, and between the far buses of two rows
SOURCE_BUS = 600      # Metal3 over the middle of the row
SOURCE_PAD = 700      # Metal2 under the source vias, long enough for M2.d
STRAP = 400           # Metal3 straps that join the rows of a two-row pair
STRAP_PITCH = 700
STRAP_GAP = 300

# Straps of a two-row pair: net, side and place counted outward from the rows. Turned by 180 degrees with A and B
# exchanged, the drawing lands on itself, so each drain and each gate has the other's wiring.
STRAPS = [
    ("S", "left", 0), ("S", "right", 0),
    ("DA", "left", 1), ("GB", "left", 2),
    ("DB", "right", 1), ("GA", "right", 2),
]


@dataclass(frozen=True)
class DiffPair:
    polarity: str     # "n" or "p"
    width: int        # per finger, nm
    length: int
    rows: tuple       # unit patterns, top row first, such as ("ABBA", "BAAB")

    template = "diff_pair.spice.j2"

    @property
    def name(self):
        pattern = "_".join(row.lower() for row in self.rows)
        return f"pair_{self.polarity}mos_w{tech.size_text(self.width)}_l{tech.size_text(self.length)}_{pattern}"

    @property
    def device(self):
        return f"sg13_lv_{self.polarity}mos"

    @property
    def supply(self):
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", self.supply]

    @property
    def fingers(self):
        """Fingers of each device, two to a unit."""
        return 2 * sum(row.count("A") for row in self.rows)

    def check(self):
        if self.polarity not in ("n", "p"):
            raise LayoutError(f"polarity must be 'n' or 'p', not {self.polarity!r}")
        check_finger(self.width)
        if self.length < tech.rule("gate_length") or self.length % 10:
            raise LayoutError(f"gate length {self.length} nm must be at least 130 nm and a multiple of 10 nm (Gat.a1)")
        if not self.rows or any(not row or set(row) - {"A", "B"} for row in self.rows):
            raise LayoutError(f"rows must be patterns of A and B units, not {self.rows!r}")
        if len({len(row) for row in self.rows}) != 1:
            raise LayoutError(f"rows {self.rows!r} differ in length")
        units = "".join(self.rows)
        if units.count("A") != units.count("B"):
            raise LayoutError(f"rows {self.rows!r} give A and B different unit counts")

    # VALUES

    def schematic_values(self):
        self.check()
        return dict(
            name=self.name,
            ports=self.ports,
            bulk=self.supply,
            device=self.device,
            rows=list(self.rows),
            fingers=self.fingers,
            dummies=2 * len(self.rows),
            finger_um=f"{self.width / 1000:g}",
            width_um=f"{self.width * self.fingers / 1000:g}",
            length_um=f"{self.length / 1000:g}",
        )

    def extracted_values(self):
        return finger_diffusion(self.width, self.pitch - self.length)

    # GEOMETRY

    @property
    def pitch(self):
        return self.length + 2 * CONT_GATE + CONT

    @property
    def side(self):
        """Height of the wiring on each side of a row: the near drain bus, then the far gate bus."""
        return NEAR + BUS + BUS_SPACE + BUS

    @property
    def row_pitch(self):
        return self.width + 2 * self.side + BUS_SPACE

    def columns(self, row):
        """The role of each source or drain column in a row: S, or the drain of A or B. Each unit is S, gate, drain,
        gate, S, and the units and the dummy fingers at the ends abut at their sources."""
        roles = ["S", "S"]
        for unit in row:
            roles += ["D" + unit, "S"]
        return roles + ["S"]

    # DRAWING

    def draw(self):
        self.check()
        cell = Cell(self.name)
        offsets = [-index * self.row_pitch for index in range(len(self.rows))]
        dummies = []
        for index, (row, y0) in enumerate(zip(self.rows, offsets)):
            span, contacts = self._draw_row(cell, row, y0, below=index % 2 == 0)
            dummies += contacts
        if len(self.rows) > 1:
            self._draw_straps(cell, offsets, span)
        ring = self._draw_ring(cell, dummies)
        self._label_ports(cell, offsets[0], span, ring)
        return cell

    def _draw_row(self, cell, row, y0, below=True):
        """One row at height y0, with the dummies' gate ties below it or above it."""
        w = self.width
        diff = "ndiff" if self.polarity == "n" else "pdiff"
        diffc = "ndc" if self.polarity == "n" else "pdc"
        roles = self.columns(row)
        end = CONT_GATE + CONT + ENCLOSE
        columns = [end - CONT_GATE - CONT // 2 + j * self.pitch for j in range(len(roles))]
        gates = [columns[j] + CONT // 2 + CONT_GATE for j in range(len(roles) - 1)]
        right = gates[-1] + self.length + end

        # ACTIVE
        cell.paint(diff, 0, y0, right, y0 + w)

        # FINGERS AND GATE BARS
        # An A unit's fingers join on a poly bar below the row and a B unit's above it, each contacted at the
        # unit's middle, so that each drain leaves the row on the side away from its own gate.
        top_bar = (y0 + w + BAR_GAP, y0 + w + BAR_GAP + BAR)
        bottom_bar = (y0 - BAR_GAP - BAR, y0 - BAR_GAP)
        buses = self._buses(y0)
        for index, unit in enumerate(row):
            first, second = gates[1 + 2 * index], gates[2 + 2 * index]
            bar = bottom_bar if unit == "A" else top_bar
            for x in (first, second):
                cell.paint("poly", x, min(bar[0], y0 - ENDCAP), x + self.length, max(bar[1], y0 + w + ENDCAP))
            cell.paint("poly", first, bar[0], second + self.length, bar[1])
            middle = columns[2 + 2 * index]
            contact = (middle - CONT // 2, bar[0] + POLY_ENC, middle + CONT // 2, bar[0] + POLY_ENC + CONT)
            cell.paint("pc", *contact)
            bus = buses["G" + unit]
            via_y = (bus[0] + bus[1]) // 2 - VIA // 2
            riser = (middle - RISER // 2, min(contact[1] - M1_ENDCAP, via_y - VIA_ENDCAP),
                     middle + RISER // 2, max(contact[3] + M1_ENDCAP, via_y + VIA + VIA_ENDCAP))
            cell.paint("m1", *riser)
            cell.paint("via1", middle - VIA // 2, via_y, middle + VIA // 2, via_y + VIA)

        # DUMMY FINGERS
        # Each ends the row with its gate on the ring's supply, through a Metal1 line out to the ring. The second row
        # of a pair ties its dummies above, so that the half turn holds for them too.
        dummies = []
        bar = bottom_bar if below else top_bar
        for x in (gates[0], gates[-1]):
            centre = x + self.length // 2
            contact = (centre - CONT // 2, bar[0] + POLY_ENC, centre + CONT // 2, bar[0] + POLY_ENC + CONT)
            cell.paint("poly", x, min(bar[0], y0 - ENDCAP), x + self.length, max(bar[1], y0 + w + ENDCAP))
            cell.paint("poly", centre - DUMMY_PAD // 2, bar[0], centre + DUMMY_PAD // 2, bar[1])
            cell.paint("pc", *contact)
            dummies.append(contact)

        # SOURCE AND DRAIN COLUMNS
        middle_y = y0 + w // 2
        for role, x in zip(roles, columns):
            cell.paint(diffc, x - CONT // 2, y0 + ENCLOSE, x + CONT // 2, y0 + w - ENCLOSE)
            cell.paint("m1", x - CONT // 2, y0 + ENCLOSE - M1_ENDCAP, x + CONT // 2, y0 + w - ENCLOSE + M1_ENDCAP)
            half = COLUMN // 2
            if role == "S":
                cell.paint("m1", x - half, middle_y - VIA // 2 - VIA_ENDCAP, x + half, middle_y + VIA // 2 + VIA_ENDCAP)
                cell.paint("via1", x - VIA // 2, middle_y - VIA // 2, x + VIA // 2, middle_y + VIA // 2)
                cell.paint("m2", x - half, middle_y - SOURCE_PAD // 2, x + half, middle_y + SOURCE_PAD // 2)
                cell.paint("via2", x - VIA // 2, middle_y - VIA // 2, x + VIA // 2, middle_y + VIA // 2)
                continue
            # An A drain rises to its bus above the row, a B drain falls to its bus below.
            bus = buses[role]
            if role == "DA":
                via = (y0 + w - ENCLOSE - VIA, y0 + w - ENCLOSE)
                stub = (via[0] - VIA_ENDCAP, bus[1])
            else:
                via = (y0 + ENCLOSE, y0 + ENCLOSE + VIA)
                stub = (bus[0], via[1] + VIA_ENDCAP)
            cell.paint("m1", x - half, via[0] - VIA_ENDCAP, x + half, via[1] + VIA_ENDCAP)
            cell.paint("via1", x - VIA // 2, via[0], x + VIA // 2, via[1])
            cell.paint("m2", x - half, stub[0], x + half, stub[1])

        # BUSES
        span = (columns[0] - COLUMN // 2, columns[-1] + COLUMN // 2)
        for net, (y1, y2) in buses.items():
            cell.paint("m2", span[0], y1, span[1], y2)
        cell.paint("m3", span[0], middle_y - SOURCE_BUS // 2, span[1], middle_y + SOURCE_BUS // 2)
        return span, dummies

    def _buses(self, y0):
        """The Metal2 buses of a row: A's drain and B's gate above it, B's drain and A's gate below."""
        w = self.width
        near = NEAR
        far = NEAR + BUS + BUS_SPACE
        return {
            "DA": (y0 + w + near, y0 + w + near + BUS),
            "GB": (y0 + w + far, y0 + w + far + BUS),
            "DB": (y0 - near - BUS, y0 - near),
            "GA": (y0 - far - BUS, y0 - far),
        }

    def _draw_straps(self, cell, offsets, span):
        """Metal3 straps beside the rows join each net's buses: S on both sides, A's drain and B's gate on the
        left, B's drain and A's gate on the right, so that the two drains and the two gates are wired alike."""
        for net, place, rank in STRAPS:
            if place == "left":
                x2 = span[0] - STRAP_GAP - rank * STRAP_PITCH
                x1 = x2 - STRAP
            else:
                x1 = span[1] + STRAP_GAP + rank * STRAP_PITCH
                x2 = x1 + STRAP
            middle = (x1 + x2) // 2
            if net == "S":
                lines = [(y0 + self.width // 2 - SOURCE_BUS // 2, y0 + self.width // 2 + SOURCE_BUS // 2)
                         for y0 in offsets]
                for y1, y2 in lines:
                    cell.paint("m3", min(x1, span[0]), y1, max(x2, span[1]), y2)
            else:
                lines = [self._buses(y0)[net] for y0 in offsets]
                for y1, y2 in lines:
                    cell.paint("m2", min(x1, span[0]), y1, max(x2, span[1]), y2)
                    centre = (y1 + y2) // 2
                    cell.paint("via2", middle - VIA // 2, centre - VIA // 2, middle + VIA // 2, centre + VIA // 2)
            cell.paint("m3", x1, min(y for y, _ in lines), x2, max(y for _, y in lines))

    def _draw_ring(self, cell, dummies):
        x1, y1, x2, y2 = cell.bbox()
        inner = (x1 - CLEARANCE, y1 - CLEARANCE, x2 + CLEARANCE, y2 + CLEARANCE)
        tap = "ptap" if self.polarity == "n" else "ntap"
        width = 300 if tap == "ptap" else tech.rule("ntap_width")
        metal = draw_ring(cell, inner, tap, width)
        _, _, left, right = metal
        if tap == "ntap":
            margin = tech.rule("nwell_enclose_ntap")
            cell.paint("nwell", inner[0] - width - margin, inner[1] - width - margin,
                       inner[2] + width + margin, inner[3] + width + margin)

        # DUMMY GATE TIES
        middle = (x1 + x2) // 2
        for contact in dummies:
            y_low, y_high = contact[1] - M1_ENDCAP, contact[3] + M1_ENDCAP
            if contact[0] < middle:
                cell.paint("m1", left[0], y_low, contact[2] + M1_ENDCAP, y_high)
            else:
                cell.paint("m1", contact[0] - M1_ENDCAP, y_low, right[2], y_high)
        return metal

    def _label_ports(self, cell, y0, span, ring):
        buses = self._buses(y0)
        for net in ("DA", "DB", "GA", "GB"):
            cell.label(net, "m2", span[0], buses[net][0], span[1], buses[net][1])
        middle = y0 + self.width // 2
        cell.label("S", "m3", span[0], middle - SOURCE_BUS // 2, span[1], middle + SOURCE_BUS // 2)
        cell.label(self.supply, "m1", *ring[0])
