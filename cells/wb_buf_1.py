"""wb_buf_1 layout"""

from wanderbits import tech
from wanderbits.draw import Cell, finger_width, sizes, snap
from wanderbits.tech import RULES as R

# The furthest right start that keeps the output diffusion half the diffusion space from the right edge.
# X's drain still lands 0.02 um left of its li1 track.
SOURCE_X = 0.28


def draw():
    size = sizes("wb_buf_1")
    cell = Cell("wb_buf_1", 4)
    cell.frame()

    # invert A onto AB
    first = cell.inverter(SOURCE_X, 1, finger_width("wb_buf_1", size, ["XMN0"]),
                          finger_width("wb_buf_1", size, ["XMP0"]))
    cell.input_pin("A", first)

    # drive X from AB on a diffusion of its own
    side = snap(R["licon.size"] / 2 + R["licon.diff_enclosure"])
    second = cell.inverter(snap(first.right + R["diff.space"] + side), 1, finger_width("wb_buf_1", size, ["XMN1"]),
                           finger_width("wb_buf_1", size, ["XMP1"]), output="X")
    cell.drive(first, second)

    # widen X's pin over its li1 track
    half = R["li1.width"] / 2
    [(x0, y0, x1, y1)] = second.strips
    track = min(tech.li1_tracks(cell.width), key=lambda x: abs(x - second.drains[0]))
    cell.pin("X", "li1", min(x0, snap(track - half)), y0, max(x1, snap(track + half)), y1, direction="OUTPUT")
    return cell
