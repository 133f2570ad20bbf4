"""wb_inv_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, DrawError, sizes, snap


def draw():
    size = sizes("wb_inv_1")
    cell = Cell("wb_inv_1", 3)
    cell.frame()

    # devices
    (n_source, n_drain), [(gate, length)], (n_bottom, n_top) = cell.devices("n", 0.36, ["c", size["XMN"][1], "c"], size["XMN"][0])
    (p_source, p_drain), _, (p_bottom, p_top) = cell.devices("p", 0.36, ["c", size["XMP"][1], "c"], size["XMP"][0])
    cell.gate(gate, n_bottom - 0.13, p_top + 0.13, length)

    # sources to rails
    cell.to_rail(n_source, "VGND")
    cell.to_rail(p_source, "VPWR")

    # input on the source side of the gate, clear of both source strips
    space = tech.RULES["li1.space"]
    low, high = max(1.2, snap(n_source[3] + space)), min(1.76, snap(p_source[1] - space))
    crossed = [y for y in tech.met1_tracks() if low < y < high]
    if len(crossed) < 2:
        raise DrawError(f"wb_inv_1: the devices leave A only {low:g} to {high:g}, under two met1 tracks")
    cell.poly_contact(0.38, tech.POLY_CONTACT_Y, pad=(0.05, 0.06))
    cell.pin("A", "li1", 0.155, low, 0.465, high)

    # output joins both drains over track 0.72
    cell.pin("Y", "li1", 0.635, n_drain[1], 0.925, p_drain[3], direction="OUTPUT")
    return cell
