"""wb_pulselatch_1 layout"""

import math

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, check_band, licon_centres, sizes, snap
from wanderbits.tech import RULES as R

SITES = 6

# Columns from the left edge: diffusion contacts (C_), gates (G_), poly contacts and pins
C_IN_SUPPLY = 0.26
G_D = 0.5
D_CONTACT_X = 0.32
C_DB = 0.74
PIN_X = 1.2
G_TG = 1.3
C_S = 1.54
HOOK_X = 1.72
C_OUT_SUPPLY = 2.165
S_CONTACT_X = 2.2
G_S = 2.385
C_Q = 2.605
D_PIN = (0.155, 0.465)
Q_PIN = (2.52, 2.725)

HALF = R["licon.size"] / 2
LI1_SPACE = R["li1.space"]
LI1_OVER = R["li1.licon_enclosure_end"]
DIFF_END = R["licon.diff_enclosure_end"]
DIFF_SIDE = 0.125  # contact centre to diffusion edge
ENDCAP = R["poly.endcap"]
POLY_WIDTH = R["poly.width"]
POLY_SPACE = R["poly.space"]
POLY_TO_DIFF = R["poly.diff_space"]
N_BOTTOM = tech.NDIFF_BOTTOM
P_TOP = tech.PDIFF_TOP
N_TOP_LIMIT = tech.NDIFF_TOP_MAX
P_BOTTOM_LIMIT = tech.PDIFF_BOTTOM_MIN
MCON_REACH = R["mcon.size"] / 2

# Met1 tracks: P lands on P_TRACK and PB on PB_TRACK, D's pin spans D_TRACKS
P_TRACK, PB_TRACK = tech.PULSE_TRACKS["P"], tech.PULSE_TRACKS["PB"]
LANDINGS = {"P": (PIN_X, P_TRACK), "PB": (PIN_X, PB_TRACK)}
D_TRACKS = (1.295, 1.665)
PITCH = tech.MET1_PITCH


def column(cell, x, low, high, name):
    """Licons up x between low and high (licon edges), centred, with li1 over them: the li1 box."""
    if not licon_centres(low, high):
        raise DrawError(f"{cell.name}: no room for the {name} contact at x {x:g} (licons from {low:g} to {high:g})")
    return cell.contact_column(x, low, high, end=0)[0]


def licon_range(cell, name, devices, low, high):
    """The y range a poly licon may take between an N diffusion top and a P diffusion bottom."""
    low = snap(low + R["polycon.diff_space"] + HALF)
    high = snap(high - R["polycon.pdiff_space"] - HALF)
    if low > high + 1e-9:
        raise DrawError(f"{cell.name}: the {name} poly contact does not fit between the diffusions of {devices}")
    return low, high


def above(top, gap, rule):
    """Lowest licon centre that keeps rule from a diffusion top whose side is gap away in x."""
    if gap >= rule:
        return 0.0
    return math.ceil((top + math.sqrt(rule**2 - max(gap, 0.0) ** 2) + HALF) / tech.GRID - 1e-6) * tech.GRID


def below(bottom, gap, rule):
    """Highest licon centre that keeps rule from a diffusion bottom whose side is gap away in x."""
    if gap >= rule:
        return P_TOP
    return math.floor((bottom - math.sqrt(rule**2 - max(gap, 0.0) ** 2) - HALF) / tech.GRID + 1e-6) * tech.GRID


