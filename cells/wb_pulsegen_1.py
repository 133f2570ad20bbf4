"""wb_pulsegen_1 layout"""

import math

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, check_band, licon_centres, sizes, snap
from wanderbits.tech import RULES as R

HALF = R["licon.size"] / 2
LI1_SPACE = R["li1.space"]
LI1_OVER = R["li1.licon_enclosure_end"]
LICON_LI1 = HALF + LI1_OVER  # half height of the li1 over a licon, and of the poly pad round a poly licon
DIFF_END = R["licon.diff_enclosure_end"]
DIFF_SIDE = snap(HALF + R["licon.diff_enclosure"])
EDGE = snap(R["diff.space"] / 2)
BREAK = snap(2 * DIFF_SIDE + R["diff.space"])
POLY_HALF = R["poly.width"] / 2
POLY_SPACE = R["poly.space"]
POLY_TO_DIFF = R["poly.diff_space"]
ENDCAP = R["poly.endcap"]
PAD_SIDE = R["licon.poly_enclosure"]
PAD = snap(HALF + PAD_SIDE)  # half width of the poly pad round a poly licon
N_RULE = R["polycon.diff_space"]
P_RULE = R["polycon.pdiff_space"]
NPC = snap(R["npc.licon_enclosure"] + HALF)
MCON = R["mcon.size"] / 2
MET1_HALF = R["met1.width"] / 2
LANDING_X = snap(MCON + R["met1.mcon_enclosure_end"])
LANDING_Y = snap(MCON + R["met1.mcon_enclosure"])
N_BOTTOM = tech.NDIFF_BOTTOM
P_TOP = tech.PDIFF_TOP
N_TOP_LIMIT = tech.NDIFF_TOP_MAX
P_BOTTOM_LIMIT = tech.PDIFF_BOTTOM_MIN
TRACKS = tech.met1_tracks()[1:-1]

# The latch beside this generator lands on these met1 tracks
P_TRACK, PB_TRACK = tech.PULSE_TRACKS["P"], tech.PULSE_TRACKS["PB"]

# The AOI22's output X runs on PB's track and ends left of PB's landing
X_TRACK = PB_TRACK

NMOS = ("XMN0", "XMN1", "XMN2", "XMN3", "XMN4", "XMN5", "XMN6", "XMN7", "XMN8")
PMOS = ("XMP0", "XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6", "XMP7", "XMP8")
LONG = ("XMN1", "XMN2")
SHORTEST_LONG = 0.4  # under this the CKB poly contact on XMN2's gate crowds C's contact


def read_sizes():
    """{device: (w, l)} from the schematic, checked against the row bands."""
    size = {name: (snap(width), snap(length)) for name, (width, length) in sizes("wb_pulsegen_1").items()}
    missing = set(NMOS + PMOS) - set(size)
    if missing:
        raise DrawError(f"wb_pulsegen_1: the schematic lacks {', '.join(sorted(missing))}")
    for name, (width, length) in size.items():
        if name in LONG:
            if length < SHORTEST_LONG - 1e-9:
                raise DrawError(f"wb_pulsegen_1: {name} l={length:g} is under the {SHORTEST_LONG} um "
                                "that the CKB poly contact on the long gate needs")
        elif abs(length - tech.L_MIN) > 1e-9:
            raise DrawError(f"wb_pulsegen_1: {name} has l={length:g}; the layout draws l={tech.L_MIN} there")
        check_band("wb_pulsegen_1", name, width)
    for first, second in (("XMN3", "XMN4"), ("XMN5", "XMN6")):
        if size[first][0] != size[second][0]:
            raise DrawError(f"wb_pulsegen_1: {first} and {second} share an uncontacted diffusion, so they need one width")
    return size


def grid_up(value):
    return snap(math.ceil(value / tech.GRID - 1e-9) * tech.GRID)


def to_gate(size, device, other=None):
    """Contact centre to the gate centre of device, with room for a wider diffusion of other that ends past the contact.

    Rounded up, because a long gate of an odd number of grid steps sits half a step off its centre."""
    width, length = size[device]
    reach = grid_up(HALF + R["licon.gate_space"] + length / 2)
    if other and size[other][0] > width + 1e-9:
        reach = max(reach, grid_up(DIFF_SIDE + POLY_TO_DIFF + length / 2))
    return reach


