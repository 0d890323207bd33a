"""SG13G2 layers and the rule values that the generators draw to.

Every value is in nanometres and names its rule in the SG13G2 layout rules
(the open-source layout rules document of the kit). Only the rules that the
generators size shapes from are here; the kit's DRC deck judges the rest.
"""

from dataclasses import dataclass

KIT = "ihp-sg13g2"
GRID = 5  # 3.1 Grid Rules, 0.005 um

# Magic layer names of the ihp-sg13g2 technology file
LAYERS = {
    "ndiff", "pdiff", "nfet", "pfet", "poly", "pc", "ndc", "pdc",
    "ptap", "ntap", "ptapc", "ntapc", "nwell",
    "m1", "m2", "m3", "m4", "m5", "m6", "m7",
    "via1", "via2", "via3", "via4", "via5", "via6",
    "rppd", "mimcap", "mimcc",
}

# Metal layers that may carry a port label
METALS = ("m1", "m2", "m3", "m4", "m5", "m6", "m7")


@dataclass(frozen=True)
class Rule:
    value: int
    name: str
    section: str


RULES = {
    # 5.1 NWell
    "nwell_enclose_pdiff": Rule(310, "NW.c", "5.1 NWell"),
    "nwell_enclose_ntap": Rule(240, "NW.e", "5.1 NWell"),
    "ntap_width": Rule(1000, "NBL.a", "5.3 nBuLay"),
    # 5.5 Activ
    "active_space": Rule(210, "Act.b", "5.5 Activ"),
    # 5.8 GatPoly
    "gate_length": Rule(130, "Gat.a1", "5.8 GatPoly"),
    "poly_endcap": Rule(180, "Gat.c", "5.8 GatPoly"),
    "poly_space_active": Rule(70, "Gat.d", "5.8 GatPoly"),
    # 5.14 Cont
    "cont_size": Rule(160, "Cnt.a", "5.14 Cont"),
    "active_enclose_cont": Rule(70, "Cnt.c", "5.14 Cont"),
    "poly_enclose_cont": Rule(70, "Cnt.d", "5.14 Cont"),
    "polycont_space_active": Rule(140, "Cnt.e", "5.14 Cont"),
    "diffcont_space_gate": Rule(110, "Cnt.f", "5.14 Cont"),
    # 5.16 Metal1
    "m1_space": Rule(180, "M1.b", "5.16 Metal1"),
    "m1_endcap_cont": Rule(50, "M1.c1", "5.16 Metal1"),
    "m1_area": Rule(90000, "M1.d", "5.16 Metal1"),  # nm2
    # 5.19 Via1, drawn in Magic as the cut plus 5 nm each side
    "via1_drawn": Rule(200, "V1.a", "5.19 Via1"),
    "via1_endcap": Rule(50, "V1.c1", "5.19 Via1"),
}


def rule(key):
    return RULES[key].value


def finger_width_ok(width):
    """A finger under 0.3 um must be a multiple of 10 nm (the kit draws it without contacts otherwise)."""
    return width >= 300 or width % 10 == 0
