"""wb_tiehi_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, check_band, sizes, snap
from wanderbits.tech import RULES as R

SITES = 2
OUTPUT_TRACK = 0.72

HALF = R["licon.size"] / 2
MCON = R["mcon.size"] / 2
DIFF_SIDE = snap(HALF + R["licon.diff_enclosure"])
EDGE = snap(R["diff.space"] / 2)
ENDCAP = R["poly.endcap"]
LI1_SPACE = R["li1.space"]


def tracks_inside(low, high):
    """met1 tracks whose mcon lands wholly between low and high."""
    return [y for y in tech.met1_tracks() if low <= y - MCON + 1e-9 and y + MCON <= high + 1e-9]


def place(cell, size, output):
    """A tie with one gate: HI from the PMOS over a diode-connected NMOS, or LO from the NMOS under a diode PMOS."""
    # check the output and the sizes
    if output not in ("HI", "LO"):
        raise DrawError(f"{cell.name}: a tie drives HI or LO, not {output}")
    if set(size) != {"XMN", "XMP"}:
        raise DrawError(f"{cell.name}: the layout draws XMN and XMP, the schematic has {', '.join(sorted(size))}")
    for device, (width, _) in size.items():
        check_band(cell.name, device, width)
    if abs(size["XMN"][1] - size["XMP"][1]) > 1e-9:
        raise DrawError(f"{cell.name}: XMN and XMP share one gate, so they need one length")

    # Place the contacts at the licon-to-gate rule, without the stripe's pitch margin, so that the
    # diffusions keep half the diffusion spacing from both side edges of two sites.
    length = size["XMN"][1]
    gate = snap(cell.width / 2)
    source_x = snap(gate - length / 2 - R["licon.gate_space"] - HALF)
    drain_x = snap(gate + length / 2 + R["licon.gate_space"] + HALF)
    left, right = snap(source_x - DIFF_SIDE), snap(drain_x + DIFF_SIDE)
    if left < EDGE - 1e-9 or right > cell.width - EDGE + 1e-9:
        raise DrawError(f"{cell.name}: l={length:g} spreads the diffusions to {left:g} .. {right:g}, "
                        "past the side margins")

    # draw the devices
    n_bottom, n_top = tech.NDIFF_BOTTOM, snap(tech.NDIFF_BOTTOM + size["XMN"][0])
    p_bottom, p_top = snap(tech.PDIFF_TOP - size["XMP"][0]), tech.PDIFF_TOP
    cell.diffusion(left, n_bottom, right, n_top)
    cell.diffusion(left, p_bottom, right, p_top)
    n_source, _ = cell.contact_column(source_x, n_bottom, n_top)
    n_drain, _ = cell.contact_column(drain_x, n_bottom, n_top)
    p_source, _ = cell.contact_column(source_x, p_bottom, p_top)
    p_drain, _ = cell.contact_column(drain_x, p_bottom, p_top)
    cell.gate(gate, n_bottom - ENDCAP, p_top + ENDCAP, length)

    # tie the sources to the rails
    cell.to_rail(n_source, "VGND")
    cell.to_rail(p_source, "VPWR")

    # contact the gate and join it to the diode's drain
    diode, driver = (n_drain, p_drain) if output == "HI" else (p_drain, n_drain)
    contact = cell.poly_contact(gate, tech.POLY_CONTACT_Y)
    cell.rect("li1", contact[0], contact[1], diode[2], contact[3])
    cell.rect("li1", diode[0], min(diode[1], contact[1]), diode[2], max(diode[3], contact[3]))

    # run the output over its li1 track, stretched towards the gate contact if it crosses under two met1 tracks
    low, high = driver[1], driver[3]
    if len(tracks_inside(low, high)) < 2:
        if output == "HI":
            reach = tracks_inside(snap(contact[3] + LI1_SPACE), high)
            low = snap(min(low, reach[-2] - MCON)) if len(reach) >= 2 else None
        else:
            reach = tracks_inside(low, snap(contact[1] - LI1_SPACE))
            high = snap(max(high, reach[1] + MCON)) if len(reach) >= 2 else None
        if low is None or high is None:
            raise DrawError(f"{cell.name}: {output} has no room for two met1 tracks beside the gate contact")
    cell.pin(output, "li1", driver[0], low, snap(OUTPUT_TRACK + MCON), high, direction="OUTPUT")


def draw():
    cell = Cell("wb_tiehi_1", SITES)
    cell.frame()
    place(cell, sizes("wb_tiehi_1"), "HI")
    return cell