def columns(size):
    """x of the gates (a to i, NMOS and PMOS apart where the NMOS is long) and diffusion contacts, packed tight."""
    x = {}
    series = snap(POLY_SPACE + tech.L_MIN)

    # clock inverter and the C delay inverter share the supply contact
    x["c0"] = snap(EDGE + DIFF_SIDE)
    x["a"] = snap(x["c0"] + max(to_gate(size, "XMN0"), to_gate(size, "XMP0")))
    x["n1"] = snap(x["a"] + to_gate(size, "XMN0", "XMN2"))
    x["bn"] = snap(x["n1"] + to_gate(size, "XMN2", "XMN0"))
    x["c2a"] = snap(x["bn"] + to_gate(size, "XMN2"))

    # XMP2's gate sits at the right of XMN2's long poly, so C's contacts line up
    x["bp"] = snap(x["c2a"] - to_gate(size, "XMP2"))
    x["p1"] = snap(x["a"] + to_gate(size, "XMP0", "XMP2"))
    if x["bp"] - x["p1"] < to_gate(size, "XMP2", "XMP0") - 1e-9:
        raise DrawError("wb_pulsegen_1: XMP0 and XMP2 need more room than XMN2's gate leaves")

    # AOI22 with N1 and N2 uncontacted and a contact between every pair of PMOS
    x["c2b"] = snap(x["c2a"] + BREAK)
    x["c"] = snap(x["c2b"] + max(to_gate(size, "XMN5"), to_gate(size, "XMP5")))
    x["c3"] = snap(x["c"] + to_gate(size, "XMP5", "XMP6"))
    x["d"] = snap(max(x["c"] + series, x["c3"] + to_gate(size, "XMP6", "XMP5")))
    x["c4"] = snap(x["d"] + max(to_gate(size, "XMN6", "XMN4"), to_gate(size, "XMP6", "XMP4")))
    x["e"] = snap(x["c4"] + max(to_gate(size, "XMN4", "XMN6"), to_gate(size, "XMP4", "XMP6")))
    x["c5"] = snap(x["e"] + to_gate(size, "XMP4", "XMP3"))
    x["f"] = snap(max(x["e"] + series, x["c5"] + to_gate(size, "XMP3", "XMP4")))
    x["c6a"] = snap(x["f"] + max(to_gate(size, "XMN3"), to_gate(size, "XMP3")))

    # A delay inverter and the output inverter share the supply contact; XMP1 sits at the left of XMN1's poly
    x["c6b"] = snap(x["c6a"] + BREAK)
    x["gn"] = snap(x["c6b"] + to_gate(size, "XMN1"))
    x["gp"] = snap(x["c6b"] + to_gate(size, "XMP1"))
    x["c7"] = snap(max(x["gn"] + to_gate(size, "XMN1", "XMN7"), x["gp"] + to_gate(size, "XMP1", "XMP7")))
    x["h"] = snap(x["c7"] + max(to_gate(size, "XMN7", "XMN1"), to_gate(size, "XMP7", "XMP1")))
    x["c8"] = snap(x["h"] + max(to_gate(size, "XMN7"), to_gate(size, "XMP7")))

    # PB's inverter on a diffusion of its own
    x["c9"] = snap(x["c8"] + BREAK)
    x["i"] = snap(x["c9"] + max(to_gate(size, "XMN8"), to_gate(size, "XMP8")))
    x["c10"] = snap(x["i"] + max(to_gate(size, "XMN8"), to_gate(size, "XMP8")))
    return x


def rows(low, high):
    """Licon centres up a diffusion contact whose licons stay between low and high, and the li1 (bottom, top)."""
    centres = licon_centres(low, high)
    if not centres:
        return [], None
    return centres, (snap(centres[0] - LICON_LI1), snap(centres[-1] + LICON_LI1))


def track_above(y):
    for track in TRACKS:
        if track >= y - 1e-9:
            return track
    raise DrawError(f"wb_pulsegen_1: no met1 track at or above y {y:g}")


def li1_track(x, up):
    steps = (x - tech.LI1_OFFSET) / tech.LI1_PITCH
    return snap(tech.LI1_OFFSET + (math.ceil(steps - 1e-9) if up else math.floor(steps + 1e-9)) * tech.LI1_PITCH)


def tracks_within(low, high):
    return [track for track in TRACKS if track - MCON >= low - 1e-9 and track + MCON <= high + 1e-9]


