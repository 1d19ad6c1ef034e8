"""SG13G2 layers and the design rules that the generators draw to."""

# GDS numbers, from the kit's sg13g2.map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# pin shapes go on datatype 2, port names on datatype 25
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# all lengths in nm
RULES = {
    "Metal1": {"width": 160, "space": 180, "wide_space": 220, "area": 90_000},
    "Metal2": {"width": 200, "space": 210, "wide_space": 240, "area": 144_000},
    "Metal3": {"width": 200, "space": 210, "wide_space": 240, "area": 144_000},
    "Metal4": {"width": 200, "space": 210, "wide_space": 240, "area": 144_000},
    "Metal5": {"width": 200, "space": 210, "wide_space": 240, "area": 144_000},
    "TopMetal1": {"width": 1640, "space": 1640, "wide_space": 1640, "area": 0},
    "TopMetal2": {"width": 2000, "space": 2000, "wide_space": 5000, "area": 0},
    # cut size, cut space (array space past 3x3), enclosure below and above as (side, end)
    "Via1": {"size": 190, "space": 220, "array_space": 290, "below": (10, 50), "above": (5, 50)},
    "Via2": {"size": 190, "space": 220, "array_space": 290, "below": (5, 50), "above": (5, 50)},
    "Via3": {"size": 190, "space": 220, "array_space": 290, "below": (5, 50), "above": (5, 50)},
    "Via4": {"size": 190, "space": 220, "array_space": 290, "below": (5, 50), "above": (5, 50)},
    "TopVia1": {"size": 420, "space": 420, "array_space": 420, "below": (100, 100), "above": (420, 420)},
    "TopVia2": {"size": 900, "space": 1060, "array_space": 1060, "below": (500, 500), "above": (500, 500)},
    "Cont": {"size": 160, "space": 180, "array_space": 200, "poly_enclosure": 70, "to_activ": 140,
             "metal_end": 50},
    "GatPoly": {"space": 180, "endcap": 180, "to_activ": 70},
}

# which metals a cut joins
CUT_METALS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}

# latch-up: a substrate tie within this distance of any NMOS diffusion (rule LU.b)
TAP_DISTANCE = 20_000


def layer(name, purpose="drawing"):
    """GDS (layer, datatype) of a layer name and purpose: drawing, pin or label."""
    number, datatype = LAYERS[name]
    if purpose == "drawing":
        return number, datatype
    if purpose == "pin":
        return number, PIN_DATATYPE
    if purpose == "label":
        return number, TEXT_DATATYPE
    raise ValueError(f"unknown purpose {purpose!r} for layer {name}")
