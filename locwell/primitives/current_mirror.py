import math
from dataclasses import dataclass
from fractions import Fraction

from locwell import tech
from locwell.magic import LayoutError
from locwell.primitives.rf_transistor import RfTransistor


@dataclass(frozen=True)
class CurrentMirror:
    polarity: str     # "n" or "p"
    width: int        # per finger, nm
    length: int
    ref_fingers: int
    ratio: int | Fraction = 1

    template = "current_mirror.spice.j2"

    @property
    def name(self):
        ratio = f"{float(self.ratio):g}".replace(".", "p")
        return (f"mirror_{self.polarity}mos_w{tech.size_text(self.width)}_l{tech.size_text(self.length)}"
                f"_nf{self.ref_fingers}_x{ratio}")

    @property
    def ports(self):
        return ["OUT", "REF", "S", "B"]

    @property
    def out_fingers(self):
        return self.ref_fingers * Fraction(self.ratio)

    @property
    def grid(self):
        return RfTransistor(self.polarity, self.width, self.ref_fingers + int(self.out_fingers), self.length,
                            dummies=True)

    def check(self):
        if not isinstance(self.ref_fingers, int) or isinstance(self.ref_fingers, bool) or self.ref_fingers < 2:
            raise LayoutError(f"reference finger count must be an integer of at least 2, not {self.ref_fingers!r}")
        if self.ref_fingers % 2:
            raise LayoutError(f"reference finger count {self.ref_fingers} is odd; each pair of fingers shares a drain")
        if not isinstance(self.ratio, (int, Fraction)) or isinstance(self.ratio, bool) or self.ratio <= 0:
            raise LayoutError(f"ratio must be a positive integer or fraction, not {self.ratio!r}")
        out = self.out_fingers
        if out.denominator != 1 or out % 2:
            raise LayoutError(f"ratio {self.ratio} gives {out} output fingers for {self.ref_fingers} reference "
                              f"fingers; the grid needs an even whole number")
        self.grid.check()

    # FINGER PATTERN

    def pattern(self):
        """R or O for each pair of fingers, left to right. The reference pairs are spread evenly and placed
        mirror-symmetric about the middle of the row wherever the counts allow it."""
        self.check()
        ref_pairs = self.ref_fingers // 2
        total = ref_pairs + int(self.out_fingers) // 2
        centre = Fraction(total - 1, 2)
        chosen = set()
        for i in range(ref_pairs):
            ideal = (i + Fraction(1, 2)) * total / ref_pairs - Fraction(1, 2)
            low = math.floor(ideal)
            if ideal - low == Fraction(1, 2):
                chosen.add(low + 1 if ideal < centre else low)    # a tie goes toward the middle
            else:
                chosen.add(round(ideal))
        return ["R" if k in chosen else "O" for k in range(total)]

    def roles(self):
        roles = ["S"]
        for pair in self.pattern():
            roles += ["G" if pair == "R" else "D", "S"]
        return roles

    # VALUES

    def schematic_values(self):
        self.check()
        return dict(
            name=self.name,
            ports=self.ports,
            device=self.grid.device,
            ref_fingers=self.ref_fingers,
            out_fingers=int(self.out_fingers),
            ref_um=f"{self.width * self.ref_fingers / 1000:g}",
            out_um=f"{self.width * int(self.out_fingers) / 1000:g}",
            length_um=f"{self.length / 1000:g}",
            finger_um=f"{self.width / 1000:g}",
        )

    def extracted_values(self):
        return self.grid.extracted_values()

    # DRAWING

    def draw(self):
        names = {"D": "OUT", "G": "REF", "S": "S", "B": "B"}
        return self.grid.draw_grid(self.name, self.roles(), names)
