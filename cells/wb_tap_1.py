"""wb_tap_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell

X = 0.24
PTAP = (0.315, 1.155)
NTAP = (2.165, 3.015)


def draw():
    cell = Cell("wb_tap_1", 1)
    cell.frame(wells=False)
    width, low, high = cell.width, *tech.TAP_IMPLANT_GAP
    cell.rect("nwell", -tech.WELL_OVERHANG, tech.WELL_SPLIT, width + tech.WELL_OVERHANG, cell.height + tech.WELL_OVERHANG)
    cell.rect("hvtp", 0, tech.WELL_SPLIT, width, cell.height)

    # implants: the rail bands match the neighbours, the taps take the other kind
    cell.rect("nsdm", 0, -tech.IMPLANT_OVERHANG, width, tech.IMPLANT_OVERHANG)
    cell.rect("psdm", 0, tech.IMPLANT_OVERHANG, width, low)
    cell.rect("nsdm", 0, high, width, cell.height - tech.IMPLANT_OVERHANG)
    cell.rect("psdm", 0, cell.height - tech.IMPLANT_OVERHANG, width, cell.height + tech.IMPLANT_OVERHANG)

    # substrate tie to VGND, well tie to VPWR
    half = tech.RULES["licon.size"] / 2
    for (bottom, top), rail in ((PTAP, "VGND"), (NTAP, "VPWR")):
        cell.rect("tap", X - half, bottom, X + half, top)
        strip, _ = cell.contact_column(X, bottom, top, end=tech.RULES["tap.licon_enclosure_end"])
        cell.to_rail(strip, rail)
    return cell
