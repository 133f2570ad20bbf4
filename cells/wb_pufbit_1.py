"""wb_pufbit_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, check_band, finger_width, licon_centres, packed_reach, sizes, snap
from wanderbits.tech import RULES as R

NAME = "wb_pufbit_1"
SITES = 11
WIDTH = snap(SITES * tech.SITE_WIDTH)
CENTRE = snap(WIDTH / 2)

HALF = R["licon.size"] / 2
LI1_SPACE = R["li1.space"]
LANDING = snap(HALF + R["li1.licon_enclosure_end"])
STRIP = snap(2 * HALF + LI1_SPACE)
DIFF_SIDE = snap(HALF + R["licon.diff_enclosure"])
BREAK = snap(2 * DIFF_SIDE + R["diff.space"])
REACH = packed_reach()
POLY_HALF = tech.L_MIN / 2
PAD_SIDE = R["licon.poly_enclosure"]
PAD = snap(HALF + PAD_SIDE)
NPC = snap(HALF + R["npc.licon_enclosure"])
NPC_PITCH = snap(2 * NPC + R["npc.space"])
ENDCAP = R["poly.endcap"]
MCON = R["mcon.size"] / 2
N_BOTTOM, P_TOP = tech.NDIFF_BOTTOM, tech.PDIFF_TOP
LI1_EDGE = snap(WIDTH - LI1_SPACE / 2)


def image(x):
    return snap(2 * CENTRE - x)


# Columns of the T arm from the left edge: diffusion contacts (C_), gates (G_), poly contacts and li1 tracks.
# The B arm is their image about CENTRE. The dummy load shares the B inverter's supply column and keeps its RL
# contact half the diffusion space from the right edge, which fixes the supply column of both inverters.
C_RL = snap(WIDTH - R["diff.space"] / 2 - DIFF_SIDE)
G_LOAD = snap(C_RL - REACH)
C_SUPPLY = image(snap(G_LOAD - REACH))

# The inverter gate keeps the poly to diffusion space from the dummy's wider PMOS diffusion
G_INV = snap(C_SUPPLY + DIFF_SIDE + R["poly.diff_space"] + POLY_HALF)
C_R = snap(G_INV + REACH)
C_NT = snap(C_R + BREAK)
NT_CONTACT = snap(C_R + STRIP)
G_T = snap(max(C_NT + REACH, NT_CONTACT + PAD + R["poly.space"] + POLY_HALF))
C_NT_P = snap(G_T + REACH)
TRACKS = tech.li1_tracks(WIDTH)
R_TRACK = min(TRACKS, key=lambda x: abs(x - C_R))
T_TRACK = min(track for track in TRACKS if track >= R_TRACK + STRIP - 1e-9)
WALL = snap(max(T_TRACK, C_NT) + STRIP)
G_FEEDBACK = snap(max(WALL + STRIP, C_NT_P + REACH))

# The dummy's gate contact sits between the B inverter's gate and RL's li1, which runs up the right edge. Its
# image on the T arm ties a bare poly line to R beside the T inverter, so that NT sees what NB sees of the dummy.
LOAD_CONTACT = snap(image(G_INV) + POLY_HALF + R["poly.space"] + PAD)
RL_WALL = (snap(LI1_EDGE - 2 * HALF), LI1_EDGE)
R_LINE = snap(C_SUPPLY - DIFF_SIDE - R["poly.diff_space"] - POLY_HALF)

# NB also carries the dummy's coupling, which R's bare line matches only in part. A stub this high off NT's
# crossing wire, under the centre VPWR contact, was set by extracting the cell with Magic and brings NT's total to
# NB's. Extract again and reset it after any change to the drawing.
TRIM = 0.27

ARMS = {"T": "B"}
IMAGES = [("XMN0", "XMN2"), ("XMN1", "XMN3"), ("XMP0", "XMP2"), ("XMP1", "XMP3"), ("XMN4", "XMN5"), ("XMP4", "XMP5")]


def check_columns():
    if CENTRE - G_FEEDBACK < REACH - 1e-9:
        raise DrawError(f"{NAME}: the feedback gate at x {G_FEEDBACK:g} crowds the centre column at {CENTRE:g}")
    if T_TRACK + HALF + LI1_SPACE > WALL - HALF + 1e-9:
        raise DrawError(f"{NAME}: T's pin on track {T_TRACK:g} crowds NT's wall at x {WALL:g}")
    if LOAD_CONTACT + HALF + LI1_SPACE > RL_WALL[0] + 1e-9:
        raise DrawError(f"{NAME}: the dummy's gate contact at x {LOAD_CONTACT:g} crowds RL's li1")
    if R_LINE - POLY_HALF < R["poly.space"] / 2 - 1e-9 or R_LINE + POLY_HALF < image(G_LOAD + POLY_HALF) + 1e-9:
        raise DrawError(f"{NAME}: R's poly line at x {R_LINE:g} leaves the left edge or misses its contact")


def read_sizes(folder=None):
    """Widths of the schematic's devices, checked for the bands and for equal arms."""
    size = sizes(NAME, folder)
    widths = {}
    for group in (["XMN0", "XMN1"], ["XMN2", "XMN3"], ["XMP0", "XMP1"], ["XMP2", "XMP3"], ["XMN4"], ["XMP4"],
                  ["XMN5"], ["XMP5"], ["XMN6"], ["XMP6"]):
        width = finger_width(NAME, size, group)
        for device in group:
            check_band(NAME, device, width)
            widths[device] = width
    for left, right in IMAGES:
        if widths[left] != widths[right]:
            raise DrawError(f"{NAME}: {left} w={widths[left]:g} and {right} w={widths[right]:g} are mirror images, "
                            "so they need one width")

    # the dummy's gate sits at the packed pitch from the shared supply column, so only the dummy may be wider there
    for inverter, load in (("XMN5", "XMN6"), ("XMP5", "XMP6")):
        if widths[inverter] > widths[load] + 1e-9:
            raise DrawError(f"{NAME}: {inverter} w={widths[inverter]:g} is wider than {load} w={widths[load]:g} "
                            "beside it on the shared diffusion")
    return widths