def place(cell):
    # read the sizes and check the bands
    widths = {}
    for name, (width, length) in sizes("wb_pulselatch_1").items():
        widths[name] = snap(width)
        if abs(length - tech.L_MIN) > 1e-9:
            raise DrawError(f"{cell.name}: {name} has l={length:g}; the layout draws l={tech.L_MIN} only")
        check_band(cell.name, name, width)

    n_top = {index: snap(N_BOTTOM + widths[f"XMN{index}"]) for index in (1, 2, 3)}
    p_bottom = {index: snap(P_TOP - widths[f"XMP{index}"]) for index in (1, 2, 3)}

    # P's gate is the NMOS but P lands on the upper track, so the N gate hooks round PB's contact and P's li1
    # rises past it. P's contact stays high enough for the S ring below it to clear XMN3's source contact.
    n_rule, p_rule = R["polycon.diff_space"], R["polycon.pdiff_space"]
    jog = snap(n_top[2] + POLY_TO_DIFF)
    db_gap = snap(PIN_X - HALF - C_DB - DIFF_SIDE)
    pb_y = max(
        snap(jog + POLY_WIDTH + POLY_SPACE + HALF + R["licon.poly_enclosure_end"]),
        above(n_top[2], 0, n_rule),
        above(n_top[1], db_gap, n_rule),
    )
    pb_high = min(below(p_bottom[2], 0, p_rule), below(p_bottom[1], db_gap, p_rule))
    p_wire = snap(pb_y + HALF + LI1_OVER + LI1_SPACE + HALF)
    source_top = snap(N_BOTTOM + DIFF_END + 2 * HALF + LI1_OVER)
    p_low = max(above(n_top[2], 0, n_rule), snap(source_top + 2 * LI1_SPACE + 3 * HALF + LI1_OVER))
    p_high = below(p_bottom[2], 0, p_rule)
    if pb_y > pb_high + 1e-9 or p_low > p_high + 1e-9:
        raise DrawError(
            f"{cell.name}: XMN2 w={widths['XMN2']:g} and XMP2 w={widths['XMP2']:g} (with XMN1 w={widths['XMN1']:g}, "
            f"XMP1 w={widths['XMP1']:g} beside them) leave no room for the P and PB poly contacts"
        )
    p_y = min(max(snap(p_wire - LI1_OVER), p_low), p_high)

    # draw the diffusions, trimming the taller side of the DB contact clear of the D gate
    trim = snap(G_D + POLY_WIDTH / 2 + POLY_TO_DIFF)
    n_edge = C_DB - DIFF_SIDE if n_top[2] <= n_top[1] else max(C_DB - DIFF_SIDE, trim)
    p_edge = C_DB - DIFF_SIDE if p_bottom[2] >= p_bottom[1] else max(C_DB - DIFF_SIDE, trim)
    cell.diffusion(C_IN_SUPPLY - DIFF_SIDE, N_BOTTOM, C_DB + DIFF_SIDE, n_top[1])
    cell.diffusion(n_edge, N_BOTTOM, C_S + DIFF_SIDE, n_top[2])
    cell.diffusion(C_OUT_SUPPLY - DIFF_SIDE, N_BOTTOM, C_Q + DIFF_SIDE, n_top[3])
    cell.diffusion(C_IN_SUPPLY - DIFF_SIDE, p_bottom[1], C_DB + DIFF_SIDE, P_TOP)
    cell.diffusion(p_edge, p_bottom[2], C_S + DIFF_SIDE, P_TOP)
    cell.diffusion(C_OUT_SUPPLY - DIFF_SIDE, p_bottom[3], C_Q + DIFF_SIDE, P_TOP)

    # draw the D gate and its contact inside the D pin
    d_low, d_high = licon_range(cell, "D", "XMN1 and XMP1", n_top[1], p_bottom[1])
    d_y = min(max(tech.POLY_CONTACT_Y, d_low), d_high)
    cell.gate(G_D, N_BOTTOM - ENDCAP, P_TOP + ENDCAP)
    cell.poly_contact(D_CONTACT_X, d_y, pad=(R["licon.poly_enclosure"], snap(G_D + POLY_WIDTH / 2 - D_CONTACT_X - HALF)))
    d_pin = (min(snap(d_y - HALF - LI1_OVER), D_TRACKS[0] - MCON_REACH), max(snap(d_y + HALF + LI1_OVER), D_TRACKS[1] + MCON_REACH))
    cell.pin("D", "li1", D_PIN[0], d_pin[0], D_PIN[1], d_pin[1])

    # tie the input inverter to the rails below and above the D pin
    vgnd = column(cell, C_IN_SUPPLY, N_BOTTOM + DIFF_END, min(n_top[1] - DIFF_END, d_pin[0] - LI1_SPACE - LI1_OVER), "XMN1 source")
    cell.to_rail(vgnd, "VGND")
    vpwr = column(cell, C_IN_SUPPLY, max(p_bottom[1] + DIFF_END, d_pin[1] + LI1_SPACE + LI1_OVER), P_TOP - DIFF_END, "XMP1 source")
    cell.to_rail(vpwr, "VPWR")

    # join DB straight up
    db_n = column(cell, C_DB, N_BOTTOM + DIFF_END, min(n_top[1], n_top[2]) - DIFF_END, "DB")
    db_p = column(cell, C_DB, max(p_bottom[1], p_bottom[2]) + DIFF_END, P_TOP - DIFF_END, "DB")
    cell.rect("li1", db_n[0], db_n[1], db_n[2], db_p[3])

    # hook the N gate round to P's contact and drop the P gate to PB's contact
    half_poly = POLY_WIDTH / 2
    cell.gate(G_TG, N_BOTTOM - ENDCAP, jog + POLY_WIDTH)
    cell.rect("poly", G_TG - half_poly, jog, HOOK_X + half_poly, jog + POLY_WIDTH)
    cell.rect("poly", HOOK_X - half_poly, jog, HOOK_X + half_poly, p_y)
    cell.poly_contact(HOOK_X, p_y)
    cell.gate(G_TG, pb_y, P_TOP + ENDCAP)
    cell.poly_contact(PIN_X, pb_y, pad=(R["licon.poly_enclosure"], snap(G_TG + half_poly - PIN_X - HALF)))
    npc = R["npc.licon_enclosure"] + HALF
    cell.rect("npc", snap(PIN_X - npc), snap(min(pb_y, p_y) - npc), snap(HOOK_X + npc), snap(max(pb_y, p_y) + npc))

    # run PB down over the N gate and P up over the P gate to their landings
    pb_top = snap(pb_y + HALF + LI1_OVER)
    cell.pin("PB", "li1", PIN_X - HALF, PB_TRACK - MCON_REACH, PIN_X + HALF, pb_top)
    p_contact = (min(snap(p_y - HALF - LI1_OVER), snap(p_wire - HALF)), max(snap(p_y + HALF + LI1_OVER), snap(p_wire + HALF)))
    cell.rect("li1", PIN_X - HALF, snap(p_wire - HALF), snap(HOOK_X + HALF), snap(p_wire + HALF))
    cell.rect("li1", snap(HOOK_X - HALF), p_contact[0], snap(HOOK_X + HALF), p_contact[1])
    p_pin_low = snap(p_wire - HALF)
    p_pin_high = snap(P_TRACK + MCON_REACH if p_pin_low <= P_TRACK - PITCH - MCON_REACH + 1e-9 else P_TRACK + PITCH + MCON_REACH)
    cell.pin("P", "li1", PIN_X - HALF, p_pin_low, PIN_X + HALF, p_pin_high)

    # ring S round P's li1 from both TG contacts to the output gate's contact
    ring_low = snap(p_contact[0] - LI1_SPACE - 2 * HALF)
    ring_high = snap(p_contact[1] + LI1_SPACE)
    s_low, s_high = licon_range(cell, "S", "XMN3 and XMP3", n_top[3], p_bottom[3])
    s_y = min(max(p_y, s_low), s_high)
    s_bottom = min(ring_low, snap(s_y - HALF - LI1_OVER))
    s_top = max(snap(ring_high + 2 * HALF), snap(s_y + HALF + LI1_OVER))
    s_n = column(cell, C_S, N_BOTTOM + DIFF_END, min(n_top[2] - DIFF_END, ring_low + 2 * HALF - LI1_OVER), "S")
    s_p = column(cell, C_S, max(p_bottom[2] + DIFF_END, ring_high + LI1_OVER), P_TOP - DIFF_END, "S")
    s_right = snap(S_CONTACT_X + HALF)
    cell.rect("li1", s_n[0], s_n[1], s_n[2], snap(ring_low + 2 * HALF))
    cell.rect("li1", s_n[0], ring_low, s_right, snap(ring_low + 2 * HALF))
    cell.rect("li1", snap(S_CONTACT_X - HALF), s_bottom, s_right, s_top)
    cell.rect("li1", s_p[0], ring_high, s_right, snap(ring_high + 2 * HALF))
    cell.rect("li1", s_p[0], ring_high, s_p[2], s_p[3])
    cell.gate(G_S, N_BOTTOM - ENDCAP, P_TOP + ENDCAP)
    cell.poly_contact(S_CONTACT_X, s_y, pad=(R["licon.poly_enclosure"], snap(G_S + half_poly - S_CONTACT_X - HALF)))
    cell.rect("npc", HOOK_X, snap(min(p_y, s_y) - npc), S_CONTACT_X, snap(max(p_y, s_y) + npc))

    # tie the output inverter to the rails below and above the S ring
    if s_top + LI1_SPACE + LI1_OVER + 2 * HALF > P_TOP - DIFF_END + 1e-9:
        raise DrawError(
            f"{cell.name}: XMN2 w={widths['XMN2']:g} lifts the S ring over P's li1 so high that XMP3's source "
            f"contact has no room under VPWR"
        )
    vgnd = column(cell, C_OUT_SUPPLY, N_BOTTOM + DIFF_END, min(n_top[3] - DIFF_END, s_bottom - LI1_SPACE - LI1_OVER), "XMN3 source")
    cell.to_rail(vgnd, "VGND")
    vpwr = column(cell, C_OUT_SUPPLY, max(p_bottom[3] + DIFF_END, s_top + LI1_SPACE + LI1_OVER), P_TOP - DIFF_END, "XMP3 source")
    cell.to_rail(vpwr, "VPWR")

    # join Q on the last track
    q_n = column(cell, C_Q, N_BOTTOM + DIFF_END, n_top[3] - DIFF_END, "Q")
    q_p = column(cell, C_Q, p_bottom[3] + DIFF_END, P_TOP - DIFF_END, "Q")
    cell.pin("Q", "li1", Q_PIN[0], q_n[1], Q_PIN[1], q_p[3], direction="OUTPUT")


def draw():
    cell = Cell("wb_pulselatch_1", SITES)
    cell.frame()
    place(cell)
    return cell
