from dataclasses import dataclass

from locwell import tech
from locwell.magic import Cell, LayoutError, check_count, check_nm

SPACE = 1200          # MIM to MIM
TAB = 1500            # Metal5 below the plate for the bottom-plate port


@dataclass(frozen=True)
class CapCmimArray:
    width: int        # per unit, nm
    length: int
    rows: int
    columns: int
    space: int = SPACE

    template = "cap_cmim_array.spice.j2"

    @property
    def name(self):
        size = f"w{tech.size_text(self.width)}_l{tech.size_text(self.length)}"
        return f"cmim_{size}_{self.rows}x{self.columns}"

    @property
    def ports(self):
        return ["PLUS", "MINUS"]

    @property
    def units(self):
        return self.rows * self.columns

    def check(self):
        check_count("row count", self.rows)
        check_count("column count", self.columns)
        for what, value in (("width", self.width), ("length", self.length), ("space", self.space)):
            check_nm(f"capacitor {what}", value)
        if min(self.width, self.length) < tech.rule("mim_width"):
            raise LayoutError(f"MIM unit {self.width} by {self.length} nm is narrower than {tech.rule('mim_width')} nm (MIM.a)")
        area = self.width * self.length
        if area < tech.rule("mim_area_min"):
            raise LayoutError(f"MIM unit area {area / 1e6:g} um2 is under {tech.rule('mim_area_min') / 1e6:g} um2 (MIM.f)")
        if area > tech.rule("mim_area_max"):
            raise LayoutError(f"MIM unit area {area / 1e6:g} um2 is over {tech.rule('mim_area_max') / 1e6:g} um2 (MIM.g)")
        if self.space < tech.rule("mim_space"):
            raise LayoutError(f"MIM space {self.space} nm is under {tech.rule('mim_space')} nm (MIM.b)")
        plate = min(self.extent())
        if plate < tech.rule("topmetal1_width"):
            raise LayoutError(f"the TopMetal1 plate over the grid is {plate} nm wide, under "
                              f"{tech.rule('topmetal1_width')} nm (TM1.a)")

    def extent(self):
        """Width and height of the grid of units."""
        return (self.columns * self.width + (self.columns - 1) * self.space,
                self.rows * self.length + (self.rows - 1) * self.space)

    # VALUES

    def nominal_ff(self, area=tech.CMIM_AREA, perimeter=tech.CMIM_PERIMETER):
        w, l = self.width / 1000, self.length / 1000
        return self.units * (area * w * l + perimeter * 2 * (w + l))

    def schematic_values(self):
        return dict(
            name=self.name,
            ports=self.ports,
            units=self.units,
            rows=self.rows,
            columns=self.columns,
            width_um=f"{self.width / 1000:g}",
            length_um=f"{self.length / 1000:g}",
        )

    # DRAWING

    def draw(self):
        self.check()
        cell = Cell(self.name)
        pitch_x = self.width + self.space
        pitch_y = self.length + self.space
        right, top = self.extent()
        enclose = tech.rule("mim_metal5_enclose")

        # BOTTOM PLATE
        plate = (-enclose, -enclose - TAB, right + enclose, top + enclose)
        cell.paint("m5", *plate)

        # TOP PLATE
        cell.paint("m6", 0, 0, right, top)

        # UNITS
        for row in range(self.rows):
            for column in range(self.columns):
                x, y = column * pitch_x, row * pitch_y
                cell.paint("mimcap", x, y, x + self.width, y + self.length)
                cell.paint("mimcc", x, y, x + self.width, y + self.length)

        cell.label("PLUS", "m6", 0, 0, right, top)
        cell.label("MINUS", "m5", plate[0], plate[1], plate[2], plate[1] + TAB)
        return cell