def placed_columns(size, width):
    """The packed columns with PB's inverter at the right edge and P's drain contact moved right onto an li1 track
    where the break to PB's inverter leaves room."""
    x = columns(size)
    reach = max(to_gate(size, "XMN8"), to_gate(size, "XMP8"))
    x["c10"] = snap(width - EDGE - DIFF_SIDE)
    x["i"] = snap(x["c10"] - reach)
    x["c9"] = snap(x["i"] - reach)
    x["c8"] = max(x["c8"], min(li1_track(x["c8"], up=True), snap(x["c9"] - BREAK)))
    x["h"] = snap(x["c8"] - max(to_gate(size, "XMN7"), to_gate(size, "XMP7")))
    x["c7"] = snap(x["h"] - max(to_gate(size, "XMN7", "XMN1"), to_gate(size, "XMP7", "XMP1")))
    return x


SIZE = read_sizes()
SITES = math.ceil((columns(SIZE)["c10"] + DIFF_SIDE + EDGE) / tech.SITE_WIDTH - 1e-9)
WIDTH = snap(SITES * tech.SITE_WIDTH)
COLUMNS = placed_columns(SIZE, WIDTH)

# mcon centres where the latch beside this generator joins P and PB on met1
LANDINGS = {
    "P": (li1_track(COLUMNS["c8"], up=True), P_TRACK),
    "PB": (li1_track(COLUMNS["c10"], up=True), PB_TRACK),
}