def bands(widths):
    """N diffusion tops and P diffusion bottoms of the NAND, the inverter and the dummy load."""
    return ({"nand": snap(N_BOTTOM + widths["XMN0"]), "inv": snap(N_BOTTOM + widths["XMN4"]),
             "load": snap(N_BOTTOM + widths["XMN6"])},
            {"nand": snap(P_TOP - widths["XMP0"]), "inv": snap(P_TOP - widths["XMP4"]),
             "load": snap(P_TOP - widths["XMP6"])})


def rows(n_top, p_bottom):
    """Heights of the poly contacts and the pins, checked against the diffusions."""
    n_rule, p_rule = R["polycon.diff_space"], R["polycon.pdiff_space"]
    y = {"nt": snap(max(n_top["nand"], n_top["inv"]) + n_rule + HALF)}
    y["t"] = snap(y["nt"] + NPC_PITCH)

    # pins start above the NT contact's li1, across the next two met1 tracks
    low = snap(y["nt"] + LANDING + LI1_SPACE)
    tracks = [track for track in tech.met1_tracks()[1:-1] if track - MCON >= low - 1e-9][:2]
    if len(tracks) < 2:
        raise DrawError(f"{NAME}: the pins of T and R find no two met1 tracks above the NT contact")
    y["pin"] = (snap(tracks[0] - MCON), snap(tracks[-1] + MCON))

    # the crossing wires sit one npc pitch apart, as far from the VGND contact below as from the VPWR one above
    end = R["licon.diff_enclosure_end"]
    vgnd = licon_centres(N_BOTTOM + end, n_top["nand"] - end)[-1] + LANDING
    vpwr = licon_centres(p_bottom["nand"] + end, P_TOP - end)[0] - LANDING
    y["low"] = snap((vgnd + vpwr - NPC_PITCH) / 2)
    y["high"] = snap(y["low"] + NPC_PITCH)
    if y["high"] + LANDING + LI1_SPACE > vpwr + 1e-9 or y["high"] + HALF + TRIM + LI1_SPACE > vpwr + 1e-9:
        raise DrawError(f"{NAME}: the upper crossing wire at y {y['high']:g} crowds the PMOS contacts above it")

    # the dummy's gate contact stacks above the NT contact, so that RB's wire keeps off the poly arm
    y["load"] = snap(y["nt"] + LANDING + LI1_SPACE + HALF)

    if y["t"] + HALF > y["pin"][1] + 1e-9:
        raise DrawError(f"{NAME}: T's contact at y {y['t']:g} lies above its pin")
    if y["low"] - HALF < n_top["nand"] + n_rule - 1e-9:
        raise DrawError(f"{NAME}: XMN0 w={n_top['nand'] - N_BOTTOM:g} leaves no room for the crossing contacts")
    for key, limit in (("t", p_bottom["nand"]), ("high", p_bottom["nand"]), ("nt", p_bottom["inv"]),
                       ("load", p_bottom["load"])):
        if y[key] + HALF + p_rule > limit + 1e-9:
            raise DrawError(f"{NAME}: the PMOS widths leave no room for the {key} poly contact at y {y[key]:g}")
    strip_top = max(licon_centres(N_BOTTOM + end, top - end)[-1] + LANDING for top in (n_top["inv"], n_top["load"]))
    if y["load"] - HALF < n_top["load"] + n_rule - 1e-9 or y["load"] - LANDING < strip_top + LI1_SPACE - 1e-9:
        raise DrawError(f"{NAME}: XMN6 w={n_top['load'] - N_BOTTOM:g} leaves no room for the dummy's gate contact")
    return y


