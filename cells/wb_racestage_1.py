"""wb_racestage_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, check_band, licon_centres, packed_reach, sizes, snap
from wanderbits.tech import RULES as R

NAME = "wb_racestage_1"

# An odd width, so that the centre line lies on an li1 track; the outer breaks hold NCT's link contact beside
# MT's gate contact
SITES = 15
MIRROR = {"T": "B", "YT": "YB"}

# Each device of the T half and its image in the B half
IMAGES = {"XMN0": "XMN1", "XMP0": "XMP1", "XMN2": "XMN5", "XMN3": "XMN6", "XMP2": "XMP5", "XMP3": "XMP6",
          "XMN4": "XMN7", "XMP4": "XMP7"}

HALF = R["licon.size"] / 2
LICON_LI1 = snap(HALF + R["li1.licon_enclosure_end"])  # half height of the li1 over a licon
PAD_X = snap(HALF + R["licon.poly_enclosure"])
PAD_Y = snap(HALF + R["licon.poly_enclosure_end"])
NPC = snap(HALF + R["npc.licon_enclosure"])
MCON = R["mcon.size"] / 2
LANDING_X = snap(MCON + R["met1.mcon_enclosure_end"])
MET1_HALF = R["met1.width"] / 2
POLY_HALF = tech.L_MIN / 2
POLY_SPACE = R["poly.space"]
POLY_TO_DIFF = R["poly.diff_space"]
LI1_SPACE = R["li1.space"]
SIDE = snap(HALF + R["licon.diff_enclosure"])  # contact centre to diffusion edge
REACH = packed_reach()
N_BOTTOM, P_TOP = tech.NDIFF_BOTTOM, tech.PDIFF_TOP
GATE_LOW, GATE_HIGH = snap(N_BOTTOM - R["poly.endcap"]), snap(P_TOP + R["poly.endcap"])

WIDTH = snap(SITES * tech.SITE_WIDTH)
CENTRE = snap(WIDTH / 2)

# Columns of the T half, from the left edge: the output inverter (YT, MT's gate, source), the transmission gates
# (T, NCT then C, MT, C then NCT, B) and the C inverter (NCT, C's gate), whose source column lies on the centre line
YT_X = snap(R["diff.space"] / 2 + SIDE)
GD_X = snap(YT_X + REACH)
SO_X = snap(GD_X + REACH)
GC_X = snap(CENTRE - REACH)
K_X = snap(CENTRE - 2 * REACH)

# NCT's inner poly contact sits as close to C's gate as the poly space allows, and B's column as close to it as li1 does
NCT_IN_X = snap(GC_X - POLY_HALF - POLY_SPACE - PAD_X)
I0_X = snap(NCT_IN_X - 2 * HALF - LI1_SPACE)
G1_X = snap(I0_X - REACH)
M_X = snap(I0_X - 2 * REACH)
G2_X = snap(I0_X - 3 * REACH)
O0_X = snap(I0_X - 4 * REACH)

# T's pin widens its column over the nearest li1 track, and NCT's outer contact keeps the li1 space from it
T_TRACK_X = min(tech.li1_tracks(WIDTH), key=lambda x: abs(x - O0_X))
T_PIN = (snap(min(T_TRACK_X, O0_X) - HALF), snap(max(T_TRACK_X, O0_X) + HALF))
NCT_OUT_X = snap(T_PIN[0] - LI1_SPACE - HALF)

# The crossing wires run on either side of MT's wire, and NCT's link runs on both tracks beyond them. Each crossing
# wire then has MT's or MB's wire on one side and NCT's or NCB's link on the other, as its image would, so that T's
# couplings to MT, MB, YT and YB extract as B's do.
TRACKS = tech.met1_tracks()
T_TRACK, MT_TRACK, B_TRACK = TRACKS[2], TRACKS[3], TRACKS[4]
NCT_TRACKS = (TRACKS[1], TRACKS[5])


def mirror_x(x):
    return snap(WIDTH - x)


def read_sizes(size):
    """Widths by device; every device at the shortest length, each half the image of the other."""
    drawn = {name for pair in IMAGES.items() for name in pair}
    missing, extra = drawn - set(size), set(size) - drawn
    if missing:
        raise DrawError(f"{NAME}: the schematic lacks {', '.join(sorted(missing))}")
    if extra:
        raise DrawError(f"{NAME}: the layout has no place for {', '.join(sorted(extra))}")
    width = {}
    for name, (w, length) in size.items():
        if abs(length - tech.L_MIN) > 1e-9:
            raise DrawError(f"{NAME}: {name} has l={length:g}; the layout draws l={tech.L_MIN} only")
        check_band(NAME, name, w)
        width[name] = snap(w)
    for name, image in IMAGES.items():
        if width[name] != width[image]:
            raise DrawError(f"{NAME}: {name} w={width[name]:g} and its image {image} w={width[image]:g} differ, "
                            "so the halves cannot be mirror images")
    for first, second in (("XMN2", "XMN3"), ("XMP2", "XMP3")):
        if width[first] != width[second]:
            raise DrawError(f"{NAME}: {first} and {second} share one diffusion, so they need one width")
    return width


def check_columns():
    """Raise if the columns break the diffusion, li1 or npc space."""
    if snap(K_X - SIDE) - snap(I0_X + SIDE) < R["diff.space"] - 1e-9:
        raise DrawError(f"{NAME}: the transmission gates crowd the C inverter's diffusion")
    if snap(O0_X - SIDE) - snap(NCT_OUT_X + HALF) < R["polycon.diff_space"] - 1e-9:
        raise DrawError(f"{NAME}: NCT's outer contact crowds the transmission gates' diffusion")
    if snap(NCT_OUT_X - NPC) - snap(SO_X + NPC) < R["npc.space"] - 1e-9:
        raise DrawError(f"{NAME}: NCT's outer contact and MT's contact are closer than the npc space")
    if snap(NCT_OUT_X - PAD_X) - snap(SO_X + SIDE) < POLY_TO_DIFF - 1e-9:
        raise DrawError(f"{NAME}: NCT's outer contact crowds the output inverter's diffusion")


def strip(bottom, top):
    """(bottom, top) of the li1 that Cell.contact_column draws over a diffusion from bottom to top."""
    end = R["licon.diff_enclosure_end"]
    centres = licon_centres(bottom + end, top - end)
    if not centres:
        raise DrawError(f"{NAME}: a diffusion from {bottom:g} to {top:g} is too short for a contact")
    return snap(centres[0] - LICON_LI1), snap(centres[-1] + LICON_LI1)


def rows(width):
    """Tops of the N diffusions and bottoms of the P diffusions, and the heights of the lines across the row."""
    n_out, p_out = snap(N_BOTTOM + width["XMN4"]), snap(P_TOP - width["XMP4"])
    n_gate, p_gate = snap(N_BOTTOM + width["XMN2"]), snap(P_TOP - width["XMP2"])
    n_inv, p_inv = snap(N_BOTTOM + width["XMN0"]), snap(P_TOP - width["XMP0"])

    # NCT leaves the outer gate column low, C's line runs above it and NCT enters the inner column above that
    nct_out = snap(n_gate + POLY_TO_DIFF + POLY_HALF)
    c_line = max(snap(nct_out + 2 * POLY_HALF + POLY_SPACE),
                 snap(n_inv + R["polycon.diff_space"] + HALF),
                 snap(strip(N_BOTTOM, n_inv)[1] + LI1_SPACE + LICON_LI1))
    nct_in = snap(c_line + max(2 * NPC + R["npc.space"], PAD_Y + POLY_SPACE + POLY_HALF, 2 * POLY_HALF + POLY_SPACE))
    if nct_in + HALF + R["polycon.pdiff_space"] > min(p_inv, p_gate) + 1e-9:
        raise DrawError(f"{NAME}: XMP0 w={width['XMP0']:g} and XMP2 w={width['XMP2']:g} leave no room for NCT's "
                        "inner contact above C's line")

    # MT's contact lies on its met1 track, clear of the output inverter's diffusions and source strips
    low = max(snap(n_out + R["polycon.diff_space"] + HALF), snap(strip(N_BOTTOM, n_out)[1] + LI1_SPACE + LICON_LI1))
    high = min(snap(p_out - R["polycon.pdiff_space"] - HALF), snap(strip(p_out, P_TOP)[0] - LI1_SPACE - LICON_LI1))
    if not low - 1e-9 <= MT_TRACK <= high + 1e-9:
        raise DrawError(f"{NAME}: XMN4 w={width['XMN4']:g} and XMP4 w={width['XMP4']:g} leave MT's track "
                        f"{MT_TRACK:g} outside {low:g} to {high:g}")
    return {"n_out": n_out, "p_out": p_out, "n_gate": n_gate, "p_gate": p_gate, "n_inv": n_inv, "p_inv": p_inv,
            "nct_out": nct_out, "c_line": c_line, "nct_in": nct_in}


def column(cell, x, bottom, top):
    return cell.contact_column(x, bottom, top)[0]


def wire(cell, start, end, track):
    cell.mcon(start, track)
    cell.mcon(end, track)
    cell.rect("met1", snap(start - LANDING_X), snap(track - MET1_HALF), snap(end + LANDING_X), snap(track + MET1_HALF))


def place_half(cell, row):
    n_out, p_out = row["n_out"], row["p_out"]
    n_gate, p_gate = row["n_gate"], row["p_gate"]
    n_inv, p_inv = row["n_inv"], row["p_inv"]
    nct_out, c_line, nct_in = row["nct_out"], row["c_line"], row["nct_in"]

    # draw the diffusions; the C inverter's runs to the centre line and meets its image there
    cell.diffusion(snap(YT_X - SIDE), N_BOTTOM, snap(SO_X + SIDE), n_out)
    cell.diffusion(snap(YT_X - SIDE), p_out, snap(SO_X + SIDE), P_TOP)
    cell.diffusion(snap(O0_X - SIDE), N_BOTTOM, snap(I0_X + SIDE), n_gate)
    cell.diffusion(snap(O0_X - SIDE), p_gate, snap(I0_X + SIDE), P_TOP)
    cell.diffusion(snap(K_X - SIDE), N_BOTTOM, CENTRE, n_inv)
    cell.diffusion(snap(K_X - SIDE), p_inv, CENTRE, P_TOP)

    # tie the sources of both inverters to the rails
    sources = {}
    for x, n_top, p_bottom in ((SO_X, n_out, p_out), (CENTRE, n_inv, p_inv)):
        sources[x] = (column(cell, x, N_BOTTOM, n_top), column(cell, x, p_bottom, P_TOP))
        cell.to_rail(sources[x][0], "VGND")
        cell.to_rail(sources[x][1], "VPWR")

    # join the drains and the transmission gates' columns across the row
    strips = {}
    for x, n_top, p_bottom, name in ((YT_X, n_out, p_out, "YT"), (O0_X, n_gate, p_gate, "T"),
                                     (M_X, n_gate, p_gate, "MT"), (I0_X, n_gate, p_gate, "B"),
                                     (K_X, n_inv, p_inv, "NCT")):
        n_box = column(cell, x, N_BOTTOM, n_top)
        p_box = column(cell, x, p_bottom, P_TOP)
        strips[name] = (n_box[0], n_box[1], p_box[2], p_box[3])
    for name in ("MT", "B", "NCT"):
        cell.rect("li1", *strips[name])
    track_half = R["li1.width"] / 2
    yt = strips["YT"]
    cell.pin("YT", "li1", min(yt[0], snap(tech.li1_tracks(WIDTH)[0] - track_half)), yt[1], yt[2], yt[3],
             direction="OUTPUT")
    t = strips["T"]
    cell.pin("T", "li1", T_PIN[0], t[1], T_PIN[1], t[3])

    # draw the gates: MT's and C's straight across, the transmission gates split round C's line
    cell.gate(GD_X, GATE_LOW, GATE_HIGH)
    cell.gate(GC_X, GATE_LOW, GATE_HIGH)
    cell.gate(G2_X, GATE_LOW, snap(nct_out + POLY_HALF))
    cell.gate(G2_X, snap(c_line - POLY_HALF), GATE_HIGH)
    cell.gate(G1_X, GATE_LOW, snap(c_line + POLY_HALF))
    cell.gate(G1_X, snap(nct_in - POLY_HALF), GATE_HIGH)

    # run C's line from the outer P gate and the inner N gate through the C inverter's gate to the centre
    cell.rect("poly", snap(G2_X - POLY_HALF), snap(c_line - POLY_HALF), CENTRE, snap(c_line + POLY_HALF))
    reach = snap(CENTRE - HALF - GC_X)
    cell.poly_contact(CENTRE, c_line, pad=(reach, reach))
    vgnd, vpwr = sources[CENTRE]
    c_pin = (snap(vgnd[3] + LI1_SPACE), snap(vpwr[1] - LI1_SPACE))
    crossed = [y for y in TRACKS if c_pin[0] + MCON <= y + 1e-9 and y + MCON <= c_pin[1] + 1e-9]
    if len(crossed) < 2 or c_pin[0] > c_line - LICON_LI1 + 1e-9 or c_pin[1] < c_line + LICON_LI1 - 1e-9:
        raise DrawError(f"{NAME}: the centre sources leave C's pin only {c_pin[0]:g} to {c_pin[1]:g}")
    cell.pin("C", "li1", snap(CENTRE - HALF), c_pin[0], snap(CENTRE + HALF), c_pin[1])

    # take NCT from its drains to the inner P gate over a contact beside C's gate
    cell.rect("poly", G1_X, snap(nct_in - POLY_HALF), NCT_IN_X, snap(nct_in + POLY_HALF))
    cell.poly_contact(NCT_IN_X, nct_in)
    cell.rect("li1", snap(NCT_IN_X - HALF), snap(nct_in - LICON_LI1), K_X, snap(nct_in + LICON_LI1))

    # carry NCT to the outer N gate on both link tracks, over a contact past T's column
    cell.rect("poly", NCT_OUT_X, snap(nct_out - POLY_HALF), G2_X, snap(nct_out + POLY_HALF))
    cell.poly_contact(NCT_OUT_X, nct_out)
    low, high = NCT_TRACKS
    cell.rect("li1", snap(NCT_OUT_X - HALF), min(snap(nct_out - LICON_LI1), snap(low - MCON)), snap(NCT_OUT_X + HALF),
              snap(high + MCON))
    for track in NCT_TRACKS:
        wire(cell, NCT_OUT_X, K_X, track)

    # carry MT to the output inverter's gate on met1, over a contact on the source column
    cell.poly_contact(SO_X, MT_TRACK, pad=(snap(SO_X - HALF - GD_X), R["licon.poly_enclosure"]))
    wire(cell, SO_X, M_X, MT_TRACK)


def cross(cell):
    """T and B each reach the other half on met1: equal wires, one on each side of MT's track."""
    wire(cell, O0_X, mirror_x(I0_X), T_TRACK)
    wire(cell, I0_X, mirror_x(O0_X), B_TRACK)


