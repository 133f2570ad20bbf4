"""Row template and SKY130 drawing rules"""

# GDS layers (layer, datatype), named as the kit names them
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "prBoundary": (235, 4),
}

GRID = 0.005

# Row template
SITE = "wb_core"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.33
RAIL_WIDTH = 0.48
RAIL_LI1_WIDTH = 0.17
MET1_PITCH = 0.37
MET1_OFFSET = 0.185
LI1_PITCH = 0.48
LI1_OFFSET = 0.24
WELL_SPLIT = 1.66  # N-well and implants change here
TAP_IMPLANT_GAP = (1.28, 2.04)  # no implant here in the tap, so that its swapped implants keep clear of the neighbours'
WELL_OVERHANG = 0.19  # past the left, right and top edges, so that neighbours merge
IMPLANT_OVERHANG = 0.19  # below and above the row, into the shared rail
TAP_DISTANCE = 15.0  # kit latch-up rule, from any diffusion to a tap of its well
TAP_DISTANCE_FLOW = 14.0  # what the flow's tapcell is told, to leave room for rounding

# Tracks of the upper metals, as the kit's tech LEF for the high-speed library
TRACKS = {
    "li1": (LI1_OFFSET, LI1_PITCH, MET1_OFFSET, MET1_PITCH),
    "met1": (MET1_OFFSET, MET1_PITCH, MET1_OFFSET, MET1_PITCH),
    "met2": (0.24, 0.48, 0.24, 0.48),
    "met3": (0.37, 0.74, 0.37, 0.74),
    "met4": (0.48, 0.96, 0.48, 0.96),
    "met5": (1.85, 3.33, 1.85, 3.33),
}

# Device bands: N diffusion rises from NDIFF_BOTTOM, P diffusion hangs from PDIFF_TOP,
# and poly contacts between them are centred on POLY_CONTACT_Y
NDIFF_BOTTOM = 0.29
PDIFF_TOP = 3.04
POLY_CONTACT_Y = 1.48
NDIFF_TOP_MAX = 1.205  # poly licon to diffusion 0.19 below the middle row
PDIFF_BOTTOM_MIN = 1.84  # N-well enclosure 0.18 above the well's edge

# met1 tracks on which a pulse generator and its latches join P and PB
PULSE_TRACKS = {"P": 2.405, "PB": 0.925}

# Devices
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
L_MIN = 0.15

# Rules used for drawing (periphery, um)
RULES = {
    "diff.width": 0.15,
    "diff.space": 0.27,
    "diff.nwell_space": 0.34,
    "nwell.diff_enclosure": 0.18,
    "nwell.width": 0.84,
    "implant.diff_enclosure": 0.125,
    "implant.width": 0.38,
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.diff_space": 0.075,
    "poly.endcap": 0.13,
    "gate.diff_extension": 0.25,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclosure": 0.04,
    "licon.diff_enclosure_end": 0.06,
    "licon.gate_space": 0.055,
    "licon.poly_enclosure": 0.05,
    "licon.poly_enclosure_end": 0.08,
    "polycon.diff_space": 0.19,
    "polycon.pdiff_space": 0.235,
    "npc.licon_enclosure": 0.1,
    "npc.width": 0.27,
    "npc.space": 0.27,
    "tap.licon_enclosure_end": 0.12,
    "li1.width": 0.17,
    "li1.space": 0.17,
    "li1.licon_enclosure_end": 0.08,
    "li1.area": 0.0561,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enclosure": 0.03,
    "met1.mcon_enclosure_end": 0.06,
    "met1.area": 0.083,
}

# Narrowest shape allowed on each drawn layer
MIN_WIDTH = {
    "nwell": RULES["nwell.width"],
    "diff": RULES["diff.width"],
    "tap": RULES["diff.width"],
    "poly": RULES["poly.width"],
    "licon1": RULES["licon.size"],
    "li1": RULES["li1.width"],
    "mcon": RULES["mcon.size"],
    "met1": RULES["met1.width"],
    "npc": RULES["npc.width"],
    "nsdm": RULES["implant.width"],
    "psdm": RULES["implant.width"],
    "hvtp": RULES["implant.width"],
}


def met1_tracks():
    """Centre lines of the horizontal met1 tracks of one row, rails included."""
    count = round((ROW_HEIGHT - MET1_OFFSET) / MET1_PITCH) + 1
    return [round(MET1_OFFSET + index * MET1_PITCH, 3) for index in range(count)]


def li1_tracks(width):
    """Centre lines of the vertical li1 tracks inside a cell of this width."""
    count = round((width - LI1_OFFSET) / LI1_PITCH) + 1
    return [round(LI1_OFFSET + index * LI1_PITCH, 3) for index in range(count) if LI1_OFFSET + index * LI1_PITCH < width]