def draw_arm(cell, n_top, p_bottom, y):
    # draw the diffusions of the inverter and of the NAND up to the centre column
    cell.diffusion(snap(C_SUPPLY - DIFF_SIDE), N_BOTTOM, snap(C_R + DIFF_SIDE), n_top["inv"])
    cell.diffusion(snap(C_SUPPLY - DIFF_SIDE), p_bottom["inv"], snap(C_R + DIFF_SIDE), P_TOP)
    cell.diffusion(snap(C_NT - DIFF_SIDE), N_BOTTOM, CENTRE, n_top["nand"])
    cell.diffusion(snap(C_NT - DIFF_SIDE), p_bottom["nand"], CENTRE, P_TOP)

    # tie the supply columns to the rails
    for x, top in ((C_SUPPLY, n_top["inv"]), (CENTRE, n_top["nand"])):
        cell.to_rail(cell.contact_column(x, N_BOTTOM, top)[0], "VGND")
    for x, bottom in ((C_SUPPLY, p_bottom["inv"]), (C_NT, p_bottom["nand"]), (CENTRE, p_bottom["nand"])):
        cell.to_rail(cell.contact_column(x, bottom, P_TOP)[0], "VPWR")

    # draw the gates
    for x in (G_INV, G_T, G_FEEDBACK):
        cell.gate(x, snap(N_BOTTOM - ENDCAP), snap(P_TOP + ENDCAP))

    # join R's drains, widened over its track where the pin goes
    r_n = cell.contact_column(C_R, N_BOTTOM, n_top["inv"])[0]
    r_p = cell.contact_column(C_R, p_bottom["inv"], P_TOP)[0]
    cell.rect("li1", r_n[0], r_n[1], r_n[2], r_p[3])
    cell.rect("li1", r_n[0], y["pin"][0], snap(max(r_n[2], R_TRACK + HALF)), y["pin"][1])

    # take NT under R's li1 to the inverter gate on a poly arm
    cell.rect("poly", snap(G_INV - POLY_HALF), snap(y["nt"] - POLY_HALF), NT_CONTACT, snap(y["nt"] + POLY_HALF))
    cell.poly_contact(NT_CONTACT, y["nt"])

    # join NT's NMOS drain to that contact, and run NT up a wall to its PMOS drain
    nt_n = cell.contact_column(C_NT, N_BOTTOM, n_top["nand"])[0]
    nt_p = cell.contact_column(C_NT_P, p_bottom["nand"], P_TOP)[0]
    cell.rect("li1", snap(NT_CONTACT - HALF), snap(y["nt"] - LANDING), nt_n[2], snap(y["nt"] + HALF))
    cell.rect("li1", nt_n[0], nt_n[1], nt_n[2], snap(y["nt"] + HALF))
    cell.rect("li1", nt_n[2], snap(y["nt"] - HALF), snap(WALL + HALF), snap(y["nt"] + HALF))
    cell.rect("li1", snap(WALL - HALF), snap(y["nt"] - HALF), snap(WALL + HALF), snap(nt_p[1] + 2 * HALF))

    # pick T up on its own track, with the pad reaching over to the gate
    cell.poly_contact(T_TRACK, y["t"], pad=(PAD_SIDE, max(PAD_SIDE, snap(G_T + POLY_HALF - T_TRACK - HALF))))
    cell.pin("T", "li1", snap(T_TRACK - HALF), y["pin"][0], snap(T_TRACK + HALF), y["pin"][1])

    # run R over the inverter gate to the contact whose image lands on the dummy's gate
    line = image(LOAD_CONTACT)
    cell.poly_contact(line, y["load"], pad=(max(PAD_SIDE, snap(line - HALF - image(G_LOAD + POLY_HALF))), PAD_SIDE))
    cell.rect("li1", snap(line - HALF), snap(y["load"] - HALF), r_n[2], snap(y["load"] + HALF))


