"""wb_launch_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, check_band, packed_reach, sizes, snap
from wanderbits.tech import RULES as R

NAME = "wb_launch_1"
SITES = 7

HALF = R["licon.size"] / 2
LICON_LI1 = snap(HALF + R["li1.licon_enclosure_end"])
LI1_SPACE = R["li1.space"]
SIDE = snap(HALF + R["licon.diff_enclosure"])
EDGE = snap(R["diff.space"] / 2)
REACH = packed_reach()
POLY_HALF = tech.L_MIN / 2
PAD_SIDE = R["licon.poly_enclosure"]
ENDCAP = R["poly.endcap"]
MCON = R["mcon.size"] / 2
N_BOTTOM = tech.NDIFF_BOTTOM
P_TOP = tech.PDIFF_TOP
CONTACT_Y = tech.POLY_CONTACT_Y

# Each pair holds the device of the XT arm and its mirror in the XB arm
PAIRS = {"first_n": ("XMN0", "XMN1"), "first_p": ("XMP0", "XMP1"),
         "drive_n": ("XMN2", "XMN3"), "drive_p": ("XMP2", "XMP3")}


def pair_widths(size):
    """{pair: w} from the schematic, once both arms' devices are checked equal, at the shortest length and in band."""
    widths = {}
    for key, pair in PAIRS.items():
        missing = [device for device in pair if device not in size]
        if missing:
            raise DrawError(f"{NAME}: the schematic lacks {', '.join(missing)}")
        for device in pair:
            if abs(size[device][1] - tech.L_MIN) > 1e-9:
                raise DrawError(f"{NAME}: {device} has l={size[device][1]:g}; the layout draws l={tech.L_MIN} only")
            check_band(NAME, device, size[device][0])
        first, second = (snap(size[device][0]) for device in pair)
        if first != second:
            raise DrawError(f"{NAME}: {pair[0]} w={first:g} and {pair[1]} w={second:g} differ, so the arms cannot mirror")
        widths[key] = first
    return widths


def draw():
    widths = pair_widths(sizes(NAME))
    cell = Cell(NAME, SITES)
    cell.frame()
    centre = snap(cell.width / 2)
    tracks = tech.li1_tracks(cell.width)
    if centre not in tracks:
        raise DrawError(f"{NAME}: the centre line at x {centre:g} is off the li1 tracks")

    # place the columns of the left half
    at_x = snap(centre - 2 * REACH)
    first_gate = snap(centre - REACH)
    first_left = snap(at_x - SIDE)
    xt_x = snap(EDGE + SIDE)
    drive_gate = snap(xt_x + REACH)
    drive_source = snap(xt_x + 2 * REACH)
    drive_right = snap(drive_source + SIDE)
    if first_left - drive_right < R["diff.space"] - 1e-9:
        raise DrawError(f"{NAME}: the driver ends at x {drive_right:g}, too close to the first stage at {first_left:g}")
    pad_right = snap(drive_source + HALF + PAD_SIDE)
    if first_gate - POLY_HALF - pad_right < R["poly.space"] - 1e-9:
        raise DrawError(f"{NAME}: the AT poly contact at x {drive_source:g} crowds the gate at {first_gate:g}")
    if centre - HALF - (at_x + HALF) < LI1_SPACE - 1e-9:
        raise DrawError(f"{NAME}: the AT drain at x {at_x:g} crowds A's pin")

    first_n_top = snap(N_BOTTOM + widths["first_n"])
    first_p_bottom = snap(P_TOP - widths["first_p"])
    drive_n_top = snap(N_BOTTOM + widths["drive_n"])
    drive_p_bottom = snap(P_TOP - widths["drive_p"])
    bottom, top = snap(N_BOTTOM - ENDCAP), snap(P_TOP + ENDCAP)

    with cell.half({"XT": "XB"}):
        # draw the first stage's left finger up to the centre line
        cell.diffusion(first_left, N_BOTTOM, centre, first_n_top)
        cell.diffusion(first_left, first_p_bottom, centre, P_TOP)
        at_n, _ = cell.contact_column(at_x, N_BOTTOM, first_n_top)
        at_p, _ = cell.contact_column(at_x, first_p_bottom, P_TOP)
        cell.rect("li1", at_n[0], at_n[1], at_n[2], at_p[3])
        cell.gate(first_gate, bottom, top)

        # draw the arm driver, its source towards the centre
        cell.diffusion(snap(xt_x - SIDE), N_BOTTOM, drive_right, drive_n_top)
        cell.diffusion(snap(xt_x - SIDE), drive_p_bottom, drive_right, P_TOP)
        xt_n, _ = cell.contact_column(xt_x, N_BOTTOM, drive_n_top)
        xt_p, _ = cell.contact_column(xt_x, drive_p_bottom, P_TOP)
        source_n, _ = cell.contact_column(drive_source, N_BOTTOM, drive_n_top)
        source_p, _ = cell.contact_column(drive_source, drive_p_bottom, P_TOP)
        cell.to_rail(source_n, "VGND")
        cell.to_rail(source_p, "VPWR")
        cell.gate(drive_gate, bottom, top)

        # take AT to the driver's gate over a poly contact between its source strips
        if source_n[3] + LI1_SPACE > CONTACT_Y - LICON_LI1 + 1e-9 or CONTACT_Y + LICON_LI1 + LI1_SPACE > source_p[1] + 1e-9:
            raise DrawError(f"{NAME}: the driver's source strips leave no room for AT's contact at x {drive_source:g}")
        pad_left = max(PAD_SIDE, snap(drive_source - HALF - drive_gate - POLY_HALF))
        cell.poly_contact(drive_source, CONTACT_Y, pad=(pad_left, PAD_SIDE))
        strip = R["li1.width"] / 2
        cell.rect("li1", drive_source, snap(CONTACT_Y - strip), at_x, snap(CONTACT_Y + strip))

        # join XT's drains and widen them over the nearest li1 track
        track = min(tracks, key=lambda x: abs(x - xt_x))
        cell.pin("XT", "li1", min(xt_n[0], snap(track - HALF)), xt_n[1], max(xt_n[2], snap(track + HALF)), xt_p[3],
                 direction="OUTPUT")

    # tie the shared sources on the centre line to the rails
    source_n, _ = cell.contact_column(centre, N_BOTTOM, first_n_top)
    source_p, _ = cell.contact_column(centre, first_p_bottom, P_TOP)
    cell.to_rail(source_n, "VGND")
    cell.to_rail(source_p, "VPWR")

    # pick A up on the centre line with a poly pad that reaches both first-stage gates
    reach = max(PAD_SIDE, snap(centre - HALF - first_gate - POLY_HALF))
    cell.poly_contact(centre, CONTACT_Y, pad=(reach, reach))
    low, high = snap(source_n[3] + LI1_SPACE), snap(source_p[1] - LI1_SPACE)
    if low > CONTACT_Y - LICON_LI1 + 1e-9 or high < CONTACT_Y + LICON_LI1 - 1e-9:
        raise DrawError(f"{NAME}: the shared source strips leave no room for A's contact")
    crossed = [y for y in tech.met1_tracks() if low + MCON <= y + 1e-9 and y + MCON <= high + 1e-9]
    if len(crossed) < 2:
        raise DrawError(f"{NAME}: the shared sources leave A only {low:g} to {high:g}, under two met1 tracks")
    cell.pin("A", "li1", snap(centre - HALF), low, snap(centre + HALF), high)
    return cell
