"""Layers and the design rules of IHP SG13G2 that the generators use."""

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
DBU = 0.001
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "IND": (27, 0),
    "IND.text": (27, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
}

# contact and via cuts: size, space, enclosure by the layer below, enclosure by the layer above
CUTS = {
    "Cont": {"size": 0.16, "space": 0.18, "below": 0.07, "above": 0.05},
    "Via1": {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05},
    "Via2": {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05},
    # space of an array of more than 3 by 3 cuts (Vn.b1)
    "Via3": {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via4": {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "TopVia1": {"size": 0.42, "space": 0.42, "below": 0.10, "above": 0.42},
    "TopVia2": {"size": 0.90, "space": 1.06, "below": 0.50, "above": 0.50},
}

# the metals that each cut joins, lower first
VIA_METALS = {
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
    "Via4": ("Metal4", "Metal5"),
    "TopVia1": ("Metal5", "TopMetal1"),
    "TopVia2": ("TopMetal1", "TopMetal2"),
}
METALS = [lower for lower, _ in VIA_METALS.values()] + [list(VIA_METALS.values())[-1][1]]
# metals and cuts from the bottom up
CONDUCTORS = [layer for via, (lower, _) in VIA_METALS.items() for layer in (lower, via)] + METALS[-1:]

RULES = {
    "poly_over_activ": 0.18,
    "cont_to_gate": 0.11,
    "psd_over_pactiv": 0.18,
    "psd_over_gate_end": 0.30,
    "nwell_over_pactiv": 0.31,
    "nwell_over_ntap": 0.24,
    "nwell_space_other_net": 1.80,
    "nwell_to_ptap": 0.24,
    "psd_space": 0.31,
    "activ_space": 0.21,
    "metal1_space": 0.18,
    "metal2_space": 0.21,
    "metal3_space": 0.21,
    "metal5_over_mim": 0.60,
    "mim_space": 0.60,
    "topmetal1_width": 1.64,
    "topmetal1_space": 1.64,
    "topmetal2_width": 2.0,
    "topmetal2_space": 2.0,
}


def snap(value, grid=GRID):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid=GRID):
    steps = int((value + 1e-9) // grid)
    return round(steps * grid, 6)
