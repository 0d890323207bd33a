from dataclasses import dataclass

from locwell import tech
from locwell.magic import Cell, LayoutError, check_count, check_nm
from locwell.primitives.rf_transistor import draw_tap_strip

CONT = tech.rule("cont_size")
POLY_ENC = tech.rule("poly_enclose_cont")
M1_ENDCAP = tech.rule("m1_endcap_cont")
EXT_ENC = tech.rule("rppd_extblock_enclose")

# Magic draws SalBlock flush with the body ends, and Rppd.c puts the contacts exactly 0.2 um beyond them.
CONT_FROM_BODY = tech.rule("rppd_salblock_cont")
GAP = 600             # body to body
TAP = 300             # ptap strip height
TAP_SPACE = 1000      # head poly to the ptap strip, clear of EXTB.c with the tap's own pSD

CONNECTIONS = ("series", "parallel")


@dataclass(frozen=True)
class RppdArray:
    width: int        # per unit, nm
    length: int       # body per unit, nm
    units: int
    connection: str = "series"
    gap: int = GAP

    template = "resistor_array.spice.j2"
    device = "rppd"   # the kit's resistor, which is also the body's Magic layer
    width_rule = "rppd_width"
    length_rule = "rppd_length"
    cont_from_body = CONT_FROM_BODY
    sheet = tech.RPPD_SHEET
    head = tech.RPPD_HEAD

    @property
    def name(self):
        size = f"w{tech.size_text(self.width)}_l{tech.size_text(self.length)}"
        return f"{self.device}_{size}_{self.connection[0]}{self.units}"

    @property
    def ports(self):
        return ["PLUS", "MINUS", "VSS"]

    @property
    def pitch(self):
        return self.width + self.gap

    def check(self):
        if self.connection not in CONNECTIONS:
            raise LayoutError(f"connection must be 'series' or 'parallel', not {self.connection!r}")
        check_count("unit count", self.units)
        for what, value in (("width", self.width), ("length", self.length), ("gap", self.gap)):
            check_nm(f"resistor {what}", value)
        # The body itself is held to the length rule, as Magic's deck holds it, which for rppd is stricter than the
        # SalBlock length of Rppd.e.
        for what, value, key in (("width", self.width, self.width_rule), ("length", self.length, self.length_rule)):
            if value < tech.rule(key):
                raise LayoutError(f"resistor {what} {value} nm is under {tech.rule(key)} nm ({tech.RULES[key].name})")
        if self.gap < tech.rule("poly_space"):
            raise LayoutError(f"unit gap {self.gap} nm is under the GatPoly space of {tech.rule('poly_space')} nm (Gat.b)")

    # VALUES

    def nodes(self):
        """Terminal nets of each active unit, from PLUS to MINUS."""
        if self.connection == "parallel":
            return [("PLUS", "MINUS")] * self.units
        names = ["PLUS"] + [f"n{i}" for i in range(1, self.units)] + ["MINUS"]
        return list(zip(names, names[1:]))

    def nominal_ohms(self):
        unit = self.sheet * self.length / self.width + 2 * self.head / (self.width / 1000)
        return unit * self.units if self.connection == "series" else unit / self.units

    def schematic_values(self):
        return dict(
            name=self.name,
            device=self.device,
            ports=self.ports,
            resistors=self.nodes(),
            dummies=2,
            units=self.units,
            connection=self.connection,
            width_um=f"{self.width / 1000:g}",
            length_um=f"{self.length / 1000:g}",
        )

    # DRAWING

    def draw(self):
        self.check()
        cell = Cell(self.name)
        w = self.width
        length = self.length
        xs = [i * self.pitch for i in range(self.units + 2)]
        dummies = (xs[0], xs[-1])
        active = xs[1:-1]

        # BODIES AND HEADS
        heads = {}
        head = self.cont_from_body + CONT + POLY_ENC
        for x in xs:
            cell.paint(self.device, x, 0, x + w, length)
            cell.paint("poly", x, -head, x + w, 0)
            cell.paint("poly", x, length, x + w, length + head)
            for end, y in (("bottom", -self.cont_from_body - CONT), ("top", length + self.cont_from_body)):
                cell.paint("pc", x + POLY_ENC, y, x + w - POLY_ENC, y + CONT)
                metal = (x + POLY_ENC - M1_ENDCAP, y - M1_ENDCAP, x + w - POLY_ENC + M1_ENDCAP, y + CONT + M1_ENDCAP)
                cell.paint("m1", *metal)
                heads[x, end] = metal

        # IMPLANT BLOCK OVER ALL POLY, WHICH MAGIC DOES NOT WRITE FOR RPPD
        cell.gds_paint("EXTBlock", xs[0] - EXT_ENC, -head - EXT_ENC, xs[-1] + w + EXT_ENC, length + head + EXT_ENC)

        # SUBSTRATE TIE
        tap_top = -head - TAP_SPACE
        tie = draw_tap_strip(cell, "ptap", xs[0], xs[-1] + w, tap_top, TAP)

        # DUMMIES, BOTH HEADS ON THE TIE
        for x in dummies:
            top = heads[x, "top"]
            cell.paint("m1", top[0], tie[1], top[2], top[3])

        # CONNECTIONS
        if self.connection == "parallel":
            for end, port in (("top", "PLUS"), ("bottom", "MINUS")):
                first, last = heads[active[0], end], heads[active[-1], end]
                bar = (first[0], first[1], last[2], last[3])
                cell.paint("m1", *bar)
                cell.label(port, "m1", *bar)
        else:
            for k in range(self.units - 1):
                end = "top" if k % 2 == 0 else "bottom"
                a, b = heads[active[k], end], heads[active[k + 1], end]
                cell.paint("m1", a[0], a[1], b[2], b[3])
            cell.label("PLUS", "m1", *heads[active[0], "bottom"])
            free = "top" if self.units % 2 else "bottom"
            cell.label("MINUS", "m1", *heads[active[-1], free])
        cell.label("VSS", "m1", *tie)
        return cell