def place(cell):
    size = SIZE
    n_top = {name: snap(N_BOTTOM + size[name][0]) for name in NMOS}
    p_bottom = {name: snap(P_TOP - size[name][0]) for name in PMOS}
    long_b, long_g = size["XMN2"][1], size["XMN1"][1]

    x = dict(COLUMNS)

    # contact rows: (licon centres, li1 span)
    def n_contact(*devices, high=None):
        top = min(n_top[device] for device in devices) - DIFF_END
        return rows(N_BOTTOM + DIFF_END, top if high is None else min(top, high))

    def p_contact(*devices):
        return rows(max(p_bottom[device] for device in devices) + DIFF_END, P_TOP - DIFF_END)

    def wire(start, end, track):
        cell.rect("met1", snap(start - LANDING_X), snap(track - MET1_HALF), snap(end + LANDING_X), snap(track + MET1_HALF))

    # stack the band: C's and A's lanes low in the AOI22, X's drop above them, then the met1 wires of CLK and N3.
    # At the left, CKB's lane runs under CLK's poly contact and pin.
    aoi_n = max(n_top[name] for name in ("XMN3", "XMN4", "XMN5", "XMN6"))
    aoi_p = min(p_bottom[name] for name in ("XMP3", "XMP4", "XMP5", "XMP6"))
    out_rows = [n_contact("XMN5"), n_contact("XMN3")]
    out_top = max([span[1] for _, span in out_rows] + [snap(X_TRACK + MCON)])
    low = snap(max(aoi_n + N_RULE + HALF, out_top + LI1_SPACE + LICON_LI1))
    if low + HALF + P_RULE > aoi_p + 1e-9:
        raise DrawError(f"{cell.name}: the AOI22 widths leave no room for the C and A poly contacts")
    out_track = track_above(low + LICON_LI1 + LI1_SPACE + MCON)

    # stagger the pads of the C and A poly contacts, which sit on neighbouring gates, by the poly rule
    gap = snap(x["e"] - x["d"] - 2 * PAD)
    a_y = low
    if gap < POLY_SPACE - 1e-9:
        a_y = snap(low + 2 * LICON_LI1 + grid_up(math.sqrt(POLY_SPACE**2 - gap**2)))
    clk_track = track_above(out_track + LANDING_Y + R["met1.space"] + MET1_HALF)
    n3_spans = [p_contact(*pair)[1] for pair in (("XMP5",), ("XMP6", "XMP4"), ("XMP3",))]
    n3_low, n3_high = max(span[0] for span in n3_spans), min(span[1] for span in n3_spans)
    n3_tracks = tracks_within(n3_low, n3_high)
    if not n3_tracks or n3_tracks[-1] < clk_track + 2 * LANDING_Y + R["met1.space"] - 1e-9:
        raise DrawError(f"{cell.name}: the AOI22 PMOS leave no met1 track for N3 above CLK's wire")
    n3_track = n3_tracks[-1]
    under = min(p_contact("XMP6", "XMP4")[1][0], p_contact("XMP4", "XMP3")[1][0])
    if a_y + HALF + P_RULE > aoi_p + 1e-9 or a_y + LICON_LI1 + LI1_SPACE > under + 1e-9:
        raise DrawError(f"{cell.name}: the AOI22 PMOS leave no room for A's poly contact under them")

    n_source = n_contact("XMN0", "XMN2")
    ckb_y = snap(max(max(n_top["XMN0"], n_top["XMN2"]) + N_RULE + HALF, n_source[1][1] + LI1_SPACE + LICON_LI1))
    wide_top = max(snap(n_top["XMN2"] + ENDCAP), snap(ckb_y + LICON_LI1))
    clk_x = snap(x["bp"] - POLY_HALF - POLY_SPACE - PAD)
    clk_y = snap(max(ckb_y + LICON_LI1 + LI1_SPACE + LICON_LI1,
                     wide_top + POLY_SPACE + LICON_LI1 if clk_x + PAD > x["bp"] + POLY_HALF - long_b else 0))
    p_source = p_contact("XMP0", "XMP2")
    if clk_y + HALF + P_RULE > min(p_bottom["XMP0"], p_bottom["XMP2"]) + 1e-9:
        raise DrawError(f"{cell.name}: XMN0, XMN2, XMP0 and XMP2 leave no room for the CKB and CLK poly contacts")
    clk_pin_low = snap(ckb_y + LICON_LI1 + LI1_SPACE)
    clk_pin_high = snap(clk_track + MCON)
    if len(tracks_within(clk_pin_low, clk_pin_high)) < 2:
        raise DrawError(f"{cell.name}: CLK's pin spans fewer than two met1 tracks")
    pin_left = x["c0"] + 2 * HALF + LI1_SPACE
    if clk_pin_high + LI1_SPACE > p_source[1][0]:
        pin_left = x["p1"] + 2 * HALF + LI1_SPACE
    clk_pin_x = li1_track(pin_left, up=True)
    if clk_pin_x + 2 * HALF + LI1_SPACE > x["c2a"] + 1e-9:
        raise DrawError(f"{cell.name}: no li1 track for the CLK pin between XMP0's supply contact and C's contact")
    clk_x = min(clk_x, clk_pin_x)

    bridge_top = snap(min(p_bottom["XMP2"], p_bottom["XMP5"]) - POLY_TO_DIFF)

    out_x = li1_track(x["c8"] - 2 * HALF - LI1_SPACE, up=False)
    over_long_gate = out_x - PAD < x["gp"] - POLY_HALF + long_g + POLY_SPACE
    out_y = snap(max(max(n_top["XMN1"], n_top["XMN7"]) + N_RULE + HALF, X_TRACK - MCON + LICON_LI1,
                     n_top["XMN1"] + ENDCAP + POLY_SPACE + LICON_LI1 if over_long_gate else 0))
    out_high = snap(out_y + LICON_LI1)
    if out_x - PAD < x["gp"] + POLY_HALF + POLY_SPACE - 1e-9:
        raise DrawError(f"{cell.name}: X's poly contact runs into XMP1's gate")
    p_output_source = p_contact("XMP1", "XMP7")
    p_room = min(p_bottom["XMP1"], p_bottom["XMP7"])
    if out_high + LI1_SPACE > p_output_source[1][0] + 1e-9 or out_y + HALF + P_RULE > p_room + 1e-9:
        raise DrawError(f"{cell.name}: XMP1 and XMP7 leave no room for X's wire and poly contact")

    # P reaches the gate of PB's inverter from a poly contact right of XMN7's gate, clear of X's contact
    p_gate_x = snap(max(x["h"] + POLY_HALF + POLY_SPACE + PAD, out_x + 2 * NPC + R["npc.space"]))
    p_gate_low = max(n_top["XMN7"], n_top["XMN8"]) + N_RULE + HALF
    p_gate_high = min(p_bottom["XMP7"], p_bottom["XMP8"]) - P_RULE - HALF
    p_gate_y = snap(min(max(tech.POLY_CONTACT_Y, p_gate_low), p_gate_high))
    if p_gate_low > p_gate_high + 1e-9 or p_gate_x + PAD > x["i"] - POLY_HALF + 1e-9:
        raise DrawError(f"{cell.name}: no room for P's poly contact between XMN7's gate and PB's inverter")
    if LANDINGS["P"][0] + HALF + LI1_SPACE > x["c9"] - HALF + 1e-9:
        raise DrawError(f"{cell.name}: P's li1 track crowds the supply contact of PB's inverter")

    # CLK reaches the bridged gates of XMN3 and XMN1 on a pad off XMP1's gate, right of A's contact
    bridged_x = snap(x["c6b"] + 2 * HALF + LI1_SPACE)
    bridged_y = snap(min(p_bottom["XMP3"], p_room) - P_RULE - HALF)
    bridged_li1 = (min(snap(bridged_y - LICON_LI1), snap(clk_track - MCON)), max(snap(bridged_y + LICON_LI1), clk_pin_high))
    beside_out = bridged_x + PAD + POLY_SPACE > out_x - PAD and bridged_y - LICON_LI1 < out_y + LICON_LI1 + POLY_SPACE
    beside_supply = x["c7"] - bridged_x < 4 * HALF + LI1_SPACE and bridged_li1[1] + LI1_SPACE > p_output_source[1][0]
    over_pin = out_x - bridged_x < 4 * HALF + LI1_SPACE and bridged_li1[0] < out_high + LI1_SPACE
    low_side = max(n_top["XMN1"] + ENDCAP + POLY_SPACE, aoi_n + POLY_TO_DIFF)
    if (bridged_y - LICON_LI1 < low_side - 1e-9 or bridged_x + PAD + POLY_SPACE > x["h"] - POLY_HALF
            or beside_out or beside_supply or over_pin or bridged_x + LANDING_X + R["met1.space"] > LANDINGS["P"][0] - LANDING_X):
        raise DrawError(f"{cell.name}: no room for CLK's poly contact between A's contact and the output inverter")

    # draw the diffusions, one box a device, so that notches fall at shared contacts
    def diffusion(device, left, right):
        if device.startswith("XMN"):
            cell.diffusion(snap(left), N_BOTTOM, snap(right), n_top[device])
        else:
            cell.diffusion(snap(left), p_bottom[device], snap(right), P_TOP)

    diffusion("XMN0", x["c0"] - DIFF_SIDE, x["n1"] + DIFF_SIDE)
    diffusion("XMN2", x["n1"] - DIFF_SIDE, x["c2a"] + DIFF_SIDE)
    diffusion("XMP0", x["c0"] - DIFF_SIDE, x["p1"] + DIFF_SIDE)
    diffusion("XMP2", x["p1"] - DIFF_SIDE, x["c2a"] + DIFF_SIDE)
    diffusion("XMN5", x["c2b"] - DIFF_SIDE, x["d"])
    diffusion("XMN6", x["c"], x["c4"] + DIFF_SIDE)
    diffusion("XMN4", x["c4"] - DIFF_SIDE, x["f"])
    diffusion("XMN3", x["e"], x["c6a"] + DIFF_SIDE)
    diffusion("XMP5", x["c2b"] - DIFF_SIDE, x["c3"] + DIFF_SIDE)
    diffusion("XMP6", x["c3"] - DIFF_SIDE, x["c4"] + DIFF_SIDE)
    diffusion("XMP4", x["c4"] - DIFF_SIDE, x["c5"] + DIFF_SIDE)
    diffusion("XMP3", x["c5"] - DIFF_SIDE, x["c6a"] + DIFF_SIDE)
    diffusion("XMN1", x["c6b"] - DIFF_SIDE, x["c7"] + DIFF_SIDE)
    diffusion("XMP1", x["c6b"] - DIFF_SIDE, x["c7"] + DIFF_SIDE)
    diffusion("XMN7", x["c7"] - DIFF_SIDE, x["c8"] + DIFF_SIDE)
    diffusion("XMP7", x["c7"] - DIFF_SIDE, x["c8"] + DIFF_SIDE)
    diffusion("XMN8", x["c9"] - DIFF_SIDE, x["c10"] + DIFF_SIDE)
    diffusion("XMP8", x["c9"] - DIFF_SIDE, x["c10"] + DIFF_SIDE)

    # draw the diffusion contacts and tie the sources to the rails
    def contact(at, found, name):
        centres, span = found
        if not centres:
            raise DrawError(f"{cell.name}: no room for the {name} contact at x {at:g}")
        for y in centres:
            cell.square("licon1", at, y)
        return cell.rect("li1", snap(at - HALF), span[0], snap(at + HALF), span[1])

    below_out = snap(X_TRACK - MCON - LI1_SPACE - LI1_OVER)
    n = {
        "c0": contact(x["c0"], n_contact("XMN0"), "CKB"),
        "n1": contact(x["n1"], n_source, "XMN0 and XMN2 source"),
        "c2a": contact(x["c2a"], n_contact("XMN2"), "C"),
        "c2b": contact(x["c2b"], out_rows[0], "X"),
        "c4": contact(x["c4"], n_contact("XMN6", "XMN4"), "XMN6 and XMN4 source"),
        "c6a": contact(x["c6a"], out_rows[1], "X"),
        "c6b": contact(x["c6b"], n_contact("XMN1"), "A"),
        "c7": contact(x["c7"], n_contact("XMN1", "XMN7", high=below_out), "XMN1 and XMN7 source"),
        "c8": contact(x["c8"], n_contact("XMN7"), "P"),
        "c9": contact(x["c9"], n_contact("XMN8"), "XMN8 source"),
        "c10": contact(x["c10"], n_contact("XMN8"), "PB"),
    }
    p = {
        "c0": contact(x["c0"], p_contact("XMP0"), "CKB"),
        "p1": contact(x["p1"], p_source, "XMP0 and XMP2 source"),
        "c2a": contact(x["c2a"], p_contact("XMP2"), "C"),
        "c2b": contact(x["c2b"], p_contact("XMP5"), "N3"),
        "c3": contact(x["c3"], p_contact("XMP5", "XMP6"), "X"),
        "c4": contact(x["c4"], p_contact("XMP6", "XMP4"), "N3"),
        "c5": contact(x["c5"], p_contact("XMP4", "XMP3"), "XMP4 and XMP3 source"),
        "c6a": contact(x["c6a"], p_contact("XMP3"), "N3"),
        "c6b": contact(x["c6b"], p_contact("XMP1"), "A"),
        "c7": contact(x["c7"], p_output_source, "XMP1 and XMP7 source"),
        "c8": contact(x["c8"], p_contact("XMP7"), "P"),
        "c9": contact(x["c9"], p_contact("XMP8"), "XMP8 source"),
        "c10": contact(x["c10"], p_contact("XMP8"), "PB"),
    }
    for key in ("n1", "c4", "c7", "c9"):
        cell.to_rail(n[key], "VGND")
    for key in ("p1", "c5", "c7", "c9"):
        cell.to_rail(p[key], "VPWR")

    # draw the gates, the long NMOS wide under a narrow PMOS gate
    bottom, top = snap(N_BOTTOM - ENDCAP), snap(P_TOP + ENDCAP)
    for key in ("a", "c", "d", "e", "f", "h", "i"):
        cell.gate(x[key], bottom, top)
    right = snap(x["bp"] + POLY_HALF)
    cell.rect("poly", snap(right - long_b), bottom, right, wide_top)
    cell.gate(x["bp"], bottom, top)
    left = snap(x["gp"] - POLY_HALF)
    cell.rect("poly", left, bottom, snap(left + long_g), snap(n_top["XMN1"] + ENDCAP))
    cell.gate(x["gp"], bottom, top)

    # bridge the CKB gates of XMN2 and XMN5 over C's contact, just under the PMOS, and pick CKB up on XMN2's gate
    cell.rect("poly", snap(x["bp"] - POLY_HALF), snap(bridge_top - 2 * POLY_HALF), snap(x["c"] + POLY_HALF), bridge_top)
    cell.poly_contact(x["bn"], ckb_y)
    cell.rect("li1", snap(x["c0"] - HALF), snap(ckb_y - LICON_LI1), snap(x["bn"] + HALF), snap(ckb_y + LICON_LI1))
    cell.rect("li1", n["c0"][0], n["c0"][1], n["c0"][2], p["c0"][3])

    # pad CLK off the clock inverter's gate beside its pin, and carry it on met1 over A's contact to the bridged gates
    # of XMN3 and XMN1
    cell.poly_contact(clk_x, clk_y, pad=(max(PAD_SIDE, snap(clk_x - HALF - x["a"] + POLY_HALF)), PAD_SIDE))
    cell.rect("npc", snap(min(clk_x, x["bn"]) - NPC), snap(ckb_y - NPC), snap(max(clk_x, x["bn"]) + NPC),
              snap(clk_y + NPC))
    cell.rect("li1", snap(clk_x - HALF), snap(clk_y - LICON_LI1), snap(clk_pin_x + HALF), snap(clk_y + LICON_LI1))
    cell.pin("CLK", "li1", snap(clk_pin_x - HALF), clk_pin_low, snap(clk_pin_x + HALF), clk_pin_high)
    cell.rect("poly", snap(x["f"] - POLY_HALF), snap(bridged_y - LICON_LI1), snap(bridged_x + PAD), snap(bridged_y + LICON_LI1))
    cell.poly_contact(bridged_x, bridged_y)
    cell.rect("li1", snap(bridged_x - HALF), bridged_li1[0], snap(bridged_x + HALF), bridged_li1[1])
    cell.mcon(clk_pin_x, clk_track)
    cell.mcon(bridged_x, clk_track)
    wire(clk_pin_x, bridged_x, clk_track)

    # run C and A through the AOI22 to their gates
    cell.poly_contact(x["d"], low)
    cell.poly_contact(x["e"], a_y)
    cell.rect("npc", snap(x["d"] - NPC), snap(low - NPC), snap(x["e"] + NPC), snap(a_y + NPC))
    cell.rect("li1", n["c2a"][0], n["c2a"][1], n["c2a"][2], p["c2a"][3])
    cell.rect("li1", snap(x["c2a"] - HALF), snap(low - LICON_LI1), snap(x["d"] + HALF), snap(low - LICON_LI1 + 2 * HALF))
    cell.rect("li1", n["c6b"][0], n["c6b"][1], n["c6b"][2], p["c6b"][3])
    cell.rect("li1", snap(x["e"] - HALF), snap(a_y - LICON_LI1), snap(x["c6b"] + HALF), snap(a_y - LICON_LI1 + 2 * HALF))

    # join N3's three contacts on met1 over the PMOS
    for key in ("c2b", "c4", "c6a"):
        cell.mcon(x[key], n3_track)
    wire(x["c2b"], x["c6a"], n3_track)

    # gather X on met1 from both NMOS drains and the PMOS drain, and take it to the output inverter's gate
    for key in ("c2b", "c6a"):
        if n[key][3] < X_TRACK + MCON:
            cell.rect("li1", n[key][0], n[key][1], n[key][2], snap(X_TRACK + MCON))
        cell.mcon(x[key], X_TRACK)
    cell.rect("li1", p["c3"][0], snap(out_track - MCON), p["c3"][2], p["c3"][3])
    cell.mcon(x["c3"], out_track)
    cell.rect("met1", snap(x["c3"] - MET1_HALF), snap(X_TRACK - MET1_HALF), snap(x["c3"] + MET1_HALF), out_track)
    cell.poly_contact(out_x, out_y, pad=(PAD_SIDE, max(PAD_SIDE, snap(x["h"] + POLY_HALF - out_x - HALF))))
    cell.rect("li1", snap(out_x - HALF), snap(X_TRACK - MCON), snap(out_x + HALF), out_high)
    cell.mcon(out_x, X_TRACK)
    wire(x["c2b"], out_x, X_TRACK)

    # join P's drains, widen them to their li1 track and take P to the gate of PB's inverter
    p_pin_right = max(p["c8"][2], snap(LANDINGS["P"][0] + HALF))
    cell.pin("P", "li1", n["c8"][0], n["c8"][1], p_pin_right, p["c8"][3], direction="OUTPUT")
    cell.poly_contact(p_gate_x, p_gate_y, pad=(PAD_SIDE, snap(x["i"] - POLY_HALF - p_gate_x - HALF)))
    cell.rect("li1", n["c8"][0], snap(p_gate_y - LICON_LI1), snap(p_gate_x + HALF), snap(p_gate_y + LICON_LI1))

    # join PB's drains and widen them to the last li1 track
    pb_pin_right = max(p["c10"][2], snap(LANDINGS["PB"][0] + HALF))
    cell.pin("PB", "li1", n["c10"][0], n["c10"][1], pb_pin_right, p["c10"][3], direction="OUTPUT")


def draw():
    cell = Cell("wb_pulsegen_1", SITES)
    cell.frame()
    place(cell)
    return cell