# Lengths of met1 stubs past the lower NCT and NCB landings, toward the centre line and under T's wire. They were
# found with signoff extract, where without them T's couplings to NCT and NCB fall 4 and 6 aF short of B's. They
# hold for the schematic's present sizes only, so extract again after a resize.
NCT_TRIM = 0.045
NCB_TRIM = 0.07


def trim(cell):
    """Stubs on the lower NCT and NCB links; each starts inside its landing, so that it keeps met1's width."""
    width = R["met1.width"]
    track = NCT_TRACKS[0]
    left, right = snap(K_X + LANDING_X), snap(mirror_x(K_X) - LANDING_X)
    if snap(right - NCB_TRIM) - snap(left + NCT_TRIM) < R["met1.space"] - 1e-9:
        raise DrawError(f"{NAME}: the NCT and NCB trims of {NCT_TRIM:g} and {NCB_TRIM:g} um break the met1 space "
                        "at the centre line")
    if NCT_TRIM:
        cell.rect("met1", snap(left - width), snap(track - MET1_HALF), snap(left + NCT_TRIM), snap(track + MET1_HALF))
    if NCB_TRIM:
        cell.rect("met1", snap(right - NCB_TRIM), snap(track - MET1_HALF), snap(right + width), snap(track + MET1_HALF))


def place(cell, size):
    width = read_sizes(size)
    check_columns()
    row = rows(width)
    with cell.half(MIRROR):
        place_half(cell, row)
    cross(cell)
    trim(cell)


def draw():
    cell = Cell(NAME, SITES)
    cell.frame()
    place(cell, sizes(NAME))
    return cell
