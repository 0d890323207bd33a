from dataclasses import dataclass

KIT = "ihp-sg13g2"
GRID = 5  # 3.1 Grid Rules, 0.005 um

# Every rule value is in nm and names its rule in the SG13G2 layout rules. Only the rules that the generators size
# shapes from are here. The kit's DRC deck judges the rest.

# Magic layer names of the ihp-sg13g2 technology file
LAYERS = {
    "ndiff", "pdiff", "nfet", "pfet", "poly", "pc", "ndc", "pdc",
    "ptap", "ntap", "ptapc", "ntapc", "nwell",
    "m1", "m2", "m3", "m4", "m5", "m6", "m7",
    "via1", "via2", "via3", "via4", "via5", "via6",
    "rppd", "rsil", "mimcap", "mimcc",
}

# GDS layers that Magic does not write and the generators add after it
GDS_EXTRA = {"EXTBlock": (111, 0)}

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
    "poly_space": Rule(180, "Gat.b", "5.8 GatPoly"),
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
    # EXTBlock and Rppd
    "extblock_space_psd": Rule(310, "EXTB.c", "EXTBlock"),
    "rppd_width": Rule(500, "Rppd.a", "Rppd"),
    "rppd_salblock_cont": Rule(200, "Rppd.c", "Rppd"),  # exact, not a minimum
    "rppd_extblock_enclose": Rule(180, "Rppd.d", "Rppd"),
    "rppd_length": Rule(500, "Rppd.e", "Rppd"),
    # Rsil
    "rsil_width": Rule(500, "Rsil.a", "Rsil"),
    "rsil_cont": Rule(120, "Rsil.b", "Rsil"),
    "rsil_length": Rule(500, "Rsil.f", "Rsil"),
    # 5.17 Metaln
    "m2_space": Rule(210, "M2.b", "5.17 Metaln"),
    "m2_space_wide": Rule(240, "M2.e", "5.17 Metaln"),  # beside a line wider than 0.39 um over a run beyond 1 um
    # 5.22 TopMetal1
    "topmetal1_width": Rule(1640, "TM1.a", "5.22 TopMetal1"),
    "topmetal1_space": Rule(1640, "TM1.b", "5.22 TopMetal1"),
    # 6.11 MIM
    "mim_width": Rule(1140, "MIM.a", "6.11 MIM"),
    "mim_space": Rule(600, "MIM.b", "6.11 MIM"),
    "mim_metal5_enclose": Rule(600, "MIM.c", "6.11 MIM"),
    "mim_area_min": Rule(1_300_000, "MIM.f", "6.11 MIM"),  # nm2
    "mim_area_max": Rule(5_625_000_000, "MIM.g", "6.11 MIM"),  # nm2
}

# Kit figures at tt, from the rppd model card: sheet resistance in ohm per square, head resistance in ohm um per end
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
# and from the rsil model card, where the sheet rises by 3100 ppm/K against the rppd's 170 ppm/K
RSIL_SHEET = 7.0
RSIL_HEAD = 4.5

# Kit figures at tt, from the cap_cmim model card: fF per um2 of MIM and fF per um of its edge
CMIM_AREA = 1.5
CMIM_PERIMETER = 0.04

# Largest DC current from the SG13G2 Process Specification, Section 2.15 Maximum Current Densities (11 years at
# 105 C): mA per um of line width on the wide lines of each metal, and mA per cut
CURRENT_PER_UM = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "m6": 15.0, "m7": 16.0}
CURRENT_PER_CUT = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "via5": 1.4, "via6": 10.0}


def rule(key):
    return RULES[key].value


def finger_width_ok(width):
    """A finger under 0.3 um must be a multiple of 10 nm (the kit draws it without contacts otherwise)."""
    return width >= 300 or width % 10 == 0


def size_text(nm):
    """A size in nm as cell names write it in um: 2000 is '2', 500 is '0p5'."""
    return f"{nm / 1000:g}".replace(".", "p")


def line_width(layer, milliamps):
    """The least width in nm, on the grid, of a line on a metal that carries a DC current."""
    if layer not in CURRENT_PER_UM:
        raise KeyError(f"no current density for layer {layer!r}")
    nm = milliamps / CURRENT_PER_UM[layer] * 1000
    return -(-round(nm * 1000) // (GRID * 1000)) * GRID
