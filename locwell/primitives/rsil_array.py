from dataclasses import dataclass

from locwell import tech
from locwell.primitives.rppd_array import RppdArray


@dataclass(frozen=True)
class RsilArray(RppdArray):
    """Units of the kit's silicided n+ poly resistor, drawn as the rppd array is: equal units in series or parallel
    with a shorted dummy at each end and a ptap strip. The sheet is 7 ohm/sq, so a unit is long and thin."""

    device = "rsil"
    width_rule = "rsil_width"
    length_rule = "rsil_length"
    # The contacts keep the rppd array's 0.2 um from the body, over Rsil.b's 0.12 um, so that both arrays share
    # one head.
    cont_from_body = tech.rule("rppd_salblock_cont")
    sheet = tech.RSIL_SHEET
    head = tech.RSIL_HEAD