def draw_crossing(cell, y):
    # cross NT high to the B arm's feedback gate and NB low to the T arm's, each the image of the other
    for start, gate, height in ((WALL, image(G_FEEDBACK), y["high"]), (image(WALL), G_FEEDBACK, y["low"])):
        cell.poly_contact(gate, height)
        left, right = sorted((start, gate))
        cell.rect("li1", snap(left - HALF), snap(height - HALF), snap(right + HALF), snap(height + HALF))

    # trim NT with a stub that ends on the centre line
    bottom = snap(y["high"] + HALF)
    cell.rect("li1", snap(CENTRE - 2 * HALF), bottom, CENTRE, snap(bottom + TRIM))


def draw_load(cell, n_top, p_bottom):
    # extend the B inverter's supply diffusion into the dummy load
    left = snap(image(C_SUPPLY) - DIFF_SIDE)
    cell.diffusion(left, N_BOTTOM, snap(C_RL + DIFF_SIDE), n_top["load"])
    cell.diffusion(left, p_bottom["load"], snap(C_RL + DIFF_SIDE), P_TOP)
    cell.gate(G_LOAD, snap(N_BOTTOM - ENDCAP), snap(P_TOP + ENDCAP))

    # join RL's drains up the right edge
    rl_n = cell.contact_column(C_RL, N_BOTTOM, n_top["load"])[0]
    rl_p = cell.contact_column(C_RL, p_bottom["load"], P_TOP)[0]
    cell.rect("li1", RL_WALL[0], rl_n[1], RL_WALL[1], rl_p[3])


def draw_line(cell):
    # stand a bare poly line, tied to R, where the T arm has no dummy
    cell.gate(R_LINE, snap(N_BOTTOM - ENDCAP), snap(P_TOP + ENDCAP))


def draw(folder=None):
    check_columns()
    widths = read_sizes(folder)
    n_top, p_bottom = bands(widths)
    y = rows(n_top, p_bottom)

    cell = Cell(NAME, SITES)
    cell.frame()
    with cell.half(ARMS):
        draw_arm(cell, n_top, p_bottom, y)
    draw_crossing(cell, y)
    draw_load(cell, n_top, p_bottom)
    draw_line(cell)

    # mark R's pin over its track
    cell.pin("R", "li1", snap(C_R - HALF), y["pin"][0], snap(max(C_R + HALF, R_TRACK + HALF)), y["pin"][1],
             direction="OUTPUT")
    return cell
