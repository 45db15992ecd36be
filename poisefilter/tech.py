"""Technology table for sky130A: GDS layers and the rule values the generators use."""

KIT = "sky130A"

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# Rule values in nm. Where Magic's deck is stricter than KLayout's, Magic's value is used.
RULES = {
    "grid": 5,
    "diff_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_diff_space": 75,
    "poly_endcap": 130,
    "gate_tap_space": 300,
    "contact": 170,
    "licon_space": 170,
    "licon_diff_enclosure": 60,
    "licon_tap_enclosure_end": 120,
    "licon_gate_space": 60,
    "poly_licon_diff_space": 235,  # Magic's licon.9 with psdm.5a
    "poly_licon_enclosure": 50,
    "poly_licon_enclosure_end": 80,
    "npc_licon_enclosure": 100,
    "li_width": 170,
    "li_space": 170,
    "li_licon_enclosure_end": 80,
    "li_min_area": 56100,  # nm^2 / 1000
    "mcon_space": 190,
    "met1_mcon_enclosure": 30,
    "met1_mcon_enclosure_end": 60,
    "met1_width": 140,
    "met1_space": 140,
    "via": 150,
    "via_space": 170,
    "via_enclosure": 55,
    "via_enclosure_end": 85,
    "met2_width": 140,
    "met2_space": 140,
    "via2": 200,
    "via2_space": 200,
    "via2_enclosure": 40,
    "via2_enclosure_end": 85,
    "met3_via2_enclosure": 65,
    "met3_width": 300,
    "met3_space": 300,
    "met3_wide_space": 400,  # to metal over 3 um wide
    "met3_min_area": 240000,  # nm^2
    "via3": 200,
    "via3_space": 200,
    "via3_enclosure": 60,
    "via3_enclosure_end": 90,
    "met4_via3_enclosure": 65,
    "met4_width": 300,
    "met4_space": 300,
    "met4_wide_space": 400,
    "met4_min_area": 240000,  # nm^2
    "capm_width": 1000,
    "capm_space": 840,
    "capm_met3_enclosure": 140,
    "capm_via3_enclosure": 140,
    "capm_via3_space": 140,
    "capm_via2_space": 140,  # Magic's capm.8 is 100 nm from the via2 contact, which is the cut plus 40 nm
    "capm_met3_space": 1340,  # Magic's capm.11, to met3 that is not a bottom plate
    "bottom_plate_met3_space": 1200,  # capm.2b_a
    "implant_enclosure": 125,
    "implant_width": 380,
    "lvtn_gate_enclosure": 180,
    "nwell_diff_enclosure": 180,
    "nwell_space": 1270,
    "nwell_width": 840,
    "nwell_ndiff_space": 340,
    "ptap_nwell_space": 130,
    "min_l": 350,
    "min_w": 420,
}

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


class KitError(ValueError):
    pass


def check_kit(name):
    """Refuse any kit but the one this table describes."""
    if name != KIT:
        raise KitError(f"no technology table for kit {name!r}; only {KIT} is described")
    return name


def layer(name):
    return LAYERS[name]


def snap(value_nm):
    grid = RULES["grid"]
    return int(round(value_nm / grid)) * grid


def to_nm(value_um):
    return snap(value_um * 1000.0)
