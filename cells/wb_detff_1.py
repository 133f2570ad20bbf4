"""wb_detff_1 layout"""

from wanderbits import tech
from wanderbits.build import load
from wanderbits.draw import Cell

generator = load("wb_pulsegen_1")
latch = load("wb_pulselatch_1")


def draw():
    cell = Cell("wb_detff_1", generator.SITES + latch.SITES)
    cell.frame()

    # pulse generator on the left, latch on the right; P and PB stay inside
    offset = generator.SITES * tech.SITE_WIDTH
    with cell.part(0, internal={"P", "PB"}):
        generator.place(cell)
    with cell.part(offset, internal={"P", "PB"}):
        latch.place(cell)

    # join P and PB on their met1 tracks
    half = tech.RULES["mcon.size"] / 2 + tech.RULES["met1.mcon_enclosure_end"]
    side = tech.RULES["mcon.size"] / 2 + tech.RULES["met1.mcon_enclosure"]
    for net in ("P", "PB"):
        (start, y), (end, other) = generator.LANDINGS[net], latch.LANDINGS[net]
        if abs(y - other) > 1e-9:
            raise ValueError(f"{net} lands on y {y:g} in the generator and {other:g} in the latch")
        end += offset
        cell.mcon(start, y)
        cell.mcon(end, y)
        cell.rect("met1", round(start - half, 3), round(y - side, 3), round(end + half, 3), round(y + side, 3))
    return cell
